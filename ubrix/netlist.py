import re
from dataclasses import dataclass, field
from pathlib import Path

from ubrix.errors import UbrixError

KIT_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RESISTOR_MODELS = {"rppd"}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(UbrixError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um, total over fingers
    l: float  # um
    ng: int = 1

    @property
    def kind(self):
        return KIT_MODELS[self.model]

    @property
    def nmos(self):
        return self.kind == "n"

    @property
    def finger_w(self):
        return self.w / self.ng


@dataclass
class Resistor:
    """A straight kit resistor: two ends and the net of the well or substrate under it."""

    name: str
    ends: tuple
    bulk: str
    model: str
    w: float  # um
    l: float  # um, the body between the heads

    kind = "r"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list  # MOS
    resistors: list = field(default_factory=list)

    @property
    def elements(self):
        return self.devices + self.resistors

    def device(self, name):
        for device in self.elements:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")


def parse_value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def _read_text(path):
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist (byte 0x{data[error.start]:02x} at offset {error.start} "
                           "is not UTF-8)") from None
    if "\0" in text:
        raise NetlistError(f"{path}: not a text netlist (NUL byte at offset {data.index(0)})")
    return text


def _logical_lines(path, text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation '{line}' with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_lines(path):
    """The logical lines of a SPICE file: comments dropped, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return _logical_lines(path, _read_text(path))


def read_subckt(path, name=None):
    """Subcircuit `name` (default: the file's stem, or its only subcircuit) of kit MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    current = None
    found = {}
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} starts inside .subckt {current.name}")
            if words[1].lower() in (known.lower() for known in found):
                raise NetlistError(f"{path}: subcircuit {words[1]} is defined twice")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise NetlistError(f"{path}: .ends {words[1]} closes .subckt {current.name}")
            found[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{path}: '{line}' lies outside any .subckt")
        elif head[0] in "xm":
            device = _read_device(path, words)
            (current.resistors if isinstance(device, Resistor) else current.devices).append(device)
        else:
            raise NetlistError(f"{path}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if name is None:
        name = path.stem if path.stem in found or len(found) != 1 else next(iter(found))
    if name not in found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    subckt = found[name]
    if not subckt.elements:
        raise NetlistError(f"{path}: subcircuit {name} has no devices")
    names = [d.name for d in subckt.elements]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise NetlistError(f"{path}: device {twice[0]} is defined twice")
    return subckt


def _read_device(path, words):
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if key.lower() in params:
                raise NetlistError(f"{path}: {words[0]} gives {key.lower()} twice")
            params[key.lower()] = value
        else:
            nodes.append(word)
    if nodes and nodes[-1] in RESISTOR_MODELS:
        return _read_resistor(path, words[0], nodes, params)
    if len(nodes) == 4 and nodes[-1] not in KIT_MODELS:
        raise NetlistError(f"{path}: {words[0]} uses {nodes[-1]}, which is no kit MOS model, and rppd "
                           "is the only resistor that is drawn")
    if len(nodes) != 5:
        raise NetlistError(f"{path}: {words[0]} needs four nets and a model")
    model = nodes[4]
    if model not in KIT_MODELS:
        raise NetlistError(f"{path}: {words[0]} uses {model}, not a kit MOS model or resistor")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: {words[0]} has no {key}")
    ng, multiplier = params.get("ng", "1"), params.get("m", "1")
    if not ng.isdigit() or int(ng) < 1 or not multiplier.isdigit() or int(multiplier) < 1:
        raise NetlistError(f"{path}: {words[0]} has ng={ng} m={multiplier}, not positive whole numbers")
    count = int(multiplier)
    sizes = _sizes(path, words[0], params)
    return Device(words[0], nodes[0], nodes[1], nodes[2], nodes[3], model,
                  round(sizes["w"] * count, 6), sizes["l"], int(ng) * count)


def _sizes(path, name, params):
    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: {name} has no {key}")
        try:
            size = round(parse_value(params[key]) * 1e6, 6)
        except NetlistError:
            raise NetlistError(f"{path}: {name} has {key}={params[key]}, not a SPICE number") from None
        # Sizes that round to zero at 1 pm are refused along with negative ones.
        if size <= 0:
            raise NetlistError(f"{path}: {name} has {key}={params[key]}, not a positive size")
        sizes[key] = size
    return sizes


def _number(text):
    try:
        return parse_value(text)
    except NetlistError:
        return None


def _read_resistor(path, name, nodes, params):
    if len(nodes) != 4:
        raise NetlistError(f"{path}: {name} needs two ends, a bulk net and the model")
    for key, value in params.items():
        if key in ("w", "l"):
            continue
        if key in ("b", "m") and _number(value) == (0 if key == "b" else 1):
            continue
        raise NetlistError(f"{path}: {name} has {key}={value}; only straight single resistors (b=0, m=1) are drawn")
    if nodes[0] == nodes[1]:
        raise NetlistError(f"{path}: {name} has both ends on {nodes[0]}")
    sizes = _sizes(path, name, params)
    return Resistor(name, (nodes[0], nodes[1]), nodes[2], nodes[3], sizes["w"], sizes["l"])
