import re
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
    (DESIGN, r"^lag_xhigh_length = 1\.488\n", r"three_phase\.network\.lag_xhigh_length"),
    (DESIGN, r"^nfet_fingers = 2\n", r"three_phase\.input\.nfet_fingers"),
    (DESIGN, r"^pfet_bias_length = 10\.0\n", r"three_phase\.input\.pfet_bias_length"),
    (DESIGN, r"^feedback_length = 80\.0\n(?=pfet_bias_length = 16\.0\n)", r"three_phase\.first\.feedback_length"),
    (DESIGN, r"^pfet_bias_length = 16\.0\n", r"three_phase\.first\.pfet_bias_length"),
    (DESIGN, r"^pfet_bias_length = 40\.0\n", r"three_phase\.stage\.pfet_bias_length"),
    (DESIGN, r"^xhigh_length = 1\.131\n", r"three_phase\.bias\.xhigh_length"),
    (DESIGN, r"^high_length = 18\.1\n", r"three_phase\.bias\.high_length"),
    (DESIGN, r"(?<=\[three_phase\.tail_filter\]\n)resistor_length = 2\.0\n",
     r"three_phase\.tail_filter\.resistor_length"),
    (DESIGN, r"^count = 4\n", r"three_phase\.stage_bias\.count"),
    (DESIGN, r"^feed_length = 3\.4\n", r"three_phase\.stage_bias\.feed_length"),
    (DESIGN, r"^top_length = 32\.0\n", r"three_phase\.middle\.top_length"),
    (DESIGN, r"^bottom_length = 48\.0\n", r"three_phase\.middle\.bottom_length"),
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


INPUT_PFET = r"^(pfet_width = 8\.4\npfet_fingers = )4"


def test_finger_of_its_own_count_below_minimum_fails(edited):
    path = edited(DESIGN, INPUT_PFET, r"\g<1>21")
    with pytest.raises(sizes.SizeError, match=r"three_phase\.input\.pfet_width.*fingers"):
        sizes.load(path)


def test_finger_of_its_own_count_at_minimum_passes(edited):
    path = edited(DESIGN, INPUT_PFET, r"\g<1>20")
    assert sizes.load(path)["three_phase"]["input.pfet_fingers"] == 20


def test_own_finger_count_comes_before_the_group_count():
    assert sizes._fingers({"a.fingers": 3, "a.nfet_fingers": 1}, "a.nfet_width") == 1
    assert sizes._fingers({"a.fingers": 1, "a.nfet_fingers": 3}, "a.nfet_width") == 3
    assert sizes._fingers({"a.fingers": 3, "a.nfet_fingers": 1}, "a.pfet_width") == 3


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


def test_fraction_of_its_own_finger_count_fails(edited):
    path = edited(DESIGN, r"^(nfet_fingers = )2", r"\g<1>1.5")
    with pytest.raises(sizes.SizeError, match=r"three_phase\.input\.nfet_fingers"):
        sizes.load(path)


@pytest.mark.parametrize("count", ["0", "1.5"])
def test_replica_count_below_one_or_fractional_fails(edited, count):
    path = edited(DESIGN, r"^(count = )4", rf"\g<1>{count}")
    with pytest.raises(sizes.SizeError, match=r"three_phase\.stage_bias\.count.*whole number"):
        sizes.load(path)


def test_replica_count_of_one_passes(edited):
    path = edited(DESIGN, r"^(count = )4", r"\g<1>1")
    assert sizes.load(path)["three_phase"]["stage_bias.count"] == 1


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


def test_three_phase_schematics_read_every_key_and_no_other():
    text = "".join(path.read_text() for path in (ROOT / "xschem").glob("*.sch"))
    read = set(re.findall(r"\$three_phase\(([\w.]+)\)", text))
    assert read == set(sizes.THREE_PHASE_KEYS)
