# ==============================================================================
# maj_mirror_1_seed_b.toml    maj_mirror_1 at seed B, stacks of two at twice the seed
# ==============================================================================

[na]
width       = 1.3
max_fingers = 8

[pa]
width       = 2.0
max_fingers = 8

[ni]
width       = 0.65
max_fingers = 8

[pi]
width       = 1.0
max_fingers = 8
