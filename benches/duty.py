import os
import sys
from pathlib import Path

from ubrix.char import runner
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

USAGE = "usage: python3 -m benches.duty, as the post of the cml2cmos bench, with SIGNOFF_DIR set"
WAVEFORMS = "duty_y.txt"
SOURCES = ("lat", "div")
RATES = ("low", "high")
DECK_FIGURES = ("supply_v", "rate_low_ghz", "rate_high_ghz", "x_high_v", "x_low_v", "trip_v",
                "edge_rise", "edge_fall", "edge_next")

SOURCE_START = 100e-12  # s, the deck's sources start here
SETTLE_CYCLES = 6
MEASURED_CYCLES = 4
PERIOD_TOLERANCE = 0.01  # each measured cycle within 1 % of the source's period
CHECK_TOLERANCE = 0.1  # % of duty, against ngspice's own crossings of one cycle
CHECK_MATCH = 1e-12  # s, ngspice's rising edge against ours


class DutyError(UbrixError):
    pass


# WAVEFORMS
def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name; time first."""
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise DutyError(f"{path}: the first line does not name the columns, starting with time")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise DutyError(f"{path}: a column is named twice")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names):
            raise DutyError(f"{path}:{number}: cannot read '{line.strip()}' ({len(names)} numbers expected)")
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise DutyError(f"{path}:{number}: time {values[0]:g} s does not follow {columns['time'][-1]:g} s")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise DutyError(f"{path}: fewer than two time points")
    return columns


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) of every crossing of `level`, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] > level, values[index] > level
        if before != after:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = times[index - 1], times[index]
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if after else -1))
    return found


# DUTY
def cycles(edges, period, where, settle=SETTLE_CYCLES, count=MEASURED_CYCLES):
    """(start, duty in %) of each measured cycle, rising edge to rising edge, after `settle` cycles."""
    rises = [time for time, sense in edges if sense > 0]
    if len(rises) < settle + count + 1:
        raise DutyError(f"{where}: too few cycles, {len(rises)} rising edges where {settle} settling and {count} "
                        f"measured cycles need {settle + count + 1}")
    found = []
    for start, end in zip(rises[settle:settle + count], rises[settle + 1:settle + count + 1]):
        falls = [time for time, sense in edges if sense < 0 and start < time < end]
        if len(falls) != 1:
            raise DutyError(f"{where}: {len(falls)} falling edges in the cycle from {start * 1e9:.4f} ns")
        if abs((end - start) / period - 1) > PERIOD_TOLERANCE:
            raise DutyError(f"{where}: the cycle from {start * 1e9:.4f} ns lasts {(end - start) * 1e12:.1f} ps, "
                            f"not the source's {period * 1e12:.1f} ps")
        found.append((start, 100 * (falls[0] - start) / (end - start)))
    return found


def high_fraction(times, values, level, start, end):
    """Share of the time from `start` to `end` that a waveform spends above `level`, in %, interpolated linearly."""
    if times[-1] < end:
        raise DutyError(f"the run ends at {times[-1] * 1e9:.4f} ns, before the measured cycles end at "
                        f"{end * 1e9:.4f} ns")
    high = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], end)
        if t1 <= t0:
            continue
        v0, v1 = (_at(times, values, index, t) for t in (t0, t1))
        if v0 > level and v1 > level:
            high += t1 - t0
        elif v0 > level or v1 > level:
            cross = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            high += (cross - t0) if v0 > level else (t1 - cross)
    return 100 * high / (end - start)


def _at(times, values, index, time):
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def farthest(duties):
    """(name, value) of the duty farthest from 50 %."""
    if not duties:
        raise DutyError("no duty to pick the farthest from 50 % from")
    name = max(duties, key=lambda key: abs(duties[key] - 50))
    return name, duties[name]


def trip_margins(trip, x_high, x_low):
    """X above the trip point with A high, and below it with A low, in mV."""
    return {"high": 1000 * (x_high - trip), "low": 1000 * (trip - x_low)}


def least(margins):
    if not margins:
        raise DutyError("no margin to pick the least from")
    name = min(margins, key=margins.get)
    return name, margins[name]


def ngspice_duty(values):
    """Duty of one cycle from ngspice's own crossings, in %."""
    rise, fall, following = values["edge_rise"], values["edge_fall"], values["edge_next"]
    if not rise < fall < following:
        raise DutyError(f"ngspice's crossings {rise:g} s, {fall:g} s and {following:g} s are not rise, fall and "
                        "the next rise in order")
    return 100 * (fall - rise) / (following - rise)


def figures(values, columns, where):
    """Duty of each source and rate, the one farthest from 50 %, and the trip-point margins."""
    rates = {rate: values[f"rate_{rate}_ghz"] for rate in RATES}
    level = values["supply_v"] / 2
    duties, starts, follows = {}, {}, {}
    for source in SOURCES:
        for rate in RATES:
            name = f"v(y_{source}_{rate})"
            if name not in columns:
                raise DutyError(f"{where}: no column {name}")
            period = 1e-9 / rates[rate]
            label = f"{where}, {source} source at {rates[rate]:g} GHz"
            # A run too short for the measured cycles fails. An output that misses cycles in a run long enough
            # is a converter that does not follow its input: its duty is then its share of time high.
            start = SOURCE_START + SETTLE_CYCLES * period
            end = start + MEASURED_CYCLES * period
            try:
                share = high_fraction(columns["time"], columns[name], level, start, end)
            except DutyError as error:
                raise DutyError(f"{label}: {error}") from None
            try:
                found = cycles(crossings(columns["time"], columns[name], level), period, label)
            except DutyError:
                duties[(source, rate)] = share
                follows[(source, rate)] = 0
                starts[(source, rate)] = {}
                continue
            duties[(source, rate)] = farthest({start: duty for start, duty in found})[1]
            follows[(source, rate)] = 1
            starts[(source, rate)] = dict(found)

    # the crossing finder against ngspice on the one cycle that the deck measures
    check = ngspice_duty(values)
    match = [start for start in starts[("lat", "low")] if abs(start - values["edge_rise"]) <= CHECK_MATCH]
    if not match:
        raise DutyError(f"{where}: ngspice's rising edge at {values['edge_rise'] * 1e9:.4f} ns starts no measured cycle")
    ours = starts[("lat", "low")][match[0]]
    if abs(ours - check) > CHECK_TOLERANCE:
        raise DutyError(f"{where}: duty {ours:.3f} % of the cycle from {values['edge_rise'] * 1e9:.4f} ns against "
                        f"{check:.3f} % from ngspice's crossings")

    margins = trip_margins(values["trip_v"], values["x_high_v"], values["x_low_v"])
    return {"duties": duties, "rates": rates, "worst": farthest(duties), "margins": margins,
            "least_margin": least(margins), "check": (ours, check), "follows": follows,
            "least_follows": least(follows)}


def report(found):
    lines = [f"duty_{source}_{rate}_pct = {value:.3f}" for (source, rate), value in found["duties"].items()]
    (source, rate), value = found["worst"]
    lines += [f"duty_pct = {value:.3f}",
              f"duty farthest from 50 % from the {source} source at {found['rates'][rate]:g} GHz",
              f"duty_check_pct = {found['check'][0]:.3f}", f"duty_check_ngspice_pct = {found['check'][1]:.3f}"]
    lines += [f"follows_{source}_{rate} = {value}" for (source, rate), value in found["follows"].items()]
    (source, rate), value = found["least_follows"]
    lines += [f"follows = {value}"]
    if not value:
        lines += [f"Y misses cycles of the {source} source at {found['rates'][rate]:g} GHz"]
    lines += [f"trip_margin_{state}_mv = {value:.1f}" for state, value in found["margins"].items()]
    state, value = found["least_margin"]
    lines += [f"trip_margin_mv = {value:.1f}", f"least trip-point margin with A {state}"]
    return lines


# COMMAND
def main(argv):
    if argv:
        raise UsageError(USAGE)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError(f"SIGNOFF_DIR not set; {USAGE}")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise DutyError(f"{log}: no ngspice output")
    values = runner.parse(log.read_text(), want=DECK_FIGURES, source=str(log))
    columns = read_waveforms(Path(folder) / WAVEFORMS)
    print("\n".join(report(figures(values, columns, str(Path(folder) / WAVEFORMS)))))
    return 0


if __name__ == "__main__":
    sys.exit(guarded("benches.duty", main))
