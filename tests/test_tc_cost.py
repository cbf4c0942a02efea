# ---------------------------------------------------------------------------
# test_tc_cost.py  log parsing and report of the tc sweep cost
# ---------------------------------------------------------------------------

import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

from angtrim.spice import run

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "tc_cost"
LOG   = CASES / "sweep.out"

spec = importlib.util.spec_from_file_location("tc_cost", ROOT / "benches" / "tc_cost.py")
tc_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_cost)

HAND_POINTS = 34      # -40, -35, ... 125 °C
CODE        = 32
BITS        = 6


def log_text(**changes):
    """The case log with whole lines replaced, or dropped when given None."""
    text = LOG.read_text()
    for old, new in changes.items():
        line = re.search(rf"^{re.escape(old)}.*$", text, re.M)
        assert line, old
        text = text.replace(line.group(0) + "\n", "" if new is None else new + "\n", 1)
    return text


def fixture_run(name="schematic", **fields):
    return replace(tc_cost.result(name, LOG.read_text(), 3.2), **fields)


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_case_log_figures():
    found = tc_cost.result("schematic", LOG.read_text(), 3.2)
    assert found.points == 34
    assert (found.load_s, found.first_s, found.reload_s) == (0.700, 1.300, 0.250)
    assert (found.sweep_s, found.analysis_s) == (0.850, 0.849)
    assert (found.first_iterations, found.iterations, found.equations) == (1200, 595, 2460)
    assert found.vref == 1.2385
    assert found.stepping == 1
    assert found.per_point_s == pytest.approx(0.850 / 34)


@pytest.mark.parametrize("line, figure", [
    ("Total elapsed time", "load_s"),
    ("elapsed time since last call (seconds) = 1.300", "first_s"),
    ("elapsed time since last call (seconds) = 0.250", "reload_s"),
    ("elapsed time since last call (seconds) = 0.850", "sweep_s"),
    ("Total analysis time", "analysis_s"),
    ("Total iterations = 595", "iterations"),
    ("Total iterations = 1200", "first_iterations"),
    ("Circuit Equations", "equations"),
    ("No. of Data Rows : 34", "rows"),
    ("length(v(vref))", "vector"),
    ("v(vref) =", "vref"),
])
def test_a_missing_line_fails(line, figure):
    with pytest.raises(tc_cost.CostError, match=f"0 lines for {figure} "):
        tc_cost.figures(log_text(**{line: None}))


def test_a_missing_marker_fails():
    with pytest.raises(tc_cost.CostError, match="no section swept"):
        tc_cost.figures(log_text(**{"tc_cost: swept": None}))


@pytest.mark.parametrize("line, garbled", [
    ("Total elapsed time", "Total elapsed time (seconds) = 0.7.0"),
    ("elapsed time since last call (seconds) = 0.850",
     "elapsed time since last call (seconds) = 0.8x50"),
    ("Total analysis time", "Total analysis time (seconds) = nan"),
    ("Total iterations = 595", "Total iterations = 59.5"),
    ("Circuit Equations", "Circuit Equations = -2460"),
    ("No. of Data Rows : 34", "No. of Data Rows 34"),
    ("length(v(vref))", "length(v(vref)) = inf"),
    ("v(vref) =", "v(vref) = 1.2385e+00 V"),
    ("tc_cost: room", "tc_cost: rooms"),
])
def test_a_garbled_line_fails(line, garbled):
    with pytest.raises(tc_cost.CostError):
        tc_cost.figures(log_text(**{line: garbled}))


def test_a_line_given_twice_fails():
    text = log_text(**{"Circuit Equations": "Circuit Equations = 2460\nCircuit Equations = 2460"})
    with pytest.raises(tc_cost.CostError, match="2 lines for equations"):
        tc_cost.figures(text)


def test_sections_out_of_order_fail():
    text = (LOG.read_text().replace("tc_cost: loaded", "tc_cost: first")
            .replace("tc_cost: solved", "tc_cost: loaded")
            .replace("tc_cost: first", "tc_cost: solved"))
    with pytest.raises(tc_cost.CostError, match="out of order"):
        tc_cost.figures(text)


# ---------------------------------------------------------------------------
# Point count
# ---------------------------------------------------------------------------

def test_hand_count_of_the_range():
    assert tc_cost.POINTS == HAND_POINTS
    assert tc_cost.SWEEP == "dc temp -40 125 5"


@pytest.mark.parametrize("points", [HAND_POINTS - 1, HAND_POINTS + 1])
def test_a_count_off_by_one_fails(points):
    text = log_text(**{"No. of Data Rows : 34": f"No. of Data Rows : {points}",
                       "length(v(vref))": f"length(v(vref)) = {points:e}"})
    with pytest.raises(tc_cost.CostError, match=f"{points} points, expected 34"):
        tc_cost.result("schematic", text, 3.2)


def test_log_and_vector_that_disagree_fail():
    text = log_text(**{"length(v(vref))": "length(v(vref)) = 3.500000e+01"})
    with pytest.raises(tc_cost.CostError, match="v\\(vref\\) holds 35"):
        tc_cost.result("schematic", text, 3.2)


# ---------------------------------------------------------------------------
# Deck and nets
# ---------------------------------------------------------------------------

def test_deck_holds_the_tc_sweep_at_the_nominal_code(tmp_path):
    text = tc_cost.deck(tmp_path / "vthref.spice", CODE, BITS)
    lines = text.splitlines()
    assert lines.count("dc temp -40 125 5") == 1
    assert lines.count("reset") == 1
    order = [lines.index(line) for line in ("dc temp -40 -40 5", "reset", "dc temp -40 125 5")]
    assert order == sorted(order)
    assert [line for line in lines if line.startswith("alter et")] == \
        [f"alter et{bit} gain = {int(bit == 5)}" for bit in range(BITS)]
    assert "vthref_nodeset.inc" in text and "vthref_nodeset_take.inc" in text


@pytest.mark.parametrize("code, valid", [(19, True), (63, True), (64, False), (-1, False),
                                         ("19", False)])
def test_nominal_code_must_be_a_code_of_the_trim(tmp_path, code, valid):
    path = tmp_path / "vthref.yaml"
    path.write_text(f"trim_bits: 6\nparams: {{nominal_code: {code!r}}}\n")
    if valid:
        assert tc_cost.nominal(path) == (code, 6)
    else:
        with pytest.raises(tc_cost.CostError):
            tc_cost.nominal(path)


def test_a_held_net_missing_from_the_netlist_is_named():
    held = tc_cost.held_nets()
    schematic = tc_cost.SCHEMATIC.read_text()
    assert tc_cost.missing_nets(schematic, held) == []
    renamed = schematic.replace(" det ", " det_x ")
    assert tc_cost.missing_nets(renamed, held) == ["xdut.xstart.det"]


def test_ngspice_holds_a_missing_net_without_a_message(tmp_path):
    deck = "\n".join([
        "* missing net",
        ".subckt cell a", "r1 a mid 1k", "r2 mid 0 1k", ".ends",
        "x1 in cell", "v1 in 0 2",
        "rtie x1.absent tied 1", "rground tied 0 1e15",
        ".control", "op", "print v(x1.mid) v(x1.absent)", ".endc", ".end", ""])
    log = run(deck, tmp_path)
    assert "v(x1.absent) = 0.000000e+00" in log


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_names_its_command_and_both_runs():
    runs = [fixture_run("schematic"),
            fixture_run("extracted", sweep_s=1.7, vref=1.23851)]
    text = tc_cost.rst_report(runs, CODE, ["xdut.xext.n1"], {"xext": 33}, {})
    lines = text.splitlines()
    assert lines[0] == (".. Generated by benches/tc_cost.py with "
                        "'python3 benches/tc_cost.py'. Do not edit.")
    for heading in ("1. Runs", "2. Cost per point", "3. Time outside the sweep",
                    "4. Nodeset"):
        assert heading in lines
    rows = {name: lines.index(f"   * - {name}") for name in ("schematic", "extracted")}
    assert lines[rows["schematic"] + 4] == "     - 25.00"
    assert lines[rows["extracted"] + 4] == "     - 50.00"
    assert "takes 2.00 times" in text
    assert "33 in xext" in text


def test_report_without_a_run_fails():
    with pytest.raises(tc_cost.CostError):
        tc_cost.rst_report([fixture_run("schematic")], CODE, [], {}, {})


# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------

def schematic_cells(cells, folder):
    text = tc_cost.SCHEMATIC.read_text()
    return {cell: re.search(rf"^\.subckt {cell} .*?^\.ends\n", text, re.S | re.M).group(0)
            for cell in cells}


def test_script_writes_the_report(tmp_path, monkeypatch):
    monkeypatch.setattr(tc_cost, "extract", schematic_cells)
    monkeypatch.setattr(tc_cost, "run", lambda deck, folder: LOG.read_text())
    out = tmp_path / "tc_cost.rst"
    assert tc_cost.main(["--work", str(tmp_path / "work"), "--out", str(out)]) == 0
    assert out.read_text().startswith(".. Generated by benches/tc_cost.py")


@pytest.mark.parametrize("fault", ["garbled", "missing net", "failed run"])
def test_script_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, fault):
    def cells(names, folder):
        found = schematic_cells(names, folder)
        if fault == "missing net":
            found["startup"] = found["startup"].replace(" det ", " det_x ")
        return found

    def simulate(deck, folder):
        if fault == "failed run":
            raise tc_cost.SpiceError(f"ngspice failed in {folder}: 1")
        return log_text(**{"Total analysis time": "Total analysis time (seconds) = ?"})

    monkeypatch.setattr(tc_cost, "extract", cells)
    monkeypatch.setattr(tc_cost, "run", simulate)
    out = tmp_path / "tc_cost.rst"
    assert tc_cost.main(["--work", str(tmp_path / "work"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "tc_cost: error:" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def test_schematic_sweep_counts_34_points(tmp_path):
    found = tc_cost.measure("schematic", tc_cost.SCHEMATIC.read_text(), tmp_path,
                            CODE, BITS)
    assert found.points == HAND_POINTS
    assert found.per_point_s == pytest.approx(found.sweep_s / HAND_POINTS)
    assert 0 < found.sweep_s < found.wall_s
    assert 1.0 < found.vref < 1.45

