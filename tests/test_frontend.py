import math
import re
from pathlib import Path

import numpy as np
import pytest

from kadlocksizer import corners, fourier, frontend, locked, measure, runner

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "build" / "xschem"
# The limiting buffer's study, with a clipper and its canceller on each node
SINGLE = ROOT / "build" / "front_end"
FREQUENCY = 400e6
CI_CORNERS = ("tt", "ss_1v62_125c", "ss_1v62_m40c", "ff_1v98_m40c")


def design_front():
    """The design's front end, the three-phase buffer driving three injectors on each node."""
    return measure.FrontEnd(XSCHEM / "injector.spice", XSCHEM / "ref_buffer_three_phase.spice", 0.9, 50.0,
                            phases=3)


def test_shape_of_a_shifted_cosine_starts_at_its_peak():
    time = np.linspace(0, 20 / FREQUENCY, 20001)
    signal = 0.3 + 0.5 * np.cos(2 * math.pi * FREQUENCY * time - 1.0) + 0.05 * np.cos(6 * math.pi * FREQUENCY * time)
    shape = np.array(frontend.shape_of(time, signal, FREQUENCY, 2 / FREQUENCY, 16))
    assert shape[0] == pytest.approx(shape.max(), abs=0.03)
    assert abs(shape.mean()) < 1e-9
    assert 2 * np.mean(shape * np.cos(2 * math.pi * np.arange(shape.size) / shape.size)) == pytest.approx(0.5, rel=1e-3)


def test_harmonics_of_a_cosine_shape_match_the_sine_drive():
    voltages = np.linspace(-1, 1, 2001)
    currents = 1e-3 * voltages**3 + 2e-4 * voltages
    phase = 2 * math.pi * np.arange(256) / 256
    shaped = fourier.harmonics_of_shape(voltages, currents, 0.8 * np.cos(phase))
    plain = fourier.harmonics(voltages, currents, 0.0, 0.8)
    assert shaped.amplitude == pytest.approx(0.8, rel=1e-6)
    for name in ("i0", "i1", "i3"):
        assert getattr(shaped, name) == pytest.approx(getattr(plain, name), rel=1e-4, abs=1e-12)


def test_shape_that_does_not_start_at_its_peak_fails():
    voltages = np.linspace(-1, 1, 201)
    phase = 2 * math.pi * np.arange(256) / 256
    with pytest.raises(fourier.CurveError, match="peak"):
        fourier.harmonics_of_shape(voltages, voltages, -0.5 * np.cos(phase))


def test_garbled_shape_fails():
    voltages = np.linspace(-1, 1, 201)
    shape = 0.5 * np.cos(2 * math.pi * np.arange(256) / 256)
    shape[10] = np.nan
    with pytest.raises(fourier.CurveError, match="finite"):
        fourier.harmonics_of_shape(voltages, voltages, shape)


def settling_record(step_periods, wobble):
    time = np.linspace(0, 20 / FREQUENCY, 40001)
    amplitude = 0.5 * (1 + wobble * np.exp(-time * FREQUENCY / step_periods))
    return time, amplitude * np.sin(2 * math.pi * FREQUENCY * time)


def test_settling_of_a_drive_that_starts_settled():
    time, signal = settling_record(1.0, 0.0)
    assert frontend.settling(time, signal, FREQUENCY, 0.0, 20 / FREQUENCY) == 0.0


def test_settling_of_a_decaying_error():
    time, signal = settling_record(2.0, 0.2)
    # 20% decaying by e each 2 periods is within 2% after 2 ln(10), 4.6 periods, so from the fifth
    assert frontend.settling(time, signal, FREQUENCY, 0.0, 20 / FREQUENCY) * FREQUENCY == pytest.approx(5, abs=1)


def test_settling_of_a_record_too_short_fails():
    time, signal = settling_record(1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="shorter"):
        frontend.settling(time, signal, FREQUENCY, 0.0, 1 / FREQUENCY)


def test_garbled_buffer_run_fails_with_a_message(tmp_path):
    result = runner.Result("buffer", tmp_path, "garbled", {"time": np.linspace(0, 1e-7, 100)})
    inputs = buffer_inputs()
    deck, plan, ends = frontend.buffer_deck(*inputs)
    with pytest.raises(runner.SimulationError, match="wrote no vector 'v\\(phase\\)'"):
        frontend.analyse_buffer(result, plan, ends, FREQUENCY, (0.36,), inputs[2])


def buffer_inputs():
    tt = corners.load(ROOT / "signoff" / "tripler.limits.toml")["tt"]
    front = measure.FrontEnd(SINGLE / "clipper.spice", SINGLE / "ref_buffer.spice", 0.9, 50.0)
    return tt, "sky130A", front, 0.53, FREQUENCY, (0.36,)


def test_buffer_run_without_a_reference_fails(tmp_path):
    tt, kit, front, node, frequency, _ = buffer_inputs()
    with pytest.raises(measure.MeasureError, match="at least one reference"):
        frontend.buffer_run(tt, kit, front, node, frequency, (), tmp_path)


def test_drive_amplitude_against_a_least_squares_fit(tmp_path):
    """Second computation: a least-squares fit of the fundamental and third harmonic to the simulator's own
    time points over the last 16 reference periods, with no resampling and no FFT."""
    inputs = buffer_inputs()
    deck, plan, ends = frontend.buffer_deck(*inputs)
    result = runner.run(runner.Job("buffer", tmp_path, deck))
    run = frontend.analyse_buffer(result, plan, ends, FREQUENCY, (0.36,), inputs[2])
    time = result.vector("time")
    first, last = plan.windows[0]
    inside = (time >= plan.samples[first]) & (time <= plan.samples[last])
    angle = 2 * math.pi * FREQUENCY * time[inside]
    basis = np.column_stack([np.ones(angle.size), np.cos(angle), np.sin(angle), np.cos(3 * angle), np.sin(3 * angle)])
    fit, *_ = np.linalg.lstsq(basis, result.vector("v(drive_na)")[inside], rcond=None)
    assert run.drives[0].amplitude == pytest.approx(math.hypot(fit[1], fit[2]), rel=0.01)
    assert run.drives[0].means["drive_n"] == pytest.approx(fit[0], abs=0.01)
    assert run.settle_ns is not None and run.rest_supply > 0


def test_stand_in_drives_cosines_of_the_gain_about_the_biases():
    bias = {"drive_n": "0.34", "drive_p": "{vdd - 0.34}", "cancel_n": "0.9", "cancel_p": "{vdd - 1.3}"}
    front = measure.FrontEnd(SINGLE / "clipper.spice", None, 0.9, 50.0, 1.5, bias, 2000.0)
    run = frontend.stand_in(front, (0.36, 0.44))
    assert [drive.amplitude for drive in run.drives] == pytest.approx([0.54, 0.66])
    assert run.drives[1].shape[0] == pytest.approx(0.66) and run.drives[1].means == bias
    assert run.settle_ns is None and run.rest == bias


def test_buffer_takes_the_reference_amplitude_and_the_stand_in_its_gain():
    with_buffer = measure.FrontEnd(SINGLE / "clipper.spice", SINGLE / "ref_buffer.spice", 0.9, 50.0, 1.5)
    without = measure.FrontEnd(SINGLE / "clipper.spice", None, 0.9, 50.0, 1.5)
    assert with_buffer.drive_amplitude(0.4) == 0.4
    assert without.drive_amplitude(0.4) == pytest.approx(0.6)


# THREE-PHASE DRIVE
def three_shapes(amplitude=0.5, errors=(0.0, 0.0, 0.0), points=256):
    phase = 2 * math.pi * np.arange(points) / points
    return [amplitude * np.cos(phase - math.radians(120 * k + error)) for k, error in enumerate(errors)]


def test_three_ideal_drives_cancel_the_fundamental_and_triple_the_third():
    voltages = np.linspace(-1, 1, 4001)
    currents = 1e-3 * voltages**3 + 2e-4 * voltages + 1e-5
    single = fourier.harmonics(voltages, currents, 0.0, 0.5)
    summed = fourier.harmonics_of_shapes(voltages, currents, three_shapes())
    assert summed.i1 < 1e-4 * single.i1
    assert summed.i3 == pytest.approx(3 * single.i3, rel=1e-3)
    assert summed.i0 == pytest.approx(3 * single.i0, rel=1e-3)


@pytest.mark.parametrize("errors", [(0.0, 10.0, 0.0), (0.0, 0.0, -10.0)])
def test_a_drive_ten_degrees_off_leaves_the_hand_calculated_fundamental(errors):
    # Through a straight line the three fundamentals add as phasors, and one of them turned by 10 degrees
    # leaves 2 sin(5 degrees) of a single drive's fundamental.
    voltages = np.linspace(-1, 1, 201)
    summed = fourier.harmonics_of_shapes(voltages, 2e-4 * voltages, three_shapes(errors=errors))
    assert summed.i1 == pytest.approx(2e-4 * 0.5 * 2 * math.sin(math.radians(5)), rel=1e-3)
    assert summed.i3 == 0.0


def test_three_drives_that_leave_the_sweep_or_hold_a_gap_fail():
    voltages = np.linspace(-0.4, 0.4, 201)
    with pytest.raises(fourier.CurveError, match="leaves the swept range"):
        fourier.harmonics_of_shapes(voltages, voltages, three_shapes(0.5))
    shapes = three_shapes(0.3)
    shapes[2][7] = np.nan
    with pytest.raises(fourier.CurveError, match="finite"):
        fourier.harmonics_of_shapes(voltages, voltages, shapes)
    with pytest.raises(fourier.CurveError, match="peak"):
        fourier.harmonics_of_shapes(voltages, voltages, [-shape for shape in three_shapes(0.3)])


def drive_record(errors, periods=20):
    time = np.linspace(0, periods / FREQUENCY, periods * 400 + 1)
    vectors = {"time": time}
    for name, ideal in frontend.DRIVE_PHASES[3].items():
        angle = 2 * math.pi * FREQUENCY * time + math.radians(ideal + errors.get(name, 0.0))
        vectors[name] = 0.4 + 0.3 * np.cos(angle)
    return runner.Result("buffer", Path("."), "", vectors)


@pytest.mark.parametrize("errors", [{"v(drive_na1)": 3.0, "v(drive_nb2)": -5.0},
                                    {"v(drive_na1)": -5.0, "v(drive_nb2)": 3.0}])
def test_phase_error_is_the_largest_of_the_drives(errors):
    result = drive_record(errors)
    assert frontend.phase_error(result.vector("time"), result, 3, FREQUENCY, 2 / FREQUENCY, 16) == pytest.approx(5.0, abs=0.01)


def test_phase_error_of_a_missing_drive_fails():
    result = drive_record({})
    del result.vectors["v(drive_nb1)"]
    with pytest.raises(runner.SimulationError, match="drive_nb1"):
        frontend.phase_error(result.vector("time"), result, 3, FREQUENCY, 2 / FREQUENCY, 16)


def test_three_phase_stand_in_lags_each_drive_by_120_degrees():
    bias = {"drive_n": "0.34", "drive_p": "{vdd - 0.34}", "cancel_n": "0.9", "cancel_p": "{vdd - 1.3}"}
    front = measure.FrontEnd(XSCHEM / "injector.spice", None, 0.9, 50.0, 1.5, bias, 2000.0, 3)
    drive = frontend.stand_in(front, (0.4,)).drives[0]
    shapes = drive.node_shapes()
    assert len(shapes) == 3 and shapes[0] == drive.shape
    assert [shape[0] for shape in shapes] == pytest.approx([0.6, -0.3, -0.3])
    assert shapes[1][len(shapes[1]) // 3] == pytest.approx(0.6, abs=0.01)


def test_three_phase_decks_hold_three_injectors_on_each_node():
    bias = {"drive_n": "0.34", "drive_p": "{vdd - 0.34}", "cancel_n": "0.9", "cancel_p": "{vdd - 1.3}"}
    stand_in = measure.FrontEnd(XSCHEM / "injector.spice", None, 0.9, 50.0, 1.5, bias, 2000.0, 3)
    deck = measure.render("harmonic_driven.sp.j2", **stand_in.values())
    for side in ("a", "b"):
        assert len([line for line in deck.splitlines()
                    if line.startswith(f"Xinjector_{side}") and line.endswith(f"stage1_{side} injector")]) == 3
    assert "clipper" not in deck and "sin(v(phase) - 2 * 2.0943951023931953)" in deck
    buffered = design_front()
    line = next(line for line in measure.render("harmonic_rest.sp.j2", **buffered.values()).splitlines()
                if line.startswith("Xbuffer"))
    assert line.split()[4:7] == ["drive_na0", "drive_pa0", "drive_na1"] and line.endswith("ref_buffer_three_phase")
    assert len(line.split()) == 17
    devices = locked.harmonic_devices(3)["b"]
    assert len(devices) == 6 and "@m.xinjector_b2.xmmn.msky130_fd_pr__nfet_01v8[id]" in devices


def test_front_end_with_two_phases_fails():
    with pytest.raises(measure.MeasureError, match="2 drive phases"):
        measure.FrontEnd(XSCHEM / "injector.spice", None, phases=2).values()


def test_a_pfet_half_with_drives_of_its_own_adds_to_the_nfet_half():
    voltages = np.linspace(-1, 1, 2001)
    nfet = np.where(voltages > 0.2, 1e-4 * (voltages - 0.2), 0.0)
    pfet = np.where(voltages > 0.1, 2e-4 * (voltages - 0.1), 0.0)
    together = fourier.harmonics_of_shapes(voltages, nfet + pfet, three_shapes())
    apart = fourier.harmonics_of_shapes(voltages, nfet, three_shapes(), pairs=[(pfet, three_shapes())])
    for name in ("i0", "i1", "i3"):
        assert getattr(apart, name) == pytest.approx(getattr(together, name), rel=1e-9, abs=1e-15)
    # The pfet half driven in antiphase turns its own third harmonic over.
    inverted = fourier.harmonics_of_shapes(voltages, nfet, three_shapes(), pairs=[(pfet, [-s for s in three_shapes()])])
    alone = fourier.harmonics_of_shapes(voltages, nfet, three_shapes())
    pfet_alone = fourier.harmonics_of_shapes(voltages, pfet, three_shapes())
    assert inverted.i3 == pytest.approx(alone.i3 - pfet_alone.i3, rel=1e-6)
    with pytest.raises(fourier.CurveError, match="differ in length"):
        fourier.harmonics_of_shapes(voltages, nfet, three_shapes(), pairs=[(pfet, three_shapes(points=128))])


NETWORK = ("v(xbuffer.lead)", "v(xbuffer.lag)", "v(xbuffer.direct)")
# The input buffer that drives the network
NETWORK_INPUT = "v(xbuffer.network_in)"


@pytest.fixture(scope="module")
def three_phase_run(tmp_path_factory):
    """The drawn three-phase buffer into held nodes at tt and 0.36 V, saving its RC network's outputs."""
    tt = corners.load(ROOT / "signoff" / "tripler.limits.toml")["tt"]
    front = design_front()
    deck, plan, ends = frontend.buffer_deck(tt, "sky130A", front, 0.53, FREQUENCY, (0.36,))
    deck = deck.replace(".save v(phase)", ".save " + " ".join(NETWORK + (NETWORK_INPUT,)) + " v(phase)")
    result = runner.run(runner.Job("buffer", tmp_path_factory.mktemp("three_phase"), deck))
    return tt, front, plan, result, frontend.analyse_buffer(result, plan, ends, FREQUENCY, (0.36,), front)


def least_squares(result, plan):
    """Phasor of a vector's fundamental from a least-squares fit to the simulator's own time points over the
    last 16 reference periods, with no resampling and no FFT."""
    time = result.vector("time")
    first, last = plan.windows[0]
    inside = (time >= plan.samples[first]) & (time <= plan.samples[last])
    angle = 2 * math.pi * FREQUENCY * time[inside]
    basis = np.column_stack([np.ones(angle.size), np.cos(angle), np.sin(angle), np.cos(3 * angle), np.sin(3 * angle)])

    def phasor(name):
        fit, *_ = np.linalg.lstsq(basis, result.vector(name)[inside], rcond=None)
        return complex(fit[1], -fit[2])

    return phasor


def test_three_phase_drive_against_a_least_squares_fit(three_phase_run):
    """Second computation on the drawn three-phase buffer of each drive's phase and the first drive's
    amplitude."""
    _, _, plan, result, run = three_phase_run
    phasor = least_squares(result, plan)
    reference = phasor("v(drive_na0)")
    errors = [abs(math.remainder(math.degrees(np.angle(phasor(name) / reference)) - ideal, 360.0))
              for name, ideal in frontend.DRIVE_PHASES[3].items()]
    assert run.drives[0].phase_error == pytest.approx(max(errors), abs=0.2)
    assert run.drives[0].phase_error > 0.5
    assert run.drives[0].amplitude == pytest.approx(abs(reference), rel=0.01)


def test_three_phase_network_against_an_ac_run(three_phase_run, tmp_path):
    """Second simulation of the buffer's linear part: an AC run of the same buffer at rest gives each RC
    network output's gain at 400 MHz against the input buffer's output, against the same ratio of
    fundamentals in the transient at the smallest reference. The ratio leaves out the input buffer's
    compression at 0.36 V, which is about 5% at tt."""
    tt, front, plan, result, _ = three_phase_run
    values = front.values()
    deck = "\n".join([
        "three-phase buffer network, AC at 400 MHz", corners.header(tt, "sky130A"),
        measure.render("front_end.sp.j2", **values),
        "Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Vnode_a stage1_a 0 0.53", "Vnode_b stage1_b 0 0.53",
        "Vreference reference 0 dc 0.9 ac 1", "Rreference reference ref 50",
        f"Xbuffer vdd vss ref {values['buffer_ports']} {values['buffer_cell']}",
        measure.render("three_phase_injectors.sp.j2", **values),
        ".save " + " ".join(NETWORK + (NETWORK_INPUT,)), f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", ".end", ""])
    ac = runner.run(runner.Job("network", tmp_path, deck))
    phasor = least_squares(result, plan)
    gains = {name: complex(ac.vector(name)[0]) / complex(ac.vector(NETWORK_INPUT)[0]) for name in NETWORK}
    for name in NETWORK:
        assert abs(phasor(name) / phasor(NETWORK_INPUT)) == pytest.approx(abs(gains[name]), rel=0.05), name
    # The three outputs are about half the buffer's output, 60 degrees on either side of the direct one.
    assert all(0.35 < abs(gain) < 0.65 for gain in gains.values())
    lead, lag = (math.degrees(np.angle(gains[name] / gains[NETWORK[2]])) for name in NETWORK[:2])
    assert lead == pytest.approx(60, abs=10) and lag == pytest.approx(-60, abs=10)


def test_bias_starts_from_a_supply_ramp(tmp_path):
    """The beta multiplier has a state with no current. From a supply ramp of 1 us with every node at
    zero, the buffer at rest must reach the bias and the supply current of its operating point."""
    table = corners.load(ROOT / "signoff" / "tripler.limits.toml")
    front = design_front()
    values = front.values()
    jobs = []
    for name in CI_CORNERS:
        for kind, supply, analysis in (("ramp", "pwl(0 0 1u {vdd})", ".tran 1n 2u 0 1n uic"),
                                       ("point", "{vdd}", ".tran 1n 10n 0 1n")):
            deck = "\n".join([
                f"three-phase buffer at rest, {kind}", corners.header(table[name], "sky130A"),
                measure.render("front_end.sp.j2", **values), f"Vvdd vdd 0 {supply}", "Vvss vss 0 0",
                "Vnode_a stage1_a 0 0.53", "Vnode_b stage1_b 0 0.53",
                measure.render("harmonic_rest.sp.j2", **values),
                ".save v(xbuffer.bias_n) i(vvdd)", analysis, ".end", ""])
            jobs.append(runner.Job(f"{name}_{kind}", tmp_path / f"{name}_{kind}", deck))
    results = runner.run_all(jobs, 3)
    for name in CI_CORNERS:
        ramp, point = results[f"{name}_ramp"], results[f"{name}_point"]
        supply = -point.vector("i(vvdd)")[-1]
        assert supply > 0.1e-3, name
        assert -ramp.vector("i(vvdd)")[-1] == pytest.approx(supply, rel=0.02), name
        assert ramp.vector("v(xbuffer.bias_n)")[-1] == pytest.approx(point.vector("v(xbuffer.bias_n)")[-1],
                                                                     abs=0.005), name


# REFERENCE CURRENT
RESISTANCE = 50.0


def reference_record(current, periods=20):
    """The reference sine and the far end of its series resistance, with a mean current out of the source
    and a ripple at the fundamental and the third harmonic that averages out over whole periods."""
    time = np.linspace(0, periods / FREQUENCY, periods * 400 + 1)
    angle = 2 * math.pi * FREQUENCY * time
    reference = 0.9 + 0.4 * np.sin(angle)
    flowing = current + 20e-6 * np.sin(angle) + 5e-6 * np.cos(3 * angle)
    vectors = {"time": time, "v(reference)": reference, "v(ref)": reference - RESISTANCE * flowing}
    return runner.Result("buffer", Path("."), "", vectors)


@pytest.mark.parametrize("current, misses", [(1.01e-6, True), (0.99e-6, False), (-1.01e-6, True)])
def test_reference_current_against_its_limit(current, misses):
    result = reference_record(current)
    measured = frontend.reference_current(result.vector("time"), result, RESISTANCE, FREQUENCY, 2 / FREQUENCY, 16)
    assert measured == pytest.approx(current, rel=1e-3)
    line = frontend.reference_current_miss("tt", measured)
    assert (line is not None) == misses
    if misses:
        assert "at tt" in line and f"{current * 1e6:+.3f} uA" in line


def test_reference_current_of_a_window_past_the_record_fails():
    result = reference_record(0.5e-6, periods=10)
    with pytest.raises(measure.MeasureError, match="covers 8.00 of the 16 periods"):
        frontend.reference_current(result.vector("time"), result, RESISTANCE, FREQUENCY, 2 / FREQUENCY, 16)


def test_unknown_reference_current_fails():
    with pytest.raises(frontend.ReferenceCurrentError, match="unknown"):
        frontend.reference_current_miss("tt", None)
    with pytest.raises(frontend.ReferenceCurrentError, match="unknown"):
        frontend.reference_current_miss("tt", math.nan)


def buffer_record(plan, ends, currents):
    """A buffer run with every drive a settled cosine at its phase and the mean current out of the reference
    source at currents[k] through segment k, the rest first. Each current holds until two periods into the
    next segment, so that no step falls in a measured window."""
    time = np.linspace(0, plan.samples[-1] + 1 / FREQUENCY, (ends[-1] + 1) * 200 + 1)
    angle = 2 * math.pi * FREQUENCY * time
    steps = plan.samples[ends[:-1] + 2]
    flowing = np.asarray(currents)[np.searchsorted(steps, time, side="right")]
    reference = 0.9 + 0.4 * np.sin(angle)
    vectors = {"time": time, "v(phase)": angle, "i(vvdd)": np.full(time.size, -1e-3),
               "v(reference)": reference, "v(ref)": reference - RESISTANCE * flowing}
    for name in frontend.SETTLING_DRIVES[3]:
        ideal = frontend.DRIVE_PHASES[3][name.replace("drive_p", "drive_n")]
        vectors[name] = 0.5 + 0.3 * np.cos(angle + math.radians(ideal))
    return runner.Result("buffer", Path("."), "", vectors)


@pytest.mark.parametrize("currents", [(0.2e-6, 0.5e-6, -1.5e-6), (0.2e-6, -1.5e-6, 0.5e-6),
                                      (-1.5e-6, 0.5e-6, 0.2e-6)])
def test_reference_current_of_a_buffer_run_is_the_largest_magnitude(currents):
    plan, ends = frontend.buffer_plan(FREQUENCY, (0.36, 0.44))
    front = measure.FrontEnd(XSCHEM / "injector.spice", XSCHEM / "ref_buffer_three_phase.spice", 0.9, RESISTANCE,
                             phases=3)
    run = frontend.analyse_buffer(buffer_record(plan, ends, currents), plan, ends, FREQUENCY, (0.36, 0.44), front)
    assert run.rest_reference_current == pytest.approx(currents[0], rel=1e-3)
    assert [drive.reference_current for drive in run.drives] == pytest.approx(list(currents[1:]), rel=1e-3)
    assert run.reference_current == pytest.approx(1.5e-6, rel=1e-3)
    assert run.settle_ns == 0.0


def test_reference_current_against_a_least_squares_fit(three_phase_run):
    """Second computation on the drawn three-phase buffer: the mean of the drop across the series resistance
    from a least-squares fit to the simulator's own time points, at rest and in the driven window."""
    _, front, plan, result, run = three_phase_run
    time = result.vector("time")
    drop = result.vector("v(reference)") - result.vector("v(ref)")

    def mean_current(first, last):
        inside = (time >= plan.samples[first]) & (time <= plan.samples[last])
        angle = 2 * math.pi * FREQUENCY * time[inside]
        basis = np.column_stack([np.ones(angle.size)] + [function(order * angle) for order in range(1, 5)
                                                         for function in (np.cos, np.sin)])
        fit, *_ = np.linalg.lstsq(basis, drop[inside], rcond=None)
        return fit[0] / front.source_resistance

    rest = mean_current(frontend.REST_PERIODS // 2, frontend.REST_PERIODS)
    driven = mean_current(*plan.windows[0])
    assert run.rest_reference_current == pytest.approx(rest, rel=0.01, abs=1e-9)
    assert run.drives[0].reference_current == pytest.approx(driven, rel=0.01, abs=1e-9)
    assert run.reference_current == pytest.approx(max(abs(rest), abs(driven)), rel=0.01, abs=1e-9)


def test_design_draws_no_dc_from_the_reference(three_phase_run):
    """The reference is AC-coupled inside the buffer, so the drawn design draws under the limit."""
    *_, run = three_phase_run
    assert frontend.reference_current_miss("tt", run.reference_current) is None


def test_shorted_coupling_capacitor_fails_the_reference_check(tmp_path):
    """A copy of the drawn buffer with its coupling capacitor shorted gives the reference source a DC path
    into the input buffer's bias, which the check must catch."""
    netlist = (XSCHEM / "ref_buffer_three_phase.spice").read_text()
    shorted, count = re.subn(r"^XCREF (\S+) (\S+) .*$", r"RCREF \1 \2 1", netlist, flags=re.M)
    assert count == 1
    copy = tmp_path / "ref_buffer_three_phase.spice"
    copy.write_text(shorted)
    tt = corners.load(ROOT / "signoff" / "tripler.limits.toml")["tt"]
    front = measure.FrontEnd(XSCHEM / "injector.spice", copy, 0.9, 50.0, phases=3)
    run = frontend.buffer_run(tt, "sky130A", front, 0.53, FREQUENCY, (0.36,), tmp_path / "run")
    assert run.reference_current > frontend.REFERENCE_CURRENT_LIMIT
    assert "reference" in frontend.reference_current_miss("tt", run.reference_current)
