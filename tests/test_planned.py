# ==============================================================================
# test_planned.py    generator cases of cells still to come
# ==============================================================================

import sys
from pathlib import Path

import pytest

from conftest import write_sizes
from pasize import PasizeError
from pasize.layout import build
from pasize.sizes import load_sizes

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import planned  # noqa: E402

# Each case fails with the generator as it stands. The mark is strict, so a
# case that starts to pass fails the run until its pending row is removed.


def miss(row):
    return pytest.mark.xfail(strict=True, raises=PasizeError,
                             reason=f"listed miss {row} in signoff/pending")


def draw_case(topology, tmp_path, template, rules, width_n=1.0, width_p=1.5):
    path = write_sizes(tmp_path / "sizes.toml",
                       {group: width_n if group.startswith("n") else width_p
                        for group in topology.groups})
    sizes = load_sizes(path, topology.groups, rules)
    return build(topology, topology.widths(sizes, template, rules, path), template, rules)


def test_buffer_with_two_output_fingers_routes(tmp_path, template, rules):
    draw_case(planned.BUFFER, tmp_path, template, rules, width_n=2.6, width_p=4.0)


@miss("pasize:generator:dice_channel")
def test_dice_core_routes_in_the_channel(tmp_path, template, rules):
    draw_case(planned.DICE, tmp_path, template, rules)


@miss("pasize:router:met1_trunks")
def test_majority_gate_routes(tmp_path, template, rules):
    draw_case(planned.MAJORITY, tmp_path, template, rules)


def test_seed_a_up_step_draws(tmp_path, template, rules):
    # Seed A with the pfet stepped up 25% (3.5 to 4.375 um): three p fingers
    # over one n finger
    from pasize.topology import topology
    cell = topology("inv_2", template)
    canvas, _ = draw_case(cell, tmp_path, template, rules, width_n=1.0, width_p=4.375)
    assert canvas.on("poly")
