import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import meets

from benches import duty
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "duty"

# deck figures of a typical run; the edges are those of the synthetic lat column at 2.5 GHz, eighth cycle
DECK = {"supply_v": 1.2, "rate_low_ghz": 2.5, "rate_high_ghz": 3.0, "x_high_v": 1.18, "x_low_v": 0.16,
        "trip_v": 0.62, "edge_rise": 2.915e-9, "edge_fall": 3.115e-9, "edge_next": 3.315e-9}


def edges_at(duty_pct):
    return {"edge_rise": 2.915e-9, "edge_fall": 2.915e-9 + duty_pct / 100 * 0.4e-9, "edge_next": 3.315e-9}


def post(tmp_path, monkeypatch, capsys, waveforms="even.txt", **changed):
    """Exit status, printed figures and stderr lines of the post on a run folder of our own."""
    values = DECK | changed
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()
                                              if value is not None))
    if waveforms:
        shutil.copy(CASES / waveforms, tmp_path / duty.WAVEFORMS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = guarded("benches.duty", duty.main, [])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE))
    return code, {name: float(value) for name, value in figures.items()}, captured.err.strip().splitlines()


def fails(tmp_path, monkeypatch, capsys, message, **arguments):
    code, figures, errors = post(tmp_path, monkeypatch, capsys, **arguments)
    assert code == 2
    assert "duty_pct" not in figures and "trip_margin_mv" not in figures
    assert len(errors) == 1 and errors[0].startswith("benches.duty: error: ")
    assert re.search(message, errors[0])


# FIGURES
def test_even_duty(tmp_path, monkeypatch, capsys):
    code, figures, _ = post(tmp_path, monkeypatch, capsys)
    assert code == 0
    for name in ("duty_lat_low_pct", "duty_lat_high_pct", "duty_div_low_pct", "duty_div_high_pct", "duty_pct"):
        assert figures[name] == pytest.approx(50, abs=1e-3)
    assert meets("cml2cmos_duty", figures["duty_pct"])


@pytest.mark.parametrize("waveforms, column, value", [("under_45.txt", "lat_low", 44.9), ("over_55.txt", "div_high", 55.1)])
def test_duty_just_past_a_limit_is_reported(tmp_path, monkeypatch, capsys, waveforms, column, value):
    changed = edges_at(value) if column == "lat_low" else {}
    code, figures, _ = post(tmp_path, monkeypatch, capsys, waveforms, **changed)
    assert code == 0
    assert figures[f"duty_{column}_pct"] == pytest.approx(value, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(value, abs=1e-3)
    assert not meets("cml2cmos_duty", figures["duty_pct"])


@pytest.mark.parametrize("waveforms, lat_low, worst", [
    ("below_first.txt", 46.0, 46.0),  # lat at 2.5 GHz 46.0, div at 3 GHz 53.5
    ("below_last.txt", 53.5, 46.0),  # the same two values swapped
    ("above_farther.txt", 50.0, 53.5),  # lat at 3 GHz 47.0, div at 2.5 GHz 53.5
])
def test_duty_farthest_from_half(tmp_path, monkeypatch, capsys, waveforms, lat_low, worst):
    code, figures, _ = post(tmp_path, monkeypatch, capsys, waveforms, **edges_at(lat_low))
    assert code == 0
    assert figures["duty_pct"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("trip, x_high, x_low, least", [
    (0.62, 1.18, 0.16, 460), (0.62, 1.08, 0.06, 460), (0.60, 0.7499, 0.10, 149.9), (0.60, 1.10, 0.4501, 149.9),
])
def test_trip_margin_is_the_lesser_side(tmp_path, monkeypatch, capsys, trip, x_high, x_low, least):
    code, figures, _ = post(tmp_path, monkeypatch, capsys, trip_v=trip, x_high_v=x_high, x_low_v=x_low)
    assert code == 0
    assert figures["trip_margin_mv"] == pytest.approx(least, abs=0.05)
    assert meets("cml2cmos_trip_margin", figures["trip_margin_mv"]) == (least >= 150)


# HAND CHECK
def test_duty_of_a_real_run_against_its_crossings_by_hand():
    # Y of the lat source at 2.5 GHz from `signoff sim signoff/ubrix.toml cml2cmos --corner typ_1p20V_25C`, kept
    # only near vdd/2, and ngspice's own crossings of its eighth cycle from the same run
    edges = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*(\S+)", (CASES / "typ_edges.txt").read_text(), re.MULTILINE)}
    by_hand = 100 * (edges["edge_fall"] - edges["edge_rise"]) / (edges["edge_next"] - edges["edge_rise"])
    assert 52 < by_hand < 53

    columns = duty.read_waveforms(CASES / "typ_lat_low.txt")
    found = dict(duty.cycles(duty.crossings(columns["time"], columns["v(y_lat_low)"], 0.6), 0.4e-9, "typ"))
    ours = [value for start, value in found.items() if abs(start - edges["edge_rise"]) < 1e-12]
    assert len(ours) == 1
    assert ours[0] == pytest.approx(by_hand, abs=0.01)


def test_swapped_edge_fails_the_check(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "duty 50.000 % .* against 45.000 % from ngspice", **edges_at(45.0))


# BROKEN INPUTS
def test_missing_waveforms(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "duty_y.txt: no waveform file", waveforms=None)


def test_garbled_line(tmp_path, monkeypatch, capsys):
    # even.txt with a letter O for a zero on line 41
    fails(tmp_path, monkeypatch, capsys, r"duty_y.txt:41: cannot read '1.9333333000e-O9", waveforms="garbled.txt")


def test_run_too_short_for_the_measured_cycles(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "the run ends at 3.7500 ns, before the measured cycles end at 4.1000 ns",
          waveforms="too_few.txt")


# OUTPUTS THAT DO NOT FOLLOW
def changed_waveforms(tmp_path, column, shape):
    """even.txt with one column replaced by shape(time, period) in volts."""
    lines = (CASES / "even.txt").read_text().splitlines()
    names = lines[0].split()
    index = names.index(f"v(y_{column})")
    period = 1e-9 / (DECK["rate_low_ghz"] if column.endswith("low") else DECK["rate_high_ghz"])
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[index] = f"{shape(float(words[0]), period):.10e}"
        out.append(" ".join(words))
    (tmp_path / "case").mkdir(exist_ok=True)
    path = tmp_path / "case" / "waveforms.txt"
    path.write_text("\n".join(out) + "\n")
    return path


def post_on(tmp_path, monkeypatch, capsys, path):
    (tmp_path / "run").mkdir(exist_ok=True)
    shutil.copy(path, tmp_path / "run" / duty.WAVEFORMS)
    (tmp_path / "run" / "run.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in DECK.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    code = guarded("benches.duty", duty.main, [])
    captured = capsys.readouterr()
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE)}


@pytest.mark.parametrize("column", ["lat_high", "div_high"])
def test_stuck_output_reports_its_time_high(tmp_path, monkeypatch, capsys, column):
    # stuck low in one column, whichever it is, gives 0 % and does not follow
    code, figures = post_on(tmp_path, monkeypatch, capsys, changed_waveforms(tmp_path, column, lambda t, p: 0.0))
    assert code == 0
    assert figures[f"duty_{column}_pct"] == pytest.approx(0)
    assert figures[f"follows_{column}"] == 0 and figures["follows"] == 0
    assert figures["duty_pct"] == pytest.approx(0)
    assert not meets("cml2cmos_duty", figures["duty_pct"]) and not meets("cml2cmos_follows", figures["follows"])
    other = "div_high" if column == "lat_high" else "lat_high"
    assert figures[f"follows_{other}"] == 1


def test_output_at_half_the_rate_does_not_follow(tmp_path, monkeypatch, capsys):
    # high for one input period and low for the next: half the time high, but one cycle for every two
    def half_rate(time, period):
        return 1.2 if int((time - duty.SOURCE_START) / period) % 2 == 0 else 0.0
    code, figures = post_on(tmp_path, monkeypatch, capsys, changed_waveforms(tmp_path, "div_low", half_rate))
    assert code == 0
    # the file's time points are the trapezoid corners of the other columns, so the square wave's edges are
    # ramps between them and its share of time high is only near 50 %
    assert figures["duty_div_low_pct"] == pytest.approx(50, abs=5)
    assert meets("cml2cmos_duty", figures["duty_div_low_pct"])
    assert figures["follows_div_low"] == 0 and figures["follows"] == 0
    assert not meets("cml2cmos_follows", figures["follows"])


def test_share_of_time_high_by_hand():
    # A ramp from 0 to 1 V over 1 ns that then holds crosses 0.5 V at 0.5 ns: it is high for half of the first
    # nanosecond and for 0.75 ns of the window from 0.25 to 1.25 ns.
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 1.0]
    assert duty.high_fraction(times, values, 0.5, 0.0, 1e-9) == pytest.approx(50)
    assert duty.high_fraction(times, values, 0.5, 0.25e-9, 1.25e-9) == pytest.approx(75)
    with pytest.raises(duty.DutyError, match="the run ends at 2.0000 ns"):
        duty.high_fraction(times, values, 0.5, 0.0, 2.5e-9)


def test_missing_column(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, r"no column v\(y_lat_high\)", waveforms="typ_lat_low.txt")


def test_missing_deck_figure(tmp_path, monkeypatch, capsys):
    fails(tmp_path, monkeypatch, capsys, "trip_v is not in the ngspice output", trip_v=None)


def test_failed_measure(tmp_path, monkeypatch, capsys):
    code, _, _ = post(tmp_path, monkeypatch, capsys)
    assert code == 0
    with (tmp_path / "run.log").open("a") as log:
        log.write(" meas dc trip_v find v(xdut.x) when inverter=0 failed!\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert guarded("benches.duty", duty.main, []) == 2
    assert "measure trip_v failed in ngspice" in capsys.readouterr().err


def test_missing_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert guarded("benches.duty", duty.main, []) == 2
    assert capsys.readouterr().err.strip().endswith("run.log: no ngspice output")


# CONFIGURATION
def test_bench_and_rows_are_listed():
    config = tomllib.loads((ROOT / "signoff" / "ubrix.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "cml2cmos")
    assert bench["deck"] == "benches/cml2cmos.sp" and bench["post"] == "python3 -m benches.duty"
    rows = {entry["name"]: entry for entry in config["spec"]}
    assert rows["cml2cmos_duty"]["figure"] == "cml2cmos.duty_pct"
    assert (rows["cml2cmos_duty"]["min"], rows["cml2cmos_duty"]["max"]) == (45, 55)
    assert rows["cml2cmos_trip_margin"]["figure"] == "cml2cmos.trip_margin_mv"
    assert rows["cml2cmos_trip_margin"]["min"] == 150


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "cml2cmos.sp").read_text()
    assert f"wrdata {duty.WAVEFORMS} " in deck
    for name in duty.DECK_FIGURES:
        assert re.search(rf"\b{name}\b", deck), name
