# ---------------------------------------------------------------------------
# test_trim.py  box TC, trim code table and code selection
# ---------------------------------------------------------------------------

import math

import pytest

from angtrim.trim import (TrimError, box_tc_ppm, code_table, coarse_codes,
                          fine_codes, largest_step_percent, read_sweep,
                          select_code)


# ---------------------------------------------------------------------------
# Box TC
# ---------------------------------------------------------------------------

def test_box_tc_by_hand():
    tc = box_tc_ppm([-40, 27, 125], [1.000, 1.001, 0.999])
    assert tc == pytest.approx(0.002 / 1.0 / 165 * 1e6)
    assert tc == pytest.approx(12.121, abs=1e-3)


def test_box_tc_uses_mean_and_full_swing():
    # Mean 6.1 / 3, swing 0.3 over 100 degC; not the first value, not half.
    tc = box_tc_ppm([0, 50, 100], [2.0, 2.2, 1.9])
    assert tc == pytest.approx(1475.4098, abs=1e-3)
    assert box_tc_ppm([100, 50, 0], [1.9, 2.2, 2.0]) == pytest.approx(tc)


@pytest.mark.parametrize("temps, values", [
    ([27], [1.0]),
    ([-40, 125], [1.0, 1.1, 1.2]),
    ([-40, 125], [1.0, math.nan]),
    ([-40, math.inf], [1.0, 1.1]),
    ([-40, 125], [1.0, "1.1"]),
    ([27, 27], [1.0, 1.1]),
    ([-40, 125], [-1.0, 0.5]),
])
def test_bad_box_tc_input_raises(temps, values):
    with pytest.raises(TrimError):
        box_tc_ppm(temps, values)


# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

def test_least_tc_at_first_code():
    assert select_code({0: 3.0, 1: 5.0, 2: 9.0}, 6) == (0, 3.0)


def test_least_tc_at_last_code():
    assert select_code({61: 9.0, 62: 5.0, 63: 3.0}, 6) == (63, 3.0)


def test_tie_goes_to_lower_code():
    assert select_code({9: 4.0, 5: 4.0, 7: 6.0}, 6) == (5, 4.0)


def test_unconverged_code_is_passed_over():
    assert select_code({4: 8.0, 5: None, 6: 2.0}, 6) == (6, 2.0)


@pytest.mark.parametrize("tc", ["2.0", math.nan, math.inf, -0.5, True])
def test_garbled_tc_raises(tc):
    with pytest.raises(TrimError):
        select_code({4: 8.0, 5: tc}, 6)


@pytest.mark.parametrize("code", [-1, 64, 5.0, "5"])
def test_code_outside_range_raises(code):
    with pytest.raises(TrimError):
        select_code({4: 8.0, code: 2.0}, 6)


def test_codes_at_the_range_edges_are_accepted():
    assert select_code({0: 8.0, 63: 2.0}, 6) == (63, 2.0)
    assert select_code({0: 2.0, 63: 8.0}, 6) == (0, 2.0)


def test_no_converged_code_raises():
    with pytest.raises(TrimError, match="converged"):
        select_code({0: None, 4: None}, 6)


def test_empty_selection_raises():
    with pytest.raises(TrimError):
        select_code({}, 6)


# ---------------------------------------------------------------------------
# Code table
# ---------------------------------------------------------------------------

def test_square_root_law_by_hand():
    row = code_table(3, 4)[5]
    assert (row.code, row.added_units, row.total_units) == (5, 5, 9)
    assert row.scale == pytest.approx(1.5)


def test_steps_shrink_and_last_step_is_none():
    table = code_table(6, 8)
    assert len(table) == 64
    assert table[0].scale == 1.0
    assert table[-1].step_percent is None
    steps = [row.step_percent for row in table[:-1]]
    assert steps == sorted(steps, reverse=True)
    assert largest_step_percent(6, 8) == table[0].step_percent
    assert table[0].step_percent == pytest.approx((math.sqrt(9 / 8) - 1) * 100)


@pytest.mark.parametrize("bits, base", [(0, 4), (2.0, 4), (3, 0), (3, -1),
                                        (3, 1.5)])
def test_bad_table_input_raises(bits, base):
    with pytest.raises(TrimError):
        code_table(bits, base)


# ---------------------------------------------------------------------------
# Search codes
# ---------------------------------------------------------------------------

def test_coarse_codes_of_six_bits():
    assert coarse_codes(6) == [0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44,
                               48, 52, 56, 60, 63]
    assert coarse_codes(2, stride=3) == [0, 3]
    assert coarse_codes(1, stride=1) == [0, 1]


@pytest.mark.parametrize("bits, stride", [(0, 4), (6, 0)])
def test_bad_coarse_input_raises(bits, stride):
    with pytest.raises(TrimError):
        coarse_codes(bits, stride)


def test_fine_codes_around_best():
    assert fine_codes(20, 6) == [17, 18, 19, 20, 21, 22, 23]
    assert fine_codes(20, 6, done=coarse_codes(6)) == [17, 18, 19, 21, 22, 23]


def test_fine_codes_at_the_edges():
    assert fine_codes(0, 6, done=[0, 4]) == [1, 2, 3]
    assert fine_codes(63, 6, done=[60, 63]) == [61, 62]


@pytest.mark.parametrize("best", [-1, 64])
def test_fine_codes_best_out_of_range_raises(best):
    with pytest.raises(TrimError):
        fine_codes(best, 6)


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def write_sweep(path, rows):
    path.write_text("".join(f" {t: .8e} {v: .8e} \n" for t, v in rows))
    return path


def test_good_sweep(tmp_path):
    path = write_sweep(tmp_path / "tc_code_0",
                       [(-40, 1.21205895), (42.5, 1.2125), (125, 1.2119)])
    temps, values = read_sweep(path, 3)
    assert temps == [-40.0, 42.5, 125.0]
    assert values == [1.21205895, 1.2125, 1.2119]


@pytest.mark.parametrize("text", [
    " -4.0e+01  1.2e+00 \n -3.5e+01 \n",
    " -4.0e+01  1.2e+00 \n -3.5e+01  1.2e+00  1.2e+00 \n",
    " -4.0e+01  1.2e+00 \n -3.5e+01  volts \n",
    " -4.0e+01  1.2e+00 \n\n -3.5e+01  1.2e+00 \n",
    " -4.0e+01  1.2e+00 \n -3.5e+01  nan \n",
    " -4.0e+01  1.2e+00 \n -4.0e+01  1.2e+00 \n",
    "",
])
def test_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / "tc_code_0"
    path.write_text(text)
    with pytest.raises(TrimError):
        read_sweep(path, 2)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(TrimError, match="cannot be read"):
        read_sweep(tmp_path / "tc_code_0", 2)


def test_short_sweep_is_none(tmp_path):
    path = write_sweep(tmp_path / "tc_code_0", [(-40, 1.2), (-35, 1.2)])
    assert read_sweep(path, 3) is None


def test_long_sweep_raises(tmp_path):
    path = write_sweep(tmp_path / "tc_code_0",
                       [(-40, 1.2), (-35, 1.2), (-30, 1.2)])
    assert read_sweep(path, 3) is not None
    with pytest.raises(TrimError, match="expected 2"):
        read_sweep(path, 2)
