# ==============================================================================
# maj3_1_seed_a.toml    maj3_1 at seed A, stacks of two at twice the seed
# ==============================================================================

[na]
width       = 2.0
max_fingers = 8

[pa]
width       = 7.0
max_fingers = 8

[nx]
width       = 1.0
max_fingers = 8

[px]
width       = 3.5
max_fingers = 8
