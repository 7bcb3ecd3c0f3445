# ==============================================================================
# test_char_latch_crosscheck.py    dice_lat_1 setup against a separate simulation
# ==============================================================================

import json

import pytest

from conftest import models_path, run_spice
from pasize import ROOT

CELL    = "pa15t__dice_lat_1"
RECORD  = ROOT / "build" / "char" / "tt" / f"{CELL}.json"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDD     = 1.8
SHORT   = 0.7

# The deck below is written apart from the characteriser. Both latches are
# open on a stored 0 and GATE falls at 3 ns. D rises the found setup ahead
# of GATE into the first latch, and 30% less ahead into the second, each
# gap taken between the 50% crossings. Q is judged 2 ns after GATE falls.
# The found setup is the last passing gap of the bisection, within about
# 1 ps of the point where the loop balances, so the deck takes the gear
# integration of the characteriser. With the trapezoidal rule the first
# latch resolves to 0 at that gap.

DECK = """* setup cross-check of {cell} at tt
.lib "{models}" tt
.include "{netlist}"
.temp 25
vvpwr vpwr 0 {vdd}
vgate gate 0 pwl(0 {vdd} '3n-{gate_ramp}/2' {vdd} '3n+{gate_ramp}/2' 0)
vdat d_at 0 pwl(0 0 '{at_start}' 0 '{at_start}+{data_ramp}' {vdd})
vdshort d_short 0 pwl(0 0 '{short_start}' 0 '{short_start}+{data_ramp}' {vdd})
xat d_at gate q_at 0 0 vpwr vpwr {cell}
xshort d_short gate q_short 0 0 vpwr vpwr {cell}
cat q_at 0 {load}
cshort q_short 0 {load}
.control
set num_threads=1
option method=gear
tran 2p 5n 0 2p
meas tran q_at find v(q_at) at=5n
meas tran q_short find v(q_short) at=5n
echo done
.endc
.end
"""


@pytest.fixture(scope="module")
def tables():
    if not RECORD.is_file() or not NETLIST.is_file():
        pytest.fail(f"{RECORD} or {NETLIST} is missing: run 'make views' first")
    return json.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def setup_ns(tables):
    (setup,) = [entry for entry in tables["constraints"]
                if entry["timing_type"] == "setup_falling"]
    return setup["rise_constraint"][0][0]


@pytest.fixture(scope="module")
def separate(tables, setup_ns, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_crosscheck")
    gate_ramp = tables["slew_index"][0] / 0.6
    data_ramp = gate_ramp
    deck = DECK.format(cell=CELL, vdd=VDD, netlist=NETLIST, models=models_path(),
                       gate_ramp=f"{gate_ramp}n", data_ramp=f"{data_ramp}n",
                       at_start=f"{3 - setup_ns - data_ramp / 2}n",
                       short_start=f"{3 - SHORT * setup_ns - data_ramp / 2}n",
                       load=f"{tables['load_index'][0]}p")
    return run_spice(folder, "latch_crosscheck", deck, ("q_at", "q_short"))


# ------------------------------------------------------------------------------
# Setup of a rising D at the fastest slews
# ------------------------------------------------------------------------------

def test_setup_is_positive(setup_ns):
    """30% under a setup of zero or less would not be a shorter gap."""
    assert setup_ns > 0


def test_latch_writes_at_the_setup(separate):
    assert separate["q_at"] > 0.9 * VDD


def test_latch_misses_30_percent_under_the_setup(separate):
    assert separate["q_short"] < 0.1 * VDD
