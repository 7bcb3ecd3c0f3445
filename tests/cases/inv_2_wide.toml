# ==============================================================================
# inv_2_wide.toml    inverter at the buf_16 output sizes of seed A
# ==============================================================================

[n]
width       = 16.0
max_fingers = 32

[p]
width       = 56.0
max_fingers = 32
