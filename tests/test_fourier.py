import math
from pathlib import Path

import pytest

from kadlocksizer import fourier

CASES = Path(__file__).resolve().parent / "cases"


def curve(name):
    return fourier.read_curve(CASES / f"curve_{name}.csv")


def test_hard_limiter():
    result = fourier.harmonics(*curve("limiter"), bias=0.0, amplitude=0.5)
    assert result.i1 == pytest.approx(4 * 100e-6 / math.pi, rel=0.01)
    assert abs(result.i3) == pytest.approx(4 * 100e-6 / (3 * math.pi), rel=0.01)
    assert result.ratio == pytest.approx(1 / 3, rel=0.01)
    assert result.i0 == pytest.approx(0.0, abs=1e-7)


def test_cubic():
    amplitude = 0.8
    result = fourier.harmonics(*curve("cubic"), bias=0.0, amplitude=amplitude)
    assert result.i3 == pytest.approx(1e-3 * amplitude**3 / 4, rel=0.01)
    assert result.i1 == pytest.approx(3e-3 * amplitude**3 / 4, rel=0.01)


def test_straight_line_has_no_third_harmonic():
    result = fourier.harmonics(*curve("line"), bias=0.1, amplitude=0.6)
    assert result.i1 == pytest.approx(2e-4 * 0.6, rel=1e-3)
    assert abs(result.i3) < 1e-4 * result.i1
    assert result.i0 == pytest.approx(2e-4 * 0.1 + 1e-5, rel=1e-3)


def test_half_wave_rectified_sine():
    amplitude = 0.7
    result = fourier.harmonics(*curve("half_wave"), bias=0.0, amplitude=amplitude)
    peak = 1e-3 * amplitude
    assert result.i0 == pytest.approx(peak / math.pi, rel=0.01)
    assert result.i1 == pytest.approx(peak / 2, rel=0.01)


def test_linear_path_of_known_slope_takes_out_only_the_fundamental():
    amplitude, slope = 0.7, 4e-4
    voltages, currents = curve("half_wave")
    bare = fourier.harmonics(voltages, currents, 0.0, amplitude)
    net = fourier.harmonics(voltages, currents - slope * voltages, 0.0, amplitude)
    peak = 1e-3 * amplitude
    assert bare.i1 - net.i1 == pytest.approx(slope * amplitude, rel=1e-9)
    assert net.i1 == pytest.approx(peak / 2 - slope * amplitude, rel=0.01)
    assert net.i0 == pytest.approx(peak / math.pi, rel=0.01)
    # A half-wave rectified sine has no odd harmonic above the first.
    assert abs(net.i3) < 1e-3 * peak
    assert net.i3 == pytest.approx(bare.i3, abs=1e-15)


def test_linear_path_on_a_cubic():
    amplitude, slope = 0.8, 2e-4
    voltages, currents = curve("cubic")
    net = fourier.harmonics(voltages, currents - slope * voltages, 0.0, amplitude)
    assert net.i1 == pytest.approx(3e-3 * amplitude**3 / 4 - slope * amplitude, rel=0.01)
    assert net.i3 == pytest.approx(1e-3 * amplitude**3 / 4, rel=0.01)
    assert net.i0 == pytest.approx(0.0, abs=1e-9)


def test_drive_beyond_the_sweep_fails():
    with pytest.raises(fourier.CurveError, match="leaves the swept range"):
        fourier.harmonics(*curve("line"), bias=0.5, amplitude=0.6)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(fourier.CurveError, match="cannot read"):
        fourier.read_curve(tmp_path / "absent.csv")


def test_empty_curve_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(fourier.CurveError, match="0 points"):
        fourier.read_curve(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("voltage,current\n0.0,1e-6\n0.1,1e-6\n0.2,abc\n")
    with pytest.raises(fourier.CurveError, match=":4: not a number"):
        fourier.read_curve(path)


def test_unsorted_curve_fails():
    with pytest.raises(fourier.CurveError, match="do not rise"):
        fourier.harmonics([0.0, 0.2, 0.1], [0.0, 1.0, 2.0], bias=0.1, amplitude=0.05)


def test_zero_fundamental_has_no_ratio():
    flat = fourier.harmonics([-1.0, 0.0, 1.0], [1e-6, 1e-6, 1e-6], bias=0.0, amplitude=0.5)
    with pytest.raises(fourier.CurveError, match="fundamental is zero"):
        flat.ratio
