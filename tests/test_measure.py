import math
from pathlib import Path

import jinja2
import numpy as np
import pytest

from kadlocksizer import measure, runner

CASES = Path(__file__).resolve().parent / "cases"
LADDER_Q = 3 * math.sqrt(3) / 8
LADDER_CLOSE = math.sqrt(3) / (2 * math.pi * 1e3 * 1e-12)


def test_q_of_three_single_pole_stages_from_an_ac_run(tmp_path):
    result = runner.run(runner.Job("q_ladder", tmp_path / "ac", (CASES / "q_ladder.sp").read_text()))
    frequency = np.real(result.vector("frequency"))
    loop = measure.loop_q(frequency, result.vector("v(n3)") / result.vector("v(in)"))
    assert loop.q == pytest.approx(LADDER_Q, rel=0.01)
    assert loop.f_close == pytest.approx(LADDER_CLOSE, rel=0.01)
    assert loop.gain == pytest.approx(1.0, rel=0.01)


def test_q_of_the_same_stages_from_driven_transients(tmp_path):
    template = jinja2.Template((CASES / "q_ladder_driven.sp.j2").read_text())
    frequencies = [LADDER_CLOSE * (1 + offset) for offset in measure.LOOP_OFFSETS]
    jobs = []
    for index, frequency in enumerate(frequencies):
        deck = template.render(frequency=f"{frequency:.6g}", step=f"{0.005 / frequency:.4g}",
                               stop=f"{30 / frequency:.6g}")
        jobs.append(runner.Job(f"driven{index}", tmp_path / f"driven{index}", deck))
    results = runner.run_all(jobs, 2)
    response = []
    for job, frequency in zip(jobs, frequencies):
        result = results[job.name]
        response.append(measure.driven_response(result.vector("time"), result.vector("v(in)"),
                                                result.vector("v(n3)"), frequency, 10))
    loop = measure.loop_q(frequencies, response)
    assert loop.q == pytest.approx(LADDER_Q, rel=0.02)
    assert loop.f_close == pytest.approx(LADDER_CLOSE, rel=0.01)


def test_phase_that_never_closes_fails():
    frequency = np.array([1e8, 2e8, 3e8])
    with pytest.raises(measure.MeasureError, match="does not close"):
        measure.loop_q(frequency, np.exp(-1j * frequency / 1e9))


def test_response_with_a_zero_fails():
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.loop_q([1e8, 2e8, 3e8], [1.0, 0.0, -1.0])


def test_fundamental_of_a_sine_over_whole_periods():
    time = np.linspace(0, 10e-9, 20001)
    signal = 3e-5 * np.sin(2 * math.pi * 1e9 * time + 0.4) + 1e-5
    assert measure.fundamental(time, signal, 1e-9, 9e-9, 8) == pytest.approx(3e-5, rel=1e-4)


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    edges = measure.rising_crossings(time, np.sin(2 * math.pi * 1e9 * time - 0.1))
    assert np.diff(edges) == pytest.approx(1e-9, rel=1e-6)


class Flat:
    folder = Path("flat")

    def vector(self, name):
        time = np.linspace(0, 30e-9, 3001)
        return time if name == "time" else np.full_like(time, 0.5)


def test_ring_that_does_not_run_fails():
    with pytest.raises(measure.MeasureError, match="did not run"):
        measure.analyse_free(Flat(), 195e-6)


def ring_netlist(gate_of_b1="stage3_b", drop=None):
    devices = {
        "XMPA1": "stage1_a stage3_a core vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.8",
        "XMNA1": "stage1_a stage3_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4",
        "XMPB1": f"stage1_b {gate_of_b1} core vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.8",
        "XMNB1": "stage1_b stage3_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4\n+ nf=1",
    }
    lines = [".subckt ring vdd vss en core stage1_a stage1_b stage3_a stage3_b"]
    lines += [f"{name} {text}" for name, text in devices.items() if name != drop]
    return "\n".join(lines + [".ends"]) + "\n"


def test_opened_ring_cuts_the_stage1_gates():
    text = measure.opened_ring(ring_netlist())
    assert "XMPA1 stage1_a gate_a core vdd" in text
    assert "XMNB1 stage1_b gate_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=1" in text
    assert "XMPA1_replica replica_a stage3_a replica_core vdd" in text
    assert "XMNA1_replica replica_a stage3_a vss vss" in text


def test_opened_ring_refuses_a_wrong_gate():
    with pytest.raises(measure.MeasureError, match="XMPB1 has its gate on stage2_b"):
        measure.opened_ring(ring_netlist(gate_of_b1="stage2_b"))


def test_opened_ring_refuses_a_missing_inverter():
    with pytest.raises(measure.MeasureError, match="lacks xmna1"):
        measure.opened_ring(ring_netlist(drop="XMNA1"))


def test_search_stops_after_its_probes(monkeypatch):
    def saturating(corner, kit, netlist, clipper, current, load, folder, inject_dc=0.0):
        return measure.FreeRunning(current, 1.1e9 * (1 - math.exp(-current / 1e-4)), 1e-4, 1.1, 0.5, 10)

    monkeypatch.setattr(measure, "free_running", saturating)

    class Corner:
        name = "tt"

    with pytest.raises(measure.MeasureError, match="3 probes did not bring"):
        measure.current_for(1.2e9, Corner(), "sky130A", "ring.spice", {}, 150e-6, 2e-15, 0.002, 3, "unused")


def test_search_converges_on_a_linear_ring(monkeypatch):
    def linear(corner, kit, netlist, clipper, current, load, folder, inject_dc=0.0):
        return measure.FreeRunning(current, 0.1e9 + current * 5.5e12, 1e-4, 1.1, 0.5, 10)

    monkeypatch.setattr(measure, "free_running", linear)

    class Corner:
        name = "tt"

    found, history = measure.current_for(1.2e9, Corner(), "sky130A", "ring.spice", {}, 150e-6, 2e-15, 0.002, 6, "x")
    assert found.f0 == pytest.approx(1.2e9, rel=0.002)
    assert len(history) <= 3
