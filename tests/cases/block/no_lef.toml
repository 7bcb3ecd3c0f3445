# ==============================================================================
# no_lef.toml    block test library with a cell that has no LEF macro
# ==============================================================================

name = "cells"

[library]
cells = ["pa15t__inv_2", "pa15t__tap_1", "pa15t__buf_16"]
tap   = "pa15t__tap_1"
