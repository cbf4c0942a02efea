# ---------------------------------------------------------------------------
# test_mismatch.py  mismatch budget of vref
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from angtrim import mismatch
from angtrim.kit import load_kit
from angtrim.mismatch import (Budget, Element, Entry, MismatchError, MonteCarlo,
                              coefficient, entries, grouped, insert_sources,
                              measure, mismatch_factor, mismatch_terms, model_files,
                              read_bias_monte_carlo, read_monte_carlo, read_nodes,
                              read_offsets, resistor_shape, sensitivities, total, twins)
from angtrim.regions import load_cells
from angtrim.spice import SpiceError, header, netlist, run

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
RES  = "sky130_fd_pr__res_xhigh_po"


def element(path, member="m", set_name="set", block="cell", w=2.0, l=4.0,
            model=NMOS, kind="mos", matched=False, nets=()):
    return Element(path=path, block=block, set_name=set_name, member=member,
                   model=model, kind=kind, w=w, l=l, nets=nets, matched=matched)


def entry(path, sensitivity, sigma, **keys):
    return Entry(element(path, **keys), sensitivity, sigma)


def case_files(*names):
    return [(CASES / name, (CASES / name).read_text()) for name in names]


# ---------------------------------------------------------------------------
# Lead sources
# ---------------------------------------------------------------------------

SMALL = [element("xcore.xma_0", block="inner"), element("xcore.xmb_0", block="inner"),
         element("xcore.xr1", block="inner", kind="res", model=RES),
         element("xmc_0", block="top")]


def test_sources_sit_in_the_leads():
    text = insert_sources((CASES / "small.spice").read_text(), SMALL)
    lines = text.splitlines()
    assert "vxma_0 xma_0_lead in 0" in lines
    assert "xma_0 out xma_0_lead vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4" in lines
    assert "vxmb_0 xmb_0_lead bias 0" in lines
    assert "vxr1 xr1_lead vdd 0" in lines
    assert "xr1 xr1_lead bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=100" in lines
    assert "vxmc_0 xmc_0_lead mid 0" in lines
    # each source directly above its device, and the unit left out untouched
    assert lines[lines.index("vxmc_0 xmc_0_lead mid 0") + 1].startswith("xmc_0 out xmc_0_lead")
    assert "xma_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4" in lines
    assert sum(line.startswith("v") for line in lines) == 4


def test_source_names_in_the_flat_circuit():
    assert SMALL[0].source == "v.xdut.xcore.vxma_0"
    assert SMALL[3].source == "v.xdut.vxmc_0"
    assert mismatch.node(SMALL[2].scope, SMALL[2].lead) == "xdut.xcore.xr1_lead"
    assert mismatch.node(SMALL[2].path, "t1") == "xdut.xcore.xr1.t1"


def test_a_lead_net_that_exists_fails(tmp_path):
    text = (CASES / "small.spice").read_text().replace("bias vdd vdd", "xmb_0_lead vdd vdd")
    with pytest.raises(MismatchError, match="already has a net or instance xmb_0_lead"):
        insert_sources(text, SMALL)


def test_an_element_without_a_line_fails():
    with pytest.raises(MismatchError, match="no line for inner/xmz_0"):
        insert_sources((CASES / "small.spice").read_text(),
                       SMALL + [element("xcore.xmz_0", block="inner")])


# ---------------------------------------------------------------------------
# Grouping of the vthref netlist
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def vthref():
    kit = load_kit("sky130A")
    circuits = load_cells()
    text = netlist()
    return text, kit, circuits, mismatch.elements(text, kit, circuits)


def test_every_device_belongs_to_its_member(vthref):
    text, _, circuits, found = vthref
    by_path = {item.path: item for item in found}
    assert by_path["xptat.xmct1_0"].key == ("ptat_generator", "chain", "mct1")
    assert by_path["xptat.xmt1_1"].key == ("ptat_generator", "gamma", "mt1")
    assert by_path["xptat.xmsw0_0"].key == ("ptat_generator", "logic_n", "msw0")
    assert by_path["xmr1_0_1"].key == ("vthref", "output_linear", "mr1")
    assert by_path["xptat.xr27"].key == ("ptat_generator", "resistors", "r27")
    assert by_path["xptat.xr27"].kind == "res"
    mos_lines = sum(1 for line in text.splitlines()
                    if line.split()[5:6] in ([NMOS], [PMOS]))
    assert sum(item.kind == "mos" for item in found) == mos_lines

    # units times stack of every member
    counts = {}
    for item in found:
        counts[item.key] = counts.get(item.key, 0) + 1
    for cell, circuit in circuits.items():
        for device_set in circuit.sets.values():
            for member, units in device_set.ratios.items():
                assert counts[(cell, device_set.name, member)] == units * device_set.stack
    top_bit = circuits["ptat_generator"].trim_bits - 1
    assert counts[("ptat_generator", "gamma", f"mt{top_bit}")] == 2 ** top_bit


def test_matched_sets(vthref):
    *_, found = vthref
    matched = {item.key[:2]: item.matched for item in found}
    assert matched[("ptat_generator", "gamma")] is True
    assert matched[("ptat_generator", "chain")] is True
    assert matched[("ptat_generator", "logic_n")] is False
    assert matched[("ptat_generator", "sink")] is False
    assert matched[("ptat_generator", "resistors")] is False


def test_parallel_units_share_one_step(vthref):
    _, _, circuits, found = vthref
    stand = twins(found)
    last = circuits["ptat_generator"].sets["chain"].ratios["mct1"] - 1
    assert stand[f"xptat.xmct1_{last}"] == "xptat.xmct1_0"
    assert stand["xptat.xmt1_1"] == "xptat.xmt1_0"
    # elements of a stack have nets of their own
    assert stand["xmr1_0_0"] == "xmr1_0_0"
    assert stand["xmr1_0_1"] == "xmr1_0_1"
    assert stand["xptat.xmct1_0"] != stand["xptat.xmcb1_0"]


def test_a_device_that_the_budget_cannot_price_fails(vthref):
    text, kit, circuits, _ = vthref
    text = text.replace("xr27 vdd s25 vss",
                        "xc1 vdd s25 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxr27 vdd s25 vss")
    with pytest.raises(MismatchError, match="xptat.xc1 .* sky130_fd_pr__cap_mim_m3_1"):
        mismatch.elements(text, kit, circuits)


# ---------------------------------------------------------------------------
# Sums and order
# ---------------------------------------------------------------------------

def test_quadrature_sums_against_a_hand_calculation():
    items = [entry("xa_0", 0.3, 4e-3, member="a"), entry("xa_1", 0.3, 4e-3, member="a"),
             entry("xb_0", -2.0, 1e-3, member="b", set_name="other")]
    members = grouped(items, 3)
    # a: two devices of 1.2 mV, b: one of 2 mV
    assert [row.name for row in members] == ["cell/other/b", "cell/set/a"]
    assert members[0].contribution == pytest.approx(2.0e-3)
    assert members[1].contribution == pytest.approx(math.sqrt(2) * 1.2e-3)
    assert members[1].sensitivity == pytest.approx(0.6)
    assert members[1].area == pytest.approx(16.0)
    assert members[1].unit_area == pytest.approx(8.0)
    assert total(items) == pytest.approx(math.sqrt(2 * 1.44 + 4) * 1e-3)
    budget = Budget(nominal=1.2, code=0, factor=1.0, entries=items, terms={})
    assert budget.share(members[0]) == pytest.approx(4 / 6.88)
    assert [row.name for row in budget.sets] == ["cell/other", "cell/set"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contribution_first_in_either_order(order):
    items = [entry("xa_0", 1.0, 1e-3, member="a"), entry("xb_0", 1.0, 1.01e-3, member="b")]
    rows = grouped(items[::order], 3)
    assert [row.name for row in rows] == ["cell/set/b", "cell/set/a"]


@pytest.mark.parametrize("area, small", [(99.9, True), (100.0, False)])
def test_area_rule_of_matched_members(area, small):
    row = grouped([entry("xa_0", 1.0, 1e-3, w=1.0, l=area, matched=True)], 3)[0]
    assert row.small is small
    unmatched = grouped([entry("xa_0", 1.0, 1e-3, w=1.0, l=area)], 3)[0]
    assert unmatched.small is False


@pytest.mark.parametrize("share, matters", [(0.0101, True), (0.0099, False)])
def test_a_small_member_matters_from_one_percent(share, matters):
    small = math.sqrt(share / (1 - share))
    items = [entry("xa_0", 1.0, small * 1e-3, member="a", w=1.0, l=10.0, matched=True),
             entry("xb_0", 1.0, 1e-3, member="b")]
    budget = Budget(nominal=1.2, code=0, factor=1.0, entries=items, terms={})
    row = next(row for row in budget.members if row.name == "cell/set/a")
    assert budget.share(row) == pytest.approx(share)
    assert budget.matters(row) is matters
    assert mismatch.flag(budget, row).endswith("matters" if matters else "negligible")


@pytest.mark.parametrize("sigma, agrees", [(1.24e-3, True), (1.26e-3, False),
                                           (0.76e-3, True), (0.74e-3, False)])
def test_monte_carlo_agreement_within_a_quarter(sigma, agrees):
    budget = Budget(nominal=1.2, code=0, factor=1.0, entries=[entry("xa_0", 1.0, sigma)],
                    terms={}, monte_carlo=MonteCarlo(sigma=1e-3))
    assert budget.agrees is agrees


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_complete_log():
    nominal, steps = read_offsets((CASES / "complete.out").read_text(),
                                  ["xa.xm1_0", "xm2_0"])
    assert nominal == {"v(vref)": 1.2}
    found = sensitivities(1.2, {path: pair["v(vref)"] for path, pair in steps.items()})
    assert found["xa.xm1_0"] == pytest.approx(0.5)
    assert found["xm2_0"] == pytest.approx(-2.0)


@pytest.mark.parametrize("name, problem", [
    ("missing.out", "no v\\(vref\\) for xm2_0 minus"),
    ("no_value.out", "no v\\(vref\\) after 'xm2_0 minus'"),
    ("garbled.out", "reads '1.19x8000000e\\+00'"),
    ("empty_value.out", "unparsed line 'v\\(vref\\) ='"),
    ("twice.out", "'xa.xm1_0 plus' is printed twice"),
    ("unlabelled.out", "without a label"),
])
def test_a_bad_log_fails(name, problem):
    with pytest.raises(MismatchError, match=problem):
        read_offsets((CASES / name).read_text(), ["xa.xm1_0", "xm2_0"])


def test_a_path_that_was_not_stepped_fails():
    with pytest.raises(MismatchError, match="unknown 'xm2_0 minus'"):
        read_offsets((CASES / "complete.out").read_text(), ["xa.xm1_0"])


@pytest.mark.parametrize("moved, fails", [(0.099, False), (0.101, True)])
def test_a_step_that_leaves_the_operating_point_fails(moved, fails):
    steps = {"xa_0": (1.2 + moved, 1.2 - 1e-3)}
    if fails:
        with pytest.raises(MismatchError, match="left the operating point"):
            sensitivities(1.2, steps)
    else:
        sensitivities(1.2, steps)


def test_node_voltages():
    nodes = read_nodes("No. of Data Rows : 1\nvref = 1.25e+00\nxdut.xa.n1 = 3.0e-01\n"
                       "v.xdut.vxm#branch = 0.0e+00\nTotal elapsed time (seconds) = 0.1\n")
    assert nodes == {"vref": 1.25, "xdut.xa.n1": 0.3, "v.xdut.vxm#branch": 0.0}
    with pytest.raises(MismatchError, match="vref is nan"):
        read_nodes("vref = nan\n")
    with pytest.raises(MismatchError, match="printed no node"):
        read_nodes("Note: nothing\n")


# ---------------------------------------------------------------------------
# Kit constants
# ---------------------------------------------------------------------------

def test_constants_of_the_kit_files():
    files = case_files("models_fet.spice", "models_resistors.spice", "models_global.spice")
    terms = mismatch_terms(files, NMOS, "mos")
    assert terms["delvto"].coefficient == "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"
    # 8.2 mV·µm over the root of 2 µm × 4 µm
    assert terms["delvto"].sigma(element("xa_0"), 1.0) == pytest.approx(8.2e-3 / math.sqrt(8))
    assert terms["delvto"].sigma(element("xa_0"), 2.0) == pytest.approx(2 * 8.2e-3 / math.sqrt(8))
    res = mismatch_terms(files, RES, "res")
    wide = element("xr", w=0.35, l=100.0, kind="res", model=RES)
    assert res["rbody"].sigma(wide, 1.0) == pytest.approx(0.0464 / math.sqrt(35))
    assert res["rhead"].sigma(wide, 1.0) == pytest.approx(0.063 / math.sqrt(0.35))
    shape = resistor_shape(files, RES)
    assert (shape.port, shape.near, shape.body, shape.heads) == ("r0", "t1", ("t1", "t2"), 2)


def test_a_missing_constant_fails():
    files = case_files("models_fet.spice", "models_global_missing.spice")
    with pytest.raises(MismatchError, match="no model file defines "
                                            "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"):
        mismatch_terms(files, NMOS, "mos")


def test_a_garbled_constant_fails():
    files = case_files("models_global_garbled.spice")
    with pytest.raises(MismatchError, match="reads '8.2mV'"):
        coefficient(files, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5")


@pytest.mark.parametrize("model, problem", [
    ("nfet_oxide", "varies deltox, delvto"),
    ("nfet_uniform", "unparsed mismatch term in delvto"),
    ("nfet_perimeter", "divided by sqrt\\(l\\*w\\*nf\\)"),
    ("nfet_none", "no model file holds the subcircuit nfet_none"),
])
def test_a_model_that_the_budget_does_not_cover_fails(model, problem):
    files = case_files("models_fet.spice", "models_global.spice")
    with pytest.raises(MismatchError, match=problem):
        mismatch_terms(files, model, "mos")


def test_a_resistor_without_heads_fails():
    with pytest.raises(MismatchError, match="no body element beside its heads"):
        resistor_shape(case_files("models_resistors.spice"), "res_bare")


def test_mismatch_factor_and_includes(tmp_path):
    assert mismatch_factor(header("tt")) == 1.0
    with pytest.raises(MismatchError, match="0 times"):
        mismatch_factor(".param MC_MM_SWITCH=0\n")
    with pytest.raises(MismatchError, match="cannot be read"):
        model_files(f'.include "{tmp_path / "nokit.spice"}"\n')


def test_constants_of_the_installed_kit():
    files = model_files(header("tt"))
    assert mismatch_terms(files, NMOS, "mos")["delvto"].value == 8.2e-3
    assert mismatch_terms(files, PMOS, "mos")["delvto"].value == 1.2e-2
    assert mismatch_terms(files, RES, "res")["rbody"].value == 4.64e-2


# ---------------------------------------------------------------------------
# Monte Carlo input
# ---------------------------------------------------------------------------

def test_monte_carlo_folder(tmp_path):
    for number, value in enumerate([1.20, 1.22, 1.24], start=1):
        run_folder = tmp_path / f"tt_sample_{number}"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(f"vref_v = {value}\n")
    result = read_monte_carlo(tmp_path, samples=3)
    assert result.sigma == pytest.approx(0.02)
    assert result.mean == pytest.approx(1.22)
    with pytest.raises(MismatchError, match="holds 3 sample runs, not 300"):
        read_monte_carlo(tmp_path)


def test_a_missing_monte_carlo_folder_fails_before_simulating(tmp_path, capsys):
    assert mismatch.main(["--mc", str(tmp_path / "mc"), "--work", str(tmp_path)]) == 1
    assert "is not a folder" in capsys.readouterr().err
    assert not (tmp_path / "nominal").exists()


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def test_sensitivities_against_a_hand_calculation(tmp_path):
    """A diode-connected nfet over a resistor, fed by 1 µA.

    The resistor current is fixed, so the nfet's gate step moves the output
    by -gm/(gm + gds) and the resistor's step moves it by exactly -1.
    """
    cells = (CASES / "diode.spice").read_text()
    found = [element("xm", nets=("out", "out", "mid", "mid")),
             element("xr", kind="res", model=RES, w=0.35, l=100.0,
                     nets=("mid", "vss", "vss"))]
    model_header = header("tt")
    bench = "xdut out 0 cell\niin 0 out 1u"
    nodes, measured = measure(model_header, insert_sources(cells, found), bench,
                              found, tmp_path, ("v(out)",))
    found_sensitivity = measured["v(out)"]

    probe = f"@m.xdut.xm.m{NMOS}"
    log = run("\n".join(["* mismatch test  small-signal values of the diode",
                         model_header, ".option reltol=1e-5", ".temp 27", cells, bench,
                         ".control", "op", f"print {probe}[gm] {probe}[gds] v(xdut.mid)",
                         ".endc", ".end", ""]), tmp_path / "hand")
    printed = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
    printed = {name: float(value) for name, value in printed.items()}
    gm, gds = printed[f"{probe}[gm]"], printed[f"{probe}[gds]"]
    assert found_sensitivity["xm"] == pytest.approx(-gm / (gm + gds), rel=1e-4)
    assert found_sensitivity["xr"] == pytest.approx(-1.0, rel=1e-4)

    files = model_files(model_header)
    terms = {NMOS: mismatch_terms(files, NMOS, "mos"), RES: mismatch_terms(files, RES, "res")}
    shapes = {RES: resistor_shape(files, RES)}
    mos, res = entries(found, found_sensitivity, terms, shapes, nodes, 1.0)
    assert mos.contribution == pytest.approx(gm / (gm + gds) * 8.2e-3 / math.sqrt(8), rel=1e-4)
    # the heads hold a few hundred ohms of the resistor's 600 kΩ
    mid = printed["v(xdut.mid)"]
    assert res.parts[0] == pytest.approx(mid, rel=2e-3)
    assert res.contribution == pytest.approx(mid * 0.0464 / math.sqrt(35), rel=2e-3)


def test_a_source_that_ngspice_does_not_know_fails(tmp_path):
    cells = insert_sources((CASES / "diode.spice").read_text(),
                           [element("xm", nets=("out", "out", "mid", "mid"))])
    with pytest.raises(SpiceError, match="no such device or model name v.xdut.xnone.vxm"):
        measure(header("tt"), cells, "xdut out 0 cell\niin 0 out 1u",
                [element("xnone.xm")], tmp_path, ("v(out)",))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def canned(sigma_mc):
    items = [entry("xa_0", 1.0, 1e-3, member="a", set_name="pair", matched=True),
             entry("xb_0", -1.0, 0.5e-3, member="b", set_name="pair", matched=True,
                   w=10.0, l=10.0)]
    return Budget(nominal=1.2, code=19, factor=1.0, entries=items, terms={},
                  monte_carlo=MonteCarlo(sigma=sigma_mc, mean=1.2, samples=300))


def test_report_sections_and_flags():
    text = mismatch.rst_report(canned(1.1e-3), "python3 -m angtrim.mismatch --out x.rst")
    assert text.startswith(".. Generated by angtrim.mismatch with "
                           "'python3 -m angtrim.mismatch --out x.rst'.")
    headings = [line for line in text.splitlines() if re.match(r"\d\. ", line)]
    assert headings == ["1. Method", "2. Result", "3. Sets", "4. Members", "5. Resistors",
                        "6. Small matched members", "7. Monte Carlo comparison"]
    assert "   * - cell/set/a" not in text
    assert "     - under 100 µm², matters" in text
    # sqrt(1 + 0.25) mV against 1.1 mV
    assert f"     - {math.sqrt(1.25) / 1.1:.3f}" in text
    assert "     - met" in text
    assert "FAILED" in mismatch.rst_report(canned(0.8e-3), "x")


@pytest.mark.parametrize("sigma_mc, status", [(1.1e-3, 0), (0.85e-3, 1)])
def test_exit_status_follows_the_comparison(tmp_path, monkeypatch, sigma_mc, status):
    monkeypatch.setattr(mismatch, "budget", lambda work, **sources: canned(sigma_mc))
    out = tmp_path / "budget.rst"
    assert mismatch.main(["--mc-sigma", "1e-3", "--out", str(out)]) == status
    assert "7. Monte Carlo comparison" in out.read_text()


# ---------------------------------------------------------------------------
# Bias outputs
# ---------------------------------------------------------------------------

BIAS_LOG = """mismatch nominal
i(vb0) = -1.000000000000e-07
i(vb1) = -1.000000000000e-07
mismatch xa_0 plus
i(vb0) = -1.010000000000e-07
i(vb1) = -1.010000000000e-07
mismatch xa_0 minus
i(vb0) = -0.990000000000e-07
i(vb1) = -0.990000000000e-07
mismatch xb_0 plus
i(vb0) = -1.002000000000e-07
i(vb1) = -1.000000000000e-07
mismatch xb_0 minus
i(vb0) = -0.998000000000e-07
i(vb1) = -1.000000000000e-07
"""


def test_log_of_several_vectors():
    nominal, steps = read_offsets(BIAS_LOG, ["xa_0", "xb_0"], ("i(vb0)", "i(vb1)"))
    assert nominal == {"i(vb0)": -1e-7, "i(vb1)": -1e-7}
    assert steps["xb_0"]["i(vb0)"] == (-1.002e-7, -0.998e-7)
    assert steps["xb_0"]["i(vb1)"] == (-1e-7, -1e-7)


@pytest.mark.parametrize("old, new, problem", [
    ("i(vb0) = -1.002000000000e-07\ni(vb1) = -1.000000000000e-07\n",
     "i(vb0) = -1.002000000000e-07\n", "no i\\(vb1\\) after 'xb_0 plus'"),
    ("mismatch xb_0 minus\ni(vb0) = -0.998000000000e-07\n",
     "mismatch xb_0 minus\ni(vb0) = -0.998e-07\ni(vb0) = -0.998e-07\n",
     "i\\(vb0\\) is printed twice after 'xb_0 minus'"),
    ("i(vb1) = -0.990000000000e-07", "i(vb1) = -0.99x0e-07", "reads '-0.99x0e-07'"),
])
def test_a_bad_log_of_several_vectors_fails(old, new, problem):
    assert old in BIAS_LOG
    with pytest.raises(MismatchError, match=problem):
        read_offsets(BIAS_LOG.replace(old, new, 1), ["xa_0", "xb_0"], ("i(vb0)", "i(vb1)"))


def test_vectors_and_their_nodes():
    assert mismatch.vector_node("v(vref)") == ("vref", False)
    assert mismatch.vector_node("i(vibias0)") == ("vibias0#branch", True)
    with pytest.raises(MismatchError, match="ibias0_na is neither v\\(node\\) nor i\\(source\\)"):
        mismatch.vector_node("ibias0_na")


@pytest.mark.parametrize("moved, fails", [(0.99e-8, False), (1.01e-8, True)])
def test_a_current_step_that_leaves_the_operating_point_fails(moved, fails):
    # a tenth of 100 nA
    steps = {"xa_0": (-1e-7 - moved, -1e-7 + 1e-10)}
    limit = mismatch.CURRENT_DRIFT * 1e-7
    if fails:
        with pytest.raises(MismatchError, match="moves i\\(vb0\\) by .* left the operating"):
            sensitivities(-1e-7, steps, limit=limit, what="i(vb0)")
    else:
        sensitivities(-1e-7, steps, limit=limit, what="i(vb0)")


def bias_entries(rows):
    """One list of entries an output from {path: (sensitivity per output, sigma, member)}."""
    width = len(next(iter(rows.values()))[0])
    return [[entry(path, gains[index], sigma, member=member, set_name=set_name)
             for path, (gains, sigma, member, set_name) in rows.items()]
            for index in range(width)]


def bias(rows, nominal=1e-7, monte_carlo=None):
    outputs = bias_entries(rows)
    return mismatch.BiasBudget(names=tuple(f"ibias{index}" for index in range(len(outputs))),
                               nominal=(nominal,) * len(outputs), outputs=outputs,
                               monte_carlo=monte_carlo)


def test_bias_split_against_a_hand_calculation():
    # 1 nA on every output from the copy, 0.4 nA on one output from each sink
    rows = {"xc_0": ((1e-6, 1e-6, 1e-6, 1e-6), 1e-3, "mna", "copy")}
    for index in range(4):
        gains = tuple(1e-6 if column == index else 0.0 for column in range(4))
        rows[f"xo{index}_0"] = (gains, 0.4e-3, f"mo{index}", "sink")
    result = bias(rows)
    assert result.common == pytest.approx(0.01)
    assert result.between == pytest.approx(0.004)
    for index in range(4):
        assert result.output(index) == pytest.approx(math.sqrt(1 + 0.16) / 100)
    sink = next(row for row in result.sets if row.name == "cell/sink")
    assert sink.common_variance == pytest.approx(0.0, abs=1e-30)
    assert sink.between_variance == pytest.approx(0.16e-18)
    member = next(row for row in result.members if row.name == "cell/sink/mo2")
    # one output alone: a quarter of its variance is between, none common
    assert member.between_variance == pytest.approx(0.16e-18 / 4)
    assert member.common_variance == pytest.approx(0.0, abs=1e-30)


def test_an_element_that_moves_outputs_apart_has_a_negative_common_part():
    result = bias({"xa_0": ((1e-6, -1e-6, 0.0, 0.0), 1e-3, "ma", "set")})
    row = result.members[0]
    assert row.between_variance == pytest.approx(2e-18 / 3)
    assert row.common_variance == pytest.approx(-2e-18 / 12)
    assert mismatch._signed(row.common_variance, 1e-7) == f"{-math.sqrt(2 / 12):.3f}"
    assert result.common == 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_bias_rows_largest_first_in_either_order(reverse):
    rows = {"xa_0": ((1e-6, 1e-6), 1.00e-3, "a", "set"),
            "xb_0": ((1e-6, 1e-6), 1.01e-3, "b", "set")}
    if reverse:
        rows = dict(reversed(list(rows.items())))
    assert [row.name for row in bias(rows).members] == ["cell/set/b", "cell/set/a"]


def test_a_bias_budget_needs_matching_outputs():
    rows = {"xa_0": ((1e-6, 1e-6), 1e-3, "a", "set"), "xb_0": ((1e-6, 1e-6), 1e-3, "b", "set")}
    outputs = bias_entries(rows)
    with pytest.raises(MismatchError, match="two outputs or more"):
        mismatch.BiasBudget(names=("ibias0",), nominal=(1e-7,), outputs=outputs[:1])
    with pytest.raises(MismatchError, match="list different elements"):
        mismatch.BiasBudget(names=("ibias0", "ibias1"), nominal=(1e-7, 1e-7),
                            outputs=[outputs[0], outputs[1][::-1]])


def estimate(value):
    return SimpleNamespace(value=value, low=value * 0.9, high=value * 1.1)


def split_of(totals, common, between):
    return mismatch.BiasMonteCarlo(split=SimpleNamespace(
        samples=300, confidence=0.95, totals=[estimate(value) for value in totals],
        common=estimate(common), between=estimate(between)), source="bias_mc")


def copy_and_sinks():
    # common 1 %, between 0.4 %, each output sqrt(1.16) %
    rows = {"xc_0": ((1e-6,) * 4, 1e-3, "mna", "copy")}
    for index in range(4):
        gains = tuple(1e-6 if column == index else 0.0 for column in range(4))
        rows[f"xo{index}_0"] = (gains, 0.4e-3, f"mo{index}", "sink")
    return rows


@pytest.mark.parametrize("between, agrees", [(0.004 / 1.24, True), (0.004 / 1.26, False),
                                             (0.004 / 0.76, True), (0.004 / 0.74, False)])
def test_bias_agreement_within_a_quarter(between, agrees):
    total = math.sqrt(1.16) / 100
    result = bias(copy_and_sinks(), monte_carlo=split_of([total] * 4, 0.01, between))
    assert result.agrees is agrees


@pytest.mark.parametrize("index", [0, 3])
def test_any_output_out_of_agreement_fails(index):
    totals = [math.sqrt(1.16) / 100] * 4
    totals[index] *= 1.4
    result = bias(copy_and_sinks(), monte_carlo=split_of(totals, 0.01, 0.004))
    assert result.agrees is False
    with pytest.raises(MismatchError, match="holds 3 outputs, the budget 4"):
        bias(copy_and_sinks(), monte_carlo=split_of(totals[:3], 0.01, 0.004)).comparison()


def canned_with_bias(between_mc):
    result = canned(1.1e-3)
    total = math.sqrt(1.16) / 100
    rows = copy_and_sinks()
    # under 0.1 % of every variance, too little for the tables
    rows["xt_0"] = ((1e-6,) * 4, 0.03e-3, "mt", "tail")
    result.bias = bias(rows, monte_carlo=split_of([total] * 4, 0.01, between_mc))
    return result


def test_report_of_the_bias_outputs():
    text = mismatch.rst_report(canned_with_bias(0.004), "x")
    headings = [line for line in text.splitlines() if re.match(r"\d+\. ", line)]
    assert headings[7:] == ["8. Bias outputs", "9. Bias sets", "10. Bias members",
                            "11. Bias Monte Carlo comparison"]
    assert "   * - cell/copy\n     - 1.000\n     - 1.000\n     - 1.000\n     - 1.000\n" \
           "     - 1.000\n     - 99.9 %\n     - 0.000\n     - 0.0 %" in text
    # mo3 moves ibias3 alone, a quarter of the between variance
    assert "   * - cell/sink/mo3\n     - 8\n     - 0.000\n     - 0.000\n     - 0.000\n" \
           "     - 0.400\n     - 0.000\n     - 0.0 %\n     - 0.200\n     - 25.0 %" in text
    assert "     - met" in text.split("11. Bias Monte Carlo comparison")[1]
    assert "cell/tail" not in text
    assert "The other set holds 0.078 % of the mean output variance." in text
    assert "The other member holds 0.078 % of the mean output variance." in text
    failed = mismatch.rst_report(canned_with_bias(0.003), "x")
    assert "FAILED" in failed.split("11. Bias Monte Carlo comparison")[1]
    assert "bias outputs at 0.6 V" in mismatch.text_report(canned_with_bias(0.004))


@pytest.mark.parametrize("between_mc, status", [(0.004, 0), (0.003, 1)])
def test_exit_status_follows_the_bias_comparison(tmp_path, monkeypatch, capsys, between_mc,
                                                 status):
    monkeypatch.setattr(mismatch, "budget", lambda work, **sources: canned_with_bias(between_mc))
    assert mismatch.main(["--mc-sigma", "1e-3", "--out", str(tmp_path / "b.rst")]) == status
    assert ("bias budget is not within" in capsys.readouterr().err) is bool(status)


def test_bias_monte_carlo_folder(tmp_path):
    folder = tmp_path / "bias"
    for number, values in enumerate([(99, 100, 101, 100), (101, 102, 100, 101),
                                     (100, 99, 100, 101)], start=1):
        run_folder = folder / f"tt_sample_{number}"
        run_folder.mkdir(parents=True)
        (run_folder / "run.log").write_text("".join(
            f"ibias{index}_na = {value}\n" for index, value in enumerate(values)))
    result = read_bias_monte_carlo(folder, samples=3)
    assert result.source == str(folder) and result.split.samples == 3
    with pytest.raises(MismatchError, match="bias Monte Carlo: .* holds 3 sample runs, not 300"):
        read_bias_monte_carlo(folder)
    (folder / "tt_sample_2" / "run.log").write_text("ibias0_na = 101\n")
    with pytest.raises(MismatchError, match="bias Monte Carlo: .* prints no ibias1_na"):
        read_bias_monte_carlo(folder, samples=3)


def test_current_sensitivity_against_a_hand_calculation(tmp_path):
    """The diode cell held at 0.9 V: a gate step moves its current by gm/(1 + (gm + gds)R)."""
    cells = (CASES / "diode.spice").read_text()
    found = [element("xm", nets=("out", "out", "mid", "mid"))]
    model_header = header("tt")
    bench = "xdut out 0 cell\nvhold out 0 0.9"
    nodes, measured = measure(model_header, insert_sources(cells, found), bench, found,
                              tmp_path, ("i(vhold)",))
    probe = f"@m.xdut.xm.m{NMOS}"
    log = run("\n".join(["* mismatch test  small-signal values of the held diode",
                         model_header, ".option reltol=1e-5", ".temp 27", cells, bench,
                         ".control", "op", f"print {probe}[gm] {probe}[gds] v(xdut.mid) "
                         "i(vhold)", ".endc", ".end", ""]), tmp_path / "hand")
    printed = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}
    gm, gds = printed[f"{probe}[gm]"], printed[f"{probe}[gds]"]
    resistance = printed["v(xdut.mid)"] / -printed["i(vhold)"]
    assert nodes["vhold#branch"] == pytest.approx(printed["i(vhold)"], rel=1e-6)
    # the source's branch current flows into the cell against its sign
    assert measured["i(vhold)"]["xm"] == pytest.approx(-gm / (1 + (gm + gds) * resistance),
                                                       rel=2e-3)
