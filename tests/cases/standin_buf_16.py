# ==============================================================================
# standin_buf_16.py    buffer of drive 16, device list of the kit's buf_16
# ==============================================================================

from pasize.topology.base import Device, Topology

# An inverter of drive 4 gates the output inverter of drive 16

TOPOLOGY = Topology(
    name="standin_buf_16",
    function="A",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT"), ("X", "OUTPUT")],
    devices=[Device("MN0", "n", "XB", "A", "VGND", "n0"),
             Device("MP0", "p", "XB", "A", "VPWR", "p0"),
             Device("MN1", "n", "X", "XB", "VGND", "n1"),
             Device("MP1", "p", "X", "XB", "VPWR", "p1")],
    groups=("n0", "p0", "n1", "p1"),
)
