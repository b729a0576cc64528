import re
from pathlib import Path

import numpy as np
import pytest

from kadlocksizer import cli, corners, evaluate, runner, simtime

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
XSCHEM = ROOT / "build" / "xschem"
REPORT = CASES / "tool_report_rows.csv"
CORE_CURRENT = 220.89e-6
F0 = 1.1993e9


def design_deck(length_ns):
    targets = evaluate.load_targets(ROOT / "design" / "targets.toml")
    front = evaluate.front_end(targets, XSCHEM / "injector.spice", XSCHEM / "ref_buffer_three_phase.spice")
    tt = corners.load(ROOT / "signoff" / "tripler.limits.toml")["tt"]
    return simtime.timed_deck(tt, "sky130A", XSCHEM / "ring.spice", front, CORE_CURRENT, F0, 0.4,
                              targets["ring.stage3_load"], length_ns)


def tran(deck):
    lines = [line.split() for line in deck.splitlines() if line.startswith(".tran")]
    assert len(lines) == 1
    return [float(value) for value in lines[0][1:]]


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source))
    return np.array(re.search(r"pwl\((.*)\)", line).group(1).split(), dtype=float).reshape(-1, 2)


# DECK
def test_deck_runs_the_length_at_the_benches_step():
    deck = design_deck(100)
    assert tran(deck) == pytest.approx([5e-12, 100e-9, 0, 10e-12])
    assert "Xbuffer vdd vss ref" in deck and len(re.findall(r"^Xinjector_", deck, re.M)) == 6
    assert pwl_points(deck, "Vphase")[-1, 0] >= 100e-9


def test_longer_deck_holds_the_one_reference_to_its_end():
    deck = design_deck(250)
    assert tran(deck)[1] == pytest.approx(250e-9)
    assert pwl_points(deck, "Vphase")[-1, 0] >= 250e-9
    assert set(pwl_points(deck, "Vamplitude")[:, 1]) == {0.4}


def test_model_load_deck_differs_only_in_its_stop():
    deck = design_deck(100)
    short = simtime.with_stop(deck, 1.0)
    assert tran(short) == pytest.approx([5e-12, 1e-9, 0, 10e-12])
    assert [line for line in deck.splitlines() if not line.startswith(".tran")] == \
        [line for line in short.splitlines() if not line.startswith(".tran")]


def test_deck_without_one_tran_line_fails():
    with pytest.raises(simtime.SimTimeError, match="0 .tran lines"):
        simtime.with_stop("title\n.end\n", 1.0)


@pytest.mark.parametrize("length", [0.0, -100.0, 1.0, float("nan")])
def test_length_not_past_the_model_load_run_fails(length):
    with pytest.raises(simtime.SimTimeError, match="must exceed the 1 ns"):
        simtime.check_length(length)


def test_length_just_past_the_model_load_run_passes():
    simtime.check_length(1.001)


# REPORT ROW
@pytest.mark.parametrize("corner, expected", [("tt", (220.89e-6, 1.1993e9)),
                                              ("ss_1v62_125c", (226.84e-6, 1.1994e9))])
def test_report_row_of_each_corner(corner, expected):
    assert simtime.report_row(REPORT, corner) == pytest.approx(expected)


def test_report_without_the_corner_fails():
    with pytest.raises(simtime.SimTimeError, match="no row for corner ff_1v98_m40c"):
        simtime.report_row(REPORT, "ff_1v98_m40c")


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("", "not a number"), ("nan", "positive"),
                                            ("0", "positive"), ("-220.89", "positive")])
def test_garbled_core_current_fails(edited, value, message):
    path = edited(REPORT, r"^tt,220\.89", f"tt,{value}")
    with pytest.raises(simtime.SimTimeError, match=f"core_current_ua of corner tt .*{message}"):
        simtime.report_row(path, "tt")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^(tt,220\.89),1\.1993", r"\1,1.19x3", "f0_ghz of corner tt is not a number"),
    (r"^tt,.*$", "tt,220.89", "f0_ghz of corner tt is not a number"),
    (r"^corner,core_current_ua,f0_ghz", "corner,core_current_ua,f0", "no column f0_ghz"),
    (r"^ss_1v62_125c,", "tt,", "2 rows for corner tt"),
])
def test_garbled_report_fails(edited, pattern, replacement, message):
    """A garbled f0, a short row, a missing column and a corner given twice."""
    path = edited(REPORT, pattern, replacement)
    with pytest.raises(simtime.SimTimeError, match=message):
        simtime.report_row(path, "tt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(simtime.SimTimeError, match="cannot read the tool report"):
        simtime.report_row(tmp_path / "tool_report.csv", "tt")


# PER-NS ARITHMETIC
def test_cost_per_ns_with_and_without_the_model_load():
    run = simtime.timing("tt", 100.0, 62.0, 63.5)
    load = simtime.timing("tt", 1.0, 2.6, 2.7)
    difference = simtime.without_load(run, load)
    assert run.cpu_per_ns == pytest.approx(0.62)
    assert (difference.length_ns, difference.cpu, difference.wall) == pytest.approx((99.0, 59.4, 60.8))
    assert difference.cpu_per_ns == pytest.approx(0.6)


@pytest.mark.parametrize("load_cpu", [62.0, 62.1])
def test_run_no_dearer_than_the_model_load_fails(load_cpu):
    run = simtime.timing("tt", 100.0, 62.0, 63.5)
    with pytest.raises(simtime.SimTimeError, match="no more CPU"):
        simtime.without_load(run, simtime.timing("tt", 1.0, load_cpu, 2.7))


def test_run_just_dearer_than_the_model_load_passes():
    run = simtime.timing("tt", 100.0, 62.0, 63.5)
    assert simtime.without_load(run, simtime.timing("tt", 1.0, 61.9, 2.7)).cpu == pytest.approx(0.1)


@pytest.mark.parametrize("cpu, wall", [(0.0, 2.7), (2.6, 0.0), (-1.0, 2.7)])
def test_run_without_a_time_fails(cpu, wall):
    with pytest.raises(simtime.SimTimeError, match="its time is unknown"):
        simtime.timing("tt", 1.0, cpu, wall)


def test_csv_holds_each_run_and_the_command():
    run = simtime.timing("tt", 100.0, 62.0, 63.5)
    load = simtime.timing("tt", 1.0, 2.6, 2.7)
    lines = simtime.report_csv(run, load, simtime.without_load(run, load), "kadlocksizer sim-time").splitlines()
    assert lines == [
        "run,corner,simulated_ns,cpu_s,wall_s,cpu_s_per_ns,command",
        "locked,tt,100,62.00,63.50,0.6200,kadlocksizer sim-time",
        "model load,tt,1,2.60,2.70,2.6000,kadlocksizer sim-time",
        "without model load,tt,99,59.40,60.80,0.6000,kadlocksizer sim-time",
    ]


# COMMAND
@pytest.mark.parametrize("words, message", [
    (["--corner", "ff_1v98_m40c"], "no row for corner ff_1v98_m40c"),
    (["--length", "0"], "must exceed the 1 ns"),
    (["--corner", "nocorner", "--core-current", "2e-4", "--f0", "1.2e9"], "has no corner nocorner"),
    (["--corners", "tt"], "one corner"),
])
def test_command_fails_before_any_run(tmp_path, capsys, words, message):
    work = tmp_path / "work"
    status = cli.main(["sim-time", "--targets", str(ROOT / "design" / "targets.toml"),
                       "--corners-file", str(ROOT / "signoff" / "tripler.limits.toml"),
                       "--netlist", str(XSCHEM / "ring.spice"), "--clipper-netlist", str(XSCHEM / "injector.spice"),
                       "--buffer-netlist", str(XSCHEM / "ref_buffer_three_phase.spice"),
                       "--report", str(REPORT), "--work", str(work), *words])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not work.exists()


# ONE SHORT RUN
def test_cpu_of_a_one_ns_run_covers_ngspice_s_own_times(tmp_path, monkeypatch):
    """The child's CPU seconds against the analysis time and the wall seconds against the elapsed time that
    ngspice reports in its log."""
    deck = simtime.with_stop(design_deck(100), 1.0)
    # The runner writes ngspice's console log into the working folder.
    monkeypatch.chdir(tmp_path)
    timing = simtime.timed_run(runner.Job("locked", tmp_path / "load", deck), "tt", 1.0)
    log = (tmp_path / "load" / "locked.log").read_text()
    analysis = float(re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M).group(1))
    elapsed = float(re.search(r"^Total elapsed time \(seconds\) = (\S+)", log, re.M).group(1))
    assert 0 < analysis < timing.cpu
    assert timing.cpu < 1.1 * elapsed + 0.1 and elapsed < timing.wall
