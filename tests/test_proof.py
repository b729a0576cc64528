import math

import numpy as np
import pytest

from kadlocksizer import lockrange, proof, runner

F0 = 1.2e9


class Synthetic:
    """A ring whose steps lock exactly inside a band, judged segment by segment as the simulator would."""

    def __init__(self, prediction, below, above):
        self.prediction = prediction
        self.band = (below, above)
        self.count = 0
        self.offsets = []

    def run(self, segments):
        self.count += 1
        verdicts = []
        for segment in segments:
            if segment.judged:
                self.offsets.append(segment.start)
                verdicts.append(self.band[0] < segment.start < self.band[1])
        return verdicts


def predicted(half_width, centre=0.0):
    return proof.Prediction("tt", 200e-6, F0, centre, half_width)


def test_narrow_band_is_found_by_an_exact_predictor():
    ring = Synthetic(predicted(0.0145), -0.0145, 0.0145)
    edge = proof.find_edge(ring, "above")
    assert edge.finished
    assert edge.high - edge.low < 0.05 * 0.0145
    assert edge.low <= 0.0145 <= edge.high
    assert edge.error < 0.05


def test_narrow_band_with_half_percent_steps(monkeypatch):
    monkeypatch.setattr(proof, "STEPS_PER_HALF_WIDTH", 2.9)
    ring = Synthetic(predicted(0.0145), -0.0145, 0.0145)
    edge = proof.find_edge(ring, "below")
    assert ring.offsets[1] == pytest.approx(-0.005)
    assert edge.finished and edge.error < 0.05


def test_narrow_band_fails_a_halved_predictor():
    ring = Synthetic(predicted(0.0145 / 2), -0.0145, 0.0145)
    edge = proof.find_edge(ring, "above")
    assert not edge.finished or edge.error > proof.ALLOWED_ERROR


def test_sweep_reaches_at_least_one_and_a_half_edges():
    ring = Synthetic(predicted(0.02), -0.5, 0.5)
    edge = proof.find_edge(ring, "above")
    assert max(ring.offsets) >= 1.5 * 0.02
    assert not edge.finished and "still locked" in edge.note


def test_wide_band_is_found_by_an_exact_predictor():
    ring = Synthetic(predicted(0.12), -0.12, 0.12)
    edge = proof.find_edge(ring, "above")
    assert edge.finished and edge.error < 0.05


def test_wide_band_capped_at_eight_percent_is_unfinished():
    ring = Synthetic(predicted(0.08 / proof.SWEEP_REACH), -0.12, 0.12)
    edge = proof.find_edge(ring, "above")
    step = 0.08 / proof.SWEEP_REACH / proof.STEPS_PER_HALF_WIDTH
    assert max(ring.offsets) == pytest.approx(0.08, abs=step + 1e-12)
    assert not edge.finished


def test_wide_band_fails_a_halved_predictor():
    ring = Synthetic(predicted(0.06), -0.12, 0.12)
    edge = proof.find_edge(ring, "below")
    assert edge.finished and edge.error == pytest.approx(1.0, abs=0.05)


def test_unequal_edges_in_both_orders():
    ring = Synthetic(predicted(0.035, centre=0.01), -0.025, 0.045)
    below, above = proof.find_edge(ring, "below"), proof.find_edge(ring, "above")
    assert below.measured == pytest.approx(-0.025, abs=0.002)
    assert above.measured == pytest.approx(0.045, abs=0.002)
    assert below.error < 0.1 and above.error < 0.1
    swapped = Synthetic(predicted(0.035, centre=0.01), -0.045, 0.025)
    assert proof.find_edge(swapped, "below").error > 0.3
    assert proof.find_edge(swapped, "above").error > 0.3


def test_ring_that_will_not_lock_at_the_centre():
    ring = Synthetic(predicted(0.03), 0.01, 0.05)
    edge = proof.find_edge(ring, "above")
    assert not edge.finished and "centre" in edge.note


def test_doubled_q_halves_the_relation():
    assert lockrange.half_width(20e-6, 200e-6, F0, 2.0) == pytest.approx(
        lockrange.half_width(20e-6, 200e-6, F0, 1.0) / 2)


# PHASE SAMPLING
def clock(pattern_degrees, reference, periods, slip_degrees_per_period=0.0):
    """Differential output at three times the reference whose rising edges move by a fixed
    period-3 pattern, as a locked ring with a spur does."""
    time = np.linspace(0, periods / reference, periods * 3 * 200 + 1)
    ring_period = 1 / (3 * reference)
    edges = []
    for index in range(periods * 3 + 3):
        shift = pattern_degrees[index % 3] + slip_degrees_per_period * index / 3
        edges.append((index + 0.25 + shift / 360) * ring_period)
    edges = np.array(edges)
    turns = np.interp(time, edges, np.arange(edges.size), left=np.nan)
    return time, np.sin(2 * math.pi * (turns - 0.0))


def test_period_three_pattern_reads_as_locked_with_zero_drift():
    reference = 400e6
    time, differential = clock((8.0, -8.0, 0.0), reference, 40)
    samples = np.arange(2, 39) / reference
    errors = proof.phase_error(time, differential, samples)
    assert np.ptp(errors) == pytest.approx(0.0, abs=0.5)
    windows = [(0, 16), (16, 32)]
    assert proof.judge(errors, windows) == [True, True]


def test_edge_by_edge_reading_would_see_the_pattern():
    reference = 400e6
    time, differential = clock((8.0, -8.0, 0.0), reference, 40)
    edges = proof.measure.rising_crossings(time, differential)
    offsets = (edges - edges[0]) * 3 * reference * 360 % 360
    assert np.ptp(np.where(offsets > 180, offsets - 360, offsets)) > 15


def test_slow_slip_fails_the_drift_limit():
    reference = 400e6
    time, differential = clock((0.0, 0.0, 0.0), reference, 40, slip_degrees_per_period=1.0)
    samples = np.arange(2, 39) / reference
    errors = proof.phase_error(time, differential, samples)
    assert proof.judge(errors, [(0, 16)]) == [False]


def test_missing_step_fails():
    reference = 400e6
    time, differential = clock((0.0, 0.0, 0.0), reference, 20)
    samples = np.arange(2, 39) / reference
    errors = proof.phase_error(time, differential, samples)
    with pytest.raises(proof.ProofError, match="unknown"):
        proof.judge(errors, [(2, 18), (18, 34)])


def test_ring_that_never_ran_fails():
    time = np.linspace(0, 1e-7, 1000)
    with pytest.raises(proof.ProofError, match="did not run"):
        proof.phase_error(time, np.full_like(time, -0.1), np.arange(10) / 400e6)


def reference_run(tmp_path, phase_text, stop):
    deck = f"reference phase\nVphase phase 0 pwl({phase_text})\nR1 phase 0 1k\n.tran 10p {stop:.6e} 0 10p\n.end\n"
    result = runner.run(runner.Job("reference", tmp_path, deck))
    return result.vector("time"), result.vector("v(phase)")


def test_scheduled_phase_is_applied(tmp_path):
    plan = proof.schedule(F0, [proof.Segment(16, 0.0, 0.0), proof.Segment(4, 0.0, 0.02)])
    proof.check_reference(*reference_run(tmp_path, plan.phase, plan.stop), plan.samples)


def test_garbled_phase_line_fails(tmp_path):
    plan = proof.schedule(F0, [proof.Segment(16, 0.0, 0.0), proof.Segment(4, 0.0, 0.02)])
    garbled = plan.phase.rsplit(" ", 3)[0]
    with pytest.raises(proof.ProofError, match="reference phase"):
        proof.check_reference(*reference_run(tmp_path, garbled, plan.stop), plan.samples)


def test_run_cut_short_fails(tmp_path):
    plan = proof.schedule(F0, [proof.Segment(16, 0.0, 0.0)])
    with pytest.raises(proof.ProofError, match="before the last step ends"):
        proof.check_reference(*reference_run(tmp_path, plan.phase, plan.stop * 0.9), plan.samples)


def test_simulator_error_fails(tmp_path):
    with pytest.raises(runner.SimulationError):
        reference_run(tmp_path, "0 0 1n", -1.0)


def test_schedule_is_phase_continuous_with_whole_turns():
    plan = proof.schedule(F0, [proof.Segment(16, 0.0, 0.0, judged=True), proof.Segment(16, 0.0, 0.03),
                               proof.Segment(28, 0.03, 0.03, judged=True)])
    assert plan.samples.size == 61
    assert plan.windows == [(0, 16), (44, 60)]
    assert np.diff(plan.samples)[0] == pytest.approx(3 / F0)
    assert np.diff(plan.samples)[-1] == pytest.approx(3 / (F0 * 1.03))
    pairs = np.array(plan.phase.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pairs[:, 0]) > 0) and np.all(np.diff(pairs[:, 1]) > 0)
    assert pairs[-1, 1] == pytest.approx(60 * 2 * math.pi)


# SWEEP IN TWO RUNS
def test_sweep_stops_after_its_first_run_when_the_edge_lies_inside():
    ring = Synthetic(predicted(0.03), -0.03, 0.03)
    edge = proof.find_edge(ring, "above")
    first_run = ring.offsets[:8]
    assert max(first_run) <= proof.FIRST_REACH * 0.03 + 1e-12
    assert edge.finished and edge.error < 0.05


def test_sweep_goes_on_to_the_cap_only_while_locked():
    ring = Synthetic(predicted(0.02), -0.05, 0.05)
    edge = proof.find_edge(ring, "above")
    assert edge.finished and edge.measured == pytest.approx(0.05, abs=0.001)
    assert max(ring.offsets) <= proof.SWEEP_REACH * 0.02 + 0.02 / proof.STEPS_PER_HALF_WIDTH


def test_halved_prediction_of_an_edge_thirty_percent_out_is_still_reached():
    ring = Synthetic(predicted(0.03 / 2), -0.039, 0.039)
    edge = proof.find_edge(ring, "below")
    assert edge.finished and edge.error > proof.ALLOWED_ERROR
    assert "over the 30% limit" in proof.edge_miss("tt", edge)


# CENTRE RULE
@pytest.mark.parametrize("shift", [0.0049, -0.0049])
def test_centre_within_a_tenth_of_the_half_width_needs_no_side(shift):
    assert proof.centre_agrees(-0.05 + shift, 0.05 + shift, -shift)
    assert proof.centre_agrees(0.05 + shift, -0.05 + shift, -shift)


@pytest.mark.parametrize("shift", [0.0051, -0.0051])
def test_centre_past_a_tenth_of_the_half_width_needs_the_same_side(shift):
    assert proof.centre_agrees(-0.05 + shift, 0.05 + shift, shift / 10)
    assert not proof.centre_agrees(-0.05 + shift, 0.05 + shift, -shift / 10)
    assert not proof.centre_agrees(0.05 + shift, -0.05 + shift, -shift / 10)


def test_centre_miss_prints_a_line():
    sides = {"below": proof.Edge("below", -0.04, low=-0.039, high=-0.041, finished=True),
             "above": proof.Edge("above", 0.05, low=0.059, high=0.061, finished=True)}
    assert proof.centre_miss("ss", sides, predicted(0.05, centre=0.01)) is None
    line = proof.centre_miss("ss", sides, predicted(0.05, centre=-0.01))
    assert line.startswith("proof miss: ss band centre measured +1.000%")


def test_edge_within_the_limit_prints_no_miss():
    edge = proof.Edge("above", 0.05, low=0.0640, high=0.0649, finished=True)
    assert proof.edge_miss("tt", edge) is None
    edge = proof.Edge("above", 0.05, low=0.0651, high=0.0652, finished=True)
    assert "over the 30% limit" in proof.edge_miss("tt", edge)


def test_proof_with_a_miss_or_a_missing_edge_fails():
    edge = proof.Edge("above", 0.05, low=0.05, high=0.051, finished=True)
    both = {"tt": {"below": edge, "above": edge}}
    assert proof.passed(both, [])
    assert not proof.passed(both, ["proof miss: tt above"])
    assert not proof.passed({"tt": {"above": edge}}, [])
    assert not proof.passed({}, [])


def test_halved_prediction_of_an_edge_near_f0_is_still_reached():
    """A band centred 2.2% above f0 with a 5.8% half-width: halved, its lower edge is predicted at -0.7%,
    and three times that would stop at -2.1%, short of the true edge at -4.4%."""
    ring = Synthetic(predicted(0.0585 / 2, centre=0.0222), -0.044, 0.064)
    edge = proof.find_edge(ring, "below")
    assert edge.finished and edge.error > proof.ALLOWED_ERROR
    assert "over the 30% limit" in proof.edge_miss("ss", edge)


def test_reach_in_both_directions_of_the_centre():
    below = proof.Edge("below", -0.02 + 0.01)
    above = proof.Edge("above", 0.02 + 0.01)
    prediction = predicted(0.02, centre=0.01)
    assert proof.reach(prediction, below, 3.0) == pytest.approx(0.05)
    assert proof.reach(prediction, above, 3.0) == pytest.approx(0.09)
    flipped = predicted(0.02, centre=-0.01)
    assert proof.reach(flipped, proof.Edge("below", -0.03), 3.0) == pytest.approx(0.09)
    assert proof.reach(flipped, proof.Edge("above", 0.01), 3.0) == pytest.approx(0.05)
