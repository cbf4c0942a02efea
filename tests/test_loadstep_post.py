# ---------------------------------------------------------------------------
# test_loadstep_post.py  post script of the load-step bench
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loadstep_post.py"
CASES = ROOT / "tests" / "cases" / "loadstep"

spec = importlib.util.spec_from_file_location("loadstep_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD     = 3.3
SAMPLE  = 10e-9
RISE    = 2000          # sample of each edge start, as in the bench
FALL    = 12000
END     = 22000
EDGE    = 10            # samples of a 100 ns edge
CURRENT = 100.0         # nA, held outputs before the step
VREF    = 1.2

# Stepped output after each edge: settled current, jump at the edge, tau
STEPPED = ((100.2, 50.0, 2e-6), (100.0, -30.0, 1e-6))
# Held outputs and vref after each edge: jump at the edge, tau
OTHER   = ((-10.0, 0.5e-6), (6.0, 0.5e-6))
VREF_UP = ((500e-6, 1e-6), (-300e-6, 1e-6))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def response(index, before, first, second):
    """Value at a sample: `before` up to the rise, then first-order tails
    towards each hold's settled value."""
    if index <= RISE:
        return before
    edge, (final, jump, tau) = ((RISE, first) if index <= FALL else (FALL, second))
    return final + jump * math.exp(-(index - edge) * SAMPLE / tau)


def step_level(index, high, low=post.LOW_V):
    if index <= RISE or index >= FALL + EDGE:
        return low
    if RISE + EDGE <= index <= FALL:
        return high
    if index < FALL:
        return low + (high - low) * (index - RISE) / EDGE
    return high - (high - low) * (index - FALL) / EDGE


def waveform(stepped=STEPPED, others=None, vref=VREF_UP, high=VDD, low=post.LOW_V):
    """Columns of a run, with the held outputs given by name."""
    held = {name: OTHER for name in post.OTHERS}
    held.update(others or {})
    columns = {name: [] for name in post.COLUMNS}
    for index in range(END + 1):
        columns["time"].append(index * SAMPLE)
        columns["step_v"].append(step_level(index, high, low))
        columns["out0_na"].append(response(index, stepped[1][0], *stepped))
        for name, (first, second) in held.items():
            columns[name].append(response(index, CURRENT, (CURRENT,) + first,
                                          (CURRENT,) + second))
        columns["vref_v"].append(response(index, VREF, (VREF,) + vref[0],
                                          (VREF,) + vref[1]))
    return columns


def add(columns, name, start, stop, amount):
    for index in range(start, stop):
        columns[name][index] += amount
    return columns


def write(folder, columns, keep=None):
    keep = keep if keep is not None else range(len(columns["time"]))
    lines = [" ".join(post.COLUMNS)]
    for index in keep:
        lines.append(" ".join(f"{columns[name][index]: .9e}" for name in post.COLUMNS))
    (folder / post.DATA).write_text("\n".join(lines) + "\n")
    return folder


def run(folder, vdd=VDD, arguments=(), drop=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    for name in drop:
        environment.pop(name, None)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in result.stdout.splitlines() if "=" in line}


def failed(result, words):
    assert result.returncode == 1
    assert words in result.stderr
    assert "=" not in result.stdout


def settle_us(jump, tau, band):
    """A tail jump·exp(-t/tau) stays within `band` after tau·ln(jump/band)."""
    return tau * math.log(abs(jump) / band) * 1e6


def peak(jump, tau):
    """Largest sampled excursion, one sample after the edge starts."""
    return abs(jump) * math.exp(-SAMPLE / tau)


# ---------------------------------------------------------------------------
# Against a hand calculation
# ---------------------------------------------------------------------------

def test_figures_match_hand_calculation(tmp_path):
    result = figures(run(write(tmp_path, waveform())))

    # The rising edge has the larger tail of the stepped output, the held
    # outputs jump by 10 % at the rise, and vref by 500 uV.
    rise, fall = STEPPED
    assert result["settle_us"] == pytest.approx(
        settle_us(rise[1], rise[2], 0.01 * rise[0]), abs=0.02)
    assert result["others_pct"] == pytest.approx(peak(10.0, 0.5e-6), abs=0.01)
    assert result["others_settle_us"] == pytest.approx(
        settle_us(10.0, 0.5e-6, 0.01 * CURRENT), abs=0.02)
    assert result["vref_uv"] == pytest.approx(peak(500.0, 1e-6), abs=0.01)
    assert result["vref_settle_us"] == pytest.approx(
        settle_us(500e-6, 1e-6, post.VREF_BAND_V), abs=0.02)


def test_quiet_outputs_give_zero_settling(tmp_path):
    columns = waveform(others={name: ((0.5, 1e-6), (-0.5, 1e-6)) for name in post.OTHERS},
                       vref=((50e-6, 1e-6), (-50e-6, 1e-6)))
    result = figures(run(write(tmp_path, columns)))
    assert result["others_settle_us"] == 0
    assert result["others_pct"] == pytest.approx(peak(0.5, 1e-6), abs=0.01)
    assert result["vref_settle_us"] == 0


# ---------------------------------------------------------------------------
# Worst of edges and outputs, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_slower_edge_sets_the_settling_time(tmp_path, slow):
    quick, late = (100.0, 30.0, 1e-6), (100.0, 60.0, 3e-6)
    stepped = (late, quick) if slow == "rise" else (quick, late)
    result = figures(run(write(tmp_path, waveform(stepped=stepped))))
    assert result["settle_us"] == pytest.approx(settle_us(60.0, 3e-6, 1.0), abs=0.02)


@pytest.mark.parametrize("worst", ["out1_na", "out3_na"])
def test_worst_held_output_is_reported(tmp_path, worst):
    others = {name: ((-5.0, 0.5e-6), (3.0, 0.5e-6)) for name in post.OTHERS}
    others[worst] = ((-20.0, 1e-6), (3.0, 0.5e-6))
    result = figures(run(write(tmp_path, waveform(others=others))))
    assert result["others_pct"] == pytest.approx(peak(20.0, 1e-6), abs=0.01)
    assert result["others_settle_us"] == pytest.approx(settle_us(20.0, 1e-6, 1.0), abs=0.02)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_larger_vref_disturbance_is_reported(tmp_path, larger):
    big, small = (800e-6, 2e-6), (-300e-6, 1e-6)
    vref = (big, small) if larger == "rise" else (small, big)
    result = figures(run(write(tmp_path, waveform(vref=vref))))
    assert result["vref_uv"] == pytest.approx(peak(800.0, 2e-6), abs=0.01)
    assert result["vref_settle_us"] == pytest.approx(
        settle_us(800e-6, 2e-6, post.VREF_BAND_V), abs=0.02)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False)])
def test_high_level_against_vdd(tmp_path, offset, passes):
    result = run(write(tmp_path, waveform(high=VDD + offset)))
    if passes:
        figures(result)
    else:
        failed(result, "highest level")


@pytest.mark.parametrize("offset, passes", [(0.0099, True), (0.0101, False)])
def test_low_level_against_0v6(tmp_path, offset, passes):
    result = run(write(tmp_path, waveform(low=post.LOW_V + offset)))
    if passes:
        figures(result)
    else:
        failed(result, "first level")


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_glitch_after_the_step(tmp_path, share, passes):
    columns = add(waveform(), "step_v", 20000, 20010, share * (VDD - post.LOW_V))
    result = run(write(tmp_path, columns))
    if passes:
        figures(result)
    else:
        failed(result, "leaves 0.6 V again")


@pytest.mark.parametrize("shelf, earlier_us", [(0.9e-6, 0.0), (1.1e-6, 1.01)])
def test_edge_starts_where_the_output_leaves_its_level(tmp_path, shelf, earlier_us):
    columns = add(waveform(), "step_v", RISE - 100, RISE + 1, shelf)
    result = figures(run(write(tmp_path, columns)))
    rise = STEPPED[0]
    assert result["settle_us"] == pytest.approx(
        settle_us(rise[1], rise[2], 0.01 * rise[0]) + earlier_us, abs=0.02)


@pytest.mark.parametrize("name", ["out0_na", "out2_na"])
@pytest.mark.parametrize("share, settle", [(0.0099, False), (0.0101, True)])
def test_output_band(tmp_path, name, share, settle):
    # A rectangular excursion 30 us after the rise, 5 us long, on quiet outputs.
    stepped = ((100.0, 0.0, 1e-6), (100.0, 0.0, 1e-6))
    others = {held: ((0.0, 1e-6), (0.0, 1e-6)) for held in post.OTHERS}
    columns = waveform(stepped=stepped, others=others)
    columns = add(columns, name, RISE + 3000, RISE + 3500, share * 100.0)
    result = figures(run(write(tmp_path, columns)))
    figure = "settle_us" if name == "out0_na" else "others_settle_us"
    assert result[figure] == pytest.approx(35.0 if settle else 0.0, abs=0.02)


@pytest.mark.parametrize("bump, settle", [(99e-6, False), (101e-6, True)])
def test_vref_band(tmp_path, bump, settle):
    columns = add(waveform(vref=((0.0, 1e-6), (0.0, 1e-6))), "vref_v",
                  FALL + 2000, FALL + 2500, bump)
    result = figures(run(write(tmp_path, columns)))
    assert result["vref_settle_us"] == pytest.approx(25.0 if settle else 0.0, abs=0.02)


@pytest.mark.parametrize("until_us, passes", [(49.0, True), (51.0, False)])
def test_settling_must_end_in_the_first_half_of_the_hold(tmp_path, until_us, passes):
    stepped = ((100.0, 0.0, 1e-6), (100.0, 0.0, 1e-6))
    columns = waveform(stepped=stepped)
    columns = add(columns, "out0_na", RISE, RISE + round(until_us * 1e-6 / SAMPLE), 5.0)
    result = run(write(tmp_path, columns))
    if passes:
        assert figures(result)["settle_us"] == pytest.approx(until_us, abs=0.02)
    else:
        failed(result, "later than 50% of its hold")


@pytest.mark.parametrize("count, passes", [(20, True), (19, False)])
def test_least_samples_in_a_hold(tmp_path, count, passes):
    columns = waveform()
    keep = list(range(FALL + 1)) + [
        FALL + EDGE + round(j * (END - FALL - EDGE) / (count - 2)) for j in range(count - 1)]
    result = run(write(tmp_path, columns, keep=keep))
    if passes:
        figures(result)
    else:
        failed(result, f"only {count} samples")


# ---------------------------------------------------------------------------
# Runs that cannot be judged
# ---------------------------------------------------------------------------

def test_lasting_shift_of_a_held_output_fails(tmp_path):
    columns = add(waveform(), "out2_na", RISE + 1, END + 1, 1.5)
    failed(run(write(tmp_path, columns)), "out2_na after the rising edge is still outside")


def test_vref_that_keeps_ringing_fails(tmp_path):
    columns = waveform(vref=((0.0, 1e-6), (0.0, 1e-6)))
    for index in range(RISE + 1, END + 1):
        columns["vref_v"][index] += 3e-3 * math.cos(2 * math.pi * 2e6 * index * SAMPLE)
    failed(run(write(tmp_path, columns)), "vref after the rising edge is still outside")


def test_drift_at_the_end_of_a_hold_fails(tmp_path):
    columns = add(waveform(), "out0_na", FALL - 500, FALL + 1, 3.0)
    failed(run(write(tmp_path, columns)), "ibias0 after the rising edge is still outside")


def test_step_that_never_falls_fails(tmp_path):
    columns = waveform()
    columns["step_v"] = [VDD if index > RISE + EDGE else level
                         for index, level in enumerate(columns["step_v"])]
    failed(run(write(tmp_path, columns)), "last level")


def test_step_that_starts_high_fails(tmp_path):
    columns = waveform()
    columns["step_v"] = [VDD + post.LOW_V - level for level in columns["step_v"]]
    failed(run(write(tmp_path, columns)), "first level")


def test_second_pulse_fails(tmp_path):
    columns = add(waveform(), "step_v", 18000, 18100, VDD - post.LOW_V)
    failed(run(write(tmp_path, columns)), "leaves 0.6 V again")


@pytest.mark.parametrize("case, words", [
    ("empty.txt", "is empty"),
    ("header_only.txt", "holds 0 samples"),
    ("missing_column.txt", "columns are"),
    ("garbled_value.txt", "out0_na reads '1.00000O000e+02'"),
    ("nan_value.txt", "vref_v is nan"),
    ("short_row.txt", "5 values"),
    ("time_backwards.txt", "does not follow"),
    ("too_few_samples.txt", "holds 3 samples"),
])
def test_garbled_files_fail(tmp_path, case, words):
    (tmp_path / post.DATA).write_text((CASES / case).read_text())
    failed(run(tmp_path), words)


def test_missing_file_fails(tmp_path):
    failed(run(tmp_path), "cannot be read")


@pytest.mark.parametrize("vdd, drop, words", [
    (VDD, ("SIGNOFF_DIR",), "SIGNOFF_DIR is not set"),
    (VDD, ("SIGNOFF_VDD",), "SIGNOFF_VDD is not set"),
    ("3.3V", (), "SIGNOFF_VDD reads '3.3V'"),
    ("0.6", (), "leaves no step"),
])
def test_bad_environment_fails(tmp_path, vdd, drop, words):
    write(tmp_path, waveform())
    failed(run(tmp_path, vdd=vdd, drop=drop), words)


def test_unknown_argument_fails(tmp_path):
    write(tmp_path, waveform())
    failed(run(tmp_path, arguments=("--fast",)), "unrecognized arguments")
