import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "commands"


def command(module, *args, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", module, *args], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr.strip().splitlines()


@pytest.fixture
def cells(tmp_path):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    return tmp_path


# LAYOUT DRAWER

def test_drawer_builds_a_good_plan(cells):
    code, out, err = command("ubrix.layout.cell", "pair", cwd=cells)
    assert (code, err) == (0, [])
    assert "pair:" in out and (cells / "build" / "gds" / "pair.gds").is_file()


@pytest.mark.parametrize("cell, words", [
    ("odd_route", ["cells/odd_route.toml", "unknown route 'magic'"]),
    ("lclayout_route", ["cells/lclayout_route.toml", "lclayout_driver"]),
    ("missing_device", ["cells/missing_device.toml", "XM2", "in no row"]),
    ("twice_placed", ["cells/twice_placed.toml", "XM1", "2 times"]),
    ("unknown_device", ["cells/unknown_device.toml", "XM9"]),
    ("garbled_plan", ["cells/garbled_plan.toml", "not a TOML"]),
    ("negative_w", ["cells/negative_w.spice", "XM3"]),
    ("zero_l", ["cells/zero_l.spice", "XM1"]),
    ("top_open", ["top_open", "Y_N in the top row"]),
    ("absent", ["cells/absent.toml"]),
])
def test_drawer_refuses_a_bad_cell_in_one_line(cells, cell, words):
    code, _, err = command("ubrix.layout.cell", cell, cwd=cells)
    assert code == 2
    assert len(err) == 1 and err[0].startswith("ubrix.layout.cell: error: ")
    for word in words:
        assert word in err[0]
    assert not (cells / "build" / "gds" / f"{cell}.gds").exists()


def test_drawer_without_a_cell_fails(cells):
    code, _, err = command("ubrix.layout.cell", cwd=cells)
    assert code == 2 and len(err) == 1 and "usage" in err[0]


# LEF WRITER

def test_lef_writer_without_a_cell_fails(cells):
    code, _, err = command("ubrix.layout.lef_writer", cwd=cells)
    assert code == 2 and len(err) == 1 and "usage" in err[0]
    assert not (cells / "build" / "lef").exists()


def test_lef_writer_without_a_layout_fails(cells):
    code, _, err = command("ubrix.layout.lef_writer", "pair", cwd=cells)
    assert code == 2 and len(err) == 1
    assert "build/gds/pair.gds" in err[0]


# LCLAYOUT DRIVER

def test_driver_reports_a_netlist_error_in_one_line(tmp_path):
    code, _, err = command("ubrix.layout.lclayout_driver", "ubx_pair", "--out", str(tmp_path),
                           "--cells", str(CASES / "driver"), cwd=tmp_path)
    assert code == 1
    assert len(err) == 1 and "NetlistError" in err[0] and "sg13_lv_nfet" in err[0]


def test_stored_placement_names_the_command_that_made_it():
    from ubrix.layout.lclayout_driver import made_by, read_placement

    stored = read_placement(ROOT / "tests" / "cases" / "driver" / "placement" / "ubx_pair.txt")
    command = made_by("ubx_pair", ROOT / "tests/cases/driver", ROOT / "tests/cases/driver/placement", "rows")
    assert stored["description"].endswith(command)
    assert command.startswith("python -m ubrix.layout.lclayout_driver ubx_pair --cells tests/cases/driver ")
