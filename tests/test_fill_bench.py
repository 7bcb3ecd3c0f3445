# ==============================================================================
# test_fill_bench.py    figures and failures of the fill_1 testbench
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("fill_bench", BENCHES / "fill_bench.py")
fill_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fill_bench)

GOOD_LOG = "leak_amps = 1.0e-10\nfill_bench_end\n"


def test_good_log_gives_the_leakage():
    assert fill_bench.supply_leak_na(GOOD_LOG) == pytest.approx(0.1)


@pytest.mark.parametrize("text, message", [
    ("fill_bench_end\n", "printed leak_amps 0 times"),
    ("leak_amps = 1e-10\nleak_amps = 1e-10\nfill_bench_end\n", "printed leak_amps 2 times"),
    ("leak_amps = nan\nfill_bench_end\n", "not a finite number"),
    ("leak_amps = 1.0e-10\n", "stops before"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(fill_bench.BenchError, match=message):
        fill_bench.supply_leak_na(text)


def run_bench(folder, body):
    """Runs the bench on a stand-in fill netlist with no kit models, as signoff would."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(f".subckt pa15t__fill_1 VGND VNB VPB VPWR\n{body}\n.ends pa15t__fill_1\n")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8",
                                "SIGNOFF_CORNER": "tt"}
    return subprocess.run([sys.executable, str(BENCHES / "fill_bench.py")], env=environment,
                          capture_output=True, text=True)


def test_bench_measures_the_supply_current(tmp_path):
    done = run_bench(tmp_path, "Rleak VPWR VGND 1.8e10")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["supply_leak_na = 0.1"]


def test_bench_fails_when_ngspice_fails(tmp_path):
    done = run_bench(tmp_path, "Xwell VPB VNB nokit_diode")
    assert done.returncode != 0 and done.stdout == ""
    assert "fill_bench:" in done.stderr


def test_bench_follows_the_port_order(tmp_path):
    # The wells are tied by name, whatever order the netlist gives
    netlist_body = "Rleak VPWR VGND 1.8e10"
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(f".subckt pa15t__fill_1 VPWR VPB VNB VGND\n{netlist_body}\n"
                       f"Rwell VPB VNB 1e3\n.ends pa15t__fill_1\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(BENCHES / "fill_bench.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    # 1.8 V across the 1 kohm between the wells, and 0.1 nA between the rails
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(1.8e6 + 0.1, rel=1e-6)
