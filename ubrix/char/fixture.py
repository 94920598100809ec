import ast
import re
import tomllib
from pathlib import Path

from ubrix.errors import UbrixError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "ubrix.toml"
NET = re.compile(r"^[A-Za-z]\w*$")
TEXT = re.compile(r"(?:vdd|[0-9.eE+\-*/() \t])*")  # what both Python and ngspice read alike
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


class FixtureError(UbrixError):
    pass


def check(expression, where):
    """Parse a bias expression, allowing only numbers, vdd, + - * / and parentheses."""
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise FixtureError(f"{where}: cannot parse '{expression}'") from None
    for node in ast.walk(tree):
        if isinstance(node, ast.Name):
            if node.id != "vdd":
                raise FixtureError(f"{where}: '{expression}' names {node.id}, and only vdd may appear")
        elif isinstance(node, ast.Constant):
            if type(node.value) not in (int, float):
                raise FixtureError(f"{where}: '{expression}' holds {node.value!r}, not a number")
        elif isinstance(node, ast.BinOp):
            if type(node.op) not in OPERATORS:
                raise FixtureError(f"{where}: '{expression}' uses an operator other than + - * /")
        elif isinstance(node, ast.UnaryOp):
            if not isinstance(node.op, (ast.USub, ast.UAdd)):
                raise FixtureError(f"{where}: '{expression}' uses an operator other than + - * /")
        elif not isinstance(node, (ast.Expression, ast.Load, ast.operator, ast.unaryop)):
            raise FixtureError(f"{where}: '{expression}' is not arithmetic on vdd")
    if not TEXT.fullmatch(expression):
        raise FixtureError(f"{where}: '{expression}' holds characters other than numbers, vdd, + - * / and parentheses")
    return tree.body


def evaluate(expression, vdd):
    """Value of a bias expression at a supply of `vdd` volts."""
    def value(node):
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return vdd
        if isinstance(node, ast.UnaryOp):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        return OPERATORS[type(node.op)](value(node.left), value(node.right))

    return value(check(expression, "bias"))


def bias_table(path=None):
    """The [library] bias table of the configuration, net name to expression, every entry checked."""
    path = Path(path) if path else CONFIG
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise FixtureError(f"{path}: no such file") from None
    except OSError as error:
        raise FixtureError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FixtureError(f"{path}: not a TOML file ({error})") from None

    library = config.get("library")
    table = library.get("bias") if isinstance(library, dict) else None
    if table is None:
        raise FixtureError(f"{path}: no bias table under [library]")
    if not isinstance(table, dict) or not table:
        raise FixtureError(f"{path}: [library] bias must be a table of nets and expressions of vdd")

    seen = {}
    for net, expression in table.items():
        if not NET.match(net):
            raise FixtureError(f"{path}: bias net '{net}' is not a plain net name")
        if net.lower() in seen:
            raise FixtureError(f"{path}: bias nets {seen[net.lower()]} and {net} differ only in case")
        seen[net.lower()] = net
        if not isinstance(expression, str):
            raise FixtureError(f"{path}: bias {net} is {expression!r}, not an expression string")
        check(expression, f"{path}: bias {net}")
    return table


def func_lines(path=None):
    """ngspice `.func NET_fixture(vdd)` lines, one for each net of the bias table."""
    return [f".func {net.lower()}_fixture(vdd) {{{expression}}}" for net, expression in bias_table(path).items()]
