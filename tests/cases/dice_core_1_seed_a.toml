# ==============================================================================
# dice_core_1_seed_a.toml    dice_core_1 at seed A
# ==============================================================================

[n]
width       = 1.0
max_fingers = 8

[p]
width       = 3.5
max_fingers = 8
