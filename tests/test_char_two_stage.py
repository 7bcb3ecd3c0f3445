# ==============================================================================
# test_char_two_stage.py    energy of a buffer with a weak first stage
# ==============================================================================

import copy
import json

import pytest

from conftest import models_path, run_spice
from pasize import ROOT
from pasize.char import Cell, Settings, characterise, load_settings, pick_corners, read_netlist

NETLIST = ROOT / "tests" / "cases" / "buf_weak_16.spice"
VDD     = 1.8
HALF_NS = 20

# The first stage drives the 16x output stage, so the supply still draws
# current after the output has settled. The deck below waits 20 ns a half.

DECK = """* long-window energy of buf_weak_16 at tt
.lib "{models}" tt
.include "{netlist}"
.temp 25
vdd vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 '1n+{ramp}n' {vdd} {t1}n {vdd} '{t1}n+{ramp}n' 0)
xbuf a 0 0 vpwr vpwr x buf_weak_16
cx x 0 {load}p
vlow low 0 0
xlow low 0 0 vpwr_low vpwr_low xl buf_weak_16
vlowdd vpwr_low 0 {vdd}
vhigh high 0 {vdd}
xhigh high 0 0 vpwr_high vpwr_high xh buf_weak_16
vhighdd vpwr_high 0 {vdd}
.control
set num_threads=1
op
let leak_low = -i(vlowdd)
let leak_high = -i(vhighdd)
print leak_low
print leak_high
tran 1p {stop}n 0 1p
meas tran q_cycle integ i(vdd) from=0 to={stop}n
meas tran delay_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
echo done
.endc
.end
"""


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """Two by two tables of buf_weak_16 at tt from the characteriser."""
    settings = load_settings()
    table = copy.deepcopy(settings.table)
    table["index"]["points"] = 2
    table["capacitance"]["slew_entry"] = 1
    out = tmp_path_factory.mktemp("buf")
    cell = read_netlist(Cell("buf_weak_16", NETLIST, ["A"], {"X": "A"}, 16))
    (path,) = characterise([cell], pick_corners(["tt"]), out, Settings(settings.path, table))
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def long_window(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("long")
    ramp = tables["slew_index"][0] / 0.6
    deck = DECK.format(models=models_path(), netlist=NETLIST, vdd=VDD, ramp=ramp,
                       t1=1 + HALF_NS, stop=1 + 2 * HALF_NS, load=tables["load_index"][0])
    return run_spice(folder, "long", deck, ("leak_low", "leak_high", "q_cycle", "delay_rise"))


def test_energy_against_a_long_window(tables, long_window):
    """Rise plus fall energy at the fastest slew and smallest load."""
    arc = tables["arcs"][0]
    load = tables["load_index"][0] * 1e-12
    leakage = (long_window["leak_low"] * (2 + HALF_NS) + long_window["leak_high"] * HALF_NS) * 1e-9
    internal = ((-long_window["q_cycle"] - leakage) * VDD - load * VDD ** 2) * 1e12
    assert arc["rise_power"][0][0] + arc["fall_power"][0][0] == pytest.approx(internal, rel=0.05)


def test_delay_against_a_long_window(tables, long_window):
    assert tables["arcs"][0]["cell_rise"][0][0] == pytest.approx(
        long_window["delay_rise"] * 1e9, rel=0.02)
