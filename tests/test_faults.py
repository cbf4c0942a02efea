# ---------------------------------------------------------------------------
# test_faults.py  planted faults still apply to the sources
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_applies_cleanly(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force",
                             "--input", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout


def test_committed_patches_are_current():
    sys.path.insert(0, str(ROOT / "tests" / "faults"))
    import make_patches
    for name, fault in make_patches.FAULTS.items():
        committed = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
        assert committed == make_patches.patch_text(name, fault), name
