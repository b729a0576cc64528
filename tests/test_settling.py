import math
from pathlib import Path

import numpy as np
import pytest

from kadlocksizer import frontend, measure, runner

FREQUENCY = 400e6
PERIODS = 40
NAMES = ("v(drive_na0)", "v(drive_pb1)", "v(drive_nb2)")


def drives(settle_periods):
    """Drives 10% short of their final amplitude until the given period, then at it. A settling period of
    None makes the amplitude rise linearly from zero over the whole record instead."""
    time = np.linspace(0, PERIODS / FREQUENCY, PERIODS * 400 + 1)
    turns = time * FREQUENCY
    vectors = {"time": time}
    for name, settle in settle_periods.items():
        amplitude = 0.3 * turns / PERIODS if settle is None else np.where(turns < settle, 0.27, 0.3)
        vectors[name] = 0.5 + amplitude * np.sin(2 * math.pi * turns)
    return runner.Result("buffer", Path("."), "", vectors)


def slowest(result, names=NAMES):
    return frontend.slowest_settling(result.vector("time"), result, names, FREQUENCY, 0.0, PERIODS / FREQUENCY)


@pytest.mark.parametrize("settle", [(6, 12, 18), (18, 12, 6)])
def test_settling_is_that_of_the_slowest_drive(settle):
    result = drives(dict(zip(NAMES, settle)))
    assert slowest(result) * FREQUENCY == pytest.approx(18)


@pytest.mark.parametrize("late", frontend.SETTLING_DRIVES[3])
def test_settling_covers_all_twelve_drives(late):
    names = frontend.SETTLING_DRIVES[3]
    assert len(set(names)) == 12 and set(names) <= set(frontend.saved_vectors(3))
    result = drives({name: 12 if name == late else 4 for name in names})
    assert slowest(result, names) * FREQUENCY == pytest.approx(12)


@pytest.mark.parametrize("late", [None, PERIODS - 1])
def test_drive_that_has_not_settled_before_the_last_period_fails(late):
    result = drives({"v(drive_na0)": 6, "v(drive_pb1)": late, "v(drive_nb2)": 12})
    with pytest.raises(measure.MeasureError, match=r"v\(drive_pb1\) has not settled"):
        slowest(result)


def test_drive_that_settles_one_period_before_the_last_passes():
    result = drives({"v(drive_na0)": 6, "v(drive_pb1)": PERIODS - 2, "v(drive_nb2)": 12})
    assert slowest(result) * FREQUENCY == pytest.approx(PERIODS - 2)


def test_missing_drive_fails():
    result = drives(dict(zip(NAMES, (6, 12, 18))))
    del result.vectors["v(drive_nb2)"]
    with pytest.raises(runner.SimulationError, match=r"v\(drive_nb2\)"):
        slowest(result)
