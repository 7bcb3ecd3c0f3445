# ==============================================================================
# dice_lat_1_seed_a.toml    dice_lat_1 at seed A, write path at twice the seed
# ==============================================================================

[nc]
width       = 1.0
max_fingers = 4

[pc]
width       = 3.5
max_fingers = 4

[nw]
width       = 2.0
max_fingers = 4

[nwi]
width       = 2.0
max_fingers = 4

[pwi]
width       = 7.0
max_fingers = 4

[nd]
width       = 1.0
max_fingers = 4

[pd]
width       = 3.5
max_fingers = 4

[nq]
width       = 1.0
max_fingers = 4

[pq]
width       = 3.5
max_fingers = 4
