# ---------------------------------------------------------------------------
# test_cells.py  built test cells under the matching check
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from angtrim.checks.matching import check
from angtrim.circuit import is_circuit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sky130A"
CELLS = sorted(p.stem for p in (ROOT / "blocks" / "sky130A").glob("*.yaml")
               if not is_circuit(p))


@pytest.fixture(scope="module")
def built():
    # Magic and the kit must be present; a missing tool fails here.
    subprocess.run(["make", "-s", "sky130A"], cwd=ROOT, check=True)
    return BUILD


@pytest.mark.parametrize("cell", CELLS)
def test_cell_passes_matching_check(built, cell):
    report = check(built / f"{cell}.gds", built / f"{cell}.match.json",
                   ROOT / "kits" / "sky130A.yaml")
    assert report.passed, report


def test_mirror_sets_are_both_judged(built):
    report = check(built / "mirror_test.gds", built / "mirror_test.match.json",
                   ROOT / "kits" / "sky130A.yaml")
    assert [s.name for s in report.sets] == ["mirror", "cascode"]
