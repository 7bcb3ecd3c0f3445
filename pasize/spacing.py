# ==============================================================================
# spacing.py    distance between the sensitive junctions of node pairs
# ==============================================================================

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from pasize import PasizeError
from pasize.config import write_atomic
from pasize.layers import LAYERS

# Largest distance searched between two junctions, in um
SEARCH_UM = 20.0


@dataclass(frozen=True)
class Pair:
    """Two nodes that flip together, each with the value that it stores
    when they do. A write line's value is None: its sensitive junction is
    the diffusion type that turns its write device on."""
    first: str
    second: str
    first_value: int | None
    second_value: int | None


@dataclass(frozen=True)
class Distance:
    pair: Pair
    first_kind: str
    second_kind: str
    distance_um: float


# ------------------------------------------------------------------------------
# Nets of the GDS
# ------------------------------------------------------------------------------

class Junctions:
    """Source and drain diffusion of each labelled net of one cell, traced
    through diffusion less poly, poly, licon, li1, mcon and met1."""

    def __init__(self, gds_path, cell_name):
        path = Path(gds_path)
        if not path.is_file():
            raise PasizeError(f"{path}: file not found")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise PasizeError(f"{path}: not a readable GDS file ({error})") from None
        cell = layout.cell(cell_name)
        if cell is None:
            raise PasizeError(f"{path}: no cell named '{cell_name}'")
        self.path = path
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

        def layer(name):
            return l2n.make_layer(layout.layer(*LAYERS[name]), name)

        diff, poly, licon = layer("diff"), layer("poly"), layer("licon1")
        li1, mcon, met1 = layer("li1"), layer("mcon"), layer("met1")
        self.nsdm, self.psdm = layer("nsdm"), layer("psdm")
        labels = {name: l2n.make_text_layer(layout.layer(*LAYERS[name]), name)
                  for name in ("li1.label", "met1.label")}
        self.junction = diff - poly
        l2n.register(self.junction, "junction")
        for conductor in (self.junction, poly, li1, met1):
            l2n.connect(conductor)
        for lower, upper in ((self.junction, licon), (poly, licon), (licon, li1),
                             (li1, mcon), (mcon, met1)):
            l2n.connect(lower, upper)
        l2n.connect(li1, labels["li1.label"])
        l2n.connect(met1, labels["met1.label"])
        l2n.extract_netlist()
        self.l2n = l2n
        circuit = l2n.netlist().circuit_by_name(cell_name)
        if circuit is None:
            raise PasizeError(f"{path}: cell '{cell_name}' gives no circuit")
        self.nets = {net.name: net for net in circuit.each_net() if net.name}

    def of(self, net_name, kind):
        """The net's junctions of one diffusion type ("n" or "p")."""
        net = self.nets.get(net_name)
        if net is None:
            raise PasizeError(f"{self.path}: no label names the net {net_name}")
        shapes = self.l2n.shapes_of_net(net, self.junction, True)
        implant = self.nsdm if kind == "n" else self.psdm
        found = shapes & implant
        if found.is_empty():
            raise PasizeError(f"{self.path}: net {net_name} has no {kind} diffusion")
        return found


# ------------------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------------------

def kind_of(value):
    """A node at 1 collects charge at its n diffusion, a node at 0 at its
    p diffusion, and a write line at the n diffusion of its nfet write device."""
    return "p" if value == 0 else "n"


def edge_distance(first, second, dbu):
    """Least edge-to-edge distance of two regions in um, 0 when they touch."""
    if not (first & second).is_empty() or first.interacting(second).count():
        return 0.0
    reach = int(round(SEARCH_UM / dbu))
    pairs = first.separation_check(second, reach, False, kdb.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise PasizeError(f"no junctions within {SEARCH_UM} um of each other")
    return min(distances) * dbu


def distances(junctions, pairs):
    """The distance of every pair in the stored values that flip it."""
    if not pairs:
        raise PasizeError("the pair list is empty, so no spacing can be measured")
    found = []
    for pair in pairs:
        first_kind, second_kind = kind_of(pair.first_value), kind_of(pair.second_value)
        value = edge_distance(junctions.of(pair.first, first_kind),
                              junctions.of(pair.second, second_kind), junctions.dbu)
        found.append(Distance(pair, first_kind, second_kind, round(value, 4)))
    return found


def closest(found):
    """The nearest pair, the first of equals in list order."""
    if not found:
        raise PasizeError("no distance was measured")
    return min(found, key=lambda item: item.distance_um)


def report_text(cell, found, run):
    stream = io.StringIO()
    stream.write(f"# reports/spacing/{cell}.csv written by pasize spacing {cell} ({run})\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["first", "first_value", "first_junction", "second", "second_value",
                     "second_junction", "distance_um"])
    for item in found:
        pair = item.pair
        writer.writerow([pair.first, "" if pair.first_value is None else pair.first_value,
                         item.first_kind, pair.second,
                         "" if pair.second_value is None else pair.second_value,
                         item.second_kind, f"{item.distance_um:.4f}"])
    return stream.getvalue()


def write_report(path, cell, found, run):
    write_atomic(path, report_text(cell, found, run))
    return path


# ------------------------------------------------------------------------------
# Pairs of a topology
# ------------------------------------------------------------------------------

def stored_values(topology, data):
    """Value of each storage node with data written: the nodes written
    from D take it, the others its complement."""
    return {node: data if index % 2 == 0 else 1 - data
            for index, node in enumerate(topology.storage)}


def topology_pairs(topology):
    """The topology's flip pairs in both stored values."""
    pairs = []
    for data in (0, 1):
        values = stored_values(topology, data)
        for first, second in topology.pairs:
            pairs.append(Pair(first, second, values.get(first), values.get(second)))
    return pairs
