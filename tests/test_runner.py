import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ubrix.char import fixture, runner
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "runner"


def deck(name):
    return (CASES / name).read_text()


def lines(name):
    return (CASES / name).read_text().splitlines()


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


@pytest.mark.parametrize("name, want, may_fail", [
    ("garbled.sp", "delay", []),
    ("garbled.sp", "delay", ["delay"]),
    ("rc_step.sp", "never", []),
    ("rc_step.sp", "never", ["never"]),
    ("rc_step.sp", "absent", ["never"]),
])
def test_bad_values_fail(tmp_path, name, want, may_fail):
    with pytest.raises(runner.MeasureError, match=want):
        runner.run(deck(name), want=[want], may_fail=may_fail, folder=tmp_path)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(runner.MeasureError, match=re.escape(str(tmp_path / "deck.sp")) + ": measure never failed"):
        runner.run(deck("rc_step.sp"), folder=tmp_path)


def test_failed_measure_that_may_fail_passes(tmp_path):
    values = runner.run(deck("rc_step.sp"), may_fail=["NEVER"], folder=tmp_path)
    assert list(values) == ["t50"]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(runner.MeasureError, match=r"cannot read 'delay = 1\.2\.3e-11'"):
        runner.run(deck("garbled.sp"), folder=tmp_path, source="cases/garbled.sp")


def test_unasked_values_pass(tmp_path):
    values = runner.run(deck("garbled.sp"), want=["width"], may_fail=["delay"], folder=tmp_path)
    assert values == {"width": 2.0e-6}


@pytest.mark.parametrize("line", lines("measure_failed.txt") + lines("value_garbled.txt"))
def test_each_form_of_failure(line):
    with pytest.raises(runner.MeasureError, match="^out.sp: .*x"):
        runner.parse(line, source="out.sp")
    assert runner.parse(line, may_fail=["x"]) == {}


@pytest.mark.parametrize("line", lines("measure_failed.txt"))
def test_failure_and_value_in_either_order_fail(line):
    for text in (f"{line}\nx = 1.0", f"x = 1.0\n{line}"):
        with pytest.raises(runner.MeasureError, match="x"):
            runner.parse(text)


def test_wanted_name_that_may_fail_needs_a_value():
    with pytest.raises(runner.MeasureError, match="measure x failed"):
        runner.parse(lines("measure_failed.txt")[0], want=["x"], may_fail=["x"])
    assert runner.parse(lines("measure_failed.txt")[0] + "\nx = 2", want=["x"], may_fail=["x"]) == {"x": 2.0}


def test_ngspice_reports_are_not_results():
    assert runner.parse("\n".join(lines("not_results.txt"))) == {}


def test_value_with_trailer():
    line = "vavg                =  7.429715e-01 from=  1.000000e-09 to=  2.000312e-09"
    assert runner.parse(line) == {"vavg": 7.429715e-01}


def test_netlist_measures_with_resource_report(tmp_path):
    values = runner.run(deck("netlist_measures.sp"), want=["t50", "vavg"], folder=tmp_path)
    assert "Stack = " in (tmp_path / "deck.out").read_text()
    assert values["t50"] == pytest.approx(100e-12 + 10e3 * 100e-15 * math.log(2), rel=0.01)


def test_no_argument(capsys):
    assert guarded("ubrix.char.runner", runner.main, []) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("ubrix.char.runner: error: usage:")


def test_missing_deck(tmp_path, capsys):
    missing = tmp_path / "nosuch.sp"
    assert guarded("ubrix.char.runner", runner.main, [str(CASES / "rc_step.sp"), str(missing)]) == 2
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1
    assert captured.err.startswith(f"ubrix.char.runner: error: {missing}: ")
    assert captured.out == ""


def test_command_on_failing_deck():
    done = subprocess.run([sys.executable, "-m", "ubrix.char.runner", "tests/cases/runner/rc_step.sp"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert done.stderr == ("ubrix.char.runner: error: tests/cases/runner/rc_step.sp: "
                           "measure never failed in ngspice\n")


# BIAS FIXTURE
def test_fixture_written_next_to_init(tmp_path):
    values = runner.run(deck("fixture_print.sp"), want=["vbn_at"], folder=tmp_path)
    assert (tmp_path / "fixture.inc").read_text().splitlines() == fixture.func_lines(fixture.CONFIG)
    assert values["vbn_at"] > 0


def test_fixture_without_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "CONFIG", tmp_path / "nosuch.toml")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "fixture.inc").write_text(".func vbn_fixture(vdd) {0.5}\n")
    with pytest.raises(fixture.FixtureError, match="fixture_print.sp includes fixture.inc.*nosuch.toml"):
        runner.run(deck("fixture_print.sp"), folder=tmp_path / "run", source="fixture_print.sp")
    assert not (tmp_path / "run" / "fixture.inc").exists()


def test_fixture_from_broken_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "CONFIG", CASES / "bias_other_name.toml")
    with pytest.raises(fixture.FixtureError, match="VBP.*vref"):
        runner.run(deck("fixture_print.sp"), folder=tmp_path)


def test_deck_without_fixture_runs_without_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "CONFIG", tmp_path / "nosuch.toml")
    values = runner.run(deck("nmos_op.sp"), want=["id"], folder=tmp_path)
    assert values["id"] > 0
    assert not (tmp_path / "fixture.inc").exists()


def test_review_deck_on_the_fixture(tmp_path):
    path = ROOT / "benches" / "review" / "slice_tail_fingers.sp"
    values = runner.run(path.read_text(), want=["tail_ua_2u", "tail_ua_1u", "narrow_loss_pct"], folder=tmp_path)
    assert values["tail_ua_2u"] > values["tail_ua_1u"] > 0


def test_ngspice_error(tmp_path):
    with pytest.raises(runner.SimulationError, match="nosuch"):
        runner.run("* bad\nr1 a 0 1k\nx1 a 0 nosuch\n.op\n.end\n", folder=tmp_path)


def test_rc_step_against_hand_value(tmp_path):
    # 10k and 100f from a step at 100p: the output crosses half way at 100p + RC ln 2
    values = runner.run(deck("rc_step.sp"), want=["t50"], may_fail=["never"], folder=tmp_path)
    hand = 100e-12 + 10e3 * 100e-15 * math.log(2)
    assert values["t50"] == pytest.approx(hand, rel=0.01)


def test_run_folder_per_worker(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path)
    runner.run(deck("garbled.sp"), worker=3, may_fail=["delay"])
    init = (tmp_path / "w3" / ".spiceinit").read_text()
    assert "$PDK" not in init
    assert str(runner.kit() / "osdi" / "psp103.osdi") in init
    assert os.path.isfile(tmp_path / "w3" / "deck.out")


# POOL OF RUNS

def test_run_all_keys_results_by_corner_and_run():
    tasks = [("typ", "a", lambda x: x + 1, (1,)), ("typ", "b", lambda x: x * 2, (5,)), ("slow", "a", abs, (-3,))]
    assert runner.run_all(tasks, 2) == {"typ": {"a": 2, "b": 10}, "slow": {"a": 3}}


def test_run_all_raises_the_first_failure():
    def fail(message):
        raise runner.SimulationError(message)
    tasks = [("typ", "a", abs, (-1,)), ("typ", "b", fail, ("deck b failed",)), ("slow", "a", abs, (2,))]
    with pytest.raises(runner.SimulationError, match="deck b failed"):
        runner.run_all(tasks, 1)
