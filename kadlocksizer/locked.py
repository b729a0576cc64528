import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import measure, proof, runner
from kadlocksizer.measure import MeasureError

SPUR_PERIODS = proof.MEASURED_PERIODS
SETTLE_PERIODS = 24
RUN_STEP = 5e-12

# Channel currents of the harmonic generator into each stage-1 node, each with the sign that makes it
# current delivered to the node, as measure.STAGE1_DRIVERS does for the ring's own devices.
HARMONIC_DEVICES = {
    side: {
        f"@m.xclipper_{side}.xmmp.msky130_fd_pr__pfet_01v8[id]": 1,
        f"@m.xclipper_{side}.xmmn.msky130_fd_pr__nfet_01v8[id]": -1,
        f"@m.xclipper_{side}.xmxp.msky130_fd_pr__pfet_01v8[id]": 1,
        f"@m.xclipper_{side}.xmxn.msky130_fd_pr__nfet_01v8[id]": -1,
    }
    for side in ("a", "b")
}
THREE_PHASE_DEVICES = {
    side: {
        f"@m.xinjector_{side}{k}.xm{device}.msky130_fd_pr__{kind}fet_01v8[id]": sign
        for k in range(3) for device, kind, sign in (("mp", "p", 1), ("mn", "n", -1))
    }
    for side in ("a", "b")
}


def harmonic_devices(phases):
    return THREE_PHASE_DEVICES if phases == 3 else HARMONIC_DEVICES


@dataclass(frozen=True)
class Running:
    """The harmonic generator's net currents into each stage-1 node of the locked ring, and the spur. A ring
    that does not lock at f0 has no spur, and its currents are those of the drifting ring."""

    amplitude: float
    drift: float
    spur_dbc: float
    i0: dict
    i1: dict
    i3: dict

    @property
    def locked(self):
        return self.drift < proof.LOCK_DRIFT_DEGREES

    def spur_text(self):
        return f"{self.spur_dbc:.1f} dBc" if self.locked else f"not locked, {self.drift:.0f} degrees of drift"


# COHERENT SPECTRUM
def spur_dbc(time, signal, reference, start):
    """The tone at the reference against the carrier at three times it, in dBc."""
    spectrum = measure.coherent_spectrum(time, signal, reference, start, SPUR_PERIODS)
    tone, carrier = abs(spectrum[SPUR_PERIODS]), abs(spectrum[3 * SPUR_PERIODS])
    # Rounding leaves about 1e-16 of the largest component in an empty bin.
    floor = 1e-9 * float(np.max(np.abs(spectrum[1:])))
    if carrier <= floor or tone <= floor:
        raise MeasureError("the window has no carrier or no tone at the reference, so the spur is undefined")
    return 20 * math.log10(tone / carrier)


def harmonics(time, current, reference, start):
    spectrum = measure.coherent_spectrum(time, current, reference, start, SPUR_PERIODS)
    return float(spectrum[0].real), float(abs(spectrum[SPUR_PERIODS])), float(abs(spectrum[3 * SPUR_PERIODS]))


# LOCKED RING
def amplitude_steps(amplitudes, boundaries):
    """PWL of the drive amplitude, each value held over its segment and stepped in 10 ps at its end."""
    points = [f"0 {amplitudes[0]:.6g}"]
    for index, time in enumerate(boundaries):
        points.append(f"{time:.9e} {amplitudes[index]:.6g}")
        points.append(f"{time + 10e-12:.9e} {amplitudes[index + 1]:.6g}")
    return " ".join(points)


def locked_deck(corner, kit, netlist, front, core_current, f0, amplitudes, stage3_load):
    segments = [proof.Segment(SETTLE_PERIODS + SPUR_PERIODS, 0.0, 0.0, judged=True) for _ in amplitudes]
    plan = proof.schedule(f0, segments)
    ends = np.cumsum([segment.periods for segment in segments])
    saves = ["v(stage3_a)", "v(stage3_b)"] + [device for side in harmonic_devices(front.phases).values()
                                               for device in side]
    deck = measure.render(
        "injected_ring.sp.j2", corner=corner, header=corners_module.header(corner, kit),
        netlist=Path(netlist).resolve(), **front.values(), core_current=f"{core_current:.6g}",
        amplitude=amplitude_steps([front.drive_amplitude(value) for value in amplitudes], plan.samples[ends[:-1]]),
        phase=plan.phase,
        stage3_load=f"{stage3_load:.6g}", saves=saves, step=f"{RUN_STEP:g}",
        stop=f"{plan.stop + proof.TAIL_RING_PERIODS / f0:.9e}")
    return deck, plan


def analyse_locked(result, plan, f0, amplitudes, phases=1):
    time = result.vector("time")
    proof.check_reference(time, result.vector("v(phase)"), plan.samples)
    errors = proof.phase_error(time, result.vector("v(stage1_a)") - result.vector("v(stage1_b)"), plan.samples)
    output = result.vector("v(stage3_a)") - result.vector("v(stage3_b)")
    reference = f0 / 3
    figures = []
    for amplitude, (first, last) in zip(amplitudes, plan.windows):
        window = errors[first:last + 1]
        if np.any(np.isnan(window)):
            raise MeasureError(f"{result.folder}: the ring's phase is unknown in the window at {amplitude:g} V")
        drift = float(np.ptp(window))
        start = plan.samples[first]
        currents = {}
        for side, devices in harmonic_devices(phases).items():
            current = sum(sign * result.vector(f"i({device})") for device, sign in devices.items())
            currents[side] = harmonics(time, current, reference, start)
        figures.append(Running(
            amplitude=amplitude, drift=drift,
            spur_dbc=spur_dbc(time, output, reference, start) if drift < proof.LOCK_DRIFT_DEGREES else None,
            i0={side: value[0] for side, value in currents.items()},
            i1={side: value[1] for side, value in currents.items()},
            i3={side: value[2] for side, value in currents.items()},
        ))
    return figures


def locked(corner, kit, netlist, front, core_current, f0, amplitudes, stage3_load, folder):
    """The ring locked at f0 through the harmonic generator, one segment for each drive amplitude."""
    deck, plan = locked_deck(corner, kit, netlist, front, core_current, f0, amplitudes, stage3_load)
    result = runner.run(runner.Job("locked", Path(folder), deck))
    return analyse_locked(result, plan, f0, amplitudes, front.phases)
