# ==============================================================================
# standin_inv_8_seed_a.toml    standin_inv_8 at seed A times 8
# ==============================================================================

[n]
width       = 8.0
max_fingers = 48

[p]
width       = 28.0
max_fingers = 48
