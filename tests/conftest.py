# ==============================================================================
# conftest.py    shared fixtures of the pasize tests
# ==============================================================================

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
        lines += [f"[{group}]", f"width = {width}", f"fingers = {fingers}", ""]
    path.write_text("\n".join(lines))
    return path
