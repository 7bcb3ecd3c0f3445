# ==============================================================================
# test_block.py    block netlist generator and flow platform
# ==============================================================================

import os
import re
import subprocess
import sys

import pytest

from pasize import ROOT, PasizeError
from pasize.template import load_template

sys.path.insert(0, str(ROOT / "block"))

import generate                                     # noqa: E402
import make_platform                                # noqa: E402

CASES     = ROOT / "tests" / "cases" / "block"
CASE_LEF  = CASES / "cells.lef"
CASE_LIB  = CASES / "cells.lib"
CONFIG    = ROOT / "signoff" / "pa15t.toml"
GRID      = 1e-6


def write_case(tmp_path, config):
    output = tmp_path / "block.v"
    netlist = generate.generate(CASES / config, output, tmp_path, [CASE_LEF], CASE_LIB)
    return netlist, output.read_text()


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def parse(text):
    """(ports by direction, [(cell, instance, {pin: net})]) of a written netlist."""
    ports = {direction: {} for direction in ("input", "output")}
    for direction, width, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+);", text, re.M):
        ports[direction][name] = int(width) + 1 if width else None
    instances = [(cell, name, dict(re.findall(r"\.(\w+)\(([^)]+)\)", pins)))
                 for cell, name, pins in re.findall(r"^\s*(pa15t__\w+)\s+(\w+)\s*\((.*)\);", text, re.M)]
    return ports, instances


def bits(ports):
    return {f"{name}[{bit}]" if width else name
            for name, width in ports.items() for bit in range(width or 1)}


def check_connected(text, cells):
    """Every input is driven once, every output has a load or is a port, every port is used."""
    ports, instances = parse(text)
    pins = {cell.name: cell for cell in cells}
    drivers, loads = {net: "port" for net in bits(ports["input"])}, {net: 1 for net in bits(ports["output"])}
    for cell, name, connected in instances:
        assert set(connected) == set(pins[cell].inputs + pins[cell].clocks + pins[cell].outputs), name
        for pin, net in connected.items():
            if pin in pins[cell].outputs:
                assert net not in drivers, f"{net} has two drivers"
                drivers[net] = name
            else:
                loads[net] = loads.get(net, 0) + 1
    floating = sorted(net for net in loads if net not in drivers)
    assert not floating, f"undriven nets {floating}"
    unloaded = sorted(net for net in drivers if net not in loads)
    assert not unloaded, f"nets with no load {unloaded}"
    return ports, instances


# ------------------------------------------------------------------------------
# Missing views
# ------------------------------------------------------------------------------

def test_cell_without_lef_macro_is_named(tmp_path):
    with pytest.raises(PasizeError, match=r"cell pa15t__buf_16 has no LEF macro in .*cells\.lef"):
        write_case(tmp_path, "no_lef.toml")
    assert not (tmp_path / "block.v").exists()


def test_cell_without_liberty_is_named(tmp_path):
    with pytest.raises(PasizeError, match=r"cell pa15t__inv_8 has no Liberty cell in .*cells\.lib"):
        write_case(tmp_path, "no_liberty.toml")


def test_command_line_names_the_cell(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "block" / "generate.py"), "--config",
                             str(CASES / "no_lef.toml"), "--lef", str(CASE_LEF), "--liberty", str(CASE_LIB),
                             "-o", str(tmp_path / "block.v")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "pa15t__buf_16 has no LEF macro" in result.stderr


def test_missing_library_file_is_named(tmp_path):
    with pytest.raises(PasizeError, match=r"nothing\.lib: file not found"):
        generate.generate(CASES / "good.toml", tmp_path / "block.v", tmp_path, [CASE_LEF],
                          tmp_path / "nothing.lib")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_configured_library_netlist():
    """The configured row cells with signal pins, from the committed views, at least 20 times each."""
    library = generate.read_config(CONFIG)
    cells = generate.block_cells(library.cells, [ROOT / "lef" / "pa15t.lef"],
                                 ROOT / "lib" / "pa15t__tt_025C_1v80.lib")
    text = generate.verilog_text(generate.connect(cells), ["test"])
    _, instances = check_connected(text, cells)
    for cell in cells:
        count = sum(1 for name, _, _ in instances if name == cell.name)
        if cell.signal:
            assert count >= 20, cell.name
        else:
            assert count == 0, f"{cell.name} has no signal pin and is placed by the flow"


def test_clock_goes_to_clock_pins(tmp_path):
    netlist, text = write_case(tmp_path, "good.toml")
    cells = generate.block_cells(generate.read_config(CASES / "good.toml").cells, [CASE_LEF], CASE_LIB)
    _, instances = check_connected(text, cells)
    clocked = [pins for cell, _, pins in instances if cell == "pa15t__dice_lat_1"]
    assert len(clocked) == generate.COPIES
    assert all(pins["GATE"] == "clk" for pins in clocked)
    others = [pins for cell, _, pins in instances if cell != "pa15t__dice_lat_1"]
    assert all("clk" not in pins.values() for pins in others)


LATCH = '''        latch ("IQ", "IQ_N") {
            enable  : "%s";
            data_in : "D";
        }
        pin ("GATE") {'''


def latch_liberty(tmp_path, enable):
    """The case Liberty with GATE marked only by the latch group's enable."""
    text = CASE_LIB.read_text()
    assert text.count("            clock : true;\n") == 1
    text = text.replace("            clock : true;\n", "")
    text = text.replace('        pin ("GATE") {', LATCH % enable, 1)
    path = tmp_path / "latch.lib"
    path.write_text(text)
    return path


def test_latch_enable_marks_the_clock_pin(tmp_path):
    liberty = latch_liberty(tmp_path, "GATE")
    cells = generate.block_cells(generate.read_config(CASES / "good.toml").cells, [CASE_LEF], liberty)
    latch = next(cell for cell in cells if cell.name == "pa15t__dice_lat_1")
    assert latch.clocks == ["GATE"] and latch.inputs == ["D"]
    netlist = generate.connect(cells)
    assert all(pins["GATE"] == generate.CLOCK_PORT for cell, _, pins in netlist.instances
               if cell == "pa15t__dice_lat_1")


def test_latch_without_an_enable_pin_fails(tmp_path):
    liberty = latch_liberty(tmp_path, "EN")
    with pytest.raises(PasizeError, match=r"latch\.lib: cell pa15t__dice_lat_1: latch group has no "
                                          r"enable pin \(found 'EN'\)"):
        generate.block_cells(generate.read_config(CASES / "good.toml").cells, [CASE_LEF], liberty)


def test_ties_drive_second_inputs(tmp_path):
    _, text = write_case(tmp_path, "good.toml")
    _, instances = parse(text)
    ties = {net for cell, _, pins in instances if cell == "pa15t__tie_1" for net in pins.values()}
    seconds = [pins["B"] for cell, _, pins in instances if cell == "pa15t__maj3_1"]
    assert all(net in ties for net in seconds)


def test_unclocked_library_starts_a_chain_at_the_clock(tmp_path):
    _, text = write_case(tmp_path, "unclocked.toml")
    cells = generate.block_cells(generate.read_config(CASES / "unclocked.toml").cells, [CASE_LEF], CASE_LIB)
    _, instances = check_connected(text, cells)
    drivers = {pins["Y"]: pins["A"] for cell, _, pins in instances if cell == "pa15t__inv_2"}
    chain, net = [], next(pins["Y"] for cell, _, pins in instances if pins.get("A") == "clk")
    while net in drivers.values():
        chain.append(net)
        net = next(out for out, into in drivers.items() if into == net)
    assert len(chain) >= 2
    assert net.startswith("dout[")


def test_netlist_is_repeatable(tmp_path):
    _, first = write_case(tmp_path, "good.toml")
    _, second = write_case(tmp_path, "good.toml")
    assert first == second
    assert first.startswith("// pa15t_block.v written by block/generate.py")


def test_fewer_than_20_copies_refused(tmp_path):
    with pytest.raises(SystemExit):
        generate.main(["--config", str(CASES / "good.toml"), "--copies", "19", "-o", str(tmp_path / "b.v")])


# ------------------------------------------------------------------------------
# Instances kept by the flow
# ------------------------------------------------------------------------------

def test_kept_instances_pass(tmp_path):
    _, text = write_case(tmp_path, "good.toml")
    final = tmp_path / "6_final.v"
    final.write_text(text.replace(", .", ",\n    ."))
    assert generate.check_kept(tmp_path / "block.v", final) == 4 * generate.COPIES


@pytest.mark.parametrize("change, word", [
    (lambda text: text.replace("  pa15t__inv_2 inv_2_03 ", "  pa15t__inv_8 inv_2_03 "), "changed"),
    (lambda text: re.sub(r"^\s*pa15t__maj3_1 maj3_1_05 .*\n", "", text, flags=re.M), "lost"),
    (lambda text: text.replace("endmodule", "  pa15t__inv_2 rebuffer_1 (.A(n0), .Y(n999));\nendmodule"),
     "added"),
])
def test_flow_changes_are_caught(tmp_path, change, word):
    _, text = write_case(tmp_path, "good.toml")
    final = tmp_path / "6_final.v"
    final.write_text(change(text))
    with pytest.raises(PasizeError, match=rf"1 {word}"):
        generate.check_kept(tmp_path / "block.v", final)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def configured_area(copies=generate.COPIES, config=CONFIG, lefs=(ROOT / "lef" / "pa15t.lef",),
                    liberty=ROOT / "lib" / "pa15t__tt_025C_1v80.lib"):
    cells = generate.block_cells(generate.read_config(config).cells, list(lefs), liberty)
    return generate.core_area(generate.connect(cells, copies), cells, load_template())


def on_grid(value, step):
    return abs(value / step - round(value / step)) < GRID


@pytest.mark.parametrize("copies", [generate.COPIES, 400])
def test_core_rows_of_whole_sites_off_the_pin_grid(copies):
    # The origin lies off the grids on purpose, so that pins are reached off grid
    template = load_template()
    site, pitch, height = template.site_width, template.pitch, template.height
    (left, bottom, right, top), die, _ = configured_area(copies)
    assert on_grid(right - left, site) and on_grid(top - bottom, height)
    assert not on_grid(left, site) and not on_grid(bottom, pitch)
    assert die[:2] == (0, 0) and die[2] > right and die[3] > top


def test_core_holds_met4_and_met5_grid():
    left, bottom, right, top = configured_area()[0]
    for _, _, pitch, _ in make_platform.STRIPES:
        assert min(right - left, top - bottom) >= 2 * pitch


def test_core_grows_to_hold_the_cells():
    # 400 copies of the test library need more than the 12 rows of the floor
    template = load_template()
    (left, bottom, right, top), _, used = configured_area(400, CASES / "good.toml", [CASE_LEF], CASE_LIB)
    rows = round((top - bottom) / template.height)
    room = generate.UTILISATION * (right - left)
    assert rows > generate.MIN_ROWS
    assert (rows - 1) * room < used <= rows * room


def test_area_file_is_written_beside_the_netlist(tmp_path):
    write_case(tmp_path, "unclocked.toml")
    text = (tmp_path / "area.mk").read_text()
    assert text.startswith("# area.mk written by block/generate.py")
    assert "export CORE_AREA = 9.43 10.27 69.23 71.47" in text


# ------------------------------------------------------------------------------
# Platform
# ------------------------------------------------------------------------------

def stand_in_kit(home, leftover=""):
    """A sky130hd platform folder under a test FLOW_HOME, holding only what make_platform copies."""
    kit = home / "platforms" / "sky130hd"
    (kit / "lef").mkdir(parents=True)
    (kit / "config.mk").write_text("export PROCESS = 130\n")
    (kit / "lef" / "sky130_fd_sc_hd.tlef").write_text("SITE unithd\nEND unithd\n")
    (kit / "setRC.tcl").write_text(f"set_wire_rc -signal -layer met1\n{leftover}")
    (kit / "fastroute.tcl").write_text("set_routing_layers -signal met1-met5\n")
    (kit / "make_tracks.tcl").write_text(
        "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34\n"
        "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34\n"
        "make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46\n")
    for name in ("rcx_patterns.rules", "fill.json", "sky130hd.lyp"):
        (kit / name).write_text("\n")
    (kit / "sky130hd.lyt").write_text("<base-path>./platforms/sky130hd/</base-path>\n"
                                      "<layer-properties_file>sky130hd.lyp</layer-properties_file>\n")
    return kit


@pytest.fixture
def build(tmp_path):
    return case_build(tmp_path, "unclocked.toml")


def case_build(tmp_path, config):
    """A build folder with a case's views, under the names the platform reads."""
    folder = tmp_path / "build"
    cells = generate.read_config(CASES / config).cells
    for sub in ("lef", "lib", "gds", "cdl"):
        (folder / sub).mkdir(parents=True)
    (folder / "lef" / "cells.lef").write_text(CASE_LEF.read_text())
    for corner in make_platform.CORNERS:
        (folder / "lib" / f"cells__{corner}.lib").write_text(CASE_LIB.read_text())
    for cell in cells:
        (folder / "gds" / f"{cell}.gds").write_bytes(b"stand-in layout")
        (folder / "cdl" / f"{cell}.cdl").write_text(f".SUBCKT {cell} VGND VNB VPB VPWR\n.ENDS {cell}\n")
    return folder


def test_platform_from_stand_in_kit(tmp_path, build, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    stand_in_kit(tmp_path)
    output = make_platform.make_platform(CASES / "unclocked.toml", tmp_path / "pa15t", "sky130hd", build)
    config = (output / "config.mk").read_text()
    assert config.startswith("# config.mk written by block/make_platform.py")
    assert "export PLACE_SITE    = pa15t" in config
    assert "export TAP_CELL_NAME = pa15t__tap_1" in config
    assert "export FILL_CELLS ?= pa15t__tap_1" in config
    assert "export TIEHI_CELL_AND_PORT = pa15t__tie_1 HI" in config
    assert "MIN_BUF_CELL_AND_PORTS" not in config and "LATCH_MAP_FILE" not in config
    assert "-width {0.480}" in (output / "pdn.tcl").read_text()
    assert (output / "cdl" / "pa15t.cdl").read_text().count(".SUBCKT") == 3
    assert make_platform.kit_leftovers(output) == []


def test_filler_cell_fills_the_rows(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    stand_in_kit(tmp_path)
    build = case_build(tmp_path, "filled.toml")
    output = make_platform.make_platform(CASES / "filled.toml", tmp_path / "pa15t", "sky130hd", build)
    config = (output / "config.mk").read_text()
    assert "export FILL_CELLS ?= pa15t__fill_1\n" in config
    assert "export DONT_USE_CELLS += pa15t__tap_1 pa15t__fill_1\n" in config


def test_platform_with_kit_cell_left_is_refused(tmp_path, build, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    stand_in_kit(tmp_path, leftover="set_dont_use sky130_fd_sc_hd__probe_p_8\n")
    with pytest.raises(PasizeError, match=r"kit cell names are left in setRC\.tcl"):
        make_platform.make_platform(CASES / "unclocked.toml", tmp_path / "pa15t", "sky130hd", build)
    assert not (tmp_path / "pa15t").exists()


def test_platform_refuses_unknown_kit(tmp_path, build, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", os.environ.get("FLOW_HOME", str(tmp_path)))
    with pytest.raises(PasizeError, match=r"platform 'nokit' is not under"):
        make_platform.make_platform(CASES / "unclocked.toml", tmp_path / "pa15t", "nokit", build)
    result = subprocess.run([sys.executable, str(ROOT / "block" / "make_platform.py"), "--kit", "nokit",
                             "-o", str(tmp_path / "pa15t")], capture_output=True, text=True,
                            env=dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", str(tmp_path))))
    assert result.returncode == 1 and "platform 'nokit'" in result.stderr
    assert not (tmp_path / "pa15t").exists()


def test_platform_without_the_site_is_refused(tmp_path, build, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    stand_in_kit(tmp_path)
    text = CASE_LEF.read_text()
    start, end = text.index("SITE pa15t"), text.index("END pa15t") + len("END pa15t")
    (build / "lef" / "cells.lef").write_text(text[:start] + text[end:])
    with pytest.raises(PasizeError, match=r"cells\.lef: holds no SITE"):
        make_platform.make_platform(CASES / "unclocked.toml", tmp_path / "pa15t", "sky130hd", build)


@pytest.mark.parametrize("width, distance", [(0.46, "14"), (2.3, "12.16")])
def test_tap_distance_follows_the_tap_width(width, distance):
    # A 5-site tap at a distance of 15.84 um, which kept the room between
    # taps, broke latch-up rules LU.2 and LU.3 at the row ends
    text = make_platform.tapcell_text(width, 0.46)
    assert f"tapcell -distance {distance} " in text
