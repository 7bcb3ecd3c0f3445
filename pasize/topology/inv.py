# ==============================================================================
# inv.py    inverter topology
# ==============================================================================

from pasize.topology.base import Device, Topology

INV_2 = Topology(
    name="inv_2",
    function="!A",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT"), ("Y", "OUTPUT")],
    devices=[Device("MN", "n", "Y", "A", "VGND", "n"),
             Device("MP", "p", "Y", "A", "VPWR", "p")],
    groups=("n", "p"),
)
