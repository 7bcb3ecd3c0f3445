# ==============================================================================
# standin_inv_8_seed_b.toml    standin_inv_8 at seed B times 8
# ==============================================================================

[n]
width       = 5.2
max_fingers = 48

[p]
width       = 8.0
max_fingers = 48
