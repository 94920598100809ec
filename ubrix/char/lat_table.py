import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ubrix.char import buf_table, runner
from ubrix.char.buf_table import CORNERS, IREF, RATES_GHZ, Deck, greatest, least, shown
from ubrix.errors import UsageError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "lat"
DRIVER = ROOT / "build" / "extracted" / "ubx_ckdrv.spice"  # the clock driver of ubx_lat_st, as signoff extracts it
RUNS = runner.RUNS / "lat_table"
USAGE = ("usage: python -m ubrix.char.lat_table LAT.spice BUF.spice BIAS.spice TABLE.md [LAT_ST.spice] "
         "(LAT_ST.spice, the ubx_lat_st to compare with, goes with ubx_lat_lv only)")

LAT_PORTS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
DRIVER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS")

# name, CK high, D high, Q high; in the order that states.sp drives them
STATES = (
    ("transparent, D high", True, True, True),
    ("hold, D equal, Q high", False, True, True),
    ("hold, D opposite, Q high", False, False, True),
    ("transparent, D low", True, False, False),
    ("hold, D equal, Q low", False, False, False),
    ("hold, D opposite, Q low", False, True, False),
)
PHASE = 2e-9  # s, each state
EDGE = 30e-12  # s, input edges of the state bench
INPUT_LEAST = 0.3  # V, least |CK - CK_N| and |D - D_N| that a state may have

# delay bench: the state before each measured edge, and D before each CK edge
HELD = (
    ("held_low", "Q low, hold, D opposite", False),
    ("held_high", "Q high, hold, D opposite", True),
    ("open_high", "Q high, transparent", True),
    ("open_low", "Q low, transparent", False),
)
OPPOSITE = (("d_held_low", "Q low", True), ("d_held_high", "Q high", False))
ARCS = ("ckq_rise", "ckq_fall", "dq_rise", "dq_fall")

FLOOR_MV = buf_table.FLOOR_MV
SETTLE_PERIODS = 16
MEASURED_CYCLES = 5  # output cycles, two clock periods each
HOLD_PERIODS = 4  # VBN held by the divider bench's capacitor
POINTS_PER_PERIOD = 100
OUTPUTS = ("q1", "q1_n", "q2", "q2_n")
PAIRS = ("q1", "q2")
WORKERS = 4
TIMEOUT = 600  # s, a hung ngspice fails the run


class LatTableError(buf_table.BufTableError):
    pass


@dataclass(frozen=True)
class Latch:
    name: str
    clock: str  # template of the clock path, in BENCHES
    driver: bool  # the clock path holds ubx_ckdrv, from DRIVER
    clock_source: str  # what the clock path's supply feeds, for the table
    beside: str = None  # latch whose delays and energy the table sets beside this one's
    rates: tuple = None  # GHz, divider grid in place of RATES_GHZ


# The extracted ubx_lat_lv keeps 300 mV in the divider only below 2 GHz and divides at no rate from 4 to 20 GHz,
# so its grid starts at 1 GHz and ends at 6 GHz, which also keeps its run within three minutes.
LATCHES = {
    "ubx_lat_st": Latch("ubx_lat_st", "clock.sp", True, "Clock driver"),
    "ubx_lat_lv": Latch("ubx_lat_lv", "clock_lv.sp", False, "Clock buffer, four ubx_buf", "ubx_lat_st",
                        (1, 1.5, 2, 3, 4, 6)),
}


def latch(netlists):
    return LATCHES[netlists[0].name.lower()]


def rates(netlists):
    """Divider rates of the latch under test, in GHz, ascending."""
    return tuple(sorted(latch(netlists).rates or RATES_GHZ))


# NETLISTS
def cell_name(path):
    """Name of the first subcircuit in a netlist, if it is one of LATCHES."""
    path = Path(path)
    for line in buf_table.logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower() if len(words) > 1 else ""
            if name not in LATCHES:
                raise LatTableError(f"{path}: .subckt {name} where {' or '.join(LATCHES)} was expected")
            return name
    raise LatTableError(f"{path}: no .subckt of {' or '.join(LATCHES)}")


def read_netlists(lat_path, buf_path, bias_path, name=None):
    name = name or cell_name(lat_path)
    lat = buf_table.read_cell(lat_path, name, LAT_PORTS)
    buf, bias = buf_table.read_netlists(buf_path, bias_path)
    for net in ("D", "D_N", "CK", "CK_N", "VBN"):
        if not lat.gated(net):
            raise LatTableError(f"{lat.path}: no MOS of {name} has its gate on {net}")
    buf_table.mirror_ratio(lat, bias)
    if LATCHES[name].driver:
        buf_table.mirror_ratio(read_driver(), bias)
    return lat, buf, bias


def read_driver():
    """The extracted ubx_ckdrv of DRIVER, which `make` writes with `signoff extract`."""
    if not DRIVER.is_file():
        raise LatTableError(f"no clock driver at {DRIVER} (make build/extracted/ubx_ckdrv.spice)")
    cell = buf_table.read_cell(DRIVER, "ubx_ckdrv", DRIVER_PORTS)
    for net in ("A", "A_N", "VBN"):
        if not cell.gated(net):
            raise LatTableError(f"{DRIVER}: no MOS of ubx_ckdrv has its gate on {net}")
    return cell


# FIGURES
def need(values, name, where):
    if name not in values:
        raise LatTableError(f"{where}: no {name} in the results")
    return values[name]


def sign(value):
    return value > 0


def check_states(values, where):
    """(Q, Q_N, CK, CK_N) of every state, after checking that each state had the CK, D and Q that it names."""
    levels = {}
    for index, (name, clock, data, stored) in enumerate(STATES):
        q, q_n, ck, ck_n = (need(values, f"{node}{index}", where) for node in ("q", "q_n", "ck", "ck_n"))
        d = need(values, f"d{index}", where)
        for pin, wanted, difference in (("CK", clock, ck - ck_n), ("D", data, d)):
            if sign(difference) != wanted or abs(difference) < INPUT_LEAST:
                raise LatTableError(f"{where}: state '{name}' needs {pin} {'high' if wanted else 'low'} by "
                                    f"{1000 * INPUT_LEAST:.0f} mV, but {pin} - {pin}_N is {difference:+.3f} V")
        if sign(q - q_n) != stored:
            raise LatTableError(f"{where}: state '{name}' has Q {q:.3f} V and Q_N {q_n:.3f} V, "
                                f"not Q {'high' if stored else 'low'}")
        levels[name] = (q, q_n, ck, ck_n)
    return levels


def swings(levels):
    """Single-ended swings in volts from the levels of every state.

    For each output its lowest high level less its highest low level over all states, and in each state the
    high output less the low output.
    """
    found = {}
    for index, output in enumerate(("Q", "Q_N")):
        high = {name: levels[name][index] for name, _, _, stored in STATES if stored == (index == 0)}
        low = {name: levels[name][index] for name, _, _, stored in STATES if stored != (index == 0)}
        high_at, lowest_high = least(high)
        low_at, highest_low = greatest(low)
        found[f"{output}, 1 in {high_at}, 0 in {low_at}"] = lowest_high - highest_low
    for name, _, _, stored in STATES:
        q, q_n = levels[name][:2]
        found[name] = q - q_n if stored else q_n - q
    return found


def clock_levels(levels):
    """Least high and greatest low of CK and CK_N over every state, in volts."""
    high = {f"{name}, {pin}": levels[name][2 + index] for name, clock, _, _ in STATES
            for index, pin in enumerate(("CK", "CK_N")) if clock == (index == 0)}
    low = {f"{name}, {pin}": levels[name][2 + index] for name, clock, _, _ in STATES
           for index, pin in enumerate(("CK", "CK_N")) if clock != (index == 0)}
    return least(high)[1], greatest(low)[1]


def arcs(values, where):
    """CK-to-Q and D-to-Q in seconds, and the least swing that the delay bench held, in volts.

    Q must hold its value while D is opposite in hold and follow D while transparent, before each measured edge.
    """
    held = {}
    for name, state, high in HELD:
        difference = need(values, name, where)
        if sign(difference) != high:
            raise LatTableError(f"{where}: Q - Q_N is {difference:+.3f} V in state '{state}' before its edge")
        held[state] = abs(difference)
    for name, stored, high in OPPOSITE:
        difference = need(values, name, where)
        if sign(difference) != high or abs(difference) < INPUT_LEAST:
            raise LatTableError(f"{where}: D - D_N is {difference:+.3f} V before the CK edge, not "
                                f"{1000 * INPUT_LEAST:.0f} mV opposite the stored {stored}")
    found = {}
    for name in ARCS:
        found[name] = need(values, name, where)
        if found[name] <= 0:
            raise LatTableError(f"{where}: {name} {found[name]:g} s is not positive")
    found["ckq"] = (found["ckq_rise"] + found["ckq_fall"]) / 2
    found["dq"] = (found["dq_rise"] + found["dq_fall"]) / 2
    found["swing_at"], found["swing"] = least(held)
    return found


def cycle_swing(values, where, cycles=MEASURED_CYCLES):
    """Least swing of any divider output over every measured output cycle, in mV."""
    per_cycle = {}
    for output in OUTPUTS:
        for cycle in range(cycles):
            high, low = need(values, f"{output}_high{cycle}", where), need(values, f"{output}_low{cycle}", where)
            if high < low:
                raise LatTableError(f"{where}: {output} has its high level {high:g} V below its low level {low:g} V")
            per_cycle[f"{output} cycle {cycle}"] = 1000 * (high - low)
    return least(per_cycle)[1]


def divides(values, period, start, cycles=MEASURED_CYCLES):
    """True if both output pairs cross once each clock period through the measured cycles."""
    for pair in PAIRS:
        times = [values.get(f"{pair}_cross{index}") for index in range(1, 2 * cycles + 1)]
        if None in times or times[0] > start + 1.5 * period:
            return False
        if any(not 0.5 * period <= later - earlier <= 1.5 * period for earlier, later in zip(times, times[1:])):
            return False
    return True


def highest_rate(divider, floor=FLOOR_MV):
    """Highest grid rate at and below which every grid rate divides and keeps `floor`, or None."""
    passed = None
    for rate in sorted(divider):
        swing, divided = divider[rate]
        if not divided or swing < floor:
            break
        passed = rate
    return passed


def crossing_rate(divider, floor=FLOOR_MV):
    """Rate at which the swing falls through `floor`, interpolated between the last pass and the first failure.

    None if no rate passes, every rate passes, or the first failure does not divide at all.
    """
    rates = sorted(divider)
    passed = highest_rate(divider, floor)
    if passed is None or passed == rates[-1]:
        return None
    failed = rates[rates.index(passed) + 1]
    (above, _), (below, divided) = divider[passed], divider[failed]
    if not divided:
        return None
    return passed + (above - floor) / (above - below) * (failed - passed)


# DECKS
def fill(name, **fields):
    path = BENCHES / name
    try:
        return Deck(path.read_text()).substitute(**fields)
    except FileNotFoundError:
        raise LatTableError(f"no bench template at {path}") from None
    except KeyError as error:
        raise LatTableError(f"{path}: no value for %{error.args[0]}") from None
    except ValueError as error:
        raise LatTableError(f"{path}: {error}") from None


def header(bench, corner, netlists):
    """Corner, netlists, supplies, bias and the clock path, which every bench shares."""
    lat, buf, bias = netlists
    cell = latch(netlists)
    driver = f".include {read_driver().path.resolve()}" if cell.driver else ""
    return fill("header.sp", cell=cell.name, bench=bench, corner=corner.name, mos=corner.mos, res=corner.res,
                temp=corner.temp, vdd=corner.vdd, lat=lat.path.resolve(), buf=buf.path.resolve(),
                bias=bias.path.resolve(), driver=driver, clock=fill(cell.clock))


def deck(bench, corner, netlists, body, **fields):
    return header(bench, corner, netlists) + fill(body, cell=latch(netlists).name, **fields)


def states_deck(corner, netlists):
    times = {}
    changes = (1, 2, 3, 4, 5)  # CK falls, D falls, CK rises, CK falls, D rises
    for index in changes:
        times[f"t{index}"] = f"{index * PHASE:.6g}"
        times[f"t{index}e"] = f"{index * PHASE + EDGE:.6g}"
    measures = []
    for index in range(len(STATES)):
        at = f"at={(index + 1) * PHASE - 0.05e-9:.6g}"
        measures += [f".meas tran {node}{index} find v({node}) {at}" for node in ("q", "q_n", "ck", "ck_n")]
        measures += [f".meas tran d{index} find par('v(d) - v(d_n)') {at}",
                     f".meas tran supply{index} find par('-i(vdut)') {at}",
                     f".meas tran driver{index} find par('-i(vclk)') {at}"]
    return deck("states", corner, netlists, "states.sp", phase=f"{PHASE:.6g}", step=f"{PHASE / 400:.6g}",
                stop=f"{len(STATES) * PHASE:.6g}", measures="\n".join(measures), **times)


def delay_deck(corner, netlists):
    return deck("CK-to-Q and D-to-Q", corner, netlists, "delay.sp")


def divider_window(rate_ghz):
    period = 1e-9 / rate_ghz
    return period, SETTLE_PERIODS * period


def divider_deck(corner, netlists, rate_ghz):
    period, start = divider_window(rate_ghz)
    lines = []
    for cycle in range(MEASURED_CYCLES):
        window = f"from={start + 2 * cycle * period:.6g} to={start + 2 * (cycle + 1) * period:.6g}"
        for output in OUTPUTS:
            lines.append(f".meas tran {output}_high{cycle} max v({output}) {window}")
            lines.append(f".meas tran {output}_low{cycle} min v({output}) {window}")
    for pair in PAIRS:
        lines += [f".meas tran {pair}_cross{index} when v({pair})=v({pair}_n) cross={index} td={start:.6g}"
                  for index in range(1, 2 * MEASURED_CYCLES + 1)]
    return deck(f"divide-by-two at {rate_ghz} GHz", corner, netlists, "divider.sp",
                frequency=f"{rate_ghz}g", load="xnext q2 q2_n vbn vdd ckload",
                release=f"{HOLD_PERIODS * period:.6g}", opened=f"{(HOLD_PERIODS + 0.01) * period:.6g}",
                step=f"{period / POINTS_PER_PERIOD:.6g}",
                stop=f"{start + 2 * MEASURED_CYCLES * period:.6g}", cycles="\n".join(lines))


# RUNS
STATES_WANT = tuple(f"{name}{index}" for index in range(len(STATES))
                    for name in ("q", "q_n", "ck", "ck_n", "d", "supply", "driver"))
DELAY_WANT = ARCS + tuple(name for name, _, _ in HELD + OPPOSITE)
DIVIDER_WANT = tuple(f"{output}_{level}{cycle}" for output in OUTPUTS for level in ("high", "low")
                     for cycle in range(MEASURED_CYCLES))
CROSSINGS = tuple(f"{pair}_cross{index}" for pair in PAIRS for index in range(1, 2 * MEASURED_CYCLES + 1))


def jobs(corner, netlists):
    """(key, deck, wanted names, names that may fail) of every run at one corner."""
    found = [("states", states_deck(corner, netlists), STATES_WANT, ()),
             ("delay", delay_deck(corner, netlists), DELAY_WANT, ())]
    found += [(f"div{rate}", divider_deck(corner, netlists, rate), DIVIDER_WANT, CROSSINGS)
              for rate in rates(netlists)]
    return found


def check_failed(output, values, names, source):
    """Every one of `names` without a value must be a measure that ngspice reports as failed, not an unread one."""
    failed = set()
    for line in output.splitlines():
        for pattern in runner.FAILED:
            match = pattern.match(line)
            if match:
                failed.add(match.group(1).lower())
    unread = [name for name in names if name not in values and name not in failed]
    if unread:
        raise LatTableError(f"{source}: {', '.join(unread)} neither measured nor reported as failed")


def run(text, want, may_fail, folder):
    values = runner.run(text, want=want, may_fail=may_fail, folder=folder, timeout=TIMEOUT)
    check_failed((folder / "deck.out").read_text(), values, may_fail, folder / "deck.sp")
    return values


def beside_jobs(corner, netlists):
    """The state and delay runs of the latch set beside the one under test, keys prefixed with its name."""
    return [(f"{latch(netlists).name}_{key}", text, want, may_fail)
            for key, text, want, may_fail in jobs(corner, netlists)[:2]]


def simulate(netlists, corners=None, runs=None, beside=None):
    """Raw results, corner name to run key to values; every run in its own folder."""
    runs = Path(runs or RUNS) / latch(netlists).name
    return runner.run_all([(corner.name, key, run, (text, want, may_fail, runs / corner.name / key))
                           for corner in corners or CORNERS
                           for key, text, want, may_fail in jobs(corner, netlists)
                           + (beside_jobs(corner, beside) if beside else [])], WORKERS)


def latch_figures(corner, states, delay, netlists, label=""):
    """Swing, currents, delays and energy of one corner from the state and delay runs."""
    lat, _, bias = netlists
    where = f"{corner.name} {label}state bench"
    levels = check_states(states, where)
    swing_at, swing = least(swings(levels))
    supply_at, supply = greatest({name: need(states, f"supply{index}", where)
                                  for index, (name, _, _, _) in enumerate(STATES)})
    driver = greatest({name: need(states, f"driver{index}", where)
                       for index, (name, _, _, _) in enumerate(STATES)})[1]
    clock_high, clock_low = clock_levels(levels)
    nominal = IREF * buf_table.mirror_ratio(lat, bias)
    delays = arcs(delay, f"{corner.name} {label}delay bench")
    return {
        "swing": swing, "swing_at": swing_at, "supply": supply, "supply_at": supply_at, "nominal_tail": nominal,
        "mirror": supply / nominal - 1, "driver": driver, "clock_high": clock_high, "clock_low": clock_low,
        "delays": delays, "energy": corner.vdd * supply * delays["ckq"],
        "clocked_energy": corner.vdd * (supply + driver) * delays["ckq"], "vdd": corner.vdd,
    }


def beside_figures(corner, raw, netlists):
    """Figures of the latch set beside the one under test, from its prefixed runs."""
    name = latch(netlists).name
    states, delay = (need(raw, f"{name}_{key}", corner.name) for key in ("states", "delay"))
    return latch_figures(corner, states, delay, netlists, f"{name} ")


def figures(corner, raw, netlists):
    """Table figures of one corner from its raw results."""
    keys = ["states", "delay"] + [f"div{rate}" for rate in rates(netlists)]
    runs = {key: need(raw, key, corner.name) for key in keys}
    found = latch_figures(corner, runs["states"], runs["delay"], netlists)

    divider = {}
    for rate in rates(netlists):
        period, start = divider_window(rate)
        where = f"{corner.name} divider at {rate} GHz"
        divider[rate] = (cycle_swing(runs[f"div{rate}"], where), divides(runs[f"div{rate}"], period, start))
    found.update(divider=divider, rate=highest_rate(divider), rate_crossing=crossing_rate(divider))
    return found


# TABLE
def rate_text(rate, divider):
    if rate is None:
        return f"below {min(divider)} GHz"
    return f"{rate} GHz"


def crossing_text(value, divider):
    if value is not None:
        return f"{value:.2f} GHz"
    passed = highest_rate(divider)
    if passed is None:
        return f"below {min(divider)} GHz"
    if passed == max(divider):
        return f"above {max(divider)} GHz"
    failed = min(rate for rate in divider if rate > passed)
    return f"between {passed} and {failed} GHz (no division at {failed} GHz)"


def divider_text(swing, divided):
    return f"{swing:.1f}" if divided else f"{swing:.1f}, no division"


def ps(value):
    return f"{1e12 * value:.1f}"


def rows(results, cell=LATCHES["ubx_lat_st"]):
    """(label, text per corner) of every table row."""
    def row(label, text):
        return label, [text(results[corner.name]) for corner in CORNERS]

    nominal = results[CORNERS[0].name]["nominal_tail"]
    found = [
        ("Models, supply, temperature", [f"{corner.mos}, {corner.res}, {corner.vdd:g} V, {corner.temp:g} C"
                                         for corner in CORNERS]),
        row("Least single-ended swing, Q and Q_N, every state (mV)",
            lambda f: f"{1000 * f['swing']:.1f} ({f['swing_at']})"),
        row("Supply current, greatest state (uA)", lambda f: f"{1e6 * f['supply']:.1f} ({f['supply_at']})"),
        row(f"Supply current against IREF x width ratio ({1e6 * nominal:.0f} uA)",
            lambda f: f"{100 * f['mirror']:+.1f} %"),
        row(f"{cell.clock_source} supply current, greatest state (uA)", lambda f: f"{1e6 * f['driver']:.1f}"),
        row("Clock at the pins, greatest low to least high (V)",
            lambda f: f"vdd - {f['vdd'] - f['clock_low']:.3f} to vdd - {f['vdd'] - f['clock_high']:.3f}"),
        row("CK to Q, Q rising (ps)", lambda f: ps(f["delays"]["ckq_rise"])),
        row("CK to Q, Q falling (ps)", lambda f: ps(f["delays"]["ckq_fall"])),
        row("D to Q, Q rising (ps)", lambda f: ps(f["delays"]["dq_rise"])),
        row("D to Q, Q falling (ps)", lambda f: ps(f["delays"]["dq_fall"])),
        row("Least swing in the delay bench (mV)",
            lambda f: f"{1000 * f['delays']['swing']:.1f} ({f['delays']['swing_at']})"),
        row("Highest divide-by-two rate keeping 300 mV", lambda f: rate_text(f["rate"], f["divider"])),
        row("Divider swing crosses 300 mV at (interpolated)",
            lambda f: crossing_text(f["rate_crossing"], f["divider"])),
    ]
    found += [row(f"Divider swing at {rate} GHz, least output and cycle (mV)",
                  lambda f, r=rate: divider_text(*f["divider"][r]))
              for rate in sorted(results[CORNERS[0].name]["divider"])]
    found += [
        row("Energy, VDD x latch supply current (greatest state) x CK-to-Q tPD (fJ)",
            lambda f: f"{1e15 * f['energy']:.1f}"),
        row("CK-to-Q tPD, mean of Q rising and falling (ps)", lambda f: ps(f["delays"]["ckq"])),
        row("D-to-Q tPD, mean of Q rising and falling (ps)", lambda f: ps(f["delays"]["dq"])),
    ]
    return found


def beside_rows(results, beside):
    """(label, texts) of the comparison: the latch set beside and the one under test, at each corner."""
    def row(label, text):
        return label, [text(figures) for corner in CORNERS
                       for figures in (beside[corner.name], results[corner.name])]

    return [
        row("Least swing in the delay bench (mV)", lambda f: f"{1000 * f['delays']['swing']:.1f}"),
        row("Least single-ended swing, every state (mV)", lambda f: f"{1000 * f['swing']:.1f}"),
        row("CK to Q, Q rising (ps)", lambda f: ps(f["delays"]["ckq_rise"])),
        row("CK to Q, Q falling (ps)", lambda f: ps(f["delays"]["ckq_fall"])),
        row("D to Q, Q rising (ps)", lambda f: ps(f["delays"]["dq_rise"])),
        row("D to Q, Q falling (ps)", lambda f: ps(f["delays"]["dq_fall"])),
        row("CK-to-Q tPD, mean of Q rising and falling (ps)", lambda f: ps(f["delays"]["ckq"])),
        row("D-to-Q tPD, mean of Q rising and falling (ps)", lambda f: ps(f["delays"]["dq"])),
        row("Latch supply current IB, greatest state (uA)", lambda f: f"{1e6 * f['supply']:.1f}"),
        row("Energy, VDD x IB x CK-to-Q tPD (fJ)", lambda f: f"{1e15 * f['energy']:.1f}"),
        row("Clock path supply current, greatest state (uA)", lambda f: f"{1e6 * f['driver']:.1f}"),
        row("Energy with the clock path, VDD x (IB + clock path) x CK-to-Q tPD (fJ)",
            lambda f: f"{1e15 * f['clocked_energy']:.1f}"),
    ]


def swing_difference(results, beside):
    """Greatest difference over the corners between the state benches' least swings, as a fraction of the
    beside latch's."""
    return max(abs(results[corner.name]["swing"] / beside[corner.name]["swing"] - 1) for corner in CORNERS)


def notes_st():
    return [
        "",
        "VBN comes from ubx_bias at IREF = 50 uA. The latches under test have their own supply, and its current "
        "is the one in the table and in the energy. The clock path follows the review of ubx_lat_st (Design review, "
        "section Review of ubx_lat_st). A data-level clock drives a ubx_buf, and the ubx_buf drives the level-shifting "
        f"CML driver ubx_ckdrv from `{shown(DRIVER)}`, whose two rppd loads hang from one shared rppd. Each pin of "
        "the driver has 2.4 fF of wiring, and the latches and the ubx_buf are the netlists named above.",
        "",
        f"The state bench holds each of the six states for {PHASE * 1e9:g} ns, with D at vdd - 0.4 V and vdd, "
        "and checks that each state had its clock, D and stored value. In the delay bench the data-level clock "
        "and D sources have 30 ps edges, D comes from a ubx_buf after a ubx_buf shaper, and Q is loaded by the D "
        "input of a second ubx_lat_st on the opposite clock. Delays run from the crossing of CK and CK_N, or of "
        "D and D_N, to the crossing of Q and Q_N.",
        "",
        "The divider is two latches, the second one's Q crossed to the first one's D. Its clock path takes a "
        "differential sine of 200 mV single-ended amplitude about vdd - 0.2 V, and its output pair is loaded by "
        "the clock input of a second divider of the same kind, which is one more ubx_ckdrv. The divider starts "
        "with both latches' Q high. A rate passes when both output pairs cross once in every clock period and "
        f"every output keeps {FLOOR_MV:.0f} mV in each of the {MEASURED_CYCLES} output cycles after "
        f"{SETTLE_PERIODS} clock periods of settling, so a divider left near its symmetric state fails.",
        "",
        "That review kept 300 mV in the schematic of this divider to 5.54 GHz (typ) and 4.29 GHz (slow), "
        "with 2.4 fF on each latch output. It also found that a ubx_buf-sized driver saves about 0.3 mA "
        "for 1.1 to 1.4 GHz of divider rate.",
    ]


def notes_lv():
    return [
        "",
        "VBN comes from ubx_bias at IREF = 50 uA. The latches under test have their own supply, and its current "
        "is the one in the table and in the energy. The clock stays at the data levels with no level shift, as the "
        "review of ubx_lat_lv asks (Design review, section Review of ubx_lat_lv, Y6 and Y8). Each clock pin of "
        "ubx_lat_lv carries about 55 fF, which one ubx_buf follows only to about 2 GHz, so the clock path is four "
        "ubx_buf in parallel on their own supply (`benches/lat/clock_lv.sp`). They stand in for one buffer with "
        "four times the devices and current of ubx_buf, and their current is the clock buffer row. Each clock pin "
        "has 2.4 fF of wiring, and the latches and the ubx_buf are the netlists named above.",
        "",
        f"The state bench holds each of the six states for {PHASE * 1e9:g} ns, with D at vdd - 0.4 V and vdd, "
        "and checks that each state had its clock, D and stored value. In the delay bench the data-level clock "
        "and D sources have 30 ps edges, D comes from a ubx_buf after a ubx_buf shaper, and Q is loaded by the D "
        "input of a second ubx_lat_lv on the opposite clock. Delays run from the crossing of CK and CK_N, or of "
        "D and D_N, to the crossing of Q and Q_N.",
        "",
        "The divider is two latches, the second one's Q crossed to the first one's D. Its clock path takes a "
        "differential sine of 200 mV single-ended amplitude about vdd - 0.2 V, and its output pair is loaded by "
        "the clock input of a second divider of the same kind through one ubx_buf, which drives that divider's four "
        "ubx_buf, because an output of ubx_lat_lv does not drive a clock path directly (Y1). The divider starts "
        "with both latches' Q high. A rate passes when both output pairs cross once in every clock period and "
        f"every output keeps {FLOOR_MV:.0f} mV in each of the {MEASURED_CYCLES} output cycles after "
        f"{SETTLE_PERIODS} clock periods of settling, so a divider left near its symmetric state fails. The grid "
        "runs from 1 to 6 GHz, lower than that of ubx_lat_st, because this latch divides far more slowly.",
    ]


def beside_section(results, beside, netlists):
    lat, beside_lat = netlists[0], beside["netlists"][0]
    figures = beside["figures"]
    names = (latch(beside["netlists"]).name, latch(netlists).name)
    lines = [
        "",
        f"## {names[1]} beside {names[0]}",
        "",
        f"Both latches ran the same state and delay benches with the same ubx_buf and ubx_bias netlists, "
        f"{names[0]} from `{shown(beside_lat.path)}` with its own clock path (a ubx_buf and ubx_ckdrv from "
        f"`{shown(DRIVER)}`) and {names[1]} from `{shown(lat.path)}` with the four ubx_buf. Both are sized for "
        f"about 400 mV of single-ended swing, and their least swings over the six states of the state bench differ by "
        f"{100 * swing_difference(results, figures):.1f} % at most, so the delays are compared at equal swing "
        "to that accuracy. The delay bench samples Q at fixed times before each edge, so a slower latch shows "
        "less swing there. IB is the latch's own supply current. The clock path's current is measured in the "
        f"state bench, where the clock path drives one latch. For {names[0]} it is the driver's current alone, "
        "because its ubx_buf only stands in for the data-level clock that feeds the driver.",
        "",
        "| Figure | " + " | ".join(f"{name}, {corner.name}" for corner in CORNERS for name in names) + " |",
        "|---|" + "---|" * 2 * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in beside_rows(results, figures)]
    return lines


def table(results, netlists, command, revision, changed, beside=None):
    lat, buf, bias = netlists
    cell = latch(netlists)
    against = f", beside `{shown(beside['netlists'][0].path)}`" if beside else ""
    sources = [lat.path, buf.path, bias.path] + ([DRIVER] if cell.driver else [])
    named = ", ".join(f"`{shown(path)}`" for path in sources[:-1]) + f" and `{shown(sources[-1])}`"
    lines = [
        f"Generated by `python -m ubrix.char.lat_table` from {named}{against}. Edit the benches, not this file.",
        "",
        "| Figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in rows(results, cell)]
    lines += notes_lv() if cell.name == "ubx_lat_lv" else notes_st()
    if beside:
        lines += beside_section(results, beside, netlists)
    where = f"commit `{revision}`" + (" with local changes to cells, benches or ubrix" if changed else "")
    lines += ["", f"This table was made by `{command}` at {where}.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (4, 5):
        raise UsageError(USAGE)
    started = time.monotonic()
    netlists = read_netlists(*argv[:3])
    cell = latch(netlists)
    if bool(cell.beside) != (len(argv) == 5):
        raise UsageError(f"{USAGE}; {cell.name} " + ("needs it" if cell.beside else "takes none"))
    beside = read_netlists(argv[4], *argv[1:3], name=cell.beside) if cell.beside else None
    output = Path(argv[3])
    revision, changed = buf_table.commit()

    raw = simulate(netlists, beside=beside)
    results = {corner.name: figures(corner, raw[corner.name], netlists) for corner in CORNERS}
    compared = None
    if beside:
        compared = {"netlists": beside,
                    "figures": {corner.name: beside_figures(corner, raw[corner.name], beside) for corner in CORNERS}}

    command = "python -m ubrix.char.lat_table " + " ".join(shown(argument) for argument in argv)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(results, netlists, command, revision, changed, compared))
    for label, texts in rows(results, cell):
        print(f"{label}: " + " | ".join(texts))
    if compared:
        for label, texts in beside_rows(results, compared["figures"]):
            print(f"{label} ({cell.beside}, {cell.name} per corner): " + " | ".join(texts))
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    from ubrix.cli import guarded

    sys.exit(guarded("ubrix.char.lat_table", main))
