import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from kadlocksizer import locked, measure
from kadlocksizer.errors import ToolError
from kadlocksizer.evaluate import TargetError, cell, chosen_corners
from kadlocksizer.files import csv_text

# Two samples whose running I0 agree this closely on both nodes at both references had the same devices.
SAME_CURRENT = 1e-12


class MismatchError(ToolError):
    pass


@dataclass(frozen=True)
class Sample:
    """One sample of the kit's mismatch at a corner, or the corner without mismatch where the seed is None.
    The running figures are those of the locked ring at the smallest and the largest reference."""

    corner: str
    seed: int
    core_current: float
    f0: float
    i_osc: float
    probes: int
    running: tuple

    @property
    def label(self):
        return seed_label(self)

    @property
    def running_dc(self):
        return sum(run.i0[side] for run in self.running for side in ("a", "b")) / (2 * len(self.running))

    @property
    def strongest(self):
        """The running figures at the reference where the larger node's I1 is larger."""
        return max(self.running, key=lambda run: max(run.i1.values()))

    @property
    def fundamental_ratio(self):
        return max(self.strongest.i1.values()) / self.i_osc


@dataclass(frozen=True)
class Row:
    sample: Sample
    dc_change: float
    centre_offset: float


@dataclass(frozen=True)
class CornerResult:
    """The samples of one corner. The centre shift per ampere is that of the free-running ring without
    mismatch with a known DC current into both stage-1 nodes."""

    corner: str
    shift_per_ampere: float
    nominal: Sample
    samples: tuple

    def rows(self):
        rows = []
        for item in (self.nominal, *self.samples):
            change = item.running_dc - self.nominal.running_dc
            rows.append(Row(item, change, change * self.shift_per_ampere))
        return rows


# SEED CHECK
def running_i0(sample):
    return tuple(run.i0[side] for run in sample.running for side in ("a", "b"))


def check_seeds(corner, figures):
    """Fails where two samples of a corner gave the same currents, as they do when the seed does not reach
    the devices. figures maps each sample's seed to its running I0 of both nodes at each reference."""
    if len(figures) < 2:
        raise MismatchError(f"{corner}: {len(figures)} sample, so the seeds cannot be compared")
    for seed, values in figures.items():
        if not values or not all(math.isfinite(value) for value in values):
            raise MismatchError(f"{corner}: seed {seed} has a running I0 that is not a finite number")
    for (first, one), (second, other) in combinations(figures.items(), 2):
        if len(one) != len(other):
            raise MismatchError(f"{corner}: seeds {first} and {second} have unequal counts of running I0")
        if all(abs(a - b) <= SAME_CURRENT for a, b in zip(one, other)):
            raise MismatchError(f"{corner}: seeds {first} and {second} gave the same running I0 on both nodes "
                                f"within {SAME_CURRENT:g} A, so the seeds did not change the devices")


# WORST SAMPLES
def spur_rank(run):
    """Rises as the spur gets worse. A ring that does not lock ranks above every spur, by its drift."""
    return (1, run.drift) if not run.locked else (0, run.spur_dbc)


def worst_spur(samples):
    return max(((item, run) for item in samples for run in item.running), key=lambda pair: spur_rank(pair[1]))


def largest_fundamental(samples):
    return max(samples, key=lambda item: item.fundamental_ratio)


def largest_offset(rows):
    return max(rows, key=lambda row: abs(row.centre_offset))


# ONE SAMPLE
def seed_label(corner):
    return "none" if corner.seed is None else str(corner.seed)


def named(corner, step, *args):
    """A step of one sample, whose failure names the corner and the seed."""
    try:
        return step(corner, *args)
    except ToolError as error:
        raise MismatchError(f"{corner.name} seed {seed_label(corner)}: {error}") from error


def rest_current(corner, targets, front, netlist, first_current, folder):
    free, history = measure.current_for(targets["ring.frequency"], corner, targets["tool.kit"], netlist, front,
                                        first_current, targets["ring.stage3_load"], targets["ring.tolerance"],
                                        targets["ring.probes"], Path(folder) / "free")
    return free, len(history)


def locked_runs(corner, targets, front, netlist, free, folder):
    references = (targets["drive.smallest_reference"], targets["drive.largest_reference"])
    return tuple(locked.locked(corner, targets["tool.kit"], netlist, front, free.core_current, free.f0, references,
                               targets["ring.stage3_load"], Path(folder) / "locked"))


def shift_per_ampere(corner, targets, front, netlist, free, folder):
    current = targets["check.dc_current"]
    shift = measure.centre_shift(corner, targets["tool.kit"], netlist, front, free, current,
                                 targets["ring.stage3_load"], Path(folder) / "offset")
    return shift / current


def sample(corner, targets, front, netlist, first_current, folder, say, rest=None):
    """The core current for the targets' frequency with the front end at rest, then the locked ring."""
    label = seed_label(corner)
    free, probes = rest or named(corner, rest_current, targets, front, netlist, first_current, folder)
    say(f"{corner.name} seed {label}: {free.core_current * 1e6:.2f} uA gives {free.f0 / 1e9:.4f} GHz in "
        f"{probes} probes, I_osc {free.i_osc * 1e6:.1f} uA")
    runs = named(corner, locked_runs, targets, front, netlist, free, folder)
    say(f"{corner.name} seed {label}: spur " + ", ".join(f"{run.spur_text()} at {run.amplitude:g} V" for run in runs))
    return Sample(corner.name, corner.seed, free.core_current, free.f0, free.i_osc, probes, runs)


def run(targets, front, netlist, names, count, workers, folder, say):
    """Each corner without mismatch, then seeds 1 to count starting from its core current."""
    if count < 1:
        raise MismatchError(f"the sample count must be at least 1, not {count}")
    if workers < 1:
        raise MismatchError(f"the worker count must be at least 1, not {workers}")
    chosen = chosen_corners(targets, names)
    if not Path(netlist).is_file():
        raise TargetError(f"the ring's schematic netlist {netlist} is missing; run make schematics")
    front.values()
    folder = Path(folder)
    first = targets["ring.first_current"]

    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        rests = {}
        for corner in chosen:
            rests[pool.submit(named, corner, rest_current, targets, front, netlist, first,
                              folder / corner.name / "none")] = corner
        nominals, shifts, seeded = {}, {}, {}
        for future in as_completed(rests):
            corner = rests[future]
            free, probes = future.result()
            nominals[corner.name] = pool.submit(sample, corner, targets, front, netlist, first,
                                                folder / corner.name / "none", say, (free, probes))
            shifts[corner.name] = pool.submit(named, corner, shift_per_ampere, targets, front, netlist, free,
                                              folder / corner.name / "none")
            seeded[corner.name] = [
                pool.submit(sample, dataclasses.replace(corner, seed=seed), targets, front, netlist,
                            free.core_current, folder / corner.name / f"seed{seed}", say)
                for seed in range(1, count + 1)]
        results = []
        for corner in chosen:
            samples = tuple(future.result() for future in seeded[corner.name])
            nominal = nominals[corner.name].result()
            check_seeds(corner.name, {item.label: running_i0(item) for item in (nominal, *samples)})
            results.append(CornerResult(corner.name, shifts[corner.name].result(), nominal, samples))
        return results
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# REPORT
def spur_cell(run):
    return f"{run.spur_dbc:.2f}" if run.locked else f"not locked, {run.drift:.0f} degrees"


COLUMNS = [
    ("corner", "{}", lambda r: r.sample.corner),
    ("seed", "{}", lambda r: r.sample.label),
    ("core_current_ua", "{:.2f}", lambda r: r.sample.core_current * 1e6),
    ("probes", "{}", lambda r: r.sample.probes),
    ("f0_ghz", "{:.4f}", lambda r: r.sample.f0 / 1e9),
    ("i_osc_ua", "{:.2f}", lambda r: r.sample.i_osc * 1e6),
    ("spur_smallest_reference_dbc", "{}", lambda r: spur_cell(r.sample.running[0])),
    ("spur_largest_reference_dbc", "{}", lambda r: spur_cell(r.sample.running[-1])),
    ("running_i1_reference_v", "{:.2f}", lambda r: r.sample.strongest.amplitude),
    ("running_i1_ua", "{:.2f} / {:.2f}", lambda r: (r.sample.strongest.i1["a"] * 1e6,
                                                    r.sample.strongest.i1["b"] * 1e6)),
    ("running_i1_over_i_osc", "{:.3f}", lambda r: r.sample.fundamental_ratio),
    ("running_dc_ua", "{:+.2f}", lambda r: r.sample.running_dc * 1e6),
    ("running_dc_change_ua", "{:+.2f}", lambda r: r.dc_change * 1e6),
    ("centre_offset_pct", "{:+.3f}", lambda r: r.centre_offset * 100),
]


def report_csv(results):
    return csv_text([name for name, _, _ in COLUMNS],
                    [[cell(form, value(row)) for _, form, value in COLUMNS] for result in results
                     for row in result.rows()])


def summary_line(result):
    samples = (result.nominal, *result.samples)
    spur_sample, spur_run = worst_spur(samples)
    strong = largest_fundamental(samples)
    offset = largest_offset(result.rows())
    return " | ".join([
        result.corner,
        f"{result.shift_per_ampere * 1e-6 * 100:+.4f}",
        f"{spur_cell(spur_run)} at {spur_run.amplitude:g} V",
        spur_sample.label,
        f"{strong.fundamental_ratio:.3f}",
        strong.label,
        f"{offset.centre_offset * 100:+.3f}",
        offset.sample.label,
    ])


def report_markdown(results, targets, command):
    lines = [
        "# Front end under mismatch",
        "",
        f"Made by `{command}`. Each row is one sample of the kit's mismatch models at a corner, drawn with a "
        f"fixed seed, and seed none is the corner without mismatch.",
        "",
        f"Each sample takes the core current that gives {targets['ring.frequency'] / 1e9:g} GHz with the front end "
        f"at rest, starting from the core current without mismatch. The ring then runs locked at its f0 through the "
        f"front end at the smallest and the largest reference, {targets['drive.smallest_reference']:g} V and "
        f"{targets['drive.largest_reference']:g} V. The spur is that of the stage-3 difference, and the running "
        f"currents are those that the front end delivers into each stage-1 node (a / b) of the locked ring. I1 is "
        f"shown at the reference where the larger node's is larger.",
        "",
        "The running DC is the mean I0 of both nodes over both references, and its change is taken against the "
        "sample without mismatch. The centre offset is that change times the corner's centre shift per uA, which "
        f"the free-running ring without mismatch gives with {targets['check.dc_current'] * 1e6:g} uA into both "
        "stage-1 nodes.",
        "",
        "| " + " | ".join(name for name, _, _ in COLUMNS) + " |",
        "|" + "---|" * len(COLUMNS),
    ]
    for result in results:
        for row in result.rows():
            lines.append("| " + " | ".join(cell(form, value(row)) for _, form, value in COLUMNS) + " |")
    lines += [
        "",
        "## Worst sample at each corner",
        "",
        "A ring that does not lock counts as the worst spur.",
        "",
        "| Corner | Centre shift (%/uA) | Worst spur (dBc) | Seed | Largest running I1 / I_osc | Seed | "
        "Largest centre offset (%) | Seed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {summary_line(result)} |" for result in results]
    return "\n".join(lines) + "\n"
