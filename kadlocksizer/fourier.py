import math
from dataclasses import dataclass

import numpy as np

from kadlocksizer.errors import ToolError

SAMPLES = 4096


class CurveError(ToolError):
    pass


@dataclass(frozen=True)
class Harmonics:
    amplitude: float
    i0: float
    i1: float
    i3: float

    @property
    def ratio(self):
        if self.i1 == 0:
            raise CurveError("the fundamental is zero, so I3/I1 is undefined")
        return abs(self.i3) / abs(self.i1)


def check_curve(voltages, currents, source="transfer curve"):
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape:
        raise CurveError(f"{source}: voltages and currents differ in shape")
    if voltages.size < 3:
        raise CurveError(f"{source}: {voltages.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise CurveError(f"{source}: holds a value that is not a finite number")
    if np.any(np.diff(voltages) <= 0):
        raise CurveError(f"{source}: the voltages do not rise strictly")
    return voltages, currents


def harmonics(voltages, currents, bias, amplitude, source="transfer curve"):
    """Cosine coefficients of i(bias + A cos t): i = I0 + I1 cos t + I3 cos 3t + ..."""
    voltages, currents = check_curve(voltages, currents, source)
    if amplitude <= 0:
        raise CurveError(f"{source}: the drive amplitude must be positive, not {amplitude}")
    low, high = bias - amplitude, bias + amplitude
    reach = 1e-9 * max(1.0, abs(low), abs(high))
    if low < voltages[0] - reach or high > voltages[-1] + reach:
        raise CurveError(f"{source}: a drive of {bias:g} V plus or minus {amplitude:g} V leaves the "
                         f"swept range {voltages[0]:g} V to {voltages[-1]:g} V")
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    drive = np.clip(bias + amplitude * np.cos(phase), voltages[0], voltages[-1])
    result = coefficients(voltages, currents, drive)
    return Harmonics(amplitude=amplitude, i0=result.i0, i1=result.i1, i3=result.i3)


def coefficients(voltages, currents, drive):
    """I0, I1 and I3 of the current over one period of drive samples, which start at its fundamental's peak."""
    phase = 2 * math.pi * np.arange(drive.size) / drive.size
    current = np.interp(np.clip(drive, voltages[0], voltages[-1]), voltages, currents)

    # Rounding noise of the sum is set to zero so that a flat curve has no fundamental.
    floor = 1e-12 * float(np.max(np.abs(current)))

    def coefficient(values):
        value = float(np.mean(values))
        return 0.0 if abs(value) <= floor else value

    return Harmonics(
        amplitude=float(2 * np.mean(drive * np.cos(phase))),
        i0=coefficient(current),
        i1=coefficient(2 * current * np.cos(phase)),
        i3=coefficient(2 * current * np.cos(3 * phase)),
    )


def check_drives(voltages, drives, source="transfer curve"):
    """Drive waveforms as rows of samples over one period, each finite and inside the swept range."""
    drives = np.asarray(drives, dtype=float)
    if drives.ndim != 2 or drives.shape[1] < 16 or not np.all(np.isfinite(drives)):
        raise CurveError(f"{source}: the drive waveform needs at least 16 finite samples of one period")
    reach = 1e-9 * max(1.0, float(np.max(np.abs(drives))))
    if drives.min() < voltages[0] - reach or drives.max() > voltages[-1] + reach:
        raise CurveError(f"{source}: the drive from {drives.min():g} V to {drives.max():g} V leaves the swept range "
                         f"{voltages[0]:g} V to {voltages[-1]:g} V")
    return drives


def harmonics_of_shape(voltages, currents, shape, source="transfer curve"):
    """Cosine coefficients of i(v(t)) for one period of a drive waveform v, sampled uniformly from the peak
    of its fundamental, so that a pure cosine gives the same figures as harmonics()."""
    voltages, currents = check_curve(voltages, currents, source)
    shape = np.asarray(shape, dtype=float)
    if shape.ndim != 1:
        raise CurveError(f"{source}: the drive waveform needs at least 16 finite samples of one period")
    shape = check_drives(voltages, shape[np.newaxis, :], source)[0]
    result = coefficients(voltages, currents, shape)
    if result.amplitude <= 0:
        raise CurveError(f"{source}: the drive waveform does not start at the peak of its fundamental")
    return result


def harmonics_of_shapes(voltages, currents, shapes, source="transfer curve", pairs=()):
    """I0, I1 and I3 of the sum of i(v_k(t)) over the drives v_k of one node's injectors, each sampled over
    one period on the first drive's time axis from the peak of that drive's fundamental. Each of pairs adds
    a further curve with its own drives, as the pfet half of an injector driven apart from its nfet half.
    The sum's phase is free, so I1 is a magnitude and I3 a magnitude with the sign of its cosine part."""
    terms = [(currents, shapes)] + list(pairs)
    current = 0.0
    for curve, drives in terms:
        sweep, curve = check_curve(voltages, curve, source)
        drives = check_drives(sweep, drives, source)
        if drives.shape[1] != np.shape(shapes)[1]:
            raise CurveError(f"{source}: the drive waveforms differ in length")
        current = current + sum(np.interp(np.clip(drive, sweep[0], sweep[-1]), sweep, curve) for drive in drives)
    shapes = np.asarray(shapes, dtype=float)
    phase = 2 * math.pi * np.arange(shapes.shape[1]) / shapes.shape[1]
    amplitude = float(2 * np.mean(shapes[0] * np.cos(phase)))
    if amplitude <= 0:
        raise CurveError(f"{source}: the first drive waveform does not start at the peak of its fundamental")
    floor = 1e-12 * float(np.max(np.abs(current)))
    first = 2 * np.mean(current * np.exp(-1j * phase))
    third = 2 * np.mean(current * np.exp(-3j * phase))
    mean = float(np.mean(current))
    return Harmonics(
        amplitude=amplitude,
        i0=0.0 if abs(mean) <= floor else mean,
        i1=0.0 if abs(first) <= floor else float(abs(first)),
        i3=0.0 if abs(third) <= floor else float(math.copysign(abs(third), third.real)),
    )


def read_curve(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read the transfer curve ({error.strerror})") from error
    voltages, currents = [], []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text or text.lower().startswith("v"):
            continue
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected a voltage and a current, got '{line}'")
        try:
            voltages.append(float(fields[0]))
            currents.append(float(fields[1]))
        except ValueError as error:
            raise CurveError(f"{path}:{number}: not a number in '{line}'") from error
    return check_curve(voltages, currents, str(path))
