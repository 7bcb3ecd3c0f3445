# ==============================================================================
# test_compare.py    kit comparison rows and pin maps
# ==============================================================================

import pytest

from pasize import PasizeError
from pasize.char import Cell
from pasize.compare import device_models, kit_cell, macro_size, report_text, rows_of

TABLE = [[0.1] * 7 for _ in range(7)]
MODELS = {"ours": ["sky130_fd_pr__nfet_01v8"], "kit": []}


def record(name, outputs):
    arcs = [{"related_pin": "A", "pin": pin, "cell_rise": TABLE, "cell_fall": TABLE,
             "rise_transition": TABLE, "fall_transition": TABLE, "rise_power": TABLE,
             "fall_power": TABLE} for pin in outputs]
    return {"cell": name, "slew_index": [0.01 * 2 ** step for step in range(7)],
            "load_index": [0.0005 * 3 ** step for step in range(7)], "arcs": arcs,
            "leakage": [{"when": "!A", "value": 1.0}, {"when": "A", "value": 2.0}],
            "pins": {"A": {"direction": "input", "rise_capacitance": 0.002,
                           "fall_capacitance": 0.003}}}


def test_rows_take_the_larger_pin_capacitance():
    assert rows_of(record("x", ["X"]), 1.0)["A_capacitance_pf"] == 0.003


def test_output_without_a_kit_counterpart_is_written_blank():
    records = {"tt": {"ours": record("ours", ["X", "E"]), "kit": record("kit", ["X"])}}
    text = report_text("vote3e_2", "ours", "kit", records, {"ours": 2.0, "kit": 1.0}, "run", MODELS)
    rows = [line.split(",") for line in text.splitlines() if line.startswith("tt,")]
    blank = [row for row in rows if "_E_" in row[1]]
    assert blank and all(row[3:] == ["", ""] for row in blank)
    assert ["tt", "area_um2", "2", "1", "2.000"] in rows


def test_kit_figure_that_ours_lacks_fails():
    records = {"tt": {"ours": record("ours", ["X"]), "kit": record("kit", ["X", "E"])}}
    with pytest.raises(PasizeError, match="kit gives figures that ours lacks at tt"):
        report_text("vote3e_2", "ours", "kit", records, {"ours": 2.0, "kit": 1.0}, "run", MODELS)


def test_kit_cell_keeps_the_outputs_it_has(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "kit_2.spice").write_text(
        ".subckt kit_2 A B C VGND VNB VPB VPWR X\n"
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    ours = Cell("ours_2", tmp_path / "ours.spice", ["A", "B", "C"],
                {"X": "(A&B)|(B&C)|(C&A)", "E": "!((A&B&C)|(!A&!B&!C))"}, 2)
    assert kit_cell(ours, "kit_2", tmp_path, "sky130A").functions == {"X": ours.functions["X"]}


def test_kit_cell_with_no_shared_output_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "kit_2.spice").write_text(".subckt kit_2 A VGND VNB VPB VPWR Z\n"
                                                        ".ends\n")
    ours = Cell("ours_2", tmp_path / "ours.spice", ["A"], {"Y": "!A"}, 2)
    with pytest.raises(PasizeError, match="has none of the outputs of ours_2"):
        kit_cell(ours, "kit_2", tmp_path, "sky130A")


def test_macro_size_and_a_missing_macro(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("VERSION 5.7 ;\nMACRO a\n  SIZE 1.380 BY 5.100 ;\nEND a\nEND LIBRARY\n")
    assert macro_size(path, "a") == (1.38, 5.1)
    with pytest.raises(PasizeError, match="x.lef: no MACRO b"):
        macro_size(path, "b")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("VERSION 5.7 ;\nMACRO a\n  CLASS CORE ;\nEND a\nEND LIBRARY\n")
    with pytest.raises(PasizeError, match="x.lef: MACRO a has no SIZE"):
        macro_size(path, "a")


def test_device_models_of_a_netlist():
    text = (".subckt c A VGND VPWR Y\n"
            "X0 VPWR Y sky130_fd_pr__res_generic_po w=0.48 l=0.045\n"
            "x1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            "X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "Cw0 A Y 1e-17\n.ends\n")
    assert device_models(text) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                   "sky130_fd_pr__res_generic_po"]


def test_report_names_the_devices_of_both_cells():
    records = {"tt": {"ours": record("ours", ["X"]), "kit": record("kit", ["X"])}}
    text = report_text("inv_2", "ours", "kit", records, {"ours": 2.0, "kit": 1.0}, "run", MODELS)
    assert "Devices: kit with no device and ours with sky130_fd_pr__nfet_01v8." in text


def test_constraints_give_their_middle_entries():
    table = [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]]
    latch = record("x", ["Q"])
    latch["constraints"] = [
        {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
         "rise_constraint": table, "fall_constraint": [row[::-1] for row in table]},
        {"pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width",
         "rise_constraint": [1.5]}]
    rows = rows_of(latch, 1.0)
    assert rows["D_GATE_setup_falling_rise_ns"] == 0.5
    assert rows["D_GATE_setup_falling_fall_ns"] == 0.5
    assert rows["GATE_GATE_min_pulse_width_rise_ns"] == 1.5


def test_kit_latch_takes_our_latch_pins(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "kit_1.spice").write_text(
        ".subckt kit_1 D GATE VGND VNB VPB VPWR Q\n"
        "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    latch = {"state": "IQ", "state_n": "IQ_N", "enable": "GATE", "data_in": "D"}
    ours = Cell("ours_1", tmp_path / "ours.spice", ["D", "GATE"], {"Q": "IQ"}, 1, latch=latch)
    assert kit_cell(ours, "kit_1", tmp_path, "sky130A").latch == latch
