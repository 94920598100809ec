import os
import re
import sys
from pathlib import Path

from ubrix.char import runner
from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError

ROOT = Path(__file__).resolve().parents[1]
SWING = ROOT / "benches" / "swing.sp"
LIBRARY = ROOT / "cells" / "ubx_lat_lv.spice"
FIRST_BUILD = ROOT / "tests" / "cases" / "lat_lv" / "ubx_lat_lv.spice"
BIAS = ROOT / "cells" / "ubx_bias.spice"
CELL = "ubx_lat_lv"
USAGE = "usage: python3 -m benches.neff, as the post of the swing bench, with SIGNOFF_DIR and the corner's SIGNOFF_ values set"

POINTS = (1, 2, 4, 8, 16)
LIBRARY_N = 16
LIBRARY_PASS = "lvq3"  # CK high at the lowest library high, the declared clock levels
# Largest relative error of L*N/(1+N) against the measured hold-opposite swing at the hand-checked point
FORM_TOLERANCE = 0.05
TIMEOUT_S = 600

# the six states of benches/swing.sp, 2 ns each, measured over the last 0.5 ns
STATES = ["t1", "h1e", "h1o", "t0", "h0e", "h0o"]
STORED_SIGN = {"t1": 1, "h1e": 1, "h1o": 1, "t0": -1, "h0e": -1, "h0o": -1}


class NeffError(UbrixError):
    pass


# FORM
def form_swing(low_drop, n):
    """Hold-opposite swing of the single-ended form, with L = R*IB/2 measured as the low drop below VDD."""
    return low_drop * n / (1 + n)


def form_error(swing, low_drop, n):
    return abs(swing - form_swing(low_drop, n)) / form_swing(low_drop, n)


def neff(low_drop, high_drop, where):
    """N_eff = L/H - 1 from the low and high drops below VDD of one output in hold with D opposite."""
    if not high_drop > 0 or not low_drop > high_drop:
        raise NeffError(f"{where}: hold-opposite drops of {1000 * low_drop:.1f} mV low and {1000 * high_drop:.1f} mV high "
                        "below VDD give no N_eff")
    return low_drop / high_drop - 1


def drops(levels, supply):
    """(low, high) drops below VDD in hold with D opposite, for Q and Q_N, from their levels in h1o and h0o."""
    return {"Q": (supply - levels["q_h0o"], supply - levels["q_h1o"]),
            "Q_N": (supply - levels["q_n_h1o"], supply - levels["q_n_h0o"])}


def least_neff(levels, supply, where):
    """The lesser N_eff of the two outputs, and the output that gives it."""
    found = {output: neff(low, high, f"{where} {output}") for output, (low, high) in drops(levels, supply).items()}
    output = min(found, key=found.get)
    return found[output], output


# LIBRARY CELL, FROM THE SWING BENCH'S OWN RUN
def library_names(tag=LIBRARY_PASS):
    return ["supply_v", f"states_ok_{tag}", f"hold_opposite_ok_{tag}",
            *(f"{output}_{state}_{tag}" for output in ("q", "q_n") for state in ("h1o", "h0o"))]


def library_neff(values, tag=LIBRARY_PASS, where="swing bench"):
    if values[f"states_ok_{tag}"] != 1 or values[f"hold_opposite_ok_{tag}"] != 1:
        raise NeffError(f"{where}: {CELL} with N = {LIBRARY_N} lost its state in the {tag} pass, so it has no N_eff")
    levels = {name: values[f"{name}_{tag}"] for name in ("q_h1o", "q_h0o", "q_n_h1o", "q_n_h0o")}
    return least_neff(levels, values["supply_v"], f"{where}, {tag} pass")


# SWEEP NETLISTS
def device_size(line, path):
    sizes = dict(re.findall(r"\b(w|ng)=(\S+)", line, re.IGNORECASE))
    try:
        width = float(re.fullmatch(r"([\d.]+)u", sizes["w"])[1])
        return width, int(sizes.get("ng", "1"))
    except (KeyError, TypeError, ValueError):
        raise NeffError(f"{path}: cannot read the size of '{line.strip()}'") from None


def shunt_ratio(text, path):
    """N of a netlist: the width of XSS over that of XS1."""
    lines = device_lines(text, path)
    return device_size(lines["XSS"], path)[0] / device_size(lines["XS1"], path)[0]


def device_lines(text, path):
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", text):
        raise NeffError(f"{path}: no .subckt {CELL}")
    lines = {line.split()[0].upper(): line for line in text.splitlines() if line.strip() and line.split()[0].upper() in ("XS1", "XSS")}
    for name in ("XS1", "XSS"):
        if name not in lines:
            raise NeffError(f"{path}: {CELL} has no {name}")
    return lines


def renamed(text, name):
    return re.sub(rf"(?im)^(\.(?:subckt|ends)\s+){CELL}\b", lambda match: match[1] + name, text)


def sweep_cell(n, library=LIBRARY, first_build=FIRST_BUILD):
    """The schematic at N: the first build at N = 2, elsewhere the library cell with XSS made N times XS1."""
    name = f"{CELL}_n{n}"
    if n == 2:
        text = first_build.read_text()
        if abs(shunt_ratio(text, first_build) - 2) > 1e-9:
            raise NeffError(f"{first_build}: XSS is {shunt_ratio(text, first_build):g} times XS1, not 2")
        return renamed(text, name)
    text = library.read_text()
    lines = device_lines(text, library)
    width, fingers = device_size(lines["XS1"], library)
    device_size(lines["XSS"], library)
    shunt = re.sub(r"(?i)\bw=\S+", f"w={n * width:g}u", lines["XSS"])
    shunt = re.sub(r"(?i)\bng=\S+", f"ng={n * fingers}", shunt) if re.search(r"(?i)\bng=", shunt) else f"{shunt} ng={n * fingers}"
    return renamed(text.replace(lines["XSS"], shunt), name)


# SWEEP DECK
def lv_circuit(swing=SWING):
    """Sources and bias of the ubx_lat_lv passes of the swing bench, less its latches."""
    text = swing.read_text()
    _, found, tail = text.partition("\n.endc\n")
    if not found:
        raise NeffError(f"{swing}: no circuit after the control section")
    lines = [line for line in tail.splitlines() if line.strip() and not line.startswith("*")
             and line.strip().lower() != ".end" and line.split()[-1].lower() != CELL]
    if not any(line.lower().startswith("vck_lvq3 ") for line in lines):
        raise NeffError(f"{swing}: no clock source vck_lvq3 after the control section")
    return lines


def sweep_deck(header, cells, points=POINTS, tag=LIBRARY_PASS, swing=SWING):
    """Deck text and its measure names: one latch for each N, on the clock, data and bias of one pass."""
    lines = ["* neff: hold-opposite levels of ubx_lat_lv over N", *header, "vdd vdd 0 {vdd}", *lv_circuit(swing),
             *(f".include {path}" for path in cells)]
    for n in points:
        lines.append(f"xn{n} d_{tag} d_n_{tag} ck_{tag} ck_n_{tag} q_n{n} qb_n{n} vbn_{tag} vdd 0 {CELL}_n{n}")
    lines += [".control", "tran 2p 12n",
              "let run_end = time[length(time) - 1]",
              "if run_end < 12n",
              "  echo Error: the run ends before the last measure window",
              "end",
              f"let data = v(d_{tag}) - v(d_n_{tag})",
              "meas tran data_h1o max data from=5.5n to=6n",
              "meas tran data_h0o min data from=11.5n to=12n"]
    names = ["data_h1o", "data_h0o"]
    for n in points:
        lines.append(f"let stored_n{n} = v(q_n{n}) - v(qb_n{n})")
        for number, state in enumerate(STATES, 1):
            window = f"from={2 * number - 0.5:g}n to={2 * number}n"
            kind = "min" if STORED_SIGN[state] > 0 else "max"
            names.append(f"stored_{state}_n{n}")
            lines.append(f"meas tran {names[-1]} {kind} stored_n{n} {window}")
            if state in ("h1o", "h0o"):
                names += [f"q_{state}_n{n}", f"q_n_{state}_n{n}"]
                lines += [f"meas tran q_{state}_n{n} avg v(q_n{n}) {window}",
                          f"meas tran q_n_{state}_n{n} avg v(qb_n{n}) {window}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def point(values, n, supply):
    """Figures of one swept N, or None where the latch lost its state."""
    if values["data_h1o"] >= 0 or values["data_h0o"] <= 0:
        raise NeffError("sweep deck: D is not opposite the stored value in h1o and h0o")
    if any(STORED_SIGN[state] * values[f"stored_{state}_n{n}"] <= 0 for state in STATES):
        return None
    levels = {name: values[f"{name}_n{n}"] for name in ("q_h1o", "q_h0o", "q_n_h1o", "q_n_h0o")}
    found, output = least_neff(levels, supply, f"sweep N = {n}")
    low, high = drops(levels, supply)[output]
    return {"neff": found, "output": output, "low": low, "high": high, "swing": low - high}


def sweep(header, supply, folder, points=POINTS, tag=LIBRARY_PASS, library=LIBRARY, first_build=FIRST_BUILD):
    """{N: figures or None} over the schematic sweep; a lost library N stops it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "sweep_cells.spice"
    cells.write_text(BIAS.read_text() + "".join(sweep_cell(n, library, first_build) for n in points))
    text, names = sweep_deck(header, [cells], points, tag)
    values = runner.run(text, want=names, folder=folder, timeout=TIMEOUT_S, source="neff sweep deck")
    found = {n: point(values, n, supply) for n in points}
    if LIBRARY_N in found and found[LIBRARY_N] is None:
        raise NeffError(f"sweep: {CELL} at the library's N = {LIBRARY_N} lost its state")
    return found


def report(library, points):
    value, output = library
    lines = [f"neff_lv = {value:.4f}", f"neff_lv_per_n = {value / LIBRARY_N:.4f}",
             f"N_eff of the library cell from {output}"]
    for n, figures in points.items():
        if figures is None:
            lines.append(f"neff_n{n}: lost, the latch does not keep its state, so it is left out")
        else:
            lines += [f"neff_n{n} = {figures['neff']:.4f}", f"neff_per_n_n{n} = {figures['neff'] / n:.4f}",
                      f"neff_swing_n{n}_mv = {1000 * figures['swing']:.2f}"]
    return lines


# COMMAND
def corner_header():
    names = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise UsageError(f"{', '.join(missing)} not set; {USAGE}")
    environment = {name: os.environ[name] for name in names}
    header = [f".lib cornerMOSlv.lib mos_{environment['SIGNOFF_PROCESS']}", f".lib cornerRES.lib res_{environment['SIGNOFF_RES']}",
              f".temp {environment['SIGNOFF_TEMP']}", f".param vdd={environment['SIGNOFF_VDD']}"]
    return Path(environment["SIGNOFF_DIR"]), header


def main(argv):
    if argv:
        raise UsageError(USAGE)
    folder, header = corner_header()
    log = folder / "run.log"
    values = runner.parse(log.read_text(), want=library_names(), source=str(log))
    library = library_neff(values, where=str(log))
    points = sweep(header, values["supply_v"], folder / "neff")
    print("\n".join(report(library, points)))
    return 0


if __name__ == "__main__":
    sys.exit(guarded("benches.neff", main))
