# ==============================================================================
# fill.py    filler topology
# ==============================================================================

from pasize.topology.base import Topology

# A filler holds the rails, the well and the implants of a row and no device

FILL_1 = Topology(
    name="fill_1",
    function="",
    ports=[("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")],
)
