import re
import shutil
from dataclasses import replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from ubrix.char import lat_table, runner
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lat_table"
BUF_CASES = Path(__file__).parent / "cases" / "buf_table"
SCHEMATIC = tuple(ROOT / "cells" / f"{name}.spice" for name in ("ubx_lat_st", "ubx_buf", "ubx_bias"))
# Magic's netlists as `make` writes them with `signoff extract`; extraction output is never committed
EXTRACTED = ROOT / "build" / "extracted"
MAGIC = (EXTRACTED / "ubx_lat_st.spice", EXTRACTED / "ubx_buf.spice", EXTRACTED / "ubx_bias.spice")
LV = (ROOT / "cells" / "ubx_lat_lv.spice", *MAGIC[1:])
TYP, SLOW = lat_table.CORNERS
VDD = 1.2
GRID = {2: 420, 4: 330, 6: 250, 8: 180, 10: 40, 12: 38, 15: 25, 20: 13}


def fails(argv, capsys):
    """Exit status and the one stderr line of a run through the project's guard."""
    code = guarded("ubrix.char.lat_table", lat_table.main, argv)
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return code, lines[0]


def state_levels():
    values = {}
    for index, (_, clock, data, stored) in enumerate(lat_table.STATES):
        values.update({f"q{index}": VDD if stored else VDD - 0.4, f"q_n{index}": VDD - 0.4 if stored else VDD,
                       f"ck{index}": 1.134 if clock else 0.551, f"ck_n{index}": 0.551 if clock else 1.134,
                       f"d{index}": 0.4 if data else -0.4, f"supply{index}": 334e-6, f"driver{index}": 515e-6})
    return values


def divider_levels(swing_mv, rate, divided=True, cycles=lat_table.MEASURED_CYCLES):
    period, start = lat_table.divider_window(rate)
    values = {f"{output}_{level}{cycle}": VDD - (swing_mv / 1000 if level == "low" else 0)
              for output in lat_table.OUTPUTS for level in ("high", "low") for cycle in range(cycles)}
    if divided:
        values.update({f"{pair}_cross{index}": start + (index - 0.5) * period
                       for pair in lat_table.PAIRS for index in range(1, 2 * cycles + 1)})
    return values


def raw_results(grid=None):
    """Results of one corner as the benches return them, plausible and equal wherever the table picks one."""
    raw = {
        "states": state_levels(),
        "delay": {"ckq_rise": 77e-12, "ckq_fall": 77e-12, "dq_rise": 50e-12, "dq_fall": 50e-12,
                  "held_low": -0.4, "d_held_low": 0.4, "held_high": 0.4, "d_held_high": -0.4,
                  "open_high": 0.4, "open_low": -0.4},
    }
    raw.update({f"div{rate}": divider_levels(swing, rate, swing > 100) for rate, swing in (grid or GRID).items()})
    return raw


@pytest.fixture(scope="module")
def magic():
    return lat_table.read_netlists(*MAGIC)


@pytest.fixture(scope="module")
def lv():
    return lat_table.read_netlists(*LV)


# NETLISTS

def test_magic_netlist(magic):
    from ubrix.netlist import parse_value, read_subckt

    lat, buf, bias = magic
    schematic = read_subckt(ROOT / "cells" / "ubx_lat_st.spice")
    fingers = {device.gate: device.ng for device in schematic.devices}
    assert len(lat.gated("VBN")) == fingers["VBN"]
    assert len(lat.gated("CK")) == fingers["CK"] and len(lat.gated("CK_N")) == fingers["CK_N"]
    assert len(lat.gated("D")) == fingers["D"] and len(lat.gated("D_N")) == fingers["D_N"]
    assert lat_table.buf_table.mirror_ratio(lat, bias) == pytest.approx(7)
    # the wiring on Q read a second way, straight from the capacitor lines
    text = MAGIC[0].read_text()
    on_q = [parse_value(value) for first, second, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)", text, re.M)
            if "Q" in (first.upper(), second.upper())]
    assert on_q and lat.wiring("Q") == pytest.approx(sum(on_q))


def test_schematic_netlist():
    lat, buf, bias = lat_table.read_netlists(*SCHEMATIC)
    assert lat_table.buf_table.mirror_ratio(lat, bias) == pytest.approx(7)
    assert lat.wiring("Q") == 0


@pytest.mark.parametrize("lat, message", [
    ("wrong_ports.spice", "wrong_ports.spice: ubx_lat_st has ports D D_N CK Q Q_N VBN VDD VSS, not D D_N CK CK_N"),
    ("no_clock_gate.spice", "no_clock_gate.spice: no MOS of ubx_lat_st has its gate on CK$"),
    ("unknown_name.spice", "unknown_name.spice: .subckt ubx_lat_xx where ubx_lat_st or ubx_lat_lv was expected"),
    ("lv_no_ck_n_gate.spice", "lv_no_ck_n_gate.spice: no MOS of ubx_lat_lv has its gate on CK_N$"),
    ("no_subckt.spice", "no_subckt.spice: no .subckt of ubx_lat_st or ubx_lat_lv"),
    ("garbled_l.spice", "garbled_l.spice: XT has l=0.5x, not a SPICE number"),
    ("long_tail.spice", "tails and diode differ in length \\(0.5 um, 1 um\\)"),
    ("no_ends.spice", "no_ends.spice: .subckt ubx_lat_st has no .ends"),
    ("absent.spice", "no netlist at .*absent.spice"),
])
def test_bad_netlist_fails_in_one_line(tmp_path, capsys, lat, message):
    argv = [str(CASES / lat), str(MAGIC[1]), str(MAGIC[2]), str(tmp_path / "table.md")]
    code, line = fails(argv, capsys)
    assert code == 2
    assert line.startswith("ubrix.char.lat_table: error: ")
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


def test_usage(capsys):
    code, line = fails([str(MAGIC[0]), str(MAGIC[1]), str(MAGIC[2])], capsys)
    assert code == 2
    assert "usage: python -m ubrix.char.lat_table LAT.spice BUF.spice BIAS.spice TABLE.md [LAT_ST.spice]" in line


def test_lv_netlist(lv):
    lat, buf, bias = lv
    assert lat_table.latch(lv).name == "ubx_lat_lv"
    assert lat_table.buf_table.mirror_ratio(lat, bias) == pytest.approx(6)
    assert [device.name for device in lat.gated("CK")] == ["XSH"]
    assert [device.name for device in lat.gated("CK_N")] == ["XSS"]


@pytest.mark.parametrize("lat, beside, message", [
    (LV[0], None, "ubx_lat_lv needs it$"),
    (MAGIC[0], MAGIC[0], "ubx_lat_st takes none$"),
    (LV[0], CASES / "other_name.spice", "other_name.spice: .subckt ubx_lat_lv where ubx_lat_st was expected"),
    (LV[0], CASES / "absent.spice", "no netlist at .*absent.spice"),
])
def test_latch_to_compare_with(tmp_path, capsys, lat, beside, message):
    argv = [str(lat), str(MAGIC[1]), str(MAGIC[2]), str(tmp_path / "table.md")] + ([str(beside)] if beside else [])
    code, line = fails(argv, capsys)
    assert code == 2
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


# STATES

def test_plausible_results(magic):
    found = lat_table.figures(TYP, raw_results(), magic)
    assert found["swing"] == pytest.approx(0.4)
    assert found["supply"] == 334e-6
    assert found["clock_high"] == 1.134 and found["clock_low"] == 0.551
    assert found["rate"] == 4
    # 4 + (330 - 300) / (330 - 250) * 2
    assert found["rate_crossing"] == pytest.approx(4.75)
    assert found["energy"] == pytest.approx(1.2 * 334e-6 * 77e-12)


@pytest.mark.parametrize("lower, higher", [(1, 2), (2, 1)])
def test_lowest_one_of_q_over_states(lower, higher):
    levels = lat_table.check_states(state_levels(), "states")
    levels = {name: list(value) for name, value in levels.items()}
    names = [name for name, *_ in lat_table.STATES]
    levels[names[lower]][0], levels[names[higher]][0] = VDD - 0.02, VDD - 0.01
    swings = lat_table.swings(levels)
    name, value = lat_table.least(swings)
    assert value == pytest.approx(0.38)
    assert name in (f"Q, 1 in {names[lower]}, 0 in {names[3]}", names[lower])
    assert swings[f"Q, 1 in {names[lower]}, 0 in {names[3]}"] == pytest.approx(0.38)


@pytest.mark.parametrize("higher, lower", [(1, 2), (2, 1)])
def test_highest_zero_of_q_n_over_states(higher, lower):
    levels = {name: list(value) for name, value in lat_table.check_states(state_levels(), "states").items()}
    names = [name for name, *_ in lat_table.STATES]
    # Q_N is low in the states with Q high, and higher in one of them than in the other
    levels[names[higher]][1], levels[names[lower]][1] = VDD - 0.37, VDD - 0.38
    swings = lat_table.swings(levels)
    assert swings[f"Q_N, 1 in {names[3]}, 0 in {names[higher]}"] == pytest.approx(0.37)
    assert lat_table.least(swings)[1] == pytest.approx(0.37)


def test_state_swing_is_least_when_the_outputs_differ():
    # Q 10 mV low and Q_N 10 mV high in one state only: each output keeps 390 mV, the state 380 mV
    levels = {name: list(value) for name, value in lat_table.check_states(state_levels(), "states").items()}
    name = lat_table.STATES[2][0]
    levels[name][0], levels[name][1] = VDD - 0.01, VDD - 0.39
    assert lat_table.least(lat_table.swings(levels)) == (name, pytest.approx(0.38))


@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_greatest_supply_current(magic, first, second):
    raw = raw_results()
    raw["states"][f"supply{first}"], raw["states"][f"supply{second}"] = 340e-6, 336e-6
    found = lat_table.figures(SLOW, raw, magic)
    assert found["supply"] == 340e-6
    assert found["supply_at"] == lat_table.STATES[first][0]


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_greatest_driver_current(magic, first, second):
    raw = raw_results()
    raw["states"][f"driver{first}"], raw["states"][f"driver{second}"] = 520e-6, 517e-6
    assert lat_table.figures(TYP, raw, magic)["driver"] == 520e-6


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_clock_levels_least_high_and_greatest_low(first, second):
    values = state_levels()
    # state 0 and 3 are both transparent, so CK is the high pin and CK_N the low one
    values[f"ck{first}"], values[f"ck{second}"] = 1.120, 1.130
    values[f"ck_n{first}"], values[f"ck_n{second}"] = 0.560, 0.555
    assert lat_table.clock_levels(lat_table.check_states(values, "states")) == (1.120, 0.560)


@pytest.mark.parametrize("difference, passes", [(0.301, True), (0.299, False), (-0.4, False)])
def test_d_opposite_in_hold_just_past_the_limit(difference, passes):
    values = state_levels()
    values["d2"] = -difference  # hold, D opposite, Q high: D must be low
    if passes:
        lat_table.check_states(values, "states")
    else:
        with pytest.raises(lat_table.LatTableError, match="state 'hold, D opposite, Q high' needs D low by 300 mV"):
            lat_table.check_states(values, "states")


def test_hold_with_d_equal_to_the_stored_value_fails():
    values = state_levels()
    values["d5"] = -0.4  # hold, D opposite, Q low, run with D low as stored
    with pytest.raises(lat_table.LatTableError, match="state 'hold, D opposite, Q low' needs D high"):
        lat_table.check_states(values, "states")


@pytest.mark.parametrize("high, passes", [(0.852, True), (0.850, False)])
def test_clock_swing_just_past_the_limit(high, passes):
    values = state_levels()
    values["ck3"] = high  # transparent, CK_N at 0.551 V
    if passes:
        lat_table.check_states(values, "states")
    else:
        with pytest.raises(lat_table.LatTableError, match="state 'transparent, D low' needs CK high by 300 mV"):
            lat_table.check_states(values, "states")


def test_clock_the_wrong_way_fails():
    values = state_levels()
    values["ck1"], values["ck_n1"] = 1.134, 0.551
    with pytest.raises(lat_table.LatTableError, match="state 'hold, D equal, Q high' needs CK low"):
        lat_table.check_states(values, "states")


@pytest.mark.parametrize("q_n, overwritten", [(VDD - 0.001, False), (VDD + 0.001, True)])
def test_overwritten_value_just_past_the_limit(q_n, overwritten):
    values = state_levels()
    values["q2"], values["q_n2"] = VDD, q_n
    if overwritten:
        with pytest.raises(lat_table.LatTableError, match="'hold, D opposite, Q high' has Q 1.200 V and Q_N 1.201 V, not Q high"):
            lat_table.check_states(values, "states")
    else:
        lat_table.check_states(values, "states")


# DELAYS

@pytest.mark.parametrize("low, high", [(0.39, 0.395), (0.395, 0.39)])
def test_least_swing_before_the_edges(magic, low, high):
    raw = raw_results()
    raw["delay"]["held_low"], raw["delay"]["held_high"] = -low, high
    delays = lat_table.figures(TYP, raw, magic)["delays"]
    assert delays["swing"] == 0.39
    assert delays["swing_at"] == ("Q low, hold, D opposite" if low < high else "Q high, hold, D opposite")


@pytest.mark.parametrize("held_low, passes", [(-0.001, True), (0.001, False)])
def test_held_state_just_past_the_limit(held_low, passes):
    values = raw_results()["delay"]
    values["held_low"] = held_low
    if passes:
        assert lat_table.arcs(values, "delay")["swing"] == 0.001
    else:
        with pytest.raises(lat_table.LatTableError, match="Q - Q_N is \\+0.001 V in state 'Q low, hold, D opposite'"):
            lat_table.arcs(values, "delay")


@pytest.mark.parametrize("d_held_high, passes", [(-0.301, True), (-0.299, False), (0.4, False)])
def test_d_opposite_before_the_clock_edge(d_held_high, passes):
    values = raw_results()["delay"]
    values["d_held_high"] = d_held_high
    if passes:
        lat_table.arcs(values, "delay")
    else:
        with pytest.raises(lat_table.LatTableError, match="not 300 mV opposite the stored Q high"):
            lat_table.arcs(values, "delay")


def test_negative_delay_fails():
    values = raw_results()["delay"]
    values["dq_fall"] = -1e-12
    with pytest.raises(lat_table.LatTableError, match="dq_fall -1e-12 s is not positive"):
        lat_table.arcs(values, "delay")


def test_tpd_is_the_mean_of_both_edges(magic):
    raw = raw_results()
    raw["delay"].update(ckq_rise=70e-12, ckq_fall=80e-12)
    found = lat_table.figures(TYP, raw, magic)
    assert found["delays"]["ckq"] == pytest.approx(75e-12)
    assert found["energy"] == pytest.approx(1.2 * 334e-6 * 75e-12)


# DIVIDER

@pytest.mark.parametrize("output", lat_table.OUTPUTS)
@pytest.mark.parametrize("cycle", [0, lat_table.MEASURED_CYCLES - 1])
def test_least_cycle_of_the_divider(output, cycle):
    values = divider_levels(340, 4)
    values[f"{output}_low{cycle}"] = VDD - 0.310
    assert lat_table.cycle_swing(values, "divider") == pytest.approx(310)


def test_divider_level_upside_down_fails():
    values = divider_levels(340, 4)
    values["q2_high3"], values["q2_low3"] = 0.82, 1.16
    with pytest.raises(lat_table.LatTableError, match="q2 has its high level"):
        lat_table.cycle_swing(values, "divider")


@pytest.mark.parametrize("pair", lat_table.PAIRS)
@pytest.mark.parametrize("stretch, divided", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_division_just_past_the_limit(pair, stretch, divided):
    # one crossing moved so that the interval before it is 1 + stretch clock periods
    period, start = lat_table.divider_window(4)
    values = divider_levels(340, 4)
    for index in range(5, 2 * lat_table.MEASURED_CYCLES + 1):
        values[f"{pair}_cross{index}"] += stretch * period
    assert lat_table.divides(values, period, start) == divided


@pytest.mark.parametrize("pair", lat_table.PAIRS)
def test_missing_crossing_is_no_division(pair):
    period, start = lat_table.divider_window(4)
    values = divider_levels(340, 4)
    del values[f"{pair}_cross{2 * lat_table.MEASURED_CYCLES}"]
    assert not lat_table.divides(values, period, start)


@pytest.mark.parametrize("delay, divided", [(0.99, True), (1.01, False)])
def test_first_crossing_just_past_the_limit(delay, divided):
    period, start = lat_table.divider_window(4)
    values = divider_levels(340, 4)
    for index in range(1, 2 * lat_table.MEASURED_CYCLES + 1):
        values[f"q1_cross{index}"] += delay * period
    assert lat_table.divides(values, period, start) == divided


@pytest.mark.parametrize("swing, rate", [(301, 6), (299, 4)])
def test_divider_floor_just_past_the_limit(magic, swing, rate):
    grid = {**GRID, 6: 340}
    raw = raw_results(grid)
    raw["div6"][f"q1_n_low{lat_table.MEASURED_CYCLES - 1}"] = VDD - swing / 1000
    assert lat_table.figures(TYP, raw, magic)["rate"] == rate


def test_rate_without_division_fails_whatever_its_swing(magic):
    raw = raw_results()
    raw["div4"] = divider_levels(400, 4, divided=False)
    found = lat_table.figures(SLOW, raw, magic)
    assert found["rate"] == 2
    assert found["rate_crossing"] is None
    assert lat_table.crossing_text(None, found["divider"]) == "between 2 and 4 GHz (no division at 4 GHz)"
    assert lat_table.divider_text(*found["divider"][4]) == "400.0, no division"


def test_highest_rate_stops_at_the_first_failure():
    divider = {2: (400, True), 4: (299, True), 6: (350, True), 8: (310, True)}
    assert lat_table.highest_rate(divider) == 2
    # 2 + (400 - 300) / (400 - 299) * 2
    assert lat_table.crossing_rate(divider) == pytest.approx(3.980198)


def test_highest_rate_with_the_grid_given_out_of_order():
    divider = {10: (290, True), 8: (310, True), 2: (400, True), 6: (350, True), 4: (340, True)}
    assert lat_table.highest_rate(divider) == 8
    assert lat_table.crossing_rate(divider) == pytest.approx(9.0)


def test_lowest_rate_failing():
    divider = {2: (299, True), 4: (400, True)}
    assert lat_table.highest_rate(divider) is None
    assert lat_table.crossing_rate(divider) is None
    assert lat_table.rate_text(None, divider) == "below 2 GHz"
    assert lat_table.crossing_text(None, divider) == "below 2 GHz"


def test_every_rate_passing():
    divider = {2: (420, True), 20: (301, True)}
    assert lat_table.highest_rate(divider) == 20
    assert lat_table.crossing_text(lat_table.crossing_rate(divider), divider) == "above 20 GHz"


def test_divider_deck_settles_before_it_measures(magic):
    deck = lat_table.divider_deck(TYP, magic, 8)
    period = 1 / 8e9
    start = lat_table.SETTLE_PERIODS * period
    windows = [line for line in deck.splitlines() if line.startswith(".meas") and "from=" in line]
    assert len(windows) == 2 * len(lat_table.OUTPUTS) * lat_table.MEASURED_CYCLES
    assert min(float(line.split("from=")[1].split()[0]) for line in windows) == pytest.approx(start)
    crossings = [line for line in deck.splitlines() if line.startswith(".meas") and " when " in line]
    assert len(crossings) == 4 * lat_table.MEASURED_CYCLES
    assert all(float(line.split("td=")[1]) == pytest.approx(start) for line in crossings)
    assert lat_table.HOLD_PERIODS < lat_table.SETTLE_PERIODS
    assert ".ic v(q1)={vdd} v(q1_n)={vdd-0.4} v(q2)={vdd} v(q2_n)={vdd-0.4}" in deck
    assert "vs ck_in 0 sin({vdd-0.2} 0.2 8g)" in deck


def test_lv_decks_clock_from_four_buffers(lv):
    deck = lat_table.divider_deck(SLOW, lv, 1.5)
    assert deck.startswith("* ubx_lat_lv divide-by-two at 1.5 GHz at slow_1p08V_125C\n")
    assert "vs ck_in 0 sin({vdd-0.2} 0.2 1.5g)" in deck
    assert "ubx_ckdrv" not in deck
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("xbuf")] == \
        ["xbuf1", "xbuf2", "xbuf3", "xbuf4", "xbuf", "xbuf1", "xbuf2", "xbuf3", "xbuf4"]
    assert "xl1 q2_n q2 ck ck_n q1 q1_n vbn vdut 0 ubx_lat_lv" in deck
    assert "xnext q2 q2_n vbn vdd ckload" in deck
    delay = lat_table.delay_deck(TYP, lv)
    assert "xdut d d_n ck ck_n q q_n vbn vdut 0 ubx_lat_lv" in delay
    assert "xload q q_n ck_n ck z z_n vbn vdd 0 ubx_lat_lv" in delay


def test_st_decks_keep_their_driver(magic):
    deck = lat_table.states_deck(TYP, magic)
    assert deck.startswith("* ubx_lat_st states at typ_1p20V_25C\n")
    assert f".include {lat_table.DRIVER}\n" in deck
    assert lat_table.DRIVER == ROOT / "build" / "extracted" / "ubx_ckdrv.spice"
    assert "xdrv b b_n ck ck_n vbn vdrv 0 ubx_ckdrv" in deck
    assert "clock_driver" not in deck
    assert "xdut d d_n ck ck_n q q_n vbn vdut 0 ubx_lat_st" in deck
    assert "ubx_lat_lv" not in deck


def test_lv_grid_starts_at_1_ghz(magic, lv):
    assert lat_table.rates(magic) == lat_table.RATES_GHZ
    assert lat_table.rates(lv) == (1, 1.5, 2, 3, 4, 6)
    assert [key for key, *_ in lat_table.jobs(TYP, lv)][:5] == ["states", "delay", "div1", "div1.5", "div2"]


# COMPARISON

def lv_raw():
    """Results of ubx_lat_lv at one corner with the runs of ubx_lat_st beside it."""
    raw = raw_results({1: 440, 1.5: 430, 2: 420, 3: 400, 4: 330, 6: 250})
    beside = raw_results()
    raw["ubx_lat_st_states"], raw["ubx_lat_st_delay"] = beside["states"], beside["delay"]
    return raw


@pytest.mark.parametrize("swing, rate, crossing", [(301, 1.5, None), (299, 1, 1 + 140 / 141 * 0.5)])
def test_lv_rate_just_past_the_floor_at_1_5_ghz(lv, swing, rate, crossing):
    raw = lv_raw()
    raw["div1.5"], raw["div2"] = divider_levels(swing, 1.5), divider_levels(150, 2, divided=False)
    found = lat_table.figures(TYP, raw, lv)
    assert found["rate"] == rate
    if crossing:
        assert found["rate_crossing"] == pytest.approx(crossing)
    else:
        assert found["rate_crossing"] is None
        assert lat_table.crossing_text(None, found["divider"]) == "between 1.5 and 2 GHz (no division at 2 GHz)"
    assert found["nominal_tail"] == pytest.approx(300e-6)


def test_lv_missing_low_rate_fails(lv):
    raw = lv_raw()
    del raw["div1.5"]
    with pytest.raises(lat_table.LatTableError, match="typ_1p20V_25C: no div1.5"):
        lat_table.figures(TYP, raw, lv)


def test_beside_figures(magic):
    raw = lv_raw()
    raw["ubx_lat_st_delay"].update(ckq_rise=60e-12, ckq_fall=70e-12)
    found = lat_table.beside_figures(SLOW, raw, magic)
    assert found["delays"]["ckq"] == pytest.approx(65e-12)
    assert found["energy"] == pytest.approx(1.08 * 334e-6 * 65e-12)
    assert found["clocked_energy"] == pytest.approx(1.08 * (334e-6 + 515e-6) * 65e-12)


@pytest.mark.parametrize("run, message", [
    ("ubx_lat_st_delay", "slow_1p08V_125C: no ubx_lat_st_delay"),
    ("ubx_lat_st_states", "slow_1p08V_125C: no ubx_lat_st_states"),
])
def test_missing_beside_run_fails(magic, run, message):
    raw = lv_raw()
    del raw[run]
    with pytest.raises(lat_table.LatTableError, match=message):
        lat_table.beside_figures(SLOW, raw, magic)


@pytest.mark.parametrize("run, name, message", [
    ("ubx_lat_st_states", "supply3", "slow_1p08V_125C ubx_lat_st state bench: no supply3 in the results"),
    ("ubx_lat_st_delay", "dq_rise", "slow_1p08V_125C ubx_lat_st delay bench: no dq_rise in the results"),
])
def test_missing_beside_result_fails(magic, run, name, message):
    raw = lv_raw()
    del raw[run][name]
    with pytest.raises(lat_table.LatTableError, match=message):
        lat_table.beside_figures(SLOW, raw, magic)


def test_garbled_beside_state_fails(magic):
    raw = lv_raw()
    raw["ubx_lat_st_states"]["q_n2"] = VDD + 0.001  # hold, D opposite, Q high, overwritten
    with pytest.raises(lat_table.LatTableError, match="ubx_lat_st state bench: state 'hold, D opposite, Q high'"):
        lat_table.beside_figures(TYP, raw, magic)


def corner_swing(swing):
    return {"swing": swing}


@pytest.mark.parametrize("typ, slow", [(0.380, 0.390), (0.390, 0.380), (0.420, 0.390)])
def test_greatest_swing_difference_over_the_corners(typ, slow):
    beside = {TYP.name: corner_swing(0.400), SLOW.name: corner_swing(0.400)}
    results = {TYP.name: corner_swing(typ), SLOW.name: corner_swing(slow)}
    assert lat_table.swing_difference(results, beside) == pytest.approx(0.05)


# MEASUREMENTS

@pytest.mark.parametrize("name, missing", [("delay_failed.out", "q_rise2"), ("delay_garbled.out", "dq_fall")])
def test_failed_or_garbled_measure_fails(name, missing):
    with pytest.raises(runner.MeasureError, match=missing):
        runner.parse((CASES / name).read_text(), want=lat_table.DELAY_WANT, source=name)


def divider_output(name, drop=None):
    text = (CASES / name).read_text()
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    return text, runner.parse(text, want=lat_table.DIVIDER_WANT, may_fail=lat_table.CROSSINGS, source=name)


def test_failed_crossings_are_no_division():
    text, values = divider_output("divider_20ghz.out")
    lat_table.check_failed(text, values, lat_table.CROSSINGS, "divider_20ghz.out")
    period, start = lat_table.divider_window(20)
    assert "q1_cross3" in values and "q1_cross4" not in values
    assert not lat_table.divides(values, period, start)
    assert lat_table.cycle_swing(values, "divider") == pytest.approx(12.6, abs=0.05)


@pytest.mark.parametrize("name, drop", [("divider_garbled.out", None), ("divider_20ghz.out", "q1_cross2 ")])
def test_unread_crossing_fails(name, drop):
    text, values = divider_output(name, drop)
    with pytest.raises(lat_table.LatTableError, match=f"{name}: q1_cross2 neither measured nor reported as failed"):
        lat_table.check_failed(text, values, lat_table.CROSSINGS, name)


@pytest.mark.parametrize("run, name", [("states", "supply5"), ("states", "d2"), ("states", "ck_n0"),
                                       ("delay", "ckq_fall"), ("delay", "d_held_high"),
                                       ("div20", "q2_n_low4"), ("div2", "q1_high0")])
def test_missing_result_fails(magic, run, name):
    raw = raw_results()
    del raw[run][name]
    with pytest.raises(lat_table.LatTableError, match=f"no {name} in the results"):
        lat_table.figures(TYP, raw, magic)


def test_missing_run_fails(magic):
    raw = raw_results()
    del raw["div15"]
    with pytest.raises(lat_table.LatTableError, match="typ_1p20V_25C: no div15"):
        lat_table.figures(TYP, raw, magic)


def test_missing_template_fails(magic, tmp_path, monkeypatch):
    monkeypatch.setattr(lat_table, "BENCHES", tmp_path)
    with pytest.raises(lat_table.LatTableError, match="no bench template at .*clock.sp"):
        lat_table.delay_deck(TYP, magic)


def test_missing_clock_driver_fails(magic, tmp_path, monkeypatch):
    monkeypatch.setattr(lat_table, "DRIVER", tmp_path / "ubx_ckdrv.spice")
    with pytest.raises(lat_table.LatTableError, match="no clock driver at .*ubx_ckdrv.spice"):
        lat_table.states_deck(SLOW, magic)


@pytest.mark.parametrize("driver, message", [
    ("ckdrv_wrong_ports.spice", "ckdrv_wrong_ports.spice: ubx_ckdrv has ports A A_N Y Y_N VDD VSS, not A A_N Y "),
    ("ckdrv_other_name.spice", "ckdrv_other_name.spice: .subckt clock_driver where ubx_ckdrv was expected"),
    ("ckdrv_no_tail.spice", "ckdrv_no_tail.spice: no MOS of ubx_ckdrv has its gate on VBN$"),
    ("ckdrv_long_tail.spice", "tails and diode differ in length \\(0.5 um, 1 um\\)"),
    ("absent.spice", "no clock driver at .*absent.spice"),
])
def test_bad_driver_netlist_fails_in_one_line(tmp_path, capsys, monkeypatch, driver, message):
    monkeypatch.setattr(lat_table, "DRIVER", CASES / driver)
    code, line = fails([*map(str, MAGIC), str(tmp_path / "table.md")], capsys)
    assert code == 2
    assert line.startswith("ubrix.char.lat_table: error: ")
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


def test_template_with_unknown_field_fails(magic, tmp_path, monkeypatch):
    shutil.copytree(lat_table.BENCHES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "delay.sp").write_text((tmp_path / "delay.sp").read_text() + "* %unknown\n")
    monkeypatch.setattr(lat_table, "BENCHES", tmp_path)
    with pytest.raises(lat_table.LatTableError, match="delay.sp: no value for %unknown"):
        lat_table.delay_deck(TYP, magic)


def test_failed_measure_in_a_run_fails_in_one_line(tmp_path, monkeypatch, capsys):
    shutil.copytree(lat_table.BENCHES, tmp_path / "benches")
    delay = tmp_path / "benches" / "delay.sp"
    delay.write_text(delay.read_text().replace("q_rise2 when dq=0 rise=1 td=3.1n", "q_rise2 when dq=0 rise=1 td=6n"))
    monkeypatch.setattr(lat_table, "BENCHES", tmp_path / "benches")
    monkeypatch.setattr(lat_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(lat_table, "CORNERS", (TYP,))
    monkeypatch.setattr(lat_table, "RATES_GHZ", (4,))
    code, line = fails([*map(str, SCHEMATIC), str(tmp_path / "table.md")], capsys)
    assert code == 2
    assert re.search(f"{tmp_path}/runs/ubx_lat_st/typ_1p20V_25C/delay/deck.sp: ngspice failed .*q_rise2", line)
    assert not (tmp_path / "table.md").exists()


# SECOND SIMULATION
# CK-to-Q of the table's delay bench against a second deck of the same circuit with another stimulus: a clock of
# 1.2 ns and D toggling in every hold, written out as waveforms. Here the crossings are found by interpolation
# in Python, and each Q crossing is paired with the last CK rising crossing before it. The two must agree
# within 10 %, so a doubled delay or one taken from the falling clock edge (600 ps later) fails.

SECOND_TOLERANCE = 0.10


def agrees(value, reference, tolerance=SECOND_TOLERANCE):
    return abs(value / reference - 1) <= tolerance


def crossings(time, difference):
    """(time, rising) of every zero crossing, interpolated."""
    found = []
    for index in numpy.flatnonzero(numpy.sign(difference[:-1]) != numpy.sign(difference[1:])):
        before, after = difference[index], difference[index + 1]
        if before == 0:
            continue
        fraction = before / (before - after)
        found.append((time[index] + fraction * (time[index + 1] - time[index]), after > before))
    return found


def second_ckq(folder):
    data = numpy.loadtxt(folder / "wave.txt", skiprows=1)
    time, ck, ck_n, q, q_n = data.T
    clock = [moment for moment, rising in crossings(time, ck - ck_n) if rising]
    found = {"rise": [], "fall": []}
    for moment, rising in crossings(time, q - q_n):
        if moment < 1e-9:
            continue
        launch = max(edge for edge in clock if edge < moment)
        found["rise" if rising else "fall"].append(moment - launch)
    return found


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """Table CK-to-Q and the second simulation's delays, for the Magic ubx_lat_st and the ubx_lat_lv schematic
    at both corners."""
    folder = tmp_path_factory.mktemp("second")
    latches = {"ubx_lat_st": lat_table.read_netlists(*MAGIC), "ubx_lat_lv": lat_table.read_netlists(*LV)}
    body = lat_table.Deck((CASES / "ckq_second.sp").read_text())

    def table(corner, name):
        values = runner.run(lat_table.delay_deck(corner, latches[name]), want=lat_table.DELAY_WANT,
                            folder=folder / name / corner.name / "delay")
        return lat_table.arcs(values, corner.name)

    def simulation(corner, name):
        run = folder / name / corner.name / "second"
        runner.run(lat_table.header("CK-to-Q, second simulation", corner, latches[name])
                   + body.substitute(cell=name), folder=run)
        return second_ckq(run)

    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {(name, corner.name, kind): pool.submit(work, corner, name) for name in latches
                   for corner in lat_table.CORNERS for kind, work in (("table", table), ("second", simulation))}
        return {key: future.result() for key, future in futures.items()}


def test_tolerance_just_past_each_limit():
    assert agrees(1.099, 1) and agrees(0.901, 1)
    assert not agrees(1.101, 1) and not agrees(0.899, 1)


@pytest.mark.parametrize("corner", [TYP.name, SLOW.name])
@pytest.mark.parametrize("name", ["ubx_lat_st", "ubx_lat_lv"])
def test_ck_to_q_against_a_second_simulation(second, name, corner):
    delays, found = second[name, corner, "table"], second[name, corner, "second"]
    assert len(found["rise"]) == len(found["fall"]) == 2
    for edge in ("rise", "fall"):
        for reference in found[edge]:
            assert agrees(delays[f"ckq_{edge}"], reference)
            assert not agrees(2 * delays[f"ckq_{edge}"], reference)
            assert not agrees(delays[f"ckq_{edge}"] + 0.6e-9, reference)


# TABLE

def test_table_text(magic):
    results = {corner.name: lat_table.figures(corner, raw_results(), magic) for corner in lat_table.CORNERS}
    text = lat_table.table(results, magic, "python -m ubrix.char.lat_table A B C D", "abc1234", False)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.lat_table` from "
                               "`build/extracted/ubx_lat_st.spice`, ")
    assert lines[0].endswith(" and `build/extracted/ubx_ckdrv.spice`. Edit the benches, not this file.")
    assert "level-shifting CML driver ubx_ckdrv from `build/extracted/ubx_ckdrv.spice`" in text
    assert "clock_driver" not in text
    rows = [line for line in lines if line.startswith("|")]
    assert rows[0] == "| Figure | typ_1p20V_25C | slow_1p08V_125C |"
    assert all(row.count("|") == 4 for row in rows)
    assert "| Highest divide-by-two rate keeping 300 mV | 4 GHz | 4 GHz |" in rows
    assert "| Divider swing crosses 300 mV at (interpolated) | 4.75 GHz | 4.75 GHz |" in rows
    assert "| Divider swing at 10 GHz, least output and cycle (mV) | 40.0, no division | 40.0, no division |" in rows
    assert lines[-1] == "This table was made by `python -m ubrix.char.lat_table A B C D` at commit `abc1234`."


def test_whole_run_on_a_short_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(lat_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(lat_table, "RATES_GHZ", (2, 4))
    output = tmp_path / "table.md"
    lat_table.main([*map(str, SCHEMATIC), str(output)])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.lat_table` from `cells/ubx_lat_st.spice`, "
                               "`cells/ubx_buf.spice`, `cells/ubx_bias.spice` and `build/extracted/ubx_ckdrv.spice`.")
    assert lines[-1].startswith("This table was made by `python -m ubrix.char.lat_table cells/ubx_lat_st.spice "
                                f"cells/ubx_buf.spice cells/ubx_bias.spice {output}` at commit `")
    assert any(line.startswith("| Highest divide-by-two rate keeping 300 mV | ") for line in lines)


def test_lv_table_text(lv, magic):
    raw = {corner.name: lv_raw() for corner in lat_table.CORNERS}
    raw[SLOW.name]["delay"].update(ckq_rise=110e-12, ckq_fall=130e-12)
    results = {corner.name: lat_table.figures(corner, raw[corner.name], lv) for corner in lat_table.CORNERS}
    beside = {"netlists": magic, "figures": {corner.name: lat_table.beside_figures(corner, raw[corner.name], magic)
                                             for corner in lat_table.CORNERS}}
    text = lat_table.table(results, lv, "python -m ubrix.char.lat_table A B C D E", "abc1234", True, beside)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.lat_table` from `cells/ubx_lat_lv.spice`, ")
    assert ", beside `build/extracted/ubx_lat_st.spice`." in lines[0]
    rows = [line for line in lines if line.startswith("|")]
    assert "| Clock buffer, four ubx_buf supply current, greatest state (uA) | 515.0 | 515.0 |" in rows
    assert "| Divider swing at 1.5 GHz, least output and cycle (mV) | 430.0 | 430.0 |" in rows
    assert "| Highest divide-by-two rate keeping 300 mV | 4 GHz | 4 GHz |" in rows
    assert "## ubx_lat_lv beside ubx_lat_st" in lines
    heading = "| Figure | ubx_lat_st, typ_1p20V_25C | ubx_lat_lv, typ_1p20V_25C | ubx_lat_st, slow_1p08V_125C | " \
              "ubx_lat_lv, slow_1p08V_125C |"
    start = lines.index(heading)
    compared = [line for line in lines[start:] if line.startswith("|")]
    assert all(line.count("|") == 6 for line in compared)
    assert "| CK-to-Q tPD, mean of Q rising and falling (ps) | 77.0 | 77.0 | 77.0 | 120.0 |" in compared
    # 1.08 V x 334 uA x 120 ps, and with the 515 uA of the clock path
    assert "| Energy, VDD x IB x CK-to-Q tPD (fJ) | 30.9 | 30.9 | 27.8 | 43.3 |" in compared
    energy = "| Energy with the clock path, VDD x (IB + clock path) x CK-to-Q tPD (fJ) | 78.4 | 78.4 | 70.6 | 110.0 |"
    assert energy in compared
    assert "differ by 0.0 % at most" in text
    assert "| Least swing in the delay bench (mV) | 400.0 | 400.0 | 400.0 | 400.0 |" in compared
    assert lines[-1] == ("This table was made by `python -m ubrix.char.lat_table A B C D E` at commit `abc1234` "
                         "with local changes to cells, benches or ubrix.")


def test_whole_lv_run_on_a_short_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(lat_table, "RUNS", tmp_path / "runs")
    monkeypatch.setitem(lat_table.LATCHES, "ubx_lat_lv", replace(lat_table.LATCHES["ubx_lat_lv"], rates=(1.5,)))
    monkeypatch.setattr(lat_table, "CORNERS", (TYP,))
    output = tmp_path / "table.md"
    argv = [str(ROOT / "cells" / "ubx_lat_lv.spice"), *map(str, SCHEMATIC[1:]), str(output), str(SCHEMATIC[0])]
    lat_table.main(argv)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.lat_table` from `cells/ubx_lat_lv.spice`, "
                               "`cells/ubx_buf.spice` and `cells/ubx_bias.spice`, beside `cells/ubx_lat_st.spice`.")
    assert any(line.startswith("| Divider swing at 1.5 GHz, least output and cycle (mV) | ") for line in lines)
    assert any(line.startswith("| Energy, VDD x IB x CK-to-Q tPD (fJ) | ") for line in lines)
    assert sorted(path.name for path in (tmp_path / "runs" / "ubx_lat_lv" / TYP.name).iterdir()) == \
        ["delay", "div1.5", "states", "ubx_lat_st_delay", "ubx_lat_st_states"]
