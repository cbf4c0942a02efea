# ---------------------------------------------------------------------------
# test_stability.py  loop gain and phase margin of the output loop
# ---------------------------------------------------------------------------

import cmath
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from angtrim.spice import OPTIONS, header, netlist, spinit

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stability.py"
CASES  = ROOT / "tests" / "cases" / "stability"

spec = importlib.util.spec_from_file_location("stability", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(CASES.parent))
from flat_netlist import flatten  # noqa: E402


def gain_table(name):
    """Rows of frequency, |T| and phase in degrees, as complex T."""
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            frequency, magnitude, phase = (float(word) for word in line.split())
            rows.append((frequency, cmath.rect(magnitude, math.radians(phase))))
    return rows


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, margin", [("margin_44p9.txt", 44.9),
                                          ("margin_45p1.txt", 45.1)])
def test_margin_just_past_45(name, margin):
    frequency, found = bench.phase_margin(gain_table(name))
    assert found == pytest.approx(margin, abs=1e-6)
    assert frequency == pytest.approx(math.sqrt(10000 * 20000), rel=1e-9)


@pytest.mark.parametrize("name, crossing", [("three_crossings_least_last.txt", 2),
                                            ("three_crossings_least_first.txt", 0)])
def test_least_margin_in_both_orders(name, crossing):
    table = gain_table(name)
    assert [round(margin, 6) for _, margin in bench.crossovers(table)] == \
        ([60, 55, 50] if crossing == 2 else [50, 55, 60])
    frequency, margin = bench.phase_margin(table)
    assert margin == pytest.approx(50, abs=1e-6)
    assert frequency == pytest.approx(1000 * math.sqrt(2) * 2 ** crossing, rel=1e-9)


def test_phase_past_minus_180_gives_a_negative_margin():
    _, margin = bench.phase_margin(gain_table("past_minus_180.txt"))
    assert margin == pytest.approx(-5, abs=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("always_above.txt", "does not cross 1"),
    ("always_below.txt", "does not cross 1"),
    ("positive_feedback.txt", "not negative feedback"),
])
def test_table_without_a_margin_fails(name, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.phase_margin(gain_table(name))


def test_zero_gain_fails():
    table = gain_table("margin_45p1.txt")
    table[2] = (table[2][0], 0j)
    with pytest.raises(bench.BenchError, match="zero"):
        bench.phase_margin(table)


# ---------------------------------------------------------------------------
# Loop gain from the two probe runs
# ---------------------------------------------------------------------------

def probe_runs(frequencies, admittances):
    """Both runs for a network with the given two-port admittances."""
    voltage_run, current_run = [], []
    for frequency, (y11, y12, y21, y22) in zip(frequencies, admittances):
        total = y11 + y12 + y21 + y22
        gate = 1 - (y11 + y21) / total
        voltage_run.append((frequency, gate))
        current_run.append((frequency, -(y11 + y12) / total))
    return voltage_run, current_run


def test_one_way_loop_gives_the_voltage_ratio():
    # An ideal gate draws no current, so T = -vb/va.
    gains = [1000 + 0j, 10 - 10j, -0.5 - 0.2j]
    voltage_run = [(10.0 ** k, 1 / (1 + gain)) for k, gain in enumerate(gains)]
    current_run = [(10.0 ** k, 0j) for k in range(len(gains))]
    table = bench.loop_gain(voltage_run, current_run)
    assert [gain for _, gain in table] == pytest.approx(gains, rel=1e-9)


def test_two_way_loop_matches_the_admittance_form():
    frequencies = [1.0, 1e3, 1e6]
    admittances = []
    for frequency in frequencies:
        omega = 2j * math.pi * frequency
        admittances.append((omega * 1e-13 + 1e-12,       # gate
                            -omega * 2e-14,               # gate-drain back path
                            2e-6 / (1 + omega * 1e-5),    # forward path
                            1e-7 + omega * 5e-13))        # pin side
    table = bench.loop_gain(*probe_runs(frequencies, admittances))
    for (_, gain), (y11, y12, y21, y22) in zip(table, admittances):
        assert gain == pytest.approx((y21 - y12) / (y11 + y22 + 2 * y12), rel=1e-9)


def test_probe_runs_on_other_frequencies_fail():
    voltage_run = [(1.0, 0.5 + 0j), (10.0, 0.5 + 0j)]
    with pytest.raises(bench.BenchError, match="differ in frequency"):
        bench.loop_gain(voltage_run, [(1.0, 0j), (20.0, 0j)])
    with pytest.raises(bench.BenchError, match="points"):
        bench.loop_gain(voltage_run, [(1.0, 0j)])


@pytest.mark.parametrize("name, reason", [
    ("run_word", "unreadable"),
    ("run_two_columns", "expected frequency"),
    ("run_nan", "expected frequency"),
    ("run_falling_frequency", "do not rise"),
    ("run_one_row", "holds 1 points"),
    ("run_empty", "holds 0 points"),
    ("run_missing", "was not written"),
])
def test_garbled_probe_run_fails(name, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.read_table(CASES / name)


# ---------------------------------------------------------------------------
# Break point
# ---------------------------------------------------------------------------

def body(cells, name):
    return cells.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]


def test_break_on_the_schematic(tmp_path):
    text = netlist(folder=tmp_path)
    cells, miller = bench.break_loop(text)
    assert miller and all(path == "xdut.xamp" and name.startswith("xmcc_")
                          for path, name, _ in miller)
    opamp = body(cells, "opamp")
    assert opamp.startswith("vdd vss pbias inp inn out stb_gate\n")
    gates = [line.split()[0] for line in opamp.splitlines()
             if line.startswith("x") and " stb_gate " in line]
    assert gates and all(name.startswith("xmi1_") for name in gates)
    assert not re.search(r"^x\S+ \S+ inn ", opamp, re.MULTILINE)
    top = body(cells, "vthref")
    assert "xamp vdd vss pbias v25 p vref stb_gate opamp" in top
    assert "vstb_probe stb_gate p dc 0 ac 0" in top and "istb_probe 0 p dc 0 ac 0" in top


def test_break_one_level_down_with_a_continuation():
    cells, miller = bench.break_loop((CASES / "nested_opamp.spice").read_text())
    assert [path for path, _, _ in miller] == ["xdut.xcore.xamp"]
    assert cells.count(" stb_gate ") == 5
    assert "xcore vdd vss pbias v25 p vref stb_gate core" in body(cells, "vthref")
    assert body(cells, "core").startswith("vdd vss pbias v25 p vref stb_gate\n")


def test_the_pin_name_of_the_break_does_not_matter():
    cells, _ = bench.break_loop((CASES / "opamp_without_inn.spice").read_text())
    assert "xmi1_0 d1 stb_gate tail tail" in body(cells, "opamp")


def test_break_on_a_flat_netlist():
    cells, miller = bench.break_loop((CASES / "flat_vthref.spice").read_text())
    assert miller == [("xdut", "x3", "sky130_fd_pr__pfet_g5v0d10v5")]
    top = body(cells, "vthref")
    assert [line.split()[0] for line in top.splitlines() if " stb_gate " in line] == \
        ["X0", "X2", "vstb_probe"]
    assert top.startswith("vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5\n")
    assert "X6 vref vref p vss" in top and "X7 p vref vss vss" in top


@pytest.mark.parametrize("name, reason", [
    ("flat_no_gate_on_p.spice", "no gate inside vthref is on net p"),
    ("no_opamp.spice", "no gate inside vthref is on net p"),
    ("no_gate_on_inn.spice", "no gate inside vthref is on net p"),
    ("two_opamps.spice", "xmi1_0 in opamp is on xdut.p in one instance of opamp and on "
                         "xdut.out in another"),
    ("no_miller.spice", "no MOS capacitor inside vthref is on vref"),
])
def test_netlist_without_a_break_point_fails(name, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.break_loop((CASES / name).read_text())


def test_flat_netlist_without_the_net_fails():
    text = re.sub(r" p(?= )", " xamp_inn", (CASES / "flat_vthref.spice").read_text())
    with pytest.raises(bench.BenchError, match="has no net p inside vthref"):
        bench.break_loop(text)


def test_a_taken_gate_node_fails():
    text = (CASES / "nested_opamp.spice").read_text().replace("tail", "stb_gate")
    with pytest.raises(bench.BenchError, match="opamp already has a node stb_gate"):
        bench.break_loop(text)


@pytest.mark.parametrize("pins, reason", [
    (["vdd", "vss", "vref", "enable", "trim0"], "no connection"),
    (["vdd", "vss", "vref", "trim0", "trim2"], "not trim0 to trimN"),
    (["vdd", "vss", "trim0", "trim1"], "no pin vref"),
])
def test_unknown_top_pins_fail(pins, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.top_instance(pins, 1)


def test_top_pins_follow_the_netlist():
    instance, sources = bench.top_instance(
        ["vdd", "vss", "vref", "ibias0", "ibias1", "trim0", "trim1", "trim2"], 5)
    assert instance == "xdut vdd 0 vref vdd vdd trim0 trim1 trim2 vthref"
    assert sources == ["vtrim0 trim0 0 {vdd*1}", "vtrim1 trim1 0 {vdd*0}",
                       "vtrim2 trim2 0 {vdd*1}"]
    with pytest.raises(bench.BenchError, match="does not fit"):
        bench.top_instance(["vdd", "vss", "vref", "trim0"], 2)


# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    for place in (folder, tmp_path):
        (place / ".spiceinit").write_text(spinit())
    models = tmp_path / "header.spice"
    models.write_text(header("tt") + f".option seed=1 {OPTIONS}\n.temp 27\n.param vdd=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist(folder=tmp_path / "blocks"))
    for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": models,
                        "SIGNOFF_NETLIST": cells, "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VDD": "3.3", "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_setting_fails(corner, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert f"{name} is not set" in err and figures(out) == {}


def test_missing_header_fails(corner, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "is missing" in err and figures(out) == {}


@pytest.mark.parametrize("name, reason", [
    ("no_opamp.spice", "no gate inside vthref is on net p"),
    ("flat_no_gate_on_p.spice", "no gate inside vthref is on net p"),
])
def test_netlist_without_a_gate_on_p_fails(corner, monkeypatch, capsys, name, reason):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert reason in err and figures(out) == {}


def test_ngspice_error_fails(corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "nokit_device.spice"))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert "stability: error: ngspice failed" in err and figures(out) == {}


def test_flat_netlist_gives_the_same_margins(corner, monkeypatch, capsys, tmp_path):
    assert bench.main() == 0
    hierarchical = figures(capsys.readouterr().out)
    flat = tmp_path / "flat.spice"
    flat.write_text(flatten((tmp_path / "cells.spice").read_text()))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert "opamp" not in flat.read_text()
    assert sorted(found) == sorted(hierarchical)
    for name, values in hierarchical.items():
        assert found[name] == pytest.approx(values, abs=0.011), name


def device_sum(opamp, prefix, parameter):
    """Sum of one operating-point parameter over an op-amp device set."""
    terms = []
    for line in opamp.splitlines():
        if line.startswith(prefix):
            name, model = line.split()[0], line.split()[5]
            terms.append(f"@m.xdut.xamp.{name}.m{model}[{parameter}]")
    assert terms
    return " + ".join(terms)


def second_simulation(folder, cells):
    """Phase margin and crossover of a conventional break, with the
    operating point of the op-amp for a hand calculation.

    A 1 TH choke feeds the pair's gates with the DC of node p and a 1 TF
    capacitor couples the test signal onto them, so T = -v(p)/v(gates).
    """
    opamp = re.search(r"^\.subckt opamp .*?^\.ends", cells, re.MULTILINE | re.DOTALL).group(0)
    broken = re.sub(r"^(x\S+ \S+) inn ", r"\1 lcgate ", opamp, flags=re.MULTILINE)
    broken = broken.replace(".ends", "lbreak lcgate inn 1t\ncbreak lcgate lcsource 1t\n"
                                     "vbreak lcsource 0 dc 0 ac 1\n.ends")
    (folder / "lc_cells.spice").write_text(cells.replace(opamp, broken))
    pins = re.search(r"^\.subckt vthref (.*)$", cells, re.MULTILINE).group(1).split()
    instance, sources = bench.top_instance(pins, 16)
    lines = ["* second simulation of the output loop", '.include "header.spice"',
             '.include "lc_cells.spice"', instance, "vdd vdd 0 {vdd}", *sources,
             "cload vref 0 0.5p", ".control", "op",
             f"let gm1 = {device_sum(opamp, 'xmi1_', 'gm')}",
             f"let gm6 = {device_sum(opamp, 'xm6_', 'gm')}",
             f"let c1 = {device_sum(opamp, 'xm6_', 'cgg')}",
             "let vd2 = v(xdut.xamp.d2)", "let vout = v(vref)",
             'echo "bias $&vd2 $&vout $&gm1 $&gm6 $&c1"',
             "ac lin 1 1k 1k", "let beta = mag(v(xdut.p)/v(vref))", 'echo "beta $&beta"']
    for load in ("0.5p", "5p"):
        lines += [f"alter cload = {load}", "ac dec 20 1m 1g",
                  "let t = -v(xdut.p)/v(xdut.xamp.lcgate)",
                  "let level = db(t)", "let phase = 180/pi*cph(t)",
                  "meas ac fc when level=0", "meas ac pc find phase when level=0",
                  'echo "loop $&fc $&pc"']
    (folder / "lc.sp").write_text("\n".join(lines + [".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", "lc.sp"], cwd=folder, capture_output=True,
                         text=True).stdout
    loops = [(float(f), 180 + float(p)) for f, p in re.findall(r"^loop (\S+) (\S+)", log, re.MULTILINE)]
    bias = re.search(r"^bias (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.MULTILINE)
    beta = re.search(r"^beta (\S+)", log, re.MULTILINE)
    assert len(loops) == 2 and bias and beta, log[-2000:]
    drain, gate, gm1, gm6, c1 = (float(value) for value in bias.groups())
    point = {"drain": drain, "gate": gate, "gm1": gm1, "gm6": gm6, "c1": c1,
             "beta": float(beta.group(1))}
    return loops, point, opamp


def hand_margin(point, miller, load):
    """Crossover and phase margin of the two-stage Miller model."""
    crossover = point["beta"] * point["gm1"] / (2 * math.pi * miller)
    zero = point["gm6"] / (2 * math.pi * miller)
    pole = point["gm6"] * miller / (2 * math.pi * (miller * load + point["c1"] * (miller + load)))
    return crossover, 90 - math.degrees(math.atan(crossover / pole) + math.atan(crossover / zero))


def miller_by_ac(folder, opamp, drain, gate):
    """Gate capacitance of the op-amp's MOS capacitors alone at the bias."""
    devices = [line for line in opamp.splitlines()
               if line.startswith("xmcc_")]
    lines = ["* Miller capacitance by AC", '.include "header.spice"']
    for number, line in enumerate(devices):
        lines.append(f"xc{number} d g d d " + " ".join(line.split()[5:]))
    lines += [f"vd d 0 dc {drain}", f"vg g 0 dc {gate} ac 1", ".control",
              "ac lin 1 1k 1k", "let c = imag(-i(vg))/(2*pi*1e3)",
              'echo "capacitance $&c"', ".endc", ".end", ""]
    (folder / "cap.sp").write_text("\n".join(lines))
    log = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=folder, capture_output=True,
                         text=True).stdout
    found = re.search(r"^capacitance (\S+)", log, re.MULTILINE)
    assert devices and found, log[-2000:]
    return float(found.group(1))


def test_tt_agrees_with_a_second_simulation(corner, capsys, tmp_path):
    # A leftover table of another run must not count.
    (corner / "stb_voltage_0").write_text("not a table\n")
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["cload_pf"] == [0.5, 5.0]
    assert len(found["pm_deg"]) == 2 and len(found["ugf_khz"]) == 2

    loops, point, opamp = second_simulation(tmp_path, (tmp_path / "cells.spice").read_text())
    for margin, crossover, (frequency, other) in zip(found["pm_deg"], found["ugf_khz"], loops):
        assert margin == pytest.approx(other, abs=2)
        assert crossover * 1e3 == pytest.approx(frequency, rel=0.03)

    capacitance = miller_by_ac(tmp_path, opamp, point["drain"], point["gate"])
    assert found["miller_pf"][0] * 1e-12 == pytest.approx(capacitance, rel=0.03)


# Listed miss angtrim:bench:stability_hand_margin: since the op-amp pair
# and load grew fourfold in gate area, the two-pole Miller model lands
# 6.9° above the bench at 0.5 pF, past its 6°.
@pytest.mark.xfail(strict=True, reason="listed miss angtrim:bench:stability_hand_margin")
def test_tt_agrees_with_the_hand_model(corner, capsys, tmp_path):
    assert bench.main() == 0
    found = figures(capsys.readouterr().out)
    _, point, opamp = second_simulation(tmp_path, (tmp_path / "cells.spice").read_text())
    capacitance = miller_by_ac(tmp_path, opamp, point["drain"], point["gate"])

    # The hand model leaves out node p and the mirror, so it is looser.
    for load, margin, crossover in zip((0.5e-12, 5e-12), found["pm_deg"], found["ugf_khz"]):
        frequency, estimate = hand_margin(point, capacitance, load)
        assert crossover * 1e3 == pytest.approx(frequency, rel=0.2)
        assert margin == pytest.approx(estimate, abs=6)
