# ==============================================================================
# router.py    negotiated in-cell router on the grid graph
# ==============================================================================

import heapq
from dataclasses import dataclass, field

from pasize import ROOT, PasizeError
from pasize.config import load_toml, number, section, whole

SETTINGS_PATH = ROOT / "rules" / "router.toml"
AXES          = (None, "h", "v")
NODE_COST     = 0.1       # um of li1, so that a contested node costs something


class UnroutableError(PasizeError):
    """A cell that does not route, with the nets and places still contested."""

    def __init__(self, nets, reason, places=(), locations=()):
        self.nets = sorted(set(nets))
        self.places = list(places)
        self.locations = list(locations)
        super().__init__(f"cannot route nets {', '.join(self.nets)}: {reason}")


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    rounds: int
    stall: int
    second_tries: int
    present_first: float
    present_growth: float
    history_step: float
    li1: float
    met1: float
    poly: float
    via: float
    contact: float
    bend: float
    pin: float


def load_settings(path=SETTINGS_PATH):
    """Round limit and costs of the router, or an error naming the file."""
    table = load_toml(path)
    rounds = section(table, "negotiation", path)
    costs = section(table, "cost", path)
    counts = {key: whole(rounds, key, f"{path} [negotiation]", minimum=1)
              for key in ("rounds", "stall", "second_tries")}
    values = {key: number(costs, key, f"{path} [cost]", minimum=0)
              for key in ("li1", "met1", "poly", "via", "contact", "bend", "pin")}
    return Settings(
        rounds=counts["rounds"],
        stall=counts["stall"],
        second_tries=counts["second_tries"],
        present_first=number(rounds, "present_first", f"{path} [negotiation]", minimum=0),
        present_growth=number(rounds, "present_growth", f"{path} [negotiation]", minimum=1),
        history_step=number(rounds, "history_step", f"{path} [negotiation]", minimum=0),
        **values)


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Routing:
    used: dict          # net: elements of the graph that it uses
    rounds: int
    graph: object

    second: dict = field(default_factory=dict)    # net: why it has no second pin

    def pins(self):
        """The li1 crossing nodes of each net's pins, the first pin first."""
        graph = self.graph
        count = len(graph.nodes)
        found = {}
        for net, elements in self.used.items():
            for element in elements:
                if element >= count and graph.edges[element - count].kind == "pin":
                    edge = graph.edges[element - count]
                    crossing, pin = edge.first, edge.second
                    if graph.nodes[crossing].layer == "pin":
                        crossing, pin = pin, crossing
                    found.setdefault(net, []).append((graph.nodes[pin].y, crossing))
        return {net: [crossing for _, crossing in sorted(places)] for net, places in found.items()}


# ------------------------------------------------------------------------------
# Negotiated routing
# ------------------------------------------------------------------------------

class Router:
    """PathFinder over a graph: nets are routed as trees in a fixed order,
    and a place that two nets share, or where their shapes break a rule,
    costs more each round until no place is contested."""

    def __init__(self, graph, settings):
        self.graph = graph
        self.settings = settings
        count = len(graph.shapes)
        self.count = count
        self.nodes = len(graph.nodes)
        self.base = [NODE_COST] * self.nodes + [self.edge_cost(edge) for edge in graph.edges]
        self.history = [0.0] * count
        self.near = [{} for _ in range(count)]
        self.near_self = [{} for _ in range(count)]
        self.owners = [set() for _ in range(count)]
        self.used = {net: set() for net in graph.terminals}
        self.factor = settings.present_first

    def edge_cost(self, edge):
        settings = self.settings
        if edge.kind == "wire":
            layer = self.graph.nodes[edge.first].layer
            return getattr(settings, layer) * edge.length / 1000
        return {"via": settings.via, "contact": settings.contact, "pin": settings.pin}[edge.kind]

    # --------------------------------------------------------------------------
    # Occupancy
    # --------------------------------------------------------------------------

    def occupy(self, element, net, step):
        if step > 0:
            if element in self.used[net]:
                return
            self.used[net].add(element)
            self.owners[element].add(net)
        else:
            self.owners[element].discard(net)
        for other in (element,) + self.graph.conflicts[element]:
            counter = self.near[other]
            counter[net] = counter.get(net, 0) + step
            if not counter[net]:
                del counter[net]
        for other in self.graph.self_conflicts[element]:
            counter = self.near_self[other]
            counter[net] = counter.get(net, 0) + step
            if not counter[net]:
                del counter[net]

    def rip_up(self, net):
        for element in self.used[net]:
            self.occupy(element, net, -1)
        self.used[net] = set()

    def present(self, element, net):
        near = self.near[element]
        count = len(near) - (net in near)
        return count + (1 if self.near_self[element].get(net) else 0)

    def cost(self, element, net):
        allowed = self.graph.allowed[element]
        if allowed is not None and net not in allowed:
            return None
        return ((self.base[element] + self.history[element])
                * (1 + self.factor * self.present(element, net)))

    # --------------------------------------------------------------------------
    # Shortest paths
    # --------------------------------------------------------------------------

    def reach(self, targets):
        """A lower bound of the cost from a node to the nearest target: its
        distance to the target's bounding box at the cheapest layer's cost.
        A pin can be joined anywhere, so with a pin among the targets the
        bound is 0."""
        graph = self.graph
        if any(graph.nodes[node].layer == "pin" for node in targets):
            return lambda node: 0.0
        per_nm = min(self.settings.li1, self.settings.met1, self.settings.poly) / 1000
        xs = [graph.nodes[node].x for node in targets]
        ys = [graph.nodes[node].y for node in targets]
        low_x, high_x, low_y, high_y = min(xs), max(xs), min(ys), max(ys)

        def bound(node):
            item = graph.nodes[node]
            dx = max(low_x - item.x, item.x - high_x, 0)
            dy = max(low_y - item.y, item.y - high_y, 0)
            return (dx + dy) * per_nm

        return bound

    def search(self, net, tree, targets, free=False):
        """Cheapest path from the tree to a target node, as (elements, node),
        searched with a lower bound of the cost still to go (A*). free keeps
        the path off every place that another net contests."""
        graph = self.graph
        bend = self.settings.bend
        bound = self.reach(targets)
        best = {}
        parent = {}
        heap = []
        for node in sorted(tree):
            state = (node, None)
            best[state] = 0.0
            heap.append((bound(node), 0.0, node, 0))
        heapq.heapify(heap)
        while heap:
            _, cost, node, axis_index = heapq.heappop(heap)
            axis = AXES[axis_index]
            state = (node, axis)
            if cost > best.get(state, float("inf")):
                continue
            if node in targets and node not in tree:
                return self.path(state, parent), node
            if graph.nodes[node].layer == "pin":
                continue
            for edge_index, other in graph.adjacency[node]:
                if other in tree:
                    continue
                other_node = graph.nodes[other]
                if other_node.layer == "pin" and other not in targets:
                    continue
                element = self.nodes + edge_index
                edge_cost = self.cost(element, net)
                node_cost = self.cost(other, net)
                if edge_cost is None or node_cost is None:
                    continue
                if free and (self.present(element, net) or self.present(other, net)):
                    continue
                edge = graph.edges[edge_index]
                turn = bend if axis and edge.axis and axis != edge.axis else 0.0
                total = cost + edge_cost + node_cost + turn
                next_state = (other, edge.axis)
                if total < best.get(next_state, float("inf")):
                    best[next_state] = total
                    parent[next_state] = (state, element)
                    heapq.heappush(heap, (total + bound(other), total, other,
                                          AXES.index(edge.axis)))
        return None

    @staticmethod
    def path(state, parent):
        elements = [state[0]]
        while state in parent:
            state, element = parent[state]
            elements += [element, state[0]]
        return elements

    def route_net(self, net):
        """Grows the net's tree from its first terminal to the nearest terminal
        not yet joined, until every terminal is joined."""
        terminals = list(self.graph.terminals[net])
        start = next((terminal for terminal in terminals if not terminal.sink), terminals[0])
        terminals.remove(start)
        tree = set(start.nodes)
        for node in start.nodes:
            self.occupy(node, net, 1)
        while terminals:
            targets = {node: terminal for terminal in terminals for node in terminal.nodes}
            found = self.search(net, tree, targets)
            if found is None:
                names = ", ".join(terminal.name for terminal in terminals)
                raise UnroutableError([net], f"no path joins {start.name} to {names}")
            elements, reached = found
            terminal = targets[reached]
            terminals.remove(terminal)
            for element in elements + list(terminal.nodes):
                self.occupy(element, net, 1)
                if element < self.nodes and not (terminal.sink and element in terminal.nodes):
                    tree.add(element)

    # --------------------------------------------------------------------------
    # Second pins
    # --------------------------------------------------------------------------

    def second_pin(self, net, judge):
        """Joins the net's second pin on another track than its first, where
        the path contests no place and the drawing keeps every rule, and
        returns None, or the reason why it has none. A path whose drawing
        breaks a rule is barred at the places named and sought again, up to
        the settings' count of tries."""
        graph = self.graph
        pin = graph.second_pins[net]
        first = graph.nodes[Routing(dict(self.used), 0, graph).pins()[net][0]].track
        barred = {self.nodes + edge_index for edge_index, crossing in graph.adjacency[pin]
                  if graph.nodes[crossing].track == first}
        saved = {}
        try:
            for _ in range(self.settings.second_tries):
                for element in barred - set(saved):
                    saved[element] = graph.allowed[element]
                    graph.allowed[element] = frozenset()
                tree = {element for element in self.used[net] if element < self.nodes
                        and graph.nodes[element].layer != "pin"}
                found = self.search(net, tree, {pin: None}, free=True)
                if found is None:
                    return "no free path reaches a crossing on another track"
                elements = [element for element in found[0] if element not in self.used[net]]
                for element in elements:
                    self.occupy(element, net, 1)
                broken = set()
                if judge is not None:
                    broken = set(judge(Routing({name: frozenset(self.used[name])
                                                for name in self.used}, 0, graph)))
                if not broken:
                    return None
                for element in elements:
                    self.occupy(element, net, -1)
                    self.used[net].discard(element)
                barred |= broken & set(elements) or set(elements)
        finally:
            for element, allowed in saved.items():
                graph.allowed[element] = allowed
        return "every second crossing tried breaks a rule"

    # --------------------------------------------------------------------------
    # Rounds
    # --------------------------------------------------------------------------

    def contested(self):
        """Elements used by a net where another net, or the net's own cut
        or pin footprint, breaks a rule."""
        found = set()
        for net, elements in self.used.items():
            for element in elements:
                if self.present(element, net):
                    found.add(element)
        return found

    def order(self):
        """Nets with the most terminals first, then by name."""
        terminals = self.graph.terminals
        return sorted((net for net in terminals if len(terminals[net]) > 1),
                      key=lambda net: (-len(terminals[net]), net))

    def run(self, judge=None):
        settings = self.settings
        nets = self.order()
        pending = set(nets)
        contested = set()
        fewest, since = None, 0
        for round_number in range(1, settings.rounds + 1):
            for net in nets:
                if net in pending:
                    self.rip_up(net)
                    self.route_net(net)
            routing = Routing({net: frozenset(self.used[net]) for net in nets}, round_number,
                              self.graph)
            contested = self.contested()
            if not contested and judge is not None:
                contested = set(judge(routing))
            if not contested:
                return routing
            pending = {net for element in contested for net in self.owners[element]}

            # A count of rounds with no fewer contested places ends the search early
            if fewest is None or len(contested) < fewest:
                fewest, since = len(contested), 0
            else:
                since += 1
                if since >= settings.stall:
                    break
            for element in contested:
                self.history[element] += settings.history_step
            self.factor *= settings.present_growth
        graph = self.graph
        places = sorted({graph.where(element) for element in contested})
        locations = sorted({graph.location(element) for element in contested})
        shown = "; ".join(places[:6]) + (f" and {len(places) - 6} more" if len(places) > 6 else "")
        raise UnroutableError(pending, f"{len(places)} places still contested after "
                                       f"{round_number} rounds: {shown}", places, locations)


def route(graph, settings=None, judge=None):
    """Every net of the graph routed, or UnroutableError, and then a second
    pin for each net where there is room. judge, when given, takes a
    routing with no contested place and returns the elements whose drawn
    shapes still break a rule."""
    router = Router(graph, settings or load_settings())
    routing = router.run(judge)
    second = {}
    for net in router.order():
        if net in graph.second_pins:
            reason = router.second_pin(net, judge)
            if reason:
                second[net] = reason
    used = {net: frozenset(router.used[net]) for net in routing.used}
    return Routing(used, routing.rounds, graph, second)
