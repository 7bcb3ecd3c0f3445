# ==============================================================================
# inv_2_narrow.toml    inverter at the minimum width
# ==============================================================================

[n]
width       = 0.42
max_fingers = 1

[p]
width       = 0.42
max_fingers = 1
