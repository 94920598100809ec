import re
from pathlib import Path

import pytest

from conftest import meets, spec_row as row

from ubrix.char import runner

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "benches"
IDEAL = CASES / "ideal_cells.spice"

BIAS_FIGURES = ["vbn_v", "tail_high_ua", "tail_low_ua", "swing_y_mv", "swing_y_n_mv", "swing_least_mv",
                "swing_error_pct", "swing_error_signed_pct"]
VBN_FIGURES = ["vbn_v", "vbn_pp_mv", "vbn_shift_mv", "low_pp_mv", "low_shift_mv", "disturb_mv"]
IDEAL_DEFAULTS = {"ry": 1000, "ryn": 1000, "itail": 400e-6, "gm": 0, "vbn0": 0.48, "shift": 0, "amp": 0}


def bench_deck(bench, head, parameters, change=None):
    """The bench's deck with lines of our own (models, cells) after its title line, where signoff puts its own."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    if change:
        old, new = change
        assert old in body
        body = body.replace(old, new)
    head = [title, *head]
    if parameters:
        head.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
    return "\n".join(head) + "\n" + body


def on_ideal_cells(bench, folder, change=None, cells=IDEAL, **values):
    want = BIAS_FIGURES if bench == "bias" else VBN_FIGURES
    return runner.run(bench_deck(bench, [f".include {cells}"], IDEAL_DEFAULTS | values, change), want=want, folder=folder)


# BIAS BENCH
@pytest.mark.parametrize("ry, ryn", [(1000, 950), (950, 1000)])
def test_bias_figures_at_a_known_swing(tmp_path, ry, ryn):
    values = on_ideal_cells("bias", tmp_path, ry=ry, ryn=ryn)

    assert values["vbn_v"] == pytest.approx(0.48, abs=1e-6)
    assert values["tail_high_ua"] == pytest.approx(400, rel=1e-4)
    assert values["tail_low_ua"] == pytest.approx(400, rel=1e-4)
    assert values["swing_y_mv"] == pytest.approx(ry * 0.4, rel=1e-4)
    assert values["swing_y_n_mv"] == pytest.approx(ryn * 0.4, rel=1e-4)
    assert values["swing_least_mv"] == pytest.approx(380, rel=1e-4)
    assert values["swing_error_pct"] == pytest.approx(5, rel=1e-3)
    assert values["swing_error_signed_pct"] == pytest.approx(-5, rel=1e-3)


@pytest.mark.parametrize("ry, ryn", [(975, 1050), (1050, 975)])
def test_bias_error_is_the_larger_of_the_two_outputs(tmp_path, ry, ryn):
    values = on_ideal_cells("bias", tmp_path, ry=ry, ryn=ryn)

    assert values["swing_least_mv"] == pytest.approx(390, rel=1e-4)
    assert values["swing_error_pct"] == pytest.approx(5, rel=1e-3)
    assert values["swing_error_signed_pct"] == pytest.approx(5, rel=1e-3)


def test_bias_error_above_nominal_is_positive(tmp_path):
    values = on_ideal_cells("bias", tmp_path, ry=1050, ryn=1050)

    assert values["swing_least_mv"] == pytest.approx(420, rel=1e-4)
    assert values["swing_error_pct"] == pytest.approx(5, rel=1e-3)
    assert values["swing_error_signed_pct"] == pytest.approx(5, rel=1e-3)


@pytest.mark.parametrize("swing_mv, signed_pct", [(336, -16), (339, -15.25), (461, 15.25)])
def test_bias_swing_just_past_the_limit_fails(tmp_path, swing_mv, signed_pct):
    ohms = swing_mv / 0.4
    values = on_ideal_cells("bias", tmp_path, ry=ohms, ryn=ohms)

    assert values["swing_error_signed_pct"] == pytest.approx(signed_pct, abs=1e-3)
    assert values["swing_error_pct"] == pytest.approx(abs(signed_pct), abs=1e-3)
    assert not meets("bias_swing", values["swing_error_pct"])


@pytest.mark.parametrize("swing_mv", [341, 459])
def test_bias_swing_inside_the_limit_passes(tmp_path, swing_mv):
    ohms = swing_mv / 0.4
    values = on_ideal_cells("bias", tmp_path, ry=ohms, ryn=ohms)

    assert values["swing_error_pct"] == pytest.approx(14.75, abs=1e-3)
    assert meets("bias_swing", values["swing_error_pct"])


@pytest.mark.parametrize("ry, ryn", [(747.5, 800), (800, 747.5)])
def test_mismatch_floor_just_missed_by_either_output(tmp_path, ry, ryn):
    values = on_ideal_cells("bias", tmp_path, ry=ry, ryn=ryn)

    assert values["swing_least_mv"] == pytest.approx(299, rel=1e-4)
    assert not meets("bias_swing_mismatch", values["swing_least_mv"])


def test_mismatch_floor_just_met(tmp_path):
    values = on_ideal_cells("bias", tmp_path, ry=752.5, ryn=800)

    assert values["swing_least_mv"] == pytest.approx(301, rel=1e-4)
    assert meets("bias_swing_mismatch", values["swing_least_mv"])


def test_bias_swing_on_the_schematic_is_tail_current_times_load(tmp_path):
    # The load deck holds the schematic's rppd size, so a change of the cell has to show up here.
    schematic = (ROOT / "cells" / "ubx_buf.spice").read_text()
    loads = re.findall(r"(?im)^XR\d+ .* rppd (w=\S+ l=\S+)$", schematic)
    assert loads == ["w=0.5u l=2.41u"] * 2

    load_ohm = runner.run((CASES / "rppd_load.sp").read_text(), want=["load_ohm"], folder=tmp_path / "load")["load_ohm"]
    head = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 25"]
    head += [f".include {ROOT / 'cells' / name}" for name in ("ubx_bias.spice", "ubx_buf.spice")]
    deck = bench_deck("bias", head, {})
    values = runner.run(deck, want=BIAS_FIGURES, folder=tmp_path / "bias")

    assert 1300 < load_ohm < 1430
    assert values["swing_least_mv"] == pytest.approx(load_ohm * values["tail_high_ua"] * 1e-3, rel=0.02)
    assert values["swing_error_pct"] == pytest.approx(abs(values["swing_least_mv"] - 400) / 4, abs=1e-4)


# VBN DISTURBANCE BENCH
@pytest.mark.parametrize("shift", [0.05e-3, -0.05e-3])
def test_vbn_figures_on_a_known_sine(tmp_path, shift):
    # VBN = 0.48 V + shift + 1 mV sine; the victim's low level moves by 1 kohm * 2 mS = 2 V/V of it.
    values = on_ideal_cells("vbn_disturb", tmp_path, gm=2e-3, amp=1e-3, shift=shift)

    assert values["vbn_v"] == pytest.approx(0.48, abs=1e-6)
    assert values["vbn_pp_mv"] == pytest.approx(2.0, rel=0.005)
    assert values["vbn_shift_mv"] == pytest.approx(shift * 1e3, rel=0.01)
    assert values["low_pp_mv"] == pytest.approx(4.0, rel=0.005)
    assert values["low_shift_mv"] == pytest.approx(-2 * shift * 1e3, rel=0.01)
    assert values["disturb_mv"] == pytest.approx(4.0 + 0.05, rel=0.005)


@pytest.mark.parametrize("shift", [0.05e-3, -0.05e-3])
def test_vbn_disturbance_just_past_the_limit_fails(tmp_path, shift):
    values = on_ideal_cells("vbn_disturb", tmp_path, gm=2e-3, amp=1.25e-3, shift=shift)

    assert values["disturb_mv"] == pytest.approx(5.05, rel=0.002)
    assert not meets("vbn_disturbance", values["disturb_mv"])


def test_vbn_disturbance_inside_the_limit_passes(tmp_path):
    values = on_ideal_cells("vbn_disturb", tmp_path, gm=2e-3, amp=1.2e-3)

    assert values["disturb_mv"] == pytest.approx(4.8, rel=0.002)
    assert meets("vbn_disturbance", values["disturb_mv"])


# BROKEN INPUTS
@pytest.mark.parametrize("bench", ["bias", "vbn_disturb"])
@pytest.mark.parametrize("cells", ["no_bias_cell.spice", "short_ports.spice", "absent.spice"])
def test_broken_cells_fail(tmp_path, bench, cells):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(bench, tmp_path, cells=CASES / cells)


@pytest.mark.parametrize("bench", ["bias", "vbn_disturb"])
def test_missing_parameter_fails(tmp_path, bench):
    parameters = dict(IDEAL_DEFAULTS)
    del parameters["itail"]
    with pytest.raises(runner.SimulationError):
        runner.run(bench_deck(bench, [f".include {IDEAL}"], parameters), folder=tmp_path)


def test_transient_too_short_for_the_window_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="measure windows"):
        on_ideal_cells("vbn_disturb", tmp_path, change=("tran 0.5p 10n 4n", "tran 0.5p 6n 4n"), gm=2e-3, amp=1e-3)


@pytest.mark.parametrize("name", ["bias_swing", "bias_swing_mismatch", "vbn_disturbance", "no_such_row"])
def test_rows_are_found_or_fail(name):
    if name == "no_such_row":
        with pytest.raises(KeyError):
            row(name)
    else:
        assert row(name)["figure"].split(".")[0] in ("bias", "vbn_disturb")
