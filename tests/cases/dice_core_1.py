# ==============================================================================
# dice_core_1.py    DICE storage loop test cell with its four nodes as pins
# ==============================================================================

from pasize.topology.base import Device, Topology

# Node Xk is pulled up by a pfet gated by X(k-1) and pulled down by an nfet
# gated by X(k+1)

TOPOLOGY = Topology(
    name="dice_core_1",
    function="",
    ports=[("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT"),
           ("X0", "INOUT"), ("X1", "INOUT"), ("X2", "INOUT"), ("X3", "INOUT")],
    devices=[device for k in range(4) for device in (
        Device(f"MN{k}", "n", f"X{k}", f"X{(k + 1) % 4}", "VGND", "n"),
        Device(f"MP{k}", "p", f"X{k}", f"X{(k - 1) % 4}", "VPWR", "p"))],
    groups=("n", "p"),
)
