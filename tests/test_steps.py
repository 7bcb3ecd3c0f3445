# ==============================================================================
# test_steps.py    test cells drawn after one 25% sweep step
# ==============================================================================

import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from functools import cache

import pytest

from pasize import ROOT, PasizeError
from pasize.layout import build
from pasize.rules import Rules
from pasize.sizes import load_sizes
from pasize.template import load_template
from pasize.topology import CELLS, topology_file

CASES   = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
PREFIX  = "pasize:step:"
SEEDS   = ("seed_a", "seed_b")
STEPS   = {"up": 1.25, "down": 0.75}

# The library inv_2 has no sizes file per seed (seed times 2), and maj3_1
# starts from its library sizes at seed B
INV_2 = {"seed_a": {"n": 2.0, "p": 7.0},
         "seed_b": {"n": 1.3, "p": 2.0}}
LIBRARY = {"maj3_1": {"seed_a": CASES / "maj3_1_seed_a.toml",
                      "seed_b": ROOT / "sizes" / "maj3_1.toml"}}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def step_cells():
    """Topology file of every test cell of the builds table, and None for
    the library cells inv_2 and maj3_1."""
    with open(CASES / "builds.toml", "rb") as handle:
        table = tomllib.load(handle)
    cells = {cell: CASES / entry["topology"] for cell, entry in table["cells"].items()}
    return {**cells, "inv_2": None, **{cell: None for cell in LIBRARY}}


def load_topology(path, cell):
    return topology_file(path) if path else CELLS[cell]


def seed_sizes(cell, seed):
    """Width and finger limit of each group at one seed."""
    if cell == "inv_2":
        return {group: {"width": width, "max_fingers": 8} for group, width in INV_2[seed].items()}
    path = LIBRARY[cell][seed] if cell in LIBRARY else CASES / f"{cell}_{seed}.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def step_cases():
    """(cell, topology file, seed, group, direction) by row key."""
    cases = {}
    for cell, path in step_cells().items():
        for seed in SEEDS:
            for group in load_topology(path, cell).groups:
                for direction in STEPS:
                    cases[f"{cell}:{seed}:{group}:{direction}"] = (cell, path, seed, group, direction)
    return cases


CASE_KEYS = list(step_cases())


def listed_steps():
    """Step rows of the pending list, pasize:step:CELL:SEED:GROUP:DIRECTION."""
    rows = set()
    for line in PENDING.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(PREFIX):
            rows.add(key)
    return rows


# ------------------------------------------------------------------------------
# Drawing in worker processes
# ------------------------------------------------------------------------------

@cache
def kit():
    rules = Rules()
    return load_template(rules=rules), rules


def stepped(width, direction, rules):
    """Width after one step, on the grid and no narrower than difftap.2."""
    width = rules.snap(width * STEPS[direction])
    return max(width, rules["difftap.2"])


def draw_step(case, folder):
    """Sites and folds of one stepped cell, or the error text when it does not draw."""
    cell, path, seed, group, direction = case
    template, rules = kit()
    sizes = seed_sizes(cell, seed)
    sizes[group] = {**sizes[group], "width": stepped(sizes[group]["width"], direction, rules)}

    sizes_path = folder / f"{cell}_{seed}_{group}_{direction}.toml"
    lines = []
    for name, entry in sizes.items():
        lines += [f"[{name}]", f"width       = {entry['width']}",
                  f"max_fingers = {entry['max_fingers']}", ""]
    sizes_path.write_text("\n".join(lines))

    try:
        topology = load_topology(path, cell)
        loaded = load_sizes(sizes_path, topology.groups, rules)
        limits = {name: entry["max_fingers"] for name, entry in loaded.items()}
        widths = topology.widths(loaded, template, rules, sizes_path)
        canvas, width = build(topology, widths, template, rules, limits)
    except PasizeError as error:
        return {"error": str(error)}

    # A crash is returned as text too, so that it fails its own case and
    # not the whole module through the fixture
    except Exception as error:
        return {"error": f"{type(error).__name__}: {error}"}
    return {"sites": round(width / 1000 / template.site_width), "folds": canvas.folds}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    cases = step_cases()
    with ProcessPoolExecutor(max_workers=os.cpu_count()) as pool:
        futures = {key: pool.submit(draw_step, case, folder) for key, case in cases.items()}
        return {key: future.result() for key, future in futures.items()}


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", CASE_KEYS)
def test_step_draws(drawn, key):
    row = PREFIX + key
    result = drawn[key]
    if "error" in result:
        assert row in listed_steps(), f"{key} does not draw: {result['error']}"
    else:
        assert row not in listed_steps(), f"{key} draws, so the row {row} must be removed"


def test_step_rows_name_cases():
    stale = sorted(listed_steps() - {PREFIX + key for key in CASE_KEYS})
    assert not stale, f"rows that name no step case: {', '.join(stale)}"
