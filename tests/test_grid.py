# ==============================================================================
# test_grid.py    routing graph of hand-made column plans
# ==============================================================================

import pytest

from pasize import ROOT
from pasize.clearance import Clearance, Shape
from pasize.grid import Builder, Drawing, Edge, Graph, Node, find_conflicts
from pasize.layout import Frame, build
from pasize.placer import Column
from pasize.sizes import load_sizes
from pasize.topology import topology

@pytest.fixture
def frame(template, rules):
    return Frame(template, rules)


def graph_of(frame, columns, strips, fixed, width, signals=()):
    return Builder(frame, Clearance(frame), columns, strips, fixed, width, signals).build()


def contacts(graph):
    """(poly node, li1 node, element) of each poly-contact edge."""
    count = len(graph.nodes)
    return [(graph.nodes[edge.first], graph.nodes[edge.second], count + index)
            for index, edge in enumerate(graph.edges) if edge.kind == "contact"]


def contact_tracks(graph):
    return {poly.track for poly, _, _ in contacts(graph)}


def node_index(graph, layer, x, track):
    return next(index for index, node in enumerate(graph.nodes)
                if (node.layer, node.x, node.track) == (layer, x, track))


# ------------------------------------------------------------------------------
# Hand-made cells
# ------------------------------------------------------------------------------

def inverter(frame, n_width=1300, p_width=2000, n_strip=1270, p_strip=None, output=690,
             signals=()):
    """Gate A at 0.475 um between a rail column and output column Y, with
    contact strips ending at n_strip and starting at p_strip."""
    n_top, p_bottom = 280 + n_width, 4820 - p_width
    p_strip = p_bottom - 10 if p_strip is None else p_strip
    columns = [Column("diff", "VGND", "VPWR", True, True, n_width, p_width, x=260),
               Column("gate", "A", "A", n_width=n_width, p_width=p_width, x=475),
               Column("diff", "Y", "Y", True, True, n_width, p_width, x=output)]
    strips = {0: ((175, 260, 345, n_strip), (175, p_strip, 345, 4840)),
              2: ((output - 85, 260, output + 85, n_strip), (output - 85, p_strip, output + 85, 4840))}
    fixed = [Shape("diff", (135, 280, output + 125, n_top)),
             Shape("diff", (135, p_bottom, output + 125, 4820)),
             Shape("poly", (400, 150, 550, 4950), "A"),
             Shape("li1", (175, 0, 345, n_strip), "VGND"),
             Shape("li1", (175, p_strip, 345, 5100), "VPWR"),
             Shape("li1", strips[2][0], "Y"),
             Shape("li1", strips[2][1], "Y")]
    return graph_of(frame, columns, strips, fixed, 1380, signals)


def stack(frame, pitch):
    """Gates A, B and C at one pitch over junctions with no contact, each
    poly running from row to row."""
    xs = (1000 - pitch, 1000, 1000 + pitch)
    columns = [Column("diff", "VGND", "VPWR", True, True, 1000, 1000, x=xs[0] - 215)]
    for net, x in zip("ABC", xs):
        columns += [Column("gate", net, net, n_width=1000, p_width=1000, x=x),
                    Column("diff", f"n{net}", f"p{net}", n_width=1000, p_width=1000,
                           x=x + pitch // 2)]
    columns[-1] = Column("diff", "Y", "Y", True, True, 1000, 1000, x=xs[2] + 215)
    fixed = [Shape("diff", (xs[0] - 340, 280, xs[2] + 340, 1280)),
             Shape("diff", (xs[0] - 340, 3820, xs[2] + 340, 4820))]
    fixed += [Shape("poly", (x - 75, 150, x + 75, 4950), net) for net, x in zip("ABC", xs)]
    return graph_of(frame, columns, {}, fixed, 2300)


def split(frame):
    """A split column at 1.0 um with GATE on n and GATE_B on p."""
    columns = [Column("diff", "VGND", "VPWR", True, True, 1000, 1000, x=260),
               Column("gate", "GATE", "GATE_B", n_width=1000, p_width=1000, x=1000),
               Column("diff", "Y", "Y", True, True, 1000, 1000, x=1740)]
    fixed = [Shape("diff", (135, 280, 1865, 1280)), Shape("diff", (135, 3820, 1865, 4820)),
             Shape("poly", (925, 150, 1075, 1410), "GATE"),
             Shape("poly", (925, 3690, 1075, 4950), "GATE_B")]
    return graph_of(frame, columns, {}, fixed, 2300)


# ------------------------------------------------------------------------------
# GR-1 track sets at maj3_1 seed B widths
# ------------------------------------------------------------------------------

def usable(graph, net, x):
    """Tracks of the li1 nodes at x that net may carry."""
    return {node.track for index, node in enumerate(graph.nodes)
            if node.layer == "li1" and node.x == x
            and (graph.allowed[index] is None or net in graph.allowed[index])}


def test_gr1_seed_b_tracks(frame):
    # n stack 1.3 um, p stack 2.0 um: contacts between 1.855 and 2.5 um,
    # and A's li1 keeps li.3 from Y's strips ending at 1.27 and 2.81 um
    graph = inverter(frame)
    assert contact_tracks(graph) == {5, 6}
    assert usable(graph, "A", 690) == {4, 5, 6, 7}
    assert usable(graph, "Y", 690) == set(range(1, 14))


@pytest.mark.parametrize("n_width, tracks", [(1315, {5, 6}), (1320, {6})])
def test_gr1_contact_keeps_licon14_from_n_diffusion(frame, n_width, tracks):
    # Track 5 at 1.87 um: contact edge at 1.785 um less licon.14 of 0.19 um
    assert contact_tracks(inverter(frame, n_width=n_width)) == tracks


@pytest.mark.parametrize("p_width, tracks", [(1950, {5, 6, 7}), (1955, {5, 6})])
def test_gr1_contact_keeps_licon9_and_psd5a_from_p_diffusion(frame, p_width, tracks):
    # Track 7 at 2.55 um: contact edge at 2.635 um plus 0.235 um
    assert contact_tracks(inverter(frame, p_width=p_width)) == tracks


@pytest.mark.parametrize("n_strip, tracks", [(1275, {4, 5, 6, 7}), (1280, {5, 6, 7})])
def test_gr1_li1_keeps_li3_from_the_n_strip(frame, n_strip, tracks):
    # Track 4 node bottom at 1.445 um less li.3 of 0.17 um
    assert usable(inverter(frame, n_strip=n_strip), "A", 690) == tracks


@pytest.mark.parametrize("p_strip, tracks", [(2805, {4, 5, 6, 7}), (2800, {4, 5, 6})])
def test_gr1_li1_keeps_li3_from_the_p_strip(frame, p_strip, tracks):
    assert usable(inverter(frame, p_strip=p_strip), "A", 690) == tracks


# ------------------------------------------------------------------------------
# RC-1 offset pads beside another net's branch
# ------------------------------------------------------------------------------

def test_rc1_inv_2_seed_b_is_three_sites(template, rules):
    cell = topology("inv_2", template)
    path = ROOT / "sizes" / "inv_2.toml"
    widths = cell.widths(load_sizes(path, cell.groups, rules), template, rules, path)
    _, width = build(cell, widths, template, rules)
    assert width == 3 * 460


@pytest.mark.parametrize("output, clash", [(690, False), (685, True)])
def test_rc1_offset_pad_keeps_li3_from_the_output_branch(frame, output, clash):
    # The contact 0.125 um left of gate A has its li1 pad, turned along the
    # gate, ending at 0.435 um
    graph = inverter(frame, output=output)
    pad = next(element for poly, li1, element in contacts(graph)
               if (poly.x, li1.x, li1.track) == (475, 350, 5))
    assert graph.shapes[pad][2].box[2] == 435
    branch = node_index(graph, "li1", output, 5)
    assert (branch in graph.conflicts[pad]) is clash
    assert (pad in graph.conflicts[branch]) is clash


# ------------------------------------------------------------------------------
# GR-2 and GR-3 gate contacts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pitch, allowed", [(420, True), (415, False), (360, False)])
def test_gr2_middle_gate_contact_on_its_column(frame, pitch, allowed):
    # The pad reaches 0.135 um each side of the gate centre and keeps poly.2
    # of 0.21 um to the neighbours' edges 0.075 um before their centres
    graph = stack(frame, pitch)
    own = {li1.track for poly, li1, _ in contacts(graph) if poly.x == li1.x == 1000}
    assert bool(own) is allowed
    if allowed:
        assert own == set(range(5, 10))


def test_gr3_split_column_contacts_two_tracks_apart(frame):
    # Pads turned across the column, 0.33 um of poly each
    graph = split(frame)
    across = {li1.track: element for poly, li1, element in contacts(graph)
              if poly.x == li1.x == 1000 and graph.shapes[element][2].box[2] - li1.x == 165}
    assert {6, 7, 8} <= set(across)
    assert across[7] in graph.conflicts[across[6]]
    assert across[8] not in graph.conflicts[across[6]]


@pytest.mark.parametrize("distance, clash", [(540, False), (535, True)])
def test_gr3_split_column_pads_keep_poly2(frame, distance, clash):
    drawing = Drawing(frame)
    clearance = Clearance(frame)
    lower = [Shape(shape.layer, shape.box, "GATE")
             for shape in drawing.contact(1000, 1000, 2210, "across")]
    upper = [Shape(shape.layer, shape.box, "GATE_B")
             for shape in drawing.contact(1000, 1000, 2210 + distance, "across")]
    found = {first.layer for first in lower for second in upper
             if clearance.conflict(first, second)}
    assert found == ({"poly"} if clash else set())


# ------------------------------------------------------------------------------
# RC-3 pin footprints
# ------------------------------------------------------------------------------

def pin_graph(frame, pins, metal=()):
    """Pin edges at (net, x, y) after met1 nodes at (x, y), with the
    conflicts of their shapes. Returns the graph and the pin elements."""
    drawing = Drawing(frame)
    graph = Graph()
    shapes = []
    for x, y in metal:
        graph.nodes.append(Node("met1", x, y))
        shapes.append(tuple(drawing.node("met1", x, y)))
    for net, x, y in pins:
        graph.nodes += [Node("li1", x, y), Node("pin", 0, 0, None, net)]
        shapes += [tuple(drawing.node("li1", x, y)), ()]
    graph.adjacency = [[] for _ in graph.nodes]
    reserved = [()] * len(shapes)
    for index, (net, x, y) in enumerate(pins):
        li1 = len(metal) + 2 * index
        graph.edges.append(Edge("pin", li1, li1 + 1, None))
        shapes.append(())
        reserved.append(tuple(drawing.pin_footprint(net, x, y)))
    graph.shapes, graph.reserved = shapes, reserved
    graph.allowed = [None] * len(shapes)
    find_conflicts(graph, Clearance(frame))
    count = len(graph.nodes)
    return graph, [count + index for index in range(len(pins))]


@pytest.mark.parametrize("dx, dy, clash", [(355, 0, False), (350, 0, True),
                                            (0, -325, False), (0, -320, True)])
def test_rc3_pin_footprint_beside_met1(frame, dx, dy, clash):
    # Footprint met1 reaches 0.145 um right of the crossing and 0.115 um
    # below it, the met1 node 0.07 um from its centre
    graph, (pin,) = pin_graph(frame, [("A", 1150, 2210)], [(1150 + dx, 2210 + dy)])
    assert (0 in graph.self_conflicts[pin]) is clash
    assert (pin in graph.self_conflicts[0]) is clash


def test_rc3_pins_on_adjacent_tracks_conflict(frame):
    graph, (first, second) = pin_graph(frame, [("A", 1150, 2210), ("B", 1150, 2550)])
    assert second in graph.conflicts[first]


@pytest.mark.parametrize("apart, clash", [(430, False), (425, True)])
def test_rc3_pins_apart_in_x(frame, apart, clash):
    graph, (first, second) = pin_graph(frame, [("A", 1150, 2210), ("B", 1150 + apart, 2210)])
    assert (second in graph.conflicts[first]) is clash


def test_rc2_pin_edges_land_on_track_crossings(frame):
    graph = inverter(frame, signals=("A", "Y"))
    crossings = {(230 + 460 * column, 170 + 340 * row) for column in range(3) for row in range(1, 14)}
    count = len(graph.nodes)
    pins = {}
    for index, edge in enumerate(graph.edges):
        if edge.kind != "pin":
            continue
        li1, pin = graph.nodes[edge.first], graph.nodes[edge.second]
        assert (li1.layer, pin.layer) == ("li1", "pin")
        assert (li1.x, li1.y) in crossings
        assert graph.location(count + index) == (li1.x, li1.y)
        via = graph.reserved[count + index][0].box
        assert ((via[0] + via[2]) // 2, (via[1] + via[3]) // 2) == (li1.x, li1.y)
        pins.setdefault(pin.net, set()).add((li1.x, li1.y))
    assert set(pins) == {"A", "Y"}
    assert all(len(places) > 10 for places in pins.values())
