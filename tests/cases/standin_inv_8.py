# ==============================================================================
# standin_inv_8.py    inverter of drive 8, device list of the kit's inv_8
# ==============================================================================

from pasize.topology.base import Device, Topology

TOPOLOGY = Topology(
    name="standin_inv_8",
    function="!A",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT"), ("Y", "OUTPUT")],
    devices=[Device("MN", "n", "Y", "A", "VGND", "n"),
             Device("MP", "p", "Y", "A", "VPWR", "p")],
    groups=("n", "p"),
)
