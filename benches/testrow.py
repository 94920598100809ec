import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.duty import DutyError, crossings, read_waveforms
from ubrix import netlist
from ubrix.char import runner
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

CELL = "ubx_testrow"
INSTANCE = "xdut"
USAGE = "usage: python3 -m benches.testrow, with SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_TEMP set as signoff does"

IREF = 50e-6  # A
RATE_GHZ = 1.0  # TIN; TOUT runs at half of it (design review B9)
EDGE_PS = 40
SETTLE_CYCLES = 6
MEASURED_CYCLES = 8
POINTS_PER_CYCLE = 100
CML_NETS = ("c", "k", "ck", "qs", "ql")  # each with its complement, _n
FLOOR_MV = 300.0
TIMEOUT_S = 1800  # a hung ngspice fails the bench
# Magic's extraction gives the wires their resistance at 25 C; the kit's parasitic wire model (Rparasitic in
# resistors_mod.lib) carries this temperature coefficient, which scales the drop to the corner's temperature.
WIRE_MODEL = "resistors_mod.lib"
WIRE_SUBCKT = "Rparasitic"

# HAND CALCULATION OF THE DROP
# The rail and its strap as five lines, Metal1 to Metal5, joined by one via at each cut pitch: the Metal1 rail,
# the Metal2 to Metal4 strips of pdngen's via arrays (cut 0.19 um with 0.05 or 0.005 um of enclosure across
# the rail) and the Metal5 strap. Sheet and via resistances are the first (typical) style of the kit's Magic
# extraction rules, which the rc extraction uses.
EXTRACT_RULES = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"
STRIPS = {"metal2": 0.29, "metal3": 0.20, "metal4": 0.29}  # um
PLAN = Path(__file__).resolve().parents[1] / "cells" / "ubx_testrow.toml"
HAND_RANGE = (2 / 3, 3 / 2)  # measured over hand, at the one point that tests/test_testrow.py checks


class RowBenchError(UbrixError):
    pass


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    def ground(self):
        """The channel end on VSS, and +1 where that end is the source (drain current flows into VSS)."""
        if on(self.source, "vss") and not on(self.drain, "vss"):
            return self.source, 1
        if on(self.drain, "vss") and not on(self.source, "vss"):
            return self.drain, -1
        return None, 0

    def other(self):
        return self.drain if on(self.source, "vss") else self.source


# NETLIST

def read_block(path, cell=CELL):
    """Ports, MOS instances and net names of the flat extracted block."""
    ports, devices, nets, inside = None, [], set(), False
    for line in netlist.read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower() and ports is None:
            ports, inside = [word for word in words[2:] if "=" not in word], True
            nets.update(port.lower() for port in ports)
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and nodes[4].startswith("sg13_"):
                devices.append(Mos(words[0], nodes[0].lower(), nodes[1].lower(), nodes[2].lower(), nodes[4]))
            nets.update(node.lower() for node in nodes[:-1])
        elif inside and head.startswith(("r", "c")):
            nets.update(word.lower() for word in words[1:3])
    if ports is None:
        raise RowBenchError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise RowBenchError(f"{path}: {cell} has no MOS device")
    return ports, devices, nets


def on(net, name):
    """Whether a node is a piece of the named net; an rc extraction names the other pieces NET__*."""
    return net == name or net.startswith(name + "__")


def piece(name, nets):
    """One node of a net: the net itself, or its first piece."""
    if name in nets:
        return name
    pieces = sorted(net for net in nets if on(net, name))
    if not pieces:
        raise RowBenchError(f"the block has no net {name}")
    return pieces[0]


def diode(devices):
    """The fingers of the ubx_bias diode: gate and the other channel end on IREF."""
    found = [device for device in devices
             if on(device.gate, "iref") and on(device.other(), "iref") and device.ground()[1]]
    if not found:
        raise RowBenchError("no diode finger on IREF")
    return found


def tails(devices):
    """Every tail finger (gate on VBN, one channel end on VSS and the other off it), with the instance that its
    other end names. An extraction may give either end as the source."""
    found = []
    for device in devices:
        if on(device.gate, "vbn") and device.ground()[1]:
            owner = re.match(r"(x[a-z0-9]+)_", device.other())
            if not owner:
                raise RowBenchError(f"tail finger {device.name} joins {device.other()}, which names no instance")
            found.append((owner[1], device))
    if not found:
        raise RowBenchError("no tail finger on VBN")
    return found


def wire_tc(kit=None):
    """The temperature coefficient of the kit's parasitic wire model."""
    kit = Path(kit) if kit else runner.kit() / "models" / WIRE_MODEL
    if not kit.is_file():
        raise RowBenchError(f"no wire model at {kit}")
    text = kit.read_text()
    body = re.search(rf"^\.subckt {WIRE_SUBCKT}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    found = re.search(r"\bTC1\s*=\s*([-+\d.eE]+)", body[1]) if body else None
    if not found:
        raise RowBenchError(f"{kit}: no TC1 in {WIRE_SUBCKT}")
    return float(found[1])


def extraction_rules(path=None):
    """Sheet resistance of Metal1 to Metal5 and resistance of Via1 to Via4, in ohm, from the first style."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RowBenchError("PDK_ROOT is not set")
        path = Path(root) / "ihp-sg13g2" / EXTRACT_RULES
    path = Path(path)
    if not path.is_file():
        raise RowBenchError(f"no Magic extraction rules at {path}")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "resist" and (name := re.fullmatch(r"\(allm(\d)\)/metal\1", words[1])):
            found.setdefault(f"metal{name[1]}", float(words[2]) / 1000)
        elif len(words) == 3 and words[0] == "contact" and re.fullmatch(r"via\d", words[1]):
            found.setdefault(words[1], float(words[2]) / 1000)
    wanted = [f"metal{n}" for n in range(1, 6)] + [f"via{n}" for n in range(1, 5)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RowBenchError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def ladder(loads, feed, length, pitch, widths, rules):
    """Metal1 voltage over the feed point, in V, at each cut pitch along the rail.

    `loads` are (left, width, current in A) of each slice, drawn evenly from Metal1 over its width; `widths`
    are the five lines' widths in um; the feed is the Metal5 point nearest `feed` (um).
    """
    import numpy

    count = int(length / pitch)
    if count < 2:
        raise RowBenchError(f"a rail of {length} um holds fewer than two cut pitches of {pitch} um")
    xs = (numpy.arange(count) + 0.5) * pitch
    layers = len(widths)
    size = count * layers
    matrix = numpy.zeros((size, size))

    def join(a, b, conductance):
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    for layer, width in enumerate(widths):
        step = rules[f"metal{layer + 1}"] / width * pitch
        for index in range(count - 1):
            join(layer * count + index, layer * count + index + 1, 1 / step)
    for layer in range(layers - 1):
        for index in range(count):
            join(layer * count + index, (layer + 1) * count + index, 1 / rules[f"via{layer + 1}"])
    drawn = numpy.zeros(size)
    for left, width, current in loads:
        under = [index for index in range(count) if left <= xs[index] < left + width]
        if not under:
            raise RowBenchError(f"a slice at {left} um lies off the rail")
        for index in under:
            drawn[index] += current / len(under)
    fed = (layers - 1) * count + int(numpy.argmin(abs(xs - feed)))
    keep = [index for index in range(size) if index != fed]
    volts = numpy.zeros(size)
    volts[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], drawn[keep])
    return xs, volts[:count]


def hand_drop(currents, slices, feed_name, strap_width, pitch, rules):
    """Greatest rise of a slice's Metal1, at its centre, over that of the feed slice, in V, and its name."""
    places = {name: (left, width) for name, left, width in slices}
    if feed_name not in places or set(currents) - set(places):
        raise RowBenchError(f"currents of {sorted(set(currents) - set(places))} or the feed {feed_name} have no slice")
    loads = [(places[name][0], places[name][1], current) for name, current in currents.items()]
    length = max(left + width for left, width in places.values())
    feed = places[feed_name][0] + places[feed_name][1] / 2
    widths = [0.44, STRIPS["metal2"], STRIPS["metal3"], STRIPS["metal4"], strap_width]
    xs, volts = ladder(loads, feed, length, pitch, widths, rules)

    def at(x):
        return volts[min(range(len(xs)), key=lambda index: abs(xs[index] - x))]

    base = at(feed)
    return max((at(left + width / 2) - base, name) for name, (left, width) in places.items())


def plan_slices(plan=PLAN, lef_dir=None):
    """(name, left, width) of each slice and the VSS strap's width, from the block's plan and LEFs."""
    from ubrix.block import plan as block_plan

    root = Path(__file__).resolve().parents[1]
    block = block_plan.read_plan(plan, block_plan.library_cells(root / "signoff" / "ubrix.toml"),
                                 Path(lef_dir) if lef_dir else root / "build" / "lef")
    if len(block.rows) != 1:
        raise RowBenchError(f"{plan}: the hand calculation takes one row")
    return [(one.name, one.x, one.width) for one in block.rows[0].slices], block.straps.vss_width, block.straps.cut_pitch


# DECKS

def block_line(ports, nodes):
    return f"{INSTANCE} " + " ".join(nodes[port.lower()] for port in ports) + f" {CELL}"


def probe(device, quantity="ids"):
    return f"@n.{INSTANCE}.{device.name.lower()}.n{device.model}[{quantity}]"


def dc_deck(cells, header, ports, fed, probed, level):
    """Operating point with TIN held at a rail; prints the VSS under each tail finger and the mean under the diode's."""
    nodes = {"tin": "tin", "tout": "tout", "iref": "iref", "vdd": "vdd", "vss": "0"}
    lines = [f"* testrow dc: VSS drop along the row with TIN held {level}",
             f".include {cells}", f".include {header}",
             "vdd vdd 0 {vdd}", f"iref vdd iref {IREF:g}",
             f"vin tin 0 {{{'vdd' if level == 'high' else '0'}}}",
             block_line(ports, nodes), ".control", "op"]
    want = []
    for index, (_, device) in enumerate(probed):
        lines += [f"let ids{index} = {probe(device)}", f"print ids{index}",
                  f"let vs{index} = v({INSTANCE}.{device.ground()[0]})", f"print vs{index}"]
        want += [f"ids{index}", f"vs{index}"]
    mean = " + ".join(f"v({INSTANCE}.{finger.ground()[0]})" for finger in fed)
    lines += [f"let vfeed = ({mean}) / {len(fed)}", "print vfeed", ".endc", ".end"]
    return "\n".join(lines) + "\n", want + ["vfeed"]


def tran_deck(cells, header, ports, nets):
    period = 1e-9 / RATE_GHZ
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 1) * period
    step = period / POINTS_PER_CYCLE
    nodes = {"tin": "tin", "tout": "tout", "iref": "iref", "vdd": "vdd", "vss": "0"}
    probes = " ".join(f"v({INSTANCE}.{piece(net, nets)}) v({INSTANCE}.{piece(net + '_n', nets)})" for net in CML_NETS)
    lines = [f"* testrow tran: TIN at {RATE_GHZ:g} GHz through the whole row",
             f".include {cells}", f".include {header}",
             "vdd vdd 0 {vdd}", f"iref vdd iref {IREF:g}",
             f"vin tin 0 pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS * 1e-12:.6g} {period:.6g})",
             "ctout tout 0 2f",
             block_line(ports, nodes), ".control",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             "let run_end = time[length(time) - 1]",
             f"if run_end < {stop:.6g}", "  echo Error: the run ends before its last cycle", "end",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata testrow.txt v(tin) v(tout) {probes}",
             "print run_end", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["run_end"]


# JUDGEMENT

def drop(values, count):
    """Largest rise of a tail finger's VSS over the diode's, in V, and the finger's index."""
    rises = [(values[f"vs{index}"] - values["vfeed"], index) for index in range(count)]
    return max(rises)


def instance_currents(values, probed):
    found = {}
    # The model reports a finger's channel current with its own sign convention, whichever end the
    # extraction calls the source, so the magnitude is taken.
    for index, (owner, _) in enumerate(probed):
        found[owner] = found.get(owner, 0.0) + abs(values[f"ids{index}"])
    return found


def follows(columns, period):
    """1 where TOUT changes once for each falling edge of TIN over the measured cycles, with counts."""
    start = SETTLE_CYCLES * period
    window = (start + period / 2, start + (MEASURED_CYCLES + 0.5) * period)
    high = max(columns["v(tin)"])
    falls = [t for t, sense in crossings(columns["time"], columns["v(tin)"], high / 2)
             if sense < 0 and window[0] - period / 2 <= t < window[1] - period / 2]
    edges = [t for t, _ in crossings(columns["time"], columns["v(tout)"], high / 2) if window[0] <= t < window[1]]
    return int(len(falls) == MEASURED_CYCLES and len(edges) == len(falls)), len(falls), len(edges)


def least_swing(columns, period, nets=CML_NETS):
    """Least single-ended swing, in V, of any CML net over each measured output cycle, and the net."""
    start = SETTLE_CYCLES * period
    worst = None
    times = columns["time"]
    for net in nets:
        for name in (net, net + "_n"):
            column = next((key for key in columns if key.startswith(f"v({INSTANCE}.{name}") and
                           (key == f"v({INSTANCE}.{name})" or key.startswith(f"v({INSTANCE}.{name}__"))), None)
            if column is None:
                raise RowBenchError(f"no waveform of {name}")
            for cycle in range(0, MEASURED_CYCLES, 2):
                low, high = start + cycle * period, start + (cycle + 2) * period
                values = [v for t, v in zip(times, columns[column]) if low <= t < high]
                if not values:
                    raise RowBenchError(f"no points of {name} in cycle {cycle}")
                swing = max(values) - min(values)
                if worst is None or swing < worst[0]:
                    worst = (swing, name)
    return worst


def dc_drop(cells, header, folder):
    """Worst (rise, finger index, TIN level) over both static inputs, the fingers, and the slices' currents there."""
    ports, devices, _ = read_block(cells)
    fed, probed = diode(devices), tails(devices)
    results = {}
    for level in ("low", "high"):
        text, want = dc_deck(cells, header, ports, fed, probed, level)
        results[level] = runner.run(text, want=want, folder=Path(folder) / f"dc_{level}", timeout=TIMEOUT_S,
                                    source=f"testrow dc deck, TIN {level}")
    worst = max(drop(results[level], len(probed)) + (level,) for level in results)
    currents = instance_currents(results[worst[2]], probed)
    currents["xbias"] = currents.get("xbias", 0.0) + IREF
    return worst, probed, currents


def measure(cells, header, folder, temp):
    worst, probed, currents = dc_drop(cells, header, folder)
    ports, _, nets = read_block(cells)
    text, want = tran_deck(cells, header, ports, nets)
    runner.run(text, want=want, folder=Path(folder) / "tran", timeout=TIMEOUT_S, source="testrow tran deck")
    try:
        columns = read_waveforms(Path(folder) / "tran" / "testrow.txt")
    except DutyError as error:
        raise RowBenchError(str(error)) from None
    period = 1e-9 / RATE_GHZ
    slices, strap, pitch = plan_slices()
    return {"drop": worst, "scale": 1 + wire_tc() * (temp - 25), "probed": probed,
            "follows": follows(columns, period), "swing": least_swing(columns, period), "currents": currents,
            "hand": hand_drop(currents, slices, "xbias", strap, pitch, extraction_rules())}


def report(found):
    (rise, index, level), scale = found["drop"], found["scale"]
    owner, device = found["probed"][index]
    ok, falls, edges = found["follows"]
    swing, net = found["swing"]
    lines = [f"vss_drop_mv = {1000 * rise * scale:.4f}",
             f"vss_drop_25c_mv = {1000 * rise:.4f}",
             f"follows = {ok}",
             f"tin_falls = {falls}",
             f"tout_edges = {edges}",
             f"swing_least_mv = {1000 * swing:.2f}",
             f"vss_drop_hand_mv = {1000 * found['hand'][0]:.4f}",
             f"greatest VSS drop under tail finger {device.name} of {owner} with TIN {level}, scaled by {scale:.4f} "
             f"for the wires' temperature",
             f"least CML swing on {net}",
             f"hand calculation of the 25 C drop: greatest at {found['hand'][1]}, from the rail's sheet resistances and these currents"]
    lines += [f"current_{owner}_ua = {1e6 * current:.2f}" for owner, current in sorted(found["currents"].items())]
    return lines


def main(argv):
    if argv:
        raise UsageError(USAGE)
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise UsageError(f"{USAGE}; {', '.join(missing)} not set")
    cells, header = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    for path in (cells, header):
        if not path.is_file():
            raise RowBenchError(f"{path}: no such file")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise RowBenchError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a temperature") from None
    found = measure(cells, header, Path(os.environ["SIGNOFF_DIR"]) / "testrow", temp)
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(guarded("benches.testrow", main))
