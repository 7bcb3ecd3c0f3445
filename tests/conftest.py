# ==============================================================================
# conftest.py    shared fixtures of the pasize tests
# ==============================================================================

import json
import os
import re
import subprocess

import pytest

from pasize.rules import Rules
from pasize.template import load_template


@pytest.fixture
def rules():
    return Rules()


@pytest.fixture
def template(rules):
    return load_template(rules=rules)


def write_sizes(path, widths, fingers=8):
    """A sizes file with one width per group."""
    lines = []
    for group, width in widths.items():
        lines += [f"[{group}]", f"width = {width}", f"max_fingers = {fingers}", ""]
    path.write_text("\n".join(lines))
    return path


# ------------------------------------------------------------------------------
# Separate ngspice runs
# ------------------------------------------------------------------------------

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def load_record(record, netlist):
    """A characterised record that a cross-check compares, with the
    extracted netlist that its deck simulates, or a failure naming them."""
    if not record.is_file() or not netlist.is_file():
        pytest.fail(f"{record} or {netlist} is missing: run 'make views' first")
    return json.loads(record.read_text())


def models_path():
    return f"{os.environ['PDK_ROOT']}/{MODELS}"


def run_spice(folder, name, deck, wanted):
    """Runs a hand-written deck, which must echo 'done', and returns its printed values."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "done" in log, log[-2000:]
    values = {key: float(value) for key, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    for key in wanted:
        assert key in values, f"no {key} in {log[-2000:]}"
    return values
