# ==============================================================================
# layout.py    cell assembly, contacts and pin access over gdstk
# ==============================================================================

import math
from dataclasses import dataclass, field

import gdstk
import klayout.db as kdb

from pasize import PasizeError
from pasize.layers import LAYERS
from pasize.router import Column, route


def nm(value):
    """Micrometres to integer nanometres."""
    return int(round(value * 1000))


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str | None = None


@dataclass
class Canvas:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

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


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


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
        self.height             = nm(template.height)
        self.site               = nm(template.site_width)
        self.x_pitch            = nm(template.x_pitch)
        self.x_offset           = nm(template.x_offset)
        self.ndiff_bottom       = nm(template.ndiff_bottom)
        self.ndiff_top          = nm(template.ndiff_top)
        self.pdiff_bottom       = nm(template.pdiff_bottom)
        self.pdiff_top          = nm(template.pdiff_top)
        self.diff_gate          = self.contact // 2 + self.contact_gate + self.gate_length // 2
        self.edge_column        = self.diff_space // 2 + self.diff_enclose + self.contact // 2
        self.channel            = sorted((nm(template.track_y(track))
                                          for track in template.channel_tracks), reverse=True)
        first, last = template.pin_tracks
        self.pin_rows           = [nm(template.track_y(track)) for track in range(first, last + 1)]

    def column_spacing(self):
        """Column steps that keep poly.2 and li.3 between channel contacts."""
        step = self.diff_gate
        pad = self.contact + 2 * self.poly_enclose
        li_pad = self.contact + 2 * self.li_enclose
        beside = max(pad // 2 + self.gate_length // 2 + self.poly_space,
                     li_pad // 2 + self.contact // 2 + self.li_space)
        between = max(pad + self.poly_space, li_pad + self.li_space)
        return math.ceil(beside / step), math.ceil(between / step)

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

def contact_stack(frame, bottom, top, end):
    """Centres of licons that fit between bottom and top with end enclosure."""
    room = top - bottom - 2 * end
    pitch = frame.contact + frame.contact_space
    count = (room - frame.contact) // pitch + 1
    if count < 1:
        raise PasizeError(f"no room for a contact between {bottom / 1000} and {top / 1000} um")
    used = frame.contact + (count - 1) * pitch
    start = frame.snap(bottom + end + (room - used) / 2) + frame.contact // 2
    return [start + index * pitch for index in range(count)]


def draw_contacts(canvas, frame, x, centres, net):
    """Licons in one column and the li1 strip over them, returning the strip."""
    half = frame.contact // 2
    for y in centres:
        canvas.rect("licon1", x - half, y - half, x + half, y + half, net)
    return canvas.rect("li1", x - half, centres[0] - half - frame.li_enclose,
                       x + half, centres[-1] + half + frame.li_enclose, net)


def poly_contact(frame, licon_x, y, crossing=None):
    """Licon, poly pad, li1 pad and npc of a poly contact, as (layer, box).

    The li1 pad also covers the mcon square of a pin crossing at x = crossing
    and keeps the li.6 area."""
    half = frame.contact // 2
    pad = (licon_x - half - frame.poly_enclose, y - half - frame.poly_end,
           licon_x + half + frame.poly_enclose, y + half + frame.poly_end)
    left = licon_x - half - frame.li_enclose
    right = licon_x + half + frame.li_enclose
    if crossing is not None:
        left, right = min(left, crossing - half), max(right, crossing + half)
    length = -(-frame.li_area // frame.contact)
    if right - left < length:
        if crossing is not None and crossing < licon_x:
            left = right - length
        else:
            right = left + length
    return [("licon1", (licon_x - half, y - half, licon_x + half, y + half)),
            ("poly", pad),
            ("li1", (frame.snap(left), y - half, frame.snap(right), y + half)),
            ("npc", (licon_x - half - frame.npc_enclose, y - half - frame.npc_enclose,
                     licon_x + half + frame.npc_enclose, y + half + frame.npc_enclose))]


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

@dataclass
class Site:
    """One column of the transistor rows, in nanometres."""
    x: int
    kind: str
    n_net: str | None
    p_net: str | None


def place_stages(topology, widths, frame):
    """Columns of every stage, packed from the left edge with diffusion breaks."""
    columns, strips = [], []
    x = frame.edge_column
    for stage in topology.stages:
        count, _ = widths[stage.n_group]
        first = x
        for finger in range(count + 1):
            source = finger % 2 == 0
            columns.append(Site(x, "diff",
                                stage.n_source if source else stage.n_drain,
                                stage.p_source if source else stage.p_drain))
            if finger < count:
                columns.append(Site(x + frame.diff_gate, "gate", stage.gate, stage.gate))
                x += 2 * frame.diff_gate
        strips.append((stage, first, x))
        x += 2 * (frame.contact // 2 + frame.diff_enclose) + frame.diff_space
    last = columns[-1].x if columns else 0
    edge = last + frame.contact // 2 + frame.diff_enclose + frame.diff_space // 2
    width = max(1, math.ceil(edge / frame.site)) * frame.site
    return columns, strips, width


def draw_rows(canvas, frame, topology, widths, columns, strips):
    """Diffusion, gates and diffusion contacts; returns the contact strips."""
    half = frame.contact // 2
    reach = half + frame.diff_enclose
    rows = {}
    for stage, left, right in strips:
        _, n_width = widths[stage.n_group]
        _, p_width = widths[stage.p_group]
        n_box = (left - reach, frame.ndiff_bottom, right + reach, frame.ndiff_bottom + nm(n_width))
        p_box = (left - reach, frame.pdiff_top - nm(p_width), right + reach, frame.pdiff_top)
        canvas.rect("diff", *n_box)
        canvas.rect("diff", *p_box)
        rows[(left, right)] = (n_box, p_box)

    strips_by_column = {}
    for site in columns:
        n_box, p_box = next(boxes for (left, right), boxes in rows.items() if left <= site.x <= right)
        if site.kind == "gate":
            canvas.rect("poly", site.x - frame.gate_length // 2, n_box[1] - frame.poly_endcap,
                        site.x + frame.gate_length // 2, p_box[3] + frame.poly_endcap, site.n_net)
            continue
        n_centres = contact_stack(frame, n_box[1], n_box[3], frame.diff_end)
        p_centres = contact_stack(frame, p_box[1], p_box[3], frame.diff_end)
        n_strip = draw_contacts(canvas, frame, site.x, n_centres, site.n_net)
        p_strip = draw_contacts(canvas, frame, site.x, p_centres, site.p_net)
        if site.n_net == "VGND":
            canvas.rect("li1", site.x - half, 0, site.x + half, n_strip[3], "VGND")
        if site.p_net == "VPWR":
            canvas.rect("li1", site.x - half, p_strip[1], site.x + half, frame.height, "VPWR")
        strips_by_column[site.x] = (n_strip, p_strip)
    return strips_by_column


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

RAILS = {"VGND", "VPWR"}


def channel_columns(columns):
    """Router columns: gates on poly, contact columns on li1, rails left out."""
    result = []
    for site in columns:
        if site.kind == "gate":
            result.append(Column(site.p_net, site.n_net, "poly"))
        else:
            top = None if site.p_net in RAILS else site.p_net
            bottom = None if site.n_net in RAILS else site.n_net
            result.append(Column(top, bottom, "li1"))
    return result


def draw_channel(canvas, frame, columns, strips):
    router_columns = channel_columns(columns)
    diff_nets = {net for site, column in zip(columns, router_columns) if site.kind == "diff"
                 for net in (column.top, column.bottom) if net}
    gate_nets = {site.n_net for site in columns if site.kind == "gate"}
    layers = {net: "poly" for net in gate_nets - diff_nets}
    routing = route(router_columns, len(frame.channel), layers, frame.column_spacing())
    half = frame.contact // 2
    poly_half = frame.gate_length // 2

    def y_of(track):
        return frame.channel[track]

    for trunk in routing.trunks:
        left = columns[trunk.left].x
        right = columns[trunk.right].x
        y = y_of(trunk.track)
        if trunk.layer == "poly":
            canvas.rect("poly", left - poly_half, y - poly_half, right + poly_half, y + poly_half, trunk.net)
        else:
            canvas.rect("li1", left - half, y - half, right + half, y + half, trunk.net)
        for index in range(trunk.left, trunk.right + 1):
            site, column = columns[index], router_columns[index]
            if column.layer != trunk.layer and trunk.net in (column.top, column.bottom):
                for layer, box in poly_contact(frame, site.x, y):
                    canvas.rect(layer, *box, None if layer == "npc" else trunk.net)

    for branch in routing.branches:
        if branch.layer != "li1":
            continue
        site = columns[branch.column]
        n_strip, p_strip = strips[site.x]
        top = p_strip[1] if branch.top < 0 else y_of(branch.top) + half
        bottom = n_strip[3] if branch.bottom >= routing.tracks else y_of(branch.bottom) - half
        canvas.rect("li1", site.x - half, bottom, site.x + half, top, branch.net)
    return routing


# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

def narrow_gaps(boxes, space):
    """Spaces and notches under the spacing in the merged boxes."""
    region = kdb.Region([kdb.Box(*box) for box in boxes]).merged()
    return region.space_check(space).count()


def clear_of(canvas, frame, net, proposals):
    """True when proposed shapes keep their spacing to the shapes drawn so far.

    Against its own net a proposal must not add a space or notch under the
    spacing, which the merged shapes show."""
    spacing = {"li1": frame.li_space, "poly": frame.poly_space, "licon1": frame.contact_space}
    well = nm(frame.template.nwell_bottom)
    for layer in ("li1", "poly"):
        own = [shape.box for shape in canvas.on(layer) if shape.net == net]
        added = [box for kind, box in proposals if kind == layer]
        if added and narrow_gaps(own + added, spacing[layer]) > narrow_gaps(own, spacing[layer]):
            return False
    for layer, box in proposals:
        if layer in spacing:
            for shape in canvas.on(layer):
                if shape.net != net and gap(shape.box, box) < spacing[layer]:
                    return False
        if layer == "poly":
            if any(gap(shape.box, box) < frame.poly_diff for shape in canvas.on("diff")):
                return False
        if layer == "licon1":
            for shape in canvas.on("diff"):
                limit = frame.poly_contact_pdiff if shape.box[1] >= well else frame.poly_contact_diff
                if gap(shape.box, box) < limit:
                    return False
    return True


def pin_on_li(canvas, frame, net, width):
    """A track crossing whose mcon square lies on the net's li1."""
    half = frame.mcon // 2
    for y in frame.pin_rows:
        for x in frame.grid_columns(width):
            square = (x - half, y - half, x + half, y + half)
            if any(shape.net == net and inside(square, shape.box) for shape in canvas.on("li1")):
                return x, y
    return None


def pin_on_stub(canvas, frame, net, width):
    """An li1 stub from the net's li1 sideways to the nearest free track crossing."""
    half = frame.mcon // 2
    candidates = []
    for shape in canvas.on("li1"):
        if shape.net != net:
            continue
        box = shape.box
        for y in frame.pin_rows:
            if y - half < box[1] or y + half > box[3]:
                continue
            for x in frame.grid_columns(width):
                stub = (min(x - half, box[0]), y - half, max(x + half, box[2]), y + half)
                candidates.append((stub[2] - stub[0] - (box[2] - box[0]), y, x, stub))

    for _, y, x, stub in sorted(candidates):
        if clear_of(canvas, frame, net, [("li1", stub)]):
            canvas.rect("li1", *stub, net)
            return x, y
    return None


def pin_on_poly(canvas, frame, net, width):
    """A poly contact on a channel track and grid column, joined to the net's poly."""
    half = frame.contact // 2
    npc_edge = frame.npc_space // 2
    inset = max(frame.poly_space // 2 + half + frame.poly_enclose,
                frame.li_space // 2 + frame.li_enclose + half)
    candidates = []
    for y in frame.channel:
        through = [shape.box for shape in canvas.on("poly")
                   if shape.net == net and shape.box[1] <= y <= shape.box[3]]
        for x in frame.grid_columns(width) if through else []:
            licon_x = min(max(x, inset), width - inset)
            target = min(through, key=lambda box: max(box[0] - licon_x, licon_x - box[2], 0))
            candidates.append((max(target[0] - licon_x, licon_x - target[2], 0), y, x, licon_x, target))

    for _, y, x, licon_x, target in sorted(candidates):
        shapes = poly_contact(frame, licon_x, y, crossing=x)

        # The strap is as tall as the pad, so no notch is left between them
        pad = shapes[1][1]
        shapes.append(("poly", (min(licon_x, target[0]), pad[1], max(licon_x, target[2]), pad[3])))
        if not clear_of(canvas, frame, net, shapes):
            continue

        # npc that ends near a cell edge is taken to the edge and over every
        # channel track, so that it merges with a mirrored neighbour's npc on
        # any track instead of breaking npc.1 or npc.2
        npc = list(shapes[3][1])
        if npc[0] < npc_edge or npc[2] > width - npc_edge:
            npc[1] = min(frame.channel) - half - frame.npc_enclose
            npc[3] = max(frame.channel) + half + frame.npc_enclose
        if npc[0] < npc_edge:
            npc[0] = 0
        if npc[2] > width - npc_edge:
            npc[2] = width
        shapes[3] = ("npc", tuple(npc))
        for layer, box in shapes:
            canvas.rect(layer, *box, None if layer == "npc" else net)
        return x, y
    return None


def place_pins(canvas, frame, topology, width):
    half = frame.mcon // 2
    for net in topology.signals:
        where = (pin_on_li(canvas, frame, net, width) or pin_on_stub(canvas, frame, net, width)
                 or pin_on_poly(canvas, frame, net, width))
        if where is None:
            raise PasizeError(f"{topology.name}: no track crossing can hold pin {net}")
        x, y = where
        canvas.rect("li1.pin", x - half, y - half, x + half, y + half)
        canvas.label("li1.label", net, x, y)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def draw_ties(canvas, frame, topology, width):
    """A p tap on VGND and an n tap on VPWR in the middle of the cell."""
    half = frame.contact // 2
    x = width // 2
    reach = frame.implant_enclose + nm(-frame.template.nsdm_bottom)
    low = frame.ndiff_bottom
    high = min(frame.ndiff_top, nm(frame.template.nwell_bottom) - nm(frame.rules["nsd.2"])
               - frame.implant_enclose)
    low = max(low, reach)
    spans = {"VGND": (low, high), "VPWR": (frame.height - high, frame.height - low)}
    for tie in topology.ties:
        low, high = spans[tie.rail]
        canvas.rect("tap", x - half, low, x + half, high, tie.rail)
        centres = contact_stack(frame, low, high, frame.tap_end)
        strip = draw_contacts(canvas, frame, x, centres, tie.rail)
        if tie.rail == "VGND":
            canvas.rect("li1", x - half, 0, x + half, strip[3], tie.rail)
        else:
            canvas.rect("li1", x - half, strip[1], x + half, frame.height, tie.rail)


# ------------------------------------------------------------------------------
# Whole cell
# ------------------------------------------------------------------------------

def build(topology, widths, template, rules):
    """The cell's canvas and width in nanometres."""
    frame = Frame(template, rules)
    canvas = Canvas()
    if topology.ties and not topology.stages:
        width = frame.site
        draw_frame(canvas, frame, width, swap_implants=True)
        draw_ties(canvas, frame, topology, width)
        return canvas, width
    columns, strips, width = place_stages(topology, widths, frame)
    draw_frame(canvas, frame, width)
    contact_strips = draw_rows(canvas, frame, topology, widths, columns, strips)
    draw_channel(canvas, frame, columns, contact_strips)
    place_pins(canvas, frame, topology, width)
    return canvas, width
