# ==============================================================================
# dice_lat_1_seed_b.toml    dice_lat_1 at seed B, write path at twice the seed
# ==============================================================================

# The write device is in series with its write line's inverter, so both take
# twice the seed widths

[nc]
width       = 0.65
max_fingers = 4

[pc]
width       = 1.0
max_fingers = 4

[nw]
width       = 1.3
max_fingers = 4

[nwi]
width       = 1.3
max_fingers = 4

[pwi]
width       = 2.0
max_fingers = 4

[nd]
width       = 0.65
max_fingers = 4

[pd]
width       = 1.0
max_fingers = 4

[nq]
width       = 0.65
max_fingers = 4

[pq]
width       = 1.0
max_fingers = 4
