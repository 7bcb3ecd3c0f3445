# ==============================================================================
# test_bench.py    what the project's benches share
# ==============================================================================

import pytest

from pasize.bench import BenchError, first_error, setting


def test_setting_that_signoff_did_not_pass_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert setting("SIGNOFF_VDD") == "1.8"
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(BenchError, match=r"\$SIGNOFF_VDD is not set"):
        setting("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError, match=r"\$SIGNOFF_VDD is not set"):
        setting("SIGNOFF_VDD")


@pytest.mark.parametrize("log, found", [
    ("Circuit: x\nleak = 1e-9\n", None),
    ("Note: no errors here\nError: unknown subckt: xdut\nfatal: second\n",
     "Error: unknown subckt: xdut"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
     "doAnalyses: TRAN:  Timestep too small; time = 1e-9"),
    ("  FATAL: out of memory\n", "FATAL: out of memory"),
])
def test_first_error_line_of_a_log(log, found):
    assert first_error(log) == found
