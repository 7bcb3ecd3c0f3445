# ==============================================================================
# test_lef.py    LEF abstracts checked against a small drawn cell
# ==============================================================================

import re

import gdstk
import klayout.db as kdb
import pytest

from pasize import PasizeError
from pasize.compare import KIT_LEF
from pasize.config import kit_root
from pasize.layers import LAYERS
from pasize.lef import (cell_lef_text, macro_of, obs_of, pins_of, read_lef, site_lef_text,
                        sites_of)
from pasize.template import load_template

CELL = "pa15t__fake"


def box(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


# ------------------------------------------------------------------------------
# Fake cell, 1.38 x 5.10
# ------------------------------------------------------------------------------

DRAWING = {"li1": LAYERS["li1"], "met1": LAYERS["met1"], "nwell": LAYERS["nwell"],
           "pwell": LAYERS["pwell.pin"]}
PIN     = {"li1": LAYERS["li1.pin"], "met1": LAYERS["met1.pin"], "nwell": LAYERS["nwell.pin"]}
LABEL   = {"li1": LAYERS["li1.label"], "met1": LAYERS["met1.label"],
           "nwell": LAYERS["nwell.label"], "pwell": LAYERS["pwell.label"]}

DIRECTIONS = {
    "A":    "INPUT",
    "Y":    "OUTPUT",
    "VGND": "INOUT",
    "VPWR": "INOUT",
    "VPB":  "INOUT",
    "VNB":  "INOUT",
}

# Drawn shapes of each net by LEF layer, the labelled shape first
NETS = {
    "VGND": {"met1":  [box(0.00, -0.24, 1.38, 0.24)]},
    "VPWR": {"met1":  [box(0.00, 4.86, 1.38, 5.34)]},
    "VPB":  {"nwell": [box(-0.19, 2.38, 1.57, 5.29)]},
    "VNB":  {"pwell": [box(0.10, 0.10, 1.20, 1.00)]},
    "A":    {"li1":   [box(0.14, 1.00, 0.45, 1.60)]},
    "Y":    {"li1":   [[(0.85, 0.30), (1.25, 0.30), (1.25, 2.20),
                        (0.95, 2.20), (0.95, 0.70), (0.85, 0.70)],
                       box(0.95, 3.30, 1.25, 4.50)],
             "met1":  [box(0.95, 1.90, 1.25, 3.60)]},
}

# Label layer and position of each net
LABELS = {
    "VGND": (LABEL["met1"],  (0.69, 0.00)),
    "VPWR": (LABEL["met1"],  (0.69, 5.10)),
    "VPB":  (LABEL["nwell"], (0.69, 4.00)),
    "VNB":  (LABEL["pwell"], (0.60, 0.50)),
    "A":    (LABEL["li1"],   (0.30, 1.30)),
    "Y":    (LABEL["li1"],   (1.10, 1.00)),
}

# mcon joining the lower li1 of Y to its met1 strap and the strap to the upper li1
VIAS = [box(1.00, 1.95, 1.17, 2.12), box(1.00, 3.35, 1.17, 3.52)]

UNLABELLED = {"li1": [box(0.14, 2.50, 0.45, 4.00)], "met1": [box(0.14, 4.20, 0.45, 4.60)]}


def build_gds(path, boundary=True, dropped=(), extra=(), precision=1e-9):
    """Write the fake cell, less the dropped labels, plus extra (name, layer, xy) labels."""
    library = gdstk.Library(unit=1e-6, precision=precision)
    cell = library.new_cell(CELL)
    if boundary:
        layer, datatype = LAYERS["prBoundary"]
        cell.add(gdstk.rectangle((0, 0), (1.38, 5.10), layer=layer, datatype=datatype))

    # Nets, with a pin shape over each labelled shape
    for name, layers in NETS.items():
        for layer, shapes in layers.items():
            for points in shapes:
                cell.add(gdstk.Polygon(points, *DRAWING[layer]))
            if layer in PIN:
                cell.add(gdstk.Polygon(shapes[0], *PIN[layer]))
    for points in VIAS:
        cell.add(gdstk.Polygon(points, *LAYERS["mcon"]))
    for layer, shapes in UNLABELLED.items():
        for points in shapes:
            cell.add(gdstk.Polygon(points, *DRAWING[layer]))

    # Labels
    labels = [(name, layer, xy) for name, (layer, xy) in LABELS.items() if name not in dropped]
    for name, layer, xy in labels + list(extra):
        cell.add(gdstk.Label(name, xy, layer=layer[0], texttype=layer[1]))
    library.write_gds(path)
    return path


def write_cell_lef(gds, cell, directions, template, path):
    """The cell's LEF written to path, as a draw writes it."""
    path.write_text(cell_lef_text(gds, cell, directions, template))


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture
def written(tmp_path, template):
    gds = build_gds(tmp_path / "fake.gds")
    lef = tmp_path / "fake.lef"
    write_cell_lef(gds, CELL, DIRECTIONS, template, lef)
    return lef


# ------------------------------------------------------------------------------
# Area comparison in nm
# ------------------------------------------------------------------------------

def nm(value):
    return round(value * 1000)


def drawn_region(shapes):
    return kdb.Region([kdb.Polygon([kdb.Point(nm(x), nm(y)) for x, y in points])
                       for points in shapes])


def rect_region(rects):
    return kdb.Region([kdb.Box(*(nm(value) for value in rect)) for rect in rects])


def same_area(first, second):
    return (first ^ second).is_empty()


# ------------------------------------------------------------------------------
# Pins and obstructions
# ------------------------------------------------------------------------------

def labelled_layer(name):
    """The LEF layer of a net's label, whose first shape is the pin."""
    return next(layer for layer, label in LABEL.items() if label == LABELS[name][0])


def test_pins_equal_labelled_shapes(written):
    pins = pins_of(written)
    assert sorted(pins) == sorted(NETS)
    for name, layers in NETS.items():
        layer = labelled_layer(name)
        assert sorted(pins[name]) == [layer], name
        assert same_area(rect_region(pins[name][layer]), drawn_region(layers[layer][:1])), name


def test_metal_joined_through_mcon_is_obs(written):
    # Y's upper li1 and its met1 strap join the pin only through mcon
    macro = read_lef(written).macros[CELL]
    ports = macro.pins["Y"].ports
    assert len(ports) == 1 and sorted(ports[0]) == ["li1"]
    obs = obs_of(written)
    assert same_area(rect_region(obs["li1"]),
                     drawn_region(UNLABELLED["li1"] + NETS["Y"]["li1"][1:]))
    assert same_area(rect_region(obs["met1"]),
                     drawn_region(UNLABELLED["met1"] + NETS["Y"]["met1"]))
    assert same_area(rect_region(obs["mcon"]), drawn_region(VIAS))


def test_no_metal_in_both_pin_and_obs(written):
    obs = obs_of(written)
    for name, layers in pins_of(written).items():
        for layer, rects in layers.items():
            assert (rect_region(rects) & rect_region(obs.get(layer, []))).is_empty(), (name, layer)


def test_pin_attributes(written):
    pins = read_lef(written).macros[CELL].pins
    expected = {
        "A":    ("INPUT",  "SIGNAL", ""),
        "Y":    ("OUTPUT", "SIGNAL", ""),
        "VGND": ("INOUT",  "GROUND", "ABUTMENT"),
        "VPWR": ("INOUT",  "POWER",  "ABUTMENT"),
        "VNB":  ("INOUT",  "GROUND", ""),
        "VPB":  ("INOUT",  "POWER",  ""),
    }
    for name, (direction, use, shape) in expected.items():
        assert (pins[name].direction, pins[name].use, pins[name].shape) == (direction, use, shape)


def test_size_from_boundary(written):
    macro = read_lef(written).macros[CELL]
    assert macro.size == (1.38, 5.10)
    assert macro.site == "pa15t"
    assert macro.symmetry == ("X", "Y")
    text = written.read_text()
    assert "  SIZE 1.380 BY 5.100 ;\n" in text
    assert "  ORIGIN 0.000 0.000 ;\n" in text
    assert text.endswith("END LIBRARY\n")


def test_output_is_deterministic(tmp_path, template, written):
    again = tmp_path / "again.lef"
    write_cell_lef(build_gds(tmp_path / "again.gds"), CELL, DIRECTIONS, template, again)
    assert again.read_text() == written.read_text()


def test_finer_database_unit(tmp_path, template, written):
    gds = build_gds(tmp_path / "fine.gds", precision=1e-10)
    layout = kdb.Layout()
    layout.read(str(gds))
    assert layout.dbu == pytest.approx(1e-4)
    fine = tmp_path / "fine.lef"
    write_cell_lef(gds, CELL, DIRECTIONS, template, fine)
    assert fine.read_text() == written.read_text()


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_boundary_fails(tmp_path, template):
    gds = build_gds(tmp_path / "open.gds", boundary=False)
    with pytest.raises(PasizeError, match="prBoundary"):
        write_cell_lef(gds, CELL, DIRECTIONS, template, tmp_path / "open.lef")
    assert not (tmp_path / "open.lef").exists()


def test_label_on_empty_space_fails(tmp_path, template):
    gds = build_gds(tmp_path / "stray.gds", extra=[("B", LABEL["li1"], (0.69, 2.00))])
    with pytest.raises(PasizeError, match=r"cell 'pa15t__fake': label 'B' .* touches no li1"):
        write_cell_lef(gds, CELL, {**DIRECTIONS, "B": "INPUT"}, template, tmp_path / "x.lef")


def test_port_without_label_fails(tmp_path, template):
    gds = build_gds(tmp_path / "bare.gds", dropped={"A"})
    with pytest.raises(PasizeError, match="no label for port"):
        write_cell_lef(gds, CELL, DIRECTIONS, template, tmp_path / "x.lef")


def test_label_not_a_port_fails(tmp_path, template):
    gds = build_gds(tmp_path / "extra.gds", extra=[("C", LABEL["li1"], (0.30, 1.10))])
    with pytest.raises(PasizeError, match="label 'C' .* is not a port"):
        write_cell_lef(gds, CELL, DIRECTIONS, template, tmp_path / "x.lef")


def test_text_label_of_an_inner_node_is_no_port(tmp_path, template):
    # X0 sits on the unlabelled li1, where no pin shape lies
    gds = build_gds(tmp_path / "inner.gds", extra=[("X0", LABEL["li1"], (0.30, 3.00))])
    lef = tmp_path / "inner.lef"
    write_cell_lef(gds, CELL, DIRECTIONS, template, lef)
    assert "X0" not in pins_of(lef)
    assert same_area(rect_region(obs_of(lef)["li1"]),
                     drawn_region(UNLABELLED["li1"] + NETS["Y"]["li1"][1:]))


def test_two_names_on_one_net_fail(tmp_path, template):
    gds = build_gds(tmp_path / "short.gds", extra=[("Z", LABEL["met1"], (1.10, 2.80))])
    with pytest.raises(PasizeError, match="labels 'Y' and 'Z'|labels 'Z' and 'Y'"):
        write_cell_lef(gds, CELL, {**DIRECTIONS, "Z": "OUTPUT"}, template, tmp_path / "x.lef")


def test_missing_cell_fails(tmp_path, template):
    gds = build_gds(tmp_path / "fake.gds")
    with pytest.raises(PasizeError, match="no cell named 'pa15t__other'"):
        write_cell_lef(gds, "pa15t__other", DIRECTIONS, template, tmp_path / "x.lef")


def test_truncated_lef_fails(tmp_path, written):
    text = written.read_text()
    lines = text.splitlines(keepends=True)
    cut = tmp_path / "cut.lef"
    messages = set()
    for count in range(len(lines)):
        cut.write_text("".join(lines[:count]))
        with pytest.raises(PasizeError, match=re.escape(str(cut))) as error:
            pins_of(cut)
        messages.add(str(error.value).split(" (")[0])

    # KLayout fails on a cut inside a block, the END LIBRARY check on the rest
    assert messages == {f"{cut}: not a readable LEF file", f"{cut}: file ends before END LIBRARY"}
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(PasizeError, match=f"{re.escape(str(cut))}: not a readable LEF file"):
        pins_of(cut)


def test_garbled_lef_fails(tmp_path, written):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(re.sub(r"RECT \S+", "RECT corner", written.read_text(), count=1))
    with pytest.raises(PasizeError, match=f"{re.escape(str(garbled))}: not a readable LEF"):
        read_lef(garbled)


def test_missing_lef_fails(tmp_path):
    missing = tmp_path / "missing.lef"
    with pytest.raises(PasizeError, match=f"{re.escape(str(missing))}: file not found"):
        read_lef(missing)


def test_missing_macro_fails(written):
    with pytest.raises(PasizeError, match=f"{re.escape(str(written))}: no MACRO pa15t__other"):
        pins_of(written, "pa15t__other")


# ------------------------------------------------------------------------------
# Site
# ------------------------------------------------------------------------------

def test_site_lef(tmp_path, template):
    path = tmp_path / "pa15t_site.lef"
    path.write_text(site_lef_text(template))
    text = path.read_text()
    assert text.splitlines()[1] == "VERSION 5.7 ;"
    assert text.startswith("# site pa15t, written by pasize")
    site = "SITE pa15t\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 5.100 ;\nEND pa15t\n"
    assert site in text
    assert "  DATABASE MICRONS 1000 ;\n" in text
    assert read_lef(path).sites == {"pa15t": (0.46, 5.10)}
    assert sites_of(path) == {"pa15t": (0.46, 5.10)}


def test_lef_without_site_fails(written):
    with pytest.raises(PasizeError, match=f"{re.escape(str(written))}: holds no SITE"):
        sites_of(written)


def test_second_label_of_a_net_is_a_second_port(tmp_path, template):
    gds = build_gds(tmp_path / "two.gds", extra=[("Y", LABEL["li1"], (1.10, 4.00))])
    lef = tmp_path / "two.lef"
    write_cell_lef(gds, CELL, DIRECTIONS, template, lef)
    ports = read_lef(lef).macros[CELL].pins["Y"].ports
    assert len(ports) == 2
    assert same_area(rect_region(obs_of(lef)["li1"]), drawn_region(UNLABELLED["li1"]))


# ------------------------------------------------------------------------------
# Kit LEF
# ------------------------------------------------------------------------------

def test_kit_macro_size(template):
    macro = macro_of(kit_root(template.kit) / KIT_LEF, "sky130_fd_sc_hd__inv_2")
    assert macro.size == (1.38, 2.72)
    assert (macro.site, macro.symmetry) == ("unithd", ("X", "Y", "R90"))
