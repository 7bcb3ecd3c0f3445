# ==============================================================================
# buf_2_seed_b.toml    buf_2 at seed B, output stage of drive 2
# ==============================================================================

[n0]
width       = 0.65
max_fingers = 8

[p0]
width       = 1.0
max_fingers = 8

[n1]
width       = 1.3
max_fingers = 8

[p1]
width       = 2.0
max_fingers = 8
