# ==============================================================================
# no_liberty.toml    block test library with a cell that has no Liberty
# ==============================================================================

name = "cells"

[library]
cells = ["pa15t__inv_2", "pa15t__tap_1", "pa15t__inv_8"]
tap   = "pa15t__tap_1"
