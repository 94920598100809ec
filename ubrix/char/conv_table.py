import math
import sys
import time
from pathlib import Path

from ubrix.char import runner
from ubrix.char.buf_table import (BIAS_PORTS, BUF_PORTS, CORNERS, Deck, commit, greatest, least, read_cell, shown,
                                  simulate_one)
from ubrix.errors import UbrixError, UsageError
from ubrix.netlist import read_lines

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "conv"
RUNS = runner.RUNS / "conv_table"
USAGE = ("usage: python -m ubrix.char.conv_table CONVERTER.spice BIAS.spice TABLE.md [BUF.spice], "
         "with BUF.spice for ubx_cmos2cml")

PORTS = {"ubx_cml2cmos": ("A", "A_N", "Y", "VBN", "VDD", "VSS"),
         "ubx_cmos2cml": ("A", "Y", "Y_N", "VBN", "VDD", "VSS")}
IREF = 50e-6  # A
LAT_HIGH, LAT_LOW = 0.04, 0.40  # V below VDD, the levels of ubx_lat_st
DECLARED_SWING = 0.4  # V, the declared levels of A and A_N
RATES_GHZ = {"typ_1p20V_25C": 2.5, "slow_1p08V_125C": 1.5}  # a quarter of the specified fmax
SETTLE_CYCLES = 6
MEASURED_CYCLES = 4
WORKERS = 4
HAND_TOLERANCE = 0.05  # energy of one cycle within 5 % of VDD x mean supply current x period, either way
CHECK_RESISTANCE = 50e3  # ohm
# The 10-90 % time reads the pin as a linear C, while its C varies over the swing (the pair turning on, the
# Miller charge of the input inverter), so the two figures differ by up to some 15 %. A factor of 2 still fails.
CAPACITANCE_TOLERANCE = 0.35
TRIP_TOLERANCE = 0.010  # V, a copy of the same devices agrees to well under 1 mV


class ConvTableError(UbrixError):
    pass


# NETLISTS
def converter_name(path):
    """Name of the converter in a netlist, from its first .subckt line."""
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower() if len(words) > 1 else ""
            if name not in PORTS:
                raise ConvTableError(f"{path}: .subckt {name} is neither {' nor '.join(PORTS)}")
            return name
    raise ConvTableError(f"{path}: no .subckt")


def read_netlists(converter_path, bias_path, buf_path=None):
    name = converter_name(converter_path)
    converter = read_cell(converter_path, name, PORTS[name])
    bias = read_cell(bias_path, "ubx_bias", BIAS_PORTS)
    if name == "ubx_cmos2cml" and buf_path is None:
        raise UsageError(f"ubx_cmos2cml drives a ubx_buf, so BUF.spice is needed; {USAGE}")
    buf = read_cell(buf_path, "ubx_buf", BUF_PORTS) if buf_path is not None else None
    for net in ("A", "A_N", "VBN") if name == "ubx_cml2cmos" else ("A", "VBN"):
        if not converter.gated(net):
            raise ConvTableError(f"{converter.path}: no MOS of {name} has its gate on {net}")
    if name == "ubx_cml2cmos":
        first_inverter(converter)
    mirror_ratio(converter, bias)
    return converter, bias, buf


def mirror_ratio(converter, bias):
    """Tail width over the bias diode's width; both must have one length."""
    tails = converter.gated("VBN")
    diodes = [device for device in bias.gated("IREF") if "IREF" in (device.drain.upper(), device.source.upper())]
    if not diodes:
        raise ConvTableError(f"{bias.path}: ubx_bias has no diode-connected MOS on IREF")
    lengths = {round(device.l, 4) for device in tails + diodes}
    if len(lengths) != 1:
        raise ConvTableError(f"{converter.path}, {bias.path}: tail and diode differ in length "
                             f"({', '.join(f'{length:g} um' for length in sorted(lengths))})")
    return sum(device.w for device in tails) / sum(device.w for device in diodes)


def first_inverter(converter):
    """Devices of the inverter from X to XB, one NMOS and one PMOS at least."""
    devices = [device for device in converter.gated("X") if "XB" in (device.drain.upper(), device.source.upper())]
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if not any(device.model == model for device in devices):
            raise ConvTableError(f"{converter.path}: no {model} of {converter.name} drives XB from X")
    return devices


# DECKS
def fill(name, **fields):
    path = BENCHES / name
    try:
        return Deck(path.read_text()).substitute(**fields)
    except FileNotFoundError:
        raise ConvTableError(f"no bench template at {path}") from None
    except KeyError as error:
        raise ConvTableError(f"{path}: no value for %{error.args[0]}") from None
    except ValueError as error:
        raise ConvTableError(f"{path}: {error}") from None


def deck(bench, corner, cells, body, **fields):
    head = fill("header.sp", cell=cells[0].name, bench=bench, corner=corner.name, mos=corner.mos, res=corner.res,
                temp=corner.temp, vdd=corner.vdd,
                includes="\n".join(f".include {cell.path.resolve()}" for cell in cells if cell is not None))
    return head + fill(body, **fields)


def timing(corner):
    """Template fields of a run at the corner's divided rate."""
    period = 1e-9 / RATES_GHZ[corner.name]
    settle = (SETTLE_CYCLES + 0.1) * period + 100e-12  # just after a source's edge, not on it
    return {"period": f"{period:.6g}", "settle": f"{settle:.6g}",
            "end": f"{settle + MEASURED_CYCLES * period:.6g}", "cycle_end": f"{settle + period:.6g}",
            "stop": f"{settle + (MEASURED_CYCLES + 0.5) * period:.6g}", "half": f"{corner.vdd / 2:g}"}


def inverter_copy(converter):
    """Lines of the first inverter's devices from in_copy to out_copy, on their own supply vcopy."""
    lines = []
    for device in first_inverter(converter):
        supply = "0" if device.model == "sg13_lv_nmos" else "vcopy"
        lines.append(f"xcopy_{device.name.lower()} out_copy in_copy {supply} {supply} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u")
    return "\n".join(lines)


def check_fields(low, high):
    return {"from": f"{low:.6g}", "to": f"{high:.6g}", "p10": f"{low + 0.1 * (high - low):.6g}",
            "p90": f"{low + 0.9 * (high - low):.6g}", "resistance": f"{CHECK_RESISTANCE:g}"}


def jobs(corner, converter, bias, buf):
    """(key, deck, wanted names) of every run at one corner."""
    cells = (converter, bias, buf)
    period = 1e-9 / RATES_GHZ[corner.name]
    if converter.name == "ubx_cml2cmos":
        high, low = corner.vdd - LAT_HIGH, corner.vdd - LAT_LOW
        static = deck("static", corner, cells, "cml2cmos_static.sp", high=f"{high:.6g}", low=f"{low:.6g}",
                      mid=f"{(high + low) / 2:.6g}", to=f"{corner.vdd:g}",
                      **{"from": f"{corner.vdd - DECLARED_SWING:.6g}"}, swing=f"{DECLARED_SWING:g}")
        rate = deck("rate", corner, cells, "cml2cmos_rate.sp", width=f"{period / 2 - 30e-12:.6g}", **timing(corner))
        check = deck("check", corner, cells, "cml2cmos_check.sp", vdd=f"{corner.vdd:g}",
                     inverter=inverter_copy(converter), **check_fields(corner.vdd - DECLARED_SWING, corner.vdd))
        return [("static", static, CML2CMOS_STATIC), ("rate", rate, CML2CMOS_RATE), ("check", check, CML2CMOS_CHECK)]
    static = deck("static", corner, cells, "cmos2cml_static.sp", vdd=f"{corner.vdd:g}")
    rate = deck("rate", corner, cells, "cmos2cml_rate.sp", width=f"{period / 2 - 40e-12:.6g}", **timing(corner))
    check = deck("check", corner, cells, "cmos2cml_check.sp", **check_fields(0, corner.vdd))
    return [("static", static, CMOS2CML_STATIC), ("rate", rate, CMOS2CML_RATE), ("check", check, CMOS2CML_CHECK)]


CML2CMOS_STATIC = ("x_high", "supply_high", "x_low", "supply_low", "trip", "a_rise", "a_fall", "a_n_rise", "a_n_fall")
CML2CMOS_RATE = ("in_rise", "in_fall", "in_next", "out_rise", "out_fall", "out_next", "supply", "charge")
CMOS2CML_STATIC = ("y_high", "y_n_low", "supply_high", "y_low", "y_n_high", "supply_low", "a_rise", "a_fall")
CMOS2CML_RATE = ("in_rise", "in_fall", "out_rise", "out_fall", "y_max", "y_min", "y_n_max", "y_n_min",
                 "z_max", "z_min", "z_n_max", "z_n_min", "supply", "charge")
CML2CMOS_CHECK = ("a_t10", "a_t90", "copy_trip")
CMOS2CML_CHECK = ("a_t10", "a_t90")


# RUNS
def simulate(converter, bias, buf, corners=CORNERS, runs=None):
    """Raw results, corner name to run key to values; every run in its own folder."""
    runs = Path(runs or RUNS) / converter.name
    return runner.run_all([(corner.name, key, simulate_one, (text, want, runs / corner.name / key))
                           for corner in corners for key, text, want in jobs(corner, converter, bias, buf)], WORKERS)


# FIGURES
def need(values, name, where):
    if name not in values:
        raise ConvTableError(f"{where}: no {name} in the results")
    return values[name]


def positive(value, what, where):
    if not value > 0:
        raise ConvTableError(f"{where}: {what} is {value:g}, not positive")
    return value


def input_capacitance(run, pin, swing, where):
    """Greater of the rising and falling edges' charge into `pin` over the swing, in farads.

    A source's current is positive from its + node through it, so a rising input draws a negative integral.
    """
    tag = pin.lower()
    return greatest({edge: positive(sign * need(run, f"{tag}_{edge}", where) / swing, f"{pin} {edge} charge", where)
                     for edge, sign in (("rise", -1), ("fall", 1))})[1]


def delays(run, where):
    return {edge: positive(need(run, f"out_{edge}", where) - need(run, f"in_{edge}", where), f"{edge} delay", where)
            for edge in ("rise", "fall")}


def rate_figures(corner, run, where):
    """Supply current, energy per cycle with its hand check, and delays at the divided rate."""
    period = 1e-9 / RATES_GHZ[corner.name]
    supply = positive(-need(run, "supply", where), "supply current", where)
    energy = positive(-corner.vdd * need(run, "charge", where), "energy per cycle", where)
    return {"supply_rate": supply, "energy": energy, "hand": hand_check(energy, corner.vdd, supply, period),
            "delays": delays(run, where), "period": period}


def mirror_share(static, ratio, where):
    """Static supply with A high over IREF x the tail's width ratio to the bias diode."""
    return positive(need(static, "supply_high", where), "static supply", where) / (IREF * ratio)


def hand_ratio(energy, vdd, supply, period):
    """Energy of one cycle over VDD x the mean supply current of the measured cycles x the period."""
    if energy <= 0 or vdd <= 0 or supply <= 0 or period <= 0:
        raise ConvTableError(f"hand calculation needs positive figures, not {energy:g} J, {vdd:g} V, {supply:g} A "
                             f"and {period:g} s")
    return energy / (vdd * supply * period)


def hand_check(energy, vdd, supply, period, tolerance=HAND_TOLERANCE):
    """The ratio of hand_ratio, which must lie within `tolerance` of 1 either way."""
    found = hand_ratio(energy, vdd, supply, period)
    if not 1 / (1 + tolerance) <= found <= 1 + tolerance:
        raise ConvTableError(f"energy per cycle {energy * 1e15:.1f} fJ is {found:.3f} times VDD x supply x period "
                             f"({vdd * supply * period * 1e15:.1f} fJ), outside {tolerance:.0%}")
    return found


def rc_capacitance(check, where):
    """C of A from its 10-90 % time behind CHECK_RESISTANCE, as if it were linear."""
    rise = positive(need(check, "a_t90", where) - need(check, "a_t10", where), "10-90 % time of A", where)
    return rise / (CHECK_RESISTANCE * math.log(9))


def capacitance_check(delayed, charged, tolerance=CAPACITANCE_TOLERANCE):
    """RC figure over charge figure, which must lie within `tolerance` of 1 either way."""
    if delayed <= 0 or charged <= 0:
        raise ConvTableError(f"capacitance check needs positive figures, not {delayed:g} F and {charged:g} F")
    found = delayed / charged
    if not 1 / (1 + tolerance) <= found <= 1 + tolerance:
        raise ConvTableError(f"input capacitance of A by RC delay {delayed * 1e15:.2f} fF is {found:.3f} times the "
                             f"charge figure ({charged * 1e15:.2f} fF), outside {tolerance:.0%}")
    return found


def trip_check(trip, copy, tolerance=TRIP_TOLERANCE):
    """Copy's trip point less the in-cell one, which must lie within `tolerance` either way."""
    found = copy - trip
    if not abs(found) <= tolerance:
        raise ConvTableError(f"a copy of the first inverter trips at {copy:.4f} V and the cell at {trip:.4f} V, "
                             f"{1000 * found:+.1f} mV apart, outside {1000 * tolerance:g} mV")
    return found


def check_figures(corner, raw, capacitance):
    """RC capacitance of A and its ratio to the charge figure."""
    check = need(raw, "check", corner.name)
    delayed = rc_capacitance(check, f"{corner.name} check bench")
    return check, {"rc_capacitance": delayed, "rc_ratio": capacitance_check(delayed, capacitance)}


def cml2cmos_figures(corner, raw, converter, bias):
    static, rate = need(raw, "static", corner.name), need(raw, "rate", corner.name)
    where = f"{corner.name} static bench"
    trip = need(static, "trip", where)
    margin_at, margin = least({"A high": need(static, "x_high", where) - trip, "A low": trip - need(static, "x_low", where)})
    supply_at, supply = greatest({"A high": need(static, "supply_high", where), "A low": need(static, "supply_low", where)})
    found = {"trip": trip, "margin": margin, "margin_at": margin_at, "supply": supply, "supply_at": supply_at,
             "capacitance": {pin: input_capacitance(static, pin, DECLARED_SWING, where) for pin in ("A", "A_N")}}

    where = f"{corner.name} rate bench"
    found.update(rate_figures(corner, rate, where))
    rise, fall, following = (need(rate, f"out_{edge}", where) for edge in ("rise", "fall", "next"))
    if not rise < fall < following:
        raise ConvTableError(f"{where}: Y crosses vdd/2 at {rise:g} s, {fall:g} s and {following:g} s, "
                             "not rising, falling and rising in order")
    found["duty"] = 100 * (fall - rise) / (following - rise)
    ratio = mirror_ratio(converter, bias)
    found["nominal"] = IREF * ratio
    found["mirror"] = mirror_share(static, ratio, f"{corner.name} static bench")

    check, checked = check_figures(corner, raw, found["capacitance"]["A"])
    found.update(checked)
    found["copy_trip"] = trip_check(trip, need(check, "copy_trip", f"{corner.name} check bench"))
    return found


def levels(static, vdd, where):
    """Greatest drop below VDD of a high output and least drop of a low one, over both outputs and states."""
    high = greatest({"Y": vdd - need(static, "y_high", where), "Y_N": vdd - need(static, "y_n_high", where)})
    low = least({"Y": vdd - need(static, "y_low", where), "Y_N": vdd - need(static, "y_n_low", where)})
    return high, low


def swing(run, outputs, where):
    """Least peak-to-peak swing of `outputs` over the measured cycles, and its output."""
    return least({output: need(run, f"{output}_max", where) - need(run, f"{output}_min", where) for output in outputs})


def cmos2cml_figures(corner, raw, converter, bias):
    static, rate = need(raw, "static", corner.name), need(raw, "rate", corner.name)
    where = f"{corner.name} static bench"
    high, low = levels(static, corner.vdd, where)
    supply_at, supply = greatest({"A high": need(static, "supply_high", where), "A low": need(static, "supply_low", where)})
    found = {"high": high, "low": low, "supply": supply, "supply_at": supply_at,
             "capacitance": {"A": input_capacitance(static, "A", corner.vdd, where)}}

    where = f"{corner.name} rate bench"
    found.update(rate_figures(corner, rate, where))
    found["swing"] = swing(rate, ("y", "y_n"), where)
    found["buf_swing"] = swing(rate, ("z", "z_n"), where)
    ratio = mirror_ratio(converter, bias)
    found["nominal"] = IREF * ratio
    found["mirror"] = mirror_share(static, ratio, f"{corner.name} static bench")
    found.update(check_figures(corner, raw, found["capacitance"]["A"])[1])
    return found


def figures(corner, raw, converter, bias):
    if converter.name == "ubx_cml2cmos":
        return cml2cmos_figures(corner, raw, converter, bias)
    return cmos2cml_figures(corner, raw, converter, bias)


# TABLE
def rows(name, results):
    """(label, text per corner) of every table row."""
    def row(label, text):
        return label, [text(results[corner.name]) for corner in CORNERS]

    def ps(value):
        return f"{1e12 * value:.1f}"

    def capacitance_check_text(f):
        return f"{f['rc_ratio']:.3f} ({1e15 * f['rc_capacitance']:.2f} fF)"

    nominal = results[CORNERS[0].name]["nominal"]
    capacitance_label = (f"Input capacitance of A by RC delay over the charge figure "
                         f"({CHECK_RESISTANCE / 1e3:g} kohm, 10-90 % of a rising step)")
    found = [
        ("Models, supply, temperature", [f"{corner.mos}, {corner.res}, {corner.vdd:g} V, {corner.temp:g} C"
                                         for corner in CORNERS]),
        ("Divided rate (GHz)", [f"{RATES_GHZ[corner.name]:g}" for corner in CORNERS]),
        row("Supply current, static, greater state (uA)", lambda f: f"{1e6 * f['supply']:.1f} ({f['supply_at']})"),
        row(f"Static supply with A high over IREF x tail width ratio ({1e6 * nominal:.0f} uA)",
            lambda f: f"{f['mirror']:.2f}"),
        row("Supply current at the divided rate (uA)", lambda f: f"{1e6 * f['supply_rate']:.1f}"),
        row("Energy per cycle at the divided rate (fJ)", lambda f: f"{1e15 * f['energy']:.1f}"),
        row("Energy per cycle over VDD x supply current / rate", lambda f: f"{f['hand']:.3f}"),
    ]
    if name == "ubx_cml2cmos":
        found += [
            row("Delay, A rising over A_N to Y rising at vdd/2 (ps)", lambda f: ps(f["delays"]["rise"])),
            row("Delay, A falling under A_N to Y falling at vdd/2 (ps)", lambda f: ps(f["delays"]["fall"])),
            row("Duty of Y at the divided rate (%)", lambda f: f"{f['duty']:.2f}"),
            row("Trip point of the first inverter (V)", lambda f: f"{f['trip']:.3f}"),
            row("Trip point of a separate copy of that inverter at Vin = Vout, less the trip point (uV)",
                lambda f: f"{1e6 * f['copy_trip']:+.1f}"),
            row("Least margin of X from the trip point (mV)", lambda f: f"{1000 * f['margin']:.0f} ({f['margin_at']})"),
            row("Input capacitance of A, greater edge (fF)", lambda f: f"{1e15 * f['capacitance']['A']:.2f}"),
            row(capacitance_label, capacitance_check_text),
            row("Input capacitance of A_N, greater edge (fF)", lambda f: f"{1e15 * f['capacitance']['A_N']:.2f}"),
        ]
    else:
        found += [
            row("Delay, A rising at vdd/2 to the Y/Y_N crossing (ps)", lambda f: ps(f["delays"]["rise"])),
            row("Delay, A falling at vdd/2 to the Y/Y_N crossing (ps)", lambda f: ps(f["delays"]["fall"])),
            row("Static high level below VDD, greater of Y and Y_N (mV)",
                lambda f: f"{1000 * f['high'][1]:.1f} ({f['high'][0]})"),
            row("Static low level below VDD, lesser of Y and Y_N (mV)",
                lambda f: f"{1000 * f['low'][1]:.1f} ({f['low'][0]})"),
            row("Output swing into one ubx_buf at the divided rate, least (mV)",
                lambda f: f"{1000 * f['swing'][1]:.1f} ({f['swing'][0].upper()})"),
            row("That ubx_buf's output swing, least (mV)",
                lambda f: f"{1000 * f['buf_swing'][1]:.1f} ({'Y' if f['buf_swing'][0] == 'z' else 'Y_N'})"),
            row("Input capacitance of A, greater edge (fF)", lambda f: f"{1e15 * f['capacitance']['A']:.2f}"),
            row(capacitance_label, capacitance_check_text),
        ]
    return found


METHODS = {
    "ubx_cml2cmos": "The CML source has the levels of ubx_lat_st behind 1.3 kohm and 10 fF on each side, and Y drives "
                    "four sg13g2_inv_1 inputs and 2 fF. The trip point is where X and XB cross as A sweeps through "
                    "A_N, and X is taken at the levels of ubx_lat_st.",
    "ubx_cmos2cml": "A is driven from rail to rail with 40 ps edges, and Y, Y_N drive one ubx_buf, itself loaded by "
                    "another. Swings are peak to peak over the measured cycles.",
}


CHECKS = {
    "ubx_cml2cmos": "Input capacitance and trip point are checked by a second simulation at each corner. A steps "
                    "over its declared levels behind {resistance} kohm while A_N steps back from an ideal source, "
                    "and its 10-90 % rise time over R ln 9 must lie within {tolerance} of the charge figure either "
                    "way. Only the rising edge is checked, as both edges draw the same charge. A separate copy of the "
                    "first inverter, with the devices and sizes of the netlist on its own supply, is swept at DC, and "
                    "the input at which its output equals its input must lie within {millivolts} mV of the trip "
                    "point.",
    "ubx_cmos2cml": "The input capacitance is checked by a second simulation at each corner. A steps from rail to "
                    "rail behind {resistance} kohm, and its 10-90 % rise time over R ln 9 must lie within {tolerance} "
                    "of the charge figure either way. Only the rising edge is checked, as both edges draw the same "
                    "charge.",
}


def table(name, results, cells, command, revision, changed):
    sources = " and ".join(f"`{shown(cell.path)}`" for cell in cells if cell is not None)
    lines = [
        f"Generated by `python -m ubrix.char.conv_table` from {sources}. Edit the benches, not this file.",
        "",
        "| Figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in rows(name, results)]
    where = f"commit `{revision}`" + (" with local changes to cells, benches or ubrix" if changed else "")
    lines += ["", METHODS[name] + f" Delays are those of the first cycle after {SETTLE_CYCLES} to settle. The "
              f"supply current is the mean over that cycle and the {MEASURED_CYCLES - 1} after it, and the energy "
              "is that of the first cycle, both from the converter's own supply. Input capacitance is the charge that "
              "an ideal source delivers over one edge and 1 ns after it, over its swing.",
              "", CHECKS[name].format(tolerance=f"{CAPACITANCE_TOLERANCE:.0%}", millivolts=f"{1000 * TRIP_TOLERANCE:g}",
                                      resistance=f"{CHECK_RESISTANCE / 1e3:g}"),
              "", f"This table was made by `{command}` at {where}.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        raise UsageError(USAGE)
    started = time.monotonic()
    converter, bias, buf = read_netlists(argv[0], argv[1], argv[3] if len(argv) == 4 else None)
    output = Path(argv[2])
    revision, changed = commit()

    raw = simulate(converter, bias, buf)
    results = {corner.name: figures(corner, raw[corner.name], converter, bias) for corner in CORNERS}

    command = "python -m ubrix.char.conv_table " + " ".join(shown(argument) for argument in argv)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(converter.name, results, (converter, bias, buf), command, revision, changed))
    for label, texts in rows(converter.name, results):
        print(f"{label}: " + " | ".join(texts))
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    from ubrix.cli import guarded

    sys.exit(guarded("ubrix.char.conv_table", main))
