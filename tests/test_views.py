# ==============================================================================
# test_views.py    library Liberty, LEF and Verilog writers
# ==============================================================================

import argparse
import json
import re
import shutil
import subprocess

import pytest

from pasize import ROOT, PasizeError
from pasize.lef import read_lef
from pasize.char import load_settings
from pasize.liberty import (Grid, liberty_text, middle_entry, worst_capacitance, worst_leakage,
                            worst_transition)
from pasize.verilog import verilog_text
from pasize.views import add_parser, load_corners, write_views

CASES   = ROOT / "tests" / "cases" / "char"
CELLS   = ["pa15t__inv_2", "pa15t__tap_1"]
CORNERS = load_corners(ROOT / "signoff" / "pa15t.limits.toml")
LIBS    = ["pa15t__tt_025C_1v80.lib", "pa15t__ss_100C_1v60.lib"]


def case(corner, cell):
    return json.loads((CASES / corner / f"{cell}.json").read_text())


@pytest.fixture
def build(tmp_path):
    """A build folder holding the case tables and the committed cell LEFs."""
    folder = tmp_path / "build"
    shutil.copytree(CASES, folder / "char")
    (folder / "lef").mkdir()
    for cell in CELLS:
        shutil.copy(ROOT / "lef" / f"{cell}.lef", folder / "lef")
    return folder


@pytest.fixture
def written(build):
    write_views(build, CELLS, CORNERS)
    return build


def tool(*command):
    """Output of an installed tool, which must be there."""
    assert shutil.which(command[0]), f"{command[0]} is not installed"
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.5, 3.0), (3.0, 0.5)])
def test_cell_leakage_is_largest_state(values):
    states = [{"when": "!A", "value": values[0]}, {"when": "A", "value": values[1]}]
    assert worst_leakage(states) == 3.0


def test_middle_entry_of_one_and_two_dimensions():
    assert middle_entry([[1, 2, 3], [4, 5, 6], [7, 8, 9]]) == 5
    assert middle_entry([1.5]) == 1.5
    assert middle_entry([1, 2, 3]) == 2


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0030), (0.0030, 0.0021)])
def test_pin_capacitance_is_larger_edge(rise, fall):
    assert worst_capacitance({"rise_capacitance": rise, "fall_capacitance": fall}) == 0.0030


@pytest.mark.parametrize("rise, fall", [(0.9, 1.2), (1.2, 0.9)])
def test_output_max_transition_is_largest_entry(rise, fall):
    arc = {"pin": "Y", "rise_transition": [[0.1, rise]], "fall_transition": [[0.2, fall]]}
    other = {"pin": "Z", "rise_transition": [[5.0]], "fall_transition": [[5.0]]}
    assert worst_transition([arc, other], "Y") == 1.2
    assert worst_transition([arc], "Z") is None


# ------------------------------------------------------------------------------
# Written views
# ------------------------------------------------------------------------------

def test_every_view_is_written_with_its_generator_named(written):
    first = {"lib": "/*", "verilog": "//", "lef": "#"}
    paths = [written / "lib" / name for name in LIBS]
    paths += [written / "verilog" / f"{cell}.v" for cell in CELLS]
    paths += [written / "lef" / "pa15t.lef"]
    for path in paths:
        line = path.read_text().splitlines()[0]
        assert line.startswith(first[path.parent.name]), path
        assert "written by pasize views" in line, path


def test_area_is_the_lef_size(written):
    text = (written / "lib" / LIBS[0]).read_text()
    assert re.findall(r"area\s*:\s*([\d.]+);", text) == ["7.0380000000", "11.7300000000"]


def test_library_lef_holds_each_cell_macro(written):
    library = read_lef(written / "lef" / "pa15t.lef")
    assert library.sites["pa15t"] == (0.46, 5.10)
    assert list(library.macros) == CELLS
    for cell in CELLS:
        own = read_lef(written / "lef" / f"{cell}.lef").macros[cell]
        assert library.macros[cell] == own


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

def six_rows(cell):
    cell["arcs"][0]["cell_rise"].pop()


def short_row(cell):
    cell["arcs"][0]["fall_transition"][2].pop()


def null_point(cell):
    cell["arcs"][0]["rise_power"][4][5] = None


def short_index(cell):
    cell["load_index"].pop()


def unknown_timing_type(cell):
    cell["arcs"][0]["timing_type"] = "rising_edge"


def unknown_key(cell):
    cell["arcs"][0]["when"] = "B"


def function_syntax(cell):
    cell["pins"]["Y"]["function"] = "A'"


def load_past_index(cell):
    cell["pins"]["Y"]["max_capacitance"] = 0.34


def slew_past_index(cell):
    cell["pins"]["A"]["max_transition"] = 1.51


def other_corner(cell):
    cell["corner"]["vdd"] = 1.6


def zero_transition(cell):
    cell["arcs"][0]["rise_transition"][0][0] = 0


def zero_capacitance(cell):
    cell["pins"]["A"]["fall_capacitance"] = 0


def negative_leakage(cell):
    cell["leakage"][0]["value"] = -0.0001


def flat_index(cell):
    cell["slew_index"][3] = cell["slew_index"][2]


def state_of_unknown_pin(cell):
    cell["leakage"][1]["when"] = "B"


def empty_state(cell):
    cell["leakage"][0]["when"] = ""


BAD = [
    (six_rows,             "arcs[0].cell_rise' has 6 rows, not 7"),
    (short_row,            "arcs[0].fall_transition[2]' has 6 values, not 7"),
    (null_point,           "arcs[0].rise_power[4][5]' must be a number, not None"),
    (short_index,          "load_index' has 6 values, not 7"),
    (unknown_timing_type,  "arcs[0].timing_type' = 'rising_edge' is not one of"),
    (unknown_key,          "unknown key(s) arcs[0].when"),
    (function_syntax,      "pins.Y.function' = \"A'\" holds '''"),
    (load_past_index,      "pins.Y.max_capacitance' = 0.34 is not the last load index 0.33"),
    (slew_past_index,      "pins.A.max_transition' = 1.51 is past the last slew index 1.5"),
    (other_corner,         "corner.vdd' = 1.6 is not the tt corner's 1.8"),
    (zero_transition,      "arcs[0].rise_transition[0][0]' = 0 must be above 0"),
    (zero_capacitance,     "pins.A.fall_capacitance' = 0 must be above 0"),
    (negative_leakage,     "leakage[0].value' = -0.0001 is under the limit 0"),
    (flat_index,           "slew_index[3]' = 0.05313 does not rise above"),
    (state_of_unknown_pin, "leakage[1].when' = 'B': names 'B', which is not an input pin"),
    (empty_state,          "leakage[0].when' is empty"),
]


@pytest.mark.parametrize("damage, message", BAD, ids=[damage.__name__ for damage, _ in BAD])
def test_bad_table_stops_with_file_and_key(build, damage, message):
    path = build / "char" / "tt" / "pa15t__inv_2.json"
    cell = json.loads(path.read_text())
    damage(cell)
    path.write_text(json.dumps(cell))
    with pytest.raises(PasizeError) as error:
        write_views(build, CELLS, CORNERS)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)
    assert not (build / "lib").exists() and not (build / "verilog").exists()


def test_missing_table_names_file(build):
    path = build / "char" / "ss" / "pa15t__tap_1.json"
    path.unlink()
    with pytest.raises(PasizeError, match=re.escape(f"{path}: file not found")):
        write_views(build, CELLS, CORNERS)
    assert not (build / "lib").exists()


def test_garbled_table_names_file(build):
    path = build / "char" / "tt" / "pa15t__inv_2.json"
    path.write_text(path.read_text()[:900])
    with pytest.raises(PasizeError, match=re.escape(f"{path}: not valid JSON")):
        write_views(build, CELLS, CORNERS)
    assert not (build / "lib").exists()


def test_missing_lef_names_file(build):
    path = build / "lef" / "pa15t__tap_1.lef"
    path.unlink()
    with pytest.raises(PasizeError, match=re.escape(f"{path}: file not found")):
        write_views(build, CELLS, CORNERS)
    assert not (build / "lef" / "pa15t.lef").exists()


def test_corner_with_two_libraries_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
                    'lib = ["a.lib", "b.lib"]\n')
    with pytest.raises(PasizeError, match=re.escape(f"{path}: key 'corner[0].lib' must hold one")):
        load_corners(path)


def test_liberty_needs_area():
    cell = case("tt", "pa15t__inv_2")
    with pytest.raises(PasizeError, match="cell pa15t__inv_2: missing key 'area'"):
        liberty_text("pa15t__tt_025C_1v80", CORNERS[0], [cell], load_settings().grid())


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", LIBS)
def test_opensta_reads_library_with_no_warning(written, name):
    path = written / "lib" / name
    script = written / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"report_lib_cell {path.stem}/pa15t__inv_2\n")
    status, output = tool("sta", "-no_init", "-no_splash", "-exit", str(script))
    assert status == 0, output
    assert not re.search(r"(?i)warning|error", output), output
    assert "A -> Y" in output


@pytest.mark.parametrize("name", LIBS)
def test_yosys_reads_library_with_no_warning(written, name):
    path = written / "lib" / name
    status, output = tool("yosys", "-p", f"read_liberty -lib {path}")
    assert status == 0, output
    assert not re.search(r"(?i)warning|error", output), output
    assert f"Imported {len(CELLS)} cell types" in output


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles_model(written, cell, defines):
    path = written / "verilog" / f"{cell}.v"
    status, output = tool("iverilog", "-g2012", "-gspecify", *defines,
                          "-o", str(written / "model.vvp"), str(path))
    assert status == 0 and not output, output


def test_specify_delays_are_named_table_entries(written):
    cell = case("tt", "pa15t__inv_2")
    text = (written / "verilog" / "pa15t__inv_2.v").read_text()
    slew, load = map(float, re.search(r"input_net_transition ([\d.]+) ns and "
                                      r"total_output_net_capacitance ([\d.]+) pF", text).groups())
    row = cell["slew_index"].index(slew)
    column = cell["load_index"].index(load)
    rise, fall = map(float, re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    arc = cell["arcs"][0]
    assert (rise, fall) == (arc["cell_rise"][row][column], arc["cell_fall"][row][column])


def test_negative_picked_delay_is_refused():
    cell = case("tt", "pa15t__inv_2")
    cell["arcs"][0]["cell_fall"][3][3] = -0.001
    ports = [(name, "INOUT") for name in ("VGND", "VNB", "VPB", "VPWR")]
    ports += [("A", "INPUT"), ("Y", "OUTPUT")]
    with pytest.raises(PasizeError, match=re.escape("arcs[0].cell_fall[3][3]' = -0.001 is negative")):
        verilog_text(cell, ports, load_settings().grid())


def test_model_ports_must_match_lef():
    cell = case("tt", "pa15t__inv_2")
    ports = [(name, "INOUT") for name in ("VGND", "VNB", "VPB", "VPWR")] + [("A", "INPUT")]
    with pytest.raises(PasizeError, match="no pin Y"):
        verilog_text(cell, ports, load_settings().grid())


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_views_command_writes_listed_cells(build, capsys):
    main = argparse.ArgumentParser()
    add_parser(main.add_subparsers(dest="command"))
    arguments = main.parse_args(["views", "-o", str(build), "--cells", "inv_2"])
    assert arguments.run(arguments) == 0
    assert list(read_lef(build / "lef" / "pa15t.lef").macros) == ["pa15t__inv_2"]
    assert sorted(path.name for path in (build / "verilog").iterdir()) == ["pa15t__inv_2.v"]
    assert "pa15t__tt_025C_1v80.lib" in capsys.readouterr().out


def test_header_states_the_grid_thresholds():
    cell = dict(case("tt", "pa15t__inv_2"), area=7.038)
    text = liberty_text("pa15t__tt_025C_1v80", CORNERS[0], [cell], Grid(7, 50, 10, 90))
    assert "slew_lower_threshold_pct_rise : 10;" in text
    assert "slew_upper_threshold_pct_fall : 90;" in text
    assert 'lu_table_template ("delay_7x7")' in text
