import csv
import io
import math
import re
import resource
import time
from dataclasses import dataclass
from pathlib import Path

from kadlocksizer import evaluate, locked, runner
from kadlocksizer.errors import ToolError
from kadlocksizer.files import csv_text

# The benches' step and largest step
STEP = 5e-12
LARGEST_STEP = 10e-12
# The second run pays the same model load for almost no transient.
LOAD_LENGTH_NS = 1.0
TRAN_LINE = re.compile(r"^\.tran\s.*$", re.M)
REPORT_COLUMNS = {"core_current_ua": 1e-6, "f0_ghz": 1e9}


class SimTimeError(ToolError):
    pass


@dataclass(frozen=True)
class Timing:
    corner: str
    length_ns: float
    cpu: float
    wall: float

    @property
    def cpu_per_ns(self):
        return self.cpu / self.length_ns


# INPUTS
def check_length(length_ns):
    if not math.isfinite(length_ns) or length_ns <= LOAD_LENGTH_NS:
        raise SimTimeError(f"the simulated length must exceed the {LOAD_LENGTH_NS:g} ns of the model-load run, "
                           f"not {length_ns:g} ns")


def check_positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise SimTimeError(f"the {name} must be a positive number, not {value}")


def report_row(path, corner):
    """The core current in amperes and f0 in hertz of the corner's row in a tool report."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimTimeError(f"{path}: cannot read the tool report ({error.strerror})") from error
    reader = csv.DictReader(io.StringIO(text))
    rows = list(reader)
    missing = [name for name in ("corner", *REPORT_COLUMNS) if name not in (reader.fieldnames or [])]
    if missing:
        raise SimTimeError(f"{path}: the tool report has no column {', '.join(missing)}")
    matches = [row for row in rows if row["corner"] == corner]
    if not matches:
        raise SimTimeError(f"{path}: the tool report has no row for corner {corner}; run make report")
    if len(matches) > 1:
        raise SimTimeError(f"{path}: the tool report has {len(matches)} rows for corner {corner}")
    values = []
    for name, scale in REPORT_COLUMNS.items():
        text = matches[0][name]
        try:
            value = float(text)
        except (TypeError, ValueError) as error:
            raise SimTimeError(f"{path}: {name} of corner {corner} is not a number ({text!r})") from error
        if not math.isfinite(value) or value <= 0:
            raise SimTimeError(f"{path}: {name} of corner {corner} must be positive, not {text}")
        values.append(value * scale)
    return tuple(values)


# DECK
def with_stop(deck, length_ns):
    text, count = TRAN_LINE.subn(f".tran {STEP:g} {length_ns * 1e-9:.9e} 0 {LARGEST_STEP:g}", deck)
    if count != 1:
        raise SimTimeError(f"the locked deck has {count} .tran lines, not one")
    return text


def timed_deck(corner, kit, netlist, front, core_current, f0, reference, stage3_load, length_ns):
    """The tool's locked deck at the one reference amplitude, with as many of its segments as cover the run,
    and the benches' step."""
    check_length(length_ns)
    check_positive("f0", f0)
    segment = (locked.SETTLE_PERIODS + locked.SPUR_PERIODS) * 3 / f0
    count = max(1, math.ceil(length_ns * 1e-9 / segment))
    deck, _ = locked.locked_deck(corner, kit, netlist, front, core_current, f0, [reference] * count, stage3_load)
    return with_stop(deck, length_ns)


# TIMED RUNS
def timing(corner, length_ns, cpu, wall):
    if not (cpu > 0 and wall > 0):
        raise SimTimeError(f"{corner}: the {length_ns:g} ns run took {cpu:g} s of CPU and {wall:g} s of wall, "
                           f"so its time is unknown")
    return Timing(corner, length_ns, cpu, wall)


def timed_run(job, corner, length_ns):
    """CPU seconds of the ngspice process, user and system, and the wall seconds of the run including reading
    its waveform file."""
    # RUSAGE_CHILDREN sums every child this process has waited for, so the runs go one at a time.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    runner.run(job)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return timing(corner, length_ns, cpu, wall)


def without_load(run, load):
    """The run past the model-load run, which pays the same model load."""
    length = run.length_ns - load.length_ns
    cpu = run.cpu - load.cpu
    if length <= 0:
        raise SimTimeError(f"{run.corner}: the {run.length_ns:g} ns run is no longer than the "
                           f"{load.length_ns:g} ns model-load run")
    if cpu <= 0:
        raise SimTimeError(f"{run.corner}: the {run.length_ns:g} ns run took no more CPU than the "
                           f"{load.length_ns:g} ns model-load run, so the cost per ns is unknown")
    return Timing(run.corner, length, cpu, run.wall - load.wall)


def time_corner(targets, front, netlist, name, report, core_current, f0, length_ns, folder):
    """The locked run of length_ns, the model-load run and their difference. A core current or f0 of None
    comes from the corner's row in the tool report."""
    check_length(length_ns)
    corner, = evaluate.chosen_corners(targets, [name])
    if not Path(netlist).is_file():
        raise SimTimeError(f"the ring's schematic netlist {netlist} is missing; run make schematics")
    if core_current is None or f0 is None:
        reported = report_row(report, name)
        core_current = reported[0] if core_current is None else core_current
        f0 = reported[1] if f0 is None else f0
    check_positive("core current", core_current)
    check_positive("f0", f0)

    reference, _, _ = evaluate.references(corner, targets)
    deck = timed_deck(corner, targets["tool.kit"], netlist, front, core_current, f0, reference,
                      targets["ring.stage3_load"], length_ns)

    folder = Path(folder) / name
    run = timed_run(runner.Job("locked", folder / "locked", deck), name, length_ns)
    load = timed_run(runner.Job("locked", folder / "model_load", with_stop(deck, LOAD_LENGTH_NS)), name,
                     LOAD_LENGTH_NS)
    return run, load, without_load(run, load)


# REPORT
def report_csv(run, load, difference, command):
    rows = (("locked", run), ("model load", load), ("without model load", difference))
    return csv_text(["run", "corner", "simulated_ns", "cpu_s", "wall_s", "cpu_s_per_ns", "command"],
                    [[label, timing.corner, f"{timing.length_ns:g}", f"{timing.cpu:.2f}", f"{timing.wall:.2f}",
                      f"{timing.cpu_per_ns:.4f}", command] for label, timing in rows])


def summary(run, load, difference):
    return (f"{run.corner}: {run.length_ns:g} ns, {run.cpu:.1f} s CPU, {run.wall:.1f} s wall, "
            f"{run.cpu_per_ns:.3f} s CPU per ns; {difference.cpu_per_ns:.3f} s CPU per ns without the model load "
            f"of {load.cpu:.1f} s CPU in the {load.length_ns:g} ns run")
