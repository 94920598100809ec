import math
import re
from pathlib import Path

import pytest

from ubrix.char import conv_table, runner
from ubrix.char.buf_table import CORNERS
from ubrix.cli import guarded

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "conv_table"
# Magic's netlists as `make` writes them with `signoff extract`; extraction output is never committed
EXTRACTED = ROOT / "build" / "extracted"
CML2CMOS = (EXTRACTED / "ubx_cml2cmos.spice", EXTRACTED / "ubx_bias.spice")
CMOS2CML = (EXTRACTED / "ubx_cmos2cml.spice", EXTRACTED / "ubx_bias.spice", EXTRACTED / "ubx_buf.spice")
SCHEMATIC_CML2CMOS = (ROOT / "cells" / "ubx_cml2cmos.spice", ROOT / "cells" / "ubx_bias.spice")
TYP, SLOW = CORNERS


def fails(argv, capsys):
    """Exit status and the one stderr line of a run through the project's guard."""
    code = guarded("ubrix.char.conv_table", conv_table.main, argv)
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return code, lines[0]


def rate_run(period=400e-12, supply=270e-6, vdd=1.2):
    """A rate run at 50 % duty, 130 ps delays, and a charge of one cycle at the mean supply current."""
    return {"in_rise": 2.9e-9, "in_fall": 2.9e-9 + period / 2, "in_next": 2.9e-9 + period,
            "out_rise": 3.03e-9, "out_fall": 3.03e-9 + period / 2, "out_next": 3.03e-9 + period,
            "supply": -supply, "charge": -supply * period}


def check_run(capacitance, **more):
    """A check run whose 10-90 % time behind the check resistor gives `capacitance`."""
    return {"a_t10": 1.2e-10, "a_t90": 1.2e-10 + capacitance * conv_table.CHECK_RESISTANCE * math.log(9), **more}


def cml2cmos_raw():
    return {"static": {"x_high": 1.18, "x_low": 0.16, "trip": 0.62, "supply_high": 182e-6, "supply_low": 150e-6,
                       "a_rise": -1.2e-15, "a_fall": 1.2e-15, "a_n_rise": -2.8e-15, "a_n_fall": 2.8e-15},
            "rate": rate_run(),
            "check": check_run(3e-15, copy_trip=0.62)}


def cmos2cml_raw():
    rate = rate_run(supply=140e-6)
    rate.update({"y_max": 1.22, "y_min": 0.82, "y_n_max": 1.22, "y_n_min": 0.82,
                 "z_max": 1.2, "z_min": 0.81, "z_n_max": 1.2, "z_n_min": 0.81})
    return {"static": {"y_high": 1.2, "y_n_low": 0.8, "supply_high": 94e-6, "y_low": 0.8, "y_n_high": 1.2,
                       "supply_low": 94e-6, "a_rise": -6.9e-15, "a_fall": 6.9e-15},
            "rate": rate,
            "check": check_run(5.75e-15)}


@pytest.fixture(scope="module")
def cml2cmos():
    return conv_table.read_netlists(*CML2CMOS)


@pytest.fixture(scope="module")
def cmos2cml():
    return conv_table.read_netlists(*CMOS2CML)


# NETLISTS
def test_magic_netlists(cml2cmos, cmos2cml):
    converter, bias, _ = cml2cmos
    assert converter.name == "ubx_cml2cmos"
    assert conv_table.mirror_ratio(converter, bias) == pytest.approx(4)
    converter, bias, buf = cmos2cml
    assert buf.name == "ubx_buf"
    assert conv_table.mirror_ratio(converter, bias) == pytest.approx(2)


def test_schematic_netlist():
    converter, bias, _ = conv_table.read_netlists(*SCHEMATIC_CML2CMOS)
    assert conv_table.mirror_ratio(converter, bias) == pytest.approx(4)


@pytest.mark.parametrize("netlist, message", [
    ("wrong_ports.spice", "wrong_ports.spice: ubx_cml2cmos has ports A A_N Y Y_N VBN VDD VSS"),
    ("garbled_w.spice", "garbled_w.spice: XN1 has w=2x, not a SPICE number"),
    ("other_name.spice", "other_name.spice: .subckt ubx_cml2cmos2 is neither ubx_cml2cmos nor ubx_cmos2cml"),
    ("no_tail.spice", "no_tail.spice: no MOS of ubx_cmos2cml has its gate on VBN"),
    ("no_inverter_pmos.spice", "no_inverter_pmos.spice: no sg13_lv_pmos of ubx_cml2cmos drives XB from X"),
    ("absent.spice", "no netlist at .*absent.spice"),
])
def test_bad_netlist_fails_in_one_line(tmp_path, capsys, netlist, message):
    argv = [str(CASES / netlist), str(CML2CMOS[1]), str(tmp_path / "table.md"), str(CMOS2CML[2])]
    code, line = fails(argv, capsys)
    assert code == 2
    assert line.startswith("ubrix.char.conv_table: error: ")
    assert re.search(message, line)
    assert not (tmp_path / "table.md").exists()


def test_cmos2cml_needs_the_buffer(tmp_path, capsys):
    code, line = fails([str(CMOS2CML[0]), str(CMOS2CML[1]), str(tmp_path / "table.md")], capsys)
    assert code == 2
    assert "ubx_cmos2cml drives a ubx_buf, so BUF.spice is needed" in line


def test_failed_measure_fails():
    with pytest.raises(runner.MeasureError, match="measure out_rise failed in ngspice"):
        runner.parse((CASES / "rate_failed.out").read_text(), want=conv_table.CML2CMOS_RATE)


@pytest.mark.parametrize("name", ["trip", "out_next", "a_n_fall", "a_t10", "a_t90", "copy_trip"])
def test_missing_figure_fails(cml2cmos, name):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    for run in raw.values():
        run.pop(name, None)
    with pytest.raises(conv_table.ConvTableError, match=f"no {name} in the results"):
        conv_table.figures(TYP, raw, converter, bias)


def test_missing_check_run_fails(cmos2cml):
    converter, bias, _ = cmos2cml
    raw = cmos2cml_raw()
    del raw["check"]
    with pytest.raises(conv_table.ConvTableError, match="typ_1p20V_25C: no check in the results"):
        conv_table.figures(TYP, raw, converter, bias)


def test_failed_check_measure_fails():
    with pytest.raises(runner.MeasureError, match="measure a_t90 failed in ngspice"):
        runner.parse((CASES / "check_failed.out").read_text(), want=conv_table.CML2CMOS_CHECK)


# PICKS
@pytest.mark.parametrize("x_high, x_low, margin, side", [(1.18, 0.16, 0.46, "A low"), (1.08, 0.06, 0.46, "A high")])
def test_least_trip_margin_either_side(cml2cmos, x_high, x_low, margin, side):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["static"].update(x_high=x_high, x_low=x_low)
    found = conv_table.figures(TYP, raw, converter, bias)
    assert found["margin"] == pytest.approx(margin)
    assert found["margin_at"] == side


@pytest.mark.parametrize("high, low, supply", [(182e-6, 150e-6, 182e-6), (150e-6, 182e-6, 182e-6)])
def test_greatest_static_supply(cml2cmos, high, low, supply):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["static"].update(supply_high=high, supply_low=low)
    assert conv_table.figures(TYP, raw, converter, bias)["supply"] == supply


@pytest.mark.parametrize("rise, fall, capacitance", [(-1.2e-15, 1.4e-15, 3.5e-15), (-1.4e-15, 1.2e-15, 3.5e-15)])
def test_greater_input_charge_of_both_edges(cml2cmos, rise, fall, capacitance):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["static"].update(a_rise=rise, a_fall=fall)
    assert conv_table.figures(TYP, raw, converter, bias)["capacitance"]["A"] == pytest.approx(capacitance)


def test_input_charge_of_the_wrong_sign_fails(cml2cmos):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["static"]["a_rise"] = 1.2e-15
    with pytest.raises(conv_table.ConvTableError, match="A rise charge is .*, not positive"):
        conv_table.figures(TYP, raw, converter, bias)


@pytest.mark.parametrize("levels, high, low", [
    ({"y_high": 1.19, "y_n_high": 1.2, "y_low": 0.80, "y_n_low": 0.81}, ("Y", 0.01), ("Y_N", 0.39)),
    ({"y_high": 1.2, "y_n_high": 1.19, "y_low": 0.81, "y_n_low": 0.80}, ("Y_N", 0.01), ("Y", 0.39)),
])
def test_static_levels_worst_of_both_outputs(cmos2cml, levels, high, low):
    converter, bias, _ = cmos2cml
    raw = cmos2cml_raw()
    raw["static"].update(levels)
    found = conv_table.figures(TYP, raw, converter, bias)
    assert found["high"] == (high[0], pytest.approx(high[1]))
    assert found["low"] == (low[0], pytest.approx(low[1]))


@pytest.mark.parametrize("prefix, key", [("y", "swing"), ("z", "buf_swing")])
@pytest.mark.parametrize("narrow", ["", "_n"])
def test_least_swing_of_both_outputs(cmos2cml, prefix, key, narrow):
    converter, bias, _ = cmos2cml
    raw = cmos2cml_raw()
    raw["rate"][f"{prefix}{narrow}_min"] = 0.9
    found = conv_table.figures(TYP, raw, converter, bias)
    assert found[key] == (f"{prefix}{narrow}", pytest.approx({"y": 0.32, "z": 0.30}[prefix]))


# DUTY, DELAYS AND ENERGY
def test_duty_and_delays(cml2cmos):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["rate"]["out_fall"] += 10e-12
    found = conv_table.figures(TYP, raw, converter, bias)
    assert found["duty"] == pytest.approx(52.5)
    assert found["delays"]["rise"] == pytest.approx(130e-12)
    assert found["delays"]["fall"] == pytest.approx(140e-12)


def test_edges_out_of_order_fail(cml2cmos):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["rate"]["out_fall"] = raw["rate"]["out_next"] + 1e-12
    with pytest.raises(conv_table.ConvTableError, match="not rising, falling and rising in order"):
        conv_table.figures(TYP, raw, converter, bias)


def test_energy_against_the_hand_calculation(cml2cmos):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["rate"] = rate_run(period=1e-9 / 1.5)
    found = conv_table.figures(SLOW, raw, converter, bias)
    # 1.08 V x 270 uA over one cycle at 1.5 GHz
    assert found["energy"] == pytest.approx(1.08 * 270e-6 / 1.5e9)
    assert found["hand"] == pytest.approx(1)


@pytest.mark.parametrize("corner", CORNERS)
def test_doubled_energy_fails_the_hand_check(cml2cmos, corner):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    period = 1e-9 / conv_table.RATES_GHZ[corner.name]
    raw["rate"] = rate_run(period=period)
    assert conv_table.figures(corner, raw, converter, bias)["hand"] == pytest.approx(1)
    raw["rate"]["charge"] *= 2
    with pytest.raises(conv_table.ConvTableError, match="is 2.000 times VDD x supply x period"):
        conv_table.figures(corner, raw, converter, bias)


@pytest.mark.parametrize("share, passes", [(1.049, True), (1.051, False), (1 / 1.049, True), (1 / 1.051, False)])
def test_hand_check_just_past_its_tolerance(share, passes):
    if passes:
        assert conv_table.hand_check(share * 1.2 * 1e-4 * 4e-10, 1.2, 1e-4, 4e-10) == pytest.approx(share)
    else:
        with pytest.raises(conv_table.ConvTableError, match="outside 5%"):
            conv_table.hand_check(share * 1.2 * 1e-4 * 4e-10, 1.2, 1e-4, 4e-10)


# INPUT CAPACITANCE BY RC DELAY
def test_inverter_copy_from_the_netlist(cml2cmos):
    converter, _, _ = cml2cmos
    lines = sorted(conv_table.inverter_copy(converter).splitlines())
    assert lines == ["xcopy_x10 out_copy in_copy vcopy vcopy sg13_lv_pmos w=1.6u l=0.13u",
                     "xcopy_x11 out_copy in_copy 0 0 sg13_lv_nmos w=0.74u l=0.13u"]


@pytest.mark.parametrize("cells, raw", [("cml2cmos", cml2cmos_raw), ("cmos2cml", cmos2cml_raw)])
def test_capacitance_against_rc_delay(request, cells, raw):
    converter, bias, _ = request.getfixturevalue(cells)
    found = conv_table.figures(TYP, raw(), converter, bias)
    assert found["rc_ratio"] == pytest.approx(1)
    assert found["rc_capacitance"] == pytest.approx(found["capacitance"]["A"])


@pytest.mark.parametrize("cells, raw", [("cml2cmos", cml2cmos_raw), ("cmos2cml", cmos2cml_raw)])
@pytest.mark.parametrize("scale, ratio", [(2, "0.500"), (0.5, "2.000")])
def test_doubled_or_halved_capacitance_fails(request, cells, raw, scale, ratio):
    converter, bias, _ = request.getfixturevalue(cells)
    raw = raw()
    raw["static"]["a_rise"] *= scale
    raw["static"]["a_fall"] *= scale
    with pytest.raises(conv_table.ConvTableError, match=f"is {ratio} times the charge figure .*, outside 35%"):
        conv_table.figures(TYP, raw, converter, bias)


def test_capacitance_check_reads_the_rising_time(cml2cmos):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["check"]["a_t10"], raw["check"]["a_t90"] = raw["check"]["a_t90"], raw["check"]["a_t10"]
    with pytest.raises(conv_table.ConvTableError, match="10-90 % time of A is .*, not positive"):
        conv_table.figures(TYP, raw, converter, bias)


@pytest.mark.parametrize("ratio, passes", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)])
def test_capacitance_check_just_past_its_tolerance(ratio, passes):
    if passes:
        assert conv_table.capacitance_check(ratio * 3e-15, 3e-15) == pytest.approx(ratio)
    else:
        with pytest.raises(conv_table.ConvTableError, match="outside 35%"):
            conv_table.capacitance_check(ratio * 3e-15, 3e-15)


# TRIP POINT BY A SEPARATE INVERTER
@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_trip_check_just_past_its_tolerance(cml2cmos, offset, passes):
    converter, bias, _ = cml2cmos
    raw = cml2cmos_raw()
    raw["check"]["copy_trip"] = 0.62 + offset
    if passes:
        assert conv_table.figures(TYP, raw, converter, bias)["copy_trip"] == pytest.approx(offset)
    else:
        with pytest.raises(conv_table.ConvTableError, match="apart, outside 10 mV"):
            conv_table.figures(TYP, raw, converter, bias)


# TABLE
def test_table_names_its_run(cml2cmos, cmos2cml):
    for cells, raw in ((cml2cmos, cml2cmos_raw()), (cmos2cml, cmos2cml_raw())):
        converter, bias, buf = cells
        results = {}
        for corner in CORNERS:
            run = dict(raw, rate=dict(raw["rate"]))
            period = 1e-9 / conv_table.RATES_GHZ[corner.name]
            run["rate"].update(rate_run(period=period, supply=-raw["rate"]["supply"]))
            results[corner.name] = conv_table.figures(corner, run, converter, bias)
        text = conv_table.table(converter.name, results, cells, "python -m ubrix.char.conv_table X", "abc1234", False)
        assert text.startswith("Generated by `python -m ubrix.char.conv_table` from `build/extracted/")
        assert "This table was made by `python -m ubrix.char.conv_table X` at commit `abc1234`." in text
