# ==============================================================================
# grid.py    routing graph of one cell from its column plan
# ==============================================================================

from dataclasses import dataclass, field

import numpy

from pasize import PasizeError
from pasize.clearance import CUTS, Shape, gap

RAILS   = {"VGND", "VPWR"}
BUCKET  = 500       # nm, side of the squares that shapes are sorted into

# Sideways offsets of a poly contact from its gate column, with the turn of
# its li1 pad. The first two keep the contact on the column.
OFFSETS = ((0, "across"), (0, "along"), (125, "along"), (-125, "along"),
           (205, "across"), (-205, "across"))


# ------------------------------------------------------------------------------
# Graph parts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Node:
    """A place on one layer. A pin node is the virtual terminal of a
    signal pin and holds the net's name."""
    layer: str
    x: int
    y: int
    track: int | None = None
    net: str | None = None

    def where(self):
        if self.layer == "pin":
            return f"{'second ' if self.y else ''}pin {self.net}"
        track = f" track {self.track}" if self.track is not None else ""
        return f"{self.layer} ({self.x / 1000:.3f}, {self.y / 1000:.3f}){track}"


@dataclass(frozen=True)
class Edge:
    kind: str            # wire, via, contact or pin
    first: int
    second: int
    axis: str | None     # "h" or "v" for a wire, else None
    length: int = 0


@dataclass(frozen=True)
class Terminal:
    """Nodes already joined by drawn shapes. A sink is a pin, reached
    through one of its edges and never passed through."""
    name: str
    nodes: tuple
    sink: bool = False


@dataclass
class Graph:
    nodes: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    shapes: list = field(default_factory=list)       # by element, routed shapes
    reserved: list = field(default_factory=list)     # by element, pin footprints
    allowed: list = field(default_factory=list)      # by element, None or the nets it may carry
    adjacency: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    conflicts: list = field(default_factory=list)    # by element, elements in conflict for other nets
    self_conflicts: list = field(default_factory=list)  # by element, in conflict for its own net too
    second_pins: dict = field(default_factory=dict)  # net: pin node of a second crossing

    def element(self, index):
        """A node or an edge, edges numbered after the nodes."""
        count = len(self.nodes)
        return self.nodes[index] if index < count else self.edges[index - count]

    def where(self, index):
        """A place an element names in an error."""
        item = self.element(index)
        if isinstance(item, Node):
            return item.where()
        first, second = self.nodes[item.first], self.nodes[item.second]
        if first.layer == "pin":
            first, second = second, first
        return f"{item.kind} at {first.where()}"

    def location(self, index):
        item = self.element(index)
        if isinstance(item, Edge):
            item = self.nodes[item.second if self.nodes[item.first].layer == "pin" else item.first]
        return item.x, item.y

    @property
    def size(self):
        return len(self.nodes), len(self.edges)


# ------------------------------------------------------------------------------
# Shapes of the graph parts
# ------------------------------------------------------------------------------

class Drawing:
    """The shapes that each graph part draws, from the frame's numbers."""

    def __init__(self, frame):
        self.frame = frame
        self.li = frame.contact // 2
        self.metal = frame.met1_width // 2
        self.poly = frame.gate_length // 2

    def node(self, layer, x, y):
        half = {"li1": self.li, "met1": self.metal, "poly": self.poly}[layer]
        return [Shape(layer, (x - half, y - half, x + half, y + half))]

    def wire(self, layer, first, second):
        half = {"li1": self.li, "met1": self.metal, "poly": self.poly}[layer]
        (x0, y0), (x1, y1) = sorted([first, second])
        if y0 == y1:
            return [Shape(layer, (x0 - half, y0 - half, x1 + half, y0 + half))]
        low, high = min(y0, y1), max(y0, y1)
        return [Shape(layer, (x0 - half, low, x0 + half, high))]

    def via(self, x, y):
        """mcon and the met1 pad of a trunk's end, m1.5 along the track and
        m1.4 across it."""
        frame = self.frame
        half = frame.mcon // 2
        wide, tall = half + frame.via_end, half + frame.via_side
        return [Shape("mcon", (x - half, y - half, x + half, y + half)),
                Shape("met1", (x - wide, y - tall, x + wide, y + tall))]

    def pin_footprint(self, net, x, y):
        """The L1M1_PR via that a block router drops on a pin crossing."""
        return [Shape(layer, box, f"pin:{net}") for layer, box in
                ((shape.layer, shape.box) for shape in self.via(x, y))]

    def contact(self, column_x, x, y, direction):
        """Licon, poly pad joined to its gate, and li1 pad of a poly contact.
        The li1 pad keeps li.5 on two opposite sides and li.6 in area."""
        frame = self.frame
        half = frame.contact // 2
        poly_x = half + frame.poly_enclose
        poly_y = half + frame.poly_end
        reach = max(half + frame.li_enclose, -(-frame.li_area // (2 * frame.contact)))
        if direction == "across":
            li1 = (x - reach, y - half, x + reach, y + half)
        else:
            li1 = (x - half, y - reach, x + half, y + reach)
        poly = (min(column_x - self.poly, x - poly_x), y - poly_y,
                max(column_x + self.poly, x + poly_x), y + poly_y)
        return [Shape("licon1", (x - half, y - half, x + half, y + half)),
                Shape("poly", poly), Shape("li1", li1)]


# ------------------------------------------------------------------------------
# Spatial lookup
# ------------------------------------------------------------------------------

class Buckets:
    """Shapes sorted into squares, for finding the shapes near a box."""

    def __init__(self, reach):
        self.reach = reach
        self.cells = {}

    def keys(self, box, reach=0):
        x0, y0 = (box[0] - reach) // BUCKET, (box[1] - reach) // BUCKET
        x1, y1 = (box[2] + reach) // BUCKET, (box[3] + reach) // BUCKET
        return [(x, y) for x in range(x0, x1 + 1) for y in range(y0, y1 + 1)]

    def add(self, shape, owner):
        for key in self.keys(shape.box):
            self.cells.setdefault(key, []).append((shape, owner))

    def near(self, box):
        seen = set()
        for key in self.keys(box, self.reach):
            for item in self.cells.get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


# ------------------------------------------------------------------------------
# Graph builder
# ------------------------------------------------------------------------------

class Builder:
    """Builds the routing graph of one plan with its fixed shapes."""

    def __init__(self, frame, clearance, columns, strips, fixed, width, signals):
        self.frame = frame
        self.clearance = clearance
        self.drawing = Drawing(frame)
        self.columns = columns
        self.strips = strips
        self.width = width
        self.signals = list(signals)
        self.graph = Graph()
        self.node_parts, self.edge_parts = [], []
        self.places = {}
        # Fixed shapes by layer, on the layers that a routed shape can meet
        judged = {kept for layer in clearance.spacing for kept in clearance.against(layer)}
        self.fixed = {}
        for shape in fixed:
            if shape.layer in judged:
                self.fixed.setdefault(shape.layer, Buckets(clearance.reach)).add(shape, None)
        first, last = frame.template.pin_tracks
        self.tracks = list(range(first, last + 1))

    # --------------------------------------------------------------------------
    # Fixed shapes decide which nets an element may carry
    # --------------------------------------------------------------------------

    def allowance(self, shapes, reserved=()):
        """None when any net may use the shapes, a set of nets, or False
        when no net may."""
        allowed = None
        for shape in list(shapes) + list(reserved):
            if self.clearance.near_edge(shape, self.width):
                return False
            near = [item for layer in self.clearance.against(shape.layer) if layer in self.fixed
                    for item in self.fixed[layer].near(shape.box)]
            for fixed, _ in near:
                if shape.net is not None:
                    if self.clearance.conflict(shape, fixed):
                        return False
                    continue
                if not self.clearance.conflict(Shape(shape.layer, shape.box, "\0"), fixed):
                    continue
                if fixed.net is None or self.clearance.conflict(
                        Shape(shape.layer, shape.box, fixed.net), fixed):
                    return False
                allowed = {fixed.net} if allowed is None else allowed & {fixed.net}
                if not allowed:
                    return False
        return allowed

    def add_node(self, node, shapes, allowed=None):
        if node in self.places:
            return self.places[node]
        if allowed is None:
            allowed = self.allowance(shapes)
            if allowed is False:
                return None
        index = len(self.graph.nodes)
        self.graph.nodes.append(node)
        self.node_parts.append((tuple(shapes), (), None if allowed is None else frozenset(allowed)))
        self.graph.adjacency.append([])
        self.places[node] = index
        return index

    def add_edge(self, edge, shapes, reserved=(), allowed=None):
        if edge.first is None or edge.second is None:
            return None
        if allowed is None:
            allowed = self.allowance(shapes, reserved)
            if allowed is False:
                return None
        self.graph.edges.append(edge)
        self.edge_parts.append((tuple(shapes), tuple(reserved),
                                None if allowed is None else frozenset(allowed)))
        index = len(self.graph.edges) - 1
        self.graph.adjacency[edge.first].append((index, edge.second))
        self.graph.adjacency[edge.second].append((index, edge.first))
        return index

    def node_at(self, layer, x, y):
        return self.places.get(Node(layer, x, y, self.track_of(y)))

    def track_of(self, y):
        ys = self.frame.track_ys
        return ys.index(y) if y in ys else None

    # --------------------------------------------------------------------------
    # Layers
    # --------------------------------------------------------------------------

    def gate_columns(self):
        return [column for column in self.columns if column.kind == "gate"]

    def contact_columns(self):
        return [(index, column) for index, column in enumerate(self.columns)
                if column.kind == "diff" and (column.n_contact or column.p_contact)]

    def build_li1_and_met1(self):
        frame = self.frame
        crossings = frame.grid_columns(self.width)
        centres = sorted({column.x for column in self.columns} | set(crossings))
        offsets = sorted({column.x + offset for column in self.gate_columns()
                          for offset, _ in OFFSETS})
        drawing = self.drawing
        for track in self.tracks:
            y = frame.track_ys[track]
            for layer, xs in (("li1", sorted(set(centres) | set(offsets))), ("met1", centres)):
                placed = []
                for x in xs:
                    index = self.add_node(Node(layer, x, y, track), drawing.node(layer, x, y))
                    if index is not None:
                        placed.append((x, index))
                for (x0, first), (x1, second) in zip(placed, placed[1:]):
                    self.add_edge(Edge("wire", first, second, "h", x1 - x0),
                                  drawing.wire(layer, (x0, y), (x1, y)))
            for x in centres:
                lower, upper = self.node_at("li1", x, y), self.node_at("met1", x, y)
                if lower is not None and upper is not None:
                    self.add_edge(Edge("via", lower, upper, None), drawing.via(x, y))

        # li1 branches run up and down the contact columns
        for _, column in self.contact_columns():
            below = None
            for track in self.tracks:
                y = frame.track_ys[track]
                here = self.node_at("li1", column.x, y)
                if here is not None and below is not None:
                    self.add_edge(Edge("wire", below[1], here, "v", y - below[0]),
                                  drawing.wire("li1", (column.x, below[0]), (column.x, y)))
                below = (y, here) if here is not None else None

    def gate_ends(self, column):
        """y of the gate poly's end inside the channel, by side."""
        frame = self.frame
        ends = {}
        if column.n:
            ends["n"] = frame.ndiff_bottom + column.n_width + frame.poly_endcap
        if column.p:
            ends["p"] = frame.pdiff_top - column.p_width - frame.poly_endcap
        return ends

    def build_poly(self):
        frame = self.frame
        drawing = self.drawing
        by_track = {}
        for column in self.gate_columns():
            ends = self.gate_ends(column)
            through = column.n and column.n == column.p and column.n not in RAILS
            stack = []
            if "n" in ends:
                stack.append((ends["n"], self.add_node(Node("poly", column.x, ends["n"]), (),
                                                       {column.n})))
            for track in self.tracks:
                y = frame.track_ys[track]
                if "n" in ends and y <= ends["n"] or "p" in ends and y >= ends["p"]:
                    continue
                index = self.add_node(Node("poly", column.x, y, track),
                                      drawing.node("poly", column.x, y),
                                      {column.n} if through else None)
                if index is not None:
                    stack.append((y, index))
                    by_track.setdefault(track, []).append((column.x, index))
                    self.add_contacts(column, y, index)
            if "p" in ends:
                stack.append((ends["p"], self.add_node(Node("poly", column.x, ends["p"]), (),
                                                       {column.p})))
            for (y0, first), (y1, second) in zip(stack, stack[1:]):
                self.add_edge(Edge("wire", first, second, "v", y1 - y0),
                              drawing.wire("poly", (column.x, y0), (column.x, y1)))

        # Poly straps between neighbouring gate columns
        for track, placed in by_track.items():
            y = frame.track_ys[track]
            gates = [column.x for column in self.gate_columns()]
            for (x0, first), (x1, second) in zip(placed, placed[1:]):
                if gates.index(x1) - gates.index(x0) == 1:
                    self.add_edge(Edge("wire", first, second, "h", x1 - x0),
                                  drawing.wire("poly", (x0, y), (x1, y)))

    def add_contacts(self, column, y, poly_node):
        frame = self.frame
        for offset, direction in OFFSETS:
            x = column.x + offset
            li1 = self.node_at("li1", x, y)
            if li1 is None:
                continue
            shapes = self.drawing.contact(column.x, x, y, direction)

            # npc around the contact keeps half of npc.2 from the cell sides
            reach = frame.contact // 2 + frame.npc_enclose + frame.npc_space // 2
            if x - reach < 0 or x + reach > self.width:
                continue
            self.add_edge(Edge("contact", poly_node, li1, None), shapes)

    def build_pins(self):
        """Each signal net takes a pin at one crossing and, where there is
        room, a second pin on another track."""
        frame = self.frame
        for net in self.signals:
            pins = [self.add_node(Node("pin", 0, second, None, net), (), {net}) for second in (0, 1)]
            for track in self.tracks:
                y = frame.track_ys[track]
                for x in frame.grid_columns(self.width):
                    li1 = self.node_at("li1", x, y)
                    if li1 is None:
                        continue
                    footprint = self.drawing.pin_footprint(net, x, y)
                    for pin in pins:
                        self.add_edge(Edge("pin", li1, pin, None), (), footprint)
            self.graph.terminals.setdefault(net, []).append(Terminal(f"pin {net}", (pins[0],), True))
            self.graph.second_pins[net] = pins[1]

    # --------------------------------------------------------------------------
    # Terminals
    # --------------------------------------------------------------------------

    def build_terminals(self):
        graph = self.graph
        for index, column in self.contact_columns():
            for side, strip in zip(("n", "p"), self.strips.get(index, (None, None))):
                net = column.net(side)
                if strip is None or net in RAILS:
                    continue
                nodes = tuple(node for node in (self.node_at("li1", column.x, self.frame.track_ys[track])
                                                for track in self.tracks)
                              if node is not None and gap(self.node_parts[node][0][0].box, strip) == 0)
                name = f"{side} contact at {column.x / 1000:.3f}"
                if not nodes:
                    raise PasizeError(f"the {name} of net {net} reaches no track")
                graph.terminals.setdefault(net, []).append(Terminal(name, nodes))
        for column in self.gate_columns():
            ends = self.gate_ends(column)
            for side in ("n", "p"):
                net = column.net(side)
                if net is None:
                    continue
                if net in RAILS:
                    raise PasizeError(f"gate net {net} at {column.x / 1000:.3f} is a rail, "
                                      f"which the generator does not route")
                if side == "p" and column.n == net:
                    continue
                nodes = [self.places[Node("poly", column.x, ends[side])]]
                if column.n == column.p:
                    nodes = [index for index, node in enumerate(graph.nodes)
                             if node.layer == "poly" and node.x == column.x]
                graph.terminals.setdefault(net, []).append(
                    Terminal(f"{side} gate at {column.x / 1000:.3f}", tuple(nodes)))

    # --------------------------------------------------------------------------
    # Conflicts between elements
    # --------------------------------------------------------------------------

    def build(self):
        self.build_li1_and_met1()
        self.build_poly()
        self.build_terminals()
        self.build_pins()
        parts = self.node_parts + self.edge_parts
        self.graph.shapes = [part[0] for part in parts]
        self.graph.reserved = [part[1] for part in parts]
        self.graph.allowed = [part[2] for part in parts]
        find_conflicts(self.graph, self.clearance)
        return self.graph


def find_conflicts(graph, clearance):
    """Pairs of elements whose shapes break a spacing rule, per layer.
    conflicts holds the pairs that clash when two nets use them, and
    self_conflicts those that clash within one net: cuts that are not
    one square, and a pin footprint against its own net's metal."""
    count = len(graph.shapes)
    conflicts = [set() for _ in range(count)]
    self_conflicts = [set() for _ in range(count)]
    by_layer = {}
    for element in range(count):
        for shape in graph.shapes[element] + graph.reserved[element]:
            by_layer.setdefault(shape.layer, []).append((shape.box, element, shape.net or ""))
    for layer, items in by_layer.items():
        space = clearance.spacing.get(layer)
        if space is None:
            continue
        items.sort()
        boxes = numpy.array([item[0] for item in items], dtype=numpy.int64)
        elements = numpy.array([item[1] for item in items])
        owners = [item[2] for item in items]
        ends = numpy.searchsorted(boxes[:, 0], boxes[:, 2] + space, side="left")
        cut = layer in CUTS
        for index in range(len(items)):
            window = slice(index + 1, int(ends[index]))
            others = boxes[window]
            if not len(others):
                continue
            box = boxes[index]
            dx = numpy.maximum(numpy.maximum(others[:, 0] - box[2], box[0] - others[:, 2]), 0)
            dy = numpy.maximum(numpy.maximum(others[:, 1] - box[3], box[1] - others[:, 3]), 0)
            close = dx * dx + dy * dy < space * space
            element = int(elements[index])
            for offset in numpy.nonzero(close)[0]:
                position = index + 1 + int(offset)
                other = int(elements[position])
                if other == element:
                    continue
                conflicts[element].add(other)
                conflicts[other].add(element)
                # The footprints of one pin are places where a block router
                # may drop one via, so they never clash with each other
                same_owner = owners[index] == owners[position]
                if cut and same_owner and not owners[index]:
                    clash = not (others[offset] == box).all()
                else:
                    clash = not same_owner
                if clash:
                    self_conflicts[element].add(other)
                    self_conflicts[other].add(element)
    graph.conflicts = [tuple(sorted(found)) for found in conflicts]
    graph.self_conflicts = [tuple(sorted(found)) for found in self_conflicts]


def build_graph(frame, clearance, columns, strips, fixed, width, signals):
    """The routing graph of a plan, its terminals and its conflicts."""
    return Builder(frame, clearance, columns, strips, fixed, width, signals).build()
