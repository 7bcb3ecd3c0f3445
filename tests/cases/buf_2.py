# ==============================================================================
# buf_2.py    buffer test cell, output stage gated by the first drain
# ==============================================================================

from pasize.topology.base import Device, Topology

TOPOLOGY = Topology(
    name="buf_2",
    function="A",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT"), ("X", "OUTPUT")],
    devices=[Device("MN0", "n", "XB", "A", "VGND", "n0"),
             Device("MP0", "p", "XB", "A", "VPWR", "p0"),
             Device("MN1", "n", "X", "XB", "VGND", "n1"),
             Device("MP1", "p", "X", "XB", "VPWR", "p1")],
    groups=("n0", "p0", "n1", "p1"),
)
