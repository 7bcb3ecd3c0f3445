# ==============================================================================
# clearance.py    rule checks in nanometres for routed and fixed shapes
# ==============================================================================

import math
from dataclasses import dataclass

import klayout.db as kdb

CUTS    = ("licon1", "mcon")
METALS  = ("li1", "poly", "met1")


@dataclass(frozen=True)
class Shape:
    """One drawn or reserved rectangle. net is the owner, None for
    diffusion, which belongs to no net."""
    layer: str
    box: tuple
    net: str | None = None


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    nets: tuple
    box: tuple

    def __str__(self):
        x0, y0, x1, y1 = (value / 1000 for value in self.box)
        nets = ", ".join(self.nets) or "no net"
        return f"{self.rule} on {self.layer} ({nets}) at {x0:.3f}, {y0:.3f} to {x1:.3f}, {y1:.3f}"


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def overlaps(first, second):
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


def grown(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def bounding(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


# ------------------------------------------------------------------------------
# Rule set
# ------------------------------------------------------------------------------

class Clearance:
    """Spacing, width, area and diffusion rules of the routed layers, from
    the frame's numbers. A pin footprint is a shape owned by "pin:NET", so
    it keeps its spacing to the met1 and mcon of its own net as well."""

    def __init__(self, frame):
        self.frame = frame
        self.spacing = {"li1": frame.li_space, "poly": frame.poly_space, "met1": frame.met1_space,
                        "licon1": frame.contact_space, "mcon": frame.mcon_space}
        self.width = {"li1": frame.contact, "poly": frame.gate_length, "met1": frame.met1_width}
        self.area = {"li1": frame.li_area, "met1": frame.met1_area}
        self.edge = {"li1": frame.li_space // 2, "poly": frame.poly_space // 2,
                     "met1": frame.met1_space // 2, "licon1": frame.contact_space // 2,
                     "mcon": frame.mcon_space // 2}
        self.reach = max(max(self.spacing.values()), frame.poly_contact_diff,
                         frame.poly_contact_pdiff, frame.poly_diff)

    def against(self, layer):
        """The layers of fixed shapes that conflict() judges a shape on layer
        against: its own, and diffusion for poly and poly contacts."""
        return (layer, "diff") if layer in ("poly", "licon1") else (layer,)

    def diff_limit(self, diff_box):
        """Poly contact to diffusion: licon.14 to n, licon.9 plus psd.5a to p."""
        if diff_box[1] >= self.frame.well_bottom:
            return self.frame.poly_contact_pdiff
        return self.frame.poly_contact_diff

    def conflict(self, first, second):
        """True when two shapes break a rule between them. Two pieces of one
        net on li1, poly or met1 merge, so their notches are judged on the
        merged shapes of the whole cell (violations) instead. Cuts keep their spacing whatever
        their nets, and one cut square is shared only by one net."""
        if first.layer == second.layer:
            layer = first.layer
            if layer not in self.spacing:
                return False
            distance = gap(first.box, second.box)
            if layer in CUTS:
                if first.box == second.box:
                    return first.net != second.net
                return distance < self.spacing[layer]
            return first.net != second.net and distance < self.spacing[layer]
        kinds = {first.layer, second.layer}
        if kinds == {"poly", "diff"}:
            return gap(first.box, second.box) < self.frame.poly_diff
        if kinds == {"licon1", "diff"}:
            diff, contact = (first, second) if first.layer == "diff" else (second, first)
            return gap(contact.box, diff.box) < self.diff_limit(diff.box)
        return False

    def near_edge(self, shape, width):
        """True when a routed shape comes closer to a cell side than half its
        layer's spacing, which an abutting neighbour could then break."""
        keep = self.edge.get(shape.layer)
        if keep is None:
            return False
        return shape.box[0] < keep or shape.box[2] > width - keep

    # --------------------------------------------------------------------------
    # Whole-cell check
    # --------------------------------------------------------------------------

    def violations(self, fixed, routed, reserved, width):
        """Every rule that the routed and reserved shapes break, against each
        other and the fixed shapes of the rows and rails."""
        found = []
        every = list(fixed) + list(routed)
        for layer in METALS:
            found += self._metal(layer, [shape for shape in every if shape.layer == layer])
        for layer in CUTS:
            found += self._cuts(layer, [shape for shape in every if shape.layer == layer])
        diffusion = [shape for shape in fixed if shape.layer == "diff"]
        for shape in routed:
            if self.near_edge(shape, width):
                found.append(Violation("cell side", shape.layer, (shape.net,), shape.box))
            if shape.layer in ("poly", "licon1"):
                for diff in diffusion:
                    if self.conflict(shape, diff):
                        rule = "poly to diffusion" if shape.layer == "poly" else "contact to diffusion"
                        found.append(Violation(rule, shape.layer, (shape.net,), shape.box))
        for index, pin in enumerate(reserved):
            others = [shape for shape in every if shape.layer == pin.layer] + reserved[index + 1:]
            for other in others:
                if other.layer == pin.layer and gap(pin.box, other.box) < self.spacing[pin.layer]:
                    found.append(Violation("pin via", pin.layer, (pin.net, other.net),
                                           bounding([pin.box, other.box])))
        return found

    def _nets_at(self, shapes, box):
        return tuple(sorted({shape.net for shape in shapes
                             if shape.net is not None and gap(shape.box, box) == 0}))

    def _metal(self, layer, shapes):
        found = []
        if not shapes:
            return found
        region = kdb.Region([kdb.Box(*shape.box) for shape in shapes]).merged()
        space = self.spacing[layer]

        # Two nets in one merged piece are a short
        for polygon in region.each():
            box = polygon.bbox()
            box = (box.left, box.bottom, box.right, box.top)
            touching = [shape for shape in shapes if shape.net is not None and gap(shape.box, box) == 0]
            if len({shape.net for shape in touching}) < 2:
                continue
            piece = kdb.Region(polygon)
            nets = {shape.net for shape in touching
                    if not piece.interacting(kdb.Region(kdb.Box(*shape.box))).is_empty()}
            if len(nets) > 1:
                found.append(Violation("short", layer, tuple(sorted(nets)), box))
        checks = [(region.space_check(space), f"spacing {space} nm"),
                  (region.width_check(self.width[layer]), f"width {self.width[layer]} nm")]
        for pairs, rule in checks:
            for pair in pairs.each():
                box = pair.bbox()
                box = (box.left, box.bottom, box.right, box.top)
                found.append(Violation(rule, layer, self._nets_at(shapes, box), box))
        if layer in self.area:
            for polygon in region.each():
                if polygon.area() < self.area[layer]:
                    box = polygon.bbox()
                    box = (box.left, box.bottom, box.right, box.top)
                    found.append(Violation("area", layer, self._nets_at(shapes, box), box))
        return found

    def _cuts(self, layer, shapes):
        found = []
        size = self.frame.contact if layer == "licon1" else self.frame.mcon
        unique = {}
        for shape in shapes:
            unique.setdefault((shape.box, shape.net), shape)
        cuts = sorted(unique.values(), key=lambda shape: shape.box)
        for index, cut in enumerate(cuts):
            if cut.box[2] - cut.box[0] != size or cut.box[3] - cut.box[1] != size:
                found.append(Violation(f"size {size} nm", layer, (cut.net,), cut.box))
            for other in cuts[index + 1:]:
                if other.box[0] >= cut.box[2] + self.spacing[layer]:
                    break
                if self.conflict(cut, other):
                    found.append(Violation(f"spacing {self.spacing[layer]} nm", layer,
                                           tuple(sorted({cut.net, other.net} - {None})),
                                           bounding([cut.box, other.box])))
        return found
