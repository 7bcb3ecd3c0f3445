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
    ("maj_mirror_1", 1.0, 1.5,   8),
])
def test_case_cell_width(tmp_path, template, rules, name, width_n, width_p, sites):
    cell = topology_file(CASES / f"{name}.py")
    canvas, width = draw_case(cell, tmp_path, template, rules, width_n, width_p)
    assert width == sites * 460
    assert sorted(text for layer, text, _, _ in canvas.labels if layer == "li1.label") == \
        sorted(cell.signals)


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
