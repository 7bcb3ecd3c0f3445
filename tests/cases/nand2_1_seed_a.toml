# ==============================================================================
# nand2_1_seed_a.toml    nand2_1 at seed A, n stack of two
# ==============================================================================

[n]
width       = 2.0
max_fingers = 8

[p]
width       = 3.5
max_fingers = 8
