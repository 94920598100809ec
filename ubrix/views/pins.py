from ubrix.errors import UbrixError

RAILS = ("VDD", "VSS")


class PinError(UbrixError):
    pass


def _diodes(subckt):
    return {d.drain for d in subckt.devices if d.gate == d.drain} | {d.source for d in subckt.devices if d.gate == d.source}


def use(subckt, port, bias=()):
    """LEF use: supplies, then analog for bias nets and reference inputs, else signal."""
    if port == "VDD":
        return "POWER"
    if port == "VSS":
        return "GROUND"
    if port in bias or port in _diodes(subckt):
        return "ANALOG"
    return "SIGNAL"


def direction(subckt, port):
    """LEF direction of a port, from what it touches in the schematic."""
    if port in RAILS:
        return "INOUT"
    diodes = _diodes(subckt)
    diffusions = {n for d in subckt.devices for n in (d.drain, d.source)} | {n for r in subckt.resistors for n in r.ends}
    gates = {d.gate for d in subckt.devices}
    # a diode-connected node takes a reference current, so it is an input though it is a drain
    if port in diodes:
        return "INPUT"
    if port in diffusions:
        return "OUTPUT"
    if port in gates:
        return "INPUT"
    raise PinError(f"{subckt.name}: port {port} touches no device")
