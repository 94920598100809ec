import re
import sys
import tomllib
from pathlib import Path

from ubrix.char import fixture, runner
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = fixture.CONFIG
EXTRACTED = ROOT / "build" / "extracted"
RUNS = runner.RUNS
USAGE = "usage: python -m benches.bias_fixture [--schematic] [CELL]"

# name: MOS section, resistor section, supply in V, temperature in C
CORNERS = {
    "typ_1p20V_25C": ("mos_tt", "res_typ", 1.2, 25),
    "slow_1p08V_125C": ("mos_ss", "res_wcs", 1.08, 125),
}
IREF = 50e-6
RAIL_MARGIN = 0.05  # V, a VBN this close to VSS or VDD is not a bias point
FIT_TOLERANCE = 5e-6  # V, the written expression against the measured VBN at each corner
PORTS = {"IREF": "iref", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}

BIAS_LINE = re.compile(r'^bias\s*=\s*\{\s*VBN\s*=\s*"[^"\n]*"\s*\}\s*$')
HEADER = re.compile(r"^\s*\[\[?\s*([^\]\s]+)\s*\]\]?\s*(#.*)?$")

DECK = """* {cell} VBN with {iref_ua:g} uA into IREF at {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.temp {temp}
.include "{netlist}"

vdd vdd 0 {vdd}
iref vdd iref {iref}
xdut {nets} {cell}

.control
  op
  let vbn_v = v(vbn)
  print vbn_v
.endc
.end
"""


class BiasError(UbrixError):
    pass


def shown(path):
    """A path as the project's commands take it, relative to the root where it lies below it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


# CONFIGURATION

def library(config):
    """The [library] table of the configuration."""
    try:
        with Path(config).open("rb") as handle:
            table = tomllib.load(handle).get("library")
    except FileNotFoundError:
        raise BiasError(f"{shown(config)}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BiasError(f"{shown(config)}: not a TOML file ({error})") from None
    if not isinstance(table, dict):
        raise BiasError(f"{shown(config)}: no [library] table")
    return table


def netlist_path(config, cell, schematic):
    table = library(config)
    cells = table.get("cells")
    if not isinstance(cells, list) or not cells:
        raise BiasError(f"{shown(config)}: [library] has no list of cells")
    if cell not in cells:
        raise BiasError(f"{shown(config)}: unknown cell {cell}, the library holds {', '.join(map(str, cells))}")

    if not schematic:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise BiasError(f"{shown(path)}: no extracted netlist, run `signoff extract {shown(config)} {cell}` first")
        return path

    pattern = table.get("schematic")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise BiasError(f"{shown(config)}: [library] schematic is not a path pattern with {{cell}}")
    path = ROOT / pattern.format(cell=cell)
    if not path.is_file():
        raise BiasError(f"{shown(path)}: no schematic netlist for {cell}")
    return path


def bias_line(lines, config):
    """Index of the one `bias = {VBN = "..."}` line under [library]."""
    section, found = None, []
    for index, line in enumerate(lines):
        header = HEADER.match(line)
        if header:
            section = header.group(1)
        elif section == "library" and BIAS_LINE.match(line):
            found.append(index)
    if len(found) != 1:
        raise BiasError(f'{shown(config)}: {len(found)} lines of the form bias = {{VBN = "..."}} under [library], '
                        "not exactly one")
    return found[0]


def rewrite(config, expression, comment):
    """Replace the bias line of the configuration and the comment lines directly above it."""
    path = Path(config)
    try:
        lines = path.read_text().splitlines(keepends=True)
    except FileNotFoundError:
        raise BiasError(f"{shown(config)}: no such file") from None
    index = bias_line(lines, config)
    first = index
    while first > 0 and lines[first - 1].lstrip().startswith("#"):
        first -= 1
    lines[first:index + 1] = [f"# {comment}\n", f'bias = {{VBN = "{expression}"}}\n']
    text = "".join(lines)

    # Check the new text before it replaces the old, so a bad expression leaves the file as it was.
    try:
        written = tomllib.loads(text)["library"]["bias"]["VBN"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BiasError(f"{shown(config)}: the rewritten bias line does not read back ({error})") from None
    if written != expression:
        raise BiasError(f"{shown(config)}: the rewritten bias line reads back as '{written}', not '{expression}'")
    fixture.check(expression, f"{shown(config)}: bias VBN")
    path.write_text(text)


# SIMULATION

def ports(netlist, cell):
    """Port names of `.subckt cell` in the netlist, in their order."""
    try:
        text = Path(netlist).read_text()
    except UnicodeDecodeError:
        raise BiasError(f"{shown(netlist)}: not a text netlist") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            names = [word for word in words[2:] if "=" not in word]
            upper = [name.upper() for name in names]
            missing = [port for port in PORTS if port not in upper]
            if missing:
                raise BiasError(f"{shown(netlist)}: {cell} has no {' or '.join(missing)} port")
            other = [name for name in names if name.upper() not in PORTS]
            if other:
                raise BiasError(f"{shown(netlist)}: {cell} has port {other[0]}, which the bias bench does not drive")
            if len(set(upper)) != len(upper):
                raise BiasError(f"{shown(netlist)}: {cell} names a port twice")
            return names
    raise BiasError(f"{shown(netlist)}: no .subckt {cell}")


def reachable(corner, vdd, vbn):
    """Stop on a VBN at a rail or within RAIL_MARGIN of one."""
    margin = min(vbn, vdd - vbn)
    if margin <= RAIL_MARGIN + 1e-9:
        raise BiasError(f"{corner}: VBN is {vbn:.4f} V with VDD at {vdd} V, not more than "
                        f"{RAIL_MARGIN * 1000:.0f} mV inside the rails, so the diode does not set it")


def measure(cell, netlist, corner):
    """VBN of `cell` with IREF into its IREF port at one corner, as (vdd, vbn)."""
    mos, res, vdd, temp = CORNERS[corner]
    nets = " ".join(PORTS[name.upper()] for name in ports(netlist, cell))
    deck = DECK.format(cell=cell, iref_ua=IREF * 1e6, corner=corner, mos=mos, res=res, temp=temp,
                       netlist=netlist, vdd=vdd, iref=IREF, nets=nets)
    values = runner.run(deck, want=["vbn_v"], folder=RUNS / f"bias_{corner}", source=f"{cell} at {corner}")
    reachable(corner, vdd, values["vbn_v"])
    return vdd, values["vbn_v"]


def linear_fit(points):
    """a and b of vbn = a*vdd + b through two (vdd, vbn) points."""
    (vdd1, vbn1), (vdd2, vbn2) = points
    if vdd1 == vdd2:
        raise BiasError(f"both corners run at {vdd1} V, so VBN cannot be fitted against vdd")
    slope = (vbn2 - vbn1) / (vdd2 - vdd1)
    return slope, vbn1 - slope * vdd1


def expression(slope, offset):
    sign = "-" if slope < 0 else "+"
    return f"{offset:.6f} {sign} {abs(slope):.6f}*vdd"


def check_fit(text, points):
    """Stop if the written expression misses the measured VBN of a corner by more than FIT_TOLERANCE."""
    for corner, (vdd, vbn) in points.items():
        error = fixture.evaluate(text, vdd) - vbn
        if abs(error) > FIT_TOLERANCE:
            raise BiasError(f"{corner}: '{text}' gives VBN {error * 1e6:+.1f} uV off the measured {vbn:.6f} V")


# COMMAND

def main(argv):
    schematic = "--schematic" in argv
    names = [word for word in argv if word != "--schematic"]
    if any(word.startswith("-") for word in names) or len(names) > 1:
        raise UsageError(USAGE)
    cell = names[0] if names else "ubx_bias"

    netlist = netlist_path(CONFIG, cell, schematic)
    bias_line(Path(CONFIG).read_text().splitlines(), CONFIG)

    points = {}
    for corner in CORNERS:
        points[corner] = measure(cell, netlist, corner)
        print(f"{corner}.vbn_v = {points[corner][1]:.6f}")
    slope, offset = linear_fit(list(points.values()))
    text = expression(slope, offset)
    check_fit(text, points)
    print(f"vbn.slope = {slope:.6f}")
    print(f"vbn.offset = {offset:.6f}")

    source = "schematic" if schematic else "extracted"
    command = "`make bias`" if not schematic and cell == "ubx_bias" else \
        f"`python -m benches.bias_fixture{' --schematic' if schematic else ''} {cell}`"
    values = " and ".join(f"{vbn:.4f} V at {corner}" for corner, (vdd, vbn) in points.items())
    comment = f"Generated by {command} from the {source} {cell}, exact at these two corners only, so it is made again when a corner is added: VBN {values}."
    rewrite(CONFIG, text, comment)
    print(f'{shown(CONFIG)}: bias = {{VBN = "{text}"}}')


if __name__ == "__main__":
    sys.exit(guarded("benches.bias_fixture", main))
