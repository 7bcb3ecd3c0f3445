# ==============================================================================
# test_char_latch_crosscheck.py    dice_lat_1 setup and held leakage against
#                                  separate simulations
# ==============================================================================

import pytest

from conftest import load_record, models_path, run_spice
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
    return load_record(RECORD, NETLIST)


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


# ------------------------------------------------------------------------------
# Held leakage against operating points
# ------------------------------------------------------------------------------

# The characteriser holds each closed state in a long transient. Here each of
# the four closed states is one instance with GATE and D tied to the rails and
# its own supply, and a plain operating point starts from nodesets of the four
# storage nodes at the stored value (X0 to X3 = 0, VDD, 0, VDD for a stored 0).

LEAK_DECK = """* held leakage cross-check of {cell} at tt
.lib "{models}" tt
.include "{netlist}"
.temp 25
{instances}
.control
set num_threads=1
op
{prints}
echo done
.endc
.end
"""

HELD = {(0, 0): "!D&!GATE&!Q", (1, 0): "D&!GATE&!Q", (0, 1): "!D&!GATE&Q", (1, 1): "D&!GATE&Q"}


@pytest.fixture(scope="module")
def held(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_leakage")
    instances, prints = [], []
    for data, stored in HELD:
        name = f"{data}{stored}"
        supply = f"vpwr_{name}"
        instances += [
            f"vdd_{name} {supply} 0 {VDD}",
            f"xl_{name} {supply if data else 0} 0 q_{name} 0 0 {supply} {supply} {CELL}",
            ".nodeset " + " ".join(f"v(xl_{name}.x{index})={VDD * (stored ^ index % 2)}"
                                   for index in range(4))]
        prints += [f"let leak_{name} = -i(vdd_{name})", f"let q_{name} = v(q_{name})",
                   f"print leak_{name}", f"print q_{name}"]
    deck = LEAK_DECK.format(cell=CELL, models=models_path(), netlist=NETLIST,
                            instances="\n".join(instances), prints="\n".join(prints))
    wanted = [f"{kind}_{data}{stored}" for data, stored in HELD for kind in ("leak", "q")]
    return run_spice(folder, "latch_leakage", deck, wanted)


@pytest.mark.parametrize("data, stored", list(HELD))
def test_held_leakage_against_an_operating_point(tables, held, data, stored):
    name = f"{data}{stored}"
    # The operating point must hold the stored level, or it proves nothing
    assert abs(held[f"q_{name}"] - stored * VDD) < 0.1 * VDD
    by_state = {state["when"]: state["value"] for state in tables["leakage"]}
    assert by_state[HELD[data, stored]] == pytest.approx(held[f"leak_{name}"] * VDD * 1e9,
                                                         rel=0.02)
