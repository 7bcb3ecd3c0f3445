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
