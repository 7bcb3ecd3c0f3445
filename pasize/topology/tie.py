# ==============================================================================
# tie.py    tie-high and tie-low topology
# ==============================================================================

from pasize.topology.base import Device, Topology

# Each output is driven by a device whose gate is held by a diode-connected
# device of the other type, so no output reaches a gate or a rail directly.

TIE_1 = Topology(
    name="tie_1",
    function={"HI": "1", "LO": "0"},
    ports=[("HI", "OUTPUT"), ("LO", "OUTPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"),
           ("VPB", "INOUT"), ("VPWR", "INOUT")],
    devices=[Device("MNH", "n", "HIG", "HIG", "VGND", "n"),
             Device("MPH", "p", "HI", "HIG", "VPWR", "p"),
             Device("MNL", "n", "LO", "LOG", "VGND", "n"),
             Device("MPL", "p", "LOG", "LOG", "VPWR", "p")],
    groups=("n", "p"),
)
