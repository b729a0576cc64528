from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import lockrange, measure, proof
from kadlocksizer.errors import ToolError

ALLOWED_Q_ERROR = 0.10
ALLOWED_CENTRE_ERROR = 0.10
# Reference periods of the free-running phase record, and those skipped while the ring starts
CENTRE_RECORD_PERIODS = 40
CENTRE_SKIPPED_PERIODS = 8


class CheckError(ToolError):
    pass


@dataclass(frozen=True)
class Agreement:
    """A figure against the one it must agree with, as a fraction of the latter."""

    value: float
    against: float
    limit: float

    @property
    def error(self):
        return self.value / self.against - 1

    @property
    def passed(self):
        return abs(self.error) <= self.limit


@dataclass(frozen=True)
class QComparison(Agreement):
    below: float
    above: float
    half_width: float

    @property
    def implied(self):
        return self.value


@dataclass(frozen=True)
class CentreComparison(Agreement):
    current: float

    @property
    def measured(self):
        return self.value

    @property
    def predicted(self):
        return self.against


@dataclass(frozen=True)
class Outcome:
    corner: object
    free: measure.FreeRunning
    loop: measure.Loop
    injection: float
    below: proof.Edge
    above: proof.Edge
    core: dict
    centre: CentreComparison


# COMPARISONS
def compare_q(injection, i_osc, loop_q, first_edge, second_edge):
    """Implied Q = (I / I_osc) / (2 half-width) of a band whose edges are fractions of f0, in either order."""
    for name, value in (("the injected current", injection), ("I_osc", i_osc), ("the opened-loop Q", loop_q)):
        if not value > 0:
            raise CheckError(f"{name} must be positive, not {value}")
    below, above = sorted((first_edge, second_edge))
    if not below < 0 < above:
        raise CheckError(f"the edges {below:+.3%} and {above:+.3%} do not hold f0 between them")
    half_width = (above - below) / 2
    return QComparison((injection / i_osc) / (2 * half_width), loop_q, ALLOWED_Q_ERROR, below, above, half_width)


def compare_centre(current, predicted, measured):
    if predicted == 0:
        raise CheckError(f"the tool predicts no shift for {current * 1e6:g} uA, so the comparison is undecided")
    return CentreComparison(measured, predicted, ALLOWED_CENTRE_ERROR, current)


# FREE-RUNNING PHASE
def drift_shift(samples, errors, skipped=CENTRE_SKIPPED_PERIODS):
    """Fractional shift of the ring from three times the reference, from the slope of its sampled phase."""
    errors = np.asarray(errors, dtype=float)[skipped:]
    if errors.size < 4 or np.any(np.isnan(errors)):
        raise CheckError("the ring's phase is unknown in part of the record, so its frequency is undecided")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return slope / (3 * 360.0)


def measured_shift(corner, kit, netlist, front, free, current, stage3_load, folder):
    """Second simulation: the ring with a DC current into both stage-1 nodes and no AC injection, its phase
    sampled once per period of a reference at f0 / 3."""
    prediction = proof.Prediction(corner.name, free.core_current, free.f0, 0.0, 0.0)
    plan = proof.schedule(free.f0, [proof.Segment(CENTRE_RECORD_PERIODS, 0.0, 0.0)])
    deck = measure.render(
        "injected_ideal.sp.j2", corner=corner, header=corners_module.header(corner, kit),
        netlist=Path(netlist).resolve(), **front.values(), core_current=f"{prediction.core_current:.6g}",
        phase=plan.phase, stage3_load=f"{stage3_load:.6g}", step=f"{proof.RUN_STEP:g}",
        stop=f"{plan.stop + proof.TAIL_RING_PERIODS / free.f0:.9e}", amplitude="0", inject_dc=f"{current:.6g}")
    result = measure.runner.run(measure.runner.Job("centre", Path(folder), deck))
    time = result.vector("time")
    proof.check_reference(time, result.vector("v(phase)"), plan.samples)
    errors = proof.phase_error(time, result.vector("v(stage1_a)") - result.vector("v(stage1_b)"), plan.samples)
    return drift_shift(plan.samples, errors)


# CHECK
def check(targets, front, netlist, folder, say):
    corner_name = targets["check.corner"]
    table = corners_module.load(targets["tool.corners_file"])
    if corner_name not in table:
        raise CheckError(f"{targets['tool.corners_file']} has no corner {corner_name}")
    if not Path(netlist).is_file():
        raise CheckError(f"the ring's schematic netlist {netlist} is missing; run make schematics")
    corner = table[corner_name]
    kit, load = targets["tool.kit"], targets["ring.stage3_load"]
    folder = Path(folder)

    free, _ = measure.current_for(targets["ring.frequency"], corner, kit, netlist, front, targets["ring.first_current"],
                                  load, targets["ring.tolerance"], targets["ring.probes"], folder / "free")
    say(f"{corner.name}: {free.core_current * 1e6:.1f} uA gives {free.f0 / 1e9:.4f} GHz, I_osc {free.i_osc * 1e6:.2f} uA")
    loop = measure.loop(corner, kit, netlist, front, free, load, folder / "loop", targets["tool.workers"])
    say(f"{corner.name}: opened-loop Q {loop.q:.3f}")

    injection = targets["check.injection"]
    width = lockrange.half_width(injection, free.i_osc, free.f0, loop.q) / free.f0
    prediction = proof.Prediction(corner.name, free.core_current, free.f0, 0.0, width)

    def edge(side):
        injected = proof.Injected(corner, kit, netlist, front, prediction, load, folder / "inject" / side,
                                  template="injected_ideal.sp.j2", amplitude=f"{injection:.6g}", inject_dc="0")
        found = proof.find_edge(injected, side)
        return found, injected.core

    with ThreadPoolExecutor(max_workers=2) as pool:
        (below, core_below), (above, core_above) = pool.map(edge, ("below", "above"))
    core = {"f0": core_below.get(0.0), "below": core_below.get(round(below.low, 9)) if below.finished else None,
            "above": core_above.get(round(above.low, 9)) if above.finished else None}
    current = targets["check.dc_current"]
    predicted = measure.centre_shift(corner, kit, netlist, front, free, current, load, folder / "centre_tool")
    measured = measured_shift(corner, kit, netlist, front, free, current, load, folder / "centre_second")
    return Outcome(corner, free, loop, injection, below, above, core, compare_centre(current, predicted, measured))


def verdict_lines(outcome):
    """The comparison, and a line for each miss."""
    free, loop, injection, centre = outcome.free, outcome.loop, outcome.injection, outcome.centre
    misses = []
    comparison = None
    for edge in (outcome.below, outcome.above):
        if not edge.finished:
            misses.append(f"q-check miss: the {edge.side} edge under {injection * 1e6:g} uA is unfinished, {edge.note}")
    if not misses:
        comparison = compare_q(injection, free.i_osc, loop.q, outcome.below.measured, outcome.above.measured)
        if not comparison.passed:
            misses.append(f"q-check miss: implied Q {comparison.implied:.3f} against opened-loop Q {loop.q:.3f}, "
                          f"{comparison.error:+.1%}, beyond the {ALLOWED_Q_ERROR:.0%} limit")
    if not centre.passed:
        misses.append(f"q-check miss: {centre.current * 1e6:g} uA moves the ring {centre.measured:+.3%} in the second "
                      f"simulation against {centre.predicted:+.3%} predicted, {centre.error:+.1%}, beyond the "
                      f"{ALLOWED_CENTRE_ERROR:.0%} limit")
    return comparison, misses


def report_markdown(outcome, comparison, misses, command):
    free, loop, centre = outcome.free, outcome.loop, outcome.centre

    def edge_text(edge):
        if not edge.finished:
            return f"unfinished ({edge.note})"
        return f"{edge.measured:+.3%} (bracket {edge.low:+.3%} to {edge.high:+.3%}, {edge.runs} runs)"

    def core_text(key, edge=None):
        value = outcome.core.get(key)
        if value is None:
            return "not recorded"
        where = "" if edge is None else f" at {edge.low:+.3%}"
        return f"{value[0]:.4f} V{where}"

    lines = [
        "# Q and centre check",
        "",
        f"Made by `{command}` at {outcome.corner.name} on the schematic ring, with the harmonic generator at rest",
        "on the stage-1 nodes. Edges are distances from the free-running frequency f0.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| core current | {free.core_current * 1e6:.2f} uA |",
        f"| f0 | {free.f0 / 1e9:.5f} GHz |",
        f"| I_osc | {free.i_osc * 1e6:.2f} uA |",
        f"| free-running mean core voltage, held in the opened loop | {free.core_voltage:.4f} V |",
        f"| opened-loop Q, core held | {loop.q:.3f} |",
        "| core voltage in the opened loop at the drive offsets "
        f"{', '.join(f'{offset:+.0%}' for offset in measure.LOOP_OFFSETS)} | "
        f"{' '.join(f'{value:.4f}' for value in loop.core)} V |",
        f"| ideal injection at f0 | {outcome.injection * 1e6:g} uA into stage1_a, antiphase into stage1_b |",
        f"| lower edge | {edge_text(outcome.below)} |",
        f"| upper edge | {edge_text(outcome.above)} |",
        f"| locked core voltage at f0 | {core_text('f0')} |",
        f"| locked core voltage at the last locked step below | {core_text('below', outcome.below)} |",
        f"| locked core voltage at the last locked step above | {core_text('above', outcome.above)} |",
    ]
    if comparison is not None:
        lines += [
            f"| measured half-width | {comparison.half_width:.3%} |",
            f"| implied Q | {comparison.implied:.3f} |",
            f"| implied against opened-loop Q | {comparison.error:+.1%}, limit {ALLOWED_Q_ERROR:.0%} |",
        ]
    lines += [
        f"| known DC current into each stage-1 node | {centre.current * 1e6:g} uA |",
        f"| shift predicted by the tool | {centre.predicted:+.3%} |",
        f"| shift from the sampled phase | {centre.measured:+.3%} |",
        f"| second simulation against prediction | {centre.error:+.1%}, limit {ALLOWED_CENTRE_ERROR:.0%} |",
        "",
        "Verdict: " + ("pass." if not misses else "miss."),
    ]
    lines += [f"- {line}" for line in misses]
    return "\n".join(lines) + "\n"
