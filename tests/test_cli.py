# ============================================================================
# test_cli.py   sylph command line and the preflight check
# ============================================================================

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from sylph.cli import COMMANDS, main
from sylph.preflight import KIT, KIT_FILES, problems
from sylph.preflight import main as preflight_main

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def test_help_lists_every_command(capsys):
    assert main(["--help"]) == 0
    text = capsys.readouterr().out
    for name in COMMANDS:
        assert f"  {name} " in text
    assert "check-op" in COMMANDS and "size" in COMMANDS


def test_unknown_or_missing_command_fails(capsys):
    assert main(["sise"]) == 2
    assert "unknown command 'sise'" in capsys.readouterr().err
    assert main([]) == 2
    assert "usage: sylph COMMAND" in capsys.readouterr().err


def test_every_command_module_has_a_main():
    import importlib
    for name, (module, about) in COMMANDS.items():
        assert callable(importlib.import_module(module).main), name
        assert about and len(about) < 70, name


def test_python_dash_m_sylph_and_size_help():
    run = subprocess.run([sys.executable, "-m", "sylph", "size", "--help"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "design file (TOML)" in run.stdout and "default: build/NAME/sizing.json" in run.stdout


def test_check_op_is_a_subcommand(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["check-op", "--help"])
    assert stop.value.code == 0
    assert "predictions" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Preflight
# ----------------------------------------------------------------------------

def fake_kit(root, leave_out=()):
    for name in KIT_FILES:
        if name not in leave_out:
            path = root / KIT / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root


def fake_tools(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = folder / name
        path.write_text("#!/bin/sh\n")
        path.chmod(0o755)
    return str(folder)


def test_complete_kit_and_tools_pass(tmp_path):
    kit = fake_kit(tmp_path / "pdk")
    path = fake_tools(tmp_path / "bin", ["ngspice", "xschem", "magic"])
    assert problems(str(kit), ["ngspice", "xschem", "magic"], path=path, version=(3, 11)) == []


def test_kit_that_is_not_there_fails(tmp_path):
    path = fake_tools(tmp_path / "bin", ["ngspice"])
    found = problems(str(tmp_path / "nokit"), ["ngspice"], path=path, version=(3, 11))
    assert found == [f"no kit {KIT} under PDK_ROOT {tmp_path / 'nokit'} ({tmp_path / 'nokit' / KIT} is not a folder)"]


def test_kit_without_one_file_names_it(tmp_path):
    kit = fake_kit(tmp_path / "pdk", leave_out=("libs.tech/xschem/xschemrc",))
    found = problems(str(kit), [], path="", version=(3, 11))
    assert len(found) == 1 and found[0].endswith("lacks libs.tech/xschem/xschemrc")


def test_missing_tool_unset_root_and_old_python_fail(tmp_path):
    path = fake_tools(tmp_path / "bin", ["ngspice"])
    found = problems("", ["ngspice", "xschem"], path=path, version=(3, 10))
    assert found == ["python3 is 3.10, the project needs 3.11 or newer",
                     f"PDK_ROOT is not set; point it at the folder that holds {KIT}",
                     "xschem is not on PATH"]


def test_preflight_command_fails_on_nokit_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.chdir(tmp_path)
    assert preflight_main(["--tools", ""]) == 1
    err = capsys.readouterr().err
    assert f"no kit {KIT} under PDK_ROOT" in err and "stopped before anything was written" in err
    assert sorted(os.listdir(tmp_path)) == []


def test_make_on_nokit_stops_before_the_sizing(tmp_path):
    # The sizing would take a minute and rewrite its file, so the check comes first
    sizing = ROOT / "build" / "preamp" / "sizing.json"
    before = sizing.stat().st_mtime_ns if sizing.exists() else None
    run = subprocess.run(["make", "-C", str(ROOT), "size", f"PDK_ROOT={tmp_path / 'nokit'}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert f"no kit {KIT} under PDK_ROOT" in run.stderr
    assert (sizing.stat().st_mtime_ns if sizing.exists() else None) == before
