# ==============================================================================
# tap.py    well and substrate tap topology
# ==============================================================================

from pasize.topology.base import Tie, Topology

# The ties are written as ntap1 and ptap1 elements, which the LVS compare
# takes as plain connections, because Magic extracts a tap as a wire.

TAP_1 = Topology(
    name="tap_1",
    function="",
    ports=[("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")],
    ties=[Tie("VPB", "VPWR"), Tie("VNB", "VGND")],
)
