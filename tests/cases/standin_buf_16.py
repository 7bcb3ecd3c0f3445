# ==============================================================================
# standin_buf_16.py    buffer of drive 16, device list of the kit's buf_16
# ==============================================================================

from dataclasses import replace
from pathlib import Path

from pasize.topology import topology_file

# The device list is buf_2's, an inverter gating the output inverter; only the
# sizes file makes it drive 4 into drive 16

TOPOLOGY = replace(topology_file(Path(__file__).with_name("buf_2.py")), name="standin_buf_16")
