# ---------------------------------------------------------------------------
# test_margins.py  junction cost and trim range of vthref
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from angtrim import margins
from angtrim.margins import (Cost, MarginError, Range, at, attribution_table,
                             check_groups, codes_option, cost_figures,
                             grouped_netlist, inside, range_table, ranked,
                             read_op, search, strip_junctions, worst)
from angtrim.spice import RESISTOR
from angtrim.study import VDD
from angtrim.trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
TEMPS = [-40.0 + 5 * k for k in range(34)]


def case(name):
    return (CASES / f"{name}.spice").read_text()


def junction_fields(line):
    return [item for item in line.split() if re.match(r"(ad|as|pd|ps)=", item)]


@pytest.fixture(scope="module")
def vthref(tmp_path_factory):
    return grouped_netlist(folder=tmp_path_factory.mktemp("netlist"))


# ---------------------------------------------------------------------------
# Junction removal
# ---------------------------------------------------------------------------

def test_every_mos_line_loses_exactly_its_four_fields():
    text = case("complete")
    bare = strip_junctions(text)
    for before, after in zip(text.splitlines(), bare.splitlines(), strict=True):
        if "_g5v0d10v5 " in before:
            assert sorted(f[:3] for f in junction_fields(before)) == ["ad=", "as=", "pd=", "ps="]
            assert after.split() == [f for f in before.split()
                                     if f not in junction_fields(before)]
        else:
            assert after == before


def test_kept_instance_is_named_by_its_cell():
    bare = strip_junctions(case("complete"), keep={("top", "xm1_0")})
    kept = [line for line in bare.splitlines() if "ad=" in line]
    assert kept == ["xm1_0 out n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 "
                    "ad=0.6 as=0.3 pd=4.6 ps=2.3"]


def test_kept_instance_that_is_not_there_fails():
    with pytest.raises(MarginError, match="xm9_0 of top"):
        strip_junctions(case("complete"), keep={("top", "xm9_0")})


@pytest.mark.parametrize("name, reason", [
    ("missing_ps", r"line 4: MOS instance xm2_0 has junction fields \['ad', 'as', 'pd'\]"),
    ("no_junctions", "line 3: MOS instance xm1_0 has junction fields none"),
    ("repeated_ad", r"\['ad', 'ad', 'pd', 'ps'\]"),
    ("unknown_device", "line 4: instance xm2_0 is neither"),
    ("element_line", "line 3: MOS element lines"),
    ("continued", "line 4: continuation lines"),
])
def test_bad_netlist_fails(name, reason):
    with pytest.raises(MarginError, match=reason):
        strip_junctions(case(name))


def test_netlist_without_mos_fails():
    with pytest.raises(MarginError, match="no MOS instance"):
        strip_junctions(".subckt leaf a b\nxr1 a b b sky130_fd_pr__res_xhigh_po w=0.35 l=50\n.ends\n")


def test_vthref_loses_four_fields_on_every_device(vthref):
    text, groups, _ = vthref
    bare = strip_junctions(text)
    devices = [line for line in text.splitlines() if "_g5v0d10v5 " in line]
    assert len(devices) == len(groups) > 350
    assert "ad=" not in bare and "ps=" not in bare
    removed = sum(len(a.split()) - len(b.split())
                  for a, b in zip(text.splitlines(), bare.splitlines(), strict=True))
    assert removed == 4 * len(devices)


# ---------------------------------------------------------------------------
# Sets of the attribution
# ---------------------------------------------------------------------------

def test_every_device_of_vthref_has_its_set(vthref):
    text, groups, bits = vthref
    check_groups(text, groups)
    assert bits == 6
    assert groups[("ptat_generator", "xmt5_31")] == "ptat_generator/gamma"
    assert groups[("ptat_generator", "xmsw0_0")] == "ptat_generator/logic_n"
    assert groups[("vthref", "xmr1_0_5")] == "vthref/output_linear"
    sources = {name for name in groups.values() if name.endswith("/source")}
    assert sources == {"vth_extractor/source", "ptat_generator/source", "opamp/source"}


def test_device_without_a_set_fails(vthref):
    text, groups, _ = vthref
    fewer = {key: name for key, name in groups.items() if name != "startup/load"}
    with pytest.raises(MarginError, match="belong to no set"):
        check_groups(text, fewer)


def test_changes_reach_the_sets(tmp_path):
    changes = {"opamp": {"sets": {"source": {"ratios": {"m7": 9}}}}}
    text, groups, _ = grouped_netlist(changes, tmp_path)
    assert groups[("opamp", "xm7_8")] == "opamp/source"
    assert re.search(r"^xm7_8 ", text, re.M)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def hand_sweeps():
    without = [1.0] * 34
    without[-1] = 1.0034
    with_junctions = [value + 0.002 for value in without]
    with_junctions[13], with_junctions[14] = 1.0005, 1.0015
    return (TEMPS, with_junctions), (TEMPS, without)


def test_cost_figures_by_hand():
    # 27 °C lies 0.4 of the way from 25 °C (+0.5 mV) to 30 °C (+1.5 mV).
    # TC with: 4.9 mV / (34.0694 / 34 V x 165 °C); without: 3.4 mV / (1.0001 V x 165 °C)
    delta, tc_with, tc_without = cost_figures(*hand_sweeps())
    assert delta == pytest.approx({-40.0: 0.002, 27.0: 0.0009, 125.0: 0.002})
    assert tc_with == pytest.approx(29.6365, abs=1e-3)
    assert tc_without == pytest.approx(20.6040, abs=1e-3)


def test_cost_sign_follows_the_order():
    with_junctions, without = hand_sweeps()
    delta, tc_with, tc_without = cost_figures(without, with_junctions)
    assert delta[-40.0] == pytest.approx(-0.002) and delta[27.0] == pytest.approx(-0.0009)
    assert (tc_with, tc_without) == pytest.approx((20.6040, 29.6365), abs=1e-3)


def test_sweeps_on_other_temperatures_fail():
    with_junctions, (temps, values) = hand_sweeps()
    with pytest.raises(MarginError, match="different temperatures"):
        cost_figures(with_junctions, (temps[:-1], values[:-1]))
    with pytest.raises(MarginError, match="different temperatures"):
        cost_figures(with_junctions, ([t + 1 for t in temps], values))


def test_point_outside_the_sweep_fails():
    assert at([0.0, 10.0], [1.0, 2.0], 10.0) == 2.0
    assert at([0.0, 10.0], [1.0, 2.0], 2.5) == pytest.approx(1.25)
    with pytest.raises(MarginError, match="outside the sweep"):
        at([0.0, 10.0], [1.0, 2.0], 10.1)
    with pytest.raises(MarginError, match="outside the sweep"):
        at([0.0, 10.0], [1.0, 2.0], -0.1)


def test_op_value_is_read():
    assert read_op("Circuit: x\nv(vref) = 1.229071500269e+00\n") == pytest.approx(1.2290715003)


@pytest.mark.parametrize("log, reason", [
    ("Circuit: x\n", "found 0"),
    ("v(vref) = 1.2\nv(vref) = 1.3\n", "found 2"),
    ("v(vref) = 1.2e+0x\n", "not a number"),
    ("v(vref) = nan\n", "not finite"),
])
def test_bad_op_log_fails(log, reason):
    with pytest.raises(MarginError, match=reason):
        read_op(log)


def fake_run(rows):
    """A run that leaves tc_code_N files of the given row counts."""
    def run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        for code, count in rows.items():
            (folder / f"tc_code_{code}").write_text(
                "".join(f"{t:g} 1.2\n" for t in TEMPS[:count]))
        return ""
    return run


def test_sweep_of_every_code_is_read(monkeypatch, tmp_path):
    monkeypatch.setattr(margins, "run", fake_run({3: 34, 4: 34}))
    found = margins.sweep_codes("", 6, "tt", "typical", "combined", [3, 4], tmp_path)
    assert sorted(found) == [3, 4] and found[4][0] == TEMPS


def test_sweep_that_stopped_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(margins, "run", fake_run({3: 34, 4: 20}))
    with pytest.raises(MarginError, match="code 4 did not converge"):
        margins.sweep_codes("", 6, "tt", "typical", "combined", [3, 4], tmp_path)


def test_sweep_without_its_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(margins, "run", fake_run({3: 34}))
    with pytest.raises(TrimError, match="tc_code_4: cannot be read"):
        margins.sweep_codes("", 6, "tt", "typical", "combined", [3, 4], tmp_path)


def test_operating_point_deck_sets_the_code():
    deck = margins.op_deck(".subckt vthref\n.ends\n", 6, "ss", "high", "combined", 19, 125.0)
    gains = [line.split()[-1] for line in deck.splitlines() if line.startswith("et")]
    assert gains == ["1", "1", "0", "0", "1", "0"]
    assert ".temp 125" in deck and ".param vdd=2.7" in deck and "res_high__cap_high" in deck


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def fake_sweep(best, asked, skip=()):
    def sweep(codes, stage):
        asked.append((stage, list(codes)))
        return {code: ([-40.0, 125.0], [1.0, 1.0 + 1e-4 * (abs(code - best) + 1)])
                for code in codes if code not in skip}
    return sweep


@pytest.mark.parametrize("best, coarse_best", [(22, 20), (21, 20), (59, 60)])
def test_search_runs_coarse_then_fine(best, coarse_best):
    asked = []
    code, tc, data = search(fake_sweep(best, asked), 6)
    assert code == best
    assert tc == pytest.approx(1e-4 / 165 * 1e6, rel=1e-3)
    assert asked[0] == ("coarse", list(range(0, 64, 4)) + [63])
    fine = [c for c in range(coarse_best - 3, coarse_best + 4) if c % 4 and c < 63]
    assert asked[1] == ("fine", fine)
    assert set(data) == set(asked[0][1]) | set(fine)


def test_search_with_a_code_left_out_fails():
    with pytest.raises(MarginError, match="no sweep of codes 23"):
        search(fake_sweep(22, [], skip=(23,)), 6)


def test_search_stops_on_a_sweep_that_did_not_converge():
    def sweep(codes, stage):
        raise MarginError("the sweep of code 8 did not converge")
    with pytest.raises(MarginError, match="did not converge"):
        search(sweep, 6)


@pytest.mark.parametrize("code, result", [(3, False), (4, True), (59, True), (60, False),
                                          (0, False), (63, False)])
def test_inside_the_trim_range(code, result):
    assert inside(code, 6) is result


# ---------------------------------------------------------------------------
# Worst and largest
# ---------------------------------------------------------------------------

def row(models, corner, tc, code=20):
    return Range(models, corner, "typical", 3.3, code, tc, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tc_of_each_model_set(order):
    rows = [row("combined", "tt", 12.0), row("combined", "ss", 31.0),
            row("ngspice", "ff", 8.0), row("ngspice", "fs", 7.0)][::order]
    found = worst(rows)
    assert (found["combined"].corner, found["ngspice"].corner) == ("ss", "ff")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_cost_first(order):
    costs = dict(list({"a/small": [1e-6, 2e-6], "b/negative": [-3e-6, 0.0],
                       "c/large": [0.0, 5e-6]}.items())[::order])
    assert ranked(costs) == ["c/large", "b/negative", "a/small"]


def test_tables():
    cost = Cost("tt", 3.3, "typical", 19, True, {-40.0: 1e-3, 27.0: 2e-3, 125.0: 3e-3},
                10.0, 12.0, 3.1e-3, {"x/one": 1e-6, "y/two": -2e-6})
    text = attribution_table([cost])
    assert [line.split()[0] for line in text.splitlines()[2:]] == ["y/two", "x/one", "sum", "all"]
    assert text.splitlines()[-2].split()[-1] == "-1.0"
    assert margins.cost_table([cost], "combined").splitlines()[2].split()[5:9] == \
        ["1000.0", "2000.0", "3000.0", "3100.0"]
    table = range_table([row("combined", "tt", 12.0, 60), row("combined", "ss", 31.0, 59)])
    assert [line.split()[6] for line in table.splitlines()[2:4]] == ["NO", "yes"]
    assert re.search(r"^combined\s+31.00 at ss typical", table, re.M)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def test_locked_corners_agree_with_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "vthref_sky130.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    assert tuple(corners) == margins.LOCKED
    for name, corner in corners.items():
        assert VDD[corner["process"]] == corner["vdd"]
        assert RESISTOR[corner["process"]] == corner.get("res", "typical")


def test_code_option():
    corners = ["tt", "ss"]
    assert codes_option([], corners) == {"tt": None, "ss": None}
    assert codes_option(["19"], corners) == {"tt": 19, "ss": 19}
    assert codes_option(["ss=23"], corners) == {"tt": None, "ss": 23}
    for bad, reason in (["ff=3", "not run"], ["tt=x", "whole number"], ["-2", "negative"]):
        with pytest.raises(MarginError, match=reason):
            codes_option([bad], corners)


def test_code_outside_the_trim_fails(vthref, tmp_path):
    with pytest.raises(MarginError, match="code 64 is outside 0 .. 63"):
        margins.junction_cost("tt", 64, folder=tmp_path, rendered=vthref)


def test_failed_corner_fails_the_command(monkeypatch, capsys):
    def cost(corner, code, models, folder, rendered):
        if corner == "ss":
            raise MarginError("the sweep of code 19 did not converge")
        return Cost(corner, 3.3, "typical", 19, False, dict.fromkeys((-40.0, 27.0, 125.0), 0.0),
                    1.0, 1.0, 0.0, {"x/one": 0.0})
    monkeypatch.setattr(margins, "junction_cost", cost)
    assert margins.main(["junctions", "--corners", "tt", "ss", "--code", "19"]) == 1
    out, err = capsys.readouterr()
    assert "tt " in out and "ss: the sweep of code 19 did not converge" in err


def test_failed_search_fails_the_command(monkeypatch, capsys):
    def search_range(corner, resistor, models, changes=None, folder=None, cells=None):
        if resistor == "low":
            raise MarginError("code 63 did not converge")
        return Range(models, corner, resistor, 3.3, 20, 10.0, 6)
    monkeypatch.setattr(margins, "trim_range", search_range)
    assert margins.main(["ranges", "--corners", "tt", "--models", "combined"]) == 1
    out, err = capsys.readouterr()
    assert "combined  tt     high" in out and "combined tt low: code 63" in err


def test_bad_options_fail(capsys):
    with pytest.raises(SystemExit):
        margins.main(["junctions", "--jobs", "0"])
    assert margins.main(["ranges", "--code", "3"]) == 1
    assert margins.main(["junctions", "--models", "combined", "ngspice"]) == 1
    assert "one model set at a time" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Against a second simulation
# ---------------------------------------------------------------------------

def test_sweep_cost_at_125_agrees_with_the_operating_point(tmp_path):
    # Below a few microvolts the comparison could not tell a factor of 2.
    cost = margins.junction_cost("tt", 28, folder=tmp_path, attribution=False)
    assert abs(cost.delta[125.0]) > 5e-6
    assert cost.op_all == pytest.approx(cost.delta[125.0], rel=0.02, abs=0.5e-6)
