# ==============================================================================
# test_char.py    characteriser parsing, picks, tables and bad input
# ==============================================================================

import copy
import json

import pytest

from pasize import PasizeError
from pasize import char
from pasize.char import (Cell, check_record, geometric, load_corners, load_settings,
                         pick_corners, read_netlist, worst)
from pasize.logic import Expression, arcs, quiet_states
from pasize.spice import parse_blocks, require

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

GOOD_LOG = """
Circuit: * pa15t__inv_2 arc_A_Y at tt
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
@begin c0_s0_l0
e1_delay            =  1.836313e-11 targ=  7.669648e-11 trig=  5.833335e-11
q1                  =  1.83792e-15 from=  0.00000e+00 to=  5.84202e-10
e1_end              =  3.952760e-07
@end
Reset re-loads circuit * pa15t__inv_2 arc_a_y at tt
@begin leak_0
leak = 3.826835e-12
@end
@done
"""


def test_good_log_gives_every_value():
    blocks = parse_blocks("deck.sp", 0, GOOD_LOG)
    assert blocks["c0_s0_l0"] == {"e1_delay": 1.836313e-11, "q1": 1.83792e-15,
                                  "e1_end": 3.95276e-07}
    assert require("deck.sp", blocks, "leak_0", ["leak"]) == [3.826835e-12]


def test_truncated_log_fails():
    truncated = GOOD_LOG[:GOOD_LOG.index("@begin leak_0")]
    with pytest.raises(PasizeError, match="deck.sp: the log ends before '@done'"):
        parse_blocks("deck.sp", 0, truncated)


def test_garbled_line_in_a_block_fails():
    garbled = GOOD_LOG.replace("e1_end              =  3.952760e-07", "e1_end ?? 3.95")
    with pytest.raises(PasizeError, match="deck.sp: log line .*cannot parse"):
        parse_blocks("deck.sp", 0, garbled)


def test_value_that_is_not_a_number_fails():
    garbled = GOOD_LOG.replace("3.952760e-07", "nan(ind)x")
    with pytest.raises(PasizeError, match="'e1_end' is not a number"):
        parse_blocks("deck.sp", 0, garbled)


def test_unclosed_block_fails():
    with pytest.raises(PasizeError, match="block 'leak_0' is not closed"):
        parse_blocks("deck.sp", 0, GOOD_LOG.replace("e-12\n@end", "e-12", 1))


def test_failed_run_fails():
    with pytest.raises(PasizeError, match="ngspice exited with status 1"):
        parse_blocks("deck.sp", 1, GOOD_LOG)


def test_failed_measure_is_missing():
    failed = GOOD_LOG.replace(
        "q1                  =  1.83792e-15 from=  0.00000e+00 to=  5.84202e-10",
        "Error: measure  q1  trig(TRIG) : out of interval\n"
        " meas tran q1 integ i(vvpwr) from=0 to=0.58n failed!")
    blocks = parse_blocks("deck.sp", 0, failed)
    assert blocks["c0_s0_l0"]["q1"] is None
    with pytest.raises(PasizeError, match="deck.sp: block 'c0_s0_l0' has no value for q1"):
        require("deck.sp", blocks, "c0_s0_l0", ["e1_delay", "q1"])


def test_missing_block_fails():
    with pytest.raises(PasizeError, match="no result block 'leak_1'"):
        require("deck.sp", parse_blocks("deck.sp", 0, GOOD_LOG), "leak_1", ["leak"])


# ------------------------------------------------------------------------------
# Missing measure through a whole characterisation
# ------------------------------------------------------------------------------

def fake_runs(drop):
    """A run_all that answers every deck but leaves one measure out."""
    def run_all(specs, workers=None):
        answers = []
        for folder, name, text in specs:
            lines = []
            for line in text.splitlines():
                words = line.split()
                if line.startswith("echo @"):
                    lines.append(line[5:])
                elif words[:2] == ["meas", "tran"] and words[2] != drop:
                    value = 1.8 if words[2].endswith("_end") else 1e-11
                    lines.append(f"{words[2]} = {value}")
                elif line.startswith("print leak"):
                    lines.append("leak = 1e-12")
            answers.append((f"{folder}/{name}.sp", 0, "\n".join(lines)))
        return answers
    return run_all


def inverter(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pa15t__inv_2 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                       "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15\n"
                       "C0 A Y 1f\n.ends\n")
    return read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


def test_missing_measure_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "run_all", fake_runs("e2_slew"))
    with pytest.raises(PasizeError, match="arc_A_Y_retry.sp: no settled result for c0_s0_l0"):
        char.characterise([inverter(tmp_path)], pick_corners(["tt"]), tmp_path / "out")


# ------------------------------------------------------------------------------
# Worst picks and tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_keeps_the_larger_value_in_both_orders(first, second):
    table = [[None]]
    worst(table, 0, 0, first)
    worst(table, 0, 0, second)
    assert table[0][0] == 0.3


def record(largest_slew=1.4):
    full = [[0.1] * 7 for _ in range(7)]
    slews = [[0.1] * 7 for _ in range(7)]
    slews[6][6] = largest_slew
    return {"slew_index": [0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5],
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                      "cell_rise": full, "cell_fall": copy.deepcopy(full),
                      "rise_transition": slews, "fall_transition": copy.deepcopy(full),
                      "rise_power": copy.deepcopy(full), "fall_power": copy.deepcopy(full)}]}


def test_output_slew_at_the_last_index_closes():
    check_record(record(1.5), "x.json")


def test_output_slew_just_past_the_last_index_fails():
    with pytest.raises(PasizeError, match="x.json: A to Y rise_transition reaches 1.501 ns"):
        check_record(record(1.501), "x.json")


def test_table_with_a_point_missing_fails():
    broken = record()
    broken["arcs"][0]["cell_fall"][3][4] = None
    with pytest.raises(PasizeError, match="cell_fall has no value at slew 3, load 4"):
        check_record(broken, "x.json")


# ------------------------------------------------------------------------------
# Indices, corners and settings
# ------------------------------------------------------------------------------

def test_geometric_index_ends_and_ratio():
    index = geometric(0.01, 1.5, 7)
    assert index[0] == 0.01 and index[-1] == 1.5 and len(index) == 7
    ratios = [index[step + 1] / index[step] for step in range(6)]
    assert max(ratios) - min(ratios) < 1e-5


def test_load_index_scales_with_drive():
    settings = load_settings()
    assert settings.load_index(2)[-1] == 0.33
    assert settings.load_index(16)[-1] == 2.64


def test_locked_corners_are_read():
    corners = {corner.name: corner for corner in load_corners()}
    assert (corners["tt"].vdd, corners["tt"].temp) == (1.8, 25)
    assert (corners["ss"].vdd, corners["ss"].temp, corners["ss"].process) == (1.6, 100, "ss")


def test_unknown_corner_fails():
    with pytest.raises(PasizeError, match="unknown corner ff"):
        pick_corners(["ff"])


def test_corner_without_lib_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(PasizeError, match="key 'corner\\[0\\].lib' must hold one .lib path"):
        load_corners(path)


def test_garbled_settings_fail(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text("[index\npoints = 7\n")
    with pytest.raises(PasizeError, match="char.toml: not valid TOML"):
        load_settings(path)


@pytest.mark.parametrize("keys, value, good", [(("index", "points"), 7.5, False),
                                              (("index", "points"), 7, True),
                                              (("constraint", "steps"), 8.5, False),
                                              (("constraint", "steps"), 8, True)])
def test_settings_counts_must_be_whole(keys, value, good):
    settings = copy.deepcopy(load_settings())
    settings.table[keys[0]][keys[1]] = value
    read = (lambda: settings.points) if keys[1] == "points" else settings.constraint_steps
    if good:
        assert read() == value and isinstance(read(), int)
    else:
        with pytest.raises(PasizeError, match=rf"\[{keys[0]}\]: key '{keys[1]}' = {value:g} "
                                              rf"must be a whole number"):
            read()


def test_missing_settings_key_fails(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text("[index]\npoints = 7\n")
    with pytest.raises(PasizeError, match="missing key 'slew_min_ns'"):
        load_settings(path).slew_index(pick_corners(["tt"])[0])


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PasizeError, match="extracted netlist not found"):
        read_netlist(Cell("pa15t__inv_2", tmp_path / "none.spice", ["A"], {"Y": "!A"}, 2))


def test_netlist_without_the_pin_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pa15t__inv_2 A VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(PasizeError, match="has no port Y"):
        read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


def test_netlist_devices_and_wiring(tmp_path):
    cell = inverter(tmp_path)
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted(device[0] for device in cell.devices) == ["n", "p"]
    assert cell.wiring["Y"] == pytest.approx(1e-15)


def test_netlist_reads_special_fets_and_continuations(tmp_path):
    """The kit's latches hold special_nfet_01v8 devices; a '+' line continues
    the device before it; the subcircuit name is matched as ngspice does."""
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".SUBCKT PA15T__INV_2 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8\n+ w=2 l=0.15\n"
                       "X1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n.ends\n")
    cell = read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))
    assert cell.devices == [("p", "Y", "A", "VPWR", pytest.approx(2.0)),
                            ("n", "Y", "A", "VGND", pytest.approx(0.36))]


@pytest.mark.parametrize("line", ["X1 Y A VGND VNB nokit_nfet w=1.3 l=0.15",
                                  "X1 Y VGND sky130_fd_pr__diode_pw2nd_05v5 area=0.43"])
def test_netlist_with_an_unknown_instance_fails(tmp_path, line):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pa15t__inv_2 A VGND VNB VPB VPWR Y\n"
                       f"X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15\n{line}\n.ends\n")
    with pytest.raises(PasizeError, match="inv.spice: line 3: 'X1' is not a transistor"):
        read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


def test_netlist_reads_generic_resistors_as_links(tmp_path):
    """The kit's conb_1 ties HI and LO through generic poly resistors, and
    a path passes a resistor as it passes a channel."""
    netlist = tmp_path / "conb.spice"
    netlist.write_text(".subckt kit_conb_1 VGND VNB VPB VPWR HI LO\n"
                       "X0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"
                       "X1 LO VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045\n.ends\n")
    cell = read_netlist(Cell("kit_conb_1", netlist, [], {"HI": "1", "LO": "0"}, 1))
    assert cell.resistors == [("VPWR", "HI"), ("LO", "VGND")] and cell.devices == []
    buffer = tmp_path / "buf.spice"
    buffer.write_text(".subckt kit_buf_1 A VGND VNB VPB VPWR X\n"
                      "X0 M A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                      "X1 M N sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"
                      "X2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    cell = read_netlist(Cell("kit_buf_1", buffer, ["A"], {"X": "A"}, 1))
    settings, corner = load_settings(), pick_corners(["tt"])[0]
    through = char.path_tau_ns(cell, "A", 0.01, settings, corner, end="X")
    assert through == pytest.approx(sum(char.net_tau_ns(cell, net, 0.01, settings, corner)
                                        for net in ("M", "N", "X")))


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pa15t__inv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(PasizeError, match="no subcircuit 'pa15t__inv_2'"):
        read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


# ------------------------------------------------------------------------------
# Functions and arcs
# ------------------------------------------------------------------------------

def test_majority_function():
    majority = Expression("(A&B)|(B&C)|(C&A)", ["A", "B", "C"])
    assert [majority({"A": a, "B": b, "C": c}) for a in (0, 1) for b in (0, 1)
            for c in (0, 1)] == [False, False, False, True, False, True, True, True]


def test_xor_binds_before_and():
    assert Expression("A&B^C", ["A", "B", "C"])({"A": 1, "B": 1, "C": 1}) is False
    assert Expression("!(A&B)", ["A", "B"])({"A": 1, "B": 0}) is True


def test_garbled_function_fails():
    with pytest.raises(PasizeError, match="ends too early"):
        Expression("(A&B", ["A", "B"])
    with pytest.raises(PasizeError, match="holds '%'"):
        Expression("A % B", ["A", "B"])


def test_arcs_and_senses():
    inverter_arcs = arcs(["A"], {"Y": "!A"})
    assert [(arc.related, arc.pin, arc.sense) for arc in inverter_arcs] == [("A", "Y",
                                                                             "negative_unate")]
    majority = arcs(["A", "B", "C"], {"X": "(A&B)|(B&C)|(C&A)"})
    assert {arc.sense for arc in majority} == {"positive_unate"}
    assert [len(arc.cases) for arc in majority] == [2, 2, 2]
    assert arcs(["A", "B"], {"E": "A^B"})[0].sense == "non_unate"


def test_quiet_states_of_a_majority_input():
    assert quiet_states(["A", "B", "C"], {"X": "(A&B)|(B&C)|(C&A)"}, "A") == [
        (("B", 0), ("C", 0)), (("B", 1), ("C", 1))]


def test_function_naming_a_missing_input_fails():
    with pytest.raises(PasizeError, match="function of Y: .*names 'B', which is not an input"):
        arcs(["A"], {"Y": "A&B"})


# ------------------------------------------------------------------------------
# Written records
# ------------------------------------------------------------------------------

def test_record_round_trips_as_json(tmp_path):
    path = tmp_path / "x.json"
    path.write_text(json.dumps(record()))
    check_record(json.loads(path.read_text()), path)


# ------------------------------------------------------------------------------
# Supply energy and its tail
# ------------------------------------------------------------------------------

def quiet_point():
    """A point with a step input whose second half lasts 1 ns."""
    return char.Point("p", "A", {"A": 0}, 0.0005, 0.0, 1.0, 0.001, [], {})


def energies_with_tail(tail_fj):
    """Each half draws 1 fJ at 1 V, and the second ends with the given tail."""
    settings = load_settings()
    point = quiet_point()
    values = {"q1": -1e-15, "q2": -1e-15, "i1": 0.0, "i2": -tail_fj * 1e-15 / 1e-9}
    return char.half_energies(point, values, 1.0, lambda state: 0.0, settings)


def test_tail_just_under_the_limit_is_kept():
    share = load_settings().get("window", "tail_pct") / 100
    floor = load_settings().get("window", "tail_floor_fj")
    energies = energies_with_tail((share * 2.0 + floor) * 0.99)
    assert energies == pytest.approx((1e-3, 1e-3))


def test_tail_just_past_the_limit_is_run_again():
    share = load_settings().get("window", "tail_pct") / 100
    floor = load_settings().get("window", "tail_floor_fj")
    assert energies_with_tail((share * 2.0 + floor) * 1.01) is None


def test_leakage_of_each_state_is_subtracted():
    """1 nA before the edge and 3 nA after it, at 1 V, over 1 ns halves."""
    settings = load_settings()
    point = quiet_point()
    leakage = {0: 1e-9, 1: 3e-9}
    values = {"q1": -10e-15, "q2": -10e-15, "i1": -3e-9, "i2": -1e-9}
    first, second = char.half_energies(point, values, 1.0,
                                       lambda state: leakage[state["A"]], settings)
    lead = char.LEAD_NS
    assert first == pytest.approx(10e-3 - (1 * lead + 3 * 1.0) * 1e-6)
    assert second == pytest.approx(10e-3 - 1 * 1.0 * 1e-6)


def test_leakage_lookup_by_state():
    cell = Cell("x_1", "x.spice", ["A", "B"], {"Y": "A&B"}, 1)
    lookup = char.leakage_lookup(cell, pick_corners(["tt"])[0],
                                 [{"when": "!A&!B", "value": 1.8}, {"when": "!A&B", "value": 3.6},
                                  {"when": "A&!B", "value": 5.4}, {"when": "A&B", "value": 7.2}])
    assert lookup({"B": 1, "A": 0}) == pytest.approx(2e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("names", [[], ["tt", "tt"]])
def test_empty_or_repeated_corners_fail(names):
    with pytest.raises(PasizeError, match="must be given once each"):
        pick_corners(names)


@pytest.mark.parametrize("text, value", [("1meg", 1e6), ("2.5f", 2.5e-15), ("1.2e-17", 1.2e-17),
                                         ("-3u", -3e-6)])
def test_spice_numbers(text, value):
    assert char.spice_number(text, "x") == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.0.0", "x1", "1q"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(PasizeError, match="x: "):
        char.spice_number(text, "x")


def test_garbled_width_names_the_line(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt pa15t__inv_2 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0.0 l=0.15\n.ends\n")
    with pytest.raises(PasizeError, match="inv.spice: line 2: cannot read the number '1.0.0'"):
        read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


def test_undecodable_netlist_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_bytes(b".subckt pa15t__inv_2 A\n\xff\xfe\n")
    with pytest.raises(PasizeError, match="inv.spice: cannot be read"):
        read_netlist(Cell("pa15t__inv_2", netlist, ["A"], {"Y": "!A"}, 2))


def test_kit_without_combined_models_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PasizeError, match="the kit's combined models are missing"):
        char.header("title", "nokit", "tt", 25, tmp_path / "x.spice")


def test_kit_that_is_not_there_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PasizeError, match="kit 'nokit' is not under PDK_ROOT"):
        char.header("title", "nokit", "tt", 25, tmp_path / "x.spice")


def test_capacitance_entry_just_past_the_index_fails(tmp_path):
    path = tmp_path / "char.toml"
    text = (load_settings().path.read_text()
            .replace("slew_entry = 3", "slew_entry = 7"))
    path.write_text(text)
    with pytest.raises(PasizeError, match="'capacitance.slew_entry' = 7 must be a whole index"):
        load_settings(path).entry("slew_entry")
    assert load_settings().entry("slew_entry") == 3


# ------------------------------------------------------------------------------
# Window estimate
# ------------------------------------------------------------------------------

def chain_cell(tmp_path, body, outputs):
    netlist = tmp_path / "chain.spice"
    netlist.write_text(f".subckt chain_1 A VGND VNB VPB VPWR {' '.join(outputs)}\n{body}\n.ends\n")
    return read_netlist(Cell("chain_1", netlist, ["A"], {pin: "A" for pin in outputs}, 1))


BUFFER = ("X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
          "X1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
          "X2 X m VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
          "X3 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15")


def test_path_sums_the_stages(tmp_path):
    cell = chain_cell(tmp_path, BUFFER, ["X"])
    settings, corner = load_settings(), pick_corners(["tt"])[0]
    inner = char.net_tau_ns(cell, "m", 0.01, settings, corner)
    output = char.net_tau_ns(cell, "X", 0.01, settings, corner)
    assert char.path_tau_ns(cell, "A", 0.01, settings, corner, "X") == pytest.approx(inner + output)
    assert output > char.net_tau_ns(cell, "X", 0.0, settings, corner)


def test_path_runs_up_a_series_stack(tmp_path):
    # B drives the inner node of the n stack, which reaches Y through MN of A
    stack = ("X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
             "X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15")
    netlist = tmp_path / "nand.spice"
    netlist.write_text(f".subckt nand_1 A B VGND VNB VPB VPWR Y\n{stack}\n.ends\n")
    cell = read_netlist(Cell("nand_1", netlist, ["A", "B"], {"Y": "!(A&B)"}, 1))
    settings, corner = load_settings(), pick_corners(["tt"])[0]
    inner = char.net_tau_ns(cell, "n1", 0.01, settings, corner)
    output = char.net_tau_ns(cell, "Y", 0.01, settings, corner)
    assert char.path_tau_ns(cell, "B", 0.01, settings, corner, "Y") == pytest.approx(inner + output)


def test_path_through_a_loop_ends(tmp_path):
    loop = BUFFER + ("\nX4 m X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                     "X5 m X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    cell = chain_cell(tmp_path, loop, ["X"])
    settings, corner = load_settings(), pick_corners(["tt"])[0]
    assert char.path_tau_ns(cell, "A", 0.01, settings, corner, "X") > 0


def test_path_to_a_net_out_of_reach_is_zero(tmp_path):
    cell = chain_cell(tmp_path, BUFFER, ["X"])
    settings, corner = load_settings(), pick_corners(["tt"])[0]
    assert char.path_tau_ns(cell, "X", 0.01, settings, corner, "m") == 0.0


# ------------------------------------------------------------------------------
# Latch constraints
# ------------------------------------------------------------------------------

def search(kind="setup", new=1):
    return char.Search("s", kind, new, {"GATE": 0.1, "D": 0.1}, 0.0005, 0.001, 1.0, "0",
                       0.2, 3, {})


def search_blocks(runs):
    """Blocks of the bracket and bisection runs, each as (gap in ns, Q at the end, Q's peak)."""
    return {f"s_{index}": {"gap": gap * 1e-9, "qend": end, "qpeak": peak}
            for index, (gap, end, peak) in enumerate(runs)}


@pytest.mark.parametrize("order", [1, -1])
def test_setup_is_the_least_passing_gap_in_either_order(order):
    runs = [(0.2, 1.8, 1.8), (-0.2, 0.0, 0.0), (0.0, 0.0, 0.0), (0.1, 1.8, 1.8), (0.05, 1.8, 1.8)]
    blocks = search_blocks(runs[:2] + runs[2:][::order])
    result = search().result(blocks, pick_corners(["tt"])[0], load_settings(), None)
    assert result["value"] == pytest.approx(0.05)


def test_hold_with_a_glitch_just_past_half_fails_the_run():
    vdd = pick_corners(["tt"])[0].vdd
    runs = [(0.2, 0.0, 0.49 * vdd), (-0.2, 1.8, 1.8), (0.0, 0.0, 0.51 * vdd),
            (0.1, 0.0, 0.0), (0.05, 0.0, 0.0)]
    result = search("hold", 1).result(search_blocks(runs), pick_corners(["tt"])[0],
                                      load_settings(), None)
    assert result["value"] == pytest.approx(0.05)


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
@pytest.mark.parametrize("new", [0, 1])
def test_ngspice_condition_and_result_judge_alike(kind, new):
    """Q just either side of each margin, judged by the condition that ngspice
    evaluates and by the re-judgement of the printed values."""
    vdd = pick_corners(["tt"])[0].vdd
    probe = search(kind, new)
    condition = probe.passes(vdd, 1 - new).replace(" gt ", " > ").replace(" lt ", " < ")
    levels = sorted({fraction * vdd for margin in (probe.END_MARGIN, probe.PEAK_MARGIN)
                     for fraction in (margin - 0.01, margin + 0.01, 1 - margin - 0.01,
                                      1 - margin + 0.01, 0.0, 1.0)})
    verdicts = set()
    for qend in levels:
        for qpeak in levels:
            spice = bool(eval(condition, {"qend": qend, "qpeak": qpeak}))
            assert spice == probe.works(qend, qpeak, vdd), (qend, qpeak, condition)
            verdicts.add(spice)
    assert verdicts == {True, False}


def test_search_without_a_failing_run_is_unbracketed():
    runs = [(gap, 1.8, 1.8) for gap in (0.2, -0.2, 0.0, -0.1, -0.15)]
    assert search().result(search_blocks(runs), pick_corners(["tt"])[0],
                           load_settings(), None) is None


def test_search_with_a_pass_under_a_failure_is_refused():
    runs = [(0.2, 1.8, 1.8), (-0.2, 1.8, 1.8), (0.0, 0.0, 0.0), (0.1, 1.8, 1.8), (0.05, 0.0, 0.0)]
    assert search().result(search_blocks(runs), pick_corners(["tt"])[0],
                           load_settings(), None) is None


def test_search_with_a_missing_run_is_refused():
    runs = [(0.2, 1.8, 1.8), (-0.2, 0.0, 0.0), (0.0, 0.0, 0.0), (0.1, 1.8, 1.8), (0.05, 1.8, 1.8)]
    blocks = search_blocks(runs)
    blocks["s_3"]["qend"] = None
    assert search().result(blocks, pick_corners(["tt"])[0], load_settings(), None) is None


@pytest.mark.parametrize("entries, good", [([0, 3, 6], True), ([0, 3, 7], False),
                                           ([3, 0, 6], False), (["0", 3, 6], False)])
def test_constraint_entries_up_to_the_last_index(tmp_path, entries, good):
    text = (char.SETTINGS_PATH.read_text().replace("entries = [0, 3, 6]",
                                                   f"entries = {json.dumps(entries)}"))
    path = tmp_path / "settings.toml"
    path.write_text(text)
    settings = load_settings(path)
    if good:
        assert settings.constraint_entries() == entries
    else:
        with pytest.raises(PasizeError, match="constraint.entries"):
            settings.constraint_entries()


def test_latch_leakage_names_the_stored_level():
    cell = Cell("x_1", "x.spice", ["D", "GATE"], {"Q": "IQ"}, 1,
                latch={"enable": "GATE", "data_in": "D"})
    assert char.when(char.with_state(cell, {"D": 1, "GATE": 1})) == "D&GATE&Q"
    assert char.when(char.with_state(cell, {"D": 1, "GATE": 0, "Q": 0})) == "D&!GATE&!Q"
    with pytest.raises(PasizeError, match="stored level"):
        char.with_state(cell, {"D": 1, "GATE": 0})


def latch_cell():
    return Cell("x_1", "x.spice", ["D", "GATE"], {"Q": "IQ"}, 1,
                latch={"enable": "GATE", "data_in": "D", "state": "IQ", "state_n": "IQ_N"})


@pytest.mark.parametrize("rise, fall", [(0.4, 0.6), (0.6, 0.4)])
def test_pulse_width_is_the_greater_of_writing_1_and_0(tmp_path, rise, fall):
    cell, corner, settings = latch_cell(), pick_corners(["tt"])[0], load_settings()
    jobs = char.latch_jobs(cell, corner, settings, tmp_path)
    by_group = {job.group: job for job in jobs}
    results = {(job.group, point.name): {"value": 0.1}
               for job in jobs if job.group.startswith(("setup", "hold")) for point in job.points}
    results["pulse", "pulse_rise"] = {"value": rise}
    results["pulse", "pulse_fall"] = {"value": fall}
    constraints = char.latch_constraints(cell, corner, settings, by_group, results)
    (width,) = [entry for entry in constraints if entry["timing_type"] == "min_pulse_width"]
    assert width["rise_constraint"] == [0.6]
    assert width["index_1"] == [settings.slew_index(corner)[-1]]


# ------------------------------------------------------------------------------
# Held leakage retry
# ------------------------------------------------------------------------------

class HeldPoint:
    def __init__(self, name):
        self.name = name
        self.meta = {"kind": "held", "state": {"D": 0, "GATE": 0, "Q": 0}}


class HeldJob:
    def __init__(self, points):
        self.points = points
        self.cell = Cell("latch_1", "latch.spice", ["D", "GATE"], {"Q": "IQ"}, 1)
        self.corner = pick_corners(["tt"])[0]


@pytest.mark.parametrize("second, settles", [(0.25, True), (None, False)])
def test_unsettled_held_leakage_takes_the_wider_retry(monkeypatch, second, settles):
    # The first deck leaves held_00 unsettled, and the retry deck gives second
    monkeypatch.setattr(char, "parse_blocks", lambda deck, status, log: {"held_00": deck})
    monkeypatch.setattr(char, "operating_states", lambda cell: [])
    monkeypatch.setattr(char, "when", lambda state: "!D&!GATE")
    monkeypatch.setattr(char, "held_leakage",
                        lambda point, blocks, corner, cell: None if blocks == "first.sp" else second)
    job = HeldJob([HeldPoint("held_00")])
    calls = []

    def retried(names):
        calls.append(names)
        return HeldJob([HeldPoint("held_00")]), ("retry.sp", 0, "")

    if settles:
        assert char.leakage_results(job, ("first.sp", 0, ""), retried) == \
            [{"when": "!D&!GATE", "value": 0.25}]
    else:
        with pytest.raises(PasizeError, match="retry.sp: the supply current of held_00 has not settled"):
            char.leakage_results(job, ("first.sp", 0, ""), retried)
    assert calls == [["held_00"]]


# ------------------------------------------------------------------------------
# Held leakage
# ------------------------------------------------------------------------------

def held_point(settings=None, name="held_00"):
    points = char.latch_pin_points(latch_cell(), pick_corners(["tt"])[0],
                                   settings or load_settings())
    (point,) = [point for point in points if point.name == name]
    return point


def held_values(point, first, second, q=0.0):
    """Measures of a held point whose halves draw first and second amperes."""
    (start1, _, end1, _, _), (start2, _, end2, _, _) = point.energy_windows()
    return {"q1": -first * (end1 - start1) * 1e-9, "q2": -second * (end2 - start2) * 1e-9,
            "i1": -first, "i2": -second, "end_q": q}


def test_held_windows_are_the_last_half_and_the_quarter_before():
    point, settings = held_point(), load_settings()
    hold = settings.by_corner("leakage", "held_ns", corner=pick_corners(["tt"])[0])
    (start1, _, end1, _, _), (start2, _, end2, _, _) = point.energy_windows()
    assert end1 == start2
    assert end2 - start2 == pytest.approx(hold / 2)
    assert end1 - start1 == pytest.approx(hold / 4)
    assert any(f"at={end2:.6g}n" in line and "end_q" in line for line in point.measures)


@pytest.mark.parametrize("first, second, settles", [
    (20e-12, 20e-12, True),
    (20.98e-12, 20e-12, True), (19.02e-12, 20e-12, True),
    (21.02e-12, 20e-12, False), (18.98e-12, 20e-12, False),
    (40e-12, 20e-12, False)])
def test_held_leakage_takes_the_last_half_once_settled(first, second, settles):
    point, corner = held_point(), pick_corners(["tt"])[0]
    value = char.held_leakage(point, held_values(point, first, second), corner, latch_cell())
    if settles:
        assert value == pytest.approx(second * corner.vdd * 1e9)
    else:
        assert value is None


@pytest.mark.parametrize("change", ["lost", "missing", "none"])
def test_held_leakage_fails_where_q_is_lost_or_a_measure_missing(change):
    point, corner = held_point(), pick_corners(["tt"])[0]
    values = held_values(point, 20e-12, 20e-12)
    if change == "lost":
        values["end_q"] = 0.2 * corner.vdd
    elif change == "missing":
        del values["q2"]
    else:
        values = None
    assert char.held_leakage(point, values, corner, latch_cell()) is None


@pytest.mark.parametrize("held, good", [(20000, True), (1.0, False), (None, False)])
def test_held_time_must_pass_ten_write_gaps(held, good):
    settings = copy.deepcopy(load_settings())
    if held is None:
        del settings.table["leakage"]["held_ns"]["tt"]
    else:
        settings.table["leakage"]["held_ns"]["tt"] = held
    if good:
        assert held_point(settings).energy_windows()[1][1] > 0
    else:
        with pytest.raises(PasizeError, match="held_ns"):
            held_point(settings)
