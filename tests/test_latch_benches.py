import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import meets, spec_row as row

from benches import headroom, neff
from ubrix.char import fixture, runner
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "latch_benches"
IDEAL = CASES / "ideal_latch.spice"
IDEAL_LV = CASES / "ideal_lat_lv.spice"
CKDRV = ROOT / "cells" / "ubx_ckdrv.spice"
HOLD = ROOT / "benches" / "ckdrv_hold.sp"
FAULT = ROOT / "tests" / "faults" / "swing_d_equal.patch"
CONFIG = ROOT / "signoff" / "ubrix.toml"
STATES = headroom.STATES

# name: MOS section, resistor section, supply in V, temperature in C
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", "res_typ", 1.2, 25),
    "slow_1p08V_125C": ("mos_ss", "res_wcs", 1.08, 125),
}
# st is ubx_lat_st; lvq3 and lvvdd are ubx_lat_lv with CK high at the lowest library high and at vdd
LATCHES = ["st", "lvq3", "lvvdd"]
LATCH_FIGURES = ["swing_q_transparent_{}_mv", "swing_q_hold_equal_{}_mv", "swing_q_hold_opposite_{}_mv",
                 "swing_q_n_transparent_{}_mv", "swing_q_n_hold_equal_{}_mv", "swing_q_n_hold_opposite_{}_mv",
                 "worst_q_{}_mv", "worst_q_n_{}_mv", "least_{}_mv", "worst_output_{}", "worst_one_state_{}",
                 "worst_zero_state_{}", "hold_opposite_ok_{}", "states_ok_{}", "worst_{}_mv", "high_drop_{}_mv",
                 "low_drop_{}_mv", "ck_high_drop_{}_mv", "ck_low_drop_{}_mv", "ck_n_high_drop_{}_mv", "ck_n_low_drop_{}_mv"]
SWING_FIGURES = [name.format(latch) for latch in LATCHES for name in LATCH_FIGURES] + [
    "supply_v", "worst_st_mv", "worst_lv_mv", "worst_mv", "worst_latch", "worst_output", "worst_one_state", "worst_zero_state"]
# The ideal ubx_lat_lv swings 500 mV, so that ubx_lat_st gives the worst unless a case lowers it.
IDEAL_DEFAULTS = {"ry": 1000, "ryn": 1000, "isample": 400e-6, "ihold": 400e-6, "ileak": 0, "ishunt": 0, "vbn0": 0.48,
                  "lv_ry": 1000, "lv_ryn": 1000, "lv_isample": 500e-6, "lv_ihold": 500e-6, "lv_ileak": 0, "lv_gclock": 0}
# D - D_N through each state of the bench
DATA = {"t1": 0.4, "h1e": 0.4, "h1o": -0.4, "t0": -0.4, "h0e": -0.4, "h0o": 0.4}


def configuration():
    return tomllib.loads(CONFIG.read_text())


def swing_deck(head, parameters=None, text=None, change=None):
    """The swing bench, or another deck's `text`, with our own lines after its title, where signoff puts its own."""
    text = text if text is not None else (ROOT / "benches" / "swing.sp").read_text()
    title, _, body = text.partition("\n")
    for old, new in change or []:
        assert re.search(old, body, re.MULTILINE), old
        body = re.sub(old, new, body, flags=re.MULTILINE)
    head = [title, *head]
    if parameters:
        head.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
    return "\n".join(head) + "\n" + body


def corner_head(corner, *cells):
    mos, res, _, temp = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".temp {temp}", *(f".include {cell}" for cell in cells)]


def on_ideal_cells(folder, cells=IDEAL, text=None, driver=CKDRV, change=None, lv=IDEAL_LV, **values):
    # ubx_ckdrv is a real circuit, so the ideal latches run with the kit's models too. signoff supplies every cell
    # that a deck names, and here the includes stand in for it.
    drivers = [driver] if driver else []
    deck = swing_deck(corner_head("typ_1p20V_25C", cells, lv, *drivers), IDEAL_DEFAULTS | values, text, change)
    return runner.run(deck, want=SWING_FIGURES, folder=folder)


def data_sources(levels):
    """vd and vd_n lines that hold D - D_N at levels[state] through each 2 ns state, with 20 ps steps."""
    lines = []
    for name, node, sign in (("vd", "d", 1), ("vd_n", "d_n", -1)):
        points = []
        for number, state in enumerate(STATES):
            value = f"{{vdd - 0.2 + {sign * levels[state] / 2:.6g}}}"
            if number:
                points += [f"{number * 2}n {previous}", f"{number * 2}.02n {value}"]
            else:
                points.append(f"0 {value}")
            previous = value
        lines.append(f"{name} {node} 0 pwl({' '.join(points)})")
    return [(r"^vd d 0 .*$", lines[0]), (r"^vd_n d_n 0 .*$", lines[1])]


def patched_swing(tmp_path):
    """benches/swing.sp with the planted fault, patched as signoff does in its copy of the project."""
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "swing.sp", copy / "benches" / "swing.sp")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (copy / "benches" / "swing.sp").read_text()


# WORST SWING OVER STATES
# Levels of the ideal latch, below VDD: Q is ry*ishunt low in t1, at VDD in h1e, ry*ileak low in h1o,
# ry*(isample + ishunt) in t0, ry*(ihold + ileak) in h0e and ry*ihold in h0o; Q_N is the same with ryn and 1 and 0
# exchanged. Every case has unequal levels, so exactly one state gives each output's lowest 1 and highest 0.
@pytest.mark.parametrize("ry, ryn, isample, ihold, ileak, ishunt, worst, output, one, zero", [
    (1000, 1100, 400, 420, 1, 2, 400, 1, 1, 4),
    (1100, 1000, 400, 420, 1, 2, 400, 2, 4, 1),
    (1000, 1100, 400, 420, 2, 1, 399, 1, 3, 4),
    (1000, 1100, 420, 400, 2, 1, 398, 1, 3, 6),
    (1100, 1000, 420, 400, 2, 1, 398, 2, 6, 3),
    (1000, 1100, 420, 400, -2, 1, 397, 1, 1, 5),
    (1000, 1100, 420, 400, -2, -1, 398, 1, 2, 5),
    (1100, 1000, 420, 400, -2, -1, 398, 2, 5, 2),
])
def test_worst_swing_is_the_lowest_1_against_the_highest_0(tmp_path, ry, ryn, isample, ihold, ileak, ishunt,
                                                            worst, output, one, zero):
    values = on_ideal_cells(tmp_path, ry=ry, ryn=ryn, isample=isample * 1e-6, ihold=ihold * 1e-6,
                            ileak=ileak * 1e-6, ishunt=ishunt * 1e-6)

    assert values["states_ok_st"] == 1
    assert values["hold_opposite_ok_st"] == 1
    assert values["worst_mv"] == pytest.approx(worst, abs=0.01)
    assert values["least_st_mv"] == pytest.approx(worst, abs=0.01)
    assert values["worst_latch"] == 1
    assert (values["worst_output"], values["worst_one_state"], values["worst_zero_state"]) == (output, one, zero)
    assert (values["worst_output_st"], values["worst_one_state_st"], values["worst_zero_state_st"]) == (output, one, zero)
    for name, ohms in (("q", ry), ("q_n", ryn)):
        assert values[f"swing_{name}_transparent_st_mv"] == pytest.approx(ohms * isample / 1000, abs=0.01)
        assert values[f"swing_{name}_hold_equal_st_mv"] == pytest.approx(ohms * (ihold + ileak) / 1000, abs=0.01)
        assert values[f"swing_{name}_hold_opposite_st_mv"] == pytest.approx(ohms * (ihold - ileak) / 1000, abs=0.01)


@pytest.mark.parametrize("ry, ryn", [(997, 1000), (1000, 997)])
def test_swing_floor_just_missed_by_either_output(tmp_path, ry, ryn):
    values = on_ideal_cells(tmp_path, ry=ry, ryn=ryn, isample=300e-6, ihold=310e-6)

    assert values["worst_mv"] == pytest.approx(299.1, abs=0.01)
    assert values["worst_output"] == (1 if ry < ryn else 2)
    assert not meets("swing_floor", values["worst_mv"])


def test_swing_floor_just_met(tmp_path):
    values = on_ideal_cells(tmp_path, isample=301e-6, ihold=310e-6)

    assert values["worst_mv"] == pytest.approx(301, abs=0.01)
    assert meets("swing_floor", values["worst_mv"])


# STATE CHECK
def test_planted_fault_reads_zero(tmp_path):
    # The swing itself hardly moves under the fault, so only the state check can catch it.
    values = on_ideal_cells(tmp_path, text=patched_swing(tmp_path))

    assert values["least_st_mv"] == pytest.approx(400, abs=0.01)
    assert values["hold_opposite_ok_st"] == 0
    assert values["states_ok_st"] == 0
    assert values["worst_mv"] == 0
    assert not meets("swing_floor", values["worst_mv"])


@pytest.mark.parametrize("state, data, passes", [
    ("h1o", -0.001, True), ("h1o", 0.001, False), ("h0o", 0.001, True), ("h0o", -0.001, False),
])
def test_data_just_past_the_stored_value(tmp_path, state, data, passes):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA | {state: data}))

    assert values["hold_opposite_ok_st"] == passes
    assert values["states_ok_st"] == passes
    assert values["worst_mv"] == pytest.approx(400 if passes else 0, abs=0.01)


def test_data_sources_of_the_test_are_the_benchs_own(tmp_path):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA), ry=1000, ryn=1100, ileak=1e-6, ishunt=2e-6)
    plain = on_ideal_cells(tmp_path / "plain", ry=1000, ryn=1100, ileak=1e-6, ishunt=2e-6)

    assert values == pytest.approx(plain, abs=1e-3)


def test_latch_that_loses_its_state_fails(tmp_path):
    # The hold pair carries nothing and the sampling pair stays on, so D writes through while CK is low.
    values = on_ideal_cells(tmp_path, ihold=0, ileak=400e-6)

    assert values["hold_opposite_ok_st"] == 0
    assert values["worst_mv"] == 0


@pytest.mark.parametrize("state", ["t1", "h1e", "t0", "h0e"])
def test_other_states_off_their_data_fail(tmp_path, state):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA | {state: -DATA[state]}))

    assert values["states_ok_st"] == 0
    assert values["worst_mv"] == 0


def test_clock_off_its_levels_fails(tmp_path):
    # the driver's input held high, so the latch never holds
    values = on_ideal_cells(tmp_path, change=[(r"^vcin cin 0 .*$", "vcin cin 0 {vdd}"),
                                              (r"^vcin_n cin_n 0 .*$", "vcin_n cin_n 0 {vdd - 0.4}")])

    assert values["states_ok_st"] == 0
    assert values["worst_mv"] == 0


# BROKEN INPUTS
@pytest.mark.parametrize("cells", ["no_latch.spice", "short_ports.spice", "absent.spice"])
def test_broken_cells_fail(tmp_path, cells):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(tmp_path, cells=CASES / cells)


@pytest.mark.parametrize("cells", ["no_latch.spice", "absent.spice"])
def test_broken_lv_cells_fail(tmp_path, cells):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(tmp_path, lv=CASES / cells)


def test_missing_parameter_fails(tmp_path):
    parameters = dict(IDEAL_DEFAULTS)
    del parameters["ihold"]
    with pytest.raises(runner.SimulationError):
        runner.run(swing_deck(corner_head("typ_1p20V_25C", IDEAL), parameters), folder=tmp_path)


def test_missing_ckdrv_fails(tmp_path):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(tmp_path, driver=None)


def test_swing_bench_clocks_from_the_library_driver():
    text = (ROOT / "benches" / "swing.sp").read_text()

    assert re.search(r"(?m)^xdriver cin cin_n ck ck_n vbn vdd 0 ubx_ckdrv$", text)
    assert "clock_driver" not in text
    assert not re.search(r"(?mi)^\.include", text)


def test_transient_too_short_for_the_windows_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="measure windows"):
        on_ideal_cells(tmp_path, change=[(r"^tran 2p 12n$", "tran 2p 11n")])


# ON THE SCHEMATIC
SWING_CELLS = ("ubx_lat_st", "ubx_bias", "ubx_lat_lv", "ubx_ckdrv")


@pytest.fixture(scope="module", params=list(CORNERS))
def schematic_swing(request, tmp_path_factory):
    corner = request.param
    vdd = CORNERS[corner][2]
    head = corner_head(corner, *(ROOT / "cells" / f"{cell}.spice" for cell in SWING_CELLS))
    deck = swing_deck(head, change=[(r"^\.param vdd=1\.2$", f".param vdd={vdd}")])
    return corner, vdd, runner.run(deck, want=SWING_FIGURES, folder=tmp_path_factory.mktemp(corner))


def test_schematic_holds_the_floor_in_every_state(schematic_swing):
    _, _, values = schematic_swing

    assert [values[f"states_ok_{latch}"] for latch in LATCHES] == [1, 1, 1]
    assert meets("swing_floor", values["worst_mv"])
    per_state = [value for name, value in values.items() if name.startswith("swing_")]
    assert len(per_state) == 18
    assert values["worst_mv"] <= min(per_state)
    assert values["worst_mv"] == min(values["worst_st_mv"], values["worst_lv_mv"])


def test_driver_reaches_past_the_declared_clock_levels(schematic_swing):
    # The logic check drives CK and CK_N at their declared levels, which ubx_ckdrv's entry sets about 30 mV inside
    # the levels that the driver reaches. So the driver must reach past each declared level, and by no more than
    # 60 mV, or the declared levels no longer stand for it.
    corner, vdd, values = schematic_swing
    cell = next(entry for entry in configuration()["cell"] if entry["name"] == "ubx_lat_st")
    for pin in ("ck", "ck_n"):
        low, high = (fixture.evaluate(level, vdd) for level in cell["levels"][pin.upper()])
        high_margin = 1000 * (vdd - high) - values[f"{pin}_high_drop_st_mv"]
        low_margin = values[f"{pin}_low_drop_st_mv"] - 1000 * (vdd - low)
        assert 0 < high_margin <= 60, (corner, pin, high_margin)
        assert 0 < low_margin <= 60, (corner, pin, low_margin)


def test_latch_and_driver_declare_the_same_clock_levels():
    cells = {entry["name"]: entry for entry in configuration()["cell"]}
    for pin, output in (("CK", "Y"), ("CK_N", "Y_N")):
        assert cells["ubx_lat_st"]["levels"][pin] == cells["ubx_ckdrv"]["levels"][output]


# SIGNOFF CONFIGURATION
def test_benches_and_fault_are_listed():
    config = configuration()
    benches = {entry["name"]: entry for entry in config["bench"]}
    faults = {entry["name"]: entry for entry in config["fault"]}

    assert benches["swing"]["deck"] == "benches/swing.sp"
    assert benches["swing"]["post"] == "python3 -m benches.neff"
    assert benches["headroom"]["command"] == "python3 -m benches.headroom"
    assert set(benches["headroom"]["cell"]) == {"ubx_lat_st", "ubx_bias", "ubx_ckdrv"}
    assert faults["swing_d_equal"] == {"name": "swing_d_equal", "patch": "tests/faults/swing_d_equal.patch",
                                       "fails": "spec:swing_floor"}
    assert row("swing_floor")["figure"] == "swing.worst_mv"
    assert row("headroom_st")["figure"] == "headroom.margin_st_mv"


def test_fault_patch_says_what_it_is_and_applies(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]
    text = patched_swing(tmp_path)

    assert text != (ROOT / "benches" / "swing.sp").read_text()
    assert "deliberate test bug" in text


# HOLD WITH IREF LOW, CLOCKED FROM ubx_ckdrv
HOLD_FIGURES = ["supply_v", "ck_low_drop_mv", "hold_q_mv", "hold_q_n_mv", "hold_least_mv", "hold_output", "states_ok",
                "hold_mv"]


def hold_on_ideal_cells(folder, change=None, **values):
    head = corner_head("typ_1p20V_25C", IDEAL, CKDRV, ROOT / "cells" / "ubx_buf.spice")
    deck = swing_deck(head, IDEAL_DEFAULTS | values, HOLD.read_text(), change)
    return runner.run(deck, want=HOLD_FIGURES, folder=folder)


def test_hold_deck_names_ubx_ckdrv_and_not_clock_driver():
    text = HOLD.read_text()
    benches = {entry["name"]: entry for entry in configuration()["bench"]}

    assert re.search(r"(?m)^xdriver b b_n ck ck_n vbn vdd 0 ubx_ckdrv$", text)
    assert re.search(r"(?m)^xbuf cin cin_n b b_n vbn vdd 0 ubx_buf$", text)
    assert re.search(r"(?m)^xdut d d_n ck ck_n q q_n vbn vdd 0 ubx_lat_st$", text)
    assert re.search(r"(?m)^iref vdd iref 42.5u$", text)
    assert "clock_driver" not in text
    assert not re.search(r"(?mi)^\.include", text)
    assert benches["ckdrv_hold"] == {"name": "ckdrv_hold", "deck": "benches/ckdrv_hold.sp"}
    assert row("ckdrv_hold_iref_low")["figure"] == "ckdrv_hold.hold_mv"
    assert row("ckdrv_hold_iref_low")["min"] == 300
    assert "corners" not in row("ckdrv_hold_iref_low")


@pytest.mark.parametrize("ry, ryn, output", [(1000, 1100, 1), (1100, 1000, 2)])
def test_hold_takes_the_least_of_both_outputs_either_way(tmp_path, ry, ryn, output):
    values = hold_on_ideal_cells(tmp_path, ry=ry, ryn=ryn, ihold=400e-6, ileak=1e-6)

    assert values["states_ok"] == 1
    assert values["hold_q_mv"] == pytest.approx(ry * 0.399, abs=0.01)
    assert values["hold_q_n_mv"] == pytest.approx(ryn * 0.399, abs=0.01)
    assert values["hold_mv"] == pytest.approx(399, abs=0.01)
    assert values["hold_output"] == output


@pytest.mark.parametrize("ihold, passes", [(300.5e-6, True), (299.5e-6, False)])
def test_hold_floor_just_past_either_way(tmp_path, ihold, passes):
    values = hold_on_ideal_cells(tmp_path, ihold=ihold)

    assert values["hold_mv"] == pytest.approx(ihold * 1e6, abs=0.01)
    assert meets("ckdrv_hold_iref_low", values["hold_mv"]) == passes


def test_hold_with_d_equal_reads_zero(tmp_path):
    # D changes only when t0 starts, as in the planted fault of the swing bench
    change = [(r"^vd d 0 .*$", "vd d 0 pwl(0 {vdd} 6n {vdd} 6.02n {vdd-0.4})"),
              (r"^vd_n d_n 0 .*$", "vd_n d_n 0 pwl(0 {vdd-0.4} 6n {vdd-0.4} 6.02n {vdd})")]
    values = hold_on_ideal_cells(tmp_path, change=change)

    assert values["hold_least_mv"] == pytest.approx(400, abs=0.01)
    assert values["states_ok"] == 0
    assert values["hold_mv"] == 0


def test_hold_of_a_latch_that_loses_its_state_reads_zero(tmp_path):
    values = hold_on_ideal_cells(tmp_path, ihold=0, ileak=400e-6)

    assert values["states_ok"] == 0
    assert values["hold_mv"] == 0
    assert not meets("ckdrv_hold_iref_low", values["hold_mv"])


def test_hold_failed_measure_is_no_pass(tmp_path):
    # a level that Q never reaches, so the measure fails and the figures that use it are not printed
    change = [(r"^meas tran q_h0o avg v\(q\) from=11.5n to=12n$", "meas tran q_h0o when v(q)=5 cross=1")]
    with pytest.raises(runner.RunnerError):
        hold_on_ideal_cells(tmp_path, change=change)

    output = (tmp_path / "deck.out").read_text()
    assert re.search(r"(?m)^\s*meas\w*\s+\w+\s+q_h0o.*failed|measure\s+'?q_h0o'?\s+failed|q_h0o\s*=\s*failed", output,
                     re.IGNORECASE)
    assert not re.search(r"(?m)^hold_mv\s*=\s*\d", output)


def test_hold_run_too_short_for_the_windows_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="measure windows"):
        hold_on_ideal_cells(tmp_path, change=[(r"^tran 2p 12n$", "tran 2p 11n")])


# HEADROOM: STATES AND NETLIST
def test_headroom_measures_the_windows_of_the_swing_bench():
    text = (ROOT / "benches" / "swing.sp").read_text()
    windows = re.findall(r"(?m)^  meas tran q_(\w+)_\$latch avg q_\$latch from=(\S+)n to=(\S+)n$", text)

    assert [state for state, _, _ in windows] == STATES
    for number, (_, start, end) in enumerate(windows, 1):
        assert float(end) * 1e-9 == pytest.approx(number * headroom.STATE_S)
        assert (float(end) - float(start)) * 1e-9 == pytest.approx(headroom.WINDOW_S)


@pytest.mark.parametrize("case", ["extracted_like.spice", "defined_twice.spice"])
def test_fingers_of_an_extracted_cell(case):
    ports, fingers = headroom.cell_fingers(CASES / case)

    assert ports == ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS"]
    assert [finger.name for finger in fingers] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert (fingers[3].drain, fingers[3].gate, fingers[3].source) == ("tail", "CK", "cs_s")


def test_fingers_take_their_schematic_names_in_either_orientation():
    _, fingers = headroom.cell_fingers(CASES / "extracted_like.spice")
    names, order = headroom.device_names(fingers)

    assert names == {"X0": "XT", "X1": "XT", "X2": "XC1", "X3": "XC1", "X4": "XS1", "X5": "X5"}
    assert order == ["XT", "XC1", "XC2", "XS1", "XS2", "XH1", "XH2"]
    assert headroom.code("XC1", order) == 2
    assert headroom.code("X5", order) == 0


@pytest.mark.parametrize("case, message", [
    ("other_cell.spice", "no .subckt ubx_lat_st"),
    ("no_mos.spice", "has no MOS device"),
    ("inductor.spice", "cannot read 'L1 Q VDD 1n'"),
    ("hv_device.spice", "neither a kit MOS device nor an rppd"),
    ("absent.spice", "no netlist at"),
])
def test_broken_netlists_fail(case, message):
    with pytest.raises(headroom.UbrixError, match=re.escape(message)):
        headroom.cell_fingers(CASES / case)


# HEADROOM: LEAST MARGIN
FINGERS = [headroom.Finger("X0", "tail", "VBN", "VSS", "sg13_lv_nmos"),
           headroom.Finger("X1", "VSS", "VBN", "tail", "sg13_lv_nmos"),
           headroom.Finger("X2", "cs_s", "CK", "tail", "sg13_lv_nmos"),
           headroom.Finger("X3", "Q_N", "D", "cs_s", "sg13_lv_nmos"),
           headroom.Finger("X4", "Q", "D_N", "cs_s", "sg13_lv_nmos")]
NAMES = {"X0": "XT", "X1": "XT", "X2": "XC1", "X3": "XS1", "X4": "XS2"}


def synthetic(table):
    """Measure values for FINGERS: table[state][finger] = (vds, vdsat, ids), the same in every other state."""
    values = {}
    for state in STATES:
        for index, finger in enumerate(FINGERS):
            vds, vdsat, ids = table.get(state, {}).get(finger.name, table["*"][finger.name])
            for quantity, value in zip(headroom.QUANTITIES, (vds, vdsat, ids, 0.3)):
                values[headroom.measure_name("m", index, quantity, state)] = value
    return values


# 200 uA in each tail finger, all of it through the clock device and XS1; XS2 is off
BASE = {"X0": (0.30, 0.20, 200e-6), "X1": (0.30, 0.20, 200e-6), "X2": (0.08, 0.25, 400e-6),
        "X3": (0.35, 0.24, 400e-6), "X4": (0.02, 0.30, 1e-9)}


@pytest.mark.parametrize("tail, pair, device", [(0.25, 0.32, "XT"), (0.32, 0.25, "XS1")])
def test_least_margin_between_devices_either_way(tail, pair, device):
    table = {"*": BASE | {"X1": (tail, 0.20, 200e-6), "X3": (pair, 0.24, 400e-6)}}
    found = headroom.readings(synthetic(table), FINGERS, NAMES)
    least = headroom.least(found, clock=False)

    assert least.device == device
    assert least.margin == pytest.approx(min(tail - 0.20, pair - 0.24))


@pytest.mark.parametrize("first, second, state", [(0.29, 0.28, "h0o"), (0.28, 0.29, "t1")])
def test_least_margin_between_states_either_way(first, second, state):
    table = {"*": BASE, "t1": BASE | {"X0": (first, 0.20, 200e-6)}, "h0o": BASE | {"X0": (second, 0.20, 200e-6)}}
    least = headroom.least(headroom.readings(synthetic(table), FINGERS, NAMES), clock=False)

    assert (least.device, least.state) == ("XT", state)
    assert least.margin == pytest.approx(0.08)


@pytest.mark.parametrize("first, second, finger", [(0.27, 0.29, "X0"), (0.29, 0.27, "X1")])
def test_tightest_finger_either_way_and_summed_current(first, second, finger):
    table = {"*": BASE | {"X0": (first, 0.20, 200e-6), "X1": (second, 0.20, 200e-6)}}
    found = headroom.readings(synthetic(table), FINGERS, NAMES)
    tail = next(reading for reading in found if reading.device == "XT" and reading.state == "t1")

    assert tail.finger == finger
    assert tail.margin == pytest.approx(0.07)
    assert tail.current == pytest.approx(400e-6)


@pytest.mark.parametrize("largest", ["XT", "XS1"])
@pytest.mark.parametrize("share, counted", [(0.099, False), (0.101, True)])
def test_device_just_past_the_conduction_share(largest, share, counted):
    # XS2 has the least margin of all, and counts only once it carries ON_SHARE of the largest current, 500 uA,
    # which either the tail or the pair device carries.
    raised = {"X0": (0.30, 0.20, 250e-6), "X1": (0.30, 0.20, 250e-6)} if largest == "XT" else {"X3": (0.35, 0.24, 500e-6)}
    table = {"*": BASE | raised | {"X4": (0.05, 0.30, share * 500e-6)}}
    least = headroom.least(headroom.readings(synthetic(table), FINGERS, NAMES), clock=False)

    assert headroom.ON_SHARE == 0.1
    assert least.device == ("XS2" if counted else "XT")


def test_clock_switch_is_reported_apart():
    found = headroom.readings(synthetic({"*": BASE}), FINGERS, NAMES)

    assert headroom.least(found, clock=False).device == "XT"
    switch = headroom.least(found, clock=True)
    assert switch.device == "XC1"
    assert switch.margin == pytest.approx(-0.17)


def test_no_conducting_clock_device_fails():
    table = {"*": BASE | {"X2": (0.08, 0.25, 1e-12)}}
    with pytest.raises(headroom.HeadroomError, match="no conducting clock device"):
        headroom.least(headroom.readings(synthetic(table), FINGERS, NAMES), clock=True)


def test_missing_measure_fails():
    values = synthetic({"*": BASE})
    del values[headroom.measure_name("m", 2, "vdss", "h1o")]
    with pytest.raises(KeyError):
        headroom.readings(values, FINGERS, NAMES)


def test_report_prints_numbers_and_names_apart():
    found = headroom.readings(synthetic({"*": BASE}), FINGERS, NAMES)
    lines = headroom.report(found, ["XT", "XC1", "XC2", "XS1", "XS2"])
    figures = dict(line.split(" = ") for line in lines if "=" in line)

    assert float(figures["margin_st_mv"]) == pytest.approx(100)
    assert figures["margin_device"] == "1"
    assert float(figures["clock_margin_mv"]) == pytest.approx(-170)
    assert figures["clock_device"] == "2"
    assert all(float(value) == float(value) for value in figures.values())
    assert any(line.startswith("least headroom: XT") for line in lines)


# HEADROOM: COMMAND
@pytest.mark.parametrize("argv, environment, message", [
    (["extra"], {}, "usage"),
    ([], {}, "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set"),
    ([], {"SIGNOFF_NETLIST": "absent.spice", "SIGNOFF_HEADER": "absent.spice", "SIGNOFF_DIR": "."}, "no such file"),
])
def test_command_refuses_bad_calls(monkeypatch, capsys, argv, environment, message):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, str(CASES / value))

    assert guarded("benches.headroom", headroom.main, argv) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


# HEADROOM ON THE SCHEMATIC
def schematic_files(folder, corner="typ_1p20V_25C"):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("ubx_lat_st", "ubx_bias", "ubx_ckdrv")))
    header = folder / "header.spice"
    header.write_text("\n".join(corner_head(corner) + [f".param vdd={CORNERS[corner][2]}"]) + "\n")
    return cells, header


@pytest.fixture(scope="module")
def schematic_headroom(tmp_path_factory):
    folder = tmp_path_factory.mktemp("headroom")
    cells, header = schematic_files(folder)
    return headroom.measure(cells, header, folder / "run")


def test_tail_headroom_against_a_hand_calculation(schematic_headroom):
    # The tail's Vds is V(TAIL), and its Vdsat is about Vgs - Vth, within 10 mV of PSP's vdss at both corners.
    found, voltages, _ = schematic_headroom
    tails = [reading for reading in found if reading.device == "XT"]

    assert [reading.state for reading in tails] == STATES
    for reading in tails:
        nets = voltages[reading.state]
        assert reading.vds == pytest.approx(nets["tail"], abs=0.5e-3)
        hand = nets["tail"] - (nets["vbn"] - reading.vth)
        assert reading.margin == pytest.approx(hand, abs=0.015)


def test_least_headroom_vds_from_node_voltages(schematic_headroom):
    found, voltages, _ = schematic_headroom
    least = headroom.least(found, clock=False)
    device = next(device for device in headroom.netlist.read_subckt(headroom.SCHEMATIC).devices if device.name == least.device)
    nets = voltages[least.state]

    assert least.vds == pytest.approx(abs(nets[device.drain.lower()] - nets[device.source.lower()]), abs=0.5e-3)
    assert least.current > headroom.ON_SHARE * max(reading.current for reading in found if reading.state == least.state)


def test_garbled_headroom_output_fails(tmp_path, monkeypatch):
    # a measure dropped from the deck, as a cut-off ngspice output would lack it
    cells, header = schematic_files(tmp_path)
    plain = headroom.deck

    def short_deck(*arguments):
        text, names = plain(*arguments)
        return re.sub(r"(?m)^meas tran m3_vdss_h1o .*\n", "", text), names

    monkeypatch.setattr(headroom, "deck", short_deck)
    with pytest.raises(runner.MeasureError, match="m3_vdss_h1o"):
        headroom.measure(cells, header, tmp_path / "run")


# BOTH LATCHES
# lv_gclock of 2 uA per 35 mV makes the transparent swing of the lvvdd pass 2 mV larger (+) or smaller (-) than lvq3's.
GCLOCK = 2e-6 / 0.035


@pytest.mark.parametrize("isample, lv_isample, sign, worst, latch, worst_lv", [
    (400, 399, 1, 399, 2, 399),
    (398, 399, 1, 398, 1, 399),
    (400, 399, -1, 397, 3, 397),
    (396, 399, -1, 396, 1, 397),
])
def test_worst_over_both_latches_and_both_clock_highs(tmp_path, isample, lv_isample, sign, worst, latch, worst_lv):
    values = on_ideal_cells(tmp_path, isample=isample * 1e-6, ihold=420e-6, lv_isample=lv_isample * 1e-6,
                            lv_ihold=420e-6, lv_gclock=sign * GCLOCK)

    assert [values[f"states_ok_{name}"] for name in LATCHES] == [1, 1, 1]
    assert values["worst_st_mv"] == pytest.approx(isample, abs=0.01)
    assert values["worst_lvq3_mv"] == pytest.approx(lv_isample, abs=0.01)
    assert values["worst_lvvdd_mv"] == pytest.approx(lv_isample + 2 * sign, abs=0.01)
    assert values["worst_lv_mv"] == pytest.approx(worst_lv, abs=0.01)
    assert values["worst_mv"] == pytest.approx(worst, abs=0.01)
    assert values["worst_latch"] == latch
    assert (values["worst_one_state"], values["worst_zero_state"]) == (1, 4)


@pytest.mark.parametrize("ry, ryn", [(997, 1000), (1000, 997)])
def test_swing_floor_just_missed_by_the_lv_latch(tmp_path, ry, ryn):
    values = on_ideal_cells(tmp_path, lv_ry=ry, lv_ryn=ryn, lv_isample=300e-6, lv_ihold=310e-6)

    assert values["worst_st_mv"] == pytest.approx(400, abs=0.01)
    assert values["worst_mv"] == pytest.approx(299.1, abs=0.01)
    assert values["worst_latch"] == 2
    assert values["worst_output"] == (1 if ry < ryn else 2)
    assert not meets("swing_floor", values["worst_mv"])


def test_swing_floor_just_met_by_the_lv_latch(tmp_path):
    values = on_ideal_cells(tmp_path, lv_isample=301e-6, lv_ihold=310e-6)

    assert values["worst_mv"] == pytest.approx(301, abs=0.01)
    assert meets("swing_floor", values["worst_mv"])


def test_lv_clock_and_data_levels(tmp_path):
    values = on_ideal_cells(tmp_path)

    assert values["ck_high_drop_lvq3_mv"] == pytest.approx(35, abs=0.01)
    assert values["ck_n_high_drop_lvq3_mv"] == pytest.approx(35, abs=0.01)
    assert values["ck_high_drop_lvvdd_mv"] == pytest.approx(0, abs=0.01)
    assert values["ck_n_high_drop_lvvdd_mv"] == pytest.approx(0, abs=0.01)
    for latch in ("lvq3", "lvvdd"):
        assert values[f"ck_low_drop_{latch}_mv"] == pytest.approx(365, abs=0.01)
        assert values[f"ck_n_low_drop_{latch}_mv"] == pytest.approx(365, abs=0.01)
    text = (ROOT / "benches" / "swing.sp").read_text()
    for latch in ("lvq3", "lvvdd"):
        assert re.search(rf"(?m)^vd_{latch} d_{latch} 0 pwl\(0 {{vdd}} 4n {{vdd}} 4.02n {{vdd-0.365}} ", text)


@pytest.mark.parametrize("latch", ["lvq3", "lvvdd"])
def test_lv_hold_with_d_equal_fails(tmp_path, latch):
    # D changes only when t0 starts, as in the planted fault of ubx_lat_st
    change = [(rf"^vd_{latch} .*$", f"vd_{latch} d_{latch} 0 pwl(0 {{vdd}} 6n {{vdd}} 6.02n {{vdd-0.365}})"),
              (rf"^vd_n_{latch} .*$", f"vd_n_{latch} d_n_{latch} 0 pwl(0 {{vdd-0.365}} 6n {{vdd-0.365}} 6.02n {{vdd}})")]
    values = on_ideal_cells(tmp_path, change=change)

    assert values[f"hold_opposite_ok_{latch}"] == 0
    assert values[f"worst_{latch}_mv"] == 0
    assert values["worst_st_mv"] == pytest.approx(400, abs=0.01)
    assert values["worst_mv"] == 0


def test_lv_latch_that_loses_its_state_fails(tmp_path):
    values = on_ideal_cells(tmp_path, lv_ihold=0, lv_ileak=500e-6)

    assert values["hold_opposite_ok_lvq3"] == 0
    assert values["hold_opposite_ok_lvvdd"] == 0
    assert values["worst_lv_mv"] == 0
    assert values["worst_mv"] == 0


# N_EFF
def levels(supply, low_q, high_q, low_q_n, high_q_n):
    return {"q_h0o": supply - low_q, "q_h1o": supply - high_q, "q_n_h1o": supply - low_q_n, "q_n_h0o": supply - high_q_n}


def test_neff_from_the_drops():
    assert neff.neff(0.4, 0.04, "case") == pytest.approx(9)
    assert neff.form_swing(0.4, 9) == pytest.approx(0.36)


@pytest.mark.parametrize("low, high", [(0.4, 0.0), (0.4, -0.001), (0.1, 0.1), (0.1, 0.2)])
def test_drops_that_give_no_neff_fail(low, high):
    with pytest.raises(neff.NeffError, match="no N_eff"):
        neff.neff(low, high, "case")


@pytest.mark.parametrize("high_q, high_q_n, output", [(0.041, 0.040, "Q"), (0.040, 0.041, "Q_N")])
def test_least_neff_of_the_two_outputs_either_way(high_q, high_q_n, output):
    found, which = neff.least_neff(levels(1.2, 0.4, high_q, 0.4, high_q_n), 1.2, "case")

    assert (found, which) == (pytest.approx(0.4 / 0.041 - 1), output)


@pytest.mark.parametrize("error, passes", [(0.045, True), (0.055, False), (-0.045, True), (-0.055, False)])
def test_hand_form_just_past_its_tolerance(error, passes):
    swing = neff.form_swing(0.4, 2) * (1 + error)

    assert (neff.form_error(swing, 0.4, 2) <= neff.FORM_TOLERANCE) == passes


def library_values(**changes):
    values = {"supply_v": 1.2, "states_ok_lvq3": 1, "hold_opposite_ok_lvq3": 1} | {
        f"{name}_lvq3": value for name, value in levels(1.2, 0.42, 0.046, 0.42, 0.045).items()}
    return values | changes


def test_library_neff_from_the_swing_bench():
    assert neff.library_neff(library_values()) == (pytest.approx(0.42 / 0.046 - 1), "Q")
    assert set(neff.library_names()) <= set(library_values())


@pytest.mark.parametrize("flag", ["states_ok_lvq3", "hold_opposite_ok_lvq3"])
def test_library_cell_that_lost_its_state_fails(flag):
    with pytest.raises(neff.NeffError, match="lost its state"):
        neff.library_neff(library_values(**{flag: 0}))


def test_sweep_netlists_scale_the_sampling_shunt_alone():
    library = (ROOT / "cells" / "ubx_lat_lv.spice").read_text()
    for n in (1, 4, 8, 16):
        text = neff.sweep_cell(n)
        assert re.search(rf"(?m)^\.subckt ubx_lat_lv_n{n} ", text) and re.search(rf"(?m)^\.ends ubx_lat_lv_n{n}$", text)
        assert re.search(rf"(?m)^XSS VDD CK_N CS_S VSS sg13_lv_nmos w={4 * n}u l=0.13u ng={n}$", text)
        changed = [line for line in text.splitlines() if line not in library.splitlines()]
        assert [line.split()[0] for line in changed] == [".subckt", "XSS", ".ends"][:len(changed)] or n == 16
    assert "w=32u l=0.13u ng=8" in neff.sweep_cell(2)


@pytest.mark.parametrize("case, message", [("lat_lv_no_shunt.spice", "has no XSS"),
                                           ("lat_lv_garbled_shunt.spice", "cannot read the size"),
                                           ("no_latch.spice", "no .subckt ubx_lat_lv")])
def test_broken_sweep_netlists_fail(case, message):
    with pytest.raises(neff.NeffError, match=re.escape(message)):
        neff.sweep_cell(4, library=CASES / case)


def test_first_build_at_another_n_fails():
    with pytest.raises(neff.NeffError, match="not 2"):
        neff.sweep_cell(2, first_build=ROOT / "cells" / "ubx_lat_lv.spice")


def test_missing_first_build_fails():
    with pytest.raises(OSError):
        neff.sweep_cell(2, first_build=CASES / "absent.spice")


def sweep_values(lost=()):
    values = {"data_h1o": -0.365, "data_h0o": 0.365}
    for n in neff.POINTS:
        for state in neff.STATES:
            values[f"stored_{state}_n{n}"] = neff.STORED_SIGN[state] * (-0.1 if n in lost else 0.3)
        values |= {f"{name}_n{n}": value for name, value in levels(1.2, 0.42, 0.42 / (n + 1), 0.42, 0.42 / (n + 1)).items()}
    return values


def test_lost_sweep_point_is_printed_and_left_out(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run", lambda *arguments, **keywords: sweep_values(lost=(1,)))
    points = neff.sweep(["* no header"], 1.2, tmp_path)
    lines = neff.report((8.6, "Q"), points)

    assert points[1] is None
    assert [n for n, figures in points.items() if figures] == [2, 4, 8, 16]
    assert points[8]["neff"] == pytest.approx(8)
    assert "neff_n1: lost, the latch does not keep its state, so it is left out" in lines
    assert not any(line.startswith("neff_n1 =") for line in lines)
    assert "neff_n16 = 16.0000" in lines and "neff_per_n_n16 = 1.0000" in lines


def test_lost_library_n_in_the_sweep_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run", lambda *arguments, **keywords: sweep_values(lost=(1, 16)))
    with pytest.raises(neff.NeffError, match="N = 16 lost its state"):
        neff.sweep(["* no header"], 1.2, tmp_path)


def test_sweep_with_d_equal_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run", lambda *arguments, **keywords: sweep_values() | {"data_h1o": 0.365})
    with pytest.raises(neff.NeffError, match="not opposite"):
        neff.sweep(["* no header"], 1.2, tmp_path)


def test_sweep_takes_the_swing_benchs_lv_sources():
    lines = neff.lv_circuit()

    assert any(line.startswith("vck_lvq3 ck_lvq3 0 pwl(0 {vdd-0.035} ") for line in lines)
    assert not any(line.split()[-1] == "ubx_lat_lv" for line in lines)


def test_sweep_refuses_a_bench_without_its_lv_passes(tmp_path):
    bench = tmp_path / "swing.sp"
    bench.write_text((ROOT / "benches" / "swing.sp").read_text().partition("\n.endc\n")[0] + "\n.endc\n.end\n")
    with pytest.raises(neff.NeffError, match="no clock source vck_lvq3"):
        neff.lv_circuit(bench)


SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_TEMP", "SIGNOFF_VDD")


def corner_environment(monkeypatch, folder, corner="typ_1p20V_25C"):
    mos, res, vdd, temp = CORNERS[corner]
    for name, value in zip(SIGNOFF_NAMES, (folder, mos.removeprefix("mos_"), res.removeprefix("res_"), temp, vdd)):
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("argv, unset, message", [(["extra"], (), "usage"), ([], ("SIGNOFF_DIR", "SIGNOFF_VDD"),
                                                   "SIGNOFF_DIR, SIGNOFF_VDD not set"), ([], (), "run.log")])
def test_neff_command_refuses_bad_calls(monkeypatch, capsys, tmp_path, argv, unset, message):
    corner_environment(monkeypatch, tmp_path / "absent")
    for name in unset:
        monkeypatch.delenv(name)

    assert guarded("benches.neff", neff.main, argv) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


def test_neff_command_refuses_a_garbled_run_log(monkeypatch, capsys, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    text = "\n".join(f"{name} = {value}" for name, value in library_values().items())
    (tmp_path / "run.log").write_text(text.replace("q_h1o_lvq3 = ", "q_h1o_lvq3 = garbled"))

    assert guarded("benches.neff", neff.main, []) == 2
    assert "q_h1o_lvq3" in capsys.readouterr().err


# N_EFF ON THE SCHEMATIC
def test_hand_form_at_n2_with_the_clock_high_at_vdd(tmp_path):
    # L*N/(1+N) with L measured in the same run, at N = 2 where the shunt's gate sits at the pair's high level
    vdd = CORNERS["typ_1p20V_25C"][2]
    header = corner_head("typ_1p20V_25C") + [f".param vdd={vdd}"]
    figures = neff.sweep(header, vdd, tmp_path, points=(2,), tag="lvvdd")[2]
    swing, low = figures["swing"], figures["low"]

    assert neff.form_error(swing, low, 2) <= neff.FORM_TOLERANCE
    # the differential form (also IB in place of IB/2), 1/(1+N) for N/(1+N), and a run held with D equal
    for wrong in (2 * neff.form_swing(low, 2), low / 3, low):
        assert abs(wrong - swing) / swing > neff.FORM_TOLERANCE


@pytest.fixture(scope="module", params=list(CORNERS))
def schematic_neff(request, tmp_path_factory):
    corner = request.param
    folder = tmp_path_factory.mktemp(f"neff_{corner}")
    head = corner_head(corner, *(ROOT / "cells" / f"{cell}.spice" for cell in SWING_CELLS))
    deck = swing_deck(head, change=[(r"^\.param vdd=1\.2$", f".param vdd={CORNERS[corner][2]}")])
    runner.run(deck, want=neff.library_names(), folder=folder)
    (folder / "run.log").write_text((folder / "deck.out").read_text())
    return corner, folder


def test_post_prints_neff_of_the_library_cell_and_the_sweep(schematic_neff, monkeypatch, capsys):
    corner, folder = schematic_neff
    corner_environment(monkeypatch, folder, corner)

    assert guarded("benches.neff", neff.main, []) == 0
    output = capsys.readouterr().out
    figures = runner.parse(output, want=["neff_lv", "neff_lv_per_n", "neff_n2", "neff_n4", "neff_n8", "neff_n16"])
    assert "neff_n1: lost" in output
    assert 0 < figures["neff_lv"] < neff.LIBRARY_N
    assert figures["neff_n16"] == pytest.approx(figures["neff_lv"], rel=0.02)
    assert figures["neff_n2"] < figures["neff_n4"] < figures["neff_n8"] < figures["neff_n16"]
