import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import lockrange, measure, runner
from kadlocksizer.errors import ToolError
from kadlocksizer.files import csv_text

# Reference periods of each part of a run
CENTRE_PERIODS = 32
RAMP_PERIODS = 16
SETTLE_PERIODS = 12
MEASURED_PERIODS = 16

LOCK_DRIFT_DEGREES = 10.0
STEPS_PER_HALF_WIDTH = 4
SWEEP_REACH = 4.0
BRACKET_FRACTION = 0.05
BISECTIONS = 8
ALLOWED_ERROR = 0.30
SAMPLES_PER_RAMP_PERIOD = 8
RUN_STEP = 10e-12
# The run goes on a little past the last sample, so that ring edges bracket it.
TAIL_RING_PERIODS = 3


class ProofError(ToolError):
    pass


@dataclass
class Segment:
    periods: int
    start: float
    end: float
    judged: bool = False


@dataclass
class Schedule:
    phase: str
    stop: float
    windows: list = field(default_factory=list)
    samples: np.ndarray = None


def reference(centre, offset):
    return centre * (1 + offset) / 3


def schedule(centre, segments):
    """PWL phase of the reference, the times where its phase is a whole number of turns, and the
    measured window of each judged segment as indices into those times. Every segment lasts a whole
    number of reference periods, a ramp's frequency moving linearly across it."""
    time, phase = 0.0, 0.0
    points = [(0.0, 0.0)]
    samples = [0.0]
    windows = []
    for segment in segments:
        if segment.periods < 1:
            raise ProofError(f"a segment needs at least one reference period, not {segment.periods}")
        low, high = reference(centre, segment.start), reference(centre, segment.end)
        duration = segment.periods / ((low + high) / 2)
        for turn in range(1, segment.periods + 1):
            if low == high:
                elapsed = turn / low
            else:
                # Solve low e + (high - low) e^2 / (2 duration) = turn for the elapsed time e.
                slope = (high - low) / duration
                elapsed = (math.sqrt(low * low + 2 * slope * turn) - low) / slope
            samples.append(time + elapsed)
            if low != high:
                for part in range(1, SAMPLES_PER_RAMP_PERIOD):
                    fraction = turn - 1 + part / SAMPLES_PER_RAMP_PERIOD
                    inner = (math.sqrt(low * low + 2 * slope * fraction) - low) / slope
                    points.append((time + inner, phase + 2 * math.pi * fraction))
            points.append((time + elapsed, phase + 2 * math.pi * turn))
        time += duration
        phase += 2 * math.pi * segment.periods
        if segment.judged:
            if segment.periods < MEASURED_PERIODS:
                raise ProofError("a judged segment is shorter than its measured periods")
            windows.append((len(samples) - 1 - MEASURED_PERIODS, len(samples) - 1))
    text = " ".join(f"{t:.9e} {p:.6f}" for t, p in points)
    return Schedule(phase=text, stop=time, windows=windows, samples=np.array(samples))


def phase_error(time, differential, samples):
    """Ring phase against three times the reference at each sample, in degrees."""
    edges = measure.rising_crossings(time, differential)
    if edges.size < 2:
        raise ProofError("the ring has fewer than two rising edges, so it did not run")
    inside = (samples >= edges[0]) & (samples <= edges[-1])
    ring = np.full(samples.shape, np.nan)
    ring[inside] = np.interp(samples[inside], edges, np.arange(edges.size)) * 360.0
    reference_turns = np.arange(samples.size) * 3 * 360.0
    return ring - reference_turns


def check_reference(time, phase, samples):
    """The simulator must have applied the scheduled phase: a whole turn at every sample, to the end."""
    if time[-1] < samples[-1] - 1e-12:
        raise ProofError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last step ends at "
                         f"{samples[-1] * 1e9:.3f} ns")
    applied = np.interp(samples, time, phase)
    expected = 2 * math.pi * np.arange(samples.size)
    worst = int(np.argmax(np.abs(applied - expected)))
    if abs(applied[worst] - expected[worst]) > 0.01:
        raise ProofError(f"the reference phase at {samples[worst] * 1e9:.3f} ns is {applied[worst]:.4f} rad, "
                         f"not the scheduled {expected[worst]:.4f} rad")


def judge(errors, windows):
    """For each window, whether the sampled phase stays within the drift limit."""
    verdicts = []
    for first, last in windows:
        window = errors[first:last + 1]
        if np.any(np.isnan(window)):
            raise ProofError(f"the ring's phase is unknown in the window of samples {first} to {last}")
        verdicts.append(float(np.ptp(window)) < LOCK_DRIFT_DEGREES)
    return verdicts


@dataclass(frozen=True)
class Prediction:
    corner: str
    core_current: float
    f0: float
    centre: float
    half_width: float

    @property
    def below(self):
        return self.centre - self.half_width

    @property
    def above(self):
        return self.centre + self.half_width


@dataclass
class Edge:
    side: str
    predicted: float
    low: float = None
    high: float = None
    finished: bool = False
    runs: int = 0
    note: str = ""

    @property
    def measured(self):
        return (self.low + self.high) / 2

    @property
    def error(self):
        return abs(self.measured - self.predicted) / abs(self.predicted)


class Injected:
    def __init__(self, corner, kit, netlist, clipper, prediction, amplitude, stage3_load, folder):
        self.corner, self.kit, self.netlist, self.clipper = corner, kit, netlist, clipper
        self.prediction, self.amplitude, self.stage3_load = prediction, amplitude, stage3_load
        self.folder = Path(folder)
        self.count = 0

    def run(self, segments):
        plan = schedule(self.prediction.f0, segments)
        deck = measure.render(
            "injected_ring.sp.j2", corner=self.corner, header=corners_module.header(self.corner, self.kit),
            netlist=Path(self.netlist).resolve(), clipper=self.clipper,
            core_current=f"{self.prediction.core_current:.6g}", amplitude=f"{self.amplitude:.6g}",
            phase=plan.phase, stage3_load=f"{self.stage3_load:.6g}", step=f"{RUN_STEP:g}",
            stop=f"{plan.stop + TAIL_RING_PERIODS / self.prediction.f0:.9e}")
        self.count += 1
        result = runner.run(runner.Job("injected", self.folder / f"run{self.count}", deck))
        time = result.vector("time")
        check_reference(time, result.vector("v(phase)"), plan.samples)
        errors = phase_error(time, result.vector("v(stage1_a)") - result.vector("v(stage1_b)"), plan.samples)
        return judge(errors, plan.windows)


def find_edge(injected, side):
    prediction = injected.prediction
    sign = 1 if side == "above" else -1
    edge = Edge(side, prediction.above if side == "above" else prediction.below)
    step = prediction.half_width / STEPS_PER_HALF_WIDTH
    reach = max(SWEEP_REACH * abs(edge.predicted), abs(prediction.centre) + SWEEP_REACH * prediction.half_width)
    offsets = []
    offset = prediction.centre
    while sign * offset < reach:
        offset += sign * step
        offsets.append(offset)

    centre = Segment(CENTRE_PERIODS, prediction.centre, prediction.centre, judged=True)
    steps = [Segment(SETTLE_PERIODS + MEASURED_PERIODS, value, value, judged=True) for value in offsets]
    verdicts = injected.run([centre] + steps)
    edge.runs = injected.count
    if not verdicts[0]:
        edge.note = "did not lock at the centre"
        return edge
    unlocked = [index for index, locked in enumerate(verdicts[1:]) if not locked]
    if not unlocked:
        edge.note = f"still locked at {offsets[-1]:+.3%}, the end of the sweep"
        return edge
    first = unlocked[0]
    edge.low = offsets[first - 1] if first > 0 else prediction.centre
    edge.high = offsets[first]

    for _ in range(BISECTIONS):
        if abs(edge.high - edge.low) < BRACKET_FRACTION * abs(edge.predicted):
            edge.finished = True
            break
        middle = (edge.low + edge.high) / 2
        segments = [centre]
        if edge.low != prediction.centre:
            segments.append(Segment(RAMP_PERIODS, prediction.centre, edge.low))
        segments.append(Segment(SETTLE_PERIODS + MEASURED_PERIODS, edge.low, edge.low, judged=True))
        segments.append(Segment(SETTLE_PERIODS + MEASURED_PERIODS, middle, middle, judged=True))
        verdicts = injected.run(segments)
        if not (verdicts[0] and verdicts[1]):
            edge.note = f"lost lock on the way to {edge.low:+.3%}, which the sweep had found locked"
            break
        if verdicts[2]:
            edge.low = middle
        else:
            edge.high = middle
    else:
        edge.finished = abs(edge.high - edge.low) < BRACKET_FRACTION * abs(edge.predicted)
        if not edge.finished:
            edge.note = f"{BISECTIONS} bisections left the bracket wider than {BRACKET_FRACTION:.0%} of the edge"
    edge.runs = injected.count
    return edge


def predictions(reports):
    result = []
    for report in reports:
        width = lockrange.half_width(abs(report.own.i3), report.i_osc, report.f0, report.q) / report.f0
        result.append(Prediction(report.corner, report.core_current, report.f0, report.centre_shift, width))
    return result


def prove(targets, sizes, netlist, reports, folder, workers, say):
    table = corners_module.load(targets["tool.corners_file"])
    jobs = []
    for report, prediction in zip(reports, predictions(reports)):
        for side in ("below", "above"):
            injected = Injected(table[report.corner], targets["tool.kit"], netlist, sizes["clipper"], prediction,
                                report.amplitude, targets["ring.stage3_load"], Path(folder) / report.corner / side)
            jobs.append((report.corner, side, injected))

    def work(job):
        corner, side, injected = job
        try:
            edge = find_edge(injected, side)
        except ToolError as error:
            edge = Edge(side, injected.prediction.above if side == "above" else injected.prediction.below,
                        runs=injected.count, note=str(error))
        say(f"{corner} {side}: " + (f"{edge.measured:+.3%} measured against {edge.predicted:+.3%} predicted"
                                    if edge.finished else edge.note))
        return corner, edge

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcome = list(pool.map(work, jobs))
    edges = {}
    for corner, edge in outcome:
        edges.setdefault(corner, {})[edge.side] = edge
    return edges


def passed(edges):
    return all(edge.finished and edge.error <= ALLOWED_ERROR for sides in edges.values() for edge in sides.values())


# REPORT
def doubled_q_error(edge, prediction):
    doubled = prediction.half_width / 2
    predicted = prediction.centre + (doubled if edge.side == "above" else -doubled)
    return abs(edge.measured - predicted) / abs(predicted)


def table_rows(edges, reports):
    rows = []
    for prediction in predictions(reports):
        for side in ("below", "above"):
            edge = edges[prediction.corner][side]
            row = {
                "corner": prediction.corner,
                "edge": side,
                "predicted_pct": f"{edge.predicted * 100:+.3f}",
                "measured_pct": f"{edge.measured * 100:+.3f}" if edge.low is not None else "",
                "bracket_pct": f"{edge.low * 100:+.3f} to {edge.high * 100:+.3f}" if edge.low is not None else "",
                "error_pct": f"{edge.error * 100:.1f}" if edge.finished else "",
                "doubled_q_error_pct": f"{doubled_q_error(edge, prediction) * 100:.1f}" if edge.finished else "",
                "runs": str(edge.runs),
                "verdict": ("pass" if edge.error <= ALLOWED_ERROR else "miss") if edge.finished else "unfinished",
                "note": edge.note,
            }
            rows.append(row)
    return rows


def report_csv(rows):
    return csv_text(list(rows[0]), [list(row.values()) for row in rows])


def report_markdown(rows, command):
    lines = [
        "# Tool proof",
        "",
        f"Made by `{command}`. Edges are distances from the free-running frequency f0, in percent.",
        f"Each measured edge is the midpoint of its final bracket. The limit on the error is {ALLOWED_ERROR:.0%}.",
        "The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.",
        "",
        "| Corner | Edge | Predicted | Measured | Bracket | Error | Doubled-Q error | Runs | Verdict | Note |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append("| " + " | ".join(row.values()) + " |")
    return "\n".join(lines) + "\n"
