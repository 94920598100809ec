import os
import subprocess
import sys
from pathlib import Path

import pytest

from ubrix.cli import guarded
from ubrix.views.cdl import main

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "netlist"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.chdir(NETLIST)


def run(capsys, *argv):
    code = guarded("ubrix.views.cdl", main, argv)
    return code, capsys.readouterr().err.splitlines()


def test_writes_sizes_in_nm(cases, tmp_path, capsys):
    out = tmp_path / "lib" / "ubrix.cdl"
    assert run(capsys, str(out), "inv") == (0, [])
    text = out.read_text()
    assert "\n.SUBCKT inv A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n" in text
    assert "MM2 Y A VDD VDD sg13_lv_pmos m=1 w=4000.00n l=130.00n ng=2\n" in text


@pytest.mark.parametrize("cell, message", [
    ("negative_w", "cells/negative_w.spice: XM2 has w=-4u, not a positive size"),
    ("zero_l", "cells/zero_l.spice: XM1 has l=0, not a positive size"),
    ("absent", "no netlist at cells/absent.spice"),
])
def test_bad_cell_fails_in_one_line(cases, tmp_path, capsys, cell, message):
    out = tmp_path / "ubrix.cdl"
    assert run(capsys, str(out), "inv", cell) == (2, [f"ubrix.views.cdl: error: {message}"])
    assert not out.exists()


def test_cell_named_twice_fails(cases, tmp_path, capsys):
    out = tmp_path / "ubrix.cdl"
    assert run(capsys, str(out), "inv", "zero_l", "inv") == (2, ["ubrix.views.cdl: error: cell inv is named 2 times"])
    assert not out.exists()


def test_no_cell_fails(tmp_path, capsys):
    out = tmp_path / "ubrix.cdl"
    code, err = run(capsys, str(out))
    assert code == 2 and err == [f"ubrix.views.cdl: error: no cell named for {out}; "
                                 "usage: python -m ubrix.views.cdl OUT CELL..."]
    assert not out.exists()


def test_no_argument_fails(capsys):
    assert run(capsys) == (2, ["ubrix.views.cdl: error: usage: python -m ubrix.views.cdl OUT CELL..."])


def test_command_exits_non_zero_with_one_line(tmp_path):
    # The writer reads cells/ from the working folder, so the command runs in the case folder.
    out = tmp_path / "ubrix.cdl"
    done = subprocess.run([sys.executable, "-m", "ubrix.views.cdl", str(out), "inv", "negative_w"],
                          cwd=NETLIST, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.splitlines() == [
        "ubrix.views.cdl: error: cells/negative_w.spice: XM2 has w=-4u, not a positive size"]
    assert not out.exists()
