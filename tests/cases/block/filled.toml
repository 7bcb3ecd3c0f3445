# ==============================================================================
# filled.toml    block test library with a filler cell
# ==============================================================================

name = "cells"

[library]
cells = ["pa15t__inv_2", "pa15t__tap_1", "pa15t__tie_1", "pa15t__fill_1"]
tap   = "pa15t__tap_1"
