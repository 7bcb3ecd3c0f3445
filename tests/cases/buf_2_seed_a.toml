# ==============================================================================
# buf_2_seed_a.toml    buf_2 at seed A, output stage of drive 2
# ==============================================================================

[n0]
width       = 1.0
max_fingers = 8

[p0]
width       = 3.5
max_fingers = 8

[n1]
width       = 2.0
max_fingers = 8

[p1]
width       = 7.0
max_fingers = 8
