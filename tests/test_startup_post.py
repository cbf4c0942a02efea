# ---------------------------------------------------------------------------
# test_startup_post.py  post script of the start-up bench
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"
BLOCK = ROOT / "tests" / "cases" / "startup" / "vthref.yaml"

spec = importlib.util.spec_from_file_location("startup_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VREF    = 1.2
CURRENT = (-40e-9, -4e-9, 180e-9)
CODES   = (16, 0, 63)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def row(time, vref, scale=1.0):
    return [time, vref] + [current * scale for current in CURRENT]


def settle(tau, window, step=0.5e-6, target=VREF):
    """First-order rise of vref and the loop currents from zero."""
    rows = []
    count = int(round(window / step))
    for index in range(1, count + 1):
        time = index * step
        level = 1 - math.exp(-time / tau)
        rows.append(row(time, target * level, level))
    return rows


def write(path, rows):
    path.write_text("".join(" ".join(f"{value: .10e}" for value in each) + " \n"
                            for each in rows))


def folder_with(tmp_path, fast=None, slow=None, reference=None):
    """Files of a run. The slow ramp runs at the nominal code only."""
    for code in CODES:
        write(tmp_path / f"startup_ref_{code}", [reference or row(1.6, VREF)])
        write(tmp_path / f"startup_fast_{code}", fast or settle(20e-6, 400e-6))
    write(tmp_path / f"startup_slow_{CODES[0]}", slow or settle(300e-6, 1.4e-3, step=2e-6))
    return tmp_path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--block", str(BLOCK)],
                          capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def printed(result, name):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines()
            if line.startswith(f"{name} =")]


# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

def test_first_order_rise_matches_hand_calculation(tmp_path):
    # A first-order rise enters a 1 % band after tau·ln(100).
    tau = 30e-6
    result = run(folder_with(tmp_path, fast=settle(tau, 400e-6, step=0.1e-6)))
    assert result.returncode == 0, result.stderr
    hand = tau * math.log(100) * 1e6
    assert printed(result, "t_start_us") == pytest.approx([hand] * 3, abs=0.15)
    assert printed(result, "parked") == [0, 0, 0]


def test_time_just_inside_and_past_the_row():
    # 199.5 us and 200.5 us from the same rise, tau chosen for each
    for limit, expected in ((199.5e-6, True), (200.5e-6, False)):
        rows = settle(limit / math.log(100), 400e-6, step=0.1e-6)
        found = post.settling_time(rows, VREF)
        assert (found <= 200e-6) is expected


def test_overshoot_above_the_band_counts():
    rows = [row(t * 1e-6, VREF) for t in range(1, 401)]
    rows[149] = row(150e-6, VREF * 1.02)
    assert post.settling_time(rows, VREF) == pytest.approx(151e-6)


def test_undershoot_below_the_band_counts():
    rows = [row(t * 1e-6, VREF) for t in range(1, 401)]
    rows[99] = row(100e-6, VREF * 0.98)
    assert post.settling_time(rows, VREF) == pytest.approx(101e-6)


def test_never_settles_prints_the_window_and_parks(tmp_path):
    stuck = [row(t * 1e-6, 0.02, 0.0) for t in range(1, 401)]
    result = run(folder_with(tmp_path, fast=stuck))
    assert result.returncode == 0, result.stderr
    assert printed(result, "t_start_us") == [400.0] * 3
    assert printed(result, "parked") == [1, 1, 1]
    assert "never settles" in result.stdout


# ---------------------------------------------------------------------------
# Parked
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("probe", range(3))
def test_loop_just_below_half_parks(probe):
    final = row(400e-6, VREF)
    final[2 + probe] = CURRENT[probe] * 0.49
    rows = [row(1e-6, 0.0), final]
    assert post.parked(rows, VREF, list(CURRENT)) == 1


@pytest.mark.parametrize("probe", range(3))
def test_loop_just_above_half_runs(probe):
    final = row(400e-6, VREF)
    final[2 + probe] = CURRENT[probe] * 0.51
    rows = [row(1e-6, 0.0), final]
    assert post.parked(rows, VREF, list(CURRENT)) == 0


@pytest.mark.parametrize("factor, expected", [(1.0099, 0), (1.0101, 1),
                                              (0.9901, 0), (0.9899, 1)])
def test_vref_band_at_the_end(factor, expected):
    rows = [row(1e-6, 0.0), row(400e-6, VREF * factor)]
    assert post.parked(rows, VREF, list(CURRENT)) == expected


def test_slow_ramp_alone_can_park(tmp_path):
    stuck = [row(t * 1e-6, 0.0, 0.0) for t in range(2, 1402, 2)]
    result = run(folder_with(tmp_path, slow=stuck))
    assert result.returncode == 0, result.stderr
    assert printed(result, "parked") == [1, 0, 0]
    assert max(printed(result, "t_start_us")) < 200


def test_slow_ramp_at_the_nominal_code_only(tmp_path):
    result = run(folder_with(tmp_path))
    assert result.returncode == 0, result.stderr
    tau = 300e-6
    assert printed(result, "t_start_slow_us") == pytest.approx([tau * math.log(100) * 1e6],
                                                               abs=2.5)
    rows = [line.split() for line in result.stdout.splitlines()[1:4]]
    assert [(int(words[0]), words[2]) for words in rows][1:] == [(0, "-"), (63, "-")]
    assert rows[0][0] == "16" and rows[0][2] != "-"


def test_slow_files_of_other_codes_are_not_read(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "startup_slow_0").write_text("garbled\n")
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert printed(result, "parked") == [0, 0, 0]


def test_one_code_parked_in_either_order(tmp_path):
    folder = folder_with(tmp_path)
    stuck = [row(t * 1e-6, 0.0, 0.0) for t in range(1, 401)]
    for code, expected in ((0, [0, 1, 0]), (63, [0, 0, 1])):
        folder_with(tmp_path)
        write(folder / f"startup_fast_{code}", stuck)
        assert printed(run(folder), "parked") == expected


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["startup_slow_16", "startup_fast_63", "startup_ref_0"])
def test_missing_file_fails(tmp_path, name):
    folder = folder_with(tmp_path)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode == 1
    assert name in result.stderr


def test_garbled_line_fails(tmp_path):
    folder = folder_with(tmp_path)
    path = folder / "startup_fast_16"
    path.write_text(path.read_text() + " 4.1e-04  nan 1 2 3\n")
    assert run(folder).returncode == 1
    path.write_text(" 1e-6 1.2 oops 1 2\n")
    assert run(folder).returncode == 1


def test_short_window_fails(tmp_path):
    folder = folder_with(tmp_path, fast=settle(20e-6, 300e-6))
    result = run(folder)
    assert result.returncode == 1
    assert "stops at" in result.stderr


def test_reference_in_the_zero_state_fails(tmp_path):
    folder = folder_with(tmp_path, reference=row(1.6, 1e-6, 0.0))
    result = run(folder)
    assert result.returncode == 1
    assert "is not a running state" in result.stderr


@pytest.mark.parametrize("vref, passes", [(0.99, False), (1.0, True),
                                          (1.45, True), (1.46, False),
                                          (0.039, False)])
def test_reference_vref_just_past_the_running_band(tmp_path, vref, passes):
    folder = folder_with(tmp_path, reference=row(1.6, vref))
    result = run(folder)
    assert (result.returncode == 0) is passes
    if not passes:
        assert "is not a running state" in result.stderr


@pytest.mark.parametrize("scale, passes", [(0.09e-9 / 4e-9, False),
                                           (0.11e-9 / 4e-9, True)])
def test_reference_current_just_past_its_floor(tmp_path, scale, passes):
    # the generator probe (4 nA) is the smallest of the three
    folder = folder_with(tmp_path, reference=row(1.6, VREF, scale))
    result = run(folder)
    assert (result.returncode == 0) is passes
    if not passes:
        assert "generator current is" in result.stderr


def test_reference_with_two_rows_fails(tmp_path):
    folder = folder_with(tmp_path)
    write(folder / "startup_ref_16", [row(1.6, VREF), row(1.7, VREF)])
    assert run(folder).returncode == 1


def test_missing_run_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode == 1


def test_codes_follow_the_block():
    assert post.codes(BLOCK) == [16, 0, 63]


def test_block_without_nominal_code_fails(tmp_path):
    path = tmp_path / "vthref.yaml"
    path.write_text(BLOCK.read_text().replace("nominal_code: 16", "other: 16"))
    with pytest.raises(post.PostError):
        post.codes(path)
