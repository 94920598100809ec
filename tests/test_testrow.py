import math
import shutil
from pathlib import Path

import pytest

from benches import testrow
from benches.testrow import RowBenchError


ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "testrow"
RULES = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0}


# NETLIST

def test_tails_are_found_with_their_ends_either_way_round():
    _, devices, _ = testrow.read_block(CASES / "block.spice")
    found = testrow.tails(devices)
    assert [(owner, device.name, device.ground()[0]) for owner, device in found] == [
        ("xbu", "X2", "vss__label4xt2"), ("xco", "X3", "vss__label4xt3")]
    assert [device.name for device in testrow.diode(devices)] == ["X1"]


def test_a_tail_that_names_no_instance_fails(tmp_path):
    text = (CASES / "block.spice").read_text().replace("xbu_cs", "cs")
    (tmp_path / "block.spice").write_text(text)
    _, devices, _ = testrow.read_block(tmp_path / "block.spice")
    with pytest.raises(RowBenchError, match="tail finger X2 joins cs, which names no instance"):
        testrow.tails(devices)


def test_missing_diode_block_and_devices_fail(tmp_path):
    text = (CASES / "block.spice").read_text()
    (tmp_path / "nodiode.spice").write_text(text.replace("X1 IREF__label0xt1 IREF", "X1 IREF__label0xt1 vbn"))
    _, devices, _ = testrow.read_block(tmp_path / "nodiode.spice")
    with pytest.raises(RowBenchError, match="no diode finger on IREF"):
        testrow.diode(devices)
    (tmp_path / "other.spice").write_text(text.replace("ubx_testrow", "ubx_other"))
    with pytest.raises(RowBenchError, match="no subcircuit ubx_testrow"):
        testrow.read_block(tmp_path / "other.spice")
    (tmp_path / "empty.spice").write_text(".subckt ubx_testrow A VDD VSS\nR1 A VDD 1\n.ends\n")
    with pytest.raises(RowBenchError, match="has no MOS device"):
        testrow.read_block(tmp_path / "empty.spice")


def test_a_net_is_probed_at_itself_or_its_first_piece():
    assert testrow.piece("k", {"k", "k__a_1t1"}) == "k"
    assert testrow.piece("ck", {"ck__b", "ck__a", "ck_n__a"}) == "ck__a"
    with pytest.raises(RowBenchError, match="no net qs"):
        testrow.piece("qs", {"qs_n"})


# JUDGEMENT

@pytest.mark.parametrize("first, second, index", [(0.0012, 0.0010, 0), (0.0010, 0.0012, 1)])
def test_drop_picks_the_greatest_rise_in_both_orders(first, second, index):
    values = {"vfeed": 0.0009, "vs0": first, "vs1": second}
    rise, found = testrow.drop(values, 2)
    assert found == index and rise == pytest.approx(0.0003)


def waveforms(tout_edges, period=1e-9):
    """TIN square wave and a TOUT that changes after the first `tout_edges` falls of the measured cycles."""
    times, tin, tout = [], [], []
    steps = 40
    total = testrow.SETTLE_CYCLES + testrow.MEASURED_CYCLES + 1
    state, changes = 0.0, 0
    start = testrow.SETTLE_CYCLES * period
    for step in range(total * steps + 1):
        t = step * period / steps
        times.append(t)
        tin.append(1.2 if step % steps < steps // 2 else 0.0)
        if step % steps == 3 * steps // 4 and t > start and changes < tout_edges:
            state, changes = 1.2 - state, changes + 1
        tout.append(state)
    return {"time": times, "v(tin)": tin, "v(tout)": tout}


@pytest.mark.parametrize("edges, ok", [(8, 1), (7, 0)])
def test_tout_must_change_at_every_falling_edge(edges, ok):
    assert testrow.follows(waveforms(edges), 1e-9) == (ok, 8, edges)


def test_least_swing_picks_the_least_net_in_both_orders():
    period = 1e-9
    times = [i * period / 10 for i in range((testrow.SETTLE_CYCLES + testrow.MEASURED_CYCLES) * 10 + 1)]

    def square(high):
        return [1.2 - (high if (i // 5) % 2 else 0.0) for i in range(len(times))]

    for a, b, net in ((0.40, 0.35, "c_n"), (0.35, 0.40, "c")):
        columns = {"time": times, "v(xdut.c__a_1)": square(a), "v(xdut.c_n)": square(b)}
        swing, found = testrow.least_swing(columns, period, nets=("c",))
        assert found == net and swing == pytest.approx(0.35)
    with pytest.raises(RowBenchError, match="no waveform of c_n"):
        testrow.least_swing({"time": times, "v(xdut.c)": square(0.4)}, period, nets=("c",))


# KIT VALUES

def test_kit_wire_values_are_read():
    assert testrow.wire_tc() == pytest.approx(0.00353)
    rules = testrow.extraction_rules()
    assert rules == pytest.approx(RULES)


def test_garbled_kit_files_fail(tmp_path):
    (tmp_path / "rules.tech").write_text(" resist (allm1)/metal1 110\n contact via1 9000\n")
    with pytest.raises(RowBenchError, match="no value for metal2, metal3, metal4, metal5, via2"):
        testrow.extraction_rules(tmp_path / "rules.tech")
    with pytest.raises(RowBenchError, match="no Magic extraction rules"):
        testrow.extraction_rules(tmp_path / "none.tech")
    (tmp_path / "wires.lib").write_text(".subckt Rparasitic 1 2\nR1 1 2 1\n.ends Rparasitic\n")
    with pytest.raises(RowBenchError, match="no TC1 in Rparasitic"):
        testrow.wire_tc(tmp_path / "wires.lib")


# HAND CALCULATION

def test_ladder_of_one_line_is_ohms_law():
    # one Metal1 line, fed at its left end, drawn at its right end: V = I * R/sq * L / W
    pitch, count = 0.5, 101
    xs, volts = testrow.ladder([(pitch * (count - 1), pitch, 1e-3)], 0.0, pitch * count, pitch, [0.44], RULES)
    assert volts[-1] == pytest.approx(1e-3 * 0.110 / 0.44 * pitch * (count - 1), rel=1e-6)


@pytest.mark.parametrize("left, right, far", [(2e-4, 1e-4, "a"), (1e-4, 2e-4, "c")])
def test_hand_drop_picks_the_greater_side_in_both_orders(left, right, far):
    slices = [("a", 0.0, 10.0), ("b", 10.0, 10.0), ("c", 20.0, 10.0)]
    rise, found = testrow.hand_drop({"a": left, "b": 5e-5, "c": right}, slices, "b", 2.0, 0.82, RULES)
    assert found == far and rise > 0


def test_hand_drop_refuses_an_unknown_slice():
    with pytest.raises(RowBenchError, match="have no slice"):
        testrow.hand_drop({"x": 1e-4}, [("b", 0.0, 10.0)], "b", 2.0, 0.82, RULES)


def test_extracted_drop_agrees_with_the_hand_calculation(tmp_path):
    """The one point: the typical corner's drop on the extracted block against the five-line ladder."""
    cells = ROOT / "build" / "extracted" / "ubx_testrow.spice"
    if not cells.is_file():
        pytest.fail(f"{cells} is missing; make writes it")
    kit = testrow.runner.kit() / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/cornerMOSlv.lib mos_tt\n.lib {kit}/cornerRES.lib res_typ\n.temp 25\n.param vdd=1.2\n")
    (rise, _, _), _, currents = testrow.dc_drop(cells, header, tmp_path)
    slices, strap, pitch = testrow.plan_slices()
    hand, _ = testrow.hand_drop(currents, slices, "xbias", strap, pitch, testrow.extraction_rules())
    low, high = testrow.HAND_RANGE
    assert low <= rise / hand <= high, f"extracted {1000 * rise:.3f} mV against hand {1000 * hand:.3f} mV"
    assert not low <= 2 * rise / hand <= high and not low <= rise / hand / 2 <= high
