# ==============================================================================
# nand2_1.py    two-input NAND test cell with a two-high n stack
# ==============================================================================

from pasize.topology.base import Device, Topology

TOPOLOGY = Topology(
    name="nand2_1",
    function="!(A&B)",
    ports=[("A", "INPUT"), ("B", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"),
           ("VPB", "INOUT"), ("VPWR", "INOUT"), ("Y", "OUTPUT")],
    devices=[Device("MNA", "n", "Y", "A", "NS", "n"),
             Device("MNB", "n", "NS", "B", "VGND", "n"),
             Device("MPA", "p", "Y", "A", "VPWR", "p"),
             Device("MPB", "p", "Y", "B", "VPWR", "p")],
    groups=("n", "p"),
)
