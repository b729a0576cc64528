import pytest

from kadlocksizer import lockrange

CENTRE = 1.2e9


def band_of(below, above):
    return lockrange.Band(lower=CENTRE * (1 - below), upper=CENTRE * (1 + above), centre=CENTRE)


def test_margin_of_the_architecture():
    assert lockrange.required_half_width(0.01, 0.0, 0.30, 0.10) == pytest.approx(0.0629, abs=1e-4)
    assert lockrange.required_half_width(0.01, 0.0, 0.15, 0.10) == pytest.approx(0.0518, abs=1e-4)


def test_five_percent_falls_short():
    needed = 0.05 / 0.70
    gap = lockrange.shortfall(band_of(0.05, 0.05), 0.01, 0.01, 0.30, 0.0)
    assert gap == pytest.approx(needed - 0.05, rel=1e-9)
    assert gap > 0


def test_just_past_the_margin_each_way():
    needed = lockrange.required_half_width(0.01, 0.01, 0.30, 0.0)
    assert lockrange.shortfall(band_of(needed * 0.999, needed * 1.01), 0.01, 0.01, 0.30, 0.0) > 0
    assert lockrange.shortfall(band_of(needed * 1.001, needed * 1.01), 0.01, 0.01, 0.30, 0.0) == 0


def test_narrower_side_in_both_orders():
    assert band_of(0.02, 0.05).narrower == pytest.approx(0.02)
    assert band_of(0.05, 0.02).narrower == pytest.approx(0.02)
    assert band_of(0.02, 0.05).below == pytest.approx(0.02)
    assert band_of(0.05, 0.02).above == pytest.approx(0.02)


def test_swapped_edges_fail():
    lockrange.Band(lower=CENTRE * 0.98, upper=CENTRE * 1.05, centre=CENTRE)
    with pytest.raises(lockrange.BandError, match="does not hold its centre"):
        lockrange.Band(lower=CENTRE * 1.05, upper=CENTRE * 0.98, centre=CENTRE)


def test_relation_against_hand_calculation():
    # 20 uA of third harmonic against 200 uA, f0 = 1.2 GHz, Q = 0.65: 0.1 x 1.2 GHz / 1.3 = 92.3 MHz.
    assert lockrange.half_width(20e-6, 200e-6, 1.2e9, 0.65) == pytest.approx(92.31e6, rel=1e-3)


def test_predicted_band_off_centre_is_unequal():
    band = lockrange.predicted_band(20e-6, 200e-6, 1.23e9, 0.65, CENTRE)
    assert band.above > band.below
    assert band.above - band.below == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("name, values", [
    ("I_inj", (0.0, 200e-6, 1.2e9, 0.65)),
    ("I_osc", (20e-6, -1.0, 1.2e9, 0.65)),
    ("Q", (20e-6, 200e-6, 1.2e9, 0.0)),
])
def test_non_positive_inputs_fail(name, values):
    with pytest.raises(lockrange.BandError, match=name):
        lockrange.half_width(*values)


def test_error_of_one_fails():
    with pytest.raises(lockrange.BandError, match="error e"):
        lockrange.required_half_width(0.01, 0.0, 1.0, 0.0)
