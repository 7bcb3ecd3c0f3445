# ==============================================================================
# builds.toml    case builds and the sizes of their cells
# ==============================================================================

# Each build draws every library cell and every test cell below into
# build/cases/NAME, with the sizes that the build names and the default
# sizes otherwise, and runs the drawn checks on them.

[cells]
nand2_1        = { topology = "nand2_1.py",        sizes = "nand2_1_seed_b.toml" }
clkinv_1       = { topology = "clkinv_1.py",       sizes = "clkinv_1_seed_b.toml" }
buf_2          = { topology = "buf_2.py",          sizes = "buf_2_seed_b.toml" }
dice_core_1    = { topology = "dice_core_1.py",    sizes = "dice_core_1_seed_b.toml" }
standin_inv_8  = { topology = "standin_inv_8.py",  sizes = "standin_inv_8_seed_b.toml" }
standin_buf_16 = { topology = "standin_buf_16.py", sizes = "standin_buf_16_seed_b.toml" }

[build.seed_b]

[build.seed_a]
inv_2          = "inv_2_seed_a_up.toml"
nand2_1        = "nand2_1_seed_a.toml"
clkinv_1       = "clkinv_1_seed_a.toml"
buf_2          = "buf_2_seed_a.toml"
maj3_1         = "maj3_1_seed_a.toml"
dice_lat_1     = "dice_lat_1_seed_a.toml"
dice_core_1    = "dice_core_1_seed_a.toml"
standin_inv_8  = "standin_inv_8_seed_a.toml"
standin_buf_16 = "standin_buf_16_seed_a.toml"

[build.wide]
inv_2 = "inv_2_wide.toml"

[build.narrow]
inv_2 = "inv_2_narrow.toml"
