import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ubrix.char import runner
from ubrix.errors import UbrixError, UsageError
from ubrix.netlist import NetlistError, parse_value, read_lines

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
INPUT_SWING = 0.4  # V, below VDD at the operating point
RATES_GHZ = (2, 4, 6, 8, 10, 12, 15, 20)
FLOOR_MV = 300.0
HOLD_CYCLES = 4  # VBN held by the chain bench's capacitor
SETTLE_CYCLES = 8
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

    def gated(self, net):
        return [device for device in self.mos if device.gate.upper() == net]

    def wiring(self, net):
        """Extracted capacitance on `net`, to every other net, in farads."""
        return sum(value for _, first, second, value in self.capacitors if net in (first.upper(), second.upper()))


# NETLISTS
def logical_lines(path):
    return read_lines(path)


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
        elif head[0] in "cr":
            read_passive(path, cell, words)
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
        multiplier = params.get("m", "1")
        if not multiplier.isdigit() or int(multiplier) < 1:
            raise BufTableError(f"{path}: {words[0]} has m={multiplier}, not a positive whole number")
        cell.mos.append(Mos(words[0], *nets[:4], model, w * int(multiplier), l))
    elif model not in RESISTOR_MODELS or len(nets) != 4:
        raise BufTableError(f"{path}: cannot read '{' '.join(words)}' (a kit MOS with four nets or an rppd with three)")


def read_passive(path, cell, words):
    """An extracted capacitor, or a resistor such as Magic's tie of a floating net."""
    if len(words) != 4:
        raise BufTableError(f"{path}: cannot read '{' '.join(words)}' (two nets and a value)")
    try:
        value = parse_value(words[3])
    except NetlistError:
        raise BufTableError(f"{path}: {words[0]} has value {words[3]}, not a SPICE number") from None
    if value < 0:
        raise BufTableError(f"{path}: {words[0]} has a negative value {words[3]}")
    if words[0][0].lower() == "c":
        cell.capacitors.append((words[0], words[1], words[2], value))


def read_netlists(buf_path, bias_path):
    buf = read_cell(buf_path, "ubx_buf", BUF_PORTS)
    bias = read_cell(bias_path, "ubx_bias", BIAS_PORTS)
    for net in ("A", "A_N", "VBN"):
        if not buf.gated(net):
            raise BufTableError(f"{buf.path}: no MOS of ubx_buf has its gate on {net}")
    if not [device for device in bias.gated("IREF") if "IREF" in (device.drain.upper(), device.source.upper())]:
        raise BufTableError(f"{bias.path}: ubx_bias has no diode-connected MOS on IREF")
    mirror_ratio(buf, bias)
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


def cycle_swing(values, where, cycles=MEASURED_CYCLES):
    """Least per-cycle swing at stage three, in mV, over both outputs and every measured cycle."""
    per_cycle = {}
    for output in ("y", "y_n"):
        for cycle in range(cycles):
            high, low = need(values, f"{output}_high{cycle}", where), need(values, f"{output}_low{cycle}", where)
            if high < low:
                raise BufTableError(f"{where}: {output} has its high level {high:g} V below its low level {low:g} V")
            per_cycle[f"{output} cycle {cycle}"] = 1000 * (high - low)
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


def fill(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as error:
        raise BufTableError(f"{BENCHES / name}: no value for %{error.args[0]}") from None
    except ValueError as error:
        raise BufTableError(f"{BENCHES / name}: {error}") from None


def deck(bench, corner, buf, bias, body, **fields):
    head = fill("header.sp", bench=bench, corner=corner.name, mos=corner.mos, res=corner.res, temp=corner.temp,
                vdd=corner.vdd, buf=buf.path.resolve(), bias=bias.path.resolve())
    return head + fill(body, **fields)


def probe(instance, device, parameter):
    return f"@n.{instance}.{device.name.lower()}.n{device.model}[{parameter}]"


def capacitance_expression(buf, output, load_input):
    """ngspice expression of the output node's device capacitance, as the hand calculation takes it.

    The DUT's own drain junction and gate-drain overlap, and the load's gate with its source and drain overlaps.
    Both overlaps to a drain count twice, because gate and drain swing in opposite directions. The kit model
    names the higher terminal of an NMOS its drain, whatever the netlist order, so the output is always the drain.
    """
    terms = []
    for device in buf.mos:
        if output in (device.drain.upper(), device.source.upper()):
            terms += [probe("xdut", device, "cjd"), "2 * " + probe("xdut", device, "cgdol")]
    for device in buf.gated(load_input):
        terms += [probe("xload1", device, name) for name in ("cgg", "cgsol")]
        terms.append("2 * " + probe("xload1", device, "cgdol"))
    if not terms:
        raise BufTableError(f"{buf.path}: no MOS of ubx_buf touches {output}")
    return " + ".join(terms)


def delay_probes(buf):
    """Saved device figures and the measures on them: tail headroom and current, and each output node's C."""
    vectors, lines = [], []
    tails = buf.gated("VBN")
    for index, device in enumerate(tails):
        vds, vdss = probe("xdut", device, "vds"), probe("xdut", device, "vdss")
        vectors += [vds, vdss, probe("xdut", device, "ids")]
        lines += [
            f"let head{index} = {vds} - {vdss}",
            f"meas tran head{index}_rise find head{index} when din=0 rise=1 td=1n",
            f"meas tran head{index}_fall find head{index} when din=0 fall=1 td=1n",
            f"meas tran head{index}_edge min head{index} from=1n to=2.2n",
        ]
    lines.append("let tail = " + " + ".join(probe("xdut", device, "ids") for device in tails))
    lines += [f"meas tran tail_{edge} find tail when din=0 {edge}=1 td=1n" for edge in ("rise", "fall")]
    for output, load_input in OUTPUTS:
        tag = output.lower()
        expression = capacitance_expression(buf, output, load_input)
        vectors += [word for word in expression.split() if word.startswith("@")]
        lines.append(f"let node_{tag} = {expression}")
        lines += [f"meas tran node_{tag}_{edge} find node_{tag} when dout=0 {edge}=1 td=1n" for edge in ("rise", "fall")]
    saves = ".save all " + " ".join(dict.fromkeys(vectors))
    return saves, "\n".join(lines)


def delay_want(buf, fanout):
    if fanout != 1:
        return DELAY_WANT
    heads = [f"head{index}_{kind}" for index in range(len(buf.gated("VBN"))) for kind in ("rise", "fall", "edge")]
    nodes = [f"node_{output.lower()}_{edge}" for output, _ in OUTPUTS for edge in ("rise", "fall")]
    return DELAY_WANT + tuple(heads) + ("tail_rise", "tail_fall") + tuple(nodes)


def op_deck(corner, buf, bias):
    return deck("operating point", corner, buf, bias, "op.sp", high=f"{corner.vdd:g}",
                low=f"{corner.vdd - INPUT_SWING:g}")


def delay_deck(corner, buf, bias, fanout):
    loads = []
    for index in range(1, fanout + 1):
        loads.append(f"xload{index} y y_n z{index} z{index}_n vbn vdd 0 ubx_buf")
        loads.append(f"xend{index} z{index} z{index}_n e{index} e{index}_n vbn vdd 0 ubx_buf")
    saves, probes = delay_probes(buf) if fanout == 1 else ("", "")
    return deck(f"FO{fanout} delay", corner, buf, bias, "delay.sp", loads="\n".join(loads), saves=saves,
                probes=probes)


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
                release=f"{HOLD_CYCLES * period:.6g}", opened=f"{(HOLD_CYCLES + 0.01) * period:.6g}",
                step=f"{period / POINTS_PER_CYCLE:.6g}",
                stop=f"{(SETTLE_CYCLES + MEASURED_CYCLES) * period:.6g}", cycles="\n".join(cycles))


# RUNS
OP_WANT = ("y_high", "y_low", "y_n_high", "y_n_low", "supply_high", "supply_low")
DELAY_WANT = ("delay_rise", "delay_fall", "crossing", "y_rise", "y_fall", "y_n_rise", "y_n_fall")


def jobs(corner, buf, bias):
    """(key, deck, wanted names) of every run at one corner."""
    chain_want = [f"{output}_{level}{cycle}" for output in ("y", "y_n") for level in ("high", "low")
                  for cycle in range(MEASURED_CYCLES)]
    found = [("op", op_deck(corner, buf, bias), OP_WANT)]
    found += [(f"fo{fanout}", delay_deck(corner, buf, bias, fanout), delay_want(buf, fanout)) for fanout in FANOUTS]
    found += [(f"chain{rate}", chain_deck(corner, buf, bias, rate), chain_want) for rate in RATES_GHZ]
    return found


def simulate(buf, bias, corners=None, runs=None):
    """Raw results, corner name to run key to values; every run in its own folder."""
    runs = Path(runs or RUNS)
    return runner.run_all([(corner.name, key, simulate_one, (text, want, runs / corner.name / key))
                           for corner in corners or CORNERS for key, text, want in jobs(corner, buf, bias)], WORKERS)


def simulate_one(text, want, folder):
    return runner.run(text, want=want, folder=folder, timeout=TIMEOUT)


def need(values, name, where):
    if name not in values:
        raise BufTableError(f"{where}: no {name} in the results")
    return values[name]


def delay(run, fanout, where):
    found = {}
    for edge in ("rise", "fall"):
        found[edge] = need(run, f"delay_{edge}", where)
        if found[edge] <= 0:
            raise BufTableError(f"{where}: FO{fanout} {edge} delay {found[edge]:g} s is not positive")
    found["slew_rise"] = greatest({output: need(run, f"{output}_rise", where) for output in ("y", "y_n")})[1]
    found["slew_fall"] = greatest({output: need(run, f"{output}_fall", where) for output in ("y", "y_n")})[1]
    found["tpd"] = (found["rise"] + found["fall"]) / 2
    return found


def hand_figures(corner, op, fo1, buf):
    """FO1 tPD, load R and output node C (with the wiring part of it) for the 0.69*R*C comparison."""
    where = f"{corner.name} hand calculation"
    tpd = delay(fo1, 1, where)["tpd"]

    # Both loads carry the supply current between them, so their drops add up to R times it.
    drops = 2 * corner.vdd - need(op, "y_high", where) - need(op, "y_n_low", where)
    resistance = drops / need(op, "supply_high", where)

    wiring = {output: buf.wiring(output) + buf.wiring(load_input) for output, load_input in OUTPUTS}
    nodes = [wiring[output] + need(fo1, f"node_{output.lower()}_{edge}", where)
             for output, _ in OUTPUTS for edge in ("rise", "fall")]
    return tpd, resistance, sum(nodes) / len(nodes), sum(wiring.values()) / len(wiring)


def figures(corner, raw, buf, bias):
    """Table figures of one corner from its raw results."""
    runs = {key: need(raw, key, corner.name) for key in ["op"] + [f"fo{n}" for n in FANOUTS]
            + [f"chain{rate}" for rate in RATES_GHZ]}
    op, fo1 = runs["op"], runs["fo1"]
    where = f"{corner.name} operating point"
    swing_at, swing = least(swings({name: need(op, name, where) for name in OP_WANT[:4]}))
    _, supply = greatest({state: need(op, f"supply_{state}", where) for state in ("high", "low")})
    nominal = IREF * mirror_ratio(buf, bias)

    where = f"{corner.name} FO1 bench"
    tails = range(len(buf.gated("VBN")))
    headroom = least({f"{index} {edge}": need(fo1, f"head{index}_{edge}", where)
                      for index in tails for edge in ("rise", "fall")})[1]
    headroom_edge = least({index: need(fo1, f"head{index}_edge", where) for index in tails})[1]
    tail_crossing = least({edge: need(fo1, f"tail_{edge}", where) for edge in ("rise", "fall")})[1]

    delays = {fanout: delay(runs[f"fo{fanout}"], fanout, f"{corner.name} FO{fanout} bench") for fanout in FANOUTS}
    chain = {rate: cycle_swing(runs[f"chain{rate}"], f"{corner.name} chain at {rate} GHz") for rate in RATES_GHZ}
    tpd, resistance, capacitance, wiring = hand_figures(corner, op, fo1, buf)

    return {
        "swing": swing, "swing_at": swing_at, "supply": supply, "nominal_tail": nominal,
        "mirror_switched": supply / nominal - 1, "mirror_crossing": tail_crossing / nominal - 1,
        "crossing": need(fo1, "crossing", where), "headroom": headroom, "headroom_edge": headroom_edge,
        "delays": delays, "chain": chain, "rate": highest_rate(chain), "rate_crossing": crossing_rate(chain),
        "energy": corner.vdd * supply * delays[4]["tpd"],
        "resistance": resistance, "capacitance": capacitance, "wiring": wiring,
        "hand_ratio": hand_ratio(tpd, resistance, capacitance),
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

    def ps(value):
        return f"{1e12 * value:.1f}"

    nominal = results[CORNERS[0].name]["nominal_tail"]

    found = [
        ("Models, supply, temperature", [f"{corner.mos}, {corner.res}, {corner.vdd:g} V, {corner.temp:g} C"
                                         for corner in CORNERS]),
        row("Least single-ended swing, both outputs and states (mV)",
            lambda f: f"{1000 * f['swing']:.1f} ({f['swing_at']})"),
        row("Supply current, inputs switched (uA)", lambda f: f"{1e6 * f['supply']:.1f}"),
        row(f"Mirror error against IREF x width ratio ({1e6 * nominal:.0f} uA), inputs switched",
            lambda f: f"{100 * f['mirror_switched']:+.1f} %"),
        row("Mirror error at the input crossing", lambda f: f"{100 * f['mirror_crossing']:+.1f} %"),
        row("Tail Vds - Vdsat at the input crossing (mV)", lambda f: f"{1000 * f['headroom']:+.0f}"),
        row("Tail Vds - Vdsat, least over the edge (mV)", lambda f: f"{1000 * f['headroom_edge']:+.0f}"),
        row("Input level at the crossing (V)", lambda f: f"{f['crossing']:.3f}"),
    ]
    for fanout in FANOUTS:
        found += [
            row(f"FO{fanout} delay, rising input (ps)", lambda f, n=fanout: ps(f["delays"][n]["rise"])),
            row(f"FO{fanout} delay, falling input (ps)", lambda f, n=fanout: ps(f["delays"][n]["fall"])),
            row(f"FO{fanout} output rise, 20 to 80 %, slower output (ps)", lambda f, n=fanout: ps(f["delays"][n]["slew_rise"])),
            row(f"FO{fanout} output fall, 80 to 20 %, slower output (ps)", lambda f, n=fanout: ps(f["delays"][n]["slew_fall"])),
        ]
    found += [
        row("Highest chain rate keeping 300 mV at stage three", lambda f: rate_text(f["rate"], f["chain"])),
        row("Chain swing crosses 300 mV at (interpolated)", lambda f: crossing_text(f["rate_crossing"], f["chain"])),
    ]
    found += [row(f"Stage-three swing at {rate} GHz, least cycle (mV)", lambda f, r=rate: f"{f['chain'][r]:.1f}")
              for rate in RATES_GHZ]
    found += [
        row("Energy per transition, VDD x supply current x FO4 tPD (fJ)", lambda f: f"{1e15 * f['energy']:.1f}"),
        row("FO4 tPD, mean of rising and falling input (ps)", lambda f: ps(f["delays"][4]["tpd"])),
        row("Load R from the levels and supply current (ohm)", lambda f: f"{f['resistance']:.0f}"),
        row("Output node C at the crossing, FO1 (fF)", lambda f: f"{1e15 * f['capacitance']:.1f}"),
        row("of which extracted wiring (fF)", lambda f: f"{1e15 * f['wiring']:.2f}"),
        row("FO1 tPD over 0.69 x R x C", lambda f: f"{f['hand_ratio']:.2f}"),
    ]
    return found


CHAIN_NOTE = (
    "The chain is five ubx_buf driven by an ideal data-level clock (vdd - 0.4 V to vdd) with edges of 10 % of the "
    "period. Stage three is the third of them, loaded by the fourth. Later stages are not measured and can keep "
    "less swing, so the chain rate is not the rate of a longer chain of ubx_buf."
)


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
        "| Figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    lines += [f"| {label} | " + " | ".join(texts) + " |" for label, texts in rows(results)]
    lines += ["", CHAIN_NOTE]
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
