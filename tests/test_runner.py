import math
import os
from pathlib import Path

import pytest

from ubrix.char import runner

CASES = Path(__file__).parent / "cases" / "runner"


def deck(name):
    return (CASES / name).read_text()


def test_empty_home_and_foreign_pdk(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "sky130A")

    values = runner.run(deck("nmos_op.sp"), want=["id"], folder=tmp_path / "run")

    assert 1e-6 < values["id"] < 1e-3


def test_missing_osdi(tmp_path, monkeypatch):
    kit = runner.kit()
    copy = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (copy / "osdi").mkdir(parents=True)
    (copy / "models").symlink_to(kit / "models")
    for name in runner.OSDI[:-1]:
        (copy / "osdi" / name).symlink_to(kit / "osdi" / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(runner.KitError, match=runner.OSDI[-1]):
        runner.run(deck("nmos_op.sp"), folder=tmp_path / "run")


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runner.KitError, match="PDK_ROOT"):
        runner.run(deck("nmos_op.sp"), folder=tmp_path / "run")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.NgspiceNotFound):
        runner.run(deck("nmos_op.sp"), folder=tmp_path / "run")


@pytest.mark.parametrize("name, want, error", [
    ("garbled.sp", "delay", runner.MeasureError),
    ("rc_step.sp", "never", runner.MeasureError),
    ("rc_step.sp", "absent", runner.MeasureError),
])
def test_bad_values_fail(tmp_path, name, want, error):
    with pytest.raises(error, match=want):
        runner.run(deck(name), want=[want], folder=tmp_path)


def test_unasked_values_pass(tmp_path):
    values = runner.run(deck("garbled.sp"), want=["width"], folder=tmp_path)
    assert values == {"width": 2.0e-6}


def test_ngspice_error(tmp_path):
    with pytest.raises(runner.SimulationError, match="nosuch"):
        runner.run("* bad\nr1 a 0 1k\nx1 a 0 nosuch\n.op\n.end\n", folder=tmp_path)


def test_rc_step_against_hand_value(tmp_path):
    # 10k and 100f from a step at 100p: the output crosses half way at 100p + RC ln 2
    values = runner.run(deck("rc_step.sp"), want=["t50"], folder=tmp_path)
    hand = 100e-12 + 10e3 * 100e-15 * math.log(2)
    assert values["t50"] == pytest.approx(hand, rel=0.01)


def test_run_folder_per_worker(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path)
    runner.run(deck("garbled.sp"), worker=3)
    init = (tmp_path / "w3" / ".spiceinit").read_text()
    assert "$PDK" not in init
    assert str(runner.kit() / "osdi" / "psp103.osdi") in init
    assert os.path.isfile(tmp_path / "w3" / "deck.out")
