# ==============================================================================
# standin_buf_16_seed_b.toml    standin_buf_16 at seed B, drive 4 into drive 16
# ==============================================================================

[n0]
width       = 2.6
max_fingers = 48

[p0]
width       = 4.0
max_fingers = 48

[n1]
width       = 10.4
max_fingers = 48

[p1]
width       = 16.0
max_fingers = 48
