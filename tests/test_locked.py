import math

import numpy as np
import pytest

from kadlocksizer import locked, measure

REFERENCE = 400e6


def record(periods, start=3e-9, tone=0.1, carrier=1.0, offset=0.2, points=400):
    time = np.linspace(0, start + periods / REFERENCE, int((start * REFERENCE + periods) * points) + 1)
    signal = (offset + carrier * np.sin(2 * math.pi * 3 * REFERENCE * time + 0.4)
              + tone * np.cos(2 * math.pi * REFERENCE * time + 1.1)
              + 0.05 * np.sin(2 * math.pi * 2 * REFERENCE * time))
    return time, signal


def test_spur_of_a_known_tone():
    time, signal = record(16)
    assert locked.spur_dbc(time, signal, REFERENCE, 3e-9) == pytest.approx(-20.0, abs=0.01)


def test_spur_of_a_tone_above_the_carrier_is_positive():
    time, signal = record(16, tone=2.0)
    assert locked.spur_dbc(time, signal, REFERENCE, 3e-9) == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_window_one_period_short_fails():
    time, signal = record(15)
    with pytest.raises(measure.MeasureError, match="15.00 of the 16 periods"):
        locked.spur_dbc(time, signal, REFERENCE, 3e-9)


def test_window_that_starts_before_the_record_fails():
    time, signal = record(16)
    with pytest.raises(measure.MeasureError, match="of the 16 periods"):
        locked.spur_dbc(time + 4e-9, signal, REFERENCE, 3e-9)


def test_garbled_record_fails():
    time, signal = record(16)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        locked.spur_dbc(time, signal, REFERENCE, 3e-9)


def test_record_without_a_carrier_fails():
    time, signal = record(16, carrier=0.0)
    with pytest.raises(measure.MeasureError, match="no carrier"):
        locked.spur_dbc(time, signal, REFERENCE, 3e-9)


def test_running_harmonics_of_a_known_current():
    time = np.linspace(0, 60e-9, 60001)
    current = 5e-6 + 20e-6 * np.sin(2 * math.pi * REFERENCE * time) + 12e-6 * np.cos(2 * math.pi * 3 * REFERENCE * time)
    i0, i1, i3 = locked.harmonics(time, current, REFERENCE, 10e-9)
    assert i0 == pytest.approx(5e-6, rel=1e-4)
    assert i1 == pytest.approx(20e-6, rel=1e-4)
    assert i3 == pytest.approx(12e-6, rel=1e-4)


def test_amplitude_steps_hold_each_value_to_its_boundary():
    text = locked.amplitude_steps((0.54, 0.66), [100e-9])
    pairs = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert pairs[:, 1].tolist() == [0.54, 0.54, 0.66]
    assert pairs[1, 0] == pytest.approx(100e-9) and pairs[2, 0] > pairs[1, 0]


@pytest.mark.parametrize("drift, locked_now", [(9.99, True), (10.0, False)])
def test_a_ring_that_drifts_ten_degrees_has_no_spur(drift, locked_now):
    run = locked.Running(amplitude=0.36, drift=drift, spur_dbc=-30.0 if locked_now else None,
                         i0={"a": 0.0, "b": 0.0}, i1={"a": 0.0, "b": 0.0}, i3={"a": 0.0, "b": 0.0})
    assert run.locked is locked_now
    assert run.spur_text() == ("-30.0 dBc" if locked_now else "not locked, 10 degrees of drift")
