# ==============================================================================
# inv_2_seed_a_up.toml    inv_2 at seed A with the p group stepped up 25%
# ==============================================================================

# Seed A times 2 is n 2.0 um and p 7.0 um, and the step gives p 8.75 um

[n]
width       = 2.0
max_fingers = 8

[p]
width       = 8.75
max_fingers = 8
