# ==============================================================================
# dice_core_1_seed_b.toml    dice_core_1 at seed B
# ==============================================================================

[n]
width       = 0.65
max_fingers = 8

[p]
width       = 1.0
max_fingers = 8
