import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ubrix.char import fixture
from ubrix.errors import UbrixError, UsageError

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "runs"
CONFIG = fixture.CONFIG
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
TRAILER = re.compile(r"^(\s+\w+=\s*\S+)*$")  # targ= trig= at= after a measured value
# failed measures as ngspice 45 prints them
FAILED = (
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.IGNORECASE),
    re.compile(r"^\s*measure\s+'([^']+)'\s+failed", re.IGNORECASE),
    re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*(\S+)\s*=\s*failed\s*$", re.IGNORECASE),
)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\b", re.IGNORECASE)  # reported per name through FAILED
ERROR = re.compile(r"\b(Error|ERROR)\b")  # measure names are lower case in the output
# The rusage report at the end of a batch run has one line that reads like a result.
REPORT = re.compile(r"^\s*Stack\s*=\s*\d+\s*bytes\.?\s*$")
INCLUDES_FIXTURE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?fixture\.inc[\"']?\s*$", re.IGNORECASE | re.MULTILINE)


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


def write_fixture(folder, config):
    """fixture.inc from the configuration's bias table; returns why it could not be written, or None."""
    path = folder / "fixture.inc"
    path.unlink(missing_ok=True)
    try:
        lines = fixture.func_lines(config)
    except fixture.FixtureError as error:
        return str(error)
    path.write_text("\n".join(lines) + "\n")
    return None


def parse(text, want=(), may_fail=(), source="ngspice output"):
    """`name = value` lines of ngspice output as floats.

    A failed measure or an unreadable value stops with MeasureError unless its name is in `may_fail`,
    and every name in `want` must have a value.
    """
    wanted = [name.lower() for name in want]
    allowed = {name.lower() for name in may_fail}
    values, trouble = {}, []
    for line in text.splitlines():
        if REPORT.match(line):
            continue
        failed = next((match for match in (pattern.match(line) for pattern in FAILED) if match), None)
        if failed:
            name = failed.group(1).lower()
            values.pop(name, None)
            trouble.append((name, f"measure {name} failed in ngspice"))
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        first, _, rest = match.group(2).partition(" ")
        try:
            number = float(first)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or (rest and not TRAILER.match(" " + rest)):
            values.pop(name, None)
            trouble.append((name, f"cannot read '{line.strip()}'"))
            continue
        values[name] = number

    problems = []
    for name, problem in trouble:
        if name not in allowed or (name in wanted and name not in values):
            problems.append(problem)
    troubled = {name for name, _ in trouble}
    problems += [f"{name} is not in the ngspice output" for name in wanted
                 if name not in values and name not in troubled]
    if problems:
        raise MeasureError(f"{source}: " + "; ".join(dict.fromkeys(problems)))
    return values


def run(deck, want=(), worker=None, folder=None, timeout=None, may_fail=(), source=None):
    """Simulate `deck` (text) in batch mode and return its `name = value` results."""
    ngspice_folder = kit()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceNotFound("ngspice is not on PATH")

    folder = Path(folder) if folder else RUNS / f"w{worker if worker is not None else os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    source = source or folder / "deck.sp"
    write_init(folder, ngspice_folder)
    missing_fixture = write_fixture(folder, CONFIG)
    if missing_fixture and INCLUDES_FIXTURE.search(deck):
        raise fixture.FixtureError(f"{source} includes fixture.inc, which could not be written: {missing_fixture}")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{source}: ngspice ran past {timeout} s in {folder}") from exc
    text = done.stdout + "\n" + done.stderr
    (folder / "deck.out").write_text(text)

    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not MEASURE_ERROR.match(line)]
    if errors or done.returncode:
        detail = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise SimulationError(f"{source}: ngspice failed in {folder}: {detail}")
    return parse(text, want, may_fail, source)


def run_all(tasks, workers):
    """Run (corner name, key, function, arguments) tasks on a pool of `workers`; results by corner, then key.

    The first failure stops the rest and is raised.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(corner, key, pool.submit(function, *arguments)) for corner, key, function, arguments in tasks]
        try:
            results = {}
            for corner, key, future in futures:
                results.setdefault(corner, {})[key] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def main(argv):
    if not argv:
        raise UsageError("usage: python -m ubrix.char.runner DECK.sp...")
    decks = [(path, Path(path).read_text()) for path in argv]
    for path, text in decks:
        values = run(text, folder=RUNS / Path(path).stem, source=path)
        print(f"# {path}")
        for key, value in values.items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    import sys

    from ubrix.cli import guarded

    sys.exit(guarded("ubrix.char.runner", main))
