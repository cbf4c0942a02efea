# ---------------------------------------------------------------------------
# test_bias_split.py  common and between-output spread of the bias sinks
# ---------------------------------------------------------------------------

import importlib.util
import math
import random
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("bias_split", ROOT / "benches" / "bias_split.py")
bias_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_split)

SplitError = bias_split.SplitError
NAMES = bias_split.FIGURES


# ---------------------------------------------------------------------------
# Hand-made table
# ---------------------------------------------------------------------------

# Eight samples of i = 100 + c + d. The common parts c have a sum of
# squares of 40. Each row of d is one of three orthogonal patterns, or its
# negative, times 0.5, so every row and every column of d sums to 0 and the
# residual of the two-way table is d itself (sum of squares 8).
COMMON   = [-3, -1, 1, 3, -3, -1, 1, 3]
PATTERNS = [(1, -1, 1, -1), (1, 1, -1, -1), (1, -1, -1, 1)]
SIGNS    = [(0, 1), (0, -1), (1, 1), (1, -1), (2, 1), (2, -1), (0, 1), (0, -1)]


def hand_table(scale=1.0, order=(0, 1, 2, 3)):
    table = []
    for common, (pattern, sign) in zip(COMMON, SIGNS):
        row = [100 + scale * (common + 0.5 * sign * PATTERNS[pattern][index])
               for index in range(4)]
        table.append([row[index] for index in order])
    return table


def boosted(index, scale=1.0):
    """The hand table with one output's deviations 1.2 times as large.

    ibias1 and ibias3 tie at a sum of squares of 46, so the boost makes
    the chosen output the only worst one.
    """
    return [[100 + (value - 100) * (1.2 if column == index else 1.0)
             for column, value in enumerate(row)] for row in hand_table(scale)]


def test_split_against_a_hand_calculation():
    result = bias_split.split(hand_table())
    assert result.samples == 8
    assert result.mean == pytest.approx(100)
    assert result.degrees == 21
    # var(d) = 8 / 21, var(c) = var of the sample means less var(d) / 4
    assert result.between.value == pytest.approx(math.sqrt(8 / 21) / 100, rel=1e-12)
    assert result.common.value == pytest.approx(math.sqrt(40 / 7 - 2 / 21) / 100, rel=1e-12)
    # ibias0 moves by c ± 0.5 in step with c, ibias1 against it in four samples
    assert result.totals[0].value == pytest.approx(math.sqrt(34 / 7) / 100, rel=1e-12)
    assert result.totals[1].value == pytest.approx(math.sqrt(46 / 7) / 100, rel=1e-12)


def test_a_shift_of_one_output_is_not_spread():
    shifted = [[value + (3.0 if index == 2 else 0.0) for index, value in enumerate(row)]
               for row in hand_table()]
    plain, moved = bias_split.split(hand_table()), bias_split.split(shifted)
    assert moved.between.value * moved.mean == pytest.approx(plain.between.value * 100)
    assert moved.common.value * moved.mean == pytest.approx(plain.common.value * 100)


def test_parts_add_up_over_many_draws():
    """The two parts of a large random table add up to the mean output variance."""
    draw = random.Random(7)
    table = []
    for _ in range(4000):
        common = draw.gauss(0, 2.0)
        table.append([100 + common + draw.gauss(0, 0.5) for _ in range(4)])
    result = bias_split.split(table)
    assert result.common.value == pytest.approx(0.02, rel=0.05)
    assert result.between.value == pytest.approx(0.005, rel=0.03)
    mean_total = sum(total.value ** 2 for total in result.totals) / 4
    assert mean_total == pytest.approx(result.common.value ** 2 + result.between.value ** 2,
                                       rel=0.03)


# ---------------------------------------------------------------------------
# Worst output and limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("index, squares", [(0, 34), (3, 46)])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_output_first_or_last(index, squares, reverse):
    table = boosted(index)
    if reverse:
        table = [row[::-1] for row in table]
    result = bias_split.split(table)
    worst = 3 - index if reverse else index
    assert result.worst == worst
    assert result.totals[worst].value == pytest.approx(1.2 * math.sqrt(squares / 7) / 100)


def sample_folder(root, table, names=NAMES, texts=None, corner="tt"):
    folder = root / "bias"
    folder.mkdir()
    for number, row in enumerate(table, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir()
        lines = [f"{name} = {value!r}" for name, value in zip(names, row)]
        (run / "run.log").write_text("Circuit: * bias.sp\n" + "\n".join(lines) + "\n")
    for number, text in (texts or {}).items():
        (folder / f"{corner}_sample_{number}" / "run.log").write_text(text)
    return folder


@pytest.mark.parametrize("ratio, passes", [(0.0099, True), (0.0101, False)])
def test_worst_output_just_past_one_percent(tmp_path, capsys, ratio, passes):
    # ibias2 has a sum of squares of 42
    scale = ratio / (1.2 * math.sqrt(42 / 7) / 100)
    folder = sample_folder(tmp_path, boosted(2, scale))
    assert (bias_split.main([str(folder), "--samples", "8"]) == 0) is passes
    out = capsys.readouterr().out
    worst = next(line for line in out.splitlines() if line.startswith("worst output"))
    assert "ibias2_na" in worst
    assert worst.endswith("met)" if passes else "FAILED)")


@pytest.mark.parametrize("ratio, verdict", [(0.0099, "met)"), (0.0101, "FAILED)")])
def test_between_part_just_past_one_percent(tmp_path, capsys, ratio, verdict):
    scale = ratio / (math.sqrt(8 / 21) / 100)
    bias_split.main([str(sample_folder(tmp_path, hand_table(scale)))])
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("between part"))
    assert line.endswith(verdict)


# ---------------------------------------------------------------------------
# Intervals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("probability, degrees, exact", [
    (0.025, 30, 16.791), (0.975, 30, 46.979), (0.025, 299, 252.992), (0.975, 299, 348.794)])
def test_chi2_quantiles_against_tables(probability, degrees, exact):
    assert bias_split.chi2_quantile(probability, degrees) == pytest.approx(exact, rel=1e-3)


def test_intervals_hold_their_estimates():
    result = bias_split.split(hand_table())
    for estimate in (*result.totals, result.common, result.between):
        assert estimate.low < estimate.value < estimate.high
    q_low = bias_split.chi2_quantile(0.025, 21)
    q_high = bias_split.chi2_quantile(0.975, 21)
    assert result.between.high / result.between.low == pytest.approx(math.sqrt(q_high / q_low))


def test_a_common_part_below_the_between_part_reads_zero():
    table = [[100 + 0.5 * sign * PATTERNS[pattern][index] for index in range(4)]
             for pattern, sign in SIGNS]
    result = bias_split.split(table)
    assert result.common.value == 0.0 and result.common.low == 0.0
    assert result.common.high >= 0.0


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_folder_reads_back_the_table(tmp_path):
    table = hand_table()
    assert bias_split.read_table(sample_folder(tmp_path, table), expected=8) == table


@pytest.mark.parametrize("texts, reason", [
    ({3: "ibias0_na = 100\nibias1_na = 100\nibias3_na = 100\n"}, "prints no ibias2_na"),
    ({3: "ibias0_na = 100\nibias1_na = 9x.1\nibias2_na = 100\nibias3_na = 100\n"},
     "reads '9x.1'"),
    ({3: "ibias0_na = 100\nibias1_na = nan\nibias2_na = 100\nibias3_na = 100\n"}, "is nan"),
])
def test_a_garbled_sample_fails(tmp_path, capsys, texts, reason):
    folder = sample_folder(tmp_path, hand_table(), texts=texts)
    assert bias_split.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert reason in captured.err and captured.out == ""


def test_a_missing_sample_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, hand_table())
    (folder / "tt_sample_5" / "run.log").rename(folder / "run.log")
    (folder / "tt_sample_5").rmdir()
    assert bias_split.main([str(folder)]) == 1
    assert "sample 5 is missing" in capsys.readouterr().err


def test_a_missing_log_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, hand_table())
    (folder / "tt_sample_2" / "run.log").unlink()
    assert bias_split.main([str(folder)]) == 1
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("make, argv, reason", [
    (False, [], "is not a folder"),
    (True, [], "holds no sample runs"),
    (True, ["--samples", "x"], "invalid int value"),
])
def test_missing_folder_or_argument_fails(tmp_path, capsys, make, argv, reason):
    folder = tmp_path / "bias"
    if make:
        folder.mkdir()
    assert bias_split.main([str(folder), *argv]) == 1
    assert reason in capsys.readouterr().err


def test_short_run_fails(tmp_path, capsys):
    folder = sample_folder(tmp_path, hand_table())
    assert bias_split.main([str(folder), "--samples", "300"]) == 1
    assert "holds 8 sample runs, not 300" in capsys.readouterr().err


def test_samples_of_two_corners_fail(tmp_path):
    folder = sample_folder(tmp_path, hand_table())
    (folder / "ss_sample_1").mkdir()
    with pytest.raises(SplitError, match="samples of ss, tt, not of one corner"):
        bias_split.read_table(folder)


@pytest.mark.parametrize("change, reason", [
    (lambda table: table[:2], "at least three samples, the table has 2"),
    (lambda table: [table[0][:3]] + table[1:], "sample 1 holds 3 values for 4 outputs"),
    (lambda table: table[:4] + [[100, "9x", 100, 100]] + table[5:],
     "sample 5: ibias1_na is '9x', not a number"),
    (lambda table: table[:1] + [[100, 100, math.inf, 100]] + table[2:],
     "sample 2: ibias2_na is inf"),
    (lambda table: [[-value for value in row] for row in table], "mean of -1"),
])
def test_a_bad_table_fails(change, reason):
    with pytest.raises(SplitError, match=reason):
        bias_split.split(change(hand_table()))


def test_one_output_is_no_split():
    with pytest.raises(SplitError, match="at least two outputs"):
        bias_split.split([[100.0], [101.0], [99.0]], names=("ibias0_na",))
