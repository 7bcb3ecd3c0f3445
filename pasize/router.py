# ==============================================================================
# router.py    in-cell channel router for li1 and poly
# ==============================================================================

from dataclasses import dataclass, field

from pasize import PasizeError

# ------------------------------------------------------------------------------
# Layers and edge kinds
# ------------------------------------------------------------------------------

LAYERS        = ("li1", "poly")
DEFAULT_LAYER = "li1"
VERTICAL      = "vertical"
LAYER         = "layer"


class UnroutableError(PasizeError):
    """A channel that cannot be routed, with the nets involved and the net
    that found no room, where one did."""

    def __init__(self, nets, reason, stuck=None, columns=(), limited=False):
        self.nets = sorted(set(nets))
        self.stuck = stuck
        self.columns = tuple(columns)
        self.limited = limited
        super().__init__(f"cannot route nets {', '.join(self.nets)}: {reason}")


# ------------------------------------------------------------------------------
# Channel and result
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Column:
    top: str | None = None
    bottom: str | None = None
    layer: str = DEFAULT_LAYER


@dataclass(frozen=True)
class Trunk:
    net: str
    track: int
    left: int
    right: int
    layer: str


@dataclass(frozen=True)
class Branch:
    net: str
    column: int
    top: int
    bottom: int
    layer: str


@dataclass
class Routing:
    tracks: int
    trunks: list[Trunk]
    branches: list[Branch]
    pieces: list = field(default_factory=list)

    def track_of(self, net, column):
        """At a dogleg column two trunks meet, and the one nearest the terminal is returned."""
        found = sorted(trunk.track for trunk in self.trunks
                       if trunk.net == net and trunk.left <= column <= trunk.right)
        if not found:
            raise PasizeError(f"net '{net}' has no trunk at column {column}")
        branch = next((branch for branch in self.branches
                       if branch.net == net and branch.column == column), None)
        if branch is not None and branch.top != -1:
            return found[-1]
        return found[0]


@dataclass(frozen=True, order=True)
class Subnet:
    left: int
    right: int
    net: str
    layer: str = DEFAULT_LAYER


@dataclass(frozen=True, order=True)
class Pin:
    """A pin contact of a net, placed on a track at one of its places."""
    net: str
    places: tuple


# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

# Depth-first search steps before a channel is called unroutable
SEARCH_LIMIT    = 600
SEARCH_PER_ITEM = 20      # more steps for each trunk and pin of the channel


def piece_of(item, track, choice=None):
    """What geometry judges: ("trunk", net, left, right, layer, track, ends)
    with the chosen end of each side, or ("pin", net, place, track)."""
    if isinstance(item, Pin):
        return ("pin", item.net, choice, track)
    return ("trunk", item.net, item.left, item.right, item.layer, track, choice or (None, None))


def assign(subnets, uppers, tracks, geometry, pins):
    """Track and ends of every subnet and the place of every pin.

    The search is depth first, and at each step it takes the item with the
    fewest choices left, so that a channel that cannot be routed fails
    early. An upper subnet lies on a track above its lowers, and trunks of
    different nets on one track do not overlap."""
    items = sorted(subnets) + [Pin(net, tuple(places)) for net, places in pins]
    lowers = {subnet: set() for subnet in subnets}
    for subnet in subnets:
        for upper in uppers[subnet]:
            lowers[upper].add(subnet)

    def options(item):
        if isinstance(item, Pin):
            found = [(track, place) for track in range(tracks) for place in item.places]
        else:
            ends = [None]
            if geometry is not None:
                ends = [(left, right) for left in geometry.ends(item.net, item.left, item.layer)
                        for right in geometry.ends(item.net, item.right, item.layer)]
            found = [(track, end) for track in range(tracks) for end in ends]
        if geometry is None:
            return found
        return [option for option in found if geometry.allowed(piece_of(item, *option))]

    def compatible(item, option, other, value):
        """True when item at option can stand beside other, placed at value."""
        track, choice = option
        other_track, other_choice = value
        if isinstance(item, Subnet) and isinstance(other, Subnet):
            if other in uppers[item] and other_track >= track:
                return False
            if other in lowers[item] and other_track <= track:
                return False
            if (other_track == track and other.net != item.net
                    and other.left <= item.right and item.left <= other.right):
                return False
        if geometry is None:
            return True
        return not geometry.clash(piece_of(item, track, choice), piece_of(other, other_track, other_choice))

    placed = {}
    steps = [0]
    stuck = [items[0] if items else None, -1]
    limit = SEARCH_LIMIT + SEARCH_PER_ITEM * len(items)

    def note(item):
        if len(placed) > stuck[1]:
            stuck[:] = [item, len(placed)]

    def walk(domains):
        if not domains:
            return True
        item = min(domains, key=lambda other: (len(domains[other]), items.index(other)))
        if not domains[item]:
            note(item)
            return False
        for option in domains[item]:
            steps[0] += 1
            if steps[0] > limit:
                return False
            placed[item] = option
            narrowed = {}
            for other, choices in domains.items():
                if other is item:
                    continue
                narrowed[other] = [choice for choice in choices
                                   if compatible(other, choice, item, option)]
                if not narrowed[other]:
                    note(other)
                    break
            else:
                if walk(narrowed):
                    return True
            del placed[item]
        return False

    if not walk({item: options(item) for item in items}):
        item = stuck[0]
        if isinstance(item, Pin):
            what, columns = f"the pin of {item.net}", sorted({place[0] for place in item.places
                                                               if isinstance(place, tuple)})
        else:
            what = f"the {item.layer} trunk of {item.net} from column {item.left} to {item.right}"
            columns = [item.left, item.right]
        limited = steps[0] > limit
        within = f" within {limit} search steps" if limited else ""
        raise UnroutableError({other.net for other in placed} | {item.net},
                              f"no track of the {tracks} holds {what}{within}", item.net,
                              columns, limited)
    return placed


def check_input(columns, tracks, trunk_layers):
    if isinstance(tracks, bool) or not isinstance(tracks, int) or tracks < 0:
        raise PasizeError(f"track count must be a whole number, not {tracks!r}")
    for index, column in enumerate(columns):
        if column.layer not in LAYERS:
            raise PasizeError(f"column {index}: layer '{column.layer}' is not one of {LAYERS}")
    for net, layer in trunk_layers.items():
        if layer not in LAYERS:
            raise PasizeError(f"net '{net}': trunk layer '{layer}' is not one of {LAYERS}")


def find_cycle(subnets, uppers, lowers):
    """Subnets left after stripping every source and sink, which lie on or between cycles."""
    remaining = set(subnets)
    while True:
        loose = {subnet for subnet in remaining
                 if not uppers[subnet] & remaining or not lowers[subnet] & remaining}
        if not loose:
            return remaining
        remaining -= loose


def terminals_of(columns):
    """Terminal sides of each net, by column."""
    terminals = {}
    for index, column in enumerate(columns):
        for side, net in (("top", column.top), ("bottom", column.bottom)):
            if net is not None:
                terminals.setdefault(net, {}).setdefault(index, set()).add(side)
    return terminals


def constraints(columns, trunk_layers, tracks=0):
    """Subnets of a channel, each with its layer, and the subnets that must
    lie above each one. Shorts and cycles that no track order mends raise
    UnroutableError. Returns (terminals, subnets, through, meeting, uppers)."""

    terminals = terminals_of(columns)

    def blocked(left, right, net, layer):
        """True when another net runs from row to row on this layer between the columns."""
        return any(columns[index].layer == layer
                   and any(len(terminals[name][index]) == 2
                           for name in {columns[index].top, columns[index].bottom} - {None, net})
                   for index in range(left, right + 1))

    # Subnets between consecutive terminal columns, each on the preferred
    # layer unless only the other one crosses the columns between
    subnets = []
    through = []
    for net in sorted(terminals):
        places = sorted(terminals[net])
        count = sum(len(sides) for sides in terminals[net].values())
        if count < 2:
            continue
        if len(places) == 1:
            through.append(Branch(net, places[0], -1, tracks, columns[places[0]].layer))
            continue
        preferred = trunk_layers.get(net, DEFAULT_LAYER)
        other = LAYERS[1 - LAYERS.index(preferred)]
        for left, right in zip(places, places[1:]):
            layer = preferred
            if blocked(left, right, net, preferred) and not blocked(left, right, net, other):
                layer = other
            subnets.append(Subnet(left, right, net, layer))
    subnets.sort()

    meeting = {}
    for subnet in subnets:
        for index in (subnet.left, subnet.right):
            meeting.setdefault((subnet.net, index), []).append(subnet)

    # Constraint graph, each edge from the upper subnet to the lower
    edges = {}

    def constrain(uppers, lowers, kind):
        for upper in uppers:
            for lower in lowers:
                edges.setdefault((upper, lower), kind)

    for index, column in enumerate(columns):
        if column.top != column.bottom:
            constrain(meeting.get((column.top, index), []),
                      meeting.get((column.bottom, index), []), VERTICAL)

    # Same-layer crossings become edges, or a short on every track
    shorts = []
    for subnet in subnets:
        layer = subnet.layer
        for index in range(subnet.left, subnet.right + 1):
            column = columns[index]
            if column.layer != layer:
                continue
            for net in sorted({column.top, column.bottom} - {None, subnet.net}):
                sides = terminals[net][index]
                reaching = meeting.get((net, index), [])
                if len(sides) == 2:
                    shorts.append((subnet.net, net, index, layer))
                elif "top" in sides:
                    constrain(reaching, [subnet], LAYER)
                else:
                    constrain([subnet], reaching, LAYER)
    if shorts:
        reasons = [f"{layer} trunk of {trunk} crosses the {layer} branch of {other} "
                   f"through column {index}" for trunk, other, index, layer in shorts]
        raise UnroutableError([name for short in shorts for name in short[:2]],
                              ", ".join(dict.fromkeys(reasons)))

    uppers = {subnet: set() for subnet in subnets}
    lowers = {subnet: set() for subnet in subnets}
    for upper, lower in edges:
        uppers[lower].add(upper)
        lowers[upper].add(lower)

    cycle = find_cycle(subnets, uppers, lowers)
    if cycle:
        kinds = sorted({kind for (upper, lower), kind in edges.items()
                        if upper in cycle and lower in cycle})
        raise UnroutableError({subnet.net for subnet in cycle},
                              f"{' and '.join(kinds)} constraints form a cycle "
                              f"that doglegs do not break")

    return terminals, subnets, through, meeting, uppers


def route(columns, tracks, trunk_layers=None, geometry=None, pins=()):
    """Trunks and branches of a channel, tracks counted from the top.

    geometry, when given, judges each piece in micrometres: allowed(piece)
    against the rows, and clash(first, second) between two placed pieces.
    Without it only the crossings are judged. pins lists (net, places) of
    pin contacts that need a track and one of their places. A net with an
    li1 trunk needs none, because its trunk gives the pin."""
    columns = list(columns)
    trunk_layers = dict(trunk_layers or {})
    check_input(columns, tracks, trunk_layers)
    terminals, subnets, through, meeting, uppers = constraints(columns, trunk_layers, tracks)

    on_li1 = {subnet.net for subnet in subnets if subnet.layer == "li1"}
    placed = assign(subnets, uppers, tracks, geometry,
                    [(net, places) for net, places in pins if net not in on_li1])

    # Trunks, with same-track subnets of one net joined
    trunks = []
    for subnet in sorted(subnets, key=lambda subnet: (subnet.net, subnet.left)):
        track = placed[subnet][0]
        last = trunks[-1] if trunks else None
        if (last and last.net == subnet.net and last.track == track and last.right == subnet.left
                and last.layer == subnet.layer):
            trunks[-1] = Trunk(last.net, track, last.left, subnet.right, last.layer)
        else:
            trunks.append(Trunk(subnet.net, track, subnet.left, subnet.right, subnet.layer))

    # Branches from the terminal edges, including dogleg jogs
    branches = list(through)
    for (net, index), reaching in meeting.items():
        sides = terminals[net][index]
        found = [placed[subnet][0] for subnet in reaching]
        top = -1 if "top" in sides else min(found)
        bottom = tracks if "bottom" in sides else max(found)
        branches.append(Branch(net, index, top, bottom, columns[index].layer))

    trunks.sort(key=lambda trunk: (trunk.track, trunk.left, trunk.net))
    branches.sort(key=lambda branch: (branch.column, branch.top, branch.net))
    pieces = [piece_of(item, *value) for item, value in placed.items()]
    return Routing(tracks, trunks, branches, sorted(pieces, key=repr))
