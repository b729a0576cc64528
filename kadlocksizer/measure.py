import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import runner
from kadlocksizer.errors import ToolError

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("kadlocksizer", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

# Devices whose drain is stage1_a in the ring's schematic: the stage-1 inverter of ring A and the
# coupler that drives stage1_a from ring B. The sign turns each channel current into current
# delivered to the node.
STAGE1_DRIVERS = {
    "mpa1.msky130_fd_pr__pfet_01v8": 1,
    "mna1.msky130_fd_pr__nfet_01v8": -1,
    "mpcb1.msky130_fd_pr__pfet_01v8": 1,
    "mncb1.msky130_fd_pr__nfet_01v8": -1,
}

FREE_STOP = 30e-9
FREE_SETTLE = 12e-9
FREE_STEP = 2e-12
RESAMPLE = 64
COHERENT_POINTS = 1024
SHAPE_POINTS = 128

# Drive offsets of the opened loop, as fractions of f0
LOOP_OFFSETS = (-0.04, -0.02, 0.0, 0.02, 0.04)
LOOP_SETTLE_PERIODS = 10
LOOP_MEASURED_PERIODS = 6


class MeasureError(ToolError):
    pass


@dataclass(frozen=True)
class FreeRunning:
    core_current: float
    f0: float
    i_osc: float
    core_voltage: float
    stage1_voltage: float
    periods: int
    stage3_a: tuple = ()
    stage3_b: tuple = ()


@dataclass(frozen=True)
class Loop:
    f_close: float
    q: float
    gain: float
    core: tuple = ()


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


# The reference buffer's cell by drive phases. With one phase each stage-1 node has a clipper with its
# canceller. With three, each node has three injectors driven 120 degrees apart, and node b's are driven
# in antiphase to node a's.
BUFFER_CELLS = {1: "ref_buffer", 3: "ref_buffer_three_phase"}
BUFFER_PORTS = " ".join(f"drive_n{side}{k} drive_p{side}{k}" for side in "ab" for k in range(3))


@dataclass(frozen=True)
class FrontEnd:
    """The harmonic generator's schematic netlist and what drives it: the reference buffer's schematic
    netlist, or without one ideal sines of gain times the reference about fixed biases."""

    clipper_netlist: Path
    buffer_netlist: Path = None
    reference_dc: float = 0.9
    source_resistance: float = 50.0
    gain: float = 1.0
    bias: dict = None
    stand_in_resistance: float = 0.0
    phases: int = 1

    def netlists(self):
        names = ["clipper_netlist"] + (["buffer_netlist"] if self.buffer_netlist else [])
        for name in names:
            if not Path(getattr(self, name)).is_file():
                raise MeasureError(f"the schematic netlist {getattr(self, name)} is missing; run make schematics")

    def values(self):
        self.netlists()
        if self.phases not in BUFFER_CELLS:
            raise MeasureError(f"the front end has {self.phases} drive phases; the tool knows 1 and 3")
        return {"phases": self.phases, "buffer_cell": BUFFER_CELLS[self.phases], "buffer_ports": BUFFER_PORTS,
                "clipper_netlist": Path(self.clipper_netlist).resolve(),
                "buffer_netlist": Path(self.buffer_netlist).resolve() if self.buffer_netlist else None,
                "reference_dc": f"{self.reference_dc:g}", "source_resistance": f"{self.source_resistance:g}",
                "bias": self.bias or {}, "stand_in_resistance": f"{self.stand_in_resistance:g}"}

    def drive_amplitude(self, reference):
        """The amplitude of the deck's sine: the reference's with the buffer, the drive's without it."""
        return reference if self.buffer_netlist else self.gain * reference


# FREE-RUNNING RING
def rising_crossings(time, signal):
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def coherent_spectrum(time, signal, frequency, start, periods, points=COHERENT_POINTS):
    """Amplitudes of the harmonics of frequency / periods over exactly that many periods of frequency from
    start. Bin k is the component at k / periods times frequency, and bin 0 holds the mean."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + periods / frequency
    slack = 1e-3 / (frequency * points)
    if time.size < 2 or time[0] > start + slack or time[-1] < stop - slack:
        covered = max(0.0, min(time[-1], stop) - max(time[0], start)) * frequency if time.size else 0.0
        raise MeasureError(f"the record covers {covered:.2f} of the {periods} periods that the coherent "
                           f"window needs")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the record holds a value that is not a finite number")
    uniform = start + np.arange(periods * points) / (frequency * points)
    values = np.interp(uniform, time, signal)
    spectrum = np.fft.rfft(values) * 2 / values.size
    spectrum[0] /= 2
    return spectrum


def fundamental(time, signal, start, stop, periods):
    """Amplitude of the component at periods / (stop - start) over that whole window."""
    spectrum = coherent_spectrum(time, signal, periods / (stop - start), start, periods, RESAMPLE)
    return float(abs(spectrum[periods]))


def analyse_free(result, core_current, settle=FREE_SETTLE):
    time = result.vector("time")
    differential = result.vector("v(stage1_a)") - result.vector("v(stage1_b)")
    edges = rising_crossings(time, differential)
    edges = edges[edges >= settle]
    if edges.size < 5:
        raise MeasureError(f"{result.folder}: {edges.size} rising edges after {settle * 1e9:g} ns, "
                           f"so the ring did not run")
    periods = edges.size - 1
    start, stop = edges[0], edges[-1]
    current = sum(sign * result.vector(f"i(@m.xring.x{device}[id])") for device, sign in STAGE1_DRIVERS.items())
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError(f"{result.folder}: no samples between the first and last measured edges")
    return FreeRunning(
        core_current=core_current,
        f0=periods / (stop - start),
        i_osc=fundamental(time, current, start, stop, periods),
        core_voltage=float(np.mean(np.interp(np.linspace(start, stop, 4096), time, result.vector("v(core)")))),
        stage1_voltage=float(np.mean(np.interp(np.linspace(start, stop, 4096), time, result.vector("v(stage1_a)")))),
        periods=periods,
        stage3_a=period_shape(time, result.vector("v(stage3_a)"), start, stop, periods),
        stage3_b=period_shape(time, result.vector("v(stage3_b)"), start, stop, periods),
    )


def period_shape(time, signal, start, stop, periods):
    """One period of the waveform, averaged over the measured periods."""
    phase = np.arange(periods * SHAPE_POINTS) / SHAPE_POINTS
    values = np.interp(start + phase * (stop - start) / periods, time, signal)
    return tuple(float(value) for value in values.reshape(periods, SHAPE_POINTS).mean(axis=0))


def free_deck(corner, kit, netlist, front, core_current, stage3_load, inject_dc=0.0):
    return render("ring_free.sp.j2", corner=corner, header=corners_module.header(corner, kit), **front.values(),
                  netlist=Path(netlist).resolve(), core_current=f"{core_current:.6g}",
                  inject_dc=f"{inject_dc:.6g}", stage3_load=f"{stage3_load:.6g}",
                  drivers=list(STAGE1_DRIVERS), step=f"{FREE_STEP:g}", stop=f"{FREE_STOP:g}")


def free_running(corner, kit, netlist, front, core_current, stage3_load, folder, inject_dc=0.0):
    deck = free_deck(corner, kit, netlist, front, core_current, stage3_load, inject_dc)
    result = runner.run(runner.Job("ring_free", Path(folder), deck))
    return analyse_free(result, core_current)


def centre_shift(corner, kit, netlist, front, free, current, stage3_load, folder):
    """Fractional shift of the free-running frequency with a DC current into both stage-1 nodes."""
    shifted = free_running(corner, kit, netlist, front, free.core_current, stage3_load, folder, current)
    return shifted.f0 / free.f0 - 1


def current_for(frequency, corner, kit, netlist, front, first_current, stage3_load, tolerance, probes, folder):
    """Secant search of the core current that gives the frequency, within a count of probes."""
    history = []
    current = first_current
    for probe in range(1, probes + 1):
        measured = free_running(corner, kit, netlist, front, current, stage3_load, Path(folder) / f"probe{probe}")
        history.append(measured)
        if abs(measured.f0 / frequency - 1) <= tolerance:
            return measured, history
        if len(history) == 1:
            current = current * frequency / measured.f0
        else:
            last, before = history[-1], history[-2]
            if last.f0 == before.f0:
                raise MeasureError(f"{corner.name}: the frequency does not move with the core current")
            slope = (last.f0 - before.f0) / (last.core_current - before.core_current)
            current = last.core_current + (frequency - last.f0) / slope
        if current <= 0:
            raise MeasureError(f"{corner.name}: the search for {frequency / 1e9:g} GHz asked for a core "
                               f"current of {current * 1e6:.1f} uA")
    closest = min(history, key=lambda item: abs(item.f0 - frequency))
    raise MeasureError(f"{corner.name}: {probes} probes did not bring the ring within {tolerance:.1%} of "
                       f"{frequency / 1e9:g} GHz; closest {closest.f0 / 1e9:.4f} GHz at "
                       f"{closest.core_current * 1e6:.1f} uA")


# OPENED LOOP
def loop_q(frequency, response):
    """Q = (w0 / 2) |d phi / d w| where the phase of the loop response first reaches a multiple of 360 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.shape != response.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop response needs at least 3 points at rising frequencies")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the loop response holds a zero or a value that is not finite")
    phase = np.unwrap(np.angle(response))
    turns = np.floor(phase / (2 * math.pi))
    changes = np.nonzero(np.diff(turns))[0]
    if changes.size == 0:
        raise MeasureError(f"the loop phase does not close between {frequency[0]:g} Hz and {frequency[-1]:g} Hz")
    low = changes[0]
    high = low + 1
    level = 2 * math.pi * max(turns[low], turns[high])
    fraction = (level - phase[low]) / (phase[high] - phase[low])
    f_close = frequency[low] + fraction * (frequency[high] - frequency[low])
    slope = np.gradient(phase, frequency)
    return Loop(
        f_close=float(f_close),
        q=float(f_close / 2 * abs(np.interp(f_close, frequency, slope))),
        gain=float(np.interp(f_close, frequency, np.abs(response))),
    )


def driven_response(time, driven, returned, frequency, periods):
    """Ratio of the fundamentals of the returned and the driven waveform over the last whole periods."""
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {periods} periods at {frequency:g} Hz")
    drive = coherent_spectrum(time, driven, frequency, start, periods, RESAMPLE)[periods]
    back = coherent_spectrum(time, returned, frequency, start, periods, RESAMPLE)[periods]
    if abs(drive) == 0:
        raise MeasureError(f"the drive has no component at {frequency:g} Hz")
    return back / drive


def replay(shape, frequency, periods):
    """PWL points that repeat one period of a waveform at a new frequency."""
    points = len(shape)
    pairs = []
    for period in range(periods):
        for index, value in enumerate(shape):
            pairs.append(f"{(period + index / points) / frequency:.6e} {value:.6f}")
    pairs.append(f"{periods / frequency:.6e} {shape[0]:.6f}")
    return " ".join(pairs)


# The stage-1 inverters of the ring's schematic, whose gates are cut from stage 3.
STAGE1_INVERTERS = {"xmpa1": "a", "xmna1": "a", "xmpb1": "b", "xmnb1": "b"}


def opened_ring(netlist_text):
    """The ring's subcircuit with the stage-1 gates on new ports and a replica of each stage-1 input."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"^\.subckt ring (.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the ring's netlist holds no .subckt ring")
    lines = [".subckt ring_opened " + match.group(1).strip() + " gate_a gate_b replica_a replica_b replica_core"]
    cut = set()
    for line in match.group(2).strip().splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in STAGE1_INVERTERS:
            side = STAGE1_INVERTERS[name]
            if words[2] != f"stage3_{side}":
                raise MeasureError(f"{words[0]} has its gate on {words[2]}, not stage3_{side}")
            # The replica draws its current from a copy of the core node, so that the ring's own core
            # current is not shared with it.
            replica = [f"{words[0]}_replica", f"replica_{side}"] + words[2:]
            replica[3] = "replica_core" if replica[3] == "core" else replica[3]
            words[2] = f"gate_{side}"
            lines.append(" ".join(replica))
            cut.add(name)
        lines.append(" ".join(words))
    if cut != set(STAGE1_INVERTERS):
        raise MeasureError(f"the ring's netlist lacks {', '.join(sorted(set(STAGE1_INVERTERS) - cut))}")
    lines.append(".ends ring_opened")
    return "\n".join(lines)


def loop_deck(corner, kit, netlist, front, free, frequency, stage3_load):
    periods = LOOP_SETTLE_PERIODS + LOOP_MEASURED_PERIODS
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read the ring's netlist ({error.strerror})") from error
    return render("ring_loop.sp.j2", corner=corner, header=corners_module.header(corner, kit), **front.values(),
                  opened=opened_ring(text), frequency=f"{frequency:.6g}", core_current=f"{free.core_current:.6g}",
                  core_voltage=f"{free.core_voltage:.6g}", stage3_load=f"{stage3_load:.6g}",
                  drive_a=replay(free.stage3_a, frequency, periods), drive_b=replay(free.stage3_b, frequency, periods),
                  step=f"{FREE_STEP:g}", stop=f"{periods / frequency:.6e}")


def analyse_loop_run(result, frequency):
    time = result.vector("time")
    driven = result.vector("v(gate_a)") - result.vector("v(gate_b)")
    returned = result.vector("v(stage3_a)") - result.vector("v(stage3_b)")
    return driven_response(time, driven, returned, frequency, LOOP_MEASURED_PERIODS)


def loop(corner, kit, netlist, front, free, stage3_load, folder, workers=1):
    frequencies = [free.f0 * (1 + offset) for offset in LOOP_OFFSETS]
    jobs = [runner.Job(f"ring_loop_{index}", Path(folder) / f"drive{index}",
                       loop_deck(corner, kit, netlist, front, free, frequency, stage3_load))
            for index, frequency in enumerate(frequencies)]
    results = runner.run_all(jobs, workers)
    response = [analyse_loop_run(results[job.name], frequency) for job, frequency in zip(jobs, frequencies)]
    core = tuple(mean_over_periods(results[job.name], "v(core)", frequency, LOOP_MEASURED_PERIODS)
                 for job, frequency in zip(jobs, frequencies))
    return dataclasses.replace(loop_q(frequencies, response), core=core)


def mean_over_periods(result, vector, frequency, periods):
    """Mean of a vector over the last whole periods of a run."""
    time = result.vector("time")
    uniform = np.linspace(time[-1] - periods / frequency, time[-1], periods * RESAMPLE)
    return float(np.mean(np.interp(uniform, time, result.vector(vector))))


# HARMONIC GENERATOR
def clipper_deck(corner, kit, front, node_voltage, means, sweep, step):
    return render("clipper_dc.sp.j2", corner=corner, header=corners_module.header(corner, kit),
                  **front.values(), node_voltage=f"{node_voltage:.6g}",
                  means={key: value if isinstance(value, str) else f"{value:.6g}" for key, value in means.items()},
                  sweep=sweep, step=step)


@dataclass(frozen=True)
class Transfer:
    """Current into a held stage-1 node against the drive, of the clipper with its canceller (net) and with
    its canceller switched off (bare). An injector has no canceller, and its nfet and pfet halves are swept
    apart (halves), because a buffer drives them with waveforms of their own."""

    drive: np.ndarray
    net: np.ndarray
    bare: np.ndarray
    halves: tuple = ()


def clipper_curve(corner, kit, front, node_voltage, means, folder, sweep=0.9, step=0.002):
    """The transfer with each input of the clipper at its mean in the buffer's run."""
    deck = clipper_deck(corner, kit, front, node_voltage, means, sweep, step)
    result = runner.run(runner.Job("clipper_dc", Path(folder), deck))
    drive = np.asarray(result.vector("v(v-sweep)"), dtype=float)
    first = np.asarray(result.vector("i(vnode)"), dtype=float)
    second = np.asarray(result.vector("i(vbare)"), dtype=float)
    if front.phases == 3:
        return Transfer(drive=drive, net=first + second, bare=first + second, halves=(first, second))
    return Transfer(drive=drive, net=first, bare=second)
