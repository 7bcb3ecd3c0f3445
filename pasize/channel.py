# ==============================================================================
# channel.py    channel tracks and the drawn shapes of routed nets
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as kdb

RAILS = {"VGND", "VPWR"}


def narrow_gaps(boxes, space):
    """Spaces and notches under the spacing in the merged boxes."""
    region = kdb.Region([kdb.Box(*box) for box in boxes]).merged()
    return region.space_check(space).count()


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


# ------------------------------------------------------------------------------
# Track sets
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rows:
    """Inner edges of the cell's own rows, in nanometres."""
    n_top: int
    n_strip: int
    p_bottom: int
    p_strip: int


def track_sets(frame, rows):
    """met1 tracks that can hold an li1 trunk, and those that can hold a poly contact.

    An li1 track keeps li.3 from the contact strips. A poly-contact track
    keeps licon.14 from n diffusion and licon.9 plus psd.5a from p diffusion."""
    half = frame.contact // 2
    li1, poly = [], []
    for index, y in enumerate(frame.track_ys):
        if y - half >= rows.n_strip + frame.li_space and y + half <= rows.p_strip - frame.li_space:
            li1.append(index)
        if (y - half >= rows.n_top + frame.poly_contact_diff
                and y + half <= rows.p_bottom - frame.poly_contact_pdiff):
            poly.append(index)
    return li1, poly


# ------------------------------------------------------------------------------
# Shapes of the channel
# ------------------------------------------------------------------------------

class Channel:
    """Geometry of one cell's channel: what each routed piece draws, and
    whether it keeps the rules to the rows and to the other pieces."""

    def __init__(self, frame, columns, terminals, strips, diffusion, width, sideways=True):
        self.frame = frame
        self.width = width
        self.offsets = self.OFFSETS if sideways else self.OFFSETS[:2]

        # npc around a contact keeps half of npc.2 from the cell edges
        half = frame.contact // 2
        self.inset = max(frame.poly_space // 2 + half + frame.poly_enclose,
                         frame.li_space // 2 + frame.li_enclose + half,
                         frame.npc_space // 2 + frame.npc_enclose + half)
        self.columns = columns
        self.terminals = terminals
        self.strips = strips
        self.diffusion = diffusion
        self.rows = Rows(
            n_top=max((box[3] for box, kind in diffusion if kind == "n"), default=frame.ndiff_bottom),
            n_strip=max((pair[0][3] for pair in strips.values() if pair[0]),
                        default=frame.ndiff_bottom),
            p_bottom=min((box[1] for box, kind in diffusion if kind == "p"), default=frame.pdiff_top),
            p_strip=min((pair[1][1] for pair in strips.values() if pair[1]),
                        default=frame.pdiff_top))
        li1, poly = track_sets(frame, self.rows)
        self.tracks = sorted(set(li1) | set(poly), reverse=True)
        self.ys = [frame.track_ys[track] for track in self.tracks]
        self.li1 = [track in li1 for track in self.tracks]
        self.pads = [track in poly for track in self.tracks]
        self.spacing = {"li1": frame.li_space, "poly": frame.poly_space,
                        "licon1": frame.contact_space, "via.mcon": frame.mcon_space,
                        "via.met1": frame.met1_space}
        self.fixed = self.row_shapes()
        self.own = {}
        for layer, box, net in self.fixed:
            self.own.setdefault((net, layer), []).append(box)
        self.cache = {}
        self.extents = {}
        self.reach = max(*self.spacing.values(), frame.poly_contact_pdiff, frame.poly_contact_diff)
        self.judged = {}
        self.clashes = {}

    # --------------------------------------------------------------------------
    # Fixed shapes
    # --------------------------------------------------------------------------

    def poly_end(self, column, side):
        """Where a gate's poly endcap stops inside the channel."""
        frame = self.frame
        if side == "n":
            return frame.ndiff_bottom + column.n_width + frame.poly_endcap
        return frame.pdiff_top - column.p_width - frame.poly_endcap

    def row_shapes(self):
        frame = self.frame
        shapes = [("diff", box, None) for box, _ in self.diffusion]
        half = frame.gate_length // 2
        for index, column in enumerate(self.columns):
            if column.kind == "gate":
                if column.n:
                    shapes.append(("poly", (column.x - half, frame.ndiff_bottom - frame.poly_endcap,
                                            column.x + half, self.poly_end(column, "n")), column.n))
                if column.p:
                    shapes.append(("poly", (column.x - half, self.poly_end(column, "p"),
                                            column.x + half, frame.pdiff_top + frame.poly_endcap),
                                   column.p))
                continue
            n_strip, p_strip = self.strips.get(index, (None, None))
            if n_strip:
                shapes.append(("li1", n_strip, column.n))
            if p_strip:
                shapes.append(("li1", p_strip, column.p))
        for net, places in self.terminals.items():
            if len(places) == 1:
                (index, sides), = places.items()
                if len(sides) == 2:
                    shapes += [(layer, box, net) for layer, box in self.through(index)]
        return shapes

    def through(self, index):
        """A branch from the n row to the p row in one column."""
        column = self.columns[index]
        if column.kind == "gate":
            half = self.frame.gate_length // 2
            return [("poly", (column.x - half, self.poly_end(column, "n"),
                              column.x + half, self.poly_end(column, "p")))]
        half = self.frame.contact // 2
        n_strip, p_strip = self.strips[index]
        return [("li1", (column.x - half, n_strip[3], column.x + half, p_strip[1]))]

    # --------------------------------------------------------------------------
    # Routed pieces
    # --------------------------------------------------------------------------

    def pad(self, x, y, direction="across"):
        """Licon, poly pad and li1 pad of a poly contact. The li1 pad keeps
        li.5 on two opposite sides, across the track or along the column."""
        frame = self.frame
        half = frame.contact // 2
        poly_x = half + frame.poly_enclose
        poly_y = half + frame.poly_end
        # The pad is long enough for li.6 and keeps li.5 at its ends
        reach = max(half + frame.li_enclose, -(-frame.li_area // (2 * frame.contact)))
        if direction == "across":
            li1 = (x - reach, y - half, x + reach, y + half)
        else:
            li1 = (x - half, y - reach, x + half, y + reach)
        return [("licon1", (x - half, y - half, x + half, y + half)),
                ("poly", (x - poly_x, y - poly_y, x + poly_x, y + poly_y)),
                ("li1", li1)]

    def branch(self, net, index, y):
        """Shapes from a terminal's row to a trunk at y."""
        column = self.columns[index]
        sides = self.terminals[net][index]
        frame = self.frame
        shapes = []
        if column.kind == "gate":
            half = frame.gate_length // 2
            if "top" in sides:
                shapes.append(("poly", (column.x - half, y, column.x + half, self.poly_end(column, "p"))))
            if "bottom" in sides:
                shapes.append(("poly", (column.x - half, self.poly_end(column, "n"), column.x + half, y)))
            return shapes
        half = frame.contact // 2
        n_strip, p_strip = self.strips[index]
        if "top" in sides:
            shapes.append(("li1", (column.x - half, y, column.x + half, p_strip[1])))
        if "bottom" in sides:
            shapes.append(("li1", (column.x - half, n_strip[3], column.x + half, y)))
        return shapes

    def contact_at(self, net, index, place, y):
        """A poly contact of a net at place (x, direction), joined to column index at y."""
        column = self.columns[index]
        x, direction = place
        shapes = self.pad(x, y, direction)
        if column.kind == "gate":
            poly = shapes[1][1]
            half = self.frame.gate_length // 2
            left, right = min(column.x - half, poly[0]), max(column.x + half, poly[2])

            # The strap takes in a gate of the same net that runs through the
            # channel closer than poly.2, so that no notch is left between them
            for other, sides in self.terminals.get(net, {}).items():
                through = self.columns[other]
                if through.kind == "gate" and len(sides) == 2:
                    if gap((left, 0, right, 1), (through.x - half, 0, through.x + half, 1)) < self.frame.poly_space:
                        left, right = min(left, through.x - half), max(right, through.x + half)
            shapes.append(("poly", (left, poly[1], right, poly[3])))
        else:
            half = self.frame.contact // 2
            shapes.append(("li1", (min(column.x, x) - half, y - half, max(column.x, x) + half, y + half)))
        return shapes

    # Sideways offsets of a contact from its column, and the li1 pad that each
    # takes. The first two keep the contact on its column.
    OFFSETS = ((0, "across"), (0, "along"), (125, "along"), (-125, "along"),
               (205, "across"), (-205, "across"))

    def ends(self, net, index, layer):
        """Choices for one end of a trunk: None where the trunk meets its own
        layer, else the places of the poly contact."""
        column = self.columns[index]
        if (column.kind == "gate") == (layer == "poly"):
            return [None]
        low, high = self.inset, self.width - self.inset
        return [(column.x + offset, direction) for offset, direction in self.offsets
                if low <= column.x + offset <= high]

    def extent(self, piece):
        """Bounding box of a piece's shapes."""
        if piece not in self.extents:
            boxes = [box for _, box in self.shapes(piece)]
            self.extents[piece] = (min(box[0] for box in boxes), min(box[1] for box in boxes),
                                   max(box[2] for box in boxes), max(box[3] for box in boxes))
        return self.extents[piece]

    def shapes(self, piece):
        """Every shape that one routed piece draws, cached by piece."""
        if piece not in self.cache:
            if piece[0] == "pin":
                self.cache[piece] = self.pin_shapes(*piece[1:])
            else:
                self.cache[piece] = self.trunk_shapes(*piece[1:])
        return self.cache[piece]

    def trunk_shapes(self, net, left, right, layer, track, ends):
        """Trunk, branches and contacts of one subnet."""
        y = self.ys[track]
        xs = [place[0] if place else self.columns[index].x for index, place in zip((left, right), ends)]
        half = (self.frame.contact if layer == "li1" else self.frame.gate_length) // 2
        shapes = [(layer, (min(xs) - half, y - half, max(xs) + half, y + half))]
        pads = []
        for index, place in zip((left, right), ends):
            if place is not None:
                contact = self.contact_at(net, index, place, y)
                pads.append(contact[1][1])
                shapes += contact
            shapes += self.branch(net, index, y)

        # Two pads closer than poly.2 become one, so no notch is left between them
        if len(pads) == 2 and gap(*pads) < self.frame.poly_space:
            shapes.append(("poly", (min(pads[0][0], pads[1][0]), pads[0][1],
                                    max(pads[0][2], pads[1][2]), pads[0][3])))
        return shapes

    def pin_places(self, net):
        """Places of a pin contact for a net on poly: (column, (x, direction),
        crossing x), nearest first."""
        frame = self.frame
        places = set()
        for index in self.terminals.get(net, {}):
            if self.columns[index].kind != "gate":
                continue
            for place in self.ends(net, index, "li1"):
                for crossing in frame.grid_columns(self.width):
                    if abs(crossing - place[0]) <= frame.x_pitch:
                        places.add((index, place, crossing))
        return sorted(places, key=lambda place: (abs(place[1][0] - self.columns[place[0]].x)
                                                 + abs(place[2] - place[1][0]), place))

    def pin_shapes(self, net, place, track):
        """Contact, li1 to the crossing, and poly from the gate to the contact."""
        index, contact, crossing = place
        y = self.ys[track]
        half = self.frame.contact // 2
        shapes = self.contact_at(net, index, contact, y) + self.branch(net, index, y)
        shapes.append(("li1", (min(contact[0], crossing) - half, y - half,
                               max(contact[0], crossing) + half, y + half)))

        # Room for the router's via at the crossing, in either turn, which is
        # judged against other pins and never drawn
        frame = self.frame
        reach = half + frame.via_end
        shapes.append(("via.mcon", (crossing - half, y - half, crossing + half, y + half)))
        shapes.append(("via.met1", (crossing - reach, y - reach, crossing + reach, y + reach)))
        return shapes

    # --------------------------------------------------------------------------
    # Rule checks
    # --------------------------------------------------------------------------

    def too_close(self, layer, box, net, other_layer, other_box, other_net):
        """Rules between two shapes. Shapes of one net on li1 or poly merge, so
        their spacing is judged on the merged shapes instead (notched). Two
        contacts of one net are the same square or keep licon.2."""
        if layer == other_layer and layer in self.spacing:
            distance = gap(box, other_box)
            if net != other_net:
                return distance < self.spacing[layer]
            return layer == "licon1" and box != other_box and distance < self.spacing[layer]
        kinds = {layer, other_layer}
        if kinds == {"poly", "diff"}:
            return gap(box, other_box) < self.frame.poly_diff
        if kinds == {"licon1", "diff"}:
            diff = box if layer == "diff" else other_box
            contact = other_box if layer == "diff" else box
            limit = (self.frame.poly_contact_pdiff if diff[1] >= self.frame.well_bottom
                     else self.frame.poly_contact_diff)
            return gap(contact, diff) < limit
        return False

    def allowed(self, piece):
        """True when a piece on its track keeps the rules to the rows."""
        if piece not in self.judged:
            self.judged[piece] = self.judge(piece)
        return self.judged[piece]

    def judge(self, piece):
        net = piece[1]
        if piece[0] == "pin":
            if not self.pads[piece[3]]:
                return False
        else:
            layer, track, ends = piece[4:7]
            if layer == "li1" and not self.li1[track]:
                return False
            if any(ends) and not self.pads[track]:
                return False
        shapes = self.shapes(piece)
        contacts = [box for kind, box in shapes if kind == "licon1"]
        if any(self.too_close("licon1", first, net, "licon1", second, net)
               for first in contacts for second in contacts):
            return False
        extent = self.extent(piece)
        near = [shape for shape in self.fixed if gap(shape[1], extent) < self.reach]
        for kind, box in shapes:
            for other_kind, other_box, other_net in near:
                if self.too_close(kind, box, net, other_kind, other_box, other_net):
                    return False
        return not self.notched(net, shapes)

    def notched(self, net, shapes):
        """True when shapes of one net leave a space or notch under the spacing
        that the net's fixed shapes do not have."""
        for layer in ("li1", "poly"):
            added = [box for kind, box in shapes if kind == layer]
            if not added:
                continue
            space = self.spacing[layer]
            around = (min(box[0] for box in added) - space, min(box[1] for box in added) - space,
                      max(box[2] for box in added) + space, max(box[3] for box in added) + space)
            fixed = [box for box in self.own.get((net, layer), []) if gap(box, around) == 0]
            if narrow_gaps(fixed + added, space) > narrow_gaps(fixed, space):
                return True
        return False

    def clash(self, first, second):
        """True when two placed pieces break a rule between them."""
        key = (first, second)
        if key not in self.clashes:
            if gap(self.extent(first), self.extent(second)) >= self.reach:
                self.clashes[key] = False
                return False
            mine, theirs = self.shapes(first), self.shapes(second)
            clash = any(self.too_close(kind, box, first[1], other_kind, other_box, second[1])
                        for kind, box in mine for other_kind, other_box in theirs)
            if not clash and first[1] == second[1]:
                clash = self.notched(first[1], mine + theirs)
            self.clashes[key] = clash
        return self.clashes[key]
