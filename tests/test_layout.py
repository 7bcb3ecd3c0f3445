# ==============================================================================
# test_layout.py    drawn widths and pins of the case cells
# ==============================================================================

import pytest

from conftest import write_sizes
from pasize import ROOT
from pasize.layout import build
from pasize.sizes import load_sizes
from pasize.topology import topology, topology_file

CASES = ROOT / "tests" / "cases"


def draw_case(cell, tmp_path, template, rules, width_n, width_p):
    path = write_sizes(tmp_path / "sizes.toml",
                       {group: width_n if group.startswith("n") else width_p
                        for group in cell.groups})
    sizes = load_sizes(path, cell.groups, rules)
    return build(cell, cell.widths(sizes, template, rules, path), template, rules)


# ------------------------------------------------------------------------------
# Widths in sites
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, width_n, width_p, sites", [
    ("buf_2",        2.6, 4.0,   7),
    ("dice_core_1",  1.0, 1.5,   6),
    ("maj3_1",       1.0, 1.5,   8),
])
def test_case_cell_width(tmp_path, template, rules, name, width_n, width_p, sites):
    path = CASES / f"{name}.py"
    cell = topology_file(path) if path.exists() else topology(name, template)
    canvas, width = draw_case(cell, tmp_path, template, rules, width_n, width_p)
    assert width == sites * 460
    labels = [text for layer, text, _, _ in canvas.labels if layer == "li1.label"]
    assert set(labels) == set(cell.signals)
    for net, (tracks, reason) in canvas.pins.items():
        assert len(tracks) == labels.count(net) == (1 if reason else 2)
        assert len(set(tracks)) == len(tracks)


def test_seed_a_up_step_draws(tmp_path, template, rules):
    # Seed A with the pfet stepped up 25% (3.5 to 4.375 um): three p fingers
    # over one n finger
    cell = topology("inv_2", template)
    canvas, width = draw_case(cell, tmp_path, template, rules, 1.0, 4.375)
    gates = [shape for shape in canvas.on("poly") if shape.box[1] < 4000 < shape.box[3]]
    assert len(gates) == 3
    assert width == 4 * 460


def test_router_figures_are_kept(tmp_path, template, rules):
    cell = topology("inv_2", template)
    canvas, _ = draw_case(cell, tmp_path, template, rules, 1.3, 2.0)
    assert canvas.stats["rounds"] >= 1
    assert canvas.stats["nodes"] > 0 and canvas.stats["edges"] > canvas.stats["nodes"]


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("groups, tallest", [(("n", "p"), "p"), (("p", "n"), "p")])
def test_fold_takes_the_tallest_group_in_either_order(template, rules, groups, tallest):
    # p at 1.9 of 1.95 um stands taller than n at 1.6 of 1.655 um
    from pasize.layout import Frame, fold
    cell = topology_file(CASES / "clkinv_1.py")
    cell.groups = groups
    group, widths = fold(cell, {"n": (1, 1.6), "p": (1, 1.9)}, {}, Frame(template, rules))
    assert group == tallest
    assert widths == {"n": (1, 1.6), "p": (2, 0.95)}


@pytest.mark.parametrize("n, p, folded", [((1, 1.65), (1, 1.9), "n"), ((1, 1.6), (1, 1.9), "p")])
def test_fold_takes_the_greater_ratio(template, rules, n, p, folded):
    from pasize.layout import Frame, fold
    cell = topology_file(CASES / "clkinv_1.py")
    group, _ = fold(cell, {"n": n, "p": p}, {}, Frame(template, rules))
    assert group == folded


@pytest.mark.parametrize("limits, widths", [({"n": 1, "p": 1}, {"n": (1, 1.6), "p": (1, 1.9)}),
                                            ({}, {"n": (1, 0.83), "p": (1, 0.83)})])
def test_fold_stops_at_the_finger_limit_and_minimum_width(template, rules, limits, widths):
    # 0.83 um halves to 0.415 um, under difftap.2
    from pasize.layout import Frame, fold
    cell = topology_file(CASES / "clkinv_1.py")
    assert fold(cell, widths, limits, Frame(template, rules)) is None


def test_tall_clocked_inverter_is_folded(tmp_path, template, rules):
    # At the finger maxima the split column's two contacts find no room
    cell = topology_file(CASES / "clkinv_1.py")
    canvas, _ = draw_case(cell, tmp_path, template, rules, 1.655, 1.95)
    assert canvas.folds
    assert sum(canvas.folds.values()) >= 1
    for group, count in canvas.folds.items():
        assert canvas.widths[group][0] == 1 + count


def test_cell_that_routes_at_no_folding_names_the_groups(tmp_path, template, rules):
    from pasize import PasizeError
    cell = topology_file(CASES / "clkinv_1.py")
    path = write_sizes(tmp_path / "sizes.toml", {"n": 1.655, "p": 1.95}, fingers=1)
    sizes = load_sizes(path, cell.groups, rules)
    with pytest.raises(PasizeError, match=r"clkinv_1: no plan routes at any folding "
                                          r"\(groups folded: none; \d+ attempts\)"):
        build(cell, cell.widths(sizes, template, rules, path), template, rules, {"n": 1, "p": 1})


@pytest.mark.parametrize("width_n, width_p", [(1.735, 2.0), (1.73, 1.995)])
def test_gr4_widths_draw(tmp_path, template, rules, width_n, width_p):
    # Both widths pass the finger maxima and split into two fingers
    cell = topology("inv_2", template)
    canvas, width = draw_case(cell, tmp_path, template, rules, width_n, width_p)
    assert canvas.widths["n"][0] == 2 and canvas.widths["p"][0] == 2
    assert width == 3 * 460
