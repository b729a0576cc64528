import pytest

from kadlocksizer import runner

GOOD = """divider
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.op
.end
"""


def test_good_run_reads_vectors(tmp_path):
    result = runner.run(runner.Job("divider", tmp_path / "good", GOOD))
    assert result.vector("v(out)")[0] == pytest.approx(0.75)


def test_simulator_error_fails(tmp_path):
    deck = GOOD.replace("R2 out 0 3k", "X2 out 0 nomodel")
    with pytest.raises(runner.SimulationError):
        runner.run(runner.Job("broken", tmp_path / "broken", deck))


def test_empty_deck_fails(tmp_path):
    with pytest.raises(runner.SimulationError):
        runner.run(runner.Job("empty", tmp_path / "empty", ""))


def test_missing_vector_fails(tmp_path):
    result = runner.run(runner.Job("divider", tmp_path / "good", GOOD))
    with pytest.raises(runner.SimulationError, match="no vector 'v\\(missing\\)'"):
        result.vector("v(missing)")


def test_failed_measure_fails(tmp_path):
    result = runner.Result("x", tmp_path, "rise_time = failed\n", {})
    with pytest.raises(runner.SimulationError, match="measure 'rise_time' failed"):
        result.measure("rise_time")


def test_absent_measure_fails(tmp_path):
    result = runner.Result("x", tmp_path, "", {})
    with pytest.raises(runner.SimulationError, match="no measure 'rise_time'"):
        result.measure("rise_time")


def test_garbled_waveform_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: x\nDate: y\nPlotname: z\nNo. Variables: nonsense\n\x00\x01")
    with pytest.raises(runner.SimulationError, match="cannot be read"):
        runner.read_raw(raw)


def test_time_out_fails(tmp_path):
    slow = GOOD.replace(".op", ".tran 1p 100u")
    with pytest.raises(runner.SimulationError, match="did not finish"):
        runner.run(runner.Job("slow", tmp_path / "slow", slow), timeout=0.5)


def test_worker_count_must_be_positive():
    with pytest.raises(runner.ToolError, match="at least 1"):
        runner.run_all([], 0)
