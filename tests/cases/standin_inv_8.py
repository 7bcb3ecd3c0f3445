# ==============================================================================
# standin_inv_8.py    inverter of drive 8, device list of the kit's inv_8
# ==============================================================================

from dataclasses import replace

from pasize.topology.inv import INV_2

# The device list is the inverter's; only the sizes file makes it drive 8

TOPOLOGY = replace(INV_2, name="standin_inv_8")
