import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kadlocksizer import corners, runner

ROOT = Path(__file__).resolve().parents[1]
FLAT_RESISTORS = ROOT / "tests" / "faults" / "flat_resistors.patch"
TAIL = "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)"


def kit_model():
    return corners.kit_root("sky130A") / corners.XHIGH_PO_MODELS["sky130A"]


def hand_calculation(at_27, temp):
    delta = temp - 27
    return at_27 * (1 + -1.47e-3 * delta + 2.7e-6 * delta**2)


def resistor_deck(header, model="sky130_fd_pr__res_xhigh_po", seed=None):
    lines = [f"{model} with 1 V across it", header]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f"X1 a 0 0 {model} w=0.69 l=10", "V1 a 0 1", ".op", ".end", ""]
    return "\n".join(lines)


def resistances(module, folder, temps, mismatch=False, seeds=(None,)):
    jobs = {}
    for temp in temps:
        corner = module.Corner(f"tt_{temp}c", "tt", 1.8, float(temp))
        header = module.header(corner, "sky130A", mismatch)
        for seed in seeds:
            name = f"r_{temp}c" if seed is None else f"r_{temp}c_seed{seed}"
            jobs[(temp, seed)] = runner.Job(name, folder / name, resistor_deck(header, seed=seed))
    results = runner.run_all(list(jobs.values()), 2)
    return {key: -1 / results[job.name].vector("i(v1)")[0] for key, job in jobs.items()}


def copied_corners(tmp_path):
    """corners.py of a copy of the package with the flat-resistor fault applied."""
    shutil.copytree(ROOT / "kadlocksizer", tmp_path / "kadlocksizer", ignore=shutil.ignore_patterns("__pycache__"))
    assert shutil.which("patch"), "the patch program is missing"
    result = subprocess.run(["patch", "-p1", "-i", str(FLAT_RESISTORS)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("flat_corners", tmp_path / "kadlocksizer" / "corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def body_line(header):
    lines = [line for line in header.splitlines() if line.startswith(f".param {corners.XHIGH_PO_SHEET} ")]
    assert len(lines) == 1
    return lines[0]


# SIMULATED RESISTANCE
@pytest.fixture(scope="module")
def tool_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xhigh_po")
    return {temp: value for (temp, _), value in resistances(corners, folder, (-40, 27, 125)).items()}


@pytest.mark.parametrize("temp", [-40, 125])
def test_xhigh_po_follows_its_body_coefficients(tool_values, temp):
    assert tool_values[temp] == pytest.approx(hand_calculation(tool_values[27], temp), rel=0.01)


def test_flat_resistor_fault_is_caught(tmp_path):
    values = resistances(copied_corners(tmp_path), tmp_path / "runs", (27, 125))
    assert abs(values[(125, None)] / hand_calculation(values[(27, None)], 125) - 1) > 0.01


def test_xhigh_po_keeps_its_mismatch_draw(tool_values, tmp_path):
    values = resistances(corners, tmp_path, (125,), mismatch=True, seeds=(1, 2))
    assert values[(125, 1)] != values[(125, 2)]

    # The body's mismatch sigma is about 1.8% at this size, and the flat body would be 13% off.
    for seed in (1, 2):
        assert values[(125, seed)] == pytest.approx(hand_calculation(tool_values[27], 125), rel=0.05)


# WRITTEN LINE
@pytest.mark.parametrize("res, base", [("nom", "2000.0+corner_factor*0.0"), ("high", "2000.0+corner_factor*300.0"),
                                       ("low", "2000.0+corner_factor*-300.0")])
def test_27c_writes_the_base_unchanged(res, base):
    header = corners.header(corners.Corner("at_27c", "tt", 1.8, 27.0, res, res), "sky130A")
    assert body_line(header) == f".param {corners.XHIGH_PO_SHEET} = {{({base})*(1)}} {TAIL}"


def test_125c_writes_the_hand_calculated_factor():
    header = corners.header(corners.Corner("at_125c", "tt", 1.8, 125.0), "sky130A")
    match = re.fullmatch(rf"\.param \S+ = \{{\(2000\.0\+corner_factor\*0\.0\)\*\((\S+)\)\}} {re.escape(TAIL)}",
                         body_line(header))
    assert match
    assert float(match.group(1)) == pytest.approx(hand_calculation(1, 125), rel=1e-6)


def test_redefinition_follows_the_model_lines():
    header = corners.header(corners.Corner("tt", "tt", 1.8, 27.0), "sky130A", mismatch=True)
    lines = header.splitlines()
    assert lines.index(body_line(header)) > max(index for index, line in enumerate(lines) if line.startswith(".include"))


# COEFFICIENT PARSING
def test_kit_coefficients():
    assert corners.body_coefficients(kit_model()) == (-1.47e-3, 2.7e-6)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="nomodel.spice is missing"):
        corners.body_coefficients(tmp_path / "nomodel.spice")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\+ tc1 = -1\.47e-3$", "+ tc1 = -1.47e-", "no numeric tc1"),
    (r"^\+ tc2 = 2\.7e-6\n", "", "no numeric tc2"),
    (r"^rbody t1 t2", "rbodies t1 t2", "found 0"),
    (r"^rend1 r0 t1", "rbody r0 t1", "found 2"),
])
def test_garbled_model_file_fails(edited, pattern, replacement, message):
    path = edited(kit_model(), pattern, replacement)
    with pytest.raises(corners.CornerError, match=f"{re.escape(str(path))}: .*{message}"):
        corners.body_coefficients(path)


def test_header_names_a_missing_model_file(monkeypatch):
    monkeypatch.setitem(corners.XHIGH_PO_MODELS, "sky130A", "libs.ref/nomodel.spice")
    with pytest.raises(corners.CornerError, match="nomodel.spice is missing"):
        corners.header(corners.Corner("tt", "tt", 1.8, 27.0), "sky130A")


def test_garbled_sheet_resistance_line_fails(edited):
    kit_file = corners.library("sky130A").parent / "continuous" / "parameters_res_nom.spice"
    path = edited(kit_file, r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{", ".param sw_sky130_fd_pr__res_xhigh_po_rs = ")
    with pytest.raises(corners.CornerError, match=f"{re.escape(str(path))}: no line for"):
        corners.sheet_line([f".include {path}"])
