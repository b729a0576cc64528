import math
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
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
# The first run of a sweep stops here, and a second goes on to the cap only if the ring is still locked.
FIRST_REACH = 1.5
SWEEP_REACH = 3.0
CENTRE_FRACTION = 0.1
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


class Stopped(ProofError):
    pass


class Injected:
    """The ring under one kind of injection, run over a schedule of reference segments."""

    def __init__(self, corner, kit, netlist, front, prediction, stage3_load, folder, template="injected_ring.sp.j2",
                 stop=None, **values):
        self.corner, self.kit, self.netlist, self.front = corner, kit, netlist, front
        self.prediction, self.stage3_load, self.template, self.values = prediction, stage3_load, template, values
        self.folder = Path(folder)
        self.stop = stop
        self.count = 0
        self.core = {}

    def run(self, segments):
        if self.stop is not None and self.stop.is_set():
            raise Stopped("stopped after an earlier miss")
        plan = schedule(self.prediction.f0, segments)
        deck = measure.render(
            self.template, corner=self.corner, header=corners_module.header(self.corner, self.kit),
            netlist=Path(self.netlist).resolve(), **self.front.values(),
            core_current=f"{self.prediction.core_current:.6g}", phase=plan.phase,
            stage3_load=f"{self.stage3_load:.6g}", step=f"{RUN_STEP:g}",
            stop=f"{plan.stop + TAIL_RING_PERIODS / self.prediction.f0:.9e}", **self.values)
        self.count += 1
        result = runner.run(runner.Job("injected", self.folder / f"run{self.count}", deck))
        time = result.vector("time")
        check_reference(time, result.vector("v(phase)"), plan.samples)
        errors = phase_error(time, result.vector("v(stage1_a)") - result.vector("v(stage1_b)"), plan.samples)
        verdicts = judge(errors, plan.windows)
        # Mean core voltage over each judged window, by offset, where the deck saves it
        if "v(core)" in result.vectors:
            judged = [segment for segment in segments if segment.judged]
            for segment, verdict, (first, last) in zip(judged, verdicts, plan.windows):
                uniform = np.linspace(plan.samples[first], plan.samples[last], 4096)
                self.core[round(segment.start, 9)] = (float(np.mean(np.interp(uniform, time, result.vector("v(core)")))),
                                                      verdict)
        return verdicts


def hold(offset):
    return Segment(SETTLE_PERIODS + MEASURED_PERIODS, offset, offset, judged=True)


def reach(prediction, edge, factor):
    """How far a sweep goes on the edge's side: factor times the predicted edge's distance from f0, or from
    the predicted centre where that goes further. A band whose centre lies well off f0 has one edge close to
    f0, and a cap of a few times that distance could stop short of a true edge that the relation misses."""
    sign = 1 if edge.side == "above" else -1
    return max(factor * abs(edge.predicted), sign * prediction.centre + factor * prediction.half_width)


def find_edge(injected, side):
    """The edge on one side, bracketed by a stepped sweep from the predicted centre and refined by bisection.
    The sweep's first run reaches FIRST_REACH and a second run, only while still locked, SWEEP_REACH."""
    prediction = injected.prediction
    sign = 1 if side == "above" else -1
    edge = Edge(side, prediction.above if side == "above" else prediction.below)
    step = prediction.half_width / STEPS_PER_HALF_WIDTH
    offsets = []
    offset = prediction.centre
    while sign * offset < reach(prediction, edge, SWEEP_REACH):
        offset += sign * step
        offsets.append(offset)
    first = [value for value in offsets if sign * value <= reach(prediction, edge, FIRST_REACH)] or offsets[:1]
    rest = offsets[len(first):]

    centre = Segment(CENTRE_PERIODS, prediction.centre, prediction.centre, judged=True)
    verdicts = injected.run([centre] + [hold(value) for value in first])
    edge.runs = injected.count
    if not verdicts[0]:
        edge.note = "did not lock at the centre"
        return edge
    steps = verdicts[1:]
    if all(steps) and rest:
        verdicts = injected.run([centre, Segment(RAMP_PERIODS, prediction.centre, first[-1]), hold(first[-1])]
                                + [hold(value) for value in rest])
        edge.runs = injected.count
        if not (verdicts[0] and verdicts[1]):
            edge.note = f"lost lock on the way to {first[-1]:+.3%}, which the sweep had found locked"
            return edge
        steps += verdicts[2:]
    unlocked = [index for index, locked in enumerate(steps) if not locked]
    if not unlocked:
        edge.note = f"still locked at {offsets[-1]:+.3%}, the cap of the sweep"
        return edge
    index = unlocked[0]
    edge.low = offsets[index - 1] if index > 0 else prediction.centre
    edge.high = offsets[index]

    for _ in range(BISECTIONS):
        if abs(edge.high - edge.low) < BRACKET_FRACTION * abs(edge.predicted):
            edge.finished = True
            break
        middle = (edge.low + edge.high) / 2
        segments = [centre]
        if edge.low != prediction.centre:
            segments.append(Segment(RAMP_PERIODS, prediction.centre, edge.low))
        segments.append(hold(edge.low))
        segments.append(hold(middle))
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


# COMPARISON
def centre_agrees(below, above, predicted_centre):
    """Where the measured band's centre lies more than CENTRE_FRACTION of its half-width from f0, the
    predicted centre must lie on the same side."""
    low, high = sorted((below, above))
    centre, half = (low + high) / 2, (high - low) / 2
    return abs(centre) <= CENTRE_FRACTION * half or centre * predicted_centre > 0


def edge_miss(corner, edge):
    """The line that the comparison prints for an edge that misses, or None."""
    if not edge.finished:
        return f"proof miss: {corner} {edge.side} edge unfinished, {edge.note}"
    if edge.error > ALLOWED_ERROR:
        return (f"proof miss: {corner} {edge.side} edge measured {edge.measured:+.3%} against {edge.predicted:+.3%} "
                f"predicted, {edge.error:.1%} off, over the {ALLOWED_ERROR:.0%} limit")
    return None


def centre_miss(corner, sides, prediction):
    below, above = sides["below"].measured, sides["above"].measured
    if centre_agrees(below, above, prediction.centre):
        return None
    return (f"proof miss: {corner} band centre measured {(below + above) / 2:+.3%}, more than a tenth of the "
            f"half-width {(above - below) / 2:.3%} from f0, predicted {prediction.centre:+.3%} on the other side")


def predictions(reports):
    result = []
    for report in reports:
        width = lockrange.half_width(abs(report.own.i3), report.i_osc, report.f0, report.q) / report.f0
        result.append(Prediction(report.corner, report.core_current, report.f0, report.centre_shift, width))
    return result


def prove(targets, front, netlist, reports, folder, workers, say, keep_going=False):
    """Both edges at each corner. Unless keep_going, the first miss stops every sweep that has not
    finished, and the runs in flight end before it returns."""
    table = corners_module.load(targets["tool.corners_file"])
    stop = threading.Event()
    expected = {}
    jobs = []
    for report, prediction in zip(reports, predictions(reports)):
        expected[report.corner] = prediction
        for side in ("below", "above"):
            injected = Injected(table[report.corner], targets["tool.kit"], netlist, front, prediction,
                                targets["ring.stage3_load"], Path(folder) / report.corner / side, stop=stop,
                                amplitude=f"0 {front.drive_amplitude(report.reference):.6g}", saves=[])
            jobs.append((report.corner, side, injected))

    def work(job):
        corner, side, injected = job
        try:
            return find_edge(injected, side)
        except Stopped:
            return None
        except ToolError as error:
            return Edge(side, injected.prediction.above if side == "above" else injected.prediction.below,
                        runs=injected.count, note=str(error))

    edges, misses = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(work, job): job for job in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                corner, side, _ = pending.pop(future)
                edge = future.result()
                if edge is None:
                    continue
                edges.setdefault(corner, {})[side] = edge
                if edge.finished:
                    say(f"{corner} {side}: {edge.measured:+.3%} measured against {edge.predicted:+.3%} predicted")
                lines = [edge_miss(corner, edge)]
                sides = edges[corner]
                if len(sides) == 2 and all(item.finished for item in sides.values()):
                    lines.append(centre_miss(corner, sides, expected[corner]))
                for line in filter(None, lines):
                    say(line)
                    misses.append(line)
            if misses and not keep_going:
                stop.set()
    return edges, misses


def passed(edges, misses):
    complete = all(len(sides) == 2 for sides in edges.values()) and bool(edges)
    return complete and not misses


# REPORT
def doubled_q_error(edge, prediction):
    doubled = prediction.half_width / 2
    predicted = prediction.centre + (doubled if edge.side == "above" else -doubled)
    return abs(edge.measured - predicted) / abs(predicted)


def table_rows(edges, reports):
    rows = []
    for prediction in predictions(reports):
        for side in ("below", "above"):
            edge = edges.get(prediction.corner, {}).get(side)
            if edge is None:
                rows.append({"corner": prediction.corner, "edge": side,
                             "predicted_pct": f"{(prediction.above if side == 'above' else prediction.below) * 100:+.3f}",
                             "measured_pct": "", "bracket_pct": "", "error_pct": "", "doubled_q_error_pct": "",
                             "runs": "", "verdict": "not run", "note": "stopped after an earlier miss"})
                continue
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


def centre_rows(edges, reports):
    rows = []
    for prediction in predictions(reports):
        sides = edges.get(prediction.corner, {})
        if len(sides) < 2 or not all(edge.finished for edge in sides.values()):
            continue
        below, above = sides["below"].measured, sides["above"].measured
        centre, half = (below + above) / 2, (above - below) / 2
        applies = abs(centre) > CENTRE_FRACTION * half
        rows.append({
            "corner": prediction.corner,
            "measured_centre_pct": f"{centre * 100:+.3f}",
            "measured_half_width_pct": f"{half * 100:.3f}",
            "predicted_centre_pct": f"{prediction.centre * 100:+.3f}",
            "predicted_half_width_pct": f"{prediction.half_width * 100:.3f}",
            "verdict": ("pass" if centre_agrees(below, above, prediction.centre) else "miss") if applies
            else "within a tenth of the half-width",
        })
    return rows


def markdown_table(header, rows):
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(row.values()) + " |" for row in rows])


def report_markdown(rows, centres, command):
    lines = [
        "# Tool proof",
        "",
        f"Made by `{command}`. Edges are distances from the free-running frequency f0, in percent.",
        f"Each measured edge is the midpoint of its final bracket. The limit on the error is {ALLOWED_ERROR:.0%}.",
        "The doubled-Q column compares the same measured edge with a prediction that uses twice the measured Q.",
        "",
    ]
    lines += markdown_table(["Corner", "Edge", "Predicted", "Measured", "Bracket", "Error", "Doubled-Q error", "Runs",
                             "Verdict", "Note"], rows)
    lines += [
        "",
        "Where the measured centre lies more than a tenth of the measured half-width from f0, the predicted",
        "centre must lie on the same side.",
        "",
    ]
    lines += markdown_table(["Corner", "Measured centre", "Measured half-width", "Predicted centre",
                             "Predicted half-width", "Verdict"], centres)
    return "\n".join(lines) + "\n"
