# ==============================================================================
# test_tap_bench.py    figures and failures of the tap_1 testbench
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "tap_bench.py"

spec = importlib.util.spec_from_file_location("tap_bench", BENCH)
tap_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_bench)

GOOD_LOG = """\
No. of Data Rows : 2
vpb_ohm = 1.0000000006e-03
leak_amps = -0.0000000000e+00
No. of Data Rows : 2
vnb_ohm = 2.0000000000e-03
tap_bench_end
"""


# ------------------------------------------------------------------------------
# Worse tie
# ------------------------------------------------------------------------------

def test_worse_tie_takes_the_larger_in_either_order():
    assert tap_bench.worse_tie(0.002, 35.0) == 35.0
    assert tap_bench.worse_tie(35.0, 0.002) == 35.0


def test_negative_tie_is_refused():
    with pytest.raises(tap_bench.BenchError, match="VNB to VGND"):
        tap_bench.worse_tie(0.001, -0.001)


# ------------------------------------------------------------------------------
# Reading the ngspice output
# ------------------------------------------------------------------------------

def test_good_log_gives_both_figures():
    found = tap_bench.figures(GOOD_LOG)
    assert found["tie_ohm"] == pytest.approx(2e-3)
    assert found["supply_leak_na"] == 0
    assert math.copysign(1, found["supply_leak_na"]) == 1


def test_missing_measure_fails():
    text = GOOD_LOG.replace("vnb_ohm = 2.0000000000e-03\n", "")
    with pytest.raises(tap_bench.BenchError, match="vnb_ohm"):
        tap_bench.figures(text)


def test_truncated_output_fails():
    text = GOOD_LOG[:GOOD_LOG.index("vnb_ohm") + len("vnb_ohm = 2.00")]
    with pytest.raises(tap_bench.BenchError, match="stops before"):
        tap_bench.figures(text)


@pytest.mark.parametrize("value", ["1.0e-0x3", "1_0e-3", "nan", "failed", "1e999"])
def test_non_numeric_value_fails(value):
    text = GOOD_LOG.replace("1.0000000006e-03", value)
    with pytest.raises(tap_bench.BenchError, match="vpb_ohm"):
        tap_bench.figures(text)


def test_repeated_measure_fails():
    text = GOOD_LOG.replace("tap_bench_end", "vpb_ohm = 5\ntap_bench_end")
    with pytest.raises(tap_bench.BenchError, match="twice"):
        tap_bench.figures(text)


# ------------------------------------------------------------------------------
# Whole bench in ngspice
# ------------------------------------------------------------------------------

def run_bench(folder, body):
    """Runs the bench on a stand-in tap netlist with no kit models, as signoff would."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n")
    netlist.write_text(f".subckt pa15t__tap_1 VGND VNB VPB VPWR\n{body}\n.ends pa15t__tap_1\n")
    environment = os.environ | {
        "SIGNOFF_DIR":     str(folder),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD":     "1.8",
        "SIGNOFF_CORNER":  "tt",
    }
    return subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)


def test_bench_measures_ties_and_leakage(tmp_path):
    done = run_bench(tmp_path, "Rnb VNB VGND 3\nRpb VPWR VPB 7\nRleak VPWR VGND 1.8e10")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["tie_ohm", "supply_leak_na"]
    assert float(printed["tie_ohm"]) == pytest.approx(7, rel=1e-6)
    assert float(printed["supply_leak_na"]) == pytest.approx(0.1, rel=1e-4)


def test_bench_fails_when_ngspice_fails(tmp_path):
    done = run_bench(tmp_path, "Rnb VNB VGND 1m\nRpb VPWR VPB 1m\nXwell VPB VNB nokit_diode")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tap_bench:" in done.stderr


@pytest.mark.parametrize("body", ["Rpb VPWR VPB 1m", "Rnb VNB VGND 1m"])
def test_open_tie_reads_as_the_guard(tmp_path, body):
    done = run_bench(tmp_path, body)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["tie_ohm"]) == pytest.approx(1e9, rel=1e-3)
    assert float(printed["supply_leak_na"]) == pytest.approx(0, abs=1e-3)
