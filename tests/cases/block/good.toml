# ==============================================================================
# good.toml    block test library with a clocked and a three-input cell
# ==============================================================================

name = "cells"

[library]
cells = ["pa15t__inv_2", "pa15t__tap_1", "pa15t__tie_1", "pa15t__maj3_1", "pa15t__dice_lat_1"]
tap   = "pa15t__tap_1"
