# ---------------------------------------------------------------------------
# test_bias_bench.py  bias bench against a stand-in with known outputs
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from angtrim.spice import OPTIONS, SpiceError, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
STUB = ROOT / "tests" / "cases" / "bias" / "stub_vthref.spice"

SINK = 100.0            # nA of each stand-in output
OUTPUTS = range(4)


def stub(**values):
    text = STUB.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text, count=1)
        assert count == 1, name
    return text


def simulate(folder, cells, vdd=3.3):
    """Every 'name = value' line of the bench, as sign-off would run it."""
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".option {OPTIONS}", ".temp 27", f".param vdd={vdd:g}",
                      cells, body])
    printed = {}
    for line in run(deck, folder).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed


def current_na(sink_na, resistance, volts):
    return sink_na + volts / resistance * 1e9


# ---------------------------------------------------------------------------
# Against a hand calculation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [2.7, 3.6])
def test_currents_at_both_ends_match_hand_calculation(tmp_path, vdd):
    resistance = 270e6
    printed = simulate(tmp_path, stub(r1=resistance), vdd=vdd)

    low = current_na(SINK, resistance, 0.6)
    high = current_na(SINK, resistance, vdd)
    assert printed["ibias1_na"] == [pytest.approx(low, rel=1e-4)]
    assert printed["ibias1_vdd_na"] == [pytest.approx(high, rel=1e-4)]
    assert printed["ibias_shift_pct"] == [pytest.approx(100 * (high / low - 1), rel=1e-3)]


def test_each_figure_is_printed_once(tmp_path):
    printed = simulate(tmp_path, stub())
    for output in OUTPUTS:
        assert len(printed[f"ibias{output}_na"]) == 1
        assert len(printed[f"ibias{output}_vdd_na"]) == 1
    assert len(printed["ibias_shift_pct"]) == 1


# ---------------------------------------------------------------------------
# Largest shift, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("worst, other", [("r1", "r3"), ("r3", "r1")])
def test_largest_shift_is_reported(tmp_path, worst, other):
    printed = simulate(tmp_path, stub(**{worst: 100e6, other: 1e9}))
    low = current_na(SINK, 100e6, 0.6)
    high = current_na(SINK, 100e6, 3.3)
    assert printed["ibias_shift_pct"] == [pytest.approx(100 * (high / low - 1), rel=1e-3)]


def test_falling_current_counts_as_a_shift(tmp_path):
    # A negative resistance makes the output lose current towards VDD.
    printed = simulate(tmp_path, stub(r2=-1e9))
    low = current_na(SINK, -1e9, 0.6)
    high = current_na(SINK, -1e9, 3.3)
    assert printed["ibias_shift_pct"] == [pytest.approx(100 * (1 - high / low), rel=1e-3)]


# ---------------------------------------------------------------------------
# Missing outputs
# ---------------------------------------------------------------------------

def test_stand_in_without_an_output_pin_fails(tmp_path):
    cells = stub().replace(" ibias3 trim0", " trim0").replace("isink3 ibias3", "isink3 x3") \
                  .replace("rout3 ibias3", "rout3 x3")
    with pytest.raises(SpiceError):
        simulate(tmp_path, cells)
