# ==============================================================================
# test_cli.py    pasize check on one named cell
# ==============================================================================

import os
import subprocess
import sys
import tomllib

import pytest

from pasize import ROOT
from pasize.checks import check_config, write_check_config
from pasize.cli import main
from pasize.config import load_toml

LIBRARY = load_toml(ROOT / "signoff" / "pa15t.toml")


def written(cell, template, folder):
    path = write_check_config([cell], template, folder / f"{cell}.toml")
    return path, tomllib.loads(path.read_text())


# ------------------------------------------------------------------------------
# Configuration of one cell
# ------------------------------------------------------------------------------

def test_config_names_cell_and_tap(tmp_path, template):
    path, config = written("pa15t__inv_2", template, tmp_path)
    assert path == tmp_path / "pa15t__inv_2.toml"
    assert config["library"]["cells"] == ["pa15t__inv_2", "pa15t__tap_1"]
    assert config["library"]["tap"] == "pa15t__tap_1"
    assert "pa15t__tie_1" not in path.read_text()


def test_config_keeps_library_paths(tmp_path, template):
    _, config = written("pa15t__tie_1", template, tmp_path)
    assert config["include"] == LIBRARY["include"]
    assert config["vars"] == LIBRARY["vars"]
    for key in ("layout", "schematic", "lef", "verilog", "tap"):
        assert config["library"][key] == LIBRARY["library"][key], key
    for key in ("name", "rebuilt", "routed"):
        assert key not in config, key


def test_tap_cell_listed_once(tmp_path, template):
    _, config = written("pa15t__tap_1", template, tmp_path)
    assert config["library"]["cells"] == ["pa15t__tap_1"]
    assert [entry["name"] for entry in config["cell"]] == ["pa15t__tap_1"]
    assert [bench["name"] for bench in config["bench"]] == ["tap_bench"]


def test_written_text_reads_back(tmp_path, template):
    _, config = written("pa15t__inv_2", template, tmp_path)
    assert config == check_config(["pa15t__inv_2"], template)


def test_signoff_accepts_config(tmp_path, template):
    path, _ = written("pa15t__inv_2", template, tmp_path)
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(capsys):
    assert main(["check", "nand_9"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pasize: unknown cell 'nand_9'")


def test_unknown_kit_fails(capsys):
    assert main(["--kit", "nokit", "check", "inv_2"]) == 1
    assert "kit 'nokit'" in capsys.readouterr().err


def test_missing_signoff_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "pasize.cli", "check", "inv_2"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == "pasize: the command 'signoff' is not installed\n"
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_on_the_machine_but_not_the_templates_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "pdk" / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert main(["--kit", "nokit", "draw", "inv_2", "-o", str(tmp_path / "out")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["pasize: kit 'nokit' is refused, because template/pa15t.toml and "
                     "rules/sky130.toml are for sky130A"]
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("kit", ["absolute", "../nokit"])
def test_kit_outside_pdk_root_is_refused(tmp_path, monkeypatch, capsys, kit):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    (tmp_path / "pdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit = str(tmp_path / "nokit") if kit == "absolute" else kit
    assert main(["--kit", kit, "draw", "inv_2", "-o", str(tmp_path / "out")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"pasize: kit '{kit}' must be a folder name under PDK_ROOT"]
    assert not (tmp_path / "out").exists()
