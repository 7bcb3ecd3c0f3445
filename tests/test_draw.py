# ==============================================================================
# test_draw.py    inputs, limits and drawn views of the generator
# ==============================================================================

import os
import shutil

import klayout.db as kdb
import pytest

from conftest import write_sizes
from pasize import ROOT, PasizeError
from pasize.cli import main
from pasize.draw import draw
from pasize.layout import Canvas, Frame, build, inside
from pasize.lef import pins_of
from pasize.rules import Rules
from pasize.sizes import load_sizes
from pasize.template import load_template
from pasize.topology import topology



def sizes_file(tmp_path, n_width=1.3, p_width=2.0, fingers=4):
    return write_sizes(tmp_path / "inv_2.toml", {"n": n_width, "p": p_width}, fingers)


def inv_widths(path, template, rules):
    cell = topology("inv_2", template)
    return cell, cell.widths(load_sizes(path, cell.groups, rules), template, rules, path)


# ------------------------------------------------------------------------------
# Rule table and sizes files
# ------------------------------------------------------------------------------

def test_missing_rule_table_names_file(tmp_path):
    with pytest.raises(PasizeError, match="nothere.toml: file not found"):
        Rules(tmp_path / "nothere.toml")


def test_garbled_rule_table_names_file(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text("grid = [0.005\n")
    with pytest.raises(PasizeError, match="sky130.toml: not valid TOML"):
        Rules(path)


def test_missing_rule_names_key(tmp_path, template):
    text = (ROOT / "rules" / "sky130.toml").read_text()
    path = tmp_path / "sky130.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith('"poly.2"')))
    rules = Rules(path)
    cell, widths = inv_widths(sizes_file(tmp_path), template, Rules())
    with pytest.raises(PasizeError, match=r"sky130.toml: missing key 'poly.2'"):
        build(cell, widths, template, rules)


def test_missing_sizes_file_names_file(tmp_path, template, rules):
    with pytest.raises(PasizeError, match="absent.toml: file not found"):
        inv_widths(tmp_path / "absent.toml", template, rules)


def test_garbled_sizes_file_names_file(tmp_path, template, rules):
    path = tmp_path / "inv_2.toml"
    path.write_text("[n]\nwidth = = 1.3\n")
    with pytest.raises(PasizeError, match="inv_2.toml: not valid TOML"):
        inv_widths(path, template, rules)


def test_sizes_without_width_names_key(tmp_path, template, rules):
    path = tmp_path / "inv_2.toml"
    path.write_text("[n]\nmax_fingers = 2\n\n[p]\nwidth = 2.0\nmax_fingers = 2\n")
    with pytest.raises(PasizeError, match=r"inv_2.toml \[n\]: missing key 'width'"):
        inv_widths(path, template, rules)


def test_template_missing_table_fails(tmp_path, rules):
    text = (ROOT / "template" / "pa15t.toml").read_text()
    path = tmp_path / "pa15t.toml"
    path.write_text(text.replace("[rails]", "[rail]"))
    with pytest.raises(PasizeError, match=r"pa15t.toml: missing table \[rails\]"):
        load_template(path, rules)


def template_with(tmp_path, nfet, pfet):
    text = (ROOT / "template" / "pa15t.toml").read_text()
    assert "nfet_finger_max = 1.655" in text and "pfet_finger_max = 1.95" in text
    path = tmp_path / "pa15t.toml"
    path.write_text(text.replace("nfet_finger_max = 1.655", f"nfet_finger_max = {nfet}")
                    .replace("pfet_finger_max = 1.95", f"pfet_finger_max = {pfet}"))
    return path


@pytest.mark.parametrize("nfet, pfet, fits", [(1.655, 2.0, True), (1.66, 2.0, False),
                                              (1.7, 1.95, True), (1.7, 1.955, False)])
def test_finger_maxima_leave_a_poly_contact_track(tmp_path, rules, nfet, pfet, fits):
    # With p at 2.0 um only track 6 (2.21 um) can hold a contact, which needs
    # n diffusion under 2.21 - 0.085 - 0.19 = 1.935 um; with n at 1.7 um only
    # track 7 (2.55 um) can, which needs p diffusion over 2.55 + 0.085 + 0.235
    path = template_with(tmp_path, nfet, pfet)
    if fits:
        load_template(path, rules)
    else:
        with pytest.raises(PasizeError, match="leave no track for a poly contact"):
            load_template(path, rules)


# ------------------------------------------------------------------------------
# Width limits and fingers
# ------------------------------------------------------------------------------

def test_width_under_minimum_fails(tmp_path, template, rules):
    with pytest.raises(PasizeError, match=r"'n.width' = 0.415 is under the limit 0.42"):
        inv_widths(sizes_file(tmp_path, n_width=0.415, p_width=1.0), template, rules)


def test_width_at_minimum_draws(tmp_path):
    path = sizes_file(tmp_path, n_width=0.42, p_width=1.0)
    draw("inv_2", path, tmp_path / "build")
    cdl = (tmp_path / "build" / "cdl" / "pa15t__inv_2.cdl").read_text()
    assert "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in cdl
    assert (tmp_path / "build" / "gds" / "pa15t__inv_2.gds").stat().st_size > 0


def test_width_past_finger_maximum_gives_two_fingers(tmp_path, template, rules):
    _, widths = inv_widths(sizes_file(tmp_path, p_width=template.pfet_finger_max), template, rules)
    assert widths["p"] == (1, template.pfet_finger_max)
    past = rules.snap(template.pfet_finger_max + rules.grid)
    _, widths = inv_widths(sizes_file(tmp_path, p_width=past), template, rules)
    assert widths["p"][0] == 2
    assert widths["p"][0] * widths["p"][1] == pytest.approx(past, abs=rules.grid)


@pytest.mark.parametrize("n_width, p_width, counts", [(1.66, 1.0, (2, 1)), (1.0, 1.955, (1, 2))])
def test_groups_take_their_own_finger_counts(tmp_path, template, rules, n_width, p_width, counts):
    _, widths = inv_widths(sizes_file(tmp_path, n_width=n_width, p_width=p_width), template, rules)
    assert (widths["n"][0], widths["p"][0]) == counts


def test_finger_limit_fails(tmp_path, template, rules):
    # p at 2.0 um needs two fingers under the 1.95 um maximum
    with pytest.raises(PasizeError, match=r"'p.max_fingers' = 1 does not fit the row, "
                                          r"which needs 2 fingers"):
        inv_widths(sizes_file(tmp_path, fingers=1), template, rules)


def gates_over(canvas, bottom, top):
    return [shape for shape in canvas.on("poly") if shape.box[1] < bottom and shape.box[3] > top]


def test_gates_follow_finger_count(tmp_path, template, rules):
    frame = Frame(template, rules)
    for width, gates in ((1.95, 1), (1.955, 2)):
        cell, widths = inv_widths(sizes_file(tmp_path, n_width=1.3, p_width=width), template, rules)
        canvas, _ = build(cell, widths, template, rules)
        assert len(gates_over(canvas, frame.pdiff_top - round(width / 2 * 1000), frame.pdiff_top)) == gates
        assert len(gates_over(canvas, frame.ndiff_bottom, frame.ndiff_bottom + 650)) == 1


@pytest.mark.parametrize("cell", ["inv_2", "tie_1"])
def test_npc_keeps_off_the_cell_edges(template, rules, cell):
    # Half of npc.2 on each side, so that neighbours keep npc.2 in any flip
    cell_topology = topology(cell, template)
    path = ROOT / "sizes" / f"{cell}.toml"
    widths = cell_topology.widths(load_sizes(path, cell_topology.groups, rules), template, rules, path)
    canvas, width = build(cell_topology, widths, template, rules)
    npc = canvas.on("npc")
    assert npc
    for shape in npc:
        assert shape.box[0] >= 135 and shape.box[2] <= width - 135


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def test_tie_pins_lie_on_crossings(template, rules):
    cell = topology("tie_1", template)
    path = ROOT / "sizes" / "tie_1.toml"
    widths = cell.widths(load_sizes(path, cell.groups, rules), template, rules, path)
    canvas, width = build(cell, widths, template, rules)
    frame = Frame(template, rules)
    pins = {text: (x, y) for layer, text, x, y in canvas.labels if layer == "li1.label"}
    assert set(pins) == {"HI", "LO"}
    for net, (x, y) in pins.items():
        assert x in frame.grid_columns(width) and y in frame.pin_rows
        square = (x - 85, y - 85, x + 85, y + 85)
        assert any(shape.net == net and inside(square, shape.box) for shape in canvas.on("li1"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path, capsys):
    assert main(["draw", "nand9_1", "-o", str(tmp_path)]) == 1
    assert "unknown cell 'nand9_1'" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    assert main(["--kit", "nokit", "draw", "inv_2", "-o", str(tmp_path)]) == 1
    assert "kit 'nokit' is not under PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["draw", "inv_2", "-o", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# LEF of a drawn cell
# ------------------------------------------------------------------------------

def net_region(layout, cell, layer, point):
    """Merged drawing shapes of one layer that hold the label point."""
    index = layout.find_layer(layer, 20)
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return region.interacting(probe)


@pytest.fixture(scope="module")
def drawn_inv(tmp_path_factory):
    out = tmp_path_factory.mktemp("drawn")
    shutil.copy(ROOT / "sizes" / "inv_2.toml", out / "inv_2.toml")
    draw("inv_2", out / "inv_2.toml", out)
    return out


def test_lef_pins_equal_gds_pins(drawn_inv):
    layout = kdb.Layout()
    layout.read(str(drawn_inv / "gds" / "pa15t__inv_2.gds"))
    cell = layout.cell("pa15t__inv_2")
    pins = pins_of(drawn_inv / "lef" / "pa15t__inv_2.lef")
    labels = layout.find_layer(67, 5)
    drawn = {}
    for shape in cell.shapes(labels).each():
        text = shape.text
        piece = net_region(layout, cell, 67, kdb.Point(text.x, text.y))
        drawn[text.string] = (drawn.get(text.string, kdb.Region()) + piece).merged()
    assert set(drawn) == {"A", "Y"}
    for name, region in drawn.items():
        lef = kdb.Region([kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
                          for x0, y0, x1, y1 in pins[name]["li1"]]).merged()
        assert (region ^ lef).is_empty(), name


def test_no_pin_on_rail_tracks(drawn_inv, template):
    pins = pins_of(drawn_inv / "lef" / "pa15t__inv_2.lef")
    rail_tracks = (template.track_y(0), template.track_y(template.track_count - 1))
    for name in ("A", "Y"):
        for x0, y0, x1, y1 in pins[name]["li1"]:
            for y in rail_tracks:
                assert not (y0 <= y <= y1), (name, y)
    layout = kdb.Layout()
    layout.read(str(drawn_inv / "gds" / "pa15t__inv_2.gds"))
    first, last = template.pin_tracks
    rows = [round(template.track_y(track) * 1000) for track in range(first, last + 1)]
    for shape in layout.cell("pa15t__inv_2").shapes(layout.find_layer(67, 5)).each():
        assert shape.text.y in rows


@pytest.mark.parametrize("cell", ["inv_2", "tie_1", "tap_1"])
def test_well_pins_hold_their_labels(tmp_path, cell):
    draw(cell, ROOT / "sizes" / f"{cell}.toml" if cell != "tap_1" else None, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"pa15t__{cell}.gds"))
    drawn = layout.cell(f"pa15t__{cell}")
    for name, pin, label in (("VPB", (64, 16), (64, 5)), ("VNB", (122, 16), (64, 59))):
        texts = [shape.text for shape in drawn.shapes(layout.find_layer(*label)).each()
                 if shape.is_text() and shape.text.string == name]
        assert len(texts) == 1, name
        point = kdb.Point(texts[0].x, texts[0].y)
        boxes = [shape.bbox() for shape in drawn.shapes(layout.find_layer(*pin)).each()]
        assert boxes and all(box.height() > 0 and box.width() > 0 for box in boxes), name
        assert any(box.contains(point) for box in boxes), name


# ------------------------------------------------------------------------------
# pasize check
# ------------------------------------------------------------------------------

def test_check_passes_signoff_through(tmp_path, monkeypatch, capfd):
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho \"fake signoff $*\"\necho 'SIGNOFF FAIL pa15t'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    assert main(["check", "inv_2"]) == 3
    out = capfd.readouterr().out
    assert "fake signoff run build/check/pa15t__inv_2.toml --only drc,abutment,lvs,pex,lef,original" in out
    assert out.rstrip().endswith("SIGNOFF FAIL pa15t")


def test_check_without_signoff_fails(tmp_path, monkeypatch, capfd):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["check", "inv_2"]) == 2
    assert "'signoff' is not installed" in capfd.readouterr().err


# ------------------------------------------------------------------------------
# Summary of a drawn cell
# ------------------------------------------------------------------------------

def test_summary_gives_sites_and_tracks(template):
    from pasize.draw import summary
    canvas = Canvas()
    canvas.tracks = {"li1": {7, 5}, "contact": {9}}
    assert summary(canvas, 1380, template) == "3 sites, tracks: contact on 9; li1 on 5, 7"
    assert summary(Canvas(), 460, template) == "1 site"


@pytest.mark.parametrize("text, message", [
    ("[n]\nwidth = nan\nmax_fingers = 4\n[p]\nwidth = 1.0\nmax_fingers = 4\n",
     "key 'width' must be a finite number, not nan"),
    ("[n]\nwidth = 1.0\nmax_fingers = inf\n[p]\nwidth = 1.0\nmax_fingers = 4\n",
     "key 'max_fingers' must be a finite number, not inf"),
    ("[n]\nwidth = 1.0\nmax_fingers = 1.5\n[p]\nwidth = 1.0\nmax_fingers = 4\n",
     r"\[n\]: key 'max_fingers' = 1.5 must be a whole number"),
])
def test_sizes_need_finite_and_whole_values(tmp_path, template, rules, text, message):
    path = tmp_path / "inv_2.toml"
    path.write_text(text)
    with pytest.raises(PasizeError, match=message):
        inv_widths(path, template, rules)


def test_filler_is_one_site_with_no_device(template, rules):
    cell = topology("fill_1", template)
    canvas, width = build(cell, {}, template, rules)
    assert width == 460
    assert not canvas.on("diff") and not canvas.on("poly") and not canvas.on("licon1")
    assert {text for _, text, _, _ in canvas.labels} == {"VGND", "VPWR", "VPB", "VNB"}


@pytest.mark.parametrize("cell, cell_class", [("tap_1", "CORE WELLTAP"), ("fill_1", "CORE SPACER"),
                                              ("inv_2", "CORE")])
def test_lef_class_of_taps_and_fillers(tmp_path, cell, cell_class):
    draw(cell, None, tmp_path)
    text = (tmp_path / "lef" / f"pa15t__{cell}.lef").read_text()
    assert f"  CLASS {cell_class} ;" in text.splitlines()
