# ==============================================================================
# dice.py    DICE latch topology
# ==============================================================================

from pasize.topology.base import Device, Latch, Topology

STORAGE     = ("X0", "X1", "X2", "X3")
WRITE_LINES = ("W0", "W1", "W2", "W3")

# Pins that the write path is wired to, which the function states apart
DATA        = "D"
ENABLE      = "GATE"


def storage_loop():
    """Xk is pulled up by a pfet gated by X(k-1) and down by an nfet gated by X(k+1)."""
    devices = []
    for k in range(4):
        devices += [Device(f"MN{k}", "n", f"X{k}", f"X{(k + 1) % 4}", "VGND", "nc"),
                    Device(f"MP{k}", "p", f"X{k}", f"X{(k - 1) % 4}", "VPWR", "pc")]
    return devices


def write_path():
    """One write line and one nfet from it per storage node. D goes into X0
    and X2 through two inversions, its complement into X1 and X3 through one."""
    devices = [Device("MND", "n", "DB", DATA, "VGND", "nd"),
               Device("MPD", "p", "DB", DATA, "VPWR", "pd")]
    for k in range(4):
        source = "DB" if k % 2 == 0 else DATA
        devices += [Device(f"MNW{k}", "n", f"W{k}", source, "VGND", "nwi"),
                    Device(f"MPW{k}", "p", f"W{k}", source, "VPWR", "pwi"),
                    Device(f"MW{k}", "n", f"X{k}", ENABLE, f"W{k}", "nw")]
    return devices


def stage(k):
    """Write-line inverter, write device and loop devices of node k, in row order."""
    return ((f"MNW{k}", f"MPW{k}"), (f"MW{k}", None), (f"MN{k}", f"MP{k}"))


def flip_pairs():
    """Every pair of storage nodes and write lines of two different stages,
    which a double strike may flip together."""
    stages = [(f"X{k}", f"W{k}") for k in range(4)]
    return tuple((first, second) for index, one in enumerate(stages)
                 for other in stages[index + 1:] for first in one for second in other)


# The write device takes GATE itself, so no internal clock node can open
# every write device at once under a strike. The stages lie in a fixed
# order, with the data and output inverters between them, and the
# floorplan adds room until every flip pair keeps its distance.

DICE_LAT_1 = Topology(
    name="dice_lat_1",
    function=Latch(enable="GATE", data_in="D", outputs={"Q": "IQ"}),
    ports=[("D", "INPUT"), ("GATE", "INPUT"), ("Q", "OUTPUT"), ("VGND", "INOUT"),
           ("VNB", "INOUT"), ("VPB", "INOUT"), ("VPWR", "INOUT")],
    devices=storage_loop() + write_path()
            + [Device("MNQ", "n", "Q", "X1", "VGND", "nq"),
               Device("MPQ", "p", "Q", "X1", "VPWR", "pq")],
    groups=("nc", "pc", "nw", "nwi", "pwi", "nd", "pd", "nq", "pq"),
    storage=STORAGE,
    write_lines=WRITE_LINES,
    pairs=flip_pairs(),
    order=stage(0) + (("MND", "MPD"),) + stage(1) + stage(2) + (("MNQ", "MPQ"),) + stage(3),
)
