import sys
import time
from pathlib import Path

from ubrix.char import runner
from ubrix.char.buf_table import (BIAS_PORTS, BUF_PORTS, CORNERS, Deck, commit, greatest, least, mirror_ratio,
                                  read_cell, shown, simulate_one, size)
from ubrix.char.lat_table import LAT_PORTS
from ubrix.errors import UbrixError, UsageError
from ubrix.netlist import read_lines

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "ckdrv"
RUNS = runner.RUNS / "ckdrv_table"
USAGE = "usage: python -m ubrix.char.ckdrv_table CKDRV.spice BUF.spice BIAS.spice LAT_ST.spice TABLE.md"

IREF = 50e-6  # A
IREF_LOW = 0.85 * IREF  # the whole reference 15 % low
INPUT_SWING = 0.4  # V, the data levels below VDD
RATES_GHZ = (2, 4, 6)
HOLD_CYCLES = 4  # VBN held by the rate bench's capacitor
SETTLE_CYCLES = 8
MEASURED_CYCLES = 5
POINTS_PER_CYCLE = 200
WORKERS = 4
# The load R is taken at the nominal tail current with the body on the load's upper end, while in the cell the
# tail runs off its mirror ratio, the upper end sits one shared drop under VDD and the off side keeps a little
# current, so the two figures differ by some 5 %. A factor of 2 still fails.
HAND_TOLERANCE = 0.10
STATES = ("high", "low", "crossing")  # A high, A low, and A at A_N for the tail's headroom


class CkdrvTableError(UbrixError):
    pass


# NETLISTS
def load_resistor(cell):
    """(w, l) in um of the rppd load on Y."""
    for line in read_lines(cell.path):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) == 4 and nets[-1].lower() == "rppd" and "Y" in (net.upper() for net in nets[:2]):
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            return size(cell.path, words, params, "w"), size(cell.path, words, params, "l")
    raise CkdrvTableError(f"{cell.path}: no rppd of ubx_ckdrv ends on Y")


def read_netlists(ckdrv_path, buf_path, bias_path, lat_path):
    ckdrv = read_cell(ckdrv_path, "ubx_ckdrv", BUF_PORTS)
    buf = read_cell(buf_path, "ubx_buf", BUF_PORTS)
    bias = read_cell(bias_path, "ubx_bias", BIAS_PORTS)
    lat = read_cell(lat_path, "ubx_lat_st", LAT_PORTS)
    for cell, nets in ((ckdrv, ("A", "A_N", "VBN")), (buf, ("A", "A_N", "VBN")), (lat, ("CK", "CK_N"))):
        for net in nets:
            if not cell.gated(net):
                raise CkdrvTableError(f"{cell.path}: no MOS of {cell.name} has its gate on {net}")
    mirror_ratio(ckdrv, bias)
    load_resistor(ckdrv)
    return ckdrv, buf, bias, lat


# DECKS
def fill(name, **fields):
    path = BENCHES / name
    try:
        return Deck(path.read_text()).substitute(**fields)
    except FileNotFoundError:
        raise CkdrvTableError(f"no bench template at {path}") from None
    except KeyError as error:
        raise CkdrvTableError(f"{path}: no value for %{error.args[0]}") from None
    except ValueError as error:
        raise CkdrvTableError(f"{path}: {error}") from None


def deck(bench, corner, cells, body, **fields):
    ckdrv, buf, bias, lat = cells
    head = fill("header.sp", bench=bench, corner=corner.name, mos=corner.mos, res=corner.res, temp=corner.temp,
                vdd=corner.vdd, ckdrv=ckdrv.path.resolve(), buf=buf.path.resolve(), bias=bias.path.resolve(),
                lat=lat.path.resolve())
    return head + fill(body, **fields)


def probe(device, parameter):
    return f"@n.xdut.{device.name.lower()}.n{device.model}[{parameter}]"


def heads(ckdrv, state):
    """Lines that print Vds - Vdsat of every tail finger at the present operating point."""
    lines = [f"let head{index}_{state} = {probe(device, 'vds')} - {probe(device, 'vdss')}"
             for index, device in enumerate(ckdrv.gated("VBN"))]
    return "\n".join(lines + ["print " + " ".join(line.split()[1] for line in lines)])


def static_deck(corner, cells):
    return deck("static", corner, cells, "static.sp", high=f"{corner.vdd:g}", low=f"{corner.vdd - INPUT_SWING:g}",
                mid=f"{corner.vdd - INPUT_SWING / 2:g}", iref_low=f"{IREF_LOW:g}",
                **{f"heads_{state}": heads(cells[0], state) for state in STATES})


def rate_deck(corner, cells, rate_ghz):
    period = 1e-9 / rate_ghz
    cycles = []
    for cycle in range(MEASURED_CYCLES):
        start, stop = (SETTLE_CYCLES + cycle) * period, (SETTLE_CYCLES + cycle + 1) * period
        for output in ("y", "y_n"):
            cycles.append(f".meas tran {output}_high{cycle} max v({output}) from={start:.6g} to={stop:.6g}")
            cycles.append(f".meas tran {output}_low{cycle} min v({output}) from={start:.6g} to={stop:.6g}")
    return deck(f"swing at {rate_ghz} GHz", corner, cells, "rate.sp", edge=f"{0.1 * period:.6g}",
                flat=f"{0.4 * period:.6g}", period=f"{period:.6g}", release=f"{HOLD_CYCLES * period:.6g}",
                opened=f"{(HOLD_CYCLES + 0.01) * period:.6g}", step=f"{period / POINTS_PER_CYCLE:.6g}",
                stop=f"{(SETTLE_CYCLES + MEASURED_CYCLES) * period:.6g}", cycles="\n".join(cycles))


def check_deck(corner, cells):
    w, l = load_resistor(cells[0])
    return fill("check.sp", corner=corner.name, res=corner.res, temp=corner.temp, vdd=f"{corner.vdd:g}",
                current=f"{nominal_tail(cells):.6g}", w=f"{w:g}u", l=f"{l:g}u")


def nominal_tail(cells):
    return IREF * mirror_ratio(cells[0], cells[2])


# RUNS
LEVELS = ("y_high", "y_n_low", "y_low", "y_n_high")
STATIC_WANT = LEVELS + ("supply_high", "supply_low") + tuple(f"{name}_iref_low" for name in LEVELS)
DELAY_WANT = ("delay_rise", "delay_fall", "y_rise", "y_fall", "y_n_rise", "y_n_fall")
RATE_WANT = tuple(f"{output}_{level}{cycle}" for output in ("y", "y_n") for level in ("high", "low")
                  for cycle in range(MEASURED_CYCLES))


def jobs(corner, cells):
    """(key, deck, wanted names) of every run at one corner."""
    heads_want = tuple(f"head{index}_{state}" for index in range(len(cells[0].gated("VBN"))) for state in STATES)
    found = [("static", static_deck(corner, cells), STATIC_WANT + heads_want),
             ("delay", deck("delay", corner, cells, "delay.sp"), DELAY_WANT),
             ("check", check_deck(corner, cells), ("load_drop",))]
    found += [(f"rate{rate}", rate_deck(corner, cells, rate), RATE_WANT) for rate in RATES_GHZ]
    return found


def simulate(cells, corners=None, runs=None):
    """Raw results, corner name to run key to values; every run in its own folder."""
    runs = Path(runs or RUNS)
    return runner.run_all([(corner.name, key, simulate_one, (text, want, runs / corner.name / key))
                           for corner in corners or CORNERS for key, text, want in jobs(corner, cells)], WORKERS)


# FIGURES
def need(values, name, where):
    if name not in values:
        raise CkdrvTableError(f"{where}: no {name} in the results")
    return values[name]


def positive(value, what, where):
    if not value > 0:
        raise CkdrvTableError(f"{where}: {what} is {value:g}, not positive")
    return value


def static_levels(run, vdd, where, suffix=""):
    """Greatest drop below VDD of a high output, least drop of a low one, and the least single-ended swing.

    Y must follow A: in each state the high output lies above the low one.
    """
    level = {name: need(run, name + suffix, where) for name in LEVELS}
    for state, high, low in (("A high", "y_high", "y_n_low"), ("A low", "y_n_high", "y_low")):
        if not level[high] > level[low]:
            raise CkdrvTableError(f"{where}: with {state} the outputs are {high} {level[high]:.3f} V and "
                                  f"{low} {level[low]:.3f} V, so Y does not follow A")
    high = greatest({"Y": vdd - level["y_high"], "Y_N": vdd - level["y_n_high"]})
    low = least({"Y": vdd - level["y_low"], "Y_N": vdd - level["y_n_low"]})
    swing = least({"Y": level["y_high"] - level["y_low"], "Y_N": level["y_n_high"] - level["y_n_low"]})
    return high, low, swing


def cycle_swing(run, where):
    """Least peak-to-peak swing over both outputs and every measured cycle, in volts, and its output and cycle."""
    per_cycle = {}
    for output in ("y", "y_n"):
        for cycle in range(MEASURED_CYCLES):
            high, low = need(run, f"{output}_high{cycle}", where), need(run, f"{output}_low{cycle}", where)
            per_cycle[f"{output.upper()} cycle {cycle}"] = positive(high - low, f"{output} swing in cycle {cycle}",
                                                                    where)
    return least(per_cycle)


def hand_check(swing, current, resistance, tolerance=HAND_TOLERANCE):
    """Static swing of Y over the tail current times the load R, which must lie within `tolerance` of 1 either way."""
    if swing <= 0 or current <= 0 or resistance <= 0:
        raise CkdrvTableError(f"hand calculation needs positive figures, not swing {swing:g} V, "
                              f"current {current:g} A and R {resistance:g} ohm")
    ratio = swing / (current * resistance)
    if not 1 / (1 + tolerance) <= ratio <= 1 + tolerance:
        raise CkdrvTableError(f"static swing of Y {1000 * swing:.1f} mV is {ratio:.3f} times the tail current x "
                              f"load R ({1e6 * current:.1f} uA x {resistance:.0f} ohm), outside {tolerance:.0%}")
    return ratio


def figures(corner, raw, cells):
    """Table figures of one corner from its raw results."""
    runs = {key: need(raw, key, corner.name) for key in ["static", "delay", "check"] + [f"rate{r}" for r in RATES_GHZ]}
    static, delay = runs["static"], runs["delay"]

    where = f"{corner.name} static bench"
    high, low, swing = static_levels(static, corner.vdd, where)
    swing_low = static_levels(static, corner.vdd, where, "_iref_low")[2]
    supply = greatest({f"A {state}": positive(need(static, f"supply_{state}", where), f"supply current, A {state}",
                                              where) for state in ("high", "low")})
    headroom = least({f"{state}, finger {index}": need(static, f"head{index}_{state}", where)
                      for index in range(len(cells[0].gated("VBN"))) for state in STATES})

    where = f"{corner.name} delay bench"
    delays = {edge: positive(need(delay, f"delay_{edge}", where), f"{edge} delay", where) for edge in ("rise", "fall")}
    edges = {edge: greatest({output.upper(): positive(need(delay, f"{output}_{edge}", where),
                                                      f"{output} {edge} time", where) for output in ("y", "y_n")})
             for edge in ("rise", "fall")}

    rates = {rate: cycle_swing(runs[f"rate{rate}"], f"{corner.name} rate bench at {rate} GHz") for rate in RATES_GHZ}

    nominal = nominal_tail(cells)
    resistance = positive(need(runs["check"], "load_drop", f"{corner.name} check bench"), "load drop",
                          f"{corner.name} check bench") / nominal
    y_swing = static["y_high"] - static["y_low"]
    return {"high": high, "low": low, "swing": swing, "swing_iref_low": swing_low, "supply": supply,
            "nominal": nominal, "mirror": supply[1] / nominal - 1, "headroom": headroom, "delays": delays,
            "edges": edges, "rates": rates, "resistance": resistance, "y_swing": y_swing,
            "hand": hand_check(y_swing, static["supply_high"], resistance)}


# TABLE
def rows(results):
    """(label, text per corner) of every table row."""
    def row(label, text):
        return label, [text(results[corner.name]) for corner in CORNERS]

    def ps(value):
        return f"{1e12 * value:.1f}"

    def mv(pick):
        return f"{1000 * pick[1]:.1f} ({pick[0]})"

    def edge(pick):
        return f"{ps(pick[1])} ({pick[0]})"

    nominal = results[CORNERS[0].name]["nominal"]
    found = [
        ("Models, supply, temperature", [f"{corner.mos}, {corner.res}, {corner.vdd:g} V, {corner.temp:g} C"
                                         for corner in CORNERS]),
        row("High level below VDD, greater of Y and Y_N (mV)", lambda f: mv(f["high"])),
        row("Low level below VDD, lesser of Y and Y_N (mV)", lambda f: mv(f["low"])),
        row("Least single-ended swing, static (mV)", lambda f: mv(f["swing"])),
        row("Supply current, greater state (uA)", lambda f: f"{1e6 * f['supply'][1]:.1f} ({f['supply'][0]})"),
        row(f"Supply current against IREF x width ratio ({1e6 * nominal:.0f} uA)",
            lambda f: f"{100 * f['mirror']:+.1f} %"),
        row("Tail Vds - Vdsat, least finger over both states and the input crossing (mV)",
            lambda f: f"{1000 * f['headroom'][1]:+.0f} ({f['headroom'][0].split(',')[0]})"),
        row("Delay, A rising to Y rising, crossings (ps)", lambda f: ps(f["delays"]["rise"])),
        row("Delay, A falling to Y falling, crossings (ps)", lambda f: ps(f["delays"]["fall"])),
        row("Output rise, 20 to 80 %, slower output (ps)", lambda f: edge(f["edges"]["rise"])),
        row("Output fall, 80 to 20 %, slower output (ps)", lambda f: edge(f["edges"]["fall"])),
    ]
    found += [row(f"Swing into one ubx_lat_st at {rate} GHz, least output and cycle (mV)",
                  lambda f, r=rate: f"{1000 * f['rates'][r][1]:.1f} ({f['rates'][r][0]})") for rate in RATES_GHZ]
    found += [
        row(f"Least single-ended swing, static, IREF {1e6 * IREF_LOW:g} uA (15 % low) (mV)",
            lambda f: mv(f["swing_iref_low"])),
        row("Load R of the rppd model at the nominal tail current (ohm)", lambda f: f"{f['resistance']:.0f}"),
        row("Static swing of Y over supply current x load R", lambda f: f"{f['hand']:.3f}"),
    ]
    return found


def table(results, cells, command, revision, changed):
    sources = ", ".join(f"`{shown(cell.path)}`" for cell in cells[:-1]) + f" and `{shown(cells[-1].path)}`"
    lines = [
        f"Generated by `python -m ubrix.char.ckdrv_table` from {sources}. Edit the benches, not this file.",
        "",
        "| Figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in rows(results)]
    where = f"commit `{revision}`" + (" with local changes to cells, benches or ubrix" if changed else "")
    lines += [
        "",
        f"VBN comes from ubx_bias at IREF = {1e6 * IREF:g} uA. The driver has its own supply, whose current is the "
        "one in the table. Its load is the clock pair of one ubx_lat_st, with D held high, and 2.4 fF of wiring on "
        "each input and output pin. Static levels are operating points with A and A_N at vdd and vdd - 0.4 V, and "
        "the tail's headroom is also taken with both inputs at vdd - 0.2 V. In the delay bench a ubx_buf shaper "
        "and a ubx_buf driver give A its CML edges, and delays run from the crossing of A and A_N to that of Y and "
        f"Y_N. The rate bench drives the same two ubx_buf from a clock with 10 % edges and takes each output's "
        f"peak-to-peak swing in the {MEASURED_CYCLES} cycles after {SETTLE_CYCLES} to settle, with VBN held for "
        f"the first {HOLD_CYCLES}.",
        "",
        "The static swing is checked by a second simulation at each corner. A lone rppd of the load's size, its "
        "body on its upper end, carries the nominal tail current, and its drop over that current is the load R. "
        f"The static swing of Y over the supply current with A high times that R must lie within "
        f"{HAND_TOLERANCE:.0%} of 1 either way.",
        "",
        f"This table was made by `{command}` at {where}.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        raise UsageError(USAGE)
    started = time.monotonic()
    cells = read_netlists(*argv[:4])
    output = Path(argv[4])
    revision, changed = commit()

    raw = simulate(cells)
    results = {corner.name: figures(corner, raw[corner.name], cells) for corner in CORNERS}

    command = "python -m ubrix.char.ckdrv_table " + " ".join(shown(argument) for argument in argv)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(results, cells, command, revision, changed))
    for label, texts in rows(results):
        print(f"{label}: " + " | ".join(texts))
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    from ubrix.cli import guarded

    sys.exit(guarded("ubrix.char.ckdrv_table", main))
