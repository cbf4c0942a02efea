# ---------------------------------------------------------------------------
# test_junctions.py  schematic junctions against Magic's extraction
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest
import yaml

from angtrim.circuit import load_circuit, render_circuit
from angtrim.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "junctions"
TOLERANCE = 0.10
OUTPUTS = ("d0", "d1", "d2")


def within(expected, value, tolerance=TOLERANCE):
    return abs(value - expected) <= tolerance * abs(expected)


def devices(text):
    """Instance lines of a netlist as (nodes, parameters)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        values = dict(re.findall(r"\b(\w+)=(\S+)", line))
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise ValueError(f"no {', '.join(missing)} on '{line.strip()}'")
        found.append((fields[1:5], {key: float(value) for key, value in values.items()}))
    if not found:
        raise ValueError("no device lines")
    return found


def terminals(found, net, gates):
    """Area and perimeter of every drain or source on `net`, gates in `gates`."""
    result = []
    for (drain, gate, source, _), values in found:
        if gate not in gates:
            continue
        if drain == net:
            result.append((values["ad"], values["pd"]))
        if source == net:
            result.append((values["as"], values["ps"]))
    return result


# ---------------------------------------------------------------------------
# Writer values and extraction
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def writer():
    """End and inner terminal of one cascoded unit, as the circuit writer gives them."""
    kit = load_kit("sky130A")
    text = render_circuit(kit, load_circuit(CASES / "cascode_unit.yaml"), CASES)
    found = devices(text)
    (top, _), (bottom, _) = found
    end = terminals(found, "d", ("vg",))
    inner = terminals(found, top[2], ("vg",))
    assert top[2] == bottom[0] and len(end) == 1 and len(inner) == 2
    assert inner[0] == pytest.approx(inner[1])
    return end[0], inner[0]


@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build" / "extracted" / "mirror_test.spice"
    subprocess.run(["make", "-s", "sky130A"], cwd=ROOT, check=True)

    # a file left by an earlier run must not stand in for this one
    path.unlink(missing_ok=True)
    subprocess.run(["signoff", "extract", "signoff/vthref_sky130.toml",
                    "mirror_test"], cwd=ROOT, check=True, capture_output=True)
    found = devices(path.read_text())
    end = [value for net in OUTPUTS for value in terminals(found, net, ("vc",))]
    inner_nets = {nodes[2] for nodes, _ in found if nodes[1] == "vc"}
    inner = [value for net in sorted(inner_nets)
             for value in terminals(found, net, ("vc", "vg"))]
    assert end and inner
    assert len(inner) == 2 * len(inner_nets)
    return end, inner


def test_case_is_the_mirror_test_unit():
    case = yaml.safe_load((CASES / "cascode_unit.yaml").read_text())["sets"]["cascoded"]
    mirror = yaml.safe_load((ROOT / "blocks" / "sky130A" / "mirror_test.yaml").read_text())
    assert case["device"] == mirror["device"]
    assert case["unit"] == mirror["unit"]
    assert case["stack"] == 2 and "cascode_gate" in mirror["nets"]


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def test_end_terminal_agrees_with_extraction(writer, extracted):
    (area, perimeter), _ = writer
    for got_area, got_perimeter in extracted[0]:
        assert within(area, got_area) and within(perimeter, got_perimeter)


def test_inner_terminal_agrees_with_extraction(writer, extracted):
    _, (area, perimeter) = writer
    for got_area, got_perimeter in extracted[1]:
        assert within(area, got_area) and within(perimeter, got_perimeter)


def test_whole_shared_terminal_on_each_device_is_off(writer, extracted):
    _, (area, _) = writer
    for got_area, _ in extracted[1]:
        assert not within(2 * area, got_area)


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, inside", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_tolerance_edges(value, inside):
    assert within(1.0, value) is inside


def test_device_without_junctions_fails():
    with pytest.raises(ValueError, match="no pd"):
        devices("X0 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 as=0.3 ps=2.3 w=2 l=2\n")


def test_text_without_devices_fails():
    with pytest.raises(ValueError, match="no device lines"):
        devices("* mirror_test, extracted by Magic\n.subckt mirror_test vss\n.ends\n")
