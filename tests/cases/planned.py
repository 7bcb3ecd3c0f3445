# ==============================================================================
# planned.py    device lists of cells still to come, as test cases
# ==============================================================================

from pasize.topology.base import Device, Topology

SUPPLIES = [("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")]


def inverter(name, gate, out, n_group="n", p_group="p"):
    return [Device(f"MN{name}", "n", out, gate, "VGND", n_group),
            Device(f"MP{name}", "p", out, gate, "VPWR", p_group)]


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

# Buffer whose output stage takes its gate from the first stage's drain
BUFFER = Topology("buf_2", "A", [("A", "INPUT")] + SUPPLIES + [("X", "OUTPUT")],
                  devices=inverter("0", "A", "XB", "n0", "p0") + inverter("1", "XB", "X", "n1", "p1"),
                  groups=("n0", "p0", "n1", "p1"))

# DICE storage core: Xk pulled up by a pfet on X(k-1) and down by an nfet on X(k+1)
DICE = Topology("dice_core", "", [("X0", "INOUT"), ("X1", "INOUT"), ("X2", "INOUT"),
                                  ("X3", "INOUT")] + SUPPLIES,
                devices=[device for k in range(4) for device in (
                    Device(f"MN{k}", "n", f"X{k}", f"X{(k + 1) % 4}", "VGND", "n"),
                    Device(f"MP{k}", "p", f"X{k}", f"X{(k - 1) % 4}", "VPWR", "p"))],
                groups=("n", "p"))

# Majority mirror gate, then the output inverter
MAJORITY = Topology("maj3_1", "AB+BC+CA", [("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT")]
                    + SUPPLIES + [("X", "OUTPUT")],
                    devices=[Device("MN1", "n", "XB", "A", "N1", "na"),
                             Device("MN2", "n", "N1", "B", "VGND", "na"),
                             Device("MN3", "n", "XB", "C", "N2", "na"),
                             Device("MN4", "n", "N2", "A", "VGND", "na"),
                             Device("MN5", "n", "N2", "B", "VGND", "na"),
                             Device("MP1", "p", "XB", "A", "P1", "pa"),
                             Device("MP2", "p", "P1", "B", "VPWR", "pa"),
                             Device("MP3", "p", "XB", "C", "P2", "pa"),
                             Device("MP4", "p", "P2", "A", "VPWR", "pa"),
                             Device("MP5", "p", "P2", "B", "VPWR", "pa")]
                    + inverter("6", "XB", "X", "ni", "pi"),
                    groups=("na", "pa", "ni", "pi"))
