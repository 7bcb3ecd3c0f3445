# ==============================================================================
# layout.py    cell assembly, contacts and pin access over gdstk
# ==============================================================================

from dataclasses import dataclass, field

import gdstk
import klayout.db as kdb

from pasize import PasizeError
from pasize.clearance import Clearance, Shape, gap
from pasize.grid import build_graph
from pasize.layers import LAYERS
from pasize.placer import SIDES, apart_of, plan_of, plans
from pasize.router import UnroutableError, load_settings, route


def nm(value):
    """Micrometres to integer nanometres."""
    return int(round(value * 1000))


@dataclass
class Canvas:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    reserved: list = field(default_factory=list)
    stats: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    folds: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def write_gds(self, name, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            x0, y0, x1, y1 = (value / 1000 for value in shape.box)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, texttype = LAYERS[layer_name]
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
        library.write_gds(str(path))


def inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


# ------------------------------------------------------------------------------
# Geometry derived from the rules
# ------------------------------------------------------------------------------

class Frame:
    """Template and rule numbers in nanometres, as the generator uses them."""

    def __init__(self, template, rules):
        self.template = template
        self.rules = rules
        rule = lambda name: nm(rules[name])
        self.contact            = rule("licon.1")
        self.contact_space      = rule("licon.2")
        self.diff_enclose       = rule("licon.5a")
        self.diff_end           = rule("licon.5c")
        self.tap_end            = rule("licon.7")
        self.poly_enclose       = rule("licon.8")
        self.poly_end           = rule("licon.8a")
        self.contact_gate       = rule("licon.11")
        self.poly_contact_diff  = rule("licon.14")
        self.poly_contact_pdiff = rule("licon.9") + rule("psd.5a")
        self.npc_enclose        = rule("licon.15")
        self.npc_space          = rule("npc.2")
        self.gate_length        = rule("poly.1a")
        self.poly_space         = rule("poly.2")
        self.poly_diff          = rule("poly.4")
        self.poly_endcap        = rule("poly.8")
        self.diff_space         = rule("difftap.3")
        self.implant_enclose    = rule("nsd.5a")
        self.li_space           = rule("li.3")
        self.li_enclose         = rule("li.5")
        self.li_area            = int(round(rules["li.6"] * 1e6))
        self.mcon               = rule("ct.1")
        self.mcon_space         = rule("ct.2")
        self.via_end            = rule("m1.5")
        self.via_side           = rule("m1.4")
        self.met1_width         = rule("m1.1")
        self.met1_space         = rule("m1.2")
        self.met1_area          = int(round(rules["m1.6"] * 1e6))
        self.height             = nm(template.height)
        self.site               = nm(template.site_width)
        self.x_pitch            = nm(template.x_pitch)
        self.x_offset           = nm(template.x_offset)
        self.ndiff_bottom       = nm(template.ndiff_bottom)
        self.ndiff_top          = nm(template.ndiff_top)
        self.pdiff_bottom       = nm(template.pdiff_bottom)
        self.pdiff_top          = nm(template.pdiff_top)
        self.well_bottom        = nm(template.nwell_bottom)
        self.diff_gate          = self.contact // 2 + self.contact_gate + self.gate_length // 2
        self.edge_column        = self.diff_space // 2 + self.diff_enclose + self.contact // 2
        self.track_ys           = [nm(template.track_y(track)) for track in range(template.track_count)]
        first, last = template.pin_tracks
        self.pin_rows           = self.track_ys[first:last + 1]

    def snap(self, value):
        grid = nm(self.rules.grid)
        return int(round(value / grid)) * grid

    def grid_columns(self, width):
        count = (width - self.x_offset) // self.x_pitch + 1
        return [self.x_offset + index * self.x_pitch for index in range(count)
                if self.x_offset + index * self.x_pitch < width]


# ------------------------------------------------------------------------------
# Row template: rails, wells, implants, markers
# ------------------------------------------------------------------------------

def draw_frame(canvas, frame, width, swap_implants=False):
    template = frame.template
    rail = nm(template.rail_width) // 2
    rail_li = nm(template.rail_li_width) // 2
    height = frame.height
    for net, y in (("VGND", 0), ("VPWR", height)):
        canvas.rect("met1", 0, y - rail, width, y + rail, net)
        canvas.rect("met1.pin", 0, y - rail, width, y + rail)
        canvas.rect("li1", 0, y - rail_li, width, y + rail_li, net)
        for x in frame.grid_columns(width):
            half = frame.mcon // 2
            canvas.rect("mcon", x - half, y - half, x + half, y + half, net)
        canvas.label("met1.label", net, frame.x_offset, y)

    overhang = nm(template.overhang)
    canvas.rect("nwell", -overhang, nm(template.nwell_bottom), width + overhang, nm(template.nwell_top))
    nsdm = (nm(template.nsdm_bottom), nm(template.nsdm_top))
    psdm = (nm(template.psdm_bottom), nm(template.psdm_top))
    if swap_implants:

        # Edge bands keep the implant that the flipped row beyond each rail
        # expects. The swapped implants stop short of the well edge, because
        # they would otherwise meet the neighbours' implants corner to corner.
        band = -nsdm[0]
        space = nm(frame.rules["nsd.2"])
        canvas.rect("nsdm", 0, nsdm[0], width, band)
        canvas.rect("psdm", 0, band, width, nsdm[1] - space)
        canvas.rect("nsdm", 0, psdm[0] + space, width, height - band)
        canvas.rect("psdm", 0, height - band, width, psdm[1])
    else:
        canvas.rect("nsdm", 0, nsdm[0], width, nsdm[1])
        canvas.rect("psdm", 0, psdm[0], width, psdm[1])
    canvas.rect("areaid.sc", 0, 0, width, height)
    canvas.rect("prBoundary", 0, 0, width, height)

    half = frame.contact // 2
    x = frame.x_offset
    canvas.rect("nwell.pin", x - half, height - half, x + half, height + half)
    canvas.label("nwell.label", "VPB", x, height)
    canvas.rect("pwell.pin", x - half, -half, x + half, half)
    canvas.label("pwell.label", "VNB", x, 0)


# ------------------------------------------------------------------------------
# Device primitives
# ------------------------------------------------------------------------------

def contact_stack(frame, bottom, top, end, toward=None):
    """Centres of licons that fit between bottom and top with end enclosure,
    centred, or packed toward "bottom" or "top"."""
    room = top - bottom - 2 * end
    pitch = frame.contact + frame.contact_space
    count = (room - frame.contact) // pitch + 1
    if count < 1:
        raise PasizeError(f"no room for a contact between {bottom / 1000} and {top / 1000} um")
    used = frame.contact + (count - 1) * pitch
    slack = {"bottom": 0, "top": room - used}.get(toward, (room - used) / 2)
    start = frame.snap(bottom + end + slack) + frame.contact // 2
    return [start + index * pitch for index in range(count)]


def draw_contacts(canvas, frame, x, centres, net):
    """Licons in one column and the li1 strip over them, returning the strip."""
    half = frame.contact // 2
    for y in centres:
        canvas.rect("licon1", x - half, y - half, x + half, y + half, net)
    return canvas.rect("li1", x - half, centres[0] - half - frame.li_enclose,
                       x + half, centres[-1] + half + frame.li_enclose, net)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def draw_rows(canvas, frame, columns):
    """Diffusion, gates and diffusion contacts of a column plan.

    Returns the contact strips by column and the diffusion boxes."""
    half = frame.contact // 2
    reach = half + frame.diff_enclose
    gate = frame.gate_length // 2
    diffusion = []
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        left, right = columns[index - 1].x - reach, columns[index + 1].x + reach
        for side in SIDES:
            net = column.net(side)
            if net is None:
                continue
            width = column.width(side)
            if side == "n":
                box = (left, frame.ndiff_bottom, right, frame.ndiff_bottom + width)
            else:
                box = (left, frame.pdiff_top - width, right, frame.pdiff_top)
            canvas.rect("diff", *box)
            diffusion.append((box, side))
            canvas.rect("poly", column.x - gate, box[1] - frame.poly_endcap,
                        column.x + gate, box[3] + frame.poly_endcap, net)

    strips = {}
    for index, column in enumerate(columns):
        if column.kind != "diff":
            continue
        found = []
        for side in SIDES:
            if not column.contact(side):
                found.append(None)
                continue
            net = column.net(side)
            if side == "n":
                bottom, top = frame.ndiff_bottom, frame.ndiff_bottom + column.width(side)
            else:
                bottom, top = frame.pdiff_top - column.width(side), frame.pdiff_top
            # Contacts are packed toward the rail to leave the channel more tracks
            toward = "bottom" if side == "n" else "top"
            strip = draw_contacts(canvas, frame, column.x,
                                  contact_stack(frame, bottom, top, frame.diff_end, toward), net)
            if net == "VGND" and side == "n":
                canvas.rect("li1", column.x - half, 0, column.x + half, strip[3], net)
            if net == "VPWR" and side == "p":
                canvas.rect("li1", column.x - half, strip[1], column.x + half, frame.height, net)
            found.append(strip)
        strips[index] = tuple(found)
    return strips, diffusion


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def through_poly(canvas, frame, columns):
    """One poly stripe from row to row where a gate column holds one net."""
    half = frame.gate_length // 2
    for column in columns:
        if column.kind == "gate" and column.n and column.n == column.p:
            canvas.rect("poly", column.x - half, frame.ndiff_bottom + column.n_width,
                        column.x + half, frame.pdiff_top - column.p_width, column.n)


def routed_shapes(routing):
    """Drawn shapes of every net and the pin footprints that they reserve."""
    graph = routing.graph
    routed, reserved = [], []
    for net, elements in sorted(routing.used.items()):
        for element in sorted(elements):
            routed += [Shape(shape.layer, shape.box, net) for shape in graph.shapes[element]]
            reserved += graph.reserved[element]
    return routed, reserved


def contested_elements(routing, violations, clearance):
    """Elements of the nets named in each violation that lie near it."""
    graph = routing.graph
    found = set()
    for violation in violations:
        nets = {net.split(":", 1)[-1] for net in violation.nets if net}
        for net, elements in routing.used.items():
            if nets and net not in nets:
                continue
            for element in elements:
                shapes = graph.shapes[element] + graph.reserved[element]
                if any(gap(shape.box, violation.box) < clearance.reach for shape in shapes):
                    found.add(element)
        if not found:
            raise PasizeError(f"the rows break a rule that routing cannot mend: {violation}")
    return found


def route_cell(canvas, frame, plan, strips, signals, settings):
    """Routes the plan's nets and pins and draws them into the canvas."""
    clearance = Clearance(frame)
    through_poly(canvas, frame, plan.columns)
    fixed = [Shape(shape.layer, shape.box, shape.net) for shape in canvas.shapes]
    graph = build_graph(frame, clearance, plan.columns, strips, fixed, plan.width, signals)
    last = {}

    def judge(routing):
        routed, reserved = routed_shapes(routing)
        violations = clearance.violations(fixed, routed, reserved, plan.width)
        last["violations"] = violations
        return contested_elements(routing, violations, clearance) if violations else set()

    try:
        routing = route(graph, settings, judge)
    except UnroutableError as error:
        if last.get("violations"):
            error.args = (f"{error}; the last drawing broke {last['violations'][0]}",)
        raise
    routed, reserved = routed_shapes(routing)
    for shape in routed:
        canvas.rect(shape.layer, *shape.box, shape.net)
    canvas.reserved = reserved

    # Pins at their track crossings
    half = frame.mcon // 2
    pins = routing.pins()
    for net in signals:
        if net not in pins:
            raise PasizeError(f"pin {net} joins no device")
        for crossing in pins[net]:
            node = graph.nodes[crossing]
            canvas.rect("li1.pin", node.x - half, node.y - half, node.x + half, node.y + half)
            canvas.label("li1.label", net, node.x, node.y)
        canvas.pins[net] = ([graph.nodes[crossing].track for crossing in pins[net]],
                            routing.second.get(net))

    # Tracks that each layer and the poly contacts use, terminals aside
    for net, elements in routing.used.items():
        ends = {node for terminal in graph.terminals[net] for node in terminal.nodes}
        for element in elements - ends:
            item = graph.element(element)
            if element < len(graph.nodes):
                if item.track is not None and item.layer in ("li1", "met1"):
                    canvas.tracks.setdefault(item.layer, set()).add(item.track)
            elif item.kind == "contact":
                canvas.tracks.setdefault("contact", set()).add(graph.nodes[item.first].track)
    nodes, edges = graph.size
    canvas.stats = {"rounds": routing.rounds, "nodes": nodes, "edges": edges}
    return routing


def draw_npc(canvas, frame):
    """npc over every poly contact. Pieces closer than npc.2 are joined by
    their bounding box, which stays inside the channel."""
    poly = kdb.Region([kdb.Box(*shape.box) for shape in canvas.on("poly")])
    reach = frame.contact // 2 + frame.npc_enclose
    boxes = []
    for shape in canvas.on("licon1"):
        box = kdb.Box(*shape.box)
        if not (poly & kdb.Region(box)).is_empty():
            x0, y0, x1, y1 = shape.box
            boxes.append((x0 - reach + frame.contact // 2, y0 - reach + frame.contact // 2,
                          x1 + reach - frame.contact // 2, y1 + reach - frame.contact // 2))
    joined = True
    while joined:
        joined = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                if gap(boxes[first], boxes[second]) < frame.npc_space:
                    one, two = boxes[first], boxes[second]
                    boxes[first] = (min(one[0], two[0]), min(one[1], two[1]),
                                    max(one[2], two[2]), max(one[3], two[3]))
                    del boxes[second]
                    joined = True
                    break
            if joined:
                break
    for box in boxes:
        canvas.rect("npc", *box)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap_columns(frame, width):
    """Centres of the licon columns on a tap that keeps half of difftap.3
    from the cell sides, at the licon pitch."""
    edge = frame.diff_space // 2 + frame.tap_end + frame.contact // 2
    pitch = frame.contact + frame.contact_space
    count = (width - 2 * edge) // pitch + 1
    if count < 1:
        raise PasizeError(f"a tap {width / 1000} um wide holds no licon column")
    start = (width - (count - 1) * pitch) // 2
    return [start + index * pitch for index in range(count)]


def draw_ties(canvas, frame, topology, width):
    """A p tap on VGND and an n tap on VPWR across the cell, each with an
    array of licons under an li1 plate that joins its rail."""
    half = frame.contact // 2
    reach = frame.implant_enclose + nm(-frame.template.nsdm_bottom)
    low = max(frame.ndiff_bottom, reach)
    high = min(frame.ndiff_top, nm(frame.template.nwell_bottom) - nm(frame.rules["nsd.2"])
               - frame.implant_enclose)
    spans = {"VGND": (low, high), "VPWR": (frame.height - high, frame.height - low)}
    columns = tap_columns(frame, width)
    for tie in topology.ties:
        low, high = spans[tie.rail]
        left, right = columns[0] - half - frame.tap_end, columns[-1] + half + frame.tap_end
        canvas.rect("tap", left, low, right, high, tie.rail)
        centres = contact_stack(frame, low, high, frame.tap_end)
        for x in columns:
            for y in centres:
                canvas.rect("licon1", x - half, y - half, x + half, y + half, tie.rail)

        # The plate runs from the far row of licons to the rail's li1
        plate_left = columns[0] - half - frame.li_enclose
        plate_right = columns[-1] + half + frame.li_enclose
        if tie.rail == "VGND":
            canvas.rect("li1", plate_left, 0, plate_right, centres[-1] + half + frame.li_enclose,
                        tie.rail)
        else:
            canvas.rect("li1", plate_left, centres[0] - half - frame.li_enclose, plate_right,
                        frame.height, tie.rail)


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def label_nodes(canvas, topology):
    """A text label of each storage node and write line on its own li1,
    with no pin shape, so that strike and spacing find them in the GDS."""
    for net in topology.storage + topology.write_lines:
        pieces = [shape.box for shape in canvas.on("li1") if shape.net == net]
        if not pieces:
            raise PasizeError(f"{topology.name}: node {net} has no li1 to carry its label")
        x0, y0, x1, y1 = max(pieces, key=lambda box: ((box[2] - box[0]) * (box[3] - box[1]), box))
        canvas.label("li1.label", net, (x0 + x1) // 2, (y0 + y1) // 2)


def draw_plan(topology, plan, frame, settings):
    canvas = Canvas()
    draw_frame(canvas, frame, plan.width)
    strips, _ = draw_rows(canvas, frame, plan.columns)
    route_cell(canvas, frame, plan, strips, topology.signals, settings)
    label_nodes(canvas, topology)
    draw_npc(canvas, frame)
    return canvas


# Rounds of widening around a piece that finds no room. Each round adds
# half a site beside a diffusion column, which lets a contact sit 0.125 um
# off its gate with poly.2 to the next gate.
WIDEN_ROUNDS  = 4
TAP_SITES     = 5       # width of a tap cell, for licons enough to meet the well-tie limit
ATTEMPT_LIMIT = 8       # routed trials of one finger split, over all plans and rounds


def columns_near(plan, locations):
    """Indexes of the plan columns nearest to each contested place."""
    found = set()
    for x, _ in locations:
        found.add(min(range(len(plan.columns)), key=lambda index: abs(plan.columns[index].x - x)))
    return sorted(found)


def widen(plan, wide, columns, frame):
    """Wider diffusion columns beside the columns of a piece that found no
    room: beside a gate column, or the contact column itself. A shared
    junction first goes to the contacted pitch, then each round adds room."""
    step = frame.site // 2
    shared = plan.shared
    wider = dict(wide)
    sides = set()
    for index in columns:
        beside = (index - 1, index + 1) if plan.columns[index].kind == "gate" else (index,)
        sides |= {side for side in beside if 0 <= side < len(plan.columns)}

    # One step a round for each diffusion column, however many places it is beside
    for side in sorted(sides):
        if side in wider:
            wider[side] += step
        else:
            wider[side] = 0 if side in shared else step
    return wider


def route_plans(topology, widths, frame, settings):
    """The narrowest routed (canvas, width) of a cell's plans at one finger
    split, or None, with the errors met on the way."""
    ports = set(topology.signals)
    apart = apart_of(topology, frame)
    best = None
    errors = []
    tried = set()

    # An order and its added room are tried once
    def attempt(order, wide):
        trial = plan_of(order, ports, frame, wide, apart)
        key = (id(order), tuple(sorted(wide.items())))
        if len(errors) >= ATTEMPT_LIMIT or key in tried:
            return trial, None
        tried.add(key)
        try:
            return trial, draw_plan(topology, trial, frame, settings)
        except UnroutableError as error:
            errors.append(str(error))
            return trial, error
        except PasizeError as error:
            errors.append(str(error))
            return trial, None

    for plan, order in plans(topology, widths, frame):
        if best and best[1] <= plan.width or len(errors) >= ATTEMPT_LIMIT:
            break
        wide = {}
        for _ in range(WIDEN_ROUNDS + 1):
            trial, result = attempt(order, wide)
            if isinstance(result, Canvas):
                break

            # Room is added beside the places still contested
            if result is None or not result.locations:
                break
            wider = widen(trial, wide, columns_near(trial, result.locations), frame)
            if wider == wide or best and plan_of(order, ports, frame, wider, apart).width >= best[1]:
                break
            wide = wider
        if not isinstance(result, Canvas):
            continue

        # Room that the search added beside nets that were not short of it
        # is taken back one column at a time
        for index in sorted(wide):
            narrower = {key: value for key, value in wide.items() if key != index}
            narrow_trial, narrow_result = attempt(order, narrower)
            if isinstance(narrow_result, Canvas):
                wide, trial, result = narrower, narrow_trial, narrow_result
        if best is None or trial.width < best[1]:
            best = (result, trial.width)
    return best, errors


def fold(topology, widths, limits, frame):
    """The split with one finger more in the group whose fingers stand
    tallest against their row's maximum, or None when no group can fold."""
    maxima = {"n": frame.template.nfet_finger_max, "p": frame.template.pfet_finger_max}
    kinds = topology.kinds()
    minimum = frame.rules["difftap.2"]
    choices = []
    for group in topology.groups:
        count, finger = widths[group]
        shorter = frame.rules.snap(count * finger / (count + 1))
        if count + 1 > limits.get(group, count + 1) or shorter < minimum - 1e-9:
            continue
        choices.append((-finger / maxima[kinds[group]], topology.groups.index(group), group, shorter))
    if not choices:
        return None
    _, _, group, shorter = min(choices)
    return group, {**widths, group: (widths[group][0] + 1, shorter)}


def build(topology, widths, template, rules, limits=None):
    """The cell's canvas and width in nanometres. A cell whose plans do not
    route is folded to more, shorter fingers, one group at a time, and the
    canvas keeps the split it was drawn at (widths) and the folds made."""
    frame = Frame(template, rules)
    if topology.ties and not topology.devices:
        canvas = Canvas()
        width = frame.site * TAP_SITES
        draw_frame(canvas, frame, width, swap_implants=True)
        draw_ties(canvas, frame, topology, width)
        return canvas, width
    if not topology.devices:
        canvas = Canvas()
        draw_frame(canvas, frame, frame.site)
        return canvas, frame.site

    settings = load_settings()
    folds = {}
    errors = []
    while True:
        best, found = route_plans(topology, widths, frame, settings)
        errors += found
        if best is not None:
            canvas, width = best
            canvas.widths = widths
            canvas.folds = folds
            return canvas, width
        folded = fold(topology, widths, limits or {}, frame)
        if folded is None:
            break
        group, widths = folded
        folds[group] = folds.get(group, 0) + 1
    distinct = list(dict.fromkeys(errors))
    tried = ", ".join(f"{group} by {count}" for group, count in folds.items()) or "none"
    raise PasizeError(f"{topology.name}: no plan routes at any folding (groups folded: {tried}; "
                      f"{len(errors)} attempts), for example: {'; '.join(distinct[:3])}")
