from pathlib import Path

import numpy as np
import pytest

from kadlocksizer import evaluate, measure, proof, qcheck, runner
from kadlocksizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
INJECTION = 13e-6
I_OSC = 115e-6
LOOP_Q = 1.25


def edges_for(implied, lopsided=0.0):
    """Band edges whose half-width gives the implied Q, moved off centre by lopsided."""
    half = (INJECTION / I_OSC) / (2 * implied)
    return -half + lopsided, half + lopsided


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_implied_q_just_inside_and_past_ten_percent(factor, passes):
    below, above = edges_for(LOOP_Q * factor)
    comparison = qcheck.compare_q(INJECTION, I_OSC, LOOP_Q, below, above)
    assert comparison.implied == pytest.approx(LOOP_Q * factor, rel=1e-9)
    assert comparison.passed is passes


def test_unequal_edges_in_both_orders():
    below, above = edges_for(1.3, lopsided=-0.01)
    first = qcheck.compare_q(INJECTION, I_OSC, LOOP_Q, below, above)
    second = qcheck.compare_q(INJECTION, I_OSC, LOOP_Q, above, below)
    assert first == second
    assert first.below == pytest.approx(below) and first.above == pytest.approx(above)
    assert first.implied == pytest.approx(1.3)


def test_band_that_does_not_hold_f0_fails():
    with pytest.raises(qcheck.CheckError, match="do not hold f0"):
        qcheck.compare_q(INJECTION, I_OSC, LOOP_Q, 0.01, 0.05)


def test_zero_loop_q_fails():
    with pytest.raises(qcheck.CheckError, match="opened-loop Q"):
        qcheck.compare_q(INJECTION, I_OSC, 0.0, -0.02, 0.02)


@pytest.mark.parametrize("measured, passes", [(0.01099, True), (0.01101, False), (0.00901, True), (0.00899, False),
                                              (-0.01, False)])
def test_centre_shift_against_its_prediction(measured, passes):
    assert qcheck.compare_centre(10e-6, 0.01, measured).passed is passes


def test_centre_shift_predicted_as_zero_is_undecided():
    with pytest.raises(qcheck.CheckError, match="undecided"):
        qcheck.compare_centre(10e-6, 0.0, 0.001)


def test_drift_shift_of_a_ring_running_fast():
    shift = 0.012
    errors = 30.0 + np.arange(40) * 3 * 360 * shift
    assert qcheck.drift_shift(np.arange(40), errors) == pytest.approx(shift)
    assert qcheck.drift_shift(np.arange(40), -errors) == pytest.approx(-shift)


def test_drift_shift_with_an_unknown_phase_fails():
    errors = np.arange(40, dtype=float)
    errors[20] = np.nan
    with pytest.raises(qcheck.CheckError, match="undecided"):
        qcheck.drift_shift(np.arange(40), errors)


def test_verdict_names_an_unfinished_edge():
    free = measure.FreeRunning(200e-6, 1.2e9, I_OSC, 1.17, 0.53, 10)
    loop = measure.Loop(1.2e9, LOOP_Q, 1.0)
    below = proof.Edge("below", -0.02, low=-0.021, high=-0.022, finished=True)
    above = proof.Edge("above", 0.02, note="still locked at +6.000%, the cap of the sweep")
    centre = qcheck.compare_centre(10e-6, 0.01, 0.0101)
    outcome = qcheck.Outcome(None, free, loop, INJECTION, below, above, {}, centre)
    comparison, misses = qcheck.verdict_lines(outcome)
    assert comparison is None
    assert misses == ["q-check miss: the above edge under 13 uA is unfinished, still locked at +6.000%, the cap "
                      "of the sweep"]


def test_garbled_injection_run_fails_with_a_message(monkeypatch, tmp_path, capsys):
    free = measure.FreeRunning(205e-6, 1.2e9, I_OSC, 1.17, 0.53, 10)
    monkeypatch.setattr(measure, "current_for", lambda *args: (free, [free]))
    monkeypatch.setattr(measure, "loop", lambda *args: measure.Loop(1.2e9, LOOP_Q, 1.0))
    monkeypatch.setattr(runner, "run", lambda job: runner.Result(job.name, job.folder, "garbled", {}))
    for name in ("ring", "clipper", "ref_buffer"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    status = main(["q-check", "--netlist", str(tmp_path / "ring.spice"), "--clipper-netlist",
                   str(tmp_path / "clipper.spice"), "--buffer-netlist", str(tmp_path / "ref_buffer.spice"),
                   "--work", str(tmp_path / "work"), "--out", str(tmp_path / "runs")])
    assert status != 0
    assert "wrote no vector 'time'" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    status = main(["q-check", "--netlist", str(tmp_path / "ring.spice"), "--out", str(tmp_path / "runs")])
    assert status != 0
    assert "ring.spice is missing" in capsys.readouterr().err


def test_committed_targets_name_the_check():
    targets = evaluate.load_targets(ROOT / "design" / "targets.toml")
    assert targets["check.corner"] == "tt"
    assert targets["check.injection"] > 0 and targets["check.dc_current"] > 0
