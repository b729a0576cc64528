import dataclasses
from pathlib import Path

import jinja2
import pytest

from kadlocksizer import corners, evaluate, locked, measure, mismatch, runner
from kadlocksizer.cli import main, parser

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGETS = ROOT / "design" / "targets.toml"
LIMITS = ROOT / "signoff" / "tripler.limits.toml"
KIT = "sky130A"


@pytest.fixture(scope="module")
def tt():
    return corners.load(LIMITS)["tt"]


def running(amplitude, i0=(1e-6, 2e-6), i1=(3e-6, 4e-6), spur=-30.0, drift=1.0):
    return locked.Running(amplitude=amplitude, drift=drift, spur_dbc=spur if drift < 10 else None,
                          i0=dict(zip("ab", i0)), i1=dict(zip("ab", i1)), i3={"a": 20e-6, "b": 20e-6})


def sample(seed, dc=1e-6, i1=(3e-6, 4e-6), spur=-30.0, drift=1.0, i_osc=100e-6):
    runs = (running(0.36, (dc, dc), i1, spur, drift), running(0.44, (dc, dc), i1, spur, drift))
    return mismatch.Sample("tt", seed, 200e-6, 1.2e9, i_osc, 1, runs)


# SEEDED HEADER
def test_a_seed_loads_the_mismatch_section(tt):
    text = corners.header(dataclasses.replace(tt, seed=3), KIT)
    assert ".option seed=3" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()


def test_a_corner_without_a_seed_has_no_mismatch(tt):
    text = corners.header(tt, KIT)
    assert "seed" not in text
    assert ".param MC_MM_SWITCH=0" in text.splitlines()


@pytest.mark.parametrize("seed", [0, -1, 1.5, "1", True])
def test_a_seed_that_is_not_a_positive_integer_fails(tt, seed):
    with pytest.raises(corners.CornerError, match="positive integer"):
        corners.header(dataclasses.replace(tt, seed=seed), KIT)


def device_currents(tt, tmp_path, cases):
    """The nfet's and the resistor's current in the small deck for each (label, seed, mismatch) case."""
    template = jinja2.Template((CASES / "seed_devices.sp.j2").read_text())
    jobs = []
    for label, seed, mismatch_on in cases:
        if mismatch_on:
            header = corners.header(dataclasses.replace(tt, seed=seed), KIT)
        else:
            header = corners.header(tt, KIT) + f".option seed={seed}\n"
        jobs.append(runner.Job(label, tmp_path / label, template.render(corner=tt.name, header=header)))
    results = runner.run_all(jobs, 2)
    return {label: (float(results[label].vector("i(vdrain)")[0]), float(results[label].vector("i(vresistor)")[0]))
            for label, _, _ in cases}


def test_seeds_change_the_devices_and_repeat(tt, tmp_path):
    currents = device_currents(tt, tmp_path, [("first", 1, True), ("again", 1, True), ("second", 2, True)])
    assert currents["first"] == currents["again"]
    assert all(a != b for a, b in zip(currents["first"], currents["second"]))
    mismatch.check_seeds("tt", {1: currents["first"], 2: currents["second"]})


def test_seeds_without_the_mismatch_section_give_equal_currents_and_fail(tt, tmp_path):
    currents = device_currents(tt, tmp_path, [("first", 1, False), ("second", 2, False)])
    assert currents["first"] == currents["second"]
    with pytest.raises(mismatch.MismatchError, match="the seeds did not change the devices"):
        mismatch.check_seeds("tt", {1: currents["first"], 2: currents["second"]})


# SEED CHECK
def test_two_equal_samples_fail():
    with pytest.raises(mismatch.MismatchError, match="seeds 1 and 2 .* did not change the devices"):
        mismatch.check_seeds("tt", {1: (1e-6, 2e-6), 2: (1e-6, 2e-6)})


def test_different_samples_pass():
    mismatch.check_seeds("tt", {1: (1e-6, 2e-6), 2: (1.5e-6, 1.2e-6), 3: (0.7e-6, 2.1e-6)})


def test_samples_equal_on_one_node_only_pass():
    mismatch.check_seeds("tt", {1: (1e-6, 2e-6), 2: (1e-6, 2.5e-6)})


@pytest.mark.parametrize("order", [("none", 1, 2), ("none", 2, 1)])
def test_an_equal_pair_fails_in_either_order(order):
    figures = {"none": (0.4e-6, 0.5e-6), 1: (1e-6, 2e-6), 2: (1e-6, 2e-6)}
    with pytest.raises(mismatch.MismatchError, match="did not change the devices"):
        mismatch.check_seeds("tt", {seed: figures[seed] for seed in order})


@pytest.mark.parametrize("step, passes", [(0.9e-12, False), (1.1e-12, True)])
def test_samples_about_the_limit_apart(step, passes):
    figures = {1: (1e-6, 2e-6), 2: (1e-6 + step, 2e-6 + step)}
    if passes:
        mismatch.check_seeds("tt", figures)
    else:
        with pytest.raises(mismatch.MismatchError, match="did not change the devices"):
            mismatch.check_seeds("tt", figures)


def test_a_current_that_is_not_a_number_fails():
    with pytest.raises(mismatch.MismatchError, match="seed 2 .* not a finite number"):
        mismatch.check_seeds("tt", {1: (1e-6, 2e-6), 2: (float("nan"), 2e-6)})


def test_a_sample_without_currents_fails():
    with pytest.raises(mismatch.MismatchError, match="seed 2 .* not a finite number"):
        mismatch.check_seeds("tt", {1: (1e-6, 2e-6), 2: ()})


def test_a_single_sample_cannot_be_compared():
    with pytest.raises(mismatch.MismatchError, match="cannot be compared"):
        mismatch.check_seeds("tt", {1: (1e-6, 2e-6)})


def test_the_check_reads_both_nodes_at_both_references():
    assert mismatch.running_i0(sample(1, dc=3e-6)) == (3e-6, 3e-6, 3e-6, 3e-6)


# WORST SAMPLES
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_spur_is_the_highest(reverse):
    samples = [sample(1, spur=-35.0), sample(2, spur=-28.0)]
    worst, run = mismatch.worst_spur(samples[::-1] if reverse else samples)
    assert worst.seed == 2 and run.spur_dbc == -28.0


@pytest.mark.parametrize("reverse", [False, True])
def test_a_ring_that_does_not_lock_is_the_worst_spur(reverse):
    samples = [sample(1, spur=-5.0), sample(2, drift=40.0), sample(3, drift=15.0)]
    worst, run = mismatch.worst_spur(samples[::-1] if reverse else samples)
    assert worst.seed == 2 and not run.locked


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_fundamental_against_i_osc(reverse):
    samples = [sample(1, i1=(5e-6, 2e-6), i_osc=100e-6), sample(2, i1=(1e-6, 4e-6), i_osc=50e-6)]
    assert mismatch.largest_fundamental(samples[::-1] if reverse else samples).seed == 2


def test_fundamental_is_taken_at_the_reference_where_it_is_larger():
    runs = (running(0.36, i1=(2e-6, 6e-6)), running(0.44, i1=(5e-6, 5e-6)))
    chosen = dataclasses.replace(sample(1), running=runs)
    assert chosen.strongest.amplitude == 0.36
    assert chosen.fundamental_ratio == pytest.approx(0.06)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_offset_is_by_magnitude(reverse):
    result = mismatch.CornerResult("tt", 3.5e3, sample(None, dc=1e-6),
                                   (sample(1, dc=3e-6), sample(2, dc=-2e-6), sample(3, dc=0.5e-6)))
    rows = result.rows()
    assert mismatch.largest_offset(rows[::-1] if reverse else rows).sample.seed == 2


def test_offset_is_the_running_dc_change_times_the_shift():
    runs = (running(0.36, i0=(2e-6, 4e-6)), running(0.44, i0=(1e-6, 5e-6)))
    result = mismatch.CornerResult("tt", 3.5e3, sample(None, dc=1e-6), (dataclasses.replace(sample(1), running=runs),))
    nominal, seeded = result.rows()
    assert nominal.dc_change == 0 and nominal.centre_offset == 0
    assert seeded.dc_change == pytest.approx(2e-6)
    assert seeded.centre_offset == pytest.approx(7e-3)


def test_report_names_its_command_and_an_unlocked_ring():
    result = mismatch.CornerResult("tt", 3.5e3, sample(None), (sample(1, drift=40.0), sample(2)))
    targets = evaluate.load_targets(TARGETS)
    text = mismatch.report_markdown([result], targets, "kadlocksizer mismatch --samples 2")
    assert text.splitlines()[2].startswith("Made by `kadlocksizer mismatch --samples 2`.")
    assert "| tt | 1 | 200.00 | 1 | 1.2000 | 100.00 | not locked, 40 degrees |" in text
    assert "| tt | +0.3500 | not locked, 40 degrees at 0.36 V | 1 |" in text
    assert mismatch.report_csv([result]).count("\n") == 4


# FLOW
class Front:
    def values(self):
        return {}


@pytest.fixture
def flow(monkeypatch, tmp_path):
    """The command's flow with each run replaced by figures that depend on the seed."""
    netlist = tmp_path / "ring.spice"
    netlist.write_text("* ring\n")
    targets = evaluate.load_targets(TARGETS)
    failing = set()
    rest_starts = {}

    def rest_current(corner, targets, front, netlist, first_current, folder):
        if corner.seed in failing:
            raise runner.SimulationError(f"{folder}: the waveform file cannot be read")
        rest_starts[(corner.name, corner.seed)] = first_current
        free = measure.FreeRunning(first_current * 0.99, 1.2e9, 100e-6, 1.0, 0.9, 20)
        return free, 1

    def running_of(corner, targets, front, netlist, free, folder):
        dc = 1e-6 * (corner.seed or 0)
        return (running(0.36, (dc, dc)), running(0.44, (dc, dc)))

    monkeypatch.setattr(mismatch, "rest_current", rest_current)
    monkeypatch.setattr(mismatch, "locked_runs", running_of)
    monkeypatch.setattr(measure, "centre_shift", lambda *args: 0.035)

    def go(count=2, names=("tt", "ss_1v62_125c")):
        return mismatch.run(targets, Front(), netlist, list(names), count, 2, tmp_path / "work", lambda text: None)

    return go, failing, rest_starts, targets


def test_flow_starts_each_seed_from_the_current_without_mismatch(flow):
    go, _, rest_starts, targets = flow
    results = go()
    assert [result.corner for result in results] == ["tt", "ss_1v62_125c"]
    assert [item.seed for item in results[0].samples] == [1, 2]
    assert results[0].shift_per_ampere == pytest.approx(0.035 / targets["check.dc_current"])
    assert rest_starts[("tt", None)] == targets["ring.first_current"]
    assert rest_starts[("tt", 2)] == pytest.approx(targets["ring.first_current"] * 0.99)


def test_flow_with_a_garbled_run_fails(flow):
    go, failing, _, _ = flow
    failing.add(2)
    with pytest.raises(mismatch.MismatchError, match="seed 2: .*cannot be read"):
        go()


def test_flow_with_seeds_that_change_nothing_fails(flow, monkeypatch):
    go, _, _, _ = flow
    monkeypatch.setattr(mismatch, "locked_runs", lambda *args: (running(0.36), running(0.44)))
    with pytest.raises(mismatch.MismatchError, match="did not change the devices"):
        go()


def test_flow_with_a_corner_that_the_file_lacks_fails(flow):
    go, _, _, _ = flow
    with pytest.raises(evaluate.TargetError, match="no corner nocorner"):
        go(names=("tt", "nocorner"))


@pytest.mark.parametrize("count", [0, -1])
def test_flow_without_samples_fails(flow, count):
    go, _, _, _ = flow
    with pytest.raises(mismatch.MismatchError, match="sample count"):
        go(count=count)


def test_command_without_the_ring_netlist_fails(tmp_path, capsys):
    status = main(["mismatch", "--netlist", str(tmp_path / "missing.spice"), "--corners", "tt", "--samples", "1",
                   "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "missing.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_defaults():
    args = parser().parse_args(["mismatch"])
    assert args.corners is None
    assert (args.samples, args.workers, args.work, args.out) == (8, 0, "build/mismatch", "runs/mismatch")
    assert parser().parse_args(["mismatch", "--corners", "tt"]).corners == ["tt"]
