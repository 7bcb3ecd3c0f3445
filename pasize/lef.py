# ==============================================================================
# lef.py    LEF abstracts read back from the written GDS
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from pasize import PasizeError
from pasize.config import read_text, write_atomic
from pasize.layers import LAYERS

# ------------------------------------------------------------------------------
# GDS layers and LEF names
# ------------------------------------------------------------------------------

BOUNDARY  = LAYERS["prBoundary"]
LI1       = LAYERS["li1"]
MCON      = LAYERS["mcon"]
MET1      = LAYERS["met1"]
NWELL     = LAYERS["nwell"]
PWELL_PIN = LAYERS["pwell.pin"]

# Label layer, LEF layer of its pin and the GDS layer the pin is cut from
LABEL_LAYERS = {
    LAYERS["li1.label"]:   ("li1",   LI1),
    LAYERS["met1.label"]:  ("met1",  MET1),
    LAYERS["nwell.label"]: ("nwell", NWELL),
    LAYERS["pwell.label"]: ("pwell", PWELL_PIN),
}

LAYER_ORDER    = ("li1", "met1", "nwell", "pwell")
ROUTING_LAYERS = ("li1", "met1")
DIRECTIONS     = ("INPUT", "OUTPUT", "INOUT")
POWER_PINS     = ("VPWR", "VPB")
GROUND_PINS    = ("VGND", "VNB")
ABUTMENT_PINS  = ("VPWR", "VGND")

LEF_UNITS = 1000    # database units per um, matching the kit's technology LEF

HEADER = (
    "VERSION 5.7 ;\n"
    "BUSBITCHARS \"[]\" ;\n"
    "DIVIDERCHAR \"/\" ;\n"
    "\n"
    "UNITS\n"
    f"  DATABASE MICRONS {LEF_UNITS} ;\n"
    "END UNITS\n"
    "\n"
)

FOOTER = "END LIBRARY\n"


# ------------------------------------------------------------------------------
# Site
# ------------------------------------------------------------------------------

def site_text(template):
    name = template.site_name
    if not name or len(name.split()) != 1:
        raise PasizeError(f"{template.path}: key 'name' of [site] must be one word")
    if template.site_class not in ("CORE", "PAD"):
        raise PasizeError(f"{template.path}: key 'class' of [site] must be CORE or PAD, "
                          f"not {template.site_class!r}")
    symmetry = template.site_symmetry.split()
    if not symmetry or any(axis not in ("X", "Y", "R90") for axis in symmetry):
        raise PasizeError(f"{template.path}: key 'symmetry' of [site] must be made of "
                          f"X, Y and R90, not {template.site_symmetry!r}")
    width = _microns(template.site_width * LEF_UNITS, template.path, "site width")
    height = _microns(template.height * LEF_UNITS, template.path, "site height")
    return (f"SITE {name}\n"
            f"  CLASS {template.site_class} ;\n"
            f"  SYMMETRY {' '.join(symmetry)} ;\n"
            f"  SIZE {width} BY {height} ;\n"
            f"END {name}\n")


def write_site_lef(template, path):
    title = f"# site {template.site_name}, written by pasize from the template\n"
    write_atomic(path, title + HEADER + site_text(template) + "\n" + FOOTER)


# ------------------------------------------------------------------------------
# Reading the GDS
# ------------------------------------------------------------------------------

class _Drawn:
    """Flattened shapes and labels of one cell of a GDS file."""

    def __init__(self, gds_path, cell):
        self.path = Path(gds_path)
        self.name = cell
        if not self.path.is_file():
            raise PasizeError(f"{self.path}: file not found")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise PasizeError(f"{self.path}: not a readable GDS file ({error})") from None
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise PasizeError(f"{self.path}: no cell named '{cell}'")
        self.dbu = self.layout.dbu
        self.regions = {}

    def where(self):
        return f"{self.path}: cell '{self.name}'"

    def _index(self, layer):
        index = self.layout.find_layer(kdb.LayerInfo(*layer))
        return None if index is None or index < 0 else index

    def region(self, layer):
        """Merged polygons of a layer, with the cell hierarchy flattened."""
        if layer not in self.regions:
            index = self._index(layer)
            if index is None:
                region = kdb.Region()
            else:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def labels(self, layer):
        """(text, point) of every label on a layer, in cell coordinates."""
        index = self._index(layer)
        found = []
        if index is None:
            return found
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, kdb.Point(text.x, text.y)))
            shapes.next()
        return sorted(found, key=lambda item: (item[0], item[1].y, item[1].x))

    def boundary(self, template):
        """Cell width and height in database units, from the prBoundary."""
        region = self.region(BOUNDARY)
        if region.is_empty():
            raise PasizeError(f"{self.where()} has no prBoundary shape on "
                              f"{BOUNDARY[0]}/{BOUNDARY[1]}")
        if not region.is_box():
            raise PasizeError(f"{self.where()}: prBoundary on {BOUNDARY[0]}/{BOUNDARY[1]} "
                              f"is not one rectangle")
        box = region.bbox()
        if box.left != 0 or box.bottom != 0:
            raise PasizeError(f"{self.where()}: prBoundary lower left corner is at "
                              f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}), "
                              f"not at the origin")

        # The site must tile the boundary, or placement rejects the macro
        height = box.height() * self.dbu
        columns = box.width() * self.dbu / template.site_width
        if abs(height - template.height) > self.dbu / 2:
            raise PasizeError(f"{self.where()}: prBoundary height {height:.3f} is not the "
                              f"site height {template.height:.3f}")
        if abs(columns - round(columns)) * template.site_width > self.dbu / 2:
            raise PasizeError(f"{self.where()}: prBoundary width {box.width() * self.dbu:.3f} "
                              f"is not a multiple of the site width {template.site_width:.3f}")
        return box.width(), box.height()


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def _at_point(region, point):
    """Polygons of a merged region whose area or edge holds the point."""
    return kdb.Region([polygon for polygon in region.each() if polygon.inside(point)])


def _grow(drawn, metal):
    """Add the li1 and met1 polygons joined to metal through mcon."""
    li1, met1, mcon = drawn.region(LI1), drawn.region(MET1), drawn.region(MCON)
    while True:
        vias = mcon.overlapping(metal["li1"]) + mcon.overlapping(metal["met1"])
        grown = {
            "li1":  (metal["li1"] + li1.overlapping(vias)).merged(),
            "met1": (metal["met1"] + met1.overlapping(vias)).merged(),
        }
        if all(grown[layer].count() == metal[layer].count() for layer in ROUTING_LAYERS):
            return grown
        metal = grown


def _key(shapes):
    return tuple(sorted((layer, str(polygon))
                        for layer, region in shapes.items()
                        for polygon in region.each()))


def _ports(drawn, directions):
    """Each pin with its ports, one port a {layer: Region} of joined shapes."""
    owners = {}
    ports = {}
    for label_layer, (lef_layer, gds_layer) in sorted(LABEL_LAYERS.items()):
        for name, point in drawn.labels(label_layer):
            if name not in directions:
                raise PasizeError(f"{drawn.where()}: label '{name}' on "
                                  f"{label_layer[0]}/{label_layer[1]} is not a port of the cell")
            seed = _at_point(drawn.region(gds_layer), point)
            if seed.is_empty():
                raise PasizeError(f"{drawn.where()}: label '{name}' at "
                                  f"({point.x * drawn.dbu:.3f}, {point.y * drawn.dbu:.3f}) "
                                  f"touches no {lef_layer} shape on {gds_layer[0]}/{gds_layer[1]}")
            # A port is the labelled piece alone, and metal that joins it
            # through mcon is OBS, as in the kit's cells. Two names on metal
            # joined through mcon are a short.
            shapes = {lef_layer: seed}
            joined = shapes
            if lef_layer in ROUTING_LAYERS:
                joined = {layer: kdb.Region() for layer in ROUTING_LAYERS}
                joined[lef_layer] = seed
                joined = _grow(drawn, joined)
            key = _key(joined)
            if key in owners and owners[key] != name:
                raise PasizeError(f"{drawn.where()}: labels '{owners[key]}' and '{name}' "
                                  f"are on the same connected {lef_layer} shapes")
            owners[key] = name
            if _key(shapes) not in {_key(port) for port in ports.get(name, [])}:
                ports.setdefault(name, []).append(shapes)

    missing = sorted(set(directions) - set(ports))
    if missing:
        raise PasizeError(f"{drawn.where()}: no label for port(s) {', '.join(missing)}")
    return ports


# ------------------------------------------------------------------------------
# Rectangles
# ------------------------------------------------------------------------------

def _microns(value, where, what):
    """Database value as a LEF number, or an error when it is off the LEF grid."""
    units = round(value)
    if abs(value - units) > 1e-6:
        raise PasizeError(f"{where}: {what} {value / LEF_UNITS} um is off the "
                          f"{1 / LEF_UNITS:.3f} um LEF grid")
    return f"{units / LEF_UNITS:.3f}"


def _boxes(region, where, layer):
    """Merged region as boxes, sorted by y and then x."""
    boxes = []
    for polygon in region.merged().each():
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        for part in kdb.Region(polygon).decompose_convex_to_region(kdb.Polygon.PO_any).each():
            if not part.is_box():
                raise PasizeError(f"{where}: {layer} shape {polygon} is not rectilinear, "
                                  f"so it cannot be written as RECT")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _rect_lines(drawn, region, layer, indent):
    scale = drawn.dbu * LEF_UNITS
    lines = [f"{indent}LAYER {layer} ;"]
    for box in _boxes(region, drawn.where(), layer):
        corners = (box.left, box.bottom, box.right, box.top)
        numbers = " ".join(_microns(value * scale, drawn.where(), f"{layer} corner")
                           for value in corners)
        lines.append(f"{indent}  RECT {numbers} ;")
    return lines


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def _use(name):
    if name in POWER_PINS:
        return "POWER"
    if name in GROUND_PINS:
        return "GROUND"
    return "SIGNAL"


def _pin_lines(drawn, name, direction, ports):
    lines = [f"  PIN {name}",
             f"    DIRECTION {direction} ;",
             f"    USE {_use(name)} ;"]
    if name in ABUTMENT_PINS:
        lines.append("    SHAPE ABUTMENT ;")

    blocks = []
    for shapes in ports:
        block = []
        for layer in LAYER_ORDER:
            if layer in shapes and not shapes[layer].is_empty():
                block += _rect_lines(drawn, shapes[layer], layer, "      ")
        blocks.append(block)
    for block in sorted(blocks):
        lines += ["    PORT", *block, "    END"]

    lines.append(f"  END {name}")
    return lines


def _obs_lines(drawn, ports):
    """li1 and met1 that no port holds, and the mcons under such met1."""
    lines = []
    free = {}
    for layer, gds_layer in (("li1", LI1), ("met1", MET1)):
        free[layer] = drawn.region(gds_layer).dup()
        for pin_ports in ports.values():
            for shapes in pin_ports:
                if layer in shapes:
                    free[layer] -= shapes[layer]
    free["mcon"] = drawn.region(MCON).interacting(free["met1"])
    for layer in ("li1", "mcon", "met1"):
        if not free[layer].is_empty():
            lines += _rect_lines(drawn, free[layer], layer, "      ")
    return ["  OBS", *lines, "  END"] if lines else []


def macro_text(gds_path, cell, directions, template):
    for name, direction in sorted(directions.items()):
        if direction not in DIRECTIONS:
            raise PasizeError(f"{gds_path}: cell '{cell}' port '{name}' has direction "
                              f"{direction!r}, not one of {', '.join(DIRECTIONS)}")
    drawn = _Drawn(gds_path, cell)
    width, height = drawn.boundary(template)
    scale = drawn.dbu * LEF_UNITS
    size = (f"{_microns(width * scale, drawn.where(), 'width')} BY "
            f"{_microns(height * scale, drawn.where(), 'height')}")
    ports = _ports(drawn, directions)

    lines = [f"MACRO {cell}",
             "  CLASS CORE ;",
             f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {size} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.site_name} ;"]
    for name in sorted(ports):
        lines += _pin_lines(drawn, name, directions[name], ports[name])
    lines += _obs_lines(drawn, ports)
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def write_cell_lef(gds_path, cell, directions, template, path):
    text = macro_text(gds_path, cell, directions, template)
    title = f"# {cell} abstract, written by pasize from its GDS\n"
    write_atomic(path, title + HEADER + text + "\n" + FOOTER)


# ------------------------------------------------------------------------------
# Reading a written LEF back
# ------------------------------------------------------------------------------

@dataclass
class LefPin:
    direction: str = ""
    use: str = ""
    shape: str = ""
    ports: list = field(default_factory=list)


@dataclass
class LefMacro:
    name: str
    size: tuple = ()
    site: str = ""
    symmetry: tuple = ()
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)


@dataclass
class LefLibrary:
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


class _Parser:
    """Line reader for the statements that this module writes."""

    def __init__(self, path, text):
        self.path = path
        self.lines = []
        for number, line in enumerate(text.splitlines(), start=1):
            words = line.split("#", 1)[0].split()
            if words:
                self.lines.append((number, words))
        self.position = 0
        self.number = 0

    def fail(self, message):
        raise PasizeError(f"{self.path}: line {self.number}: {message}")

    def next(self):
        if self.position == len(self.lines):
            raise PasizeError(f"{self.path}: file ends before END LIBRARY")
        self.number, words = self.lines[self.position]
        self.position += 1
        return words

    def statement(self, words, length):
        if len(words) != length or words[-1] != ";":
            self.fail(f"cannot read '{' '.join(words)}'")
        return words[1:-1]

    def numbers(self, words):
        try:
            return tuple(float(word) for word in words)
        except ValueError:
            self.fail(f"expected numbers, not '{' '.join(words)}'")

    def end(self, words, name):
        if words != ["END", name]:
            self.fail(f"expected 'END {name}', not '{' '.join(words)}'")

    def geometry(self, terminator):
        """LAYER and RECT lines up to the terminator, as {layer: [rects]}."""
        shapes = {}
        layer = None
        while True:
            words = self.next()
            if words == terminator:
                return shapes
            if words[0] == "LAYER":
                layer = self.statement(words, 3)[0]
                shapes.setdefault(layer, [])
            elif words[0] == "RECT" and layer is not None:
                shapes[layer].append(self.numbers(self.statement(words, 6)))
            else:
                self.fail(f"cannot read '{' '.join(words)}'")

    def pin(self, name):
        pin = LefPin()
        while True:
            words = self.next()
            if words[0] == "DIRECTION":
                pin.direction = self.statement(words, 3)[0]
            elif words[0] == "USE":
                pin.use = self.statement(words, 3)[0]
            elif words[0] == "SHAPE":
                pin.shape = self.statement(words, 3)[0]
            elif words == ["PORT"]:
                pin.ports.append(self.geometry(["END"]))
            else:
                self.end(words, name)
                return pin

    def macro(self, name):
        macro = LefMacro(name)
        while True:
            words = self.next()
            keyword = words[0]
            if keyword in ("CLASS", "FOREIGN"):
                self.statement(words, 3)
            elif keyword == "ORIGIN":
                self.numbers(self.statement(words, 4))
            elif keyword == "SIZE":
                width, _, height = self.statement(words, 5)
                macro.size = self.numbers([width, height])
            elif keyword == "SYMMETRY":
                macro.symmetry = tuple(words[1:-1])
                self.statement(words, len(words))
            elif keyword == "SITE":
                macro.site = self.statement(words, 3)[0]
            elif keyword == "PIN" and len(words) == 2:
                macro.pins[words[1]] = self.pin(words[1])
            elif words == ["OBS"]:
                macro.obs = self.geometry(["END"])
            else:
                self.end(words, name)
                return macro

    def site(self, name):
        size = ()
        while True:
            words = self.next()
            if words[0] in ("CLASS", "SYMMETRY"):
                self.statement(words, len(words))
            elif words[0] == "SIZE":
                width, _, height = self.statement(words, 5)
                size = self.numbers([width, height])
            else:
                self.end(words, name)
                return size

    def library(self):
        library = LefLibrary()
        if not self.lines or self.lines[0][1][0] != "VERSION":
            raise PasizeError(f"{self.path}: does not begin with VERSION")
        while True:
            words = self.next()
            keyword = words[0]
            if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
                self.statement(words, 3)
            elif words == ["UNITS"]:
                units = self.next()
                self.statement(units, 4)
                if units[:2] != ["DATABASE", "MICRONS"]:
                    self.fail(f"expected DATABASE MICRONS, not '{' '.join(units)}'")
                self.end(self.next(), "UNITS")
            elif keyword == "SITE" and len(words) == 2:
                library.sites[words[1]] = self.site(words[1])
            elif keyword == "MACRO" and len(words) == 2:
                library.macros[words[1]] = self.macro(words[1])
            elif words == ["END", "LIBRARY"]:
                if self.position != len(self.lines):
                    self.fail("text after END LIBRARY")
                return library
            else:
                self.fail(f"cannot read '{' '.join(words)}'")


def read_lef(lef_path):
    path = Path(lef_path)
    return _Parser(path, read_text(path)).library()


def _macro(lef_path, cell):
    library = read_lef(lef_path)
    if cell is None:
        if len(library.macros) != 1:
            raise PasizeError(f"{lef_path}: holds {len(library.macros)} macros, "
                              f"so the cell must be named")
        return next(iter(library.macros.values()))
    if cell not in library.macros:
        raise PasizeError(f"{lef_path}: no MACRO {cell}")
    return library.macros[cell]


def pins_of(lef_path, cell=None):
    """{pin: {layer: [rects]}} of a written LEF, every port of a pin together."""
    pins = {}
    for name, pin in _macro(lef_path, cell).pins.items():
        layers = pins.setdefault(name, {})
        for port in pin.ports:
            for layer, rects in port.items():
                layers.setdefault(layer, []).extend(rects)
    return pins


def obs_of(lef_path, cell=None):
    """{layer: [rects]} of the OBS block of a written LEF."""
    return _macro(lef_path, cell).obs
