from pathlib import Path

import pytest

from kadlocksizer import sizes
from kadlocksizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "tripler.toml"


def test_committed_sizes_load():
    ring = sizes.load(DESIGN)["ring"]
    assert ring["inverter.fingers"] >= 1
    assert ring["length"] >= 0.15


def test_tcl_arrays_carry_every_size():
    text = sizes.tcl_arrays(sizes.load(DESIGN))
    assert text.startswith("array set ring {")
    for key in sizes.RING_KEYS:
        assert f"  {key} " in text


LIMITER = ROOT / "design" / "front_end_limiter.toml"


@pytest.mark.parametrize("source, pattern, key", [
    (DESIGN, r"^pfet_width = 4\.8\n", r"ring\.inverter\.pfet_width"),
    (DESIGN, r"^lag_resistor_length = 4\.86\n", r"three_phase\.network\.lag_resistor_length"),
    (LIMITER, r"^nfet_width = 1\.92\n", r"clipper\.cancel\.nfet_width"),
])
def test_missing_key_is_named(edited, source, pattern, key):
    with pytest.raises(sizes.SizeError, match=key):
        sizes.load(edited(source, pattern, ""))


@pytest.mark.parametrize("source, pattern, key", [
    (DESIGN, r"^(\[ring\.hold\]\nnfet_width = )1\.0", r"ring\.hold\.nfet_width"),
    (DESIGN, r"^(\[three_phase\.steer\]\nnfet_width = )1\.0", r"three_phase\.steer\.nfet_width"),
])
def test_width_just_below_minimum_fails(edited, source, pattern, key):
    with pytest.raises(sizes.SizeError, match=key + ".*minimum"):
        sizes.load(edited(source, pattern, r"\g<1>0.41"))


def test_width_at_minimum_passes(edited):
    path = edited(DESIGN, r"^(\[ring\.hold\]\nnfet_width = )1\.0", r"\g<1>0.42")
    assert sizes.load(path)["ring"]["hold.nfet_width"] == 0.42


def test_finger_below_minimum_fails(edited):
    path = edited(DESIGN, r"^(\[ring\.coupler\]\nnfet_width = 1\.2\npfet_width = 2\.4\nfingers = )1", r"\g<1>3")
    with pytest.raises(sizes.SizeError, match=r"ring\.coupler\.nfet_width.*fingers"):
        sizes.load(path)


def test_length_below_minimum_fails(edited):
    path = edited(DESIGN, r"^length = 0\.15", "length = 0.14")
    with pytest.raises(sizes.SizeError, match=r"ring\.length"):
        sizes.load(path)


def test_non_number_is_named(edited):
    path = edited(DESIGN, r"^(\[ring\.coupler\]\nnfet_width = )1\.2", r'\g<1>"wide"')
    with pytest.raises(sizes.SizeError, match=r"ring\.coupler\.nfet_width.*not a number"):
        sizes.load(path)


def test_fraction_of_a_finger_fails(edited):
    path = edited(DESIGN, r"^(\[ring\.inverter\]\nnfet_width = 2\.4\npfet_width = 4\.8\nfingers = )2", r"\g<1>1.5")
    with pytest.raises(sizes.SizeError, match=r"ring\.inverter\.fingers"):
        sizes.load(path)


def test_unknown_kit_fails():
    with pytest.raises(sizes.SizeError, match="nokit"):
        sizes.load(DESIGN, kit="nokit")


def test_command_fails_with_message(tmp_path, capsys):
    status = main(["--kit", "nokit", "sizes-tcl", "--sizes", str(DESIGN), "--out", str(tmp_path / "s.tcl")])
    assert status != 0
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "s.tcl").exists()



def test_each_sizes_file_holds_the_buffer_and_canceller_that_it_draws():
    design = sizes.load(DESIGN)
    assert "three_phase" in design and "buffer" not in design
    assert set(design["three_phase"]) == set(sizes.THREE_PHASE_KEYS)
    assert set(design["clipper"]) == set(sizes.CLIPPER_KEYS)
    limiter = sizes.load(LIMITER)
    assert "buffer" in limiter and "three_phase" not in limiter
    assert set(limiter["clipper"]) == set(sizes.CLIPPER_KEYS) | set(sizes.CANCEL_KEYS)
