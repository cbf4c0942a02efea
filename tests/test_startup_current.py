# ---------------------------------------------------------------------------
# test_startup_current.py  steady current of the start-up block
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from angtrim.spice import PROCESSES

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("startup_current",
                                              ROOT / "benches" / "startup_current.py")
current = importlib.util.module_from_spec(spec)
spec.loader.exec_module(current)

TEMPS = current.TEMPS


def rows(peak_at=-40, peak=15e-9, rest=10e-9, vref=1.238):
    return [(temp, amps, amps, vref) for temp in TEMPS
            for amps in [peak if temp == peak_at else rest]]


def table(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def text(points):
    return [" ".join(f"{value: .8e}" for value in point) for point in points]


def changed(points, temp, **values):
    names = ("temp", "pull_up", "copy", "vref")
    return [tuple(values.get(name, value) for name, value in zip(names, point))
            if point[0] == temp else point for point in points]


# ---------------------------------------------------------------------------
# Largest current and limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("peak_at", [-40, 125])
def test_largest_in_either_order(peak_at):
    assert current.judge(rows(peak_at=peak_at)) == (peak_at, 15e-9)


@pytest.mark.parametrize("peak, passes", [(19.99e-9, True), (20.01e-9, False)])
def test_just_past_20_na(peak, passes):
    points = rows(peak_at=60, peak=peak)
    if passes:
        assert current.judge(points) == (60, peak)
    else:
        with pytest.raises(current.CurrentError, match="20.01 nA at 60 C, more than 20 nA"):
            current.judge(points)


@pytest.mark.parametrize("ratio, passes", [(1.0049, True), (1.0051, False),
                                           (0.9951, True), (0.9949, False)])
def test_msl_just_past_its_agreement_with_the_copy(ratio, passes):
    points = changed(rows(), 60, pull_up=10e-9 * ratio)
    if passes:
        current.judge(points)
    else:
        with pytest.raises(current.CurrentError, match="MSL carries .* at 60 C"):
            current.judge(points)


@pytest.mark.parametrize("vref, passes", [(0.99, False), (1.01, True), (1.44, True),
                                          (1.46, False)])
def test_parked_block_fails(vref, passes):
    points = changed(rows(), -15, vref=vref)
    if passes:
        current.judge(points)
    else:
        with pytest.raises(current.CurrentError, match="not running at -15 C"):
            current.judge(points)


def test_current_into_vdd_fails():
    points = changed(rows(), -25, pull_up=-1e-9, copy=-1e-9)
    with pytest.raises(current.CurrentError, match="not a current from vdd"):
        current.judge(points)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edit, reason", [
    (lambda lines: lines[:-1], "33 points"),
    (lambda lines: lines[:4] + ["-2.00000000e+01 oops 1e-8 1.2"] + lines[5:], "not a number"),
    (lambda lines: lines[:4] + ["-2.00000000e+01 1e-8 1e-8"] + lines[5:],
     "expected temperature"),
    (lambda lines: lines[:4] + ["-2.00000000e+01 nan 1e-8 1.2"] + lines[5:],
     "expected temperature"),
    (lambda lines: [], "0 points"),
])
def test_garbled_table_fails(tmp_path, edit, reason):
    path = table(tmp_path / "startup_current.txt", edit(text(rows())))
    with pytest.raises(current.CurrentError, match=reason):
        current.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(current.CurrentError, match="cannot be read"):
        current.read_table(tmp_path / "startup_current.txt")


def test_table_reads_back(tmp_path):
    points = rows(peak_at=-35)
    path = table(tmp_path / "startup_current.txt", text(points))
    found = current.read_table(path)
    assert len(found) == len(points)
    for point, expected in zip(found, points):
        assert point == pytest.approx(expected, rel=1e-8)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("process", PROCESSES)
def test_schematic_draws_at_most_20_na(tmp_path, process):
    temp, amps = current.measure(process, tmp_path)
    assert amps <= current.LIMIT_NA * 1e-9
    assert temp in TEMPS
