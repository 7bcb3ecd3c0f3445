# ==============================================================================
# test_char_crosscheck.py    inv_2 tables against separate simulations
# ==============================================================================

import pytest

from conftest import load_record, models_path, run_spice
from pasize import ROOT

CELL    = "pa15t__inv_2"
RECORD  = ROOT / "build" / "char" / "tt" / f"{CELL}.json"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
VDD     = 1.8

# The deck below is written apart from the characteriser. It takes its own
# waveforms and windows: a 2 ns ramp for the pin charge, long fixed halves
# for the supply energy, and plain operating points for leakage.

DECK = """* cross-check of {cell} at tt
.lib "{models}" tt
.include "{netlist}"
.temp 25
.param ramp={ramp} load={load}
vdd vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 6n {vdd} '6n+ramp' 0)
xinv a 0 0 vpwr vpwr y {cell}
cy y 0 {{load}}
vslowdd slowdd 0 {vdd}
vslow s 0 pwl(0 0 1n 0 3n {vdd} 8n {vdd} 10n 0)
xslow s 0 0 slowdd slowdd ys {cell}
cys ys 0 {small}
vlowdd lowdd 0 {vdd}
xlow 0 0 0 lowdd lowdd yl {cell}
vhighdd highdd 0 {vdd}
xhigh highdd 0 0 highdd highdd yh {cell}
.control
set num_threads=1
op
let leak_low = -i(vlowdd)
let leak_high = -i(vhighdd)
print leak_low
print leak_high
tran 0.5p 11n 0 0.5p
meas tran qslow_rise integ i(vslow) from=0.5n to=5.5n
meas tran qslow_fall integ i(vslow) from=7.5n to=10.9n
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
alterparam load={small}
reset
tran 0.2p 11n 0 0.2p
meas tran q_small integ i(vdd) from=0.5n to=10.9n
meas tran i_low find i(vdd) at=0.5n
meas tran i_high find i(vdd) at=5.5n
echo done
.endc
.end
"""


@pytest.fixture(scope="module")
def tables():
    return load_record(RECORD, NETLIST)


@pytest.fixture(scope="module")
def separate(tables, tmp_path_factory):
    """Figures of the separate simulation, by measure name."""
    folder = tmp_path_factory.mktemp("crosscheck")
    slew = tables["slew_index"][0]
    deck = DECK.format(cell=CELL, vdd=VDD, netlist=NETLIST, models=models_path(),
                       ramp=f"{slew / 0.6}n", load=f"{tables['load_index'][-1]}p",
                       small=f"{tables['load_index'][0]}p")
    return run_spice(folder, "crosscheck", deck,
                     ("qslow_rise", "qslow_fall", "fall_delay", "rise_delay", "q_small", "i_low",
                      "i_high", "leak_low", "leak_high"))


# ------------------------------------------------------------------------------
# Pin capacitance against a slow ramp
# ------------------------------------------------------------------------------

def test_input_capacitance_against_a_slow_ramp(tables, separate):
    pin = tables["pins"]["A"]
    slow_rise = -separate["qslow_rise"] / VDD * 1e12
    slow_fall = separate["qslow_fall"] / VDD * 1e12
    assert pin["rise_capacitance"] == pytest.approx(slow_rise, rel=0.1)
    assert pin["fall_capacitance"] == pytest.approx(slow_fall, rel=0.1)


# ------------------------------------------------------------------------------
# Internal energy against the supply charge
# ------------------------------------------------------------------------------

def test_internal_energy_at_the_smallest_load(tables, separate):
    """Supply energy of one cycle less leakage and the load's C V^2."""
    arc = tables["arcs"][0]
    load = tables["load_index"][0] * 1e-12
    # A is low for 5.4 ns and high for 5 ns of the 10.4 ns window
    leakage = -(separate["i_low"] * 5.4 + separate["i_high"] * 5.0) * 1e-9
    internal = ((-separate["q_small"] - leakage) * VDD - load * VDD ** 2) * 1e12
    table = arc["rise_power"][0][0] + arc["fall_power"][0][0]
    assert table == pytest.approx(internal, rel=0.05)


# ------------------------------------------------------------------------------
# Leakage against operating points
# ------------------------------------------------------------------------------

def test_leakage_against_operating_points(tables, separate):
    by_state = {state["when"]: state["value"] for state in tables["leakage"]}
    assert by_state["!A"] == pytest.approx(separate["leak_low"] * VDD * 1e9, rel=0.02)
    assert by_state["A"] == pytest.approx(separate["leak_high"] * VDD * 1e9, rel=0.02)
    assert by_state["A"] > 10 * by_state["!A"]


# ------------------------------------------------------------------------------
# Rise and fall arcs at the largest load
# ------------------------------------------------------------------------------

def test_rise_and_fall_arcs_are_not_swapped(tables, separate):
    arc = tables["arcs"][0]
    rise, fall = arc["cell_rise"][0][-1], arc["cell_fall"][0][-1]
    assert rise == pytest.approx(separate["rise_delay"] * 1e9, rel=0.03)
    assert fall == pytest.approx(separate["fall_delay"] * 1e9, rel=0.03)
    # The two edges must differ by more than the tolerance for a swap to show
    assert abs(rise - fall) > 0.2 * fall
