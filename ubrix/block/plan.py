import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ubrix import template
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

ORIENTS = ("R0", "MX")  # MX puts VDD at the bottom of its row, so that rows share a rail
SIDES = ("left", "right")
PIN_LAYER = "Metal3"
PIN_LENGTH = 0.72  # along x from the die's edge; 0.144 um2 with the pin width is Metal3's least area
METAL3_SPACE = 0.21
GLOBAL = ("VBN",)  # joined by abutment inside a row, routed between rows
RAILS = ("VDD", "VSS")
USAGE = "usage: python -m ubrix.block.plan PLAN OUTDIR [LEF_DIR [CONFIG]]"


class PlanError(UbrixError):
    pass


@dataclass
class Slice:
    name: str
    cell: str
    nets: dict
    x: float = 0.0
    width: float = 0.0


@dataclass
class Row:
    orient: str
    slices: list
    y: float = 0.0


@dataclass
class Pin:
    name: str
    side: str
    track: int
    layer: str = PIN_LAYER
    x: float = 0.0
    y: float = 0.0


@dataclass
class Straps:
    vss_width: float
    vdd_width: float
    cut_pitch: float


@dataclass
class Block:
    name: str
    sites: int
    margin: float
    rows: list
    pins: list
    straps: Straps
    cells: dict = field(default_factory=dict)  # cell: its LEF pins

    @property
    def width(self):
        return round(self.sites * template.SITE, 6)

    @property
    def height(self):
        return round(len(self.rows) * template.HEIGHT + 2 * self.margin, 6)


# READING
def _load(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no block plan at {path}")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: not a TOML block plan ({error})") from None


def _need(table, key, kind, where):
    if key not in table:
        raise PlanError(f"{where}: no '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise PlanError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    return value


def read_lef(path, cell):
    """Size, class and pin names of one macro."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no LEF of {cell} at {path}")
    text = path.read_text(errors="replace")
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise PlanError(f"{path}: no macro {cell}")
    body = macro[1]
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    kind = re.search(r"^\s*CLASS\s+(\w+)", body, re.M)
    if not size or not kind:
        raise PlanError(f"{path}: macro {cell} has no SIZE or CLASS")
    metal3, layer = [], None
    for line in body.splitlines():
        if found := re.match(r"\s*LAYER\s+(\S+)\s*;", line):
            layer = found[1]
        elif (found := re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)) and layer == "Metal3":
            metal3.append(tuple(float(value) for value in found.groups()))
        elif re.match(r"\s*(END|PIN|OBS)\b", line):
            layer = None
    return {"width": float(size[1]), "height": float(size[2]), "class": kind[1], "metal3": metal3,
            "pins": dict(re.findall(r"^\s*PIN\s+(\S+)\s+DIRECTION\s+(\w+)", body, re.M))}


def read_plan(path, library, lef_dir):
    """The block of a plan, each slice checked against the library and its LEF."""
    plan = _load(path)
    where = str(path)
    if plan.get("route") != "openroad":
        raise PlanError(f"{where}: route must be 'openroad', not {plan.get('route')!r}")
    name = _need(plan, "name", str, where)
    sites = _need(plan, "sites", int, where)
    margin_tracks = _need(plan, "margin_tracks", int, where)
    if sites <= 0 or margin_tracks < 1:
        raise PlanError(f"{where}: 'sites' must be positive and 'margin_tracks' at least 1")
    power = _need(plan, "straps", dict, where)
    straps = Straps(*(_need(power, key, float, f"{where} [straps]")
                      for key in ("vss_width", "vdd_width", "cut_pitch")))
    rows = _need(plan, "row", list, where)
    if not 1 <= len(rows) <= 2:
        raise PlanError(f"{where}: a block has one or two rows, not {len(rows)}")
    block = Block(name, sites, round(margin_tracks * template.TRACK, 6), [], [], straps)

    seen = set()
    for index, entry in enumerate(rows):
        here = f"{where} row {index}"
        orient = _need(entry, "orient", str, here)
        if orient not in ORIENTS:
            raise PlanError(f"{here}: orient must be one of {', '.join(ORIENTS)}, not {orient!r}")
        row = Row(orient, [])
        for item in _need(entry, "slices", list, here):
            if not isinstance(item, dict):
                raise PlanError(f"{here}: a slice must be a table, not {item!r}")
            label = f"{here} slice {item.get('name', '?')}"
            one = Slice(_need(item, "name", str, label), _need(item, "cell", str, label), item.get("nets", {}))
            if one.name in seen:
                raise PlanError(f"{label}: the name {one.name} is used twice")
            seen.add(one.name)
            if one.cell not in library:
                raise PlanError(f"{label}: unknown cell {one.cell}; the library has {', '.join(library)}")
            if one.cell not in block.cells:
                block.cells[one.cell] = read_lef(Path(lef_dir) / f"{one.cell}.lef", one.cell)
            lef = block.cells[one.cell]
            if lef["class"] != "CORE" or abs(lef["height"] - template.HEIGHT) > 1e-6:
                raise PlanError(f"{label}: {one.cell} is no row cell of the {template.SITE_NAME} site")
            if not isinstance(one.nets, dict) or not all(isinstance(v, str) for v in one.nets.values()):
                raise PlanError(f"{label}: 'nets' must map pins to net names")
            for pin in one.nets:
                if pin not in lef["pins"]:
                    raise PlanError(f"{label}: {one.cell} has no pin {pin}")
                if pin in RAILS + GLOBAL:
                    raise PlanError(f"{label}: {pin} is joined by the row and is not named in 'nets'")
            unnamed = [pin for pin in lef["pins"] if pin not in one.nets and pin not in RAILS + GLOBAL]
            if unnamed:
                raise PlanError(f"{label}: pins {', '.join(unnamed)} of {one.cell} are on no net")
            row.slices.append(one)
        if not row.slices:
            raise PlanError(f"{here}: no slice")
        block.rows.append(row)

    place(block, where)
    for entry in plan.get("pin", []):
        label = f"{where} pin {entry.get('name', '?')}"
        pin = Pin(_need(entry, "name", str, label), _need(entry, "side", str, label), _need(entry, "track", int, label))
        if pin.side not in SIDES:
            raise PlanError(f"{label}: a pin lies on the {' or '.join(SIDES)} side")
        block.pins.append(pin)
    place_pins(block, where)
    return block


# PLACEMENT
def place(block, where):
    """Abut the slices of each row from the left edge; the rows stack from the bottom margin."""
    for index, row in enumerate(block.rows):
        row.y = round(block.margin + index * template.HEIGHT, 6)
        x = 0.0
        for one in row.slices:
            one.width = block.cells[one.cell]["width"]
            template.check_width(one.width)
            one.x = round(x, 6)
            x += one.width
            if x > block.width + 1e-6:
                raise PlanError(f"{where} row {index}: slice {one.name} ({one.cell}, {one.width:g} um) ends at "
                                f"{x:g} um, past the row's {block.width:g} um")
    if len(block.rows) == 2 and [row.orient for row in block.rows] != ["MX", "R0"]:
        raise PlanError(f"{where}: two rows share VSS only as MX under R0")


def rails(block):
    """Net and y of each Metal1 rail; rows that share a rail give it once."""
    found = {}
    for row in block.rows:
        low, high = ("VSS", "VDD") if row.orient == "R0" else ("VDD", "VSS")
        found[round(row.y, 6)] = low
        found[round(row.y + template.HEIGHT, 6)] = high
    return sorted(found.items())


def straps(block):
    """Net, centre line and width of each Metal5 strap over a rail: centred on a rail between rows, turned inward at
    the block's edges, so that no strap leaves the rows."""
    found, ys = [], rails(block)
    for index, (y, net) in enumerate(ys):
        width = block.straps.vss_width if net == "VSS" else block.straps.vdd_width
        half = template.RAIL_WIDTH / 2
        if index == 0:
            bottom = y - half
        elif index == len(ys) - 1:
            bottom = y + half - width
        else:
            bottom = y - width / 2
        found.append((net, round(bottom + width / 2, 6), width))
    return found


def place_pins(block, where):
    """Metal3 pins at the ends of the first row, clear of the end slices' own Metal3."""
    names = [pin.name for pin in block.pins]
    row = block.rows[0]
    for pin in block.pins:
        if names.count(pin.name) > 1:
            raise PlanError(f"{where}: pin {pin.name} is placed twice")
        bands = [track for track in template.BIAS_TRACKS.values()] + [0, template.TRACKS]
        if not 0 < pin.track < template.TRACKS or pin.track in bands:
            raise PlanError(f"{where} pin {pin.name}: track {pin.track} is a rail, a bias track or outside the row")
        end = row.slices[0] if pin.side == "left" else row.slices[-1]
        pin.y = round(row.y + template.track_y(pin.track if row.orient == "R0" else template.TRACKS - pin.track), 6)
        pin.x = round(PIN_LENGTH / 2 if pin.side == "left" else block.width - PIN_LENGTH / 2, 6)
        low, high = pin.x - PIN_LENGTH / 2 - METAL3_SPACE, pin.x + PIN_LENGTH / 2 + METAL3_SPACE
        half = template.PIN_WIDTH / 2 + METAL3_SPACE
        local = pin.y - row.y if row.orient == "R0" else row.y + template.HEIGHT - pin.y
        for x1, y1, x2, y2 in block.cells[end.cell]["metal3"]:
            if x1 + end.x < high and x2 + end.x > low and y1 < local + half and y2 > local - half:
                raise PlanError(f"{where} pin {pin.name}: track {pin.track} meets the Metal3 of {end.name} ({end.cell})")
    if block.pins and block.rows[0].slices[-1].x + block.rows[0].slices[-1].width < block.width - 1e-6:
        if any(pin.side == "right" for pin in block.pins):
            raise PlanError(f"{where}: a right-hand pin needs the first row filled to its end")
    nets = {net for row in block.rows for one in row.slices for net in one.nets.values()}
    for pin in block.pins:
        if pin.name not in nets:
            raise PlanError(f"{where} pin {pin.name}: no slice has a net of that name")


# WRITERS
def verilog(block):
    """Structural netlist for OpenROAD, with VBN as a net; VDD and VSS are joined by global_connect."""
    ports = [pin.name for pin in block.pins]
    nets = sorted({net for row in block.rows for one in row.slices for net in one.nets.values()} - set(ports))
    lines = [f"// generated by ubrix/block/plan.py from the block plan of {block.name}; do not edit",
             f"module {block.name} ({', '.join(ports)});"]
    kinds = {}
    for row in block.rows:
        for one in row.slices:
            for pin, net in one.nets.items():
                kinds.setdefault(net, set()).add(block.cells[one.cell]["pins"][pin])
    lines += [f"  {'output' if 'OUTPUT' in kinds[port] else 'input'} {port};" for port in ports]
    lines += [f"  wire {net};" for net in nets + list(GLOBAL)]
    for row in block.rows:
        for one in row.slices:
            pins = dict(one.nets)
            pins |= {net: net for net in GLOBAL if net in block.cells[one.cell]["pins"]}
            lines.append(f"  {one.cell} {one.name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    return "\n".join(lines + ["endmodule", ""])


def tcl(block):
    """Floorplan numbers and placements, read by the flow's Tcl steps."""
    power = block.straps
    lines = [f"# generated by ubrix/block/plan.py from the block plan of {block.name}; do not edit",
             f"set block_name {block.name}",
             f"set die_width {block.width:g}",
             f"set die_height {block.height:g}",
             f"set site_width {template.SITE:g}",
             f"set row_height {template.HEIGHT:g}",
             f"set track {template.TRACK:g}",
             f"set sites {block.sites}",
             f"set cut_pitch {power.cut_pitch:g}",
             "set straps {"]
    lines += [f"  {{{net} {centre:g} {width:g}}}" for net, centre, width in straps(block)]
    lines += ["}", "set rows {"]
    lines += [f"  {{row{index} {row.y:g} {row.orient}}}" for index, row in enumerate(block.rows)]
    lines += ["}", "set slices {"]
    lines += [f"  {{{one.name} {one.x:g} {row.y:g} {row.orient}}}" for row in block.rows for one in row.slices]
    lines += ["}", "set pins {"]
    lines += [f"  {{{pin.name} {pin.layer} {pin.x:g} {pin.y:g} {PIN_LENGTH:g} {template.PIN_WIDTH:g}}}" for pin in block.pins]
    lines += ["}", ""]
    return "\n".join(lines)


def library_cells(config):
    try:
        with open(config, "rb") as handle:
            return tomllib.load(handle)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlanError(f"{config}: no readable [library] cells ({error})") from None


def main(argv):
    if not 2 <= len(argv) <= 4:
        raise UsageError(USAGE)
    plan, out, lef_dir, config = [*argv, "build/lef", "signoff/ubrix.toml"][:4]
    block = read_plan(Path(plan), library_cells(config), Path(lef_dir))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "netlist.v").write_text(verilog(block))
    (out / "plan.tcl").write_text(tcl(block))
    used = sum(one.width for row in block.rows for one in row.slices)
    print(f"{block.name}: {len(block.rows)} rows of {block.width:g} um, {block.height:g} um high, "
          f"{used / (block.width * len(block.rows)):.0%} of the rows filled")


if __name__ == "__main__":
    sys.exit(guarded("ubrix.block.plan", main))
