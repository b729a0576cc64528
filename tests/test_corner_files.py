import tomllib
from pathlib import Path

import pytest

from kadlocksizer import corners, evaluate
from kadlocksizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tripler.limits.toml"
PVT = ROOT / "signoff" / "tripler-pvt.limits.toml"
TARGETS = ROOT / "design" / "targets.toml"


def own_names(path):
    return [entry["name"] for entry in tomllib.loads(path.read_text())["corner"]]


# INCLUDE
def test_pvt_corners_follow_those_of_the_included_file():
    table = corners.load(PVT, ROOT)
    assert len(table) == 13
    assert list(table) == own_names(LIMITS) + own_names(PVT)
    assert table["ss_1v62_m40c"].res == "high" and table["ff_1v62_125c"].cap == "low"
    assert table["tt_1v98_125c"].params == {"ref_amplitude": 0.4}


def test_include_is_a_path_from_the_project_root(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert list(corners.load(PVT)) == list(corners.load(PVT, ROOT))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(corners.CornerError, match="is missing"):
        corners.load(PVT)


@pytest.mark.parametrize("include, message", [
    ('include = "signoff/nofile.limits.toml"', "nofile.limits.toml is missing"),
    ("include = 3", "include should name a file"),
])
def test_missing_or_garbled_include_fails(edited, include, message):
    path = edited(PVT, r"^include = .*$", include)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(path, ROOT)


def test_file_that_includes_itself_fails(edited, tmp_path):
    path = edited(PVT, r"^include = .*$", f'include = "{PVT.name}"')
    with pytest.raises(corners.CornerError, match="includes itself"):
        corners.load(path, tmp_path)


# DUPLICATES
@pytest.mark.parametrize("source, pattern, name", [
    ("pvt", r'^name = "tt_1v62_m40c"', "tt"),
    ("limits", r'^name = "ff_1v98_m40c"', "ss_1v62_125c"),
])
def test_corner_defined_twice_fails(edited, source, pattern, name):
    """A name given again in the including file, and one given twice within one file."""
    path = edited(PVT if source == "pvt" else LIMITS, pattern, f'name = "{name}"')
    with pytest.raises(corners.CornerError, match=f"corner {name} is defined twice"):
        corners.load(path, ROOT)


# COMMAND LINE
def test_all_is_every_corner_of_the_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    targets = evaluate.load_targets(TARGETS)
    chosen = evaluate.with_corners(targets, PVT, ["all"])
    assert chosen["tool.corners_file"] == str(PVT)
    assert chosen["tool.corners"] == own_names(LIMITS) + own_names(PVT)
    assert targets["tool.corners"] == ["tt", "ss_1v62_125c", "ss_1v62_m40c", "ff_1v98_m40c"]
    named = evaluate.with_corners(targets, None, ["ff_1v98_m40c", "tt"])
    assert named["tool.corners"] == ["ff_1v98_m40c", "tt"] and named["tool.corners_file"] == targets["tool.corners_file"]


@pytest.mark.parametrize("names, message", [(["all", "tt"], "takes no other name"), (["tt", "tt"], "names tt twice")])
def test_garbled_corner_names_fail(names, message):
    with pytest.raises(evaluate.TargetError, match=message):
        evaluate.with_corners(evaluate.load_targets(TARGETS), PVT, names)


def test_command_line_corners_reach_the_evaluation(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    seen = {}

    def stop(targets, front, netlist, folder, say):
        seen.update(targets)
        raise evaluate.TargetError("stopped before any run")

    monkeypatch.setattr(evaluate, "evaluate", stop)
    status = main(["evaluate", "--corners-file", str(PVT), "--corners", "all", "--out", str(tmp_path / "runs")])
    assert status != 0 and "stopped before any run" in capsys.readouterr().err
    assert seen["tool.corners_file"] == str(PVT)
    assert seen["tool.corners"] == list(corners.load(PVT))


def test_command_line_corner_that_the_file_lacks_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    status = main(["evaluate", "--corners-file", str(PVT), "--corners", "tt", "sf_1v80_27c",
                   "--out", str(tmp_path / "runs")])
    assert status != 0
    assert "tripler-pvt.limits.toml has no corner sf_1v80_27c" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
