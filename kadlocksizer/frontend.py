import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import locked, measure, proof, runner
from kadlocksizer.errors import ToolError
from kadlocksizer.measure import MeasureError

REST_PERIODS = 8
SETTLE_PERIODS = 24
WINDOW_PERIODS = 16
SHAPE_POINTS = 256
RUN_STEP = 5e-12
# The inputs of one node's harmonic generator whose means the DC sweep holds, by drive phases
DRIVE_NODES = {
    1: {"drive_n": "v(drive_na)", "drive_p": "v(drive_pa)", "cancel_n": "v(cancel_na)", "cancel_p": "v(cancel_pa)"},
    3: {"drive_n": "v(drive_na0)", "drive_p": "v(drive_pa0)"},
}
# The nfet drives of both nodes with the phase that each should have against the first, in degrees. Drive k
# of a three-phase front end lags the first by 120 k degrees, and node b's drives are node a's inverted.
DRIVE_PHASES = {
    1: {"v(drive_na)": 0.0, "v(drive_nb)": 180.0},
    3: {"v(drive_na0)": 0.0, "v(drive_na1)": -120.0, "v(drive_na2)": -240.0,
        "v(drive_nb0)": 180.0, "v(drive_nb1)": 60.0, "v(drive_nb2)": -60.0},
}
# Settling of the drive after the reference starts: within these of its final amplitude and phase
SETTLED_AMPLITUDE = 0.02
SETTLED_PHASE_DEGREES = 0.5
# The nfet and pfet drives of both nodes, of which the slowest sets the settling
SETTLING_DRIVES = {
    1: tuple(f"v(drive_{kind}{side})" for side in "ab" for kind in "np"),
    3: tuple(f"v(drive_{kind}{side}{k})" for side in "ab" for kind in "np" for k in range(3)),
}
# The reference source and the far end of its series resistance
REFERENCE_VECTORS = ("v(reference)", "v(ref)")
# Largest mean current out of the reference source, in amperes, at rest or under drive
REFERENCE_CURRENT_LIMIT = 1e-6


class ReferenceCurrentError(ToolError):
    pass


@dataclass(frozen=True)
class Drive:
    """What the reference buffer delivers to one side's clipper at one reference amplitude."""

    reference: float
    amplitude: float
    shape: tuple
    means: dict
    supply: float
    shapes: tuple = ()
    phase_error: float = 0.0
    pfet_shapes: tuple = ()
    reference_current: float = None

    def node_shapes(self):
        """The drive of each of one node's injectors over one period, on the first drive's time axis."""
        return self.shapes or (self.shape,)

    def node_pfet_shapes(self):
        """The drive of each injector's pfet clipping device, on the same axis, where it has one of its own."""
        return self.pfet_shapes or self.node_shapes()


@dataclass(frozen=True)
class BufferRun:
    rest: dict
    rest_supply: float
    drives: list
    settle_ns: float
    rest_reference_current: float = None
    reference_current: float = None


def settling(time, signal, frequency, start, stop, name="the drive"):
    """Time from start until the fundamental, taken over each period, stays within SETTLED_AMPLITUDE of its
    final amplitude and SETTLED_PHASE_DEGREES of its final phase."""
    periods = int(round((stop - start) * frequency))
    if periods < 2:
        raise MeasureError(f"the driven record of {name} is shorter than two reference periods")
    values = [measure.coherent_spectrum(time, signal, frequency, start + index / frequency, 1, SHAPE_POINTS)[1]
              for index in range(periods)]
    final = values[-1]
    if abs(final) == 0:
        raise MeasureError(f"{name} has no fundamental at the end of the record")
    settled = 0
    for index, value in enumerate(values):
        amplitude = abs(abs(value) / abs(final) - 1)
        phase = abs(math.degrees(np.angle(value / final)))
        if amplitude > SETTLED_AMPLITUDE or phase > SETTLED_PHASE_DEGREES:
            settled = index + 1

    # The last period is the final value itself, so settling there means no settling within the record.
    if settled >= periods - 1:
        raise MeasureError(f"{name} has not settled before the last of the {periods} reference periods of "
                           f"its record")
    return settled / frequency


def slowest_settling(time, result, names, frequency, start, stop):
    """The settling of the slowest of the named drives."""
    return max(settling(time, result.vector(name), frequency, start, stop, name) for name in names)


def reference_current(time, result, resistance, frequency, start, periods):
    """Mean current out of the reference source over whole reference periods from start."""
    drop = result.vector(REFERENCE_VECTORS[0]) - result.vector(REFERENCE_VECTORS[1])
    return float(measure.coherent_spectrum(time, drop, frequency, start, periods)[0].real) / resistance


def reference_current_miss(corner, current):
    """A line for a corner whose mean current out of the reference source exceeds the limit, else None."""
    if current is None or not math.isfinite(current):
        raise ReferenceCurrentError(f"{corner}: the mean current out of the reference source is unknown")
    if abs(current) <= REFERENCE_CURRENT_LIMIT:
        return None
    return (f"evaluate miss: the mean current out of the reference source at {corner} is {current * 1e6:+.3f} uA, "
            f"beyond the {REFERENCE_CURRENT_LIMIT * 1e6:g} uA limit")


def shape_of(time, signal, frequency, start, periods, reference=None):
    """One period of the waveform less its mean, averaged over the periods and started where the fundamental
    of the reference waveform, by default its own, peaks, so that that fundamental is a cosine."""
    points = np.arange(periods * SHAPE_POINTS) / (frequency * SHAPE_POINTS)

    def period(vector):
        values = np.interp(start + points, time, vector).reshape(periods, SHAPE_POINTS).mean(axis=0)
        return values - values.mean()

    values = period(signal)
    spectrum = np.fft.rfft(values if reference is None else period(reference))
    turn = -np.angle(spectrum[1]) / (2 * math.pi)
    index = (np.arange(SHAPE_POINTS) + turn * SHAPE_POINTS) % SHAPE_POINTS
    return tuple(float(value) for value in np.interp(index, np.arange(SHAPE_POINTS + 1),
                                                     np.append(values, values[0])))


def phase_error(time, result, phases, frequency, start, periods):
    """Largest distance in degrees of a drive's fundamental from its phase against the first drive."""
    values = {name: measure.coherent_spectrum(time, result.vector(name), frequency, start, periods)[periods]
              for name in DRIVE_PHASES[phases]}
    if any(abs(value) == 0 for value in values.values()):
        raise MeasureError(f"{result.folder}: a drive has no fundamental, so its phase is undefined")
    first = next(iter(values.values()))
    return max(abs(math.remainder(math.degrees(np.angle(value / first)) - DRIVE_PHASES[phases][name], 360.0))
               for name, value in values.items())


def saved_vectors(phases):
    return sorted(set(DRIVE_NODES[phases].values()) | set(DRIVE_PHASES[phases]) | set(SETTLING_DRIVES[phases])
                  | set(REFERENCE_VECTORS))


def buffer_plan(reference_frequency, references):
    """The reference's schedule, at rest and then at each amplitude, and the index of each segment's end."""
    segments = [proof.Segment(REST_PERIODS, 0.0, 0.0)]
    segments += [proof.Segment(SETTLE_PERIODS + WINDOW_PERIODS, 0.0, 0.0, judged=True) for _ in references]
    plan = proof.schedule(3 * reference_frequency, segments)
    return plan, np.cumsum([segment.periods for segment in segments])


def buffer_deck(corner, kit, front, node_voltage, reference_frequency, references):
    plan, ends = buffer_plan(reference_frequency, references)
    amplitudes = (0.0,) + tuple(references)
    deck = measure.render(
        "buffer_run.sp.j2", corner=corner, header=corners_module.header(corner, kit), **front.values(),
        node_voltage=f"{node_voltage:.6g}", phase=plan.phase, saves=saved_vectors(front.phases),
        amplitude=locked.amplitude_steps(amplitudes, plan.samples[ends[:-1]]), step=f"{RUN_STEP:g}",
        stop=f"{plan.stop + 1 / (3 * reference_frequency):.9e}")
    return deck, plan, ends


def analyse_buffer(result, plan, ends, reference_frequency, references, front):
    phases = front.phases
    time = result.vector("time")
    proof.check_reference(time, result.vector("v(phase)"), plan.samples)
    supply = -result.vector("i(vvdd)")
    nodes = DRIVE_NODES[phases]
    first_drive = result.vector(nodes["drive_n"])

    def mean(vector, start, stop):
        uniform = np.linspace(start, stop, 4096)
        return float(np.mean(np.interp(uniform, time, vector)))

    rest_start, rest_stop = plan.samples[ends[0] // 2], plan.samples[ends[0]]
    rest = {key: mean(result.vector(name), rest_start, rest_stop) for key, name in nodes.items()}
    rest_current = reference_current(time, result, front.source_resistance, reference_frequency, rest_start,
                                     ends[0] - ends[0] // 2)
    drives = []
    for reference, (first, last) in zip(references, plan.windows):
        start, stop = plan.samples[first], plan.samples[last]
        shapes = pfet_shapes = ()
        if phases == 3:
            shapes, pfet_shapes = (tuple(shape_of(time, result.vector(f"v(drive_{kind}a{k})"), reference_frequency,
                                                  start, WINDOW_PERIODS, first_drive) for k in range(3))
                                   for kind in ("n", "p"))
        drives.append(Drive(
            reference=reference,
            amplitude=float(abs(measure.coherent_spectrum(time, first_drive, reference_frequency,
                                                          start, WINDOW_PERIODS)[WINDOW_PERIODS])),
            shape=shape_of(time, first_drive, reference_frequency, start, WINDOW_PERIODS),
            means={key: mean(result.vector(name), start, stop) for key, name in nodes.items()},
            supply=mean(supply, start, stop),
            shapes=shapes,
            pfet_shapes=pfet_shapes,
            phase_error=phase_error(time, result, phases, reference_frequency, start, WINDOW_PERIODS),
            reference_current=reference_current(time, result, front.source_resistance, reference_frequency,
                                                start, last - first),
        ))
    settle = slowest_settling(time, result, SETTLING_DRIVES[phases], reference_frequency, plan.samples[ends[0]],
                              plan.samples[ends[1]])
    largest = max(abs(current) for current in [rest_current, *(drive.reference_current for drive in drives)])
    return BufferRun(rest=rest, rest_supply=mean(supply, rest_start, rest_stop), drives=drives,
                     settle_ns=settle * 1e9, rest_reference_current=rest_current, reference_current=largest)


def stand_in(front, references):
    """The ideal sines that stand in for the buffer, as if from a buffer run."""
    phase = 2 * math.pi * np.arange(SHAPE_POINTS) / SHAPE_POINTS
    drives = []
    for value in references:
        amplitude = front.drive_amplitude(value)
        shapes = ()
        if front.phases == 3:
            shapes = tuple(tuple(float(item) for item in amplitude * np.cos(phase - 2 * math.pi * k / 3))
                           for k in range(3))
        drives.append(Drive(reference=value, amplitude=amplitude,
                            shape=tuple(float(item) for item in amplitude * np.cos(phase)),
                            means=dict(front.bias), supply=None, shapes=shapes))
    return BufferRun(rest=dict(front.bias), rest_supply=None, drives=drives, settle_ns=None)


def drives_for(corner, kit, front, node_voltage, reference_frequency, references, folder):
    if front.buffer_netlist:
        return buffer_run(corner, kit, front, node_voltage, reference_frequency, references, folder)
    return stand_in(front, references)


def buffer_run(corner, kit, front, node_voltage, reference_frequency, references, folder):
    """The reference buffer and both clippers into stage-1 nodes held at node_voltage, at rest and then at
    each reference amplitude in turn."""
    if not references:
        raise MeasureError("the buffer run needs at least one reference amplitude")
    deck, plan, ends = buffer_deck(corner, kit, front, node_voltage, reference_frequency, references)
    result = runner.run(runner.Job("buffer", Path(folder), deck))
    return analyse_buffer(result, plan, ends, reference_frequency, references, front)
