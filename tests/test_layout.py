import re
from pathlib import Path

import pytest

from kadlocksizer import layout, sizes

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "tripler.toml"


def edited(tmp_path, group, key, change):
    pattern = rf"(\[ring\.{group}\][^\[]*?^{key} = )([0-9.]+)"
    text, count = re.subn(pattern, lambda match: f"{match[1]}{change(float(match[2])):g}",
                          DESIGN.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "tripler.toml"
    path.write_text(text)
    return sizes.load(path)


def test_committed_ring_renders():
    text = layout.render("ring", sizes.load(DESIGN), "sky130A")
    assert len(re.findall(r"^place ", text, re.M)) == 32
    ports = re.findall(r"^label (\S+) c \S+\nport make$", text, re.M)
    assert ports == list(layout.PORTS["ring"])
    assert text.rstrip().endswith("gds write ring\nquit -noprompt")


def test_rings_a_and_b_are_mirror_images():
    _drawing, devices, (width, height) = layout.ring_layout(sizes.load(DESIGN))
    places = {device.name: (device.x, device.y) for device in devices}
    for name, (x, y) in places.items():
        if "_a" in name:
            assert places[name.replace("_a", "_b")] == (-x, y)
    assert width <= 40000 and height <= 40000


def _inside_of_ring(drawing, diffusion):
    sides = [rect[1:] for rect in drawing.sections["guard rings"] if rect[0] == diffusion]
    left, bottom = min(side[0] for side in sides), min(side[1] for side in sides)
    right, top = max(side[2] for side in sides), max(side[3] for side in sides)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom), (left, top, right, top),
                           (left, bottom, left, top), (right, bottom, right, top)):
        assert any(side[0] <= x1 and side[1] <= y1 and side[2] >= x2 and side[3] >= y2 for side in sides)
    return left + layout.TAP, bottom + layout.TAP, right - layout.TAP, top - layout.TAP


def test_guard_rings_are_closed_around_the_devices():
    drawing, devices, _size = layout.ring_layout(sizes.load(DESIGN))
    substrate = _inside_of_ring(drawing, "psubdiff")
    well = _inside_of_ring(drawing, "nsubdiff")
    for device in devices:
        left, bottom, right, top = well if device.kind == "pfet" else substrate
        assert left < device.x - device.half_extent and device.x + device.half_extent < right
        assert bottom < device.bottom and device.top < top
        if device.kind == "nfet":
            assert device.top < well[1] - layout.TAP or device.bottom > well[3] + layout.TAP


def test_pfets_too_short_for_their_tracks_are_refused(tmp_path):
    short = edited(tmp_path, "coupler", "pfet_width", lambda width: 1.0)
    with pytest.raises(sizes.SizeError, match="track misses"):
        layout.render("ring", short, "sky130A")


def test_unknown_cell_and_kit_are_refused():
    with pytest.raises(sizes.SizeError):
        layout.render("mixer", sizes.load(DESIGN), "sky130A")
    with pytest.raises(sizes.SizeError):
        layout.render("ring", sizes.load(DESIGN), "nokit")


def test_changed_width_changes_the_tcl(tmp_path):
    wider = edited(tmp_path, "inverter", "nfet_width", lambda width: width + 0.4)
    text = layout.render("ring", wider, "sky130A")
    assert text != layout.render("ring", sizes.load(DESIGN), "sky130A")
    finger = wider["ring"]["inverter.nfet_width"] / wider["ring"]["inverter.fingers"]
    assert f"nfet_01v8 w {finger:g} " in text


def test_finger_off_the_grid_is_refused(tmp_path):
    odd = edited(tmp_path, "coupler", "nfet_width", lambda width: width + 0.005)
    with pytest.raises(sizes.SizeError, match="grid"):
        layout.render("ring", odd, "sky130A")
