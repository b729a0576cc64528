import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies_to_the_clean_tree(patch):
    assert shutil.which("patch"), "the patch program is missing"
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
