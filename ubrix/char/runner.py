import os
import re
import shutil
import subprocess
from pathlib import Path

from ubrix.errors import UbrixError

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "runs"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
TRAILER = re.compile(r"^(\s+\w+=\s*\S+)*$")  # targ= trig= at= after a measured value
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\b", re.IGNORECASE)  # reported per name by FAILED_MEASURE
ERROR = re.compile(r"\b(Error|ERROR)\b")  # measure names are lower case in the output


class RunnerError(UbrixError):
    pass


class KitError(RunnerError):
    pass


class NgspiceNotFound(RunnerError):
    pass


class SimulationError(RunnerError):
    pass


class MeasureError(RunnerError):
    pass


def kit():
    """The kit's ngspice folder, with its models and every OSDI file checked."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no ngspice models under {folder / 'models'}")
    for name in OSDI:
        if not (folder / "osdi" / name).is_file():
            raise KitError(f"missing OSDI model {folder / 'osdi' / name}")
    return folder


def write_init(folder, ngspice_folder):
    # Absolute paths only: the kit's own init expands $PDK, which names another kit here.
    stdcells = ngspice_folder.parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice"
    lines = [
        f"set sourcepath = ( $sourcepath {ngspice_folder / 'models'} {stdcells} )",
        "set num_threads = 1",
        "set rndseed = 1",
    ]
    lines += [f"osdi '{ngspice_folder / 'osdi' / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse(text, want=()):
    """`name = value` lines of ngspice output as floats; every name in `want` must be there."""
    values, garbled, failed = {}, {}, set()
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        first, _, rest = match.group(2).partition(" ")
        try:
            number = float(first)
        except ValueError:
            garbled[name] = line.strip()
            continue
        if rest and not TRAILER.match(" " + rest):
            garbled[name] = line.strip()
            continue
        values[name] = number
        garbled.pop(name, None)

    for name in (name.lower() for name in want):
        if name in values:
            continue
        if name in garbled:
            raise MeasureError(f"{name}: cannot read '{garbled[name]}'")
        if name in failed:
            raise MeasureError(f"{name}: measure failed in ngspice")
        raise MeasureError(f"{name}: not in the ngspice output")
    return values


def run(deck, want=(), worker=None, folder=None, timeout=None):
    """Simulate `deck` (text) in batch mode and return its `name = value` results."""
    ngspice_folder = kit()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceNotFound("ngspice is not on PATH")

    folder = Path(folder) if folder else RUNS / f"w{worker if worker is not None else os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder, ngspice_folder)
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from exc
    text = done.stdout + "\n" + done.stderr
    (folder / "deck.out").write_text(text)

    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not MEASURE_ERROR.match(line)]
    if errors or done.returncode:
        detail = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    return parse(text, want)


def main(argv):
    for path in argv:
        name = Path(path).stem
        values = run(Path(path).read_text(), folder=RUNS / name)
        print(f"# {path}")
        for key, value in values.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
