# ==============================================================================
# clkinv_1_seed_a.toml    clkinv_1 at seed A, both stacks of two
# ==============================================================================

[n]
width       = 2.0
max_fingers = 8

[p]
width       = 7.0
max_fingers = 8
