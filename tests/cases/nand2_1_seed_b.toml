# ==============================================================================
# nand2_1_seed_b.toml    nand2_1 at seed B, n stack of two
# ==============================================================================

[n]
width       = 1.3
max_fingers = 8

[p]
width       = 1.0
max_fingers = 8
