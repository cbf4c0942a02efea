# ---------------------------------------------------------------------------
# test_extracted_benches.py  parsing and comparison of the extracted benches
# ---------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "extracted_benches"
TC    = (CASES / "tc_post.out").read_text()
UP    = (CASES / "startup_post.out").read_text()
SMALL = (CASES / "small_vthref.spice").read_text()

spec = importlib.util.spec_from_file_location("extracted_benches",
                                              ROOT / "benches" / "extracted_benches.py")
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)


def edited(text, old, new, count=1):
    assert old in text, old
    return text.replace(old, new, count)


# ---------------------------------------------------------------------------
# tc output
# ---------------------------------------------------------------------------

def test_tc_case_figures():
    assert benches.tc_figures(TC) == benches.Tc(tc_ppm=1.629, trim_code=35)


@pytest.mark.parametrize("line", ["tc_ppm = 1.629\n", "trim_code = 35\n"])
def test_a_missing_tc_figure_fails(line):
    with pytest.raises(benches.BenchError, match="0 lines of"):
        benches.tc_figures(edited(TC, line, ""))


def test_a_repeated_tc_figure_fails():
    with pytest.raises(benches.BenchError, match="2 lines of tc_ppm"):
        benches.tc_figures(TC + "tc_ppm = 1.629\n")


@pytest.mark.parametrize("old, new, message", [
    ("tc_ppm = 1.629", "tc_ppm = 1.6.29", "not a number"),
    ("tc_ppm = 1.629", "tc_ppm = nan", "not finite"),
    ("tc_ppm = 1.629", "tc_ppm =", "unparsed line"),
    ("trim_code = 35", "trim_code = 35.5", "not a whole number"),
    ("  35          1.629", "  35          1.6x29", "not a number"),
    ("code         tc_ppm", "code  tc", "unparsed line"),
    ("tc_ppm = 1.629", "tc_ppm = 1.630", "differs from the row of code 35"),
    ("trim_code = 35", "trim_code = 41", "has no row"),
])
def test_a_garbled_tc_output_fails(old, new, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.tc_figures(edited(TC, old, new))


def test_the_probe_check_line_is_read_over():
    text = "probe_check: 38 nets inside vthref found in cells.spice\n" + TC
    assert benches.tc_figures(text) == benches.Tc(tc_ppm=1.629, trim_code=35)
    with pytest.raises(benches.BenchError, match="unparsed line"):
        benches.tc_figures("probe_check: some nets found\n" + TC)


def test_an_unexpected_figure_fails():
    with pytest.raises(benches.BenchError, match="unexpected figure"):
        benches.tc_figures(TC + "tc_best = 1.629\n")


def test_empty_tc_output_fails():
    with pytest.raises(benches.BenchError, match="0 table headers"):
        benches.tc_figures("")


# ---------------------------------------------------------------------------
# startup output
# ---------------------------------------------------------------------------

def test_startup_case_figures():
    found = benches.startup_figures(UP)
    assert sorted(found) == [0, 32, 63]
    assert found[0] == benches.Startup(code=0, fast_us=142.20, slow_us=None, parked=0,
                                       fast_settled=True, slow_settled=None)
    assert found[32] == benches.Startup(code=32, fast_us=144.05, slow_us=1016.55, parked=0,
                                        fast_settled=True, slow_settled=True)
    assert (found[63].fast_us, found[63].slow_us) == (146.70, None)


def test_a_ramp_that_never_settles_is_marked():
    text = edited(UP, "  63     146.70          -  0",
                  "  63     400.00          -  1 (fast never settles)")
    text = edited(text, "t_start_us = 146.70", "t_start_us = 400.00")
    text = edited(text, "parked = 0\nparked = 0\nparked = 0",
                  "parked = 0\nparked = 0\nparked = 1")
    found = benches.startup_figures(text)[63]
    assert (found.fast_settled, found.slow_settled, found.parked) == (False, None, 1)


def test_a_code_that_was_not_run_fails():
    text = UP
    for line in ("  63     146.70          -  0\n", "t_start_us = 146.70\n", "parked = 0\n"):
        text = edited(text, line, "")
    with pytest.raises(benches.BenchError, match="no start-up figures of code 63"):
        benches.startup_figures(text)


@pytest.mark.parametrize("old, new, message", [
    ("  63     146.70          -  0\n", "", "3 lines of t_start_us for 2 table rows"),
    ("t_start_slow_us = 1016.55\n", "", "0 lines of t_start_slow_us for 1 table rows"),
    ("   0     142.20          -", "   0     142.20    1015.75",
     "1 lines of t_start_slow_us for 2 table rows"),
    ("  32     144.05    1016.55", "  32     144.05          -",
     "1 lines of t_start_slow_us for 0 table rows"),
    ("   0     142.20          -  0", "   0     142.20          -  0 (slow never settles)",
     "slow ramp that was not run"),
    ("t_start_us = 142.20", "t_start_us = 142.30", "do not follow the table"),
    ("t_start_us = 142.20", "t_start_us = 14x.20", "not a number"),
    ("   0     142.20          -  0", "   0     142.20          -  2", "not 0 or 1"),
    ("   0     142.20          -  0", "   0     142.20", "unparsed line"),
    ("parked = 0\n", "", "2 lines of parked"),
    ("code    fast_us", "code    fast", "unparsed line"),
])
def test_a_garbled_startup_output_fails(old, new, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.startup_figures(edited(UP, old, new))


# ---------------------------------------------------------------------------
# Reproduction of sign-off
# ---------------------------------------------------------------------------

def test_the_signoff_figure_reproduces():
    benches.check_reproduction(benches.Tc(1.629, 35))


@pytest.mark.parametrize("tc", [1.629 + benches.TOLERANCE, 1.629 - benches.TOLERANCE])
def test_the_tolerance_itself_passes(tc):
    benches.check_reproduction(benches.Tc(tc, 35))


@pytest.mark.parametrize("tc", [1.629 + benches.TOLERANCE + 0.001,
                                1.629 - benches.TOLERANCE - 0.001])
def test_just_past_the_tolerance_fails(tc):
    with pytest.raises(benches.BenchError, match="sign-off 1.629"):
        benches.check_reproduction(benches.Tc(tc, 35))


def test_another_code_fails():
    with pytest.raises(benches.BenchError, match="chose code 36"):
        benches.check_reproduction(benches.Tc(1.629, 36))


def test_no_schematic_figure_fails():
    with pytest.raises(benches.BenchError, match="no schematic tc figure"):
        benches.check_reproduction(None)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("schematic, extracted, sign, verdict", [
    (1.629, 2.100, +1, "worse"),
    (2.100, 1.629, -1, "better"),
    (146.70, 150.05, +1, "worse"),
    (150.05, 146.70, -1, "better"),
])
def test_a_difference_has_the_right_sign(schematic, extracted, sign, verdict):
    found = benches.difference(schematic, extracted)
    assert found.verdict == verdict
    assert found.value * sign > 0
    assert found.value == pytest.approx(extracted - schematic)
    assert found.text(3).startswith("+" if sign > 0 else "-")
    assert found.text(3).endswith(verdict)


def test_an_equal_figure_is_the_same():
    assert benches.difference(1.629, 1.629).text(3) == "same"


@pytest.mark.parametrize("schematic, extracted, shown", [
    (35, 37, "+2"), (37, 35, "-2"), (35, 35, "same")])
def test_a_code_shift_has_the_right_sign(schematic, extracted, shown):
    assert benches.code_shift(schematic, extracted) == shown


def test_an_unsettled_ramp_has_no_difference():
    settled = benches.Startup(0, 142.20, 1015.75, 0, True, True)
    unsettled = benches.Startup(0, 400.00, 1015.75, 1, False, True)
    assert benches.ramp_cells(settled, unsettled, "fast") == [
        "142.20", "not settled (400)", "n/a"]
    assert benches.ramp_cells(settled, unsettled, "slow") == ["1015.75", "1015.75", "same"]


def test_a_slow_ramp_that_was_not_run_has_no_difference():
    run = benches.Startup(32, 144.05, 1016.55, 0, True, True)
    fast_only = benches.Startup(32, 144.05, None, 0, True, None)
    assert benches.ramp_cells(run, fast_only, "slow") == ["1016.55", "not run", "n/a"]
    assert benches.ramp_cells(fast_only, run, "slow") == ["not run", "1016.55", "n/a"]


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def test_wiring_capacitance_per_net():
    found = benches.wiring(SMALL, "ptat_generator")
    assert found["n2v"] == pytest.approx(3.5e-15)
    assert found["tg0"] == pytest.approx(2.5e-15)


def test_an_unread_capacitor_fails():
    with pytest.raises(benches.BenchError, match="not a number"):
        benches.wiring(SMALL.replace("2.5f", "2,5f"), "ptat_generator")


# ---------------------------------------------------------------------------
# Sign-off configuration and post scripts
# ---------------------------------------------------------------------------

def test_points_follow_the_limits():
    config = benches.load_config()
    tc = {where.corner: where for where in benches.tc_points(config)}
    assert (tc["ff"].process, tc["ff"].resistor, tc["ff"].vdd, tc["ff"].temp) == \
        ("ff", "low", 3.6, 125.0)
    assert tc["tt"].label == "tt"
    startup = benches.startup_points(config)
    assert len(startup) == 10
    assert {where.temp for where in startup} == {-40.0}
    assert {where.vdd for where in startup} == {2.7, 3.6}
    assert startup[0].label == "tt_temp_-40_vdd_2.7"


def test_the_startup_deck_runs_both_codes():
    codes = benches.deck_codes(benches.bench_body(ROOT / "benches" / "startup.sp",
                                                  inline=True))
    assert set(benches.CODES) <= set(codes)


def test_a_failing_post_script_fails(tmp_path):
    where = benches.Point("tt", "tt", "typical", 3.3, 27.0, False)
    command = f"{sys.executable} -c 'import sys; sys.exit(3)'"
    with pytest.raises(benches.BenchError, match="exited 3"):
        benches.post(command, tmp_path, where)


def test_the_post_script_sees_its_folder(tmp_path):
    where = benches.Point("tt", "tt", "typical", 3.3, 27.0, False)
    command = f"{sys.executable} -c 'import os; print(os.environ[\"SIGNOFF_DIR\"])'"
    assert benches.post(command, tmp_path, where).strip() == str(tmp_path)


def report_context(extracted_code=35, parked=0):
    tc_at = [benches.Point("tt", "tt", "typical", 3.3, 27.0, False)]
    startup_at = [benches.Point("tt", "tt", "typical", 2.7, -40.0, True)]
    up = benches.startup_figures(UP)
    late = {code: benches.Startup(code, each.fast_us + 1,
                                  None if each.slow_us is None else each.slow_us - 1,
                                  parked, True, each.slow_settled)
            for code, each in up.items()}
    results = {
        benches.Job("schematic", "tc", tc_at[0]): benches.Tc(1.629, 35),
        benches.Job("extracted", "tc", tc_at[0]): benches.Tc(1.702, extracted_code),
        benches.Job("schematic", "startup", startup_at[0]): up,
        benches.Job("extracted", "startup", startup_at[0]): late}
    return {"tc_at": tc_at, "startup_at": startup_at, "results": results,
            "added": 41, "removed": 0, "probed": 38, "n2v_ff": 197.0,
            "gates_ff": 809.0, "options": "reltol=1e-5", "deck_codes": [32, 0, 63]}


def test_the_report_starts_with_its_command():
    text = benches.rst_report(report_context(), "python3 benches/extracted_benches.py -j 2")
    first, *rest = text.splitlines()
    assert first.startswith(".. Generated by benches/extracted_benches.py with "
                            "'python3 benches/extracted_benches.py -j 2'")
    assert not any(set(line) == {"="} for line in rest)
    assert "     - +0.073 worse" in rest
    assert "     - +1.00 worse" in rest and "     - -1.00 better" in rest


def test_the_report_names_a_moved_code_and_a_parked_start():
    text = benches.rst_report(report_context(extracted_code=37, parked=1))
    assert "The chosen code moved at tt (35 to 37)." in text
    assert "extracted tt 2.7 V code 0" in text
    assert "schematic tt" not in text
