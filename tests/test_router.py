# ==============================================================================
# test_router.py    negotiated router on small graphs
# ==============================================================================

import re
from dataclasses import replace

import pytest

from pasize import ROOT, PasizeError
from pasize.grid import Edge, Graph, Node, Terminal
from pasize.router import Router, Settings, UnroutableError, load_settings, route

SETTINGS = Settings(rounds=40, stall=40, second_tries=4, present_first=0.5, present_growth=1.5, history_step=0.4,
                    li1=1.0, met1=0.5, poly=2.0, via=0.6, contact=0.8, bend=0.2, pin=0.0)


def join(graph, links):
    """Add the edges links (kind, first, second, axis, length) to graph, with
    empty shapes and reservations; return the count of nodes and edges."""
    graph.adjacency = [[] for _ in graph.nodes]
    for index, (kind, first, second, axis, length) in enumerate(links):
        graph.edges.append(Edge(kind, first, second, axis, length))
        graph.adjacency[first].append((index, second))
        graph.adjacency[second].append((index, first))
    count = len(graph.nodes) + len(graph.edges)
    graph.shapes = [()] * count
    graph.reserved = [()] * count
    return count


def graph_of(places, wires, terminals, pins=(), conflicts=()):
    """li1 nodes at places (x, y) joined by wires (first, second, length),
    then one pin node per net of pins joined to the li1 nodes listed.
    conflicts pairs elements that clash when two nets use them."""
    graph = Graph(nodes=[Node("li1", x, y) for x, y in places])
    links = [("wire", first, second, "h", length) for first, second, length in wires]
    for net, nodes in pins:
        graph.nodes.append(Node("pin", 0, 0, None, net))
        links += [("pin", node, len(graph.nodes) - 1, None, 0) for node in nodes]
    count = join(graph, links)
    graph.allowed = [None] * count
    found = [set() for _ in range(count)]
    for first, second in conflicts:
        found[first].add(second)
        found[second].add(first)
    graph.conflicts = [tuple(sorted(items)) for items in found]
    graph.self_conflicts = [()] * count
    graph.terminals = {net: [Terminal(f"{net} end {index}", (node,))
                             for index, node in enumerate(nodes)]
                       for net, nodes in terminals.items()}
    return graph


def nodes_of(routing, net):
    return {element for element in routing.used[net] if element < len(routing.graph.nodes)}


# ------------------------------------------------------------------------------
# Negotiation
# ------------------------------------------------------------------------------

# Net one crosses from node 0 to 2 and net two from node 3 to 4, both
# through node 1. Only net one has a way round, through node 5.
CROSSING       = [(0, 500), (500, 500), (1000, 500), (500, 1000), (500, 0), (500, 1300)]
CROSSING_WIRES = [(0, 1, 500), (1, 2, 500), (3, 1, 500), (1, 4, 500), (0, 5, 800), (5, 2, 800)]


@pytest.mark.parametrize("detour, direct", [("a", "b"), ("b", "a")])
def test_two_nets_wanting_one_node_end_apart(detour, direct):
    graph = graph_of(CROSSING, CROSSING_WIRES, {detour: (0, 2), direct: (3, 4)})
    routing = route(graph, SETTINGS)
    assert nodes_of(routing, detour) == {0, 5, 2}
    assert nodes_of(routing, direct) == {3, 1, 4}
    assert routing.rounds == 2


def test_unsolvable_graph_names_nets_and_places():
    # Each net has one way, and the middle nodes of the two clash
    places = [(0, 500), (500, 500), (1000, 500), (0, 900), (500, 900), (1000, 900)]
    wires = [(0, 1, 500), (1, 2, 500), (3, 4, 500), (4, 5, 500)]
    graph = graph_of(places, wires, {"a": (0, 2), "b": (3, 5)}, conflicts=[(1, 4)])
    with pytest.raises(UnroutableError) as caught:
        route(graph, replace(SETTINGS, rounds=3))
    error = caught.value
    assert error.nets == ["a", "b"]
    assert error.places == ["li1 (0.500, 0.500)", "li1 (0.500, 0.900)"]
    assert error.locations == [(500, 500), (500, 900)]
    assert str(error) == ("cannot route nets a, b: 2 places still contested after 3 rounds: "
                          "li1 (0.500, 0.500); li1 (0.500, 0.900)")


@pytest.mark.parametrize("stall, rounds", [(2, 3), (3, 4)])
def test_stalled_negotiation_ends_early(stall, rounds):
    # The contested count never falls, so the search stops stall rounds after the first
    places = [(0, 500), (500, 500), (1000, 500), (0, 900), (500, 900), (1000, 900)]
    wires = [(0, 1, 500), (1, 2, 500), (3, 4, 500), (4, 5, 500)]
    graph = graph_of(places, wires, {"a": (0, 2), "b": (3, 5)}, conflicts=[(1, 4)])
    with pytest.raises(UnroutableError, match=f"still contested after {rounds} rounds"):
        route(graph, replace(SETTINGS, stall=stall))


def test_net_with_no_path_names_its_terminals():
    # Node 1 is the only bridge and carries net b alone
    graph = graph_of([(0, 500), (500, 500), (1000, 500)], [(0, 1, 500), (1, 2, 500)],
                     {"a": (0, 2)})
    graph.allowed[1] = frozenset({"b"})
    with pytest.raises(UnroutableError) as caught:
        route(graph, SETTINGS)
    assert caught.value.nets == ["a"]
    assert str(caught.value) == "cannot route nets a: no path joins a end 0 to a end 1"


# ------------------------------------------------------------------------------
# Pins and the judge
# ------------------------------------------------------------------------------

def test_pin_is_a_sink():
    # Through the pin node the two ends would be 0.2 apart in cost, along
    # the wire 1.1
    graph = graph_of([(0, 500), (1000, 500)], [(0, 1, 1000)], {"a": (0, 1)}, pins=[("a", (0, 1))])
    graph.terminals["a"].append(Terminal("pin a", (2,), True))
    routing = route(graph, SETTINGS)
    count = len(graph.nodes)
    kinds = sorted(graph.edges[element - count].kind for element in routing.used["a"]
                   if element >= count)
    assert kinds == ["pin", "wire"]
    assert routing.pins() == {"a": [0]}


def test_pin_footprint_moves_its_own_net():
    # The footprint of the pin on node 2 clashes with node 1 of its own net
    graph = graph_of([(0, 500), (100, 500), (200, 500), (100, 800)],
                     [(0, 1, 100), (1, 2, 100), (0, 3, 300), (3, 2, 300)], {"a": (0, 2)},
                     pins=[("a", (2,))])
    graph.terminals["a"].append(Terminal("pin a", (4,), True))
    pin = len(graph.nodes) + 4
    graph.self_conflicts[1], graph.self_conflicts[pin] = (pin,), (1,)
    routing = route(graph, SETTINGS)
    assert nodes_of(routing, "a") == {0, 3, 2, 4}
    assert pin in routing.used["a"]
    assert routing.rounds == 2


def second_pin_graph(gap, frame):
    """Net a joins its first pin at node 0 on track 1. Its second pin can
    sit at node 1 or node 2 on track 2, and net b holds a met1 node gap
    beside the footprint at node 1."""
    from pasize.clearance import Clearance, Shape
    from pasize.grid import Drawing, find_conflicts
    drawing = Drawing(frame)
    footprint = drawing.pin_footprint("a", 230, 850)[1].box
    left = footprint[2] + gap
    places = [(230, 510, 1), (230, 850, 2), (1150, 850, 2), (left + 70, 850, 2), (left + 1000, 850, 2)]
    graph = Graph(nodes=[Node("met1" if index > 2 else "li1", x, y, track)
                         for index, (x, y, track) in enumerate(places)])
    graph.nodes += [Node("pin", 0, 0, None, "a"), Node("pin", 0, 1, None, "a")]
    links = [("wire", 0, 1, "v", 340), ("wire", 1, 2, "h", 920), ("wire", 3, 4, "h", 930)]
    links += [("pin", crossing, pin, None, 0) for pin in (5, 6) for crossing in (0, 1, 2)]
    count = join(graph, links)
    for index, (x, y, _) in enumerate(places):
        graph.shapes[index] = tuple(drawing.node(graph.nodes[index].layer, x, y))
    for index, (kind, first, second, _, _) in enumerate(links):
        if kind == "pin":
            node = graph.nodes[first]
            graph.reserved[len(graph.nodes) + index] = tuple(drawing.pin_footprint("a", node.x, node.y))
    graph.allowed = [None] * count
    find_conflicts(graph, Clearance(frame))
    graph.terminals = {"a": [Terminal("a end", (0,)), Terminal("pin a", (5,), True)],
                       "b": [Terminal("b end 0", (3,)), Terminal("b end 1", (4,))]}
    graph.second_pins = {"a": 6}
    return graph


@pytest.mark.parametrize("gap, second", [(140, 1), (135, 2)])
def test_second_pin_keeps_m12_from_in_cell_met1(template, rules, gap, second):
    from pasize.layout import Frame
    routing = route(second_pin_graph(gap, Frame(template, rules)), SETTINGS)
    assert routing.pins()["a"] == [0, second]
    assert routing.second == {}


@pytest.mark.parametrize("tries, second, reason", [
    (2, [0, 2], None), (1, [0], "every second crossing tried breaks a rule")])
def test_second_pin_moves_off_a_broken_drawing(template, rules, tries, second, reason):
    # The judge refuses the pin edge from node 1 to the second pin once
    from pasize.layout import Frame
    graph = second_pin_graph(140, Frame(template, rules))
    edge = next(len(graph.nodes) + index for index, item in enumerate(graph.edges)
                if (item.first, item.second) == (1, 6))
    refused = []

    def judge(routing):
        if edge in routing.used["a"] and not refused:
            refused.append(edge)
            return {edge}
        return set()

    routing = route(graph, replace(SETTINGS, second_tries=tries), judge)
    assert routing.pins()["a"] == second
    assert routing.second.get("a") == reason


def test_second_pin_without_a_free_crossing_gives_a_reason(template, rules):
    from pasize.layout import Frame
    graph = second_pin_graph(135, Frame(template, rules))
    graph.allowed[2] = frozenset({"b"})
    routing = route(graph, SETTINGS)
    assert routing.pins()["a"] == [0]
    assert routing.second == {"a": "no free path reaches a crossing on another track"}


def test_judge_moves_the_net_off_a_reported_node():
    # Node 1 is the cheaper way and node 2 the other
    graph = graph_of([(0, 500), (100, 500), (100, 650), (200, 500)],
                     [(0, 1, 100), (1, 3, 100), (0, 2, 150), (2, 3, 150)], {"a": (0, 3)})
    seen = []

    def judge(routing):
        seen.append(nodes_of(routing, "a"))
        return {1} if len(seen) == 1 else set()

    routing = route(graph, SETTINGS, judge)
    assert seen == [{0, 1, 3}, {0, 2, 3}]
    assert routing.rounds == 2
    assert nodes_of(routing, "a") == {0, 2, 3}


def test_routing_is_repeatable():
    # A second way round for net a at the same cost as the first
    places = CROSSING + [(500, -300)]
    wires = CROSSING_WIRES + [(0, 6, 800), (6, 2, 800)]
    terminals = {"a": (0, 2), "b": (3, 4)}
    first = route(graph_of(places, wires, terminals), SETTINGS)
    second = route(graph_of(places, wires, terminals), SETTINGS)
    assert first.used == second.used
    assert first.rounds == second.rounds == 2


def test_order_takes_most_terminals_first():
    graph = graph_of(CROSSING, CROSSING_WIRES, {"a": (0, 2), "b": (3, 4, 1), "c": (5,)})
    assert Router(graph, SETTINGS).order() == ["b", "a"]


# ------------------------------------------------------------------------------
# Settings file
# ------------------------------------------------------------------------------

def settings_file(tmp_path, old=None, new=None):
    text = (ROOT / "rules" / "router.toml").read_text()
    if old is not None:
        lines = text.splitlines()
        text = "\n".join(new if line.startswith(old) else line for line in lines)
    path = tmp_path / "router.toml"
    path.write_text(text)
    return path


def test_missing_settings_file_names_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(PasizeError, match=re.escape(f"{path}: file not found")):
        load_settings(path)


def test_garbled_settings_file_names_file(tmp_path):
    path = settings_file(tmp_path, "rounds", "rounds = = 40")
    with pytest.raises(PasizeError, match=re.escape(f"{path}: not valid TOML")):
        load_settings(path)


def test_missing_cost_names_file_and_key(tmp_path):
    path = settings_file(tmp_path, "via ", "")
    with pytest.raises(PasizeError, match=re.escape(f"{path} [cost]: missing key 'via'")):
        load_settings(path)


@pytest.mark.parametrize("key", ["rounds", "stall", "second_tries"])
def test_fractional_round_count_names_file_and_key(tmp_path, key):
    path = settings_file(tmp_path, key, f"{key} = 2.5")
    with pytest.raises(PasizeError, match=re.escape(f"{path} [negotiation]: key '{key}' = 2.5 "
                                                    f"must be a whole number")):
        load_settings(path)
