# ==============================================================================
# lef.py    LEF abstracts read back from the written GDS
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from pasize import PasizeError
from pasize.config import read_text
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

# Pin shape under each label layer
PIN_LAYERS = {
    LAYERS["li1.label"]:   LAYERS["li1.pin"],
    LAYERS["met1.label"]:  LAYERS["met1.pin"],
    LAYERS["nwell.label"]: LAYERS["nwell.pin"],
    LAYERS["pwell.label"]: LAYERS["pwell.pin"],
}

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


def site_lef_text(template):
    title = f"# site {template.site_name}, written by pasize from the template\n"
    return title + HEADER + site_text(template) + "\n" + FOOTER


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
            # A label with no pin shape under it names an inner node (a
            # storage node or write line) and is no port
            if name not in directions:
                pin_layer = PIN_LAYERS[label_layer]
                if _at_point(drawn.region(pin_layer), point).is_empty():
                    continue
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


CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")


def macro_text(gds_path, cell, directions, template, cell_class="CORE"):
    """MACRO text of a drawn cell: a tap is CORE WELLTAP and a filler CORE
    SPACER, as in the kit, so that placement counts neither as logic."""
    if cell_class not in CLASSES:
        raise PasizeError(f"{gds_path}: cell '{cell}' class {cell_class!r} is not one of "
                          f"{', '.join(CLASSES)}")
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
             f"  CLASS {cell_class} ;",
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


def cell_lef_text(gds_path, cell, directions, template, cell_class="CORE"):
    text = macro_text(gds_path, cell, directions, template, cell_class)
    title = f"# {cell} abstract, written by pasize from its GDS\n"
    return title + HEADER + text + "\n" + FOOTER


# ------------------------------------------------------------------------------
# Reading a LEF
# ------------------------------------------------------------------------------

# Layer names and the pin property of KLayout's reading
OUTLINE      = "OUTLINE"
PIN_SUFFIX   = ".PIN"
OBS_SUFFIX   = ".OBS"
PIN_PROPERTY = "pin"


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


def _options():
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config

    # KLayout ignores DATABASE MICRONS and rounds every number to its own
    # grid, so the grid is set to the one the kit and the writer above use.
    # FOREIGN is ignored, so each MACRO becomes a cell of its own LEF shapes.
    config.dbu                   = 1 / LEF_UNITS
    config.macro_resolution_mode = 1
    config.produce_cell_outlines = True
    config.cell_outline_layer    = OUTLINE
    config.produce_lef_pins      = True
    config.lef_pins_suffix       = PIN_SUFFIX
    config.pin_property_name     = PIN_PROPERTY
    config.produce_obstructions  = True
    config.obstructions_suffix   = OBS_SUFFIX
    config.produce_lef_labels    = False
    config.produce_labels        = False

    options.lefdef_config = config
    return options


def _layout(path):
    """KLayout's reading of a LEF file, one cell for each MACRO."""
    layout = kdb.Layout()
    try:
        layout.read(str(path), _options())
    except RuntimeError as error:
        raise PasizeError(f"{path}: not a readable LEF file ({error})") from None
    return layout


def _box_order(box):
    return box.bottom, box.left, box.top, box.right


def _pieces(boxes):
    """Boxes grouped into pieces whose boxes overlap or touch."""
    pieces = []
    for box in sorted(boxes, key=_box_order):
        joined = [piece for piece in pieces if any(box.touches(other) for other in piece)]
        piece = [box]
        for other in joined:
            piece += other
            pieces.remove(other)
        pieces.append(piece)
    return [sorted(piece, key=_box_order) for piece in pieces]


def _fill_macro(macro, layout, cell, where):
    """Size, pin ports and OBS of a macro from its KLayout cell."""
    units = round(1 / layout.dbu)

    def rects(boxes):
        return [tuple(value / units for value in (box.left, box.bottom, box.right, box.top))
                for box in sorted(boxes, key=_box_order)]

    # Shapes by layer, pin shapes also by pin
    outline = []
    pin_boxes = {}
    obs_boxes = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        for shape in cell.shapes(index).each():
            polygon = shape.polygon
            if polygon is None or not polygon.is_box():
                raise PasizeError(f"{where}: shape {shape} on {name} is not a RECT")
            if name == OUTLINE:
                outline.append(polygon.bbox())
            elif name.endswith(PIN_SUFFIX):
                layers = pin_boxes.setdefault(shape.property(PIN_PROPERTY), {})
                layers.setdefault(name[:-len(PIN_SUFFIX)], []).append(polygon.bbox())
            elif name.endswith(OBS_SUFFIX):
                obs_boxes.setdefault(name[:-len(OBS_SUFFIX)], []).append(polygon.bbox())

    # A missing SIZE gives an outline of no area
    if outline and outline[0].width() > 0 and outline[0].height() > 0:
        macro.size = (outline[0].width() / units, outline[0].height() / units)

    # KLayout merges the PORTs of a pin, so each piece of a pin on one layer
    # is taken as a port. This is how the writer above forms its ports.
    for name, layers in pin_boxes.items():
        pin = macro.pins.setdefault(name, LefPin())
        for layer in sorted(layers):
            pin.ports += [{layer: rects(piece)} for piece in _pieces(layers[layer])]
    macro.obs = {layer: rects(obs_boxes[layer]) for layer in sorted(obs_boxes)}
    return macro


def read_lef(lef_path):
    """Sites and macros of a LEF file, in the order that the file gives them."""
    path = Path(lef_path)
    if not path.is_file():
        raise PasizeError(f"{path}: file not found")
    layout = _layout(path)
    library = _skipped_statements(path, read_text(path))

    # A MACRO's cell is the one with an outline, as via cells have none
    outline = layout.find_layer(kdb.LayerInfo(OUTLINE))
    cells = {}
    if outline is not None:
        cells = {cell.name: cell for cell in layout.each_cell()
                 if not cell.shapes(outline).is_empty()}
    order = list(library.macros) + sorted(set(cells) - set(library.macros))
    library.macros = {
        name: _fill_macro(library.macros.get(name, LefMacro(name)), layout, cells[name],
                          f"{path}: MACRO {name}")
        for name in order if name in cells
    }
    return library


# ------------------------------------------------------------------------------
# Statements that KLayout skips
# ------------------------------------------------------------------------------

# KLayout's LEF reader passes over SITE blocks, the SITE and SYMMETRY of a
# MACRO, and the DIRECTION, USE and SHAPE of a PIN. These statements alone are
# taken from the text, which holds one statement a line, as the writer above
# and the kit write it.

PIN_STATEMENTS = {"DIRECTION": "direction", "USE": "use", "SHAPE": "shape"}


def _site_size(words, where):
    if len(words) == 5 and words[2] == "BY" and words[4] == ";":
        try:
            return float(words[1]), float(words[3])
        except ValueError:
            pass
    raise PasizeError(f"{where}: cannot read '{' '.join(words)}'")


def _skipped_statements(path, text):
    """A library of sites, and of macros with no shapes, read from the text."""
    library = LefLibrary()
    site = macro = pin = None
    last = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        last = words
        keyword = words[0]
        arguments = [word for word in words[1:] if word != ";"]

        if pin is not None:
            if words == ["END", pin]:
                pin = None
            elif keyword in PIN_STATEMENTS:
                setattr(macro.pins[pin], PIN_STATEMENTS[keyword], " ".join(arguments))
        elif macro is not None:
            if words == ["END", macro.name]:
                macro = None
            elif keyword == "PIN" and len(words) == 2:
                pin = words[1]
                macro.pins[pin] = LefPin()
            elif keyword == "SITE":
                macro.site = " ".join(arguments)
            elif keyword == "SYMMETRY":
                macro.symmetry = tuple(arguments)
        elif site is not None:
            if words == ["END", site]:
                site = None
            elif keyword == "SIZE":
                library.sites[site] = _site_size(words, f"{path}: line {number}")
        elif keyword == "SITE" and len(words) == 2:
            site = words[1]
            library.sites[site] = ()
        elif keyword == "MACRO" and len(words) == 2:
            macro = library.macros[words[1]] = LefMacro(words[1])

    # KLayout stops quietly at the end of a file cut between two blocks
    if last != ["END", "LIBRARY"]:
        raise PasizeError(f"{path}: file ends before END LIBRARY")
    return library


# ------------------------------------------------------------------------------
# Sites, pins and obstructions
# ------------------------------------------------------------------------------

def sites_of(lef_path):
    """{site: (width, height)} of a LEF that must define a site."""
    sites = read_lef(lef_path).sites
    if not sites:
        raise PasizeError(f"{lef_path}: holds no SITE")
    for name, size in sites.items():
        if not size:
            raise PasizeError(f"{lef_path}: SITE {name} has no SIZE")
    return sites


def macro_of(lef_path, cell=None):
    """One macro of a LEF, which may be left unnamed when it is the only one."""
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
    """{pin: {layer: [rects]}} of a LEF macro, every port of a pin together."""
    pins = {}
    for name, pin in macro_of(lef_path, cell).pins.items():
        layers = pins.setdefault(name, {})
        for port in pin.ports:
            for layer, rects in port.items():
                layers.setdefault(layer, []).extend(rects)
    return pins


def obs_of(lef_path, cell=None):
    """{layer: [rects]} of the OBS block of a LEF macro."""
    return macro_of(lef_path, cell).obs
