import re
from pathlib import Path

import numpy as np
import pytest

from kadlocksizer import corners, fourier, measure, runner

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "ring.spice"
CURRENT = 195e-6
LOAD = 2e-15


@pytest.fixture(scope="module")
def tt():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematics")
    return corners.load(ROOT / "signoff" / "tripler.limits.toml")["tt"]


MEANS = {"drive_n": 0.34, "drive_p": 1.46, "cancel_n": 0.9, "cancel_p": 0.5}


@pytest.fixture(scope="module")
def front():
    front = measure.FrontEnd(ROOT / "build" / "xschem" / "injector.spice",
                             ROOT / "build" / "xschem" / "ref_buffer_three_phase.spice", 0.9, 50.0, phases=3)
    front.values()
    return front


@pytest.fixture(scope="module")
def single():
    """The limiting buffer's study, with a clipper and its canceller on each node."""
    single = measure.FrontEnd(ROOT / "build" / "front_end" / "clipper.spice",
                              ROOT / "build" / "front_end" / "ref_buffer.spice", 0.9, 50.0)
    single.values()
    return single


@pytest.fixture(scope="module")
def free(tt, front, tmp_path_factory):
    return measure.free_running(tt, "sky130A", NETLIST, front, CURRENT, LOAD, tmp_path_factory.mktemp("free"))


def test_f0_agrees_with_the_ring_free_testbench(tt, front, tmp_path):
    bench = (ROOT / "benches" / "ring_free.sp").read_text()
    current = float(re.search(r"^\.param core_current = (\S+)u$", bench, re.M).group(1)) * 1e-6
    free = measure.free_running(tt, "sky130A", NETLIST, front, current, LOAD, tmp_path / "tool")
    title, body = bench.split("\n", 1)
    at_rest = "\n".join([
        measure.render("front_end.sp.j2", **front.values()),
        measure.render("harmonic_rest.sp.j2", **front.values()),
    ])
    deck = "\n".join([title, corners.header(tt, "sky130A"), f".include {NETLIST}", at_rest, body])
    result = runner.run(runner.Job("ring_free", tmp_path / "bench", deck))
    assert free.f0 / 1e9 == pytest.approx(result.measure("high_freq_ghz"), rel=0.01)


def test_i_osc_agrees_with_a_charge_balance(tt, front, tmp_path):
    """Hand calculation: the node's capacitance from the charge of one rising swing, times w0 and the
    fundamental of the node voltage, gives the fundamental of the current that charges the node."""
    deck = measure.free_deck(tt, "sky130A", NETLIST, front, CURRENT, LOAD)
    result = runner.run(runner.Job("ring_free", tmp_path, deck))
    free = measure.analyse_free(result, CURRENT)
    time = result.vector("time")
    current = sum(sign * result.vector(f"i(@m.xring.x{device}[id])") for device, sign in measure.STAGE1_DRIVERS.items())
    voltage = result.vector("v(stage1_a)")
    edges = measure.rising_crossings(time, voltage - result.vector("v(stage1_b)"))
    edges = edges[edges >= measure.FREE_SETTLE]
    uniform = np.linspace(edges[0], edges[-1], 200000)
    step = uniform[1] - uniform[0]
    periods = edges.size - 1
    charge = np.sum(np.clip(np.interp(uniform, time, current), 0, None)) * step / periods
    swing = np.ptp(np.interp(uniform, time, voltage))
    first_harmonic = measure.fundamental(time, voltage, edges[0], edges[-1], periods)
    estimate = 2 * np.pi * free.f0 * (charge / swing) * first_harmonic
    assert free.i_osc == pytest.approx(estimate, rel=0.25)


def test_delivered_current_averages_to_zero(tt, front, tmp_path):
    deck = measure.free_deck(tt, "sky130A", NETLIST, front, CURRENT, LOAD)
    result = runner.run(runner.Job("ring_free", tmp_path, deck))
    time = result.vector("time")
    current = sum(sign * result.vector(f"i(@m.xring.x{device}[id])") for device, sign in measure.STAGE1_DRIVERS.items())
    edges = measure.rising_crossings(time, result.vector("v(stage1_a)") - result.vector("v(stage1_b)"))
    edges = edges[edges >= measure.FREE_SETTLE]
    uniform = np.linspace(edges[0], edges[-1], 20000)
    mean = np.mean(np.interp(uniform, time, current))
    amplitude = measure.fundamental(time, current, edges[0], edges[-1], edges.size - 1)
    assert abs(mean) < 0.03 * amplitude


def test_clipper_pulls_down_at_the_top_and_up_at_the_bottom(tt, single, tmp_path):
    transfer = measure.clipper_curve(tt, "sky130A", single, 0.55, MEANS, tmp_path)
    drive, injected = transfer.drive, transfer.bare
    middle = np.argmin(np.abs(drive))
    assert injected[-1] < -10e-6 and injected[0] > 10e-6
    assert abs(injected[middle]) < 0.02 * min(abs(injected[0]), abs(injected[-1]))


def test_canceller_takes_out_part_of_the_fundamental(tt, single, tmp_path):
    transfer = measure.clipper_curve(tt, "sky130A", single, 0.53, MEANS, tmp_path)
    bare = fourier.harmonics(transfer.drive, transfer.bare, 0.0, 0.6)
    net = fourier.harmonics(transfer.drive, transfer.net, 0.0, 0.6)
    assert abs(net.i1) < 0.5 * abs(bare.i1)
    assert net.i3 == pytest.approx(bare.i3, rel=0.1)
