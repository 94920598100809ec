import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ubrix.char import runner
from ubrix.errors import UbrixError, UsageError
from ubrix.netlist import NetlistError, parse_value

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "buf"
RUNS = runner.RUNS / "buf_table"
USAGE = "usage: python -m ubrix.char.buf_table BUF.spice BIAS.spice TABLE.md"

BUF_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS")
BIAS_PORTS = ("IREF", "VBN", "VDD", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
OUTPUTS = (("Y", "A"), ("Y_N", "A_N"))  # each output and the load input that it drives

IREF = 50e-6  # A
RATES_GHZ = (2, 4, 6, 8, 10, 12, 15, 20)
FLOOR_MV = 300.0
SETTLE_CYCLES = 5
MEASURED_CYCLES = 5
POINTS_PER_CYCLE = 200
FANOUTS = (1, 4)
WORKERS = 4
TIMEOUT = 600  # s, a hung ngspice fails the run
HAND_TOLERANCE = 0.35  # FO1 delay within 35 % of 0.69*R*C either way


class BufTableError(UbrixError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    vdd: float
    temp: float


CORNERS = (
    Corner("typ_1p20V_25C", "mos_tt", "res_typ", 1.2, 25),
    Corner("slow_1p08V_125C", "mos_ss", "res_wcs", 1.08, 125),
)


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um


@dataclass
class Cell:
    name: str
    path: Path
    ports: tuple
    mos: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (name, net, net, farads)
    resistors: list = field(default_factory=list)

    def gated(self, net):
        return [device for device in self.mos if device.gate.upper() == net]

    def wiring(self, net):
        """Extracted capacitance on `net`, to every other net, in farads."""
        return sum(value for _, first, second, value in self.capacitors if net in (first.upper(), second.upper()))


# NETLISTS
def logical_lines(path):
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise BufTableError(f"no netlist at {path}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise BufTableError(f"{path}: not a text netlist (byte {error.start} is not UTF-8)") from None
    if "\0" in text:
        raise BufTableError(f"{path}: not a text netlist (NUL byte)")

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BufTableError(f"{path}: continuation '{line}' with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path, name, ports):
    """The one subcircuit of a cell's netlist, which must have exactly `ports`."""
    path = Path(path)
    cell, closed = None, False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise BufTableError(f"{path}: holds .subckt {words[1] if len(words) > 1 else ''} besides {cell.name}")
            if len(words) < 2 or words[1].lower() != name:
                raise BufTableError(f"{path}: .subckt {' '.join(words[1:2])} where {name} was expected")
            cell = Cell(words[1], path, tuple(words[2:]))
            if tuple(port.upper() for port in cell.ports) != ports:
                raise BufTableError(f"{path}: {name} has ports {' '.join(cell.ports)}, not {' '.join(ports)}")
        elif head == ".ends":
            if cell is None or closed:
                raise BufTableError(f"{path}: .ends without .subckt")
            closed = True
        elif head == ".end" and closed:
            continue
        elif cell is None or closed:
            raise BufTableError(f"{path}: '{line}' lies outside .subckt {name}")
        elif head[0] == "x":
            read_element(path, cell, words)
        elif head[0] == "c":
            read_capacitor(path, cell, words)
        else:
            raise BufTableError(f"{path}: cannot read '{line}'")
    if cell is None:
        raise BufTableError(f"{path}: no .subckt {name}")
    if not closed:
        raise BufTableError(f"{path}: .subckt {name} has no .ends")
    return cell


def size(path, words, params, key):
    if key not in params:
        raise BufTableError(f"{path}: {words[0]} has no {key}")
    try:
        value = parse_value(params[key]) * 1e6
    except NetlistError:
        raise BufTableError(f"{path}: {words[0]} has {key}={params[key]}, not a SPICE number") from None
    if value <= 0:
        raise BufTableError(f"{path}: {words[0]} has {key}={params[key]}, not a positive size")
    return value


def read_element(path, cell, words):
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    model = nets[-1].lower() if nets else ""
    if model in MOS_MODELS and len(nets) == 5:
        w, l = size(path, words, params, "w"), size(path, words, params, "l")
        cell.mos.append(Mos(words[0], *nets[:4], model, w * float(params.get("m", "1")), l))
    elif model in RESISTOR_MODELS and len(nets) == 4:
        cell.resistors.append(words[0])
    else:
        raise BufTableError(f"{path}: cannot read '{' '.join(words)}' (a kit MOS with four nets or an rppd with three)")


def read_capacitor(path, cell, words):
    if len(words) != 4:
        raise BufTableError(f"{path}: cannot read '{' '.join(words)}' (a capacitor with two nets and a value)")
    try:
        value = parse_value(words[3])
    except NetlistError:
        raise BufTableError(f"{path}: {words[0]} has value {words[3]}, not a SPICE number") from None
    if value < 0:
        raise BufTableError(f"{path}: {words[0]} has a negative value {words[3]}")
    cell.capacitors.append((words[0], words[1], words[2], value))


def read_netlists(buf_path, bias_path):
    buf = read_cell(buf_path, "ubx_buf", BUF_PORTS)
    bias = read_cell(bias_path, "ubx_bias", BIAS_PORTS)
    for net in ("A", "A_N", "VBN"):
        if not buf.gated(net):
            raise BufTableError(f"{buf.path}: no MOS of ubx_buf has its gate on {net}")
    if not [device for device in bias.gated("IREF") if "IREF" in (device.drain.upper(), device.source.upper())]:
        raise BufTableError(f"{bias.path}: ubx_bias has no diode-connected MOS on IREF")
    return buf, bias


def mirror_ratio(buf, bias):
    """Tail width over diode width; both must have one length."""
    tails = buf.gated("VBN")
    diodes = [device for device in bias.gated("IREF") if "IREF" in (device.drain.upper(), device.source.upper())]
    lengths = {round(device.l, 4) for device in tails + diodes}
    if len(lengths) != 1:
        raise BufTableError(f"{buf.path}, {bias.path}: tails and diode differ in length "
                            f"({', '.join(f'{length:g} um' for length in sorted(lengths))})")
    return sum(device.w for device in tails) / sum(device.w for device in diodes)


# FIGURES
def least(values):
    """(name, value) of the least value."""
    if not values:
        raise BufTableError("no values to pick the least from")
    name = min(values, key=values.get)
    return name, values[name]


def greatest(values):
    """(name, value) of the greatest value."""
    if not values:
        raise BufTableError("no values to pick the greatest from")
    name = max(values, key=values.get)
    return name, values[name]


def swings(levels):
    """Single-ended swings in volts from the output levels of both input states.

    Each output's high level less its own low level, and in each state the high output less the low output.
    """
    return {
        "Y": levels["y_high"] - levels["y_low"],
        "Y_N": levels["y_n_high"] - levels["y_n_low"],
        "A high": levels["y_high"] - levels["y_n_low"],
        "A low": levels["y_n_high"] - levels["y_low"],
    }


def cycle_swing(values, cycles=MEASURED_CYCLES):
    """Least per-cycle swing at stage three, in mV, over both outputs and every measured cycle."""
    per_cycle = {}
    for output in ("y", "y_n"):
        for cycle in range(cycles):
            high, low = f"{output}_high{cycle}", f"{output}_low{cycle}"
            if high not in values or low not in values:
                raise BufTableError(f"no level of {output} in cycle {cycle} of the chain")
            per_cycle[f"{output} cycle {cycle}"] = 1000 * (values[high] - values[low])
    return least(per_cycle)[1]


def highest_rate(chain, floor=FLOOR_MV):
    """Highest grid rate at and below which every grid rate keeps `floor`, or None."""
    passed = None
    for rate in sorted(chain):
        if chain[rate] < floor:
            break
        passed = rate
    return passed


def crossing_rate(chain, floor=FLOOR_MV):
    """Rate at which the swing falls through `floor`, interpolated between the last pass and the first failure."""
    rates = sorted(chain)
    passed = highest_rate(chain, floor)
    if passed is None or passed == rates[-1]:
        return None
    failed = rates[rates.index(passed) + 1]
    above, below = chain[passed], chain[failed]
    return passed + (above - floor) / (above - below) * (failed - passed)


def hand_ratio(delay, resistance, capacitance):
    """Measured delay over 0.69*R*C."""
    if delay <= 0 or resistance <= 0 or capacitance <= 0:
        raise BufTableError(f"hand calculation needs positive figures, not delay {delay:g} s, "
                            f"R {resistance:g} ohm, C {capacitance:g} F")
    return delay / (0.69 * resistance * capacitance)


def hand_check(delay, resistance, capacitance, tolerance=HAND_TOLERANCE):
    """The ratio of hand_ratio, which must lie within `tolerance` of 1 either way."""
    ratio = hand_ratio(delay, resistance, capacitance)
    if not 1 / (1 + tolerance) <= ratio <= 1 + tolerance:
        raise BufTableError(f"FO1 delay {delay * 1e12:.1f} ps is {ratio:.2f} times 0.69*R*C "
                            f"({0.69 * resistance * capacitance * 1e12:.1f} ps from R {resistance:.0f} ohm, "
                            f"C {capacitance * 1e15:.1f} fF), outside {tolerance:.0%}")
    return ratio


# DECKS
class Deck(Template):
    delimiter = "%"


def template(name):
    path = BENCHES / name
    try:
        return Deck(path.read_text())
    except FileNotFoundError:
        raise BufTableError(f"no bench template at {path}") from None


def deck(bench, corner, buf, bias, body, **fields):
    head = template("header.sp").substitute(bench=bench, corner=corner.name, mos=corner.mos, res=corner.res,
                                            temp=corner.temp, vdd=corner.vdd, buf=buf.path.resolve(),
                                            bias=bias.path.resolve())
    return head + template(body).substitute(**fields)


def probe(instance, device, parameter):
    return f"@n.{instance}.{device.name.lower()}.n{device.model}[{parameter}]"


def op_probes(buf):
    """ngspice lines that print, at the crossing, every device figure that the table and the hand check use."""
    lines = []
    for index, device in enumerate(buf.gated("VBN")):
        for parameter in ("vds", "vdss"):
            lines.append(f"let tail{index}_{parameter} = {probe('xdut', device, parameter)}")
    for output, load_input in OUTPUTS:
        tag = output.lower()
        for index, device in enumerate(buf.mos):
            for terminal, junction in ((device.drain, "cjd"), (device.source, "cjs")):
                if terminal.upper() == output:
                    lines.append(f"let {tag}_junction{index}_{junction} = {probe('xdut', device, junction)}")
        for index, device in enumerate(buf.gated(load_input)):
            for parameter in ("cgg", "cgsol", "cgdol"):
                lines.append(f"let {tag}_gate{index}_{parameter} = {probe('xload', device, parameter)}")
    names = [line.split()[1] for line in lines]
    return "\n".join(lines + [f"print {name}" for name in names]), names


def op_deck(corner, buf, bias):
    probes, _ = op_probes(buf)
    return deck("operating point", corner, buf, bias, "op.sp", probes=probes)


def delay_deck(corner, buf, bias, fanout):
    loads = []
    for index in range(1, fanout + 1):
        loads.append(f"xload{index} y y_n z{index} z{index}_n vbn vdd 0 ubx_buf")
        loads.append(f"xend{index} z{index} z{index}_n e{index} e{index}_n vbn vdd 0 ubx_buf")
    return deck(f"FO{fanout} delay", corner, buf, bias, "delay.sp", loads="\n".join(loads))


def chain_deck(corner, buf, bias, rate_ghz):
    period = 1e-9 / rate_ghz
    cycles = []
    for cycle in range(MEASURED_CYCLES):
        start, stop = (SETTLE_CYCLES + cycle) * period, (SETTLE_CYCLES + cycle + 1) * period
        window = f"from={start:.6g} to={stop:.6g}"
        for output, node in (("y", "a3"), ("y_n", "a3_n")):
            cycles.append(f".meas tran {output}_high{cycle} max v({node}) {window}")
            cycles.append(f".meas tran {output}_low{cycle} min v({node}) {window}")
    return deck(f"chain at {rate_ghz} GHz", corner, buf, bias, "chain.sp",
                edge=f"{0.1 * period:.6g}", flat=f"{0.4 * period:.6g}", period=f"{period:.6g}",
                step=f"{period / POINTS_PER_CYCLE:.6g}",
                stop=f"{(SETTLE_CYCLES + MEASURED_CYCLES) * period:.6g}", cycles="\n".join(cycles))


# RUNS
OP_WANT = ("y_high", "y_low", "y_n_high", "y_n_low", "supply_high", "supply_low", "crossing", "supply_crossing")
DELAY_WANT = ("delay_rise", "delay_fall", "crossing", "y_rise", "y_fall", "y_n_rise", "y_n_fall")


def jobs(corner, buf, bias):
    """(key, deck, wanted names) of every run at one corner."""
    _, probes = op_probes(buf)
    chain_want = [f"{output}_{level}{cycle}" for output in ("y", "y_n") for level in ("high", "low")
                  for cycle in range(MEASURED_CYCLES)]
    found = [("op", op_deck(corner, buf, bias), OP_WANT + tuple(probes))]
    found += [(f"fo{fanout}", delay_deck(corner, buf, bias, fanout), DELAY_WANT) for fanout in FANOUTS]
    found += [(f"chain{rate}", chain_deck(corner, buf, bias, rate), chain_want) for rate in RATES_GHZ]
    return found


def simulate(buf, bias, corners=CORNERS, workers=WORKERS, runs=RUNS):
    """Raw results, corner name to run key to values; every run in its own folder."""
    tasks = [(corner, key, text, want) for corner in corners for key, text, want in jobs(corner, buf, bias)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(corner, key, pool.submit(runner.run, text, want=want, folder=runs / corner.name / key,
                                             timeout=TIMEOUT, source=f"{corner.name} {key} bench"))
                   for corner, key, text, want in tasks]
        try:
            results = {}
            for corner, key, future in futures:
                results.setdefault(corner.name, {})[key] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def figures(corner, raw, buf, bias):
    """Table figures of one corner from its raw results."""
    op = raw["op"]
    levels = swings(op)
    worst_output, least_swing = least(levels)
    supply_state, supply = greatest({"A high": op["supply_high"], "A low": op["supply_low"]})
    nominal = IREF * mirror_ratio(buf, bias)
    tails = {f"tail{index}": op[f"tail{index}_vds"] - op[f"tail{index}_vdss"]
             for index in range(len(buf.gated("VBN")))}

    delays = {}
    for fanout in FANOUTS:
        run = raw[f"fo{fanout}"]
        for edge in ("rise", "fall"):
            if run[f"delay_{edge}"] <= 0:
                raise BufTableError(f"{corner.name} FO{fanout}: {edge} delay {run[f'delay_{edge}']:g} s is not positive")
        delays[fanout] = {
            "rise": run["delay_rise"], "fall": run["delay_fall"],
            "slew_rise": greatest({"Y": run["y_rise"], "Y_N": run["y_n_rise"]})[1],
            "slew_fall": greatest({"Y": run["y_fall"], "Y_N": run["y_n_fall"]})[1],
            "crossing": run["crossing"],
        }
    tpd_fo4 = (delays[4]["rise"] + delays[4]["fall"]) / 2
    tpd_fo1 = (delays[1]["rise"] + delays[1]["fall"]) / 2

    chain = {rate: cycle_swing(raw[f"chain{rate}"]) for rate in RATES_GHZ}

    # Both loads carry the supply current between them, so their drops add up to R times it.
    resistance = (2 * corner.vdd - op["y_high"] - op["y_n_low"]) / op["supply_high"]
    capacitance = {}
    for output, load_input in OUTPUTS:
        tag = output.lower()
        gate = sum(value for name, value in op.items() if name.startswith(f"{tag}_gate"))
        junction = sum(value for name, value in op.items() if name.startswith(f"{tag}_junction"))
        capacitance[output] = buf.wiring(output) + buf.wiring(load_input) + gate + junction
    node = sum(capacitance.values()) / len(capacitance)

    return {
        "levels": levels, "swing": least_swing, "swing_at": worst_output,
        "supply": supply, "supply_state": supply_state, "supply_crossing": op["supply_crossing"],
        "nominal_tail": nominal,
        "mirror_switched": supply / nominal - 1, "mirror_crossing": op["supply_crossing"] / nominal - 1,
        "crossing": op["crossing"], "headroom": least(tails)[1],
        "delays": delays, "tpd_fo1": tpd_fo1, "tpd_fo4": tpd_fo4,
        "chain": chain, "rate": highest_rate(chain), "rate_crossing": crossing_rate(chain),
        "energy": corner.vdd * supply * tpd_fo4,
        "resistance": resistance, "capacitance": node, "wiring": sum(buf.wiring(o) + buf.wiring(i) for o, i in OUTPUTS) / 2,
        "hand_ratio": hand_ratio(tpd_fo1, resistance, node),
    }


# TABLE
def rate_text(rate, chain):
    if rate is None:
        return f"below {min(chain)} GHz"
    return f"{rate} GHz"


def crossing_text(value, chain):
    if value is not None:
        return f"{value:.2f} GHz"
    if highest_rate(chain) is None:
        return f"below {min(chain)} GHz"
    return f"above {max(chain)} GHz"


def rows(results):
    """(label, text per corner) of every table row."""
    def row(label, text):
        return label, [text(results[corner.name]) for corner in CORNERS]

    found = [
        row("Supply, temperature", lambda f: None),
        row("Least single-ended swing (mV)", lambda f: f"{1000 * f['swing']:.1f} ({f['swing_at']})"),
        row("Supply current, inputs switched (uA)", lambda f: f"{1e6 * f['supply']:.1f}"),
        row("Mirror error, inputs switched", lambda f: f"{100 * f['mirror_switched']:+.1f} %"),
        row("Input level at the crossing (V)", lambda f: f"{f['crossing']:.3f}"),
        row("Supply current, inputs at the crossing (uA)", lambda f: f"{1e6 * f['supply_crossing']:.1f}"),
        row("Mirror error, inputs at the crossing", lambda f: f"{100 * f['mirror_crossing']:+.1f} %"),
        row("Tail Vds - Vdsat, inputs at the crossing (mV)", lambda f: f"{1000 * f['headroom']:+.0f}"),
    ]
    for fanout in FANOUTS:
        found += [
            row(f"FO{fanout} delay, rising input (ps)", lambda f, n=fanout: f"{1e12 * f['delays'][n]['rise']:.1f}"),
            row(f"FO{fanout} delay, falling input (ps)", lambda f, n=fanout: f"{1e12 * f['delays'][n]['fall']:.1f}"),
            row(f"FO{fanout} output rise, 20 to 80 % (ps)", lambda f, n=fanout: f"{1e12 * f['delays'][n]['slew_rise']:.1f}"),
            row(f"FO{fanout} output fall, 80 to 20 % (ps)", lambda f, n=fanout: f"{1e12 * f['delays'][n]['slew_fall']:.1f}"),
        ]
    found += [
        row("Highest chain rate keeping 300 mV (grid)", lambda f: rate_text(f["rate"], f["chain"])),
        row("Rate at which the chain falls through 300 mV", lambda f: crossing_text(f["rate_crossing"], f["chain"])),
    ]
    found += [row(f"Stage-three swing at {rate} GHz (mV)", lambda f, r=rate: f"{f['chain'][r]:.1f}") for rate in RATES_GHZ]
    found += [
        row("Energy per transition, VDD * IB * tPD (fJ)", lambda f: f"{1e15 * f['energy']:.1f}"),
        row("Load R from the levels and supply current (ohm)", lambda f: f"{f['resistance']:.0f}"),
        row("Output node C, wiring + load gate + own junction (fF)", lambda f: f"{1e15 * f['capacitance']:.1f}"),
        row("of which wiring (fF)", lambda f: f"{1e15 * f['wiring']:.1f}"),
        row("FO1 delay over 0.69 * R * C", lambda f: f"{f['hand_ratio']:.2f}"),
    ]
    label, _ = found[0]
    found[0] = (label, [f"{corner.vdd:g} V, {corner.temp:g} C, {corner.mos}, {corner.res}" for corner in CORNERS])
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "ubrix"], cwd=ROOT,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BufTableError("git is not on PATH, so the table cannot name its commit") from None
    if head.returncode or status.returncode:
        raise BufTableError(f"{ROOT}: git cannot name the commit ({(head.stderr or status.stderr).strip()})")
    return head.stdout.strip(), bool(status.stdout.strip())


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(results, buf, bias, command, revision, changed):
    lines = [
        f"Generated by `python -m ubrix.char.buf_table` from `{shown(buf.path)}` and `{shown(bias.path)}`. "
        "Edit the benches, not this file.",
        "",
        "# ubx_buf characterisation",
        "",
        "| Figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in rows(results)]
    where = f"commit `{revision}`" + (" with local changes to cells, benches or ubrix" if changed else "")
    lines += ["", f"This table was made by `{command}` at {where}.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise UsageError(USAGE)
    started = time.monotonic()
    buf, bias = read_netlists(argv[0], argv[1])
    output = Path(argv[2])
    revision, changed = commit()

    raw = simulate(buf, bias)
    results = {corner.name: figures(corner, raw[corner.name], buf, bias) for corner in CORNERS}

    command = "python -m ubrix.char.buf_table " + " ".join(shown(argument) for argument in argv)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table(results, buf, bias, command, revision, changed))
    for label, texts in rows(results):
        print(f"{label}: " + " | ".join(texts))
    print(f"wrote {output} in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    from ubrix.cli import guarded

    sys.exit(guarded("ubrix.char.buf_table", main))
