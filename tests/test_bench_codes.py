# ---------------------------------------------------------------------------
# test_bench_codes.py  trim code of every bench against the top cell
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from angtrim.circuit import load_circuit

ROOT = Path(__file__).resolve().parent.parent
TOP = load_circuit(ROOT / "blocks" / "sky130A" / "vthref.yaml")
NOMINAL = int(TOP.params["nominal_code"])
BITS = TOP.trim_bits

SOURCE = re.compile(r"^vt(\d+)\s+trim(\d+)\s+(0|vdd)\s+0\s*$", re.MULTILINE)
LABEL = re.compile(r"^\* nominal code (\d+)\s*$", re.MULTILINE)


def deck_code(text, name="deck"):
    """Code that a deck's fixed trim sources apply, and the code its label names."""
    bits = {}
    for index, pin, level in SOURCE.findall(text):
        if index != pin or int(pin) in bits:
            raise ValueError(f"{name}: trim source vt{index} drives trim{pin}")
        bits[int(pin)] = level == "vdd"
    if sorted(bits) != list(range(BITS)):
        raise ValueError(f"{name}: trim pins {sorted(bits)} set, expected 0 to {BITS - 1}")
    labels = LABEL.findall(text)
    if len(labels) != 1:
        raise ValueError(f"{name}: {len(labels)} nominal code labels")
    return sum(1 << bit for bit, high in bits.items() if high), int(labels[0])


FIXED = sorted(path for path in (ROOT / "benches").glob("*.sp")
               if LABEL.search(path.read_text()))


def test_every_fixed_code_bench_is_found():
    assert {path.stem for path in FIXED} >= {"supply", "line", "psrr", "noise",
                                             "vref", "bias", "loadstep"}


@pytest.mark.parametrize("path", FIXED, ids=lambda p: p.stem)
def test_bench_runs_at_the_nominal_code(path):
    applied, label = deck_code(path.read_text(), path.name)
    assert applied == label == NOMINAL


def test_startup_runs_nominal_lowest_and_highest():
    text = (ROOT / "benches" / "startup.sp").read_text()
    codes = re.findall(r"^foreach code ([\d ]+)$", text, re.MULTILINE)
    assert [list(map(int, line.split())) for line in codes] == \
        [[NOMINAL, 0, 2 ** BITS - 1]]


def test_startup_runs_the_slow_ramp_at_the_nominal_code_only():
    text = (ROOT / "benches" / "startup.sp").read_text()
    ramps = re.findall(r"^ *if \$code = (\d+)\n *alter vrmp dc = 1m$", text, re.MULTILINE)
    assert ramps == [str(NOMINAL)]
    assert text.count("alter vrmp dc = 1m") == 1


# ---------------------------------------------------------------------------
# The reader itself
# ---------------------------------------------------------------------------

def deck(bits, label=None):
    lines = [f"vt{bit} trim{bit} {'vdd' if (bits >> bit) & 1 else 0} 0"
             for bit in range(BITS)]
    return f"* nominal code {bits if label is None else label}\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("code", [0, 1, 20, 2 ** BITS - 1])
def test_code_read_back(code):
    assert deck_code(deck(code)) == (code, code)


def test_label_and_sources_disagree_in_both_orders():
    assert deck_code(deck(16, label=20)) == (16, 20)
    assert deck_code(deck(20, label=16)) == (20, 16)


def test_missing_pin_fails():
    text = deck(16).replace("vt3 trim3 0 0\n", "")
    with pytest.raises(ValueError, match="trim pins"):
        deck_code(text)


def test_crossed_source_fails():
    text = deck(16).replace("vt3 trim3", "vt3 trim2")
    with pytest.raises(ValueError, match="drives trim2"):
        deck_code(text)


def test_missing_label_fails():
    text = deck(16).replace("* nominal code 16\n", "")
    with pytest.raises(ValueError, match="0 nominal code labels"):
        deck_code(text)
