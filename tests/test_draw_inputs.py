# ==============================================================================
# test_draw_inputs.py    bad input and whole view sets of pasize draw
# ==============================================================================

import os
import re
import subprocess
import sys
from functools import partial

import gdstk
import pytest

from conftest import write_sizes
from pasize import ROOT, PasizeError
from pasize.cli import main
from pasize.template import load_template

TEMPLATE_TEXT = (ROOT / "template" / "pa15t.toml").read_text()
VIEWS         = ("gds/pa15t__inv_2.gds", "cdl/pa15t__inv_2.cdl", "lef/pa15t__inv_2.lef",
                 "lef/pa15t_site.lef")


def files(out):
    """Every file under out, hidden ones included, by relative path."""
    return {str(path.relative_to(out)): path.read_bytes()
            for path in sorted(out.rglob("*")) if path.is_file()}


def drawn(out, cell="inv_2", *options):
    assert main(["draw", cell, "-o", str(out), *options]) == 0
    return files(out)


def refused(capsys, *arguments):
    """The one stderr line of a draw that must stop with status 1."""
    assert main(["draw", *arguments]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pasize: "), lines
    return lines[0]


def template_text(changes=(), added=()):
    """The template with key lines replaced (None removes one) and lines
    added at the top of a table."""
    text = TEMPLATE_TEXT
    for key, value in changes:
        pattern = re.compile(rf"^{re.escape(key)}\s*=.*\n", re.MULTILINE)
        assert pattern.search(text), key
        text = pattern.sub("" if value is None else f"{key} = {value}\n", text, count=1)
    for table, line in added:
        assert f"[{table}]\n" in text, table
        text = text.replace(f"[{table}]\n", f"[{table}]\n{line}\n", 1)
    return text


@pytest.fixture
def use_template(tmp_path, monkeypatch):
    """Makes pasize draw read an edited template."""
    def use(changes=(), added=()):
        path = tmp_path / "template" / "pa15t.toml"
        path.parent.mkdir(exist_ok=True)
        path.write_text(template_text(changes, added))
        monkeypatch.setattr("pasize.draw.load_template", partial(load_template, path))
        return path
    return use


def gds_shapes(path):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return sorted((polygon.layer, polygon.datatype, polygon.bounding_box())
                  for polygon in cell.polygons)


# ------------------------------------------------------------------------------
# Template read whole
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, added, message", [
    ([("name", None)], (), r"\[site\]: key 'name'"),
    ([("class", "5")], (), r"\[site\]: key 'class'"),
    ([("symmetry", '"Q"')], (), r"\[site\]: key 'symmetry'"),
    ([("count", "15.6")], (), r"\[tracks\]: key 'count' = 15.6 must be a whole number"),
    ([("pins", "[-1, 13]")], (),
     r"\[tracks\]: key 'pins' = \[-1, 13\] must lie within tracks 1 to 13"),
    ([("pins", '[1, "x"]')], (), r"\[tracks\]: key 'pins' must be two whole numbers"),
    ([("nsdm_bottom", '"low"')], (), r"\[wells\]: key 'nsdm_bottom' must be a finite number"),
    ([], [("tracks", 'channel_tracks = ["6", "7"]')], r"\[tracks\]: unknown key 'channel_tracks'"),
], ids=["site_name_missing", "site_class_number", "site_symmetry_unknown", "count_fraction",
        "pins_below_first_track", "pins_text", "nsdm_bottom_text", "channel_tracks_unknown"])
def test_template_is_checked_whole_when_read(tmp_path, changes, added, message):
    path = tmp_path / "pa15t.toml"
    path.write_text(template_text(changes, added))
    with pytest.raises(PasizeError, match=rf"pa15t.toml {message}"):
        load_template(path)


@pytest.mark.parametrize("cell", ["inv_2", "tap_1"])
@pytest.mark.parametrize("changes", [[("count", "9")], [("count", "9"), ("pins", "[1, 7]")]],
                         ids=["count", "count_and_pins"])
def test_nine_track_template_leaves_old_views(tmp_path, capsys, use_template, cell, changes):
    out = tmp_path / "out"
    before = drawn(out, cell)
    use_template(changes)
    line = refused(capsys, cell, "-o", str(out))
    assert files(out) == before
    assert re.search(r"pa15t.toml \[(tracks|rows)\]: key '(pins|pdiff_top)'", line), line


@pytest.mark.parametrize("changes, key", [([("name", None)], "name"), ([("class", "5")], "class")],
                         ids=["name_missing", "class_number"])
def test_bad_site_key_leaves_old_views(tmp_path, capsys, use_template, changes, key):
    out = tmp_path / "out"
    before = drawn(out)
    use_template(changes)
    line = refused(capsys, "inv_2", "-o", str(out))
    assert files(out) == before
    assert f"pa15t.toml [site]: key '{key}'" in line


# ------------------------------------------------------------------------------
# Views replaced as one set
# ------------------------------------------------------------------------------

TAP_WITH_INPUT = """\
from pasize.topology.base import Tie, Topology

TOPOLOGY = Topology(
    name="tap_1",
    function="",
    ports=[("A", "INPUT"), ("VGND", "INOUT"), ("VNB", "INOUT"), ("VPB", "INOUT"),
           ("VPWR", "INOUT")],
    ties=[Tie("VPB", "VPWR"), Tie("VNB", "VGND")],
)
"""


def test_refusal_by_the_lef_writer_leaves_old_views(tmp_path, capsys):
    out = tmp_path / "out"
    before = drawn(out, "tap_1")
    path = tmp_path / "tap_with_input.py"
    path.write_text(TAP_WITH_INPUT)
    line = refused(capsys, "tap_1", "--topology", str(path), "-o", str(out))
    assert files(out) == before
    assert "no label for port(s) A" in line


def test_lef_folder_that_is_a_file_leaves_old_views(tmp_path, capsys):
    out = tmp_path / "out"
    before = drawn(out)
    for name in ("pa15t__inv_2.lef", "pa15t_site.lef"):
        (out / "lef" / name).unlink()
    (out / "lef").rmdir()
    (out / "lef").write_text("a file\n")
    sizes = write_sizes(tmp_path / "inv_2.toml", {"n": 0.65, "p": 1.0}, 4)
    line = refused(capsys, "inv_2", "--sizes", str(sizes), "-o", str(out))
    assert f"{out / 'lef'} is a file" in line
    kept = {key: value for key, value in before.items() if not key.startswith("lef/")}
    assert files(out) == {**kept, "lef": b"a file\n"}


def test_lef_path_that_is_a_folder_leaves_old_views(tmp_path, capsys):
    before = drawn(tmp_path)
    lef = tmp_path / "lef" / "pa15t__inv_2.lef"
    lef.unlink()
    (lef / "inside").mkdir(parents=True)
    kept = {key: value for key, value in before.items() if key != "lef/pa15t__inv_2.lef"}
    line = refused(capsys, "inv_2", "-o", str(tmp_path))
    assert f"{lef}: is a folder" in line
    assert files(tmp_path) == kept


INTERRUPTING = """\
import importlib
import os
import signal
import sys

from pasize.cli import main

module, name, number = sys.argv[1], sys.argv[2], getattr(signal, sys.argv[3])
target = importlib.import_module(module)
original = getattr(target, name)


def interrupted(*arguments, **options):
    os.kill(os.getpid(), number)
    return original(*arguments, **options)


setattr(target, name, interrupted)
sys.exit(main(sys.argv[4:]))
"""


def interrupted_draw(tmp_path, module, name, signal_name, *arguments):
    """A draw in its own process that sends itself a signal when it calls module.name."""
    script = tmp_path / "interrupting.py"
    script.write_text(INTERRUPTING)
    return subprocess.run([sys.executable, str(script), module, name, signal_name, "draw",
                           *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.mark.parametrize("signal_name", ["SIGINT", "SIGTERM"])
@pytest.mark.parametrize("module, function", [("pasize.lef", "macro_text"),
                                              ("pasize.layout", "draw_plan")])
def test_signal_while_drawing_leaves_old_views(tmp_path, signal_name, module, function):
    # A signal while the LEF is written or while the cell is routed
    out = tmp_path / "out"
    before = drawn(out)
    sizes = write_sizes(tmp_path / "inv_2.toml", {"n": 0.65, "p": 1.0}, 4)
    result = interrupted_draw(tmp_path, module, function, signal_name,
                              "inv_2", "--sizes", str(sizes), "-o", str(out))
    assert result.returncode == 1, result.stderr
    assert result.stderr.splitlines() == [f"pasize: pa15t__inv_2: stopped by {signal_name}, "
                                          f"no view replaced"]
    assert files(out) == before


@pytest.mark.parametrize("signal_name", ["SIGINT", "SIGTERM"])
def test_signal_while_renaming_gives_whole_new_set(tmp_path, signal_name):
    out, fresh = tmp_path / "out", tmp_path / "fresh"
    before = drawn(out)
    sizes = write_sizes(tmp_path / "inv_2.toml", {"n": 0.65, "p": 1.0}, 4)
    wanted = drawn(fresh, "inv_2", "--sizes", str(sizes))
    result = interrupted_draw(tmp_path, "os", "replace", signal_name,
                              "inv_2", "--sizes", str(sizes), "-o", str(out))
    assert result.returncode == 1, result.stderr
    assert result.stderr.splitlines() == [f"pasize: pa15t__inv_2: stopped by {signal_name}, "
                                          f"views replaced"]
    after = files(out)
    assert sorted(after) == sorted(VIEWS)
    for view in VIEWS[1:]:
        assert after[view] == wanted[view], view
    assert after["cdl/pa15t__inv_2.cdl"] != before["cdl/pa15t__inv_2.cdl"]
    assert gds_shapes(out / VIEWS[0]) == gds_shapes(fresh / VIEWS[0])


def test_views_follow_the_umask(tmp_path):
    mask = os.umask(0o027)
    try:
        drawn(tmp_path)
    finally:
        os.umask(mask)
    for view in VIEWS:
        assert (tmp_path / view).stat().st_mode & 0o777 == 0o640, view


# ------------------------------------------------------------------------------
# Output folder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output, blocker", [("out", "out"), ("out/below", "out"),
                                             ("out", "out/gds")],
                         ids=["output_is_a_file", "output_under_a_file", "gds_is_a_file"])
def test_output_under_a_file_is_refused(tmp_path, capsys, output, blocker):
    blocker = tmp_path / blocker
    blocker.parent.mkdir(parents=True, exist_ok=True)
    blocker.write_text("a file\n")
    line = refused(capsys, "inv_2", "-o", str(tmp_path / output))
    assert f"{blocker} is a file" in line
    assert files(tmp_path) == {str(blocker.relative_to(tmp_path)): b"a file\n"}


# ------------------------------------------------------------------------------
# Sizes files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("length = 0.5", r"inv_2.toml \[n\]: unknown key 'length'"),
    ("fingers = 2.7", r"inv_2.toml \[n\]: unknown key 'fingers'"),
], ids=["length", "fingers"])
def test_unknown_sizes_key_is_refused(tmp_path, capsys, line, message):
    path = write_sizes(tmp_path / "inv_2.toml", {"n": 1.3, "p": 2.0}, 4)
    path.write_text(path.read_text().replace("[n]\n", f"[n]\n{line}\n"))
    assert re.search(message, refused(capsys, "inv_2", "--sizes", str(path), "-o", str(tmp_path)))
    assert not (tmp_path / "gds").exists()


def test_off_grid_width_is_refused(tmp_path, capsys):
    path = write_sizes(tmp_path / "inv_2.toml", {"n": 0.419, "p": 2.0}, 4)
    line = refused(capsys, "inv_2", "--sizes", str(path), "-o", str(tmp_path))
    assert "inv_2.toml: key 'n.width' = 0.419 is off the 0.005 um grid" in line
    assert not (tmp_path / "gds").exists()


def test_sizes_for_a_cell_without_devices_is_refused(tmp_path, capsys):
    path = write_sizes(tmp_path / "inv_2.toml", {"n": 1.3, "p": 2.0}, 4)
    line = refused(capsys, "tap_1", "--sizes", str(path), "-o", str(tmp_path))
    assert "inv_2.toml: cell tap_1 has no devices to size" in line
    assert not (tmp_path / "gds").exists()


def test_sizes_file_that_is_not_utf8_is_refused(tmp_path, capsys):
    path = tmp_path / "inv_2.toml"
    path.write_bytes(b"# width in \xb5m\n[n]\nwidth = 1.3\nmax_fingers = 4\n")
    line = refused(capsys, "inv_2", "--sizes", str(path), "-o", str(tmp_path / "out"))
    assert f"{path}: not UTF-8 text" in line


def test_sizes_path_that_is_a_folder_is_refused(tmp_path, capsys):
    line = refused(capsys, "inv_2", "--sizes", str(tmp_path), "-o", str(tmp_path / "out"))
    assert f"{tmp_path}: cannot be read" in line
