# ==============================================================================
# placer.py    column plans of the transistor rows from the device list
# ==============================================================================

import math
from dataclasses import dataclass, field, replace

from pasize import ROOT, PasizeError
from pasize.config import load_toml, number

RAILS = {"VGND", "VPWR"}
SIDES = ("n", "p")

# Limits of the order search, as counts so that every run is the same
NODE_LIMIT  = 20000
PLAN_LIMIT  = 24
BREAK_SLACK = 1       # orders with one break more than the fewest are kept


def nm(value):
    """Micrometres to integer nanometres."""
    return int(round(value * 1000))


# ------------------------------------------------------------------------------
# Fingers, units and columns
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One gate finger with its diffusion nets from left to right."""
    device: str
    gate: str
    left: str
    right: str
    width: int

    def flipped(self):
        return replace(self, left=self.right, right=self.left)


@dataclass(frozen=True)
class Unit:
    """The fingers of one gate column, an n finger, a p finger or both."""
    n: Finger | None
    p: Finger | None

    def side(self, side):
        return self.n if side == "n" else self.p


@dataclass
class Column:
    """One column of the rows. A gate column holds gate nets, a diffusion
    column holds diffusion nets and whether each side is contacted."""
    kind: str
    n: str | None = None
    p: str | None = None
    n_contact: bool = False
    p_contact: bool = False
    n_width: int = 0
    p_width: int = 0
    wide: bool = False
    extra: int = 0
    x: int = 0

    def net(self, side):
        return self.n if side == "n" else self.p

    def contact(self, side):
        return self.n_contact if side == "n" else self.p_contact

    def width(self, side):
        return self.n_width if side == "n" else self.p_width


@dataclass
class Plan:
    columns: list
    width: int
    cost: tuple = field(default=())
    spread: dict = field(default_factory=dict)

    @property
    def shared(self):
        """Indexes of diffusion columns with no contact on either side."""
        return [index for index, column in enumerate(self.columns)
                if column.kind == "diff" and (column.n or column.p)
                and not column.n_contact and not column.p_contact
                and 0 < index < len(self.columns) - 1]


# ------------------------------------------------------------------------------
# Units from the device list
# ------------------------------------------------------------------------------

def fingers_of(topology, widths):
    fingers = {"n": [], "p": []}
    by_device = {}
    for device in topology.devices:
        count, width = widths[device.group]
        finger = Finger(device.name, device.gate, device.source, device.drain, nm(width))
        by_device[device.name] = [finger] * count
        fingers[device.kind] += [finger] * count
    return fingers, by_device


def neighbours(topology):
    """Gate nets of the devices that share a diffusion net with each device."""
    result = {}
    for device in topology.devices:
        nets = {device.drain, device.source} - RAILS
        result[device.name] = {other.gate for other in topology.devices
                               if other is not device and other.kind == device.kind
                               and nets & {other.drain, other.source}}
    return result


def pair_score(n_finger, p_finger, near):
    shared = {n_finger.left, n_finger.right} & {p_finger.left, p_finger.right} - RAILS
    return 2 * len(shared) + len(near[n_finger.device] & near[p_finger.device])


def free_units(topology, widths):
    """n and p fingers on one gate net share a column, and the rest are
    paired by the diffusion nets and neighbours they share."""
    fingers, _ = fingers_of(topology, widths)
    near = neighbours(topology)
    units, single_n = [], []
    spare_p = list(fingers["p"])
    for finger in fingers["n"]:
        match = next((other for other in spare_p if other.gate == finger.gate), None)
        if match is None:
            single_n.append(finger)
        else:
            spare_p.remove(match)
            units.append(Unit(finger, match))

    # Split columns: gates of different nets over one another
    for finger in list(single_n):
        scored = [(pair_score(finger, other, near), -index, other)
                  for index, other in enumerate(spare_p)]
        best = max(scored, default=None, key=lambda item: item[:2])
        if best and best[0] > 0:
            spare_p.remove(best[2])
            single_n.remove(finger)
            units.append(Unit(finger, best[2]))
    units += [Unit(finger, None) for finger in single_n]
    units += [Unit(None, finger) for finger in spare_p]
    return units


def fixed_units(topology, widths):
    """Units in the order that the topology fixes, finger by finger."""
    _, by_device = fingers_of(topology, widths)
    names = {device.name for device in topology.devices}
    placed = [name for pair in topology.order for name in pair if name]
    if sorted(placed) != sorted(names):
        raise PasizeError(f"{topology.name}: the device order must name every device once")
    kinds = {device.name: device.kind for device in topology.devices}
    for n_name, p_name in topology.order:
        for name, kind in ((n_name, "n"), (p_name, "p")):
            if name and kinds[name] != kind:
                raise PasizeError(f"{topology.name}: device {name} stands in the {kind} place "
                                  f"of the device order but is a {kinds[name]} device")
    units = []
    for n_name, p_name in topology.order:
        n_fingers = by_device.get(n_name, [])
        p_fingers = by_device.get(p_name, [])
        for index in range(max(len(n_fingers), len(p_fingers))):
            units.append(Unit(n_fingers[index] if index < len(n_fingers) else None,
                              p_fingers[index] if index < len(p_fingers) else None))
    return units


# ------------------------------------------------------------------------------
# Order search
# ------------------------------------------------------------------------------

def orientations(unit, previous):
    """Ways to turn a unit, keeping only those that continue the diffusion
    of the unit before it where one can."""
    choices = {}
    for side in SIDES:
        finger = unit.side(side)
        if finger is None:
            choices[side] = [None]
            continue
        options = [finger] if finger.left == finger.right else [finger, finger.flipped()]
        before = previous.side(side) if previous else None
        joined = [option for option in options
                  if before and before.right == option.left and before.width == option.width]
        choices[side] = joined or options
    return [Unit(n, p) for n in choices["n"] for p in choices["p"]]


def breaks_between(previous, unit, state):
    """Diffusion breaks between two units, and each side's state after them."""
    count = 0
    after = dict(state)
    for side in SIDES:
        before = previous.side(side) if previous else None
        finger = unit.side(side)
        if finger is None:
            if after[side] == "open":
                after[side] = "closed"
            continue
        if after[side] == "closed":
            count += 1
        elif before and (before.right != finger.left or before.width != finger.width):
            count += 1
        after[side] = "open"
    return count, after


def search(units, fixed):
    """Unit orders with the fewest diffusion breaks or one more, fewest first."""
    kinds = sorted(set(units), key=repr)
    counts = [units.count(kind) for kind in kinds]
    leaves = []
    visited = [0]
    best = [math.inf]

    def walk(prefix, remaining, breaks, state):
        visited[0] += 1
        if visited[0] > NODE_LIMIT or breaks > best[0] + BREAK_SLACK:
            return
        if not any(remaining):
            best[0] = min(best[0], breaks)
            leaves.append((breaks, list(prefix)))
            return
        previous = prefix[-1] if prefix else None
        if fixed:
            choices = [len(prefix)]
        else:
            # Fingers on the gates just placed come first, so that a gate
            # net's fingers stay together in the first orders found
            gates = {finger.gate for finger in (previous.n, previous.p) if finger} if previous else set()
            choices = sorted((index for index, left in enumerate(remaining) if left),
                             key=lambda index: not {finger.gate for finger in (kinds[index].n, kinds[index].p)
                                                    if finger} & gates)
        for index in choices:
            unit = units[index] if fixed else kinds[index]
            for turned in orientations(unit, previous):
                added, after = breaks_between(previous, turned, state)
                left = list(remaining)
                left[index] -= 1
                prefix.append(turned)
                walk(prefix, left, breaks + added, after)
                prefix.pop()

    start = [1] * len(units) if fixed else counts
    walk([], start, 0, {"n": "none", "p": "none"})
    if not leaves:
        raise PasizeError(f"no device order found within {NODE_LIMIT} search steps")
    return [order for breaks, order in sorted(leaves, key=lambda leaf: leaf[0])
            if breaks <= best[0] + BREAK_SLACK]


# ------------------------------------------------------------------------------
# Columns from an order
# ------------------------------------------------------------------------------

def columns_of(order):
    """Gate columns of the units with the diffusion columns between them."""
    columns = []
    previous = None
    for unit in order + [None]:
        split = False
        for side in SIDES:
            before = previous.side(side) if previous else None
            after = unit.side(side) if unit else None
            if before and after and (before.right != after.left or before.width != after.width):
                split = True
        left = {side: (previous.side(side).right if previous and previous.side(side) else None)
                for side in SIDES}
        right = {side: (unit.side(side).left if unit and unit.side(side) else None)
                 for side in SIDES}
        if split:
            columns.append(Column("diff", left["n"], left["p"]))
            columns.append(Column("diff", right["n"], right["p"]))
        else:
            columns.append(Column("diff", left["n"] or right["n"], left["p"] or right["p"]))
        if unit:
            columns.append(Column("gate", unit.n.gate if unit.n else None,
                                  unit.p.gate if unit.p else None,
                                  n_width=unit.n.width if unit.n else 0,
                                  p_width=unit.p.width if unit.p else 0))
        previous = unit
    return columns


def mark_contacts(columns, ports):
    """A diffusion side needs a contact unless its net joins nothing else:
    an internal net held in one junction with no gate on it."""
    places = {}
    gates = set()
    for column in columns:
        for side in SIDES:
            net = column.net(side)
            if net is None:
                continue
            if column.kind == "gate":
                gates.add(net)
            else:
                places[net] = places.get(net, 0) + 1
    for index, column in enumerate(columns):
        if column.kind != "diff":
            continue
        for side in SIDES:
            net = column.net(side)
            if net is None:
                continue
            gate_left = index > 0 and columns[index - 1].kind == "gate" and columns[index - 1].net(side)
            gate_right = (index + 1 < len(columns) and columns[index + 1].kind == "gate"
                          and columns[index + 1].net(side))
            end = not (gate_left and gate_right)
            needed = end or net in RAILS or net in ports or net in gates or places[net] > 1
            setattr(column, f"{side}_contact", bool(needed))
        for side in SIDES:
            # Only gates give a width, because beside a break the other
            # neighbour is the diffusion column of a finger of another width
            widths = [columns[other].width(side) for other in (index - 1, index + 1)
                      if 0 <= other < len(columns) and columns[other].kind == "gate"
                      and columns[other].net(side)]
            setattr(column, f"{side}_width", max(widths, default=0))


def place_x(columns, frame):
    """Column positions from the left edge, in nanometres."""
    contacted = frame.diff_gate
    shared = (frame.gate_length + frame.poly_space) // 2
    apart = 2 * (frame.contact // 2 + frame.diff_enclose) + frame.diff_space
    strips = frame.contact + frame.li_space
    last_diff = {side: None for side in SIDES}
    for index, column in enumerate(columns):
        if index == 0:
            x = frame.edge_column
        else:
            before = columns[index - 1]
            if "gate" in (column.kind, before.kind):
                diff, gate = (before, column) if column.kind == "gate" else (column, before)
                step = 0
                for side in SIDES:
                    if gate.net(side) is not None:
                        step = max(step, contacted if diff.contact(side) or diff.wide else shared)
                x = columns[index - 1].x + step + diff.extra // 2
            else:
                both = any(before.net(side) and column.net(side) for side in SIDES)
                x = before.x + (apart if both else strips)
        if column.kind == "diff":
            for side in SIDES:
                if column.net(side) is None:
                    continue
                opens = index == 0 or columns[index - 1].kind == "diff" or not columns[index - 1].net(side)
                if opens and last_diff[side] is not None:
                    x = max(x, last_diff[side] + apart)
                last_diff[side] = x
        column.x = x
    edge = columns[-1].x + frame.edge_column
    return max(1, math.ceil(edge / frame.site)) * frame.site


def plan_of(order, ports, frame, wide=None, apart=None):
    """The plan of one order. wide gives, by diffusion column, the room
    added beside it: 0 widens a shared junction to the contacted pitch.
    apart, when given, holds the node pairs whose sensitive junctions are
    kept apart, and room is added between them until they are."""
    wide = dict(wide or {})
    columns = columns_of(order)
    mark_contacts(columns, ports)
    for _ in range(SPREAD_LIMIT):
        for index, extra in wide.items():
            columns[index].wide = True
            columns[index].extra = extra
        width = place_x(columns, frame)
        short = shortfall(columns, apart, frame) if apart else None
        if short is None:
            break
        index, amount = short
        wide[index] = wide.get(index, 0) + amount
    else:
        raise PasizeError(f"the node pairs are not apart after {SPREAD_LIMIT} rounds of spreading")
    contacts = sum(column.n_contact + column.p_contact for column in columns)
    plan = Plan(columns, width, (width, columns[-1].x, contacts))
    plan.spread = {index: extra for index, extra in wide.items()}
    return plan


# ------------------------------------------------------------------------------
# Sensitive junctions kept apart
# ------------------------------------------------------------------------------

SPREAD_LIMIT = 64       # rounds of added room before the floorplan gives up
SPREAD_PLANS = 96       # narrowest plans that are spread, of which PLAN_LIMIT are kept


@dataclass(frozen=True)
class Apart:
    """Node pairs that may flip together under a double strike, each node
    with the diffusion types where charge upsets it, and the distance
    between their sensitive junctions, in nanometres."""
    pairs: tuple
    kinds: dict
    distance: int


def junctions(columns, nets, frame):
    """Sensitive junction boxes of each net, by diffusion type: the
    diffusion between the gates beside each of its diffusion columns."""
    reach = frame.contact // 2 + frame.diff_enclose
    half = frame.gate_length // 2
    found = {}
    for index, column in enumerate(columns):
        if column.kind != "diff":
            continue
        for side in SIDES:
            net = column.net(side)
            if net not in nets:
                continue
            before = columns[index - 1] if index > 0 else None
            after = columns[index + 1] if index + 1 < len(columns) else None
            left = before.x + half if before and before.kind == "gate" and before.net(side) \
                else column.x - reach
            right = after.x - half if after and after.kind == "gate" and after.net(side) \
                else column.x + reach
            height = column.width(side)
            if side == "n":
                box = (left, frame.ndiff_bottom, right, frame.ndiff_bottom + height)
            else:
                box = (left, frame.pdiff_top - height, right, frame.pdiff_top)
            found.setdefault((net, side), []).append((index, box))
    return found


def shortfall(columns, apart, frame):
    """The first pair closer than its distance, as (diffusion column to
    widen between them, room to add), or None when every pair is apart."""
    nets = set(apart.kinds)
    boxes = junctions(columns, nets, frame)
    for first, second in apart.pairs:
        for side_a in apart.kinds[first]:
            for side_b in apart.kinds[second]:
                for index_a, box_a in boxes.get((first, side_a), []):
                    for index_b, box_b in boxes.get((second, side_b), []):
                        (index_l, left), (index_r, right) = sorted([(index_a, box_a), (index_b, box_b)])
                        dy = max(left[1] - right[3], right[1] - left[3], 0)
                        need = math.sqrt(max(apart.distance ** 2 - dy ** 2, 0))
                        dx = right[0] - left[2]
                        if dx >= need - 1e-6:
                            continue
                        between = [index for index in range(index_l + 1, index_r)
                                   if columns[index].kind == "diff"]
                        if not between:
                            raise PasizeError(f"nodes {first} and {second} share a gate, so no "
                                              f"room can keep them {apart.distance / 1000} um apart")
                        rails = [index for index in between
                                 if {columns[index].n, columns[index].p} & RAILS]
                        middle = (index_l + index_r) / 2
                        index = min(rails or between, key=lambda item: (abs(item - middle), item))
                        grid = 2 * nm(frame.rules.grid)
                        return index, int(math.ceil((need - dx) / grid)) * grid
    return None


LIMITS = ROOT / "signoff" / "pa15t.limits.toml"


def pair_distance(cell):
    """The specification's least distance between the pairs of a cell, in nm."""
    name = f"{cell}_pair_spacing"
    for row in load_toml(LIMITS).get("spec", []):
        if row.get("name") == name:
            return nm(number(row, "min", f"{LIMITS} [[spec]] {name}", minimum=0))
    raise PasizeError(f"{LIMITS}: no [[spec]] row named {name}")


def apart_of(topology, frame):
    """The pairs of a topology to keep apart, or None."""
    if not topology.pairs:
        return None
    kinds = {net: ("n", "p") for net in topology.storage}
    kinds.update({net: ("n",) for net in topology.write_lines})
    missing = sorted({net for pair in topology.pairs for net in pair} - set(kinds))
    if missing:
        raise PasizeError(f"{topology.name}: pair nets {', '.join(missing)} are neither "
                          f"storage nodes nor write lines")
    return Apart(tuple(topology.pairs), kinds, pair_distance(topology.name))


def plans(topology, widths, frame):
    """Column plans of a cell, narrowest first. The narrowest plans are then
    spread where node pairs must stay apart, and ranked again."""
    fixed = bool(topology.order)
    apart = apart_of(topology, frame)
    units = fixed_units(topology, widths) if fixed else free_units(topology, widths)
    if not units:
        raise PasizeError(f"{topology.name}: no device to place")
    ports = set(topology.signals)
    found = {}
    for order in search(units, fixed):
        plan = plan_of(order, ports, frame)
        key = tuple((column.kind, column.n, column.p) for column in plan.columns)

        # A plan and its mirror image route alike
        if key not in found and key[::-1] not in found:
            found[key] = (plan, order)
    ranked = sorted(found.values(), key=lambda item: item[0].cost)
    if apart is None:
        return ranked[:PLAN_LIMIT]
    spread, refused = [], []
    for _, order in ranked[:SPREAD_PLANS]:
        try:
            spread.append((plan_of(order, ports, frame, apart=apart), order))
        except PasizeError as error:
            refused.append(str(error))
    if not spread:
        raise PasizeError(f"{topology.name}: no order keeps its node pairs apart, for example: "
                          f"{refused[0]}")
    return sorted(spread, key=lambda item: item[0].cost)[:PLAN_LIMIT]
