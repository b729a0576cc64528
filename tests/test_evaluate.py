from pathlib import Path

import pytest

from kadlocksizer import corners, evaluate, measure
from kadlocksizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "targets.toml"
LIMITS = ROOT / "signoff" / "tripler.limits.toml"


def test_committed_targets_load():
    targets = evaluate.load_targets(TARGETS)
    assert targets["ring.frequency"] == 1.2e9
    assert targets["tool.corners"] == ["tt", "ss_1v62_125c", "ss_1v62_m40c", "ff_1v98_m40c"]


def test_missing_target_is_named(edited):
    path = edited(TARGETS, r"^reference_dc = .*\n", "")
    with pytest.raises(evaluate.TargetError, match="drive.reference_dc"):
        evaluate.load_targets(path)


def test_target_that_is_not_a_number_fails(edited):
    path = edited(TARGETS, r"^tool_error = .*$", 'tool_error = "thirty"')
    with pytest.raises(evaluate.TargetError, match="margin.tool_error"):
        evaluate.load_targets(path)


VARIANT_TARGETS = ROOT / "tests" / "cases" / "variant_targets.toml"


def test_design_is_driven_by_its_buffer_and_the_variant_by_the_stand_in(tmp_path):
    design = evaluate.load_targets(TARGETS)
    assert design["drive.phases"] == 3 and "drive.buffer_gain" not in design
    front = evaluate.front_end(design, tmp_path / "injector.spice", tmp_path / "ref_buffer_three_phase.spice")
    assert front.buffer_netlist is not None and front.phases == 3
    with pytest.raises(evaluate.TargetError, match="no buffer netlist is given and the targets hold no stand-in"):
        evaluate.front_end(design, tmp_path / "injector.spice")
    variant = evaluate.load_targets(VARIANT_TARGETS)
    stand_in = evaluate.front_end(variant, tmp_path / "clipper.spice")
    assert stand_in.buffer_netlist is None and stand_in.gain == variant["drive.buffer_gain"]


def test_stand_in_that_lacks_one_key_fails(edited):
    path = edited(VARIANT_TARGETS, r"^cancel_n_bias = .*\n", "")
    with pytest.raises(evaluate.TargetError, match="drive.cancel_n_bias"):
        evaluate.load_targets(path)


def test_locked_corners_load_with_their_resistor_corners():
    table = corners.load(LIMITS)
    assert table["ss_1v62_125c"].res == "high" and table["ff_1v98_m40c"].cap == "low"
    assert table["tt"].res == "nom"
    header = corners.header(table["ss_1v62_125c"], "sky130A")
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert "parameters_cap_high.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and "vdd=1.62" in header and "ref_amplitude=0.36" in header


def test_wrong_kit_fails():
    table = corners.load(LIMITS)
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.header(table["tt"], "nokit")


def test_unknown_process_fails(edited):
    path = edited(LIMITS, r'^process = "ss"', 'process = "xx"')
    with pytest.raises(corners.CornerError, match="unknown process 'xx'"):
        corners.load(path)


def front_end(targets, folder):
    return evaluate.front_end(targets, folder / "clipper.spice", folder / "ref_buffer.spice")


def test_missing_netlist_fails(tmp_path):
    targets = evaluate.load_targets(TARGETS)
    targets["tool.corners_file"] = str(LIMITS)
    with pytest.raises(evaluate.TargetError, match="netlist .* is missing"):
        evaluate.evaluate(targets, front_end(targets, tmp_path), tmp_path / "ring.spice", tmp_path, print)


def test_missing_buffer_netlist_fails(tmp_path):
    targets = evaluate.load_targets(TARGETS)
    targets["tool.corners_file"] = str(LIMITS)
    (tmp_path / "ring.spice").write_text(".subckt ring a\n.ends\n")
    (tmp_path / "clipper.spice").write_text(".subckt clipper a\n.ends\n")
    with pytest.raises(measure.MeasureError, match="ref_buffer.spice is missing"):
        evaluate.evaluate(targets, front_end(targets, tmp_path), tmp_path / "ring.spice", tmp_path, print)


def test_unknown_corner_fails(tmp_path):
    targets = evaluate.load_targets(TARGETS)
    targets["tool.corners_file"] = str(LIMITS)
    targets["tool.corners"] = ["tt", "sf_1v80_27c"]
    with pytest.raises(evaluate.TargetError, match="no corner sf_1v80_27c"):
        evaluate.evaluate(targets, front_end(targets, tmp_path), tmp_path / "ring.spice", tmp_path, print)


def test_command_with_nokit_fails_with_a_message(edited, tmp_path, capsys):
    path = edited(TARGETS, r'^kit = "sky130A"', 'kit = "nokit"')
    status = main(["evaluate", "--targets", str(path), "--out", str(tmp_path / "runs")])
    assert status != 0
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
