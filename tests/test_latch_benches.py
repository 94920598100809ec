import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import meets, spec_row as row

from benches import headroom
from ubrix.char import fixture, runner
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "latch_benches"
IDEAL = CASES / "ideal_latch.spice"
FAULT = ROOT / "tests" / "faults" / "swing_d_equal.patch"
CONFIG = ROOT / "signoff" / "ubrix.toml"
STATES = headroom.STATES

# name: MOS section, resistor section, supply in V, temperature in C
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", "res_typ", 1.2, 25),
    "slow_1p08V_125C": ("mos_ss", "res_wcs", 1.08, 125),
}
SWING_FIGURES = ["swing_q_transparent_mv", "swing_q_hold_equal_mv", "swing_q_hold_opposite_mv",
                 "swing_q_n_transparent_mv", "swing_q_n_hold_equal_mv", "swing_q_n_hold_opposite_mv",
                 "worst_q_mv", "worst_q_n_mv", "least_mv", "worst_output", "worst_one_state", "worst_zero_state",
                 "hold_opposite_ok", "states_ok", "worst_mv",
                 "ck_high_drop_mv", "ck_low_drop_mv", "ck_n_high_drop_mv", "ck_n_low_drop_mv"]
IDEAL_DEFAULTS = {"ry": 1000, "ryn": 1000, "isample": 400e-6, "ihold": 400e-6, "ileak": 0, "ishunt": 0, "vbn0": 0.48}
# D - D_N through each state of the bench
DATA = {"t1": 0.4, "h1e": 0.4, "h1o": -0.4, "t0": -0.4, "h0e": -0.4, "h0o": 0.4}


def configuration():
    return tomllib.loads(CONFIG.read_text())


def swing_deck(head, parameters=None, text=None, root=ROOT, change=None):
    """The swing bench with our own lines after its title, where signoff puts its own, and $ROOT filled in."""
    text = text if text is not None else (ROOT / "benches" / "swing.sp").read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"\$ROOT\b", str(root), body)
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


def on_ideal_cells(folder, cells=IDEAL, text=None, root=ROOT, change=None, **values):
    # The clock driver is a real circuit, so the ideal latch runs with the kit's models too.
    deck = swing_deck(corner_head("typ_1p20V_25C", cells), IDEAL_DEFAULTS | values, text, root, change)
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

    assert values["states_ok"] == 1
    assert values["hold_opposite_ok"] == 1
    assert values["worst_mv"] == pytest.approx(worst, abs=0.01)
    assert values["least_mv"] == pytest.approx(worst, abs=0.01)
    assert (values["worst_output"], values["worst_one_state"], values["worst_zero_state"]) == (output, one, zero)
    for name, ohms in (("q", ry), ("q_n", ryn)):
        assert values[f"swing_{name}_transparent_mv"] == pytest.approx(ohms * isample / 1000, abs=0.01)
        assert values[f"swing_{name}_hold_equal_mv"] == pytest.approx(ohms * (ihold + ileak) / 1000, abs=0.01)
        assert values[f"swing_{name}_hold_opposite_mv"] == pytest.approx(ohms * (ihold - ileak) / 1000, abs=0.01)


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

    assert values["least_mv"] == pytest.approx(400, abs=0.01)
    assert values["hold_opposite_ok"] == 0
    assert values["states_ok"] == 0
    assert values["worst_mv"] == 0
    assert not meets("swing_floor", values["worst_mv"])


@pytest.mark.parametrize("state, data, passes", [
    ("h1o", -0.001, True), ("h1o", 0.001, False), ("h0o", 0.001, True), ("h0o", -0.001, False),
])
def test_data_just_past_the_stored_value(tmp_path, state, data, passes):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA | {state: data}))

    assert values["hold_opposite_ok"] == passes
    assert values["states_ok"] == passes
    assert values["worst_mv"] == pytest.approx(400 if passes else 0, abs=0.01)


def test_data_sources_of_the_test_are_the_benchs_own(tmp_path):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA), ry=1000, ryn=1100, ileak=1e-6, ishunt=2e-6)
    plain = on_ideal_cells(tmp_path / "plain", ry=1000, ryn=1100, ileak=1e-6, ishunt=2e-6)

    assert values == pytest.approx(plain, abs=1e-3)


def test_latch_that_loses_its_state_fails(tmp_path):
    # The hold pair carries nothing and the sampling pair stays on, so D writes through while CK is low.
    values = on_ideal_cells(tmp_path, ihold=0, ileak=400e-6)

    assert values["hold_opposite_ok"] == 0
    assert values["worst_mv"] == 0


@pytest.mark.parametrize("state", ["t1", "h1e", "t0", "h0e"])
def test_other_states_off_their_data_fail(tmp_path, state):
    values = on_ideal_cells(tmp_path, change=data_sources(DATA | {state: -DATA[state]}))

    assert values["states_ok"] == 0
    assert values["worst_mv"] == 0


def test_clock_off_its_levels_fails(tmp_path):
    # the driver's input held high, so the latch never holds
    values = on_ideal_cells(tmp_path, change=[(r"^vcin cin 0 .*$", "vcin cin 0 {vdd}"),
                                              (r"^vcin_n cin_n 0 .*$", "vcin_n cin_n 0 {vdd - 0.4}")])

    assert values["states_ok"] == 0
    assert values["worst_mv"] == 0


# BROKEN INPUTS
@pytest.mark.parametrize("cells", ["no_latch.spice", "short_ports.spice", "absent.spice"])
def test_broken_cells_fail(tmp_path, cells):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(tmp_path, cells=CASES / cells)


def test_missing_parameter_fails(tmp_path):
    parameters = dict(IDEAL_DEFAULTS)
    del parameters["ihold"]
    with pytest.raises(runner.SimulationError):
        runner.run(swing_deck(corner_head("typ_1p20V_25C", IDEAL), parameters), folder=tmp_path)


def test_missing_clock_driver_fails(tmp_path):
    with pytest.raises(runner.SimulationError):
        on_ideal_cells(tmp_path, root=tmp_path)


def test_transient_too_short_for_the_windows_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match="measure windows"):
        on_ideal_cells(tmp_path, change=[(r"^tran 2p 12n$", "tran 2p 11n")])


# ON THE SCHEMATIC
@pytest.fixture(scope="module", params=list(CORNERS))
def schematic_swing(request, tmp_path_factory):
    corner = request.param
    vdd = CORNERS[corner][2]
    head = corner_head(corner, *(ROOT / "cells" / f"{cell}.spice" for cell in ("ubx_lat_st", "ubx_bias")))
    deck = swing_deck(head, change=[(r"^\.param vdd=1\.2$", f".param vdd={vdd}")])
    return corner, vdd, runner.run(deck, want=SWING_FIGURES, folder=tmp_path_factory.mktemp(corner))


def test_schematic_holds_the_floor_in_every_state(schematic_swing):
    _, _, values = schematic_swing

    assert values["states_ok"] == 1
    assert meets("swing_floor", values["worst_mv"])
    per_state = [value for name, value in values.items() if name.startswith("swing_")]
    assert len(per_state) == 6
    assert values["worst_mv"] <= min(per_state)


def test_driver_gives_the_declared_clock_levels(schematic_swing):
    # The logic check drives CK and CK_N at their declared levels, so they must be the driver's within 15 mV.
    corner, vdd, values = schematic_swing
    cell = next(entry for entry in configuration()["cell"] if entry["name"] == "ubx_lat_st")
    for pin in ("ck", "ck_n"):
        low, high = (fixture.evaluate(level, vdd) for level in cell["levels"][pin.upper()])
        assert values[f"{pin}_high_drop_mv"] == pytest.approx(1000 * (vdd - high), abs=15), corner
        assert values[f"{pin}_low_drop_mv"] == pytest.approx(1000 * (vdd - low), abs=15), corner


# SIGNOFF CONFIGURATION
def test_benches_and_fault_are_listed():
    config = configuration()
    benches = {entry["name"]: entry for entry in config["bench"]}
    faults = {entry["name"]: entry for entry in config["fault"]}

    assert benches["swing"]["deck"] == "benches/swing.sp"
    assert benches["headroom"]["command"] == "python3 -m benches.headroom"
    assert set(benches["headroom"]["cell"]) == {"ubx_lat_st", "ubx_bias"}
    assert faults["swing_d_equal"] == {"name": "swing_d_equal", "patch": "tests/faults/swing_d_equal.patch",
                                       "fails": "spec:swing_floor"}
    assert row("swing_floor")["figure"] == "swing.worst_mv"
    assert row("headroom_st")["figure"] == "headroom.margin_st_mv"


def test_fault_patch_says_what_it_is_and_applies(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0]
    text = patched_swing(tmp_path)

    assert text != (ROOT / "benches" / "swing.sp").read_text()
    assert "deliberate test bug" in text


# HEADROOM: STATES AND NETLIST
def test_headroom_measures_the_windows_of_the_swing_bench():
    text = (ROOT / "benches" / "swing.sp").read_text()
    windows = re.findall(r"(?m)^meas tran q_(\w+) avg v\(q\) from=(\S+)n to=(\S+)n$", text)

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
    cells.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("ubx_lat_st", "ubx_bias")))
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
