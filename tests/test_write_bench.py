# ==============================================================================
# test_write_bench.py    judgement and failures of the dice_lat_1 write bench
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
import tomllib

import pytest

from conftest import write_sizes
from pasize import ROOT
from pasize.char import pick_corners

BENCH = ROOT / "benches" / "write_dice_lat_1.py"

spec = importlib.util.spec_from_file_location("write_dice_lat_1", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PULSE_NS = "0.4"
SEED_A   = ROOT / "tests" / "cases" / "dice_lat_1_seed_a.toml"
SEED_B   = ROOT / "tests" / "cases" / "dice_lat_1_seed_b.toml"

# Seed A with its write path scaled by 1.25^-4 does not write at ss, even
# with a long GATE pulse, and by 1.25^-3 it writes at both corners
BELOW_STEPS = -4
ABOVE_STEPS = -3


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def variant(label):
    return bench.Variant(label, 0, {})


def block(name, start, end):
    lines = [f"@begin {name}"]
    for node in bench.STORAGE:
        lines += [f"start_{node.lower()}            =  {start[node]:e}",
                  f"end_{node.lower()}              =  {end[node]:e}"]
    return lines + ["@end"]


def good_log(vdd=1.8):
    lines = ["Note: No compatibility mode selected!"]
    for value in bench.VALUES:
        lines += block(f"seed_b_v{value}", bench.targets(1 - value, vdd), bench.targets(value, vdd))
    return "\n".join(lines + ["@done", ""])


def run_bench(folder, *arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, str(BENCH), "--work", str(folder / "work"), *arguments],
                          env=environment, capture_output=True, text=True)


def scaled_seed(path, folder, steps):
    """A copy of a seed file with nw, nwi and pwi scaled by 1.25**steps."""
    table = tomllib.loads(path.read_text())
    widths = {group: entry["width"] * (bench.SCALE_STEP ** steps if group in bench.WRITE_GROUPS
                                       else 1) for group, entry in table.items()}
    return write_sizes(folder / f"{path.stem}_{steps}.toml",
                       {group: round(round(width / 0.005) * 0.005, 3)
                        for group, width in widths.items()})


def rows(stdout):
    """Result of each table row by (sizes, corner, value)."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 8 and words[1] in bench.CORNERS:
            found[words[0], words[1], int(words[2])] = " ".join(words[7:])
    return found


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def test_d_reaches_x0_and_x2_and_its_complement_x1_and_x3():
    assert bench.targets(1, 1.8) == {"X0": 1.8, "X1": 0, "X2": 1.8, "X3": 0}
    assert bench.targets(0, 1.6) == {"X0": 0, "X1": 1.6, "X2": 0, "X3": 1.6}


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("node", ["X0", "X1", "X2", "X3"])
def test_node_11_percent_from_its_rail_fails_and_9_percent_passes(vdd, value, node):
    for fraction, failing in ((0.11, [node]), (0.09, [])):
        voltages = bench.targets(value, vdd)
        toward_middle = 1 if voltages[node] == 0 else -1
        voltages[node] += toward_middle * fraction * vdd
        assert bench.off_rail(voltages, value, vdd) == failing


def test_node_past_its_rail_counts_as_off_it():
    voltages = bench.targets(1, 1.8)
    voltages["X0"] = 1.8 * 1.11
    assert bench.off_rail(voltages, 1, 1.8) == ["X0"]


# ------------------------------------------------------------------------------
# Reading the ngspice output
# ------------------------------------------------------------------------------

def test_good_log_gives_the_settled_voltages():
    found = bench.read_run(("write.sp", 0, good_log()), [variant("seed_b")], 1.8)
    assert found["seed_b", 1] == {"X0": 1.8, "X1": 0, "X2": 1.8, "X3": 0}
    assert found["seed_b", 0] == {"X0": 0, "X1": 1.8, "X2": 0, "X3": 1.8}


@pytest.mark.parametrize("change, word", [
    (lambda log: log.replace("end_x2              =  1.800000e+00\n", "", 1), "end_x2"),
    (lambda log: log.replace("@begin seed_b_v1", "@begin seed_c_v1"), "seed_b_v1"),
    (lambda log: log.replace("1.800000e+00", "1.8e+0x0", 1), "not a number"),
    (lambda log: log.replace("1.800000e+00", "nan", 1), "finite"),
    (lambda log: log.replace("@done\n", ""), "truncated"),
    (lambda log: log[:log.index("@begin seed_b_v1") + 30], "truncated"),
    (lambda log: log.replace("@end\n", "", 1), "not closed"),
    (lambda log: log.replace("@done", "Error: measure end_x3 failed\n@done"), "Error"),
    (lambda log: log.replace("@begin seed_b_v0", "doAnalyses: TRAN:  Timestep too small\n"
                                                 "@begin seed_b_v0"), "Timestep"),
], ids=["missing", "missing_block", "garbled", "nan", "no_end_mark", "cut", "open_block",
        "measure_error", "timestep"])
def test_missing_or_garbled_output_fails(change, word):
    with pytest.raises(bench.BenchError, match=word):
        bench.read_run(("write.sp", 0, change(good_log())), [variant("seed_b")], 1.8)


def test_failed_ngspice_run_fails():
    with pytest.raises(bench.BenchError, match="status 1"):
        bench.read_run(("write.sp", 1, good_log()), [variant("seed_b")], 1.8)


def test_start_that_did_not_hold_fails():
    log = good_log().replace("start_x1            =  1.800000e+00",
                             "start_x1            =  9.000000e-01", 1)
    with pytest.raises(bench.BenchError, match="did not hold"):
        bench.read_run(("write.sp", 0, log), [variant("seed_b")], 1.8)


# ------------------------------------------------------------------------------
# GATE pulse
# ------------------------------------------------------------------------------

LIBERTY = """\
library ("pa15t__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("pa15t__dice_lat_1") {
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2100000000, 0.8333333000, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
    }
}
"""


def test_liberty_gives_the_shortest_stated_pulse(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY)
    assert bench.liberty_pulse_ns(path) == pytest.approx(0.21)
    path.write_text(LIBERTY.replace('direction : "input";\n            timing',
                                    'direction : "input";\n            min_pulse_width_high : 0.15;'
                                    '\n            timing'))
    assert bench.liberty_pulse_ns(path) == pytest.approx(0.15)


def test_liberty_without_the_cell_gives_none(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY.replace("pa15t__dice_lat_1", "pa15t__inv_2"))
    assert bench.liberty_pulse_ns(path) is None


@pytest.mark.parametrize("change, word", [
    (lambda text: text.replace('"min_pulse_width"', '"setup_rising"'), "no min_pulse_width"),
    (lambda text: text.replace("0.2100000000", "fast"), "fast"),
    (lambda text: text.replace('"1ns"', '"1ps"'), "time_unit"),
])
def test_liberty_without_a_usable_pulse_fails(tmp_path, change, word):
    path = tmp_path / "cells.lib"
    path.write_text(change(LIBERTY))
    with pytest.raises(bench.BenchError, match=word):
        bench.liberty_pulse_ns(path)


def test_pulse_comes_from_the_liberty_or_the_command_line(tmp_path, monkeypatch):
    corners = pick_corners(["tt", "ss"])
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / corners[0].lib).write_text(LIBERTY)
    (tmp_path / corners[1].lib).write_text(LIBERTY.replace("pa15t__dice_lat_1", "pa15t__inv_2"))

    assert bench.pulse_widths(corners[:1], None) == {"tt": (0.21, corners[0].lib)}
    assert bench.pulse_widths(corners, 0.3) == {"tt": (0.3, "command line"),
                                                "ss": (0.3, "command line")}
    with pytest.raises(bench.BenchError, match="--pulse-ns"):
        bench.pulse_widths(corners, None)
    with pytest.raises(bench.BenchError, match="longer than its edges"):
        bench.pulse_widths(corners, bench.EDGE_NS)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_seed_b_file_holds_the_committed_sizes():
    committed = tomllib.loads((ROOT / "sizes" / "dice_lat_1.toml").read_text())
    assert tomllib.loads(SEED_B.read_text()) == committed


@pytest.mark.parametrize("output, status", [("@begin seed_a_v0\nend_x0 = 1.8\n@done\n", 0),
                                            ("", 1)], ids=["garbled", "failed"])
def test_bench_fails_on_bad_ngspice_output(tmp_path, output, status):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    fake.chmod(0o755)
    done = run_bench(tmp_path, "--pulse-ns", PULSE_NS, path=fake.parent)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == ""
    assert "write_dice_lat_1:" in done.stderr


def test_both_seeds_write_at_both_corners(tmp_path):
    done = run_bench(tmp_path, "--pulse-ns", PULSE_NS)
    assert done.returncode == 0, done.stdout + done.stderr
    results = rows(done.stdout)
    assert sorted(results) == sorted((seed, corner, value) for seed in ("seed_a", "seed_b")
                                     for corner in bench.CORNERS for value in bench.VALUES)
    assert set(results.values()) == {"writes"}
    assert "recovery" not in done.stdout


def test_write_path_just_past_the_limit_flips_the_judgement(tmp_path):
    below = scaled_seed(SEED_A, tmp_path, BELOW_STEPS)
    above = scaled_seed(SEED_A, tmp_path, ABOVE_STEPS)
    done = run_bench(tmp_path, "--pulse-ns", PULSE_NS, "--sizes", f"below={below}",
                     "--sizes", f"above={above}")
    assert done.returncode == 1, done.stdout + done.stderr

    results = rows(done.stdout)
    failing = {key for key, result in results.items() if result != "writes"}
    assert failing == {("below", "ss", 0), ("below", "ss", 1)}
    assert all(results["above", corner, value] == "writes"
               for corner in bench.CORNERS for value in bench.VALUES)
    assert "below at ss writing 0" in done.stderr and "above" not in done.stderr
    assert "recovery: below writes at every corner with its write path scaled by 1.25 " \
           "(1.25^1)" in done.stdout
