# ==============================================================================
# test_tap_bench.py    figures and failures of the tap_1 testbench
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from pasize.layers import LAYERS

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
# Extracted ties
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vpb, vnb, message", [(0.001, -0.001, "VNB to VGND .* no passive"),
                                               (-0.001, 0.001, "VPB to VPWR .* no passive"),
                                               (1.5, 0.001, "VPB to VPWR .* open"),
                                               (0.001, 1.5, "VNB to VGND .* open")])
def test_tie_that_is_not_connected_fails(vpb, vnb, message):
    with pytest.raises(tap_bench.BenchError, match=message):
        tap_bench.connected(vpb, vnb)


# ------------------------------------------------------------------------------
# Reading the ngspice output
# ------------------------------------------------------------------------------

def test_good_log_gives_both_figures():
    # tie_ohm is the network estimate, never the extracted 1 milliohm
    found = tap_bench.figures(GOOD_LOG, 38.0)
    assert found["tie_ohm"] == 38.0
    assert found["supply_leak_na"] == 0
    assert math.copysign(1, found["supply_leak_na"]) == 1


def test_missing_measure_fails():
    text = GOOD_LOG.replace("vnb_ohm = 2.0000000000e-03\n", "")
    with pytest.raises(tap_bench.BenchError, match="vnb_ohm"):
        tap_bench.figures(text, 38.0)


def test_truncated_output_fails():
    text = GOOD_LOG[:GOOD_LOG.index("vnb_ohm") + len("vnb_ohm = 2.00")]
    with pytest.raises(tap_bench.BenchError, match="stops before"):
        tap_bench.figures(text, 38.0)


@pytest.mark.parametrize("value", ["1.0e-0x3", "1_0e-3", "nan", "failed", "1e999"])
def test_non_numeric_value_fails(value):
    text = GOOD_LOG.replace("1.0000000006e-03", value)
    with pytest.raises(tap_bench.BenchError, match="vpb_ohm"):
        tap_bench.figures(text, 38.0)


def test_repeated_measure_fails():
    text = GOOD_LOG.replace("tap_bench_end", "vpb_ohm = 5\ntap_bench_end")
    with pytest.raises(tap_bench.BenchError, match="twice"):
        tap_bench.figures(text, 38.0)


# ------------------------------------------------------------------------------
# Whole bench in ngspice
# ------------------------------------------------------------------------------

def tap_gds(folder):
    """A stand-in tap_1 with one licon, one 0.2 um li1 strap and one mcon on each tie."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("pa15t__tap_1")
    shapes = [("nwell", -1.0, 3.0, 1.0, 9.0)]
    for base in (0.0, 4.0):
        shapes += [("tap", -0.2, base - 0.2, 0.4, base + 0.4), ("licon1", 0.0, base, 0.2, base + 0.2),
                   ("li1", 0.0, base, 0.2, base + 0.6), ("mcon", 0.0, base + 0.4, 0.2, base + 0.6)]
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / "tap.gds"
    library.write_gds(str(path))
    return path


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
    return subprocess.run([sys.executable, str(BENCH), str(tap_gds(folder))], env=environment,
                          capture_output=True, text=True)


def test_bench_gives_the_network_tie_and_leakage(tmp_path):
    # The p tie: 585 ohm, a strap of 0.2 / 0.2 + 2 / 3 squares and 9.3 ohm
    done = run_bench(tmp_path, "Rnb VNB VGND 0.3\nRpb VPWR VPB 0.7\nRleak VPWR VGND 1.8e10")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["tie_ohm", "supply_leak_na"]
    assert float(printed["tie_ohm"]) == pytest.approx(585.0 + 12.8 * (1 + 2 / 3) + 9.3, rel=0.01)
    assert float(printed["supply_leak_na"]) == pytest.approx(0.1, rel=1e-4)


def test_bench_fails_when_ngspice_fails(tmp_path):
    done = run_bench(tmp_path, "Rnb VNB VGND 1m\nRpb VPWR VPB 1m\nXwell VPB VNB nokit_diode")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tap_bench:" in done.stderr


@pytest.mark.parametrize("body", ["Rpb VPWR VPB 1m", "Rnb VNB VGND 1m"])
def test_open_tie_fails(tmp_path, body):
    done = run_bench(tmp_path, body)
    assert done.returncode != 0
    assert "open" in done.stderr


@pytest.mark.parametrize("text, message", [
    (".subckt pa15t__tap_1 VGND VNB\n+ VPB VPWR\n.ends\n", None),
    (".subckt pa15t__tap_2 VGND VNB VPB VPWR\n.ends\n", "no subcircuit 'pa15t__tap_1'"),
    (".subckt pa15t__tap_1 VGND VNB VPWR\n.ends\n", "the bench needs VGND VNB VPB VPWR"),
])
def test_ports_of_the_tap_netlist(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    if message is None:
        assert tap_bench.subckt_ports(netlist) == ["VGND", "VNB", "VPB", "VPWR"]
    else:
        with pytest.raises(tap_bench.BenchError, match=message):
            tap_bench.subckt_ports(netlist)
