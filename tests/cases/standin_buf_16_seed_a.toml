# ==============================================================================
# standin_buf_16_seed_a.toml    standin_buf_16 at seed A, drive 4 into drive 16
# ==============================================================================

[n0]
width       = 4.0
max_fingers = 48

[p0]
width       = 14.0
max_fingers = 48

[n1]
width       = 16.0
max_fingers = 48

[p1]
width       = 56.0
max_fingers = 48
