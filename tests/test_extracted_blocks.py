# ---------------------------------------------------------------------------
# test_extracted_blocks.py  comparison of benches with extracted blocks
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "extracted_blocks"
STABILITY = (CASES / "stability_values.csv").read_text()
LOADSTEP  = (CASES / "loadstep_values.csv").read_text()

spec = importlib.util.spec_from_file_location("extracted_blocks",
                                              ROOT / "benches" / "extracted_blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)

PM     = blocks.Limit("stability", 45.0, "min", "°")
SETTLE = blocks.Limit("loadstep_settle", 5.0, "max", "µs")


# ---------------------------------------------------------------------------
# Limits and values
# ---------------------------------------------------------------------------

def test_limits_of_the_specification():
    limits = blocks.read_limits()
    assert limits["stability"] == PM
    assert limits["loadstep_settle"] == SETTLE
    assert limits["loadstep_others"].sense == "max"


def test_case_values_are_read():
    stability = blocks.read_values(STABILITY)
    assert stability[("stability", "ff temp=125")] == [64.04, 46.67]
    assert len(stability) == 10
    assert blocks.read_values(LOADSTEP)[("loadstep_settle", "tt")] == [6.393]


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "starts with"),
    ("tt,6.393,µs,schematic", "tt,6.3x93,µs,schematic", "is not a number"),
    ("tt,6.393,µs,schematic", "tt,6.393,µs", "fields, expected 5"),
    ("tt,6.393,µs,schematic", "tt,6.393,µs,extracted", "netlist 'extracted'"),
])
def test_garbled_values_fail(old, new, message):
    assert old in LOADSTEP
    with pytest.raises(blocks.BenchError, match=message):
        blocks.read_values(LOADSTEP.replace(old, new, 1))


def test_empty_values_fail():
    with pytest.raises(blocks.BenchError, match="holds no figure"):
        blocks.read_values("row,where,value,unit,netlist\n")
    with pytest.raises(blocks.BenchError, match="starts with None"):
        blocks.read_values("")


# ---------------------------------------------------------------------------
# Worst values and margins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[64.04, 46.67], [46.67, 64.04]])
def test_worst_of_a_minimum_is_the_least(values):
    assert blocks.worst(values, PM) == 46.67


@pytest.mark.parametrize("values", [[1.2, 6.4], [6.4, 1.2]])
def test_worst_of_a_maximum_is_the_greatest(values):
    assert blocks.worst(values, SETTLE) == 6.4


def test_a_row_just_past_its_limit_is_missed():
    at = blocks.Line("stability", "ff", 49.6, 45.0, PM)
    under = blocks.Line("stability", "ff", 49.6, 44.99, PM)
    over = blocks.Line("loadstep_settle", "tt", 0.76, 5.01, SETTLE)
    assert at.met and not under.met and not over.met


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_picks_the_place_nearest_the_limit(order):
    lines = [blocks.Line("stability", "tt", 51.7, 48.9, PM),
             blocks.Line("stability", "ff", 49.6, 46.7, PM),
             blocks.Line("loadstep_settle", "tt", 0.76, 1.83, SETTLE),
             blocks.Line("loadstep_settle", "sf", 0.80, 1.86, SETTLE)][::order]
    chosen = blocks.least_margin(lines, "extracted")
    assert chosen["stability"].where == "ff"
    assert chosen["loadstep_settle"].where == "sf"


def test_compare_needs_the_same_places_and_known_rows():
    schematic = blocks.read_values(LOADSTEP)
    limits = blocks.read_limits()
    lines = blocks.compare(schematic, schematic, limits)
    assert {line.row for line in lines} == {"loadstep_settle", "loadstep_others"}
    fewer = dict(schematic)
    del fewer[("loadstep_others", "tt")]
    with pytest.raises(blocks.BenchError, match="other rows or places"):
        blocks.compare(schematic, fewer, limits)
    with pytest.raises(blocks.BenchError, match="has no limit"):
        blocks.compare(schematic, schematic, {})


def test_wiring_sums_the_capacitors():
    text = ".subckt a x y\nCw0 x y 1.5e-15\nCw1 x 0 2.5f\nX0 x y 0 0 m\n.ends a\n"
    assert blocks.wiring(text, "a") == pytest.approx(4.0)
    with pytest.raises(blocks.BenchError, match="not a number"):
        blocks.wiring(text.replace("2.5f", "2.x5"), "a")
    with pytest.raises(blocks.BenchError, match="unread capacitor line"):
        blocks.wiring(text.replace("Cw1 x 0 2.5f", "Cw1 x 0"), "a")


# ---------------------------------------------------------------------------
# A sign-off run against a schematic run
# ---------------------------------------------------------------------------

SCHEMATIC_RUN = """row,where,value,unit,netlist
stability,ff temp=125,66.98,°,schematic
stability,ff temp=125,49.56,°,schematic
startup,ss temp=-40 vdd=2.7,175.7,µs,schematic
"""
LAYOUT_RUN = """row,where,value,unit,netlist
stability,ff temp=125,65.47,°,layout
stability,ff temp=125,45.6,°,layout
startup,ss temp=-40 vdd=2.7,84.92,µs,layout
area,the bounding box of vthref,171443.2,µm²,layout
"""


def test_runs_compare_place_by_place():
    lines, only = blocks.compare_runs(SCHEMATIC_RUN, LAYOUT_RUN, blocks.read_limits())
    found = {line.row: line for line in lines}
    assert found["stability"].schematic == 49.56
    assert found["stability"].extracted == 45.6
    assert found["startup"].extracted == 84.92
    assert only == [(("area", "the bounding box of vthref"), 171443.2)]
    text = blocks.runs_report(lines, only, "run a", "run b", "command")
    assert "45.6 at ff temp=125" in text and "area is measured on the layout only" in text


def test_runs_of_the_wrong_netlist_fail():
    with pytest.raises(blocks.BenchError, match="netlist 'schematic', expected 'layout'"):
        blocks.compare_runs(SCHEMATIC_RUN, SCHEMATIC_RUN, blocks.read_limits())


def test_a_place_missing_from_one_run_fails():
    layout = LAYOUT_RUN.replace("startup,ss temp=-40 vdd=2.7,84.92,µs,layout\n", "")
    with pytest.raises(blocks.BenchError, match="other rows or places"):
        blocks.compare_runs(SCHEMATIC_RUN, layout, blocks.read_limits())
