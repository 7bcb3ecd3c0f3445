# ==============================================================================
# inv.py    inverter topology
# ==============================================================================

from pasize.topology.base import Device, Stage, Topology

INV_2 = Topology(
    name="inv_2",
    function="!A",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT"), ("Y", "OUTPUT")],
    devices=[Device("MN", "n", "Y", "A", "VGND", "n"),
             Device("MP", "p", "Y", "A", "VPWR", "p")],
    stages=[Stage(gate="A", n_source="VGND", n_drain="Y", p_source="VPWR", p_drain="Y")],
    groups=("n", "p"),
)
