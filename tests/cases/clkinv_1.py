# ==============================================================================
# clkinv_1.py    clocked inverter test cell, GATE over GATE_B
# ==============================================================================

from pasize.topology.base import Device, Topology

# The clocked devices sit at the output, as in the write path of a latch

TOPOLOGY = Topology(
    name="clkinv_1",
    function="",
    ports=[("A", "INPUT"), ("GATE", "INPUT"), ("GATE_B", "INPUT"), ("VGND", "INOUT"),
           ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT"), ("Y", "OUTPUT")],
    devices=[Device("MNA", "n", "NS", "A", "VGND", "n"),
             Device("MNG", "n", "Y", "GATE", "NS", "n"),
             Device("MPA", "p", "PS", "A", "VPWR", "p"),
             Device("MPG", "p", "Y", "GATE_B", "PS", "p")],
    groups=("n", "p"),
)
