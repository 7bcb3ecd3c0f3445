# ==============================================================================
# router.py    in-cell channel router for li1 and poly
# ==============================================================================

from dataclasses import dataclass

from pasize import PasizeError

# ------------------------------------------------------------------------------
# Layers and edge kinds
# ------------------------------------------------------------------------------

LAYERS        = ("li1", "poly")
DEFAULT_LAYER = "li1"
VERTICAL      = "vertical"
LAYER         = "layer"


class UnroutableError(PasizeError):
    """A channel that cannot be routed, with the nets involved."""

    def __init__(self, nets, reason):
        self.nets = sorted(set(nets))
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


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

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


def route(columns, tracks, trunk_layers=None, spacing=None):
    """Trunks and branches of a channel.

    spacing gives, in column steps, how far poly of two nets on the same or
    neighbouring tracks must stay apart: (beside, between) for poly beside
    a contact and for two contacts. The caller derives it from the rules,
    and None leaves poly spacing to the caller."""
    columns = list(columns)
    trunk_layers = dict(trunk_layers or {})
    check_input(columns, tracks, trunk_layers)

    # Terminal sides of each net by column
    terminals = {}
    for index, column in enumerate(columns):
        for side, net in (("top", column.top), ("bottom", column.bottom)):
            if net is not None:
                terminals.setdefault(net, {}).setdefault(index, set()).add(side)

    # Subnets between consecutive terminal columns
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
        subnets += [Subnet(left, right, net) for left, right in zip(places, places[1:])]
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
        layer = trunk_layers.get(subnet.net, DEFAULT_LAYER)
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

    # Poly that each subnet draws: its trunk, or poly contacts where an li1
    # trunk ends on a gate column
    pads = {}
    footprint = {}
    for subnet in subnets:
        if trunk_layers.get(subnet.net, DEFAULT_LAYER) == "poly":
            pads[subnet] = set()
            footprint[subnet] = set(range(subnet.left, subnet.right + 1))
        else:
            pads[subnet] = {index for index in (subnet.left, subnet.right)
                            if columns[index].layer == "poly"}
            footprint[subnet] = pads[subnet]

    def crowds(subnet, other, same_track):
        if spacing is None or other.net == subnet.net:
            return False
        beside, between = spacing
        need = between if pads[subnet] and pads[other] else beside
        if any(abs(first - second) < need for first in footprint[subnet]
               for second in footprint[other]):
            return True
        if same_track:
            left, right = sorted((subnet, other))
            if left.right in pads[left] or right.left in pads[right]:
                return right.left - left.right < beside
        return False

    # Constrained left edge, one track at a time from the top
    placed = {}
    used = 0
    above = []
    while len(placed) < len(subnets):
        row = []
        for subnet in subnets:
            if subnet in placed or any(upper not in placed for upper in uppers[subnet]):
                continue
            if any(other.net != subnet.net and other.left <= subnet.right
                   and subnet.left <= other.right for other in row):
                continue
            if any(crowds(subnet, other, True) for other in row):
                continue
            if any(crowds(subnet, other, False) for other in above):
                continue
            row.append(subnet)
        for subnet in row:
            placed[subnet] = used
        above = row
        used += 1
    if used > tracks:
        raise UnroutableError({subnet.net for subnet, track in placed.items() if track >= tracks},
                              f"needs {used} tracks, the channel has {tracks}")

    # Trunks, with same-track subnets of one net joined
    trunks = []
    for subnet in sorted(subnets, key=lambda subnet: (subnet.net, subnet.left)):
        track = placed[subnet]
        last = trunks[-1] if trunks else None
        if last and last.net == subnet.net and last.track == track and last.right == subnet.left:
            trunks[-1] = Trunk(last.net, track, last.left, subnet.right, last.layer)
        else:
            layer = trunk_layers.get(subnet.net, DEFAULT_LAYER)
            trunks.append(Trunk(subnet.net, track, subnet.left, subnet.right, layer))

    # Branches from the terminal edges, including dogleg jogs
    branches = list(through)
    for (net, index), reaching in meeting.items():
        sides = terminals[net][index]
        found = [placed[subnet] for subnet in reaching]
        top = -1 if "top" in sides else min(found)
        bottom = tracks if "bottom" in sides else max(found)
        branches.append(Branch(net, index, top, bottom, columns[index].layer))

    trunks.sort(key=lambda trunk: (trunk.track, trunk.left, trunk.net))
    branches.sort(key=lambda branch: (branch.column, branch.top, branch.net))
    return Routing(tracks, trunks, branches)
