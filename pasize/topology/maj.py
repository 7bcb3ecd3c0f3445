# ==============================================================================
# maj.py    three-input majority topology
# ==============================================================================

from pasize.topology.base import Device, Topology

# XB is low when two of A, B and C are high, from a mirror stage whose n and
# p stacks are alike, and X is driven from XB by an output inverter

MAJ3_1 = Topology(
    name="maj3_1",
    function="(A&B)|(B&C)|(C&A)",
    ports=[("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("VGND", "INOUT"),
           ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT"), ("X", "OUTPUT")],
    devices=[Device("MN1", "n", "XB", "A", "N1", "na"),
             Device("MN2", "n", "N1", "B", "VGND", "na"),
             Device("MN3", "n", "XB", "C", "N2", "na"),
             Device("MN4", "n", "N2", "A", "VGND", "na"),
             Device("MN5", "n", "N2", "B", "VGND", "na"),
             Device("MP1", "p", "XB", "A", "P1", "pa"),
             Device("MP2", "p", "P1", "B", "VPWR", "pa"),
             Device("MP3", "p", "XB", "C", "P2", "pa"),
             Device("MP4", "p", "P2", "A", "VPWR", "pa"),
             Device("MP5", "p", "P2", "B", "VPWR", "pa"),
             Device("MNX", "n", "X", "XB", "VGND", "nx"),
             Device("MPX", "p", "X", "XB", "VPWR", "px")],
    groups=("na", "pa", "nx", "px"),
)
