import re
from dataclasses import dataclass
from pathlib import Path

KIT_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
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
    def finger_w(self):
        return self.w / self.ng


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    number = float(match.group(1))
    return number * _SCALE[match.group(2)] if match.group(2) else number


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    current = None
    found = {}
    for line in _logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subckt(words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            current.devices.append(_read_device(path, words))
        elif current is not None and not head.startswith("."):
            raise NetlistError(f"{path}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no subcircuit")
    if name is None:
        name = path.stem
    if name not in found:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found[name]


def _read_device(path, words):
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise NetlistError(f"{path}: {words[0]} needs four nodes and a model")
    model = nodes[4]
    if model not in KIT_MODELS:
        raise NetlistError(f"{path}: {words[0]} uses {model}, not a kit MOS model")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: {words[0]} has no {key}")
    ng = int(params.get("ng", "1"))
    if ng < 1:
        raise NetlistError(f"{path}: {words[0]} has ng={ng}")
    return Device(words[0], nodes[0], nodes[1], nodes[2], nodes[3], model,
                  round(parse_value(params["w"]) * 1e6, 6), round(parse_value(params["l"]) * 1e6, 6), ng)
