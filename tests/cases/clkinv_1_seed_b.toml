# ==============================================================================
# clkinv_1_seed_b.toml    clkinv_1 at seed B, both stacks of two
# ==============================================================================

[n]
width       = 1.3
max_fingers = 8

[p]
width       = 2.0
max_fingers = 8
