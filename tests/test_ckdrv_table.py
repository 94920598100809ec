import re
import shutil
from pathlib import Path

import pytest

from ubrix.char import ckdrv_table
from ubrix.char.buf_table import CORNERS
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "ckdrv_table"
# Magic's netlists as `make` writes them with `signoff extract`; extraction output is never committed
EXTRACTED = ROOT / "build" / "extracted"
MAGIC = tuple(EXTRACTED / f"{name}.spice" for name in ("ubx_ckdrv", "ubx_buf", "ubx_bias", "ubx_lat_st"))
SCHEMATIC = tuple(ROOT / "cells" / f"{name}.spice" for name in ("ubx_ckdrv", "ubx_buf", "ubx_bias", "ubx_lat_st"))
TYP, SLOW = CORNERS
FINGERS = 16  # tail fingers of the extracted ubx_ckdrv
NOMINAL = 400e-6  # A, 50 uA x 8


def fails(argv, capsys):
    """Exit status and the one stderr line of a run through the project's guard."""
    code = guarded("ubrix.char.ckdrv_table", ckdrv_table.main, argv)
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return code, lines[0]


def raw_results(vdd=1.2, supply=390e-6):
    """Results of one corner as the benches return them, equal wherever the table picks one, with the load R
    that makes the hand figure exactly 1."""
    static = {"y_high": vdd - 0.053, "y_n_low": vdd - 0.647, "y_low": vdd - 0.647, "y_n_high": vdd - 0.053,
              "supply_high": supply, "supply_low": supply, "y_high_iref_low": vdd - 0.043,
              "y_n_low_iref_low": vdd - 0.564, "y_low_iref_low": vdd - 0.564, "y_n_high_iref_low": vdd - 0.043}
    static.update({f"head{index}_{state}": 0.2 for index in range(FINGERS) for state in ckdrv_table.STATES})
    raw = {"static": static,
           "delay": {"delay_rise": 35e-12, "delay_fall": 35e-12, "y_rise": 87e-12, "y_fall": 65e-12,
                     "y_n_rise": 87e-12, "y_n_fall": 65e-12},
           "check": {"load_drop": 0.594 / supply * NOMINAL}}
    for rate in ckdrv_table.RATES_GHZ:
        raw[f"rate{rate}"] = {f"{output}_{level}{cycle}": 1.15 if level == "high" else 0.6
                              for output in ("y", "y_n") for level in ("high", "low")
                              for cycle in range(ckdrv_table.MEASURED_CYCLES)}
    return raw


@pytest.fixture(scope="module")
def magic():
    return ckdrv_table.read_netlists(*MAGIC)


# NETLISTS
def test_magic_netlists(magic):
    ckdrv, buf, bias, lat = magic
    assert ckdrv.name == "ubx_ckdrv" and lat.name == "ubx_lat_st"
    assert len(ckdrv.gated("VBN")) == FINGERS
    assert ckdrv_table.mirror_ratio(ckdrv, bias) == pytest.approx(8)
    assert ckdrv_table.load_resistor(ckdrv) == (1, 5.8)
    assert ckdrv_table.nominal_tail(magic) == pytest.approx(NOMINAL)


def test_schematic_netlists():
    cells = ckdrv_table.read_netlists(*SCHEMATIC)
    assert ckdrv_table.mirror_ratio(cells[0], cells[2]) == pytest.approx(8)
    assert ckdrv_table.load_resistor(cells[0]) == (1, 5.8)


@pytest.mark.parametrize("netlist, message", [
    ("wrong_ports.spice", "wrong_ports.spice: ubx_ckdrv has ports A A_N Y VBN VDD VSS, not A A_N Y Y_N VBN VDD VSS"),
    ("garbled_w.spice", "garbled_w.spice: XM1 has w=8x, not a SPICE number"),
    ("garbled_load.spice", "garbled_load.spice: XR2 has l=5.8q, not a SPICE number"),
    ("no_load.spice", "no_load.spice: no rppd of ubx_ckdrv ends on Y$"),
    ("no_input_gate.spice", "no_input_gate.spice: no MOS of ubx_ckdrv has its gate on A$"),
    ("no_ends.spice", "no_ends.spice: .subckt ubx_ckdrv has no .ends"),
    ("absent.spice", "no netlist at .*absent.spice"),
])
def test_bad_netlist_fails_in_one_line(tmp_path, capsys, netlist, message):
    argv = [str(CASES / netlist), *map(str, MAGIC[1:]), str(tmp_path / "table.md")]
    code, line = fails(argv, capsys)
    assert code == 2
    assert line.startswith("ubrix.char.ckdrv_table: error: ")
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


def test_latch_in_place_of_the_load_fails_in_one_line(tmp_path, capsys):
    argv = [*map(str, MAGIC[:3]), str(MAGIC[0]), str(tmp_path / "table.md")]
    code, line = fails(argv, capsys)
    assert code == 2
    assert ".subckt ubx_ckdrv where ubx_lat_st was expected" in line


def test_usage(capsys):
    code, line = fails(list(map(str, MAGIC)), capsys)
    assert code == 2
    assert ckdrv_table.USAGE in line


# DECKS
def test_decks_drive_the_latch_clock_pins(magic):
    for key, text, _ in ckdrv_table.jobs(SLOW, magic):
        if key == "check":
            assert "xload top bottom top rppd w=1u l=5.8u" in text
            assert "iload bottom 0 0.0004" in text
            assert ".lib cornerRES.lib res_wcs" in text
            continue
        assert text.startswith("* ubx_ckdrv ")
        for path in MAGIC:
            assert f".include {path}\n" in text
        assert "xdut a a_n y y_n vbn vdut 0 ubx_ckdrv" in text
        assert "xlat dl dl_n y y_n q q_n vbn vdd 0 ubx_lat_st" in text
        assert "clock_driver" not in text
    static = dict((key, text) for key, text, _ in ckdrv_table.jobs(TYP, magic))["static"]
    assert "alter iref dc = 4.25e-05" in static
    assert static.count("let head15_") == 3


# FIGURES
def test_figures_of_plain_results(magic):
    found = ckdrv_table.figures(TYP, raw_results(), magic)
    assert found["high"] == ("Y", pytest.approx(0.053))
    assert found["low"] == ("Y", pytest.approx(0.647))
    assert found["swing"] == ("Y", pytest.approx(0.594))
    assert found["swing_iref_low"] == ("Y", pytest.approx(0.521))
    assert found["mirror"] == pytest.approx(390 / 400 - 1)
    assert found["rates"][4] == ("Y cycle 0", pytest.approx(0.55))
    assert found["hand"] == pytest.approx(1)


@pytest.mark.parametrize("levels, key, pick", [
    ({"y_high": 1.147, "y_n_high": 1.140}, "high", ("Y_N", 0.060)),
    ({"y_high": 1.140, "y_n_high": 1.147}, "high", ("Y", 0.060)),
    ({"y_low": 0.553, "y_n_low": 0.560}, "low", ("Y_N", 0.640)),
    ({"y_low": 0.560, "y_n_low": 0.553}, "low", ("Y", 0.640)),
    ({"y_n_low": 0.560}, "swing", ("Y_N", 0.587)),
    ({"y_low": 0.560}, "swing", ("Y", 0.587)),
    ({"y_low_iref_low": 0.646}, "swing_iref_low", ("Y", 0.511)),
    ({"y_n_low_iref_low": 0.646}, "swing_iref_low", ("Y_N", 0.511)),
    ({"supply_low": 380e-6}, "supply", ("A high", 390e-6)),
    ({"supply_high": 380e-6, "supply_low": 390e-6}, "supply", ("A low", 390e-6)),
    ({"head3_crossing": 0.15, "head12_high": 0.16}, "headroom", ("crossing, finger 3", 0.15)),
    ({"head3_crossing": 0.16, "head12_high": 0.15}, "headroom", ("high, finger 12", 0.15)),
])
def test_static_picks_either_way(magic, levels, key, pick):
    raw = raw_results()
    raw["static"].update(levels)
    # keep the hand figure at 1 when Y's swing or the supply moves
    y_swing = raw["static"]["y_high"] - raw["static"]["y_low"]
    raw["check"]["load_drop"] = y_swing / raw["static"]["supply_high"] * NOMINAL
    found = ckdrv_table.figures(TYP, raw, magic)
    assert found[key] == (pick[0], pytest.approx(pick[1]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slower", ["y", "y_n"])
def test_slower_output_edge_either_way(magic, edge, slower):
    raw = raw_results()
    raw["delay"][f"{slower}_{edge}"] = 90e-12
    assert ckdrv_table.figures(TYP, raw, magic)["edges"][edge] == (slower.upper(), 90e-12)


@pytest.mark.parametrize("y_low, y_n_low, pick", [(0.8, 0.7, "Y cycle 2"), (0.7, 0.8, "Y_N cycle 4")])
def test_least_cycle_swing_either_way(magic, y_low, y_n_low, pick):
    raw = raw_results()
    raw["rate6"].update(y_low2=y_low, y_n_low4=y_n_low)
    assert ckdrv_table.figures(TYP, raw, magic)["rates"][6] == (pick, pytest.approx(0.35))


@pytest.mark.parametrize("high, passes", [(0.554, True), (0.552, False)])
def test_output_that_does_not_follow_its_input_fails(high, passes):
    run = raw_results()["static"] | {"y_high": high}
    if passes:
        assert ckdrv_table.static_levels(run, 1.2, "case")[2] == ("Y", pytest.approx(high - 0.553))
    else:
        with pytest.raises(ckdrv_table.CkdrvTableError, match="so Y does not follow A"):
            ckdrv_table.static_levels(run, 1.2, "case")


@pytest.mark.parametrize("run, name", [("delay", "delay_rise"), ("delay", "delay_fall"), ("delay", "y_n_fall"),
                                       ("static", "supply_low"), ("check", "load_drop")])
@pytest.mark.parametrize("value, passes", [(1e-18, True), (0.0, False)])
def test_figure_just_past_zero(magic, run, name, value, passes):
    raw = raw_results()
    raw[run][name] = value
    if passes and name == "load_drop":
        with pytest.raises(ckdrv_table.CkdrvTableError, match="times the tail current x load R"):
            ckdrv_table.figures(TYP, raw, magic)
    elif passes:
        ckdrv_table.figures(TYP, raw, magic)
    else:
        with pytest.raises(ckdrv_table.CkdrvTableError, match="is 0, not positive"):
            ckdrv_table.figures(TYP, raw, magic)


@pytest.mark.parametrize("drop, passes", [(0.0, False), (1e-6, True)])
def test_cycle_swing_just_past_zero(magic, drop, passes):
    raw = raw_results()
    raw["rate2"]["y_n_low3"] = 1.15 - drop
    if passes:
        assert ckdrv_table.figures(TYP, raw, magic)["rates"][2] == ("Y_N cycle 3", pytest.approx(drop))
    else:
        with pytest.raises(ckdrv_table.CkdrvTableError, match="y_n swing in cycle 3 is 0, not positive"):
            ckdrv_table.figures(TYP, raw, magic)


@pytest.mark.parametrize("name", ["y_n_high_iref_low", "head15_crossing", "y_n_fall", "load_drop", "y_high4"])
def test_missing_figure_fails(magic, name):
    raw = raw_results()
    for run in raw.values():
        run.pop(name, None)
    with pytest.raises(ckdrv_table.CkdrvTableError, match=f"no {name} in the results"):
        ckdrv_table.figures(TYP, raw, magic)


def test_missing_run_fails(magic):
    raw = raw_results()
    del raw["rate4"]
    with pytest.raises(ckdrv_table.CkdrvTableError, match="typ_1p20V_25C: no rate4 in the results"):
        ckdrv_table.figures(TYP, raw, magic)


# HAND CALCULATION
@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (1 / 1.099, True), (1 / 1.101, False)])
def test_hand_check_just_past_its_tolerance(ratio, passes):
    if passes:
        assert ckdrv_table.hand_check(ratio * 0.6, 4e-4, 1500) == pytest.approx(ratio)
    else:
        with pytest.raises(ckdrv_table.CkdrvTableError, match="outside 10%"):
            ckdrv_table.hand_check(ratio * 0.6, 4e-4, 1500)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("scale, ratio", [(2, "0.500"), (0.5, "2.000")])
def test_load_r_off_by_a_factor_of_2_fails(magic, corner, scale, ratio):
    raw = raw_results()
    raw["check"]["load_drop"] *= scale
    with pytest.raises(ckdrv_table.CkdrvTableError, match=f"is {ratio} times the tail current x load R"):
        ckdrv_table.figures(corner, raw, magic)


# TABLE
def test_table_text(magic):
    results = {corner.name: ckdrv_table.figures(corner, raw_results(corner.vdd), magic) for corner in CORNERS}
    text = ckdrv_table.table(results, magic, "python -m ubrix.char.ckdrv_table A B C D E", "abc1234", False)
    lines = text.splitlines()
    assert lines[0] == ("Generated by `python -m ubrix.char.ckdrv_table` from `build/extracted/ubx_ckdrv.spice`, "
                        "`build/extracted/ubx_buf.spice`, `build/extracted/ubx_bias.spice` and "
                        "`build/extracted/ubx_lat_st.spice`. Edit the benches, not this file.")
    rows = [line for line in lines if line.startswith("|")]
    assert rows[0] == "| Figure | typ_1p20V_25C | slow_1p08V_125C |"
    assert all(row.count("|") == 4 for row in rows)
    assert "| High level below VDD, greater of Y and Y_N (mV) | 53.0 (Y) | 53.0 (Y) |" in rows
    assert "| Swing into one ubx_lat_st at 6 GHz, least output and cycle (mV) | 550.0 (Y cycle 0) | " \
           "550.0 (Y cycle 0) |" in rows
    assert "| Static swing of Y over supply current x load R | 1.000 | 1.000 |" in rows
    assert lines[-1] == "This table was made by `python -m ubrix.char.ckdrv_table A B C D E` at commit `abc1234`."


def test_whole_run_at_one_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(ckdrv_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ckdrv_table, "CORNERS", (TYP,))
    output = tmp_path / "table.md"
    ckdrv_table.main([*map(str, MAGIC), str(output)])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.ckdrv_table` from `build/extracted/ubx_ckdrv.spice`")
    swing = next(line for line in lines if line.startswith("| Least single-ended swing, static (mV) | "))
    assert 550 < float(swing.split("|")[2].split()[0]) < 650
    assert sorted(path.name for path in (tmp_path / "runs" / TYP.name).iterdir()) == \
        ["check", "delay", "rate2", "rate4", "rate6", "static"]


def test_failed_measure_in_a_run_fails_in_one_line(tmp_path, monkeypatch, capsys):
    shutil.copytree(ckdrv_table.BENCHES, tmp_path / "benches")
    delay = tmp_path / "benches" / "delay.sp"
    # the output's falling crossing looked for after the run's end
    text = delay.read_text().replace("out_fall when dout=0 fall=1 td=1n", "out_fall when dout=0 fall=1 td=3n")
    assert "td=3n" in text
    delay.write_text(text)
    monkeypatch.setattr(ckdrv_table, "BENCHES", tmp_path / "benches")
    monkeypatch.setattr(ckdrv_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(ckdrv_table, "CORNERS", (TYP,))
    monkeypatch.setattr(ckdrv_table, "RATES_GHZ", (2,))
    code, line = fails([*map(str, MAGIC), str(tmp_path / "table.md")], capsys)
    assert code == 2
    assert re.search(f"{tmp_path}/runs/typ_1p20V_25C/delay/deck.sp: .*out_fall", line)
    assert not (tmp_path / "table.md").exists()
