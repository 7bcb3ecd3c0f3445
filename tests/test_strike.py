# ==============================================================================
# test_strike.py    strike bisection, confirm runs and their errors
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from pasize import PasizeError
from pasize.char import pick_corners
from pasize.strike import (BRACKET, Deck, Result, Strike, StrikeCell, Target, Waveform,
                           bisection_results, least, load_waveform, netlist_cell, pair_strikes,
                           search, sessions_for, single_strikes, storage_loop)

CASES   = Path(__file__).parent / "cases"
LATCH   = CASES / "strike_latch.spice"
VDD     = 1.8
FACTORS = (0.9, 0.99, 1.01, 1.1)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def plain_latch():
    return netlist_cell("strike_latch", "strike_latch", LATCH, ("X0", "Q"))


# ------------------------------------------------------------------------------
# Stand-in ngspice logs
# ------------------------------------------------------------------------------

def block(name, values):
    return [f"@begin {name}", *(f"{key} = {value:.9g}" for key, value in values.items()), "@end"]


def strike_values(deck, strike, charge_fc, upset, levels):
    """The printed values of one run that flips where upset is set."""
    values = {"q": charge_fc * 1e-15, "up": float(upset)}
    for node in deck.cell.watched:
        index = deck.index(node)
        held = levels[strike.data][node]
        values[f"b_{index}"] = held * VDD
        values[f"e_{index}"] = (1 - held if upset else held) * VDD
    for number, _ in enumerate(strike.targets):
        values.update({f"cdn_{number}": charge_fc * 1e-15, f"cup_{number}": 0.0,
                       f"vmin_{number}": -0.5, f"vmax_{number}": VDD})
    return values


def bisection_log(deck, threshold_fc, qmax_fc, steps):
    """A log of the bisection deck for a latch that flips above threshold_fc."""
    levels = {data: {"Q": 1 - data, "X0": data} for data in (0, 1)}
    lines = []
    for data in (0, 1):
        lines += block(f"write_{data}", {f"l_{deck.index(node)}": levels[data][node] * VDD
                                         for node in deck.probed})
    for strike in deck.strikes:
        lines += block(f"{strike.name}_0", strike_values(deck, strike, qmax_fc,
                                                         qmax_fc > threshold_fc, levels))
        if qmax_fc <= threshold_fc:
            continue
        low, high, number = 0.0, qmax_fc, 1
        while number <= steps and (high - low) >= BRACKET * low:
            middle = (low + high) / 2
            upset = middle > threshold_fc
            lines += block(f"{strike.name}_{number}",
                           strike_values(deck, strike, middle, upset, levels))
            low, high = (low, middle) if upset else (middle, high)
            number += 1
    return "\n".join(lines + ["@done", ""])


@pytest.fixture
def deck():
    cell = plain_latch()
    return Deck(cell, single_strikes(cell, ("X0",))[1:], VDD, Waveform(5, 50, 500))


# ------------------------------------------------------------------------------
# Bisection on logs
# ------------------------------------------------------------------------------

def test_waveform_of_the_specification():
    assert load_waveform() == Waveform(5, 50, 500)


def test_bisection_brackets_the_threshold(deck):
    run = ("bisection.sp", 0, bisection_log(deck, 7.0, 500, 30))
    [result] = bisection_results(run, deck, 500)
    assert result.low_fc <= 7.0 < result.high_fc
    assert result.high_fc - result.low_fc < BRACKET * result.low_fc
    assert result.polarity(result.strike.targets[0]) == "down"


def test_nothing_flips_up_to_qmax(deck):
    run = ("bisection.sp", 0, bisection_log(deck, 600.0, 500, 30))
    [result] = bisection_results(run, deck, 500)
    assert not result.flips and len(result.runs) == 1


def test_bisection_without_bracket_is_an_error(deck):
    run = ("bisection.sp", 0, bisection_log(deck, 7.0, 500, 3))
    with pytest.raises(PasizeError, match="did not bracket"):
        bisection_results(run, deck, 500, steps=3)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("@done\n", ""),
    lambda log: log.replace("up = 1", "up = 1.0.0", 1),
    lambda log: log.replace("@end", "tran1.up = 1\n@end", 1),
    lambda log: log.replace("@begin s1_3", "@begin s1_2", 1),
    lambda log: log.replace("cdn_0 = 5e-13", "cdn_0 = 4e-13", 1),
])
def test_garbled_output_is_an_error(deck, garble):
    log = bisection_log(deck, 7.0, 500, 30)
    with pytest.raises(PasizeError):
        bisection_results(("bisection.sp", 0, garble(log)), deck, 500)


def test_failed_ngspice_is_an_error(deck):
    with pytest.raises(PasizeError, match="status 1"):
        bisection_results(("bisection.sp", 1, bisection_log(deck, 7.0, 500, 30)), deck, 500)


def test_least_is_picked_in_both_orders():
    def result(node, qcrit):
        found = Result(Strike(node, 1, (Target(node, "down"),)), "storage", {node: 1})
        found.low_fc, found.high_fc = qcrit * 0.999, qcrit * 1.001
        return found

    high, low = result("X0", 40.0), result("Q", 7.0)
    assert least([high, low]) is low
    assert least([low, high]) is low
    assert least([]) is None


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_missing_storage_node_is_an_error():
    with pytest.raises(PasizeError, match="no node X9"):
        netlist_cell("strike_latch", "strike_latch", LATCH, ("X0", "X9"))


def test_empty_pair_list_is_an_error():
    cell = StrikeCell("strike_latch", "strike_latch", LATCH, ("D", "GATE", "Q"), ("X0",), ())
    with pytest.raises(PasizeError, match="pair list is empty"):
        pair_strikes(cell)


CLOCKED_LATCH = """\
.subckt clocked_latch D GATE GATE_N Q VGND VNB VPB VPWR
X0 M GATE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 N M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 N M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 S N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 M GATE_N S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Q N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Q N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends clocked_latch
"""


def test_storage_loop_is_found_through_a_clocked_stack(tmp_path):
    path = tmp_path / "clocked_latch.spice"
    path.write_text(CLOCKED_LATCH)
    (first, second), forward, backward = storage_loop(path, "clocked_latch")
    assert (first, second) == ("M", "N")
    assert forward == ["X1", "X2"] and backward == ["X3"]


def test_latch_without_an_internal_loop_is_an_error():
    with pytest.raises(PasizeError, match="one storage loop"):
        storage_loop(LATCH, "strike_latch")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def struck(tmp_path_factory):
    """X0 and Q of the test latch with data 1, by bisection, then confirm
    runs at 0.9, 0.99, 1.01 and 1.1 times Qcrit."""
    cell = plain_latch()
    waveform = load_waveform()
    [corner] = pick_corners(["tt"])
    sessions = sessions_for(cell, [corner], tmp_path_factory.mktemp("strike"), "sky130A",
                            waveform, cell.storage)
    strikes = [strike for strike in single_strikes(cell, cell.storage) if strike.data == 1]
    [results] = search(sessions, strikes, factors=FACTORS, workers=1)
    return results


@needs_ngspice
def test_one_percent_over_flips_and_under_does_not(struck):
    for result in struck:
        assert result.flips
        outcomes = {round(run.charge_fc / result.qcrit_fc, 2): run.upset
                    for run, _ in result.confirms}
        assert outcomes == {0.9: False, 0.99: False, 1.01: True, 1.1: True}
        assert result.confirmed


@needs_ngspice
def test_injected_charge_matches_the_waveform(struck):
    for result in struck:
        for run in result.runs + [run for run, _ in result.confirms]:
            assert run.injected_fc == pytest.approx(run.charge_fc, rel=0.01)


@needs_ngspice
def test_unequal_nodes_give_the_least_in_both_orders(struck):
    first, second = struck
    assert abs(first.qcrit_fc - second.qcrit_fc) > 0.1 * min(first.qcrit_fc, second.qcrit_fc)
    lowest = min(struck, key=lambda result: result.qcrit_fc)
    assert least([first, second]) is lowest
    assert least([second, first]) is lowest
