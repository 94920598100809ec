import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ubrix import netlist
from ubrix.char import runner
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

ROOT = Path(__file__).resolve().parents[1]
SWING = ROOT / "benches" / "swing.sp"
SCHEMATIC = ROOT / "cells" / "ubx_lat_st.spice"
CELL = "ubx_lat_st"
INSTANCE = "xdut"
USAGE = "usage: python3 -m benches.headroom, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set as signoff does"

# the six states of benches/swing.sp, 2 ns each, measured over the last 0.5 ns as that bench does
STATES = ["t1", "h1e", "h1o", "t0", "h0e", "h0o"]
STATE_S = 2e-9
WINDOW_S = 0.5e-9
QUANTITIES = ("vds", "vdss", "ids", "vth")

# A device conducts in a state when it carries at least this share of the largest device current there.
# Every other device is off, and an off device has no saturation to keep.
ON_SHARE = 0.1
# The on clock device is a switch, in triode by design, so its margin is printed apart from margin_st_mv.
CLOCK_PINS = {"CK", "CK_N"}
TIMEOUT_S = 900


class HeadroomError(UbrixError):
    pass


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    model: str


@dataclass
class Reading:
    """One device of the latch in one state, at its finger with the least margin."""

    device: str
    finger: str
    state: str
    vds: float
    vdsat: float
    vth: float
    current: float
    clock: bool

    @property
    def margin(self):
        return self.vds - self.vdsat


# NETLIST

def cell_fingers(path, cell=CELL):
    """Ports and MOS instances of `.subckt cell`; an extracted cell has one instance for each finger.

    Only the first definition counts, as in ngspice.
    """
    lines = netlist.read_lines(path)
    ports, fingers, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower() and ports is None:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            inside = False
        elif not inside or head.startswith("."):
            continue
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1] if nodes else ""
            if model in netlist.KIT_MODELS and len(nodes) == 5:
                fingers.append(Finger(words[0], nodes[0], nodes[1], nodes[2], model))
            elif model not in netlist.RESISTOR_MODELS:
                raise HeadroomError(f"{path}: {cell} holds '{line}', which is neither a kit MOS device nor an rppd")
        elif head[0] not in "cr":
            raise HeadroomError(f"{path}: cannot read '{line}' in {cell}")
    if ports is None:
        raise HeadroomError(f"{path}: no .subckt {cell}")
    if not fingers:
        raise HeadroomError(f"{path}: {cell} has no MOS device")
    return ports, fingers


def device_names(fingers, schematic=SCHEMATIC):
    """Schematic name of each finger, found by its gate and its two channel nets, and the schematic's MOS order."""
    devices = netlist.read_subckt(schematic, CELL).devices

    def key(gate, drain, source):
        return gate.lower(), frozenset((drain.lower(), source.lower()))

    known = {key(device.gate, device.drain, device.source): device.name for device in devices}
    names = {finger.name: known.get(key(finger.gate, finger.drain, finger.source), finger.name) for finger in fingers}
    return names, [device.name for device in devices]


def bench_nodes(ports, circuit):
    """The bench's node for each port of the latch, from its instance line in the swing bench."""
    for line in circuit.splitlines():
        words = line.split()
        if words and words[0].lower() == INSTANCE and words[-1].lower() == CELL:
            nodes = words[1:-1]
            if len(nodes) != len(ports):
                raise HeadroomError(f"{SWING}: {INSTANCE} has {len(nodes)} nodes and {CELL} {len(ports)} ports")
            return {port.lower(): node for port, node in zip(ports, nodes)}
    raise HeadroomError(f"{SWING}: no instance {INSTANCE} of {CELL}")


# DECK

def circuit():
    """The sources and latch of the swing bench, so that both benches drive the same states."""
    text = SWING.read_text()
    _, _, body = text.partition("\n")
    body, found, _ = body.partition("\n.control")
    if not found:
        raise HeadroomError(f"{SWING}: no .control section after the circuit")
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body)


def probe(finger, quantity):
    return f"@n.{INSTANCE}.{finger.name.lower()}.n{finger.model}[{quantity}]"


def node(net, nodes):
    return nodes.get(net.lower(), f"{INSTANCE}.{net.lower()}")


def measure_name(kind, index, quantity, state):
    return f"{kind}{index}_{quantity}_{state}"


def cell_nets(fingers):
    return sorted({net for finger in fingers for net in (finger.drain, finger.gate, finger.source)}, key=str.lower)


def deck(cells, header, ports, fingers):
    """The deck's text and the names of every measure that it must print."""
    body = circuit()
    nodes = bench_nodes(ports, body)
    end = f"{len(STATES) * STATE_S:.3g}"
    lines = [f"* headroom: Vds - Vdsat of every {CELL} device in every state of the swing bench", body,
             f".include {cells}",
             "* the corner's header last, so that its vdd wins over the bench's own",
             f".include {header}",
             ".control",
             "save all " + " ".join(probe(finger, quantity) for finger in fingers for quantity in QUANTITIES),
             f"tran 2p {end}",
             "let run_end = time[length(time) - 1]",
             f"if run_end < {end}",
             "  echo Error: the run ends before the last measure window",
             "end"]
    names = []
    for number, state in enumerate(STATES, 1):
        window = f"from={number * STATE_S - WINDOW_S:.3g} to={number * STATE_S:.3g}"
        for index, finger in enumerate(fingers):
            for quantity in QUANTITIES:
                names.append(measure_name("m", index, quantity, state))
                lines.append(f"meas tran {names[-1]} avg {probe(finger, quantity)} {window}")
        for index, net in enumerate(cell_nets(fingers)):
            if node(net, nodes) != "0":
                names.append(measure_name("n", index, "v", state))
                lines.append(f"meas tran {names[-1]} avg v({node(net, nodes)}) {window}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# JUDGEMENT

def readings(values, fingers, names, clock_pins=CLOCK_PINS):
    """One Reading for each device and state: currents summed over fingers, margin from the tightest finger."""
    found = []
    for state in STATES:
        devices = {}
        for index, finger in enumerate(fingers):
            vds, vdsat, current, vth = (abs(values[measure_name("m", index, quantity, state)]) for quantity in QUANTITIES)
            name = names[finger.name]
            clock = finger.gate.upper() in clock_pins
            if name in devices:
                known = devices[name]
                known.current += current
                if vds - vdsat < known.margin:
                    known.finger, known.vds, known.vdsat, known.vth = finger.name, vds, vdsat, vth
            else:
                devices[name] = Reading(name, finger.name, state, vds, vdsat, vth, current, clock)
        found += devices.values()
    return found


def conducting(found, share=ON_SHARE):
    """The readings of devices that carry at least `share` of the largest device current in their state."""
    largest = {}
    for reading in found:
        largest[reading.state] = max(largest.get(reading.state, 0.0), reading.current)
    return [reading for reading in found if largest[reading.state] > 0 and reading.current >= share * largest[reading.state]]


def least(found, clock):
    """The reading with the least margin among the conducting clock switches, or among the devices that must saturate."""
    chosen = [reading for reading in conducting(found) if reading.clock == clock]
    if not chosen:
        raise HeadroomError(f"no conducting {'clock device' if clock else 'device off the clock pins'} in any state")
    return min(chosen, key=lambda reading: reading.margin)


def node_voltages(values, fingers, state):
    """Every net of the cell in one state, by its name in the cell; VSS is the bench's ground."""
    return {net.lower(): values.get(measure_name("n", index, "v", state), 0.0) for index, net in enumerate(cell_nets(fingers))}


def measure(cells, header, folder, schematic=SCHEMATIC):
    """Readings of every device in every state, node voltages by state, and the schematic's device order."""
    ports, fingers = cell_fingers(cells)
    names, order = device_names(fingers, schematic)
    text, want = deck(cells, header, ports, fingers)
    values = runner.run(text, want=want, folder=folder, timeout=TIMEOUT_S, source=f"headroom deck of {cells}")
    voltages = {state: node_voltages(values, fingers, state) for state in STATES}
    return readings(values, fingers, names), voltages, order


def code(name, order):
    """A device's place in the schematic, from 1, or 0 for a finger that matches no schematic device."""
    return order.index(name) + 1 if name in order else 0


def report(found, order):
    """The figures as `name = number` lines and the echo lines that name their device and state."""
    saturated, switch = least(found, clock=False), least(found, clock=True)
    lines = []
    for state in STATES:
        margins = [reading.margin for reading in conducting(found) if reading.state == state and not reading.clock]
        if margins:
            lines.append(f"margin_{state}_mv = {1000 * min(margins):.2f}")
    lines += [f"margin_st_mv = {1000 * saturated.margin:.2f}",
              f"margin_device = {code(saturated.device, order)}",
              f"margin_state = {STATES.index(saturated.state) + 1}",
              f"margin_vds_mv = {1000 * saturated.vds:.2f}",
              f"margin_vdsat_mv = {1000 * saturated.vdsat:.2f}",
              f"clock_margin_mv = {1000 * switch.margin:.2f}",
              f"clock_vds_mv = {1000 * switch.vds:.2f}",
              f"clock_device = {code(switch.device, order)}",
              f"clock_state = {STATES.index(switch.state) + 1}",
              f"least headroom: {saturated.device} (finger {saturated.finger}) in {saturated.state}, "
              f"Vds {1000 * saturated.vds:.1f} mV against Vdsat {1000 * saturated.vdsat:.1f} mV",
              f"on clock switch, in triode by design: {switch.device} (finger {switch.finger}) in {switch.state}, "
              f"Vds {1000 * switch.vds:.1f} mV against Vdsat {1000 * switch.vdsat:.1f} mV",
              "device codes: " + ", ".join(f"{number} {name}" for number, name in enumerate(order, 1)) + ", 0 unmatched",
              "state codes: " + ", ".join(f"{number} {state}" for number, state in enumerate(STATES, 1))]
    return lines


def main(argv):
    if argv:
        raise UsageError(USAGE)
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise UsageError(f"{USAGE}; {', '.join(missing)} not set")
    cells, header = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    for path in (cells, header):
        if not path.is_file():
            raise HeadroomError(f"{path}: no such file")
    found, _, order = measure(cells, header, Path(os.environ["SIGNOFF_DIR"]) / "headroom")
    print("\n".join(report(found, order)))
    return 0


if __name__ == "__main__":
    sys.exit(guarded("benches.headroom", main))
