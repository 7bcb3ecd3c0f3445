# ==============================================================================
# test_pins.py    signal pins on met1 track crossings
# ==============================================================================

import gdstk
import klayout.db as kdb
import pytest

import run_cases
from pasize.draw import default_sizes, draw
from pasize.layers import LAYERS
from pasize.template import load_template
from pasize.topology import topology, topology_file

# Crossings in nanometres
X_OFFSET   = 230
X_PITCH    = 460
Y_OFFSET   = 170
Y_PITCH    = 340
PIN_TRACKS = range(1, 14)
MCON       = 170


# ------------------------------------------------------------------------------
# Check of one GDS
# ------------------------------------------------------------------------------

def shapes_on(layout, cell, name):
    layer, datatype = LAYERS[name]
    return cell.begin_shapes_rec(layout.layer(layer, datatype))


def check_pins(gds, ports, inner=()):
    """Every li1 label of the top cell sits on a pin crossing over li1 and
    names a signal port, and every port has one. Labels of the inner nets
    (storage nodes and write lines, which carry no pin) are left out."""
    layout = kdb.Layout()
    layout.read(str(gds))
    assert round(layout.dbu * 1000, 9) == 1, f"{gds}: database unit is {layout.dbu} um"
    cell = layout.top_cell()
    name = cell.name

    boundary = kdb.Region(shapes_on(layout, cell, "prBoundary")).bbox()
    assert not boundary.empty(), f"{name}: no prBoundary"
    li1 = kdb.Region(shapes_on(layout, cell, "li1")).merged()
    labels = [label for label in kdb.Texts(shapes_on(layout, cell, "li1.label")).each()
              if label.string not in inner]

    half = MCON // 2
    for label in labels:
        pin, x, y = label.string, label.x, label.y
        where = f"{name}: pin {pin} at ({x / 1000:.3f}, {y / 1000:.3f}) um"
        assert pin in ports, f"{where} names no signal port of {', '.join(ports)}"

        column, x_rest = divmod(x - X_OFFSET, X_PITCH)
        track, y_rest = divmod(y - Y_OFFSET, Y_PITCH)
        assert x_rest == 0 and y_rest == 0, f"{where} is off the track crossings"
        assert track in PIN_TRACKS, f"{where} is on met1 track {track}, not 1 to 13"
        square = kdb.Box(x - half, y - half, x + half, y + half)
        assert column >= 0 and boundary.contains(square.p1) and boundary.contains(square.p2), \
            f"{where} is outside the cell boundary {boundary}"

        # The li1 piece under the label stands for the pin's net
        point = kdb.Point(x, y)
        net = kdb.Region([polygon for polygon in li1.each() if polygon.inside(point)])
        assert not net.is_empty(), f"{where} has no li1 under it"
        uncovered = kdb.Region(square) - net
        assert uncovered.is_empty(), f"{where} leaves {uncovered} of its square off li1"

    missing = sorted(set(ports) - {label.string for label in labels})
    assert not missing, f"{name}: no li1 label for {', '.join(missing)}"


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def pin_cases():
    """(build, cell, topology file, sizes file, ports) of every distinct
    cell and sizes pair with signal pins, listed misses left out."""
    template = load_template()
    table, library = run_cases.load_tables()
    misses = run_cases.listed_misses()
    found = {}
    for build in table["build"]:
        for cell, topology_path, sizes in run_cases.cells_of(build, table, library):
            if f"pasize:case:{build}:{cell}" in misses:
                continue
            sizes = sizes or default_sizes(cell, template)
            drawn = topology_file(topology_path) if topology_path else topology(cell, template)
            if drawn.signals:
                inner = tuple(drawn.storage) + tuple(drawn.write_lines)
                found.setdefault((cell, sizes),
                                 (build, cell, topology_path, sizes, drawn.signals, inner))
    return list(found.values())


CASES = pin_cases()


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    """Draws each case on first use and keeps its GDS for the module."""
    done = {}

    def gds_of(build, cell, topology_path, sizes):
        if (build, cell) not in done:
            out = tmp_path_factory.mktemp(f"{build}_{cell}")
            done[build, cell], _ = draw(cell, sizes, out, topology_path=topology_path)
        return done[build, cell]

    return gds_of


@pytest.mark.parametrize("build, cell, topology_path, sizes, ports, inner", CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in CASES])
def test_drawn_pins(drawings, build, cell, topology_path, sizes, ports, inner):
    check_pins(drawings(build, cell, topology_path, sizes), ports, inner)


# ------------------------------------------------------------------------------
# Written files that must fail
# ------------------------------------------------------------------------------

def pin_layout(path, label, at, li1):
    """A three-site cell with one li1 rectangle and one li1 label."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pins")
    for name, corners in (("prBoundary", ((0, 0), (1.38, 5.1))), ("li1", li1)):
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))
    layer, texttype = LAYERS["li1.label"]
    cell.add(gdstk.Label(label, at, layer=layer, texttype=texttype))
    library.write_gds(str(path))
    return path


COVER = ((0.5, 1.0), (0.9, 1.4))


def test_pin_on_a_crossing_passes(tmp_path):
    check_pins(pin_layout(tmp_path / "pins.gds", "A", (0.69, 1.19), COVER), ["A"])


@pytest.mark.parametrize("label, at, li1, message", [
    ("A", (0.70, 1.19), COVER,                      "off the track crossings"),
    ("A", (0.69, 1.20), COVER,                      "off the track crossings"),
    ("A", (0.69, 0.17), ((0.5, 0.0), (0.9, 0.4)),   "met1 track 0"),
    ("A", (0.69, 4.93), ((0.5, 4.7), (0.9, 5.1)),   "met1 track 14"),
    ("A", (1.61, 1.19), ((1.4, 1.0), (1.8, 1.4)),   "outside the cell boundary"),
    ("A", (0.69, 1.19), ((0.5, 1.0), (0.75, 1.4)),  "off li1"),
    ("A", (0.69, 1.19), ((0.5, 1.5), (0.9, 1.9)),   "no li1 under it"),
    ("Z", (0.69, 1.19), COVER,                      "names no signal port"),
], ids=["x", "y", "track_0", "track_14", "outside", "uncovered", "bare", "unknown"])
def test_bad_pin_fails(tmp_path, label, at, li1, message):
    gds = pin_layout(tmp_path / "pins.gds", label, at, li1)
    with pytest.raises(AssertionError, match=message):
        check_pins(gds, ["A"])


def test_port_without_label_fails(tmp_path):
    gds = pin_layout(tmp_path / "pins.gds", "A", (0.69, 1.19), COVER)
    with pytest.raises(AssertionError, match="no li1 label for B"):
        check_pins(gds, ["A", "B"])
