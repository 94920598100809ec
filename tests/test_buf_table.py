import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ubrix.char import buf_table, runner
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "buf_table"
SCHEMATIC = (ROOT / "cells" / "ubx_buf.spice", ROOT / "cells" / "ubx_bias.spice")
# Magic's netlists as `make` writes them with `signoff extract`; extraction output is never committed
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
MAGIC = (EXTRACTED / "ubx_buf.spice", EXTRACTED / "ubx_bias.spice")
TYP, SLOW = buf_table.CORNERS


def fails(argv, capsys):
    """Exit status and the one stderr line of a run through the project's guard."""
    code = guarded("ubrix.char.buf_table", buf_table.main, argv)
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return code, lines[0]


def chain_levels(swing_mv, cycles=buf_table.MEASURED_CYCLES):
    return {f"{output}_{level}{cycle}": 1.16 - (swing_mv / 1000 if level == "low" else 0)
            for output in ("y", "y_n") for level in ("high", "low") for cycle in range(cycles)}


def raw_results(buf, chain=None):
    """Results of one corner as the benches return them, plausible and equal wherever the table picks one."""
    chain = chain or {2: 420, 4: 410, 6: 340, 8: 290, 10: 230, 12: 180, 15: 130, 20: 80}
    edges = {"delay_rise": 20e-12, "delay_fall": 20e-12, "crossing": 1.02,
             "y_rise": 50e-12, "y_fall": 35e-12, "y_n_rise": 50e-12, "y_n_fall": 35e-12}
    fo1 = dict(edges, tail_rise=285e-6, tail_fall=285e-6,
               node_y_rise=17e-15, node_y_fall=17e-15, node_y_n_rise=17e-15, node_y_n_fall=17e-15)
    fo1.update({f"head{index}_{kind}": 0.2 for index in range(len(buf.gated("VBN"))) for kind in ("rise", "fall", "edge")})
    raw = {
        "op": {"y_high": 1.199, "y_low": 0.799, "y_n_high": 1.199, "y_n_low": 0.799,
               "supply_high": 295e-6, "supply_low": 295e-6},
        "fo1": fo1,
        "fo4": dict(edges, delay_rise=45e-12, delay_fall=45e-12),
    }
    raw.update({f"chain{rate}": chain_levels(swing) for rate, swing in chain.items()})
    return raw


@pytest.fixture(scope="module")
def magic():
    return buf_table.read_netlists(*MAGIC)


# NETLISTS

def test_magic_netlist():
    buf, bias = buf_table.read_netlists(*MAGIC)
    assert len(buf.gated("VBN")) == 12
    assert len(buf.gated("A")) == len(buf.gated("A_N")) == 3
    assert buf_table.mirror_ratio(buf, bias) == pytest.approx(6)
    # Cw10, Cw15, Cw21, Cw26, Cw31, Cw32 and Cw33
    assert buf.wiring("Y") == pytest.approx(1.52503e-15)


def test_schematic_netlist():
    buf, bias = buf_table.read_netlists(*SCHEMATIC)
    assert buf_table.mirror_ratio(buf, bias) == pytest.approx(6)
    assert buf.wiring("Y") == 0


@pytest.mark.parametrize("buf, bias, message", [
    ("wrong_ports.spice", MAGIC[1], "wrong_ports.spice: ubx_buf has ports A A_N Y Y_N VBN VBP VDD VSS"),
    ("garbled_w.spice", MAGIC[1], "garbled_w.spice: XM1 has w=6x, not a SPICE number"),
    ("garbled_capacitor.spice", MAGIC[1], "garbled_capacitor.spice: Cw0 has value 1.59o2e-16"),
    ("unknown_element.spice", MAGIC[1], "unknown_element.spice: cannot read 'VM3 CS VSS 0.4'"),
    ("no_ends.spice", MAGIC[1], "no_ends.spice: .subckt ubx_buf has no .ends"),
    ("two_subckts.spice", MAGIC[1], "two_subckts.spice: .*ubx_extra"),
    ("no_tail.spice", MAGIC[1], "no_tail.spice: no MOS of ubx_buf has its gate on VBN"),
    ("other_name.spice", MAGIC[1], "other_name.spice: .subckt ubx_buf2 where ubx_buf was expected"),
    ("not_text.spice", MAGIC[1], "not_text.spice: not a text netlist"),
    ("absent.spice", MAGIC[1], "no netlist at .*absent.spice"),
    (MAGIC[0], "bias_no_diode.spice", "bias_no_diode.spice: ubx_bias has no diode-connected MOS on IREF"),
    (MAGIC[0], "bias_long_diode.spice", "tails and diode differ in length \\(0.5 um, 1 um\\)"),
])
def test_bad_netlist_fails_in_one_line(tmp_path, capsys, buf, bias, message):
    argv = [str(CASES / buf), str(CASES / bias), str(tmp_path / "table.md")]
    code, line = fails(argv, capsys)
    assert code == 2
    assert line.startswith("ubrix.char.buf_table: error: ")
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


def test_usage(capsys):
    code, line = fails([str(MAGIC[0])], capsys)
    assert code == 2
    assert "usage: python -m ubrix.char.buf_table BUF.spice BIAS.spice TABLE.md" in line


# PICKS

@pytest.mark.parametrize("levels, least", [
    ({"y_high": 1.199, "y_low": 0.799, "y_n_high": 1.199, "y_n_low": 0.809}, 0.390),
    ({"y_high": 1.199, "y_low": 0.809, "y_n_high": 1.199, "y_n_low": 0.799}, 0.390),
    ({"y_high": 1.189, "y_low": 0.799, "y_n_high": 1.199, "y_n_low": 0.799}, 0.390),
    ({"y_high": 1.199, "y_low": 0.799, "y_n_high": 1.189, "y_n_low": 0.799}, 0.390),
])
def test_least_swing_over_outputs_and_states(magic, levels, least):
    buf, bias = magic
    raw = raw_results(buf)
    raw["op"].update(levels)
    assert buf_table.figures(TYP, raw, buf, bias)["swing"] == pytest.approx(least)


def test_state_swing_is_least_when_the_outputs_differ(magic):
    # Y swings 390 mV and Y_N 400 mV, but with A high the two outputs are only 380 mV apart
    levels = {"y_high": 1.189, "y_low": 0.799, "y_n_high": 1.209, "y_n_low": 0.809}
    swings = buf_table.swings(levels)
    assert buf_table.least(swings) == ("A high", pytest.approx(0.380))


@pytest.mark.parametrize("high, low, supply", [(295e-6, 290e-6, 295e-6), (290e-6, 295e-6, 295e-6)])
def test_greatest_supply_current(magic, high, low, supply):
    buf, bias = magic
    raw = raw_results(buf)
    raw["op"].update(supply_high=high, supply_low=low)
    assert buf_table.figures(TYP, raw, buf, bias)["supply"] == supply


@pytest.mark.parametrize("index", [0, 11])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_least_tail_headroom_over_tails_and_edges(magic, index, edge):
    buf, bias = magic
    raw = raw_results(buf)
    raw["fo1"][f"head{index}_{edge}"] = -0.013
    raw["fo1"][f"head{11 - index}_edge"] = 0.002
    found = buf_table.figures(SLOW, raw, buf, bias)
    assert found["headroom"] == -0.013
    assert found["headroom_edge"] == 0.002


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_least_tail_current_at_the_crossing(magic, edge, other):
    buf, bias = magic
    raw = raw_results(buf)
    raw["fo1"][f"tail_{edge}"] = 270e-6
    raw["fo1"][f"tail_{other}"] = 285e-6
    assert buf_table.figures(SLOW, raw, buf, bias)["mirror_crossing"] == pytest.approx(-0.1)


@pytest.mark.parametrize("slower, faster", [("y", "y_n"), ("y_n", "y")])
def test_slower_output_slew(magic, slower, faster):
    buf, bias = magic
    raw = raw_results(buf)
    raw["fo4"].update({f"{slower}_rise": 110e-12, f"{faster}_rise": 100e-12,
                       f"{slower}_fall": 120e-12, f"{faster}_fall": 105e-12})
    delays = buf_table.figures(TYP, raw, buf, bias)["delays"][4]
    assert (delays["slew_rise"], delays["slew_fall"]) == (110e-12, 120e-12)


@pytest.mark.parametrize("output", ["y", "y_n"])
@pytest.mark.parametrize("cycle", [0, buf_table.MEASURED_CYCLES - 1])
def test_least_cycle_of_the_chain(output, cycle):
    values = chain_levels(340)
    values[f"{output}_low{cycle}"] = 1.16 - 0.310
    assert buf_table.cycle_swing(values, "chain") == pytest.approx(310)


# CHAIN RATE

@pytest.mark.parametrize("swing, rate", [(301, 8), (299, 6)])
def test_chain_floor_just_past_the_limit(magic, swing, rate):
    buf, bias = magic
    chain = {2: 420, 4: 410, 6: 340, 8: 310, 10: 230, 12: 180, 15: 130, 20: 80}
    raw = raw_results(buf, chain)
    raw["chain8"][f"y_n_low{buf_table.MEASURED_CYCLES - 1}"] = 1.16 - swing / 1000
    assert buf_table.figures(TYP, raw, buf, bias)["rate"] == rate


def test_highest_rate_stops_at_the_first_failure():
    chain = {2: 400, 4: 299, 6: 350, 8: 310, 10: 290}
    assert buf_table.highest_rate(chain) == 2
    # 2 + (400 - 300) / (400 - 299) * 2
    assert buf_table.crossing_rate(chain) == pytest.approx(3.980198)


def test_highest_rate_with_the_grid_given_out_of_order():
    chain = {10: 290, 8: 310, 2: 400, 6: 350, 4: 340}
    assert buf_table.highest_rate(chain) == 8
    # 8 + (310 - 300) / (310 - 290) * 2
    assert buf_table.crossing_rate(chain) == pytest.approx(9.0)


def test_lowest_rate_failing():
    chain = {2: 299, 4: 400}
    assert buf_table.highest_rate(chain) is None
    assert buf_table.crossing_rate(chain) is None
    assert buf_table.rate_text(None, chain) == "below 2 GHz"
    assert buf_table.crossing_text(None, chain) == "below 2 GHz"


def test_every_rate_passing():
    chain = {2: 420, 20: 301}
    assert buf_table.highest_rate(chain) == 20
    assert buf_table.crossing_text(buf_table.crossing_rate(chain), chain) == "above 20 GHz"


def test_chain_deck_settles_before_it_measures(magic):
    buf, bias = magic
    deck = buf_table.chain_deck(TYP, buf, bias, 8)
    period = 1 / 8e9
    measures = [line for line in deck.splitlines() if line.startswith(".meas")]
    assert len(measures) == 4 * buf_table.MEASURED_CYCLES
    first = min(float(line.split("from=")[1].split()[0]) for line in measures)
    assert first == pytest.approx(buf_table.SETTLE_CYCLES * period)
    assert buf_table.HOLD_CYCLES < buf_table.SETTLE_CYCLES
    assert f"pwl(0 1 {buf_table.HOLD_CYCLES * period:.6g} 1" in deck


# MEASUREMENTS

@pytest.mark.parametrize("name, missing", [("fo4_failed.out", "y_rise"), ("fo4_garbled.out", "delay_fall")])
def test_failed_or_garbled_measure_fails(name, missing):
    with pytest.raises(runner.MeasureError, match=missing):
        runner.parse((CASES / name).read_text(), want=buf_table.delay_want(None, 4), source=name)


@pytest.mark.parametrize("run, name", [("op", "supply_high"), ("fo1", "head11_edge"), ("fo4", "y_n_fall"),
                                       ("chain20", "y_low2"), ("fo1", "node_y_n_fall")])
def test_missing_result_fails(magic, run, name):
    buf, bias = magic
    raw = raw_results(buf)
    del raw[run][name]
    with pytest.raises(buf_table.BufTableError, match=name):
        buf_table.figures(TYP, raw, buf, bias)


def test_missing_run_fails(magic):
    buf, bias = magic
    raw = raw_results(buf)
    del raw["chain15"]
    with pytest.raises(buf_table.BufTableError, match="typ_1p20V_25C: no chain15"):
        buf_table.figures(TYP, raw, buf, bias)


def test_negative_delay_fails(magic):
    buf, bias = magic
    raw = raw_results(buf)
    raw["fo4"]["delay_fall"] = -1e-12
    with pytest.raises(buf_table.BufTableError, match="FO4 fall delay -1e-12 s is not positive"):
        buf_table.figures(TYP, raw, buf, bias)


def test_chain_level_upside_down_fails():
    values = chain_levels(340)
    values["y_high3"], values["y_low3"] = 0.82, 1.16
    with pytest.raises(buf_table.BufTableError, match="y has its high level"):
        buf_table.cycle_swing(values, "chain")


def test_missing_template_fails(magic, tmp_path, monkeypatch):
    monkeypatch.setattr(buf_table, "BENCHES", tmp_path)
    with pytest.raises(buf_table.BufTableError, match="no bench template at .*header.sp"):
        buf_table.op_deck(TYP, *magic)


def test_template_with_unknown_field_fails(magic, tmp_path, monkeypatch):
    shutil.copytree(buf_table.BENCHES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "op.sp").write_text((tmp_path / "op.sp").read_text() + "* %unknown\n")
    monkeypatch.setattr(buf_table, "BENCHES", tmp_path)
    with pytest.raises(buf_table.BufTableError, match="op.sp: no value for %unknown"):
        buf_table.op_deck(TYP, *magic)


def test_failed_measure_in_a_run_fails_in_one_line(tmp_path, monkeypatch, capsys):
    shutil.copytree(buf_table.BENCHES, tmp_path / "benches")
    delay = tmp_path / "benches" / "delay.sp"
    delay.write_text(delay.read_text().replace("val=$&y_20 rise=1 td=1n", "val=$&y_20 rise=1 td=10n"))
    monkeypatch.setattr(buf_table, "BENCHES", tmp_path / "benches")
    monkeypatch.setattr(buf_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(buf_table, "CORNERS", (TYP,))
    monkeypatch.setattr(buf_table, "RATES_GHZ", (8,))
    code, line = fails([*map(str, SCHEMATIC), str(tmp_path / "table.md")], capsys)
    assert code == 2
    assert line.endswith(f"{tmp_path}/runs/typ_1p20V_25C/fo1/deck.sp: measure y_rise failed in ngspice")
    assert not (tmp_path / "table.md").exists()


# HAND CALCULATION
# The FO1 delay against 0.69 * R * C of the output node. R is the load, from the two output levels and the
# supply current. C is the extracted wiring of the node, the own drain junction plus twice the own gate-drain
# overlap, and the load's gate (intrinsic, source overlap, twice the drain overlap), read at the output
# crossing. The delay must lie within 35 % of the hand value either way, so R or C doubled fails.

def test_tolerance_just_past_each_limit():
    rc = 0.69 * 1000 * 20e-15
    assert buf_table.hand_check(1.34 * rc, 1000, 20e-15) == pytest.approx(1.34)
    assert buf_table.hand_check(rc / 1.34, 1000, 20e-15) == pytest.approx(1 / 1.34)
    for delay in (1.36 * rc, rc / 1.36):
        with pytest.raises(buf_table.BufTableError, match="outside 35%"):
            buf_table.hand_check(delay, 1000, 20e-15)


@pytest.mark.parametrize("figures", [(0, 1000, 20e-15), (20e-12, -1000, 20e-15), (20e-12, 1000, 0)])
def test_hand_figures_must_be_positive(figures):
    with pytest.raises(buf_table.BufTableError, match="positive figures"):
        buf_table.hand_ratio(*figures)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """FO1 tPD, R, C and wiring of the schematic and the Magic netlist at both corners."""
    folder = tmp_path_factory.mktemp("hand")
    cases = [(name, netlists, corner) for name, netlists in (("schematic", SCHEMATIC), ("magic", MAGIC))
             for corner in buf_table.CORNERS]

    def measure(name, netlists, corner):
        buf, bias = buf_table.read_netlists(*netlists)
        runs = {}
        for key, deck, want in buf_table.jobs(corner, buf, bias):
            if key in ("op", "fo1"):
                runs[key] = runner.run(deck, want=want, folder=folder / name / corner.name / key)
        return buf_table.hand_figures(corner, runs["op"], runs["fo1"], buf)

    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {(name, corner.name): pool.submit(measure, name, netlists, corner) for name, netlists, corner in cases}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("netlist", ["schematic", "magic"])
@pytest.mark.parametrize("corner", [TYP.name, SLOW.name])
def test_fo1_delay_against_hand_calculation(hand, netlist, corner):
    tpd, resistance, capacitance, wiring = hand[netlist, corner]
    assert 1000 < resistance < 2000
    buf_table.hand_check(tpd, resistance, capacitance)
    with pytest.raises(buf_table.BufTableError, match="outside 35%"):
        buf_table.hand_check(tpd, 2 * resistance, capacitance)
    with pytest.raises(buf_table.BufTableError, match="outside 35%"):
        buf_table.hand_check(tpd, resistance, 2 * capacitance)
    assert (wiring > 1e-15) == (netlist == "magic")


# TABLE

def test_table_text(magic):
    buf, bias = magic
    results = {corner.name: buf_table.figures(corner, raw_results(buf), buf, bias) for corner in buf_table.CORNERS}
    text = buf_table.table(results, buf, bias, "python -m ubrix.char.buf_table A B C", "abc1234", False)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.buf_table` from "
                               "`build/extracted/ubx_buf.spice` and ")
    rows = [line for line in lines if line.startswith("|")]
    assert rows[0] == "| Figure | typ_1p20V_25C | slow_1p08V_125C |"
    assert all(row.count("|") == 4 for row in rows)
    assert "| Highest chain rate keeping 300 mV at stage three | 6 GHz | 6 GHz |" in rows
    assert "| Chain swing crosses 300 mV at (interpolated) | 7.60 GHz | 7.60 GHz |" in rows
    last_row = max(index for index, line in enumerate(lines) if line.startswith("|"))
    assert lines[last_row + 1:last_row + 3] == ["", buf_table.CHAIN_NOTE]
    assert lines[-1] == "This table was made by `python -m ubrix.char.buf_table A B C` at commit `abc1234`."


def test_whole_run_on_a_short_grid(tmp_path, monkeypatch):
    monkeypatch.setattr(buf_table, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(buf_table, "RATES_GHZ", (6, 8))
    output = tmp_path / "table.md"
    buf_table.main([*map(str, SCHEMATIC), str(output)])
    lines = output.read_text().splitlines()
    assert lines[0].startswith("Generated by `python -m ubrix.char.buf_table` from `cells/ubx_buf.spice` and "
                               "`cells/ubx_bias.spice`.")
    assert lines[-1].startswith(f"This table was made by `python -m ubrix.char.buf_table cells/ubx_buf.spice "
                                f"cells/ubx_bias.spice {output}` at commit `")
    assert any(line.startswith("| Highest chain rate keeping 300 mV at stage three | ") for line in lines)
