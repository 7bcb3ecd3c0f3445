# ==============================================================================
# test_run_cases.py    listed misses and failures of the case runner
# ==============================================================================

import subprocess

import pytest

import run_cases
from pasize import PasizeError

TABLE = {"cells": {"nand2_1": {"topology": "nand2_1.py", "sizes": "nand2_1_seed_b.toml"}},
         "build": {"seed_b": {}, "seed_a": {"nand2_1": "nand2_1_seed_a.toml"}}}


@pytest.fixture
def runner(monkeypatch, tmp_path):
    """The runner with drawing and signoff replaced; returns the cells drawn."""
    drawn = []
    failing = set()

    def fake_draw(cell, sizes, out, topology_path=None):
        if cell in failing:
            raise PasizeError(f"{cell}: none of the 3 placements tried routes")
        drawn.append((cell, sizes.name, topology_path.name if topology_path else None))
        return out / "gds" / f"pa15t__{cell}.gds", "3 sites"

    monkeypatch.setattr(run_cases, "draw", fake_draw)
    monkeypatch.setattr(run_cases, "write_check_config", lambda cells, template, path: path)
    monkeypatch.setattr(run_cases, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    return drawn, failing


def test_pending_rows_of_cases(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("pasize:case:seed_a:nand2_1   reason\npasize:router:x   other\n\n")
    monkeypatch.setattr(run_cases, "PENDING", pending)
    assert run_cases.listed_misses() == {"pasize:case:seed_a:nand2_1"}


def test_build_takes_its_sizes_and_the_defaults(runner):
    drawn, _ = runner
    assert run_cases.run_build("seed_a", TABLE, ["inv_2"], set()) == []
    assert drawn == [("inv_2", "inv_2.toml", None), ("nand2_1", "nand2_1_seed_a.toml", "nand2_1.py")]


def test_listed_miss_passes(runner):
    _, failing = runner
    failing.add("nand2_1")
    assert run_cases.run_build("seed_a", TABLE, [], {"pasize:case:seed_a:nand2_1"}) == []


def test_unlisted_failure_fails(runner):
    _, failing = runner
    failing.add("nand2_1")
    problems = run_cases.run_build("seed_b", TABLE, [], {"pasize:case:seed_a:nand2_1"})
    assert problems == ["seed_b/nand2_1 does not draw: nand2_1: none of the 3 placements tried routes"]


def test_row_of_a_cell_that_draws_fails(runner):
    problems = run_cases.run_build("seed_a", TABLE, [], {"pasize:case:seed_a:nand2_1"})
    assert problems == ["seed_a/nand2_1 draws, so the row pasize:case:seed_a:nand2_1 must be removed"]


def test_signoff_failure_fails(runner, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1))
    problems = run_cases.run_build("seed_b", TABLE, [], set())
    assert problems == ["seed_b: signoff fails on pa15t__nand2_1"]


def test_unknown_build_fails(capsys):
    assert run_cases.main(["nobuild"]) == 1
    assert "unknown build(s) nobuild" in capsys.readouterr().err


@pytest.mark.parametrize("row, stale", [("pasize:case:seed_a:nand2_1", False),
                                        ("pasize:case:seed_c:nand2_1", True),
                                        ("pasize:case:seed_a:nand3_1", True),
                                        ("pasize:case:seed_a", True)])
def test_rows_name_a_build_and_a_cell(row, stale):
    assert run_cases.stale_rows({row}, TABLE, ["inv_2"]) == ([row] if stale else [])
