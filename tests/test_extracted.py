# ---------------------------------------------------------------------------
# test_extracted.py  extracted blocks against their schematics
# ---------------------------------------------------------------------------

import pytest

from angtrim.circuit import Call
from angtrim.extracted import (check_members, extract, extractor_point,
                               member_chains, substitute)
from angtrim.spice import SpiceError, netlist

PARENT = """.subckt child a b c
r1 a b 1k
.ends
.subckt top x y
xc x y y child
.ends
"""


# ---------------------------------------------------------------------------
# Substitution
# ---------------------------------------------------------------------------

def test_substitute_puts_the_extracted_cell_in_place():
    text = substitute(PARENT, {"child": "* extracted\n.subckt child a b c\n"
                                        "X0 a c b sky130_fd_pr__res\n"
                                        "Cw0 a b 1e-15\n.ends child\n"})
    assert "r1 a b 1k" not in text
    assert "X0 a c b" in text and "Cw0 a b" in text
    assert text.count(".subckt child") == 1
    assert ".subckt top x y" in text


def test_substitute_refuses_other_ports():
    with pytest.raises(SpiceError, match="ports"):
        substitute(PARENT, {"child": ".subckt child a c b\n.ends child\n"})


def test_substitute_refuses_a_missing_cell():
    with pytest.raises(SpiceError, match="holds 0 subcircuits"):
        substitute(PARENT, {"other": ".subckt other a\n.ends\n"})
    with pytest.raises(SpiceError, match="extracted netlist"):
        substitute(PARENT, {"child": "* garbled, no subcircuit\n"})


def test_members_are_found_by_their_nets():
    text = (".subckt vth_extractor vdd n3\n"
            "X1 nbias start n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10\n"
            "X2 n3 start nbias n3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10\n"
            "X3 n3 n3 n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10\n"
            "X4 nbias start n3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10\n"
            ".ends\n")
    call = Call("loop", "m1a", 2, "nbias", "start", "n3", "n3")
    chains = member_chains(text, "vth_extractor", call, 1, {"nbias", "start", "n3"})
    assert [chain[0][0] for chain in chains] == \
        ["x1", "x2"]


# ---------------------------------------------------------------------------
# Extractor at tt and 27 °C
# ---------------------------------------------------------------------------
# The condition is a ratio of two currents of one loop. Extraction adds
# capacitance but no DC path, and the template writes the junctions that
# the fingers draw, so only R_ext differs: 34 segments of the 0.35 um model
# against one body of 1,700 um. That scales both currents alike, which
# leaves the condition within 0.1 % and moves vdd - n3, which is I1 times
# R_ext, by far less than 1 mV. The layout of this test's first run moved
# the condition by 2e-6 and the voltage by 39 uV, and the loop current by
# 0.08 %.

@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    cells = extract(["vth_extractor"], folder / "cells")
    schematic = netlist("vthref")
    return (extractor_point(schematic, folder / "schematic"),
            extractor_point(substitute(schematic, cells), folder / "layout"))


def test_extractor_condition_holds_after_extraction(points):
    schematic, layout = points
    assert abs(schematic["condition"] - 1) < 0.05
    assert abs(layout["condition"] - schematic["condition"]) < 1e-3


def test_extracted_voltage_holds_after_extraction(points):
    schematic, layout = points
    assert 0.5 < schematic["voltage"] < 1.2
    assert abs(layout["voltage"] - schematic["voltage"]) < 1e-3


def test_loop_current_holds_after_extraction(points):
    schematic, layout = points
    assert abs(layout["i1"] / schematic["i1"] - 1) < 0.005
    assert layout["probes"]["m1b"][1] != schematic["probes"]["m1b"][1]


def test_device_count_off_the_block_file_fails(tmp_path):
    text = netlist("vthref").replace(
        "xm1a_1 nbias start n3 n3", "xm1a_1 nbias start n3 vdd", 1)
    with pytest.raises(SpiceError, match="1 devices of m1a next to its source "
                                         "in vth_extractor, for 2 units"):
        extractor_point(text, tmp_path)


# ---------------------------------------------------------------------------
# Generator relations at tt and 27 °C
# ---------------------------------------------------------------------------
# With the extracted generator in place of its schematic, the DC operating
# point sees the same junction areas, because the template writes those
# that the fingers draw, and R27 in 42 segments of the 0.35 um model
# instead of one body. Neither touches the mirror ratios of gamma or the
# V25b chain, whose junctions leak next to nothing at 27 °C. The first run
# of this comparison gave the same gamma and V25b to six digits and moved
# the V25a exponent by 2e-5, so the tolerances below leave room for the
# wiring of a re-drawn block and still catch a mirror unit or a chain
# device that the layout loses or joins to the wrong net: one unit more or
# less of the 12 of MD111 moves gamma by about 0.03, and each of the four
# chain stages holds about 80 mV of V25b.

GENERATOR = {
    "gamma from the four mirror ratios": 1e-3,
    "V25b from the self-cascode chain": 0.5e-3,
    "V25a temperature exponent, T^m/R27 law with MG25's term": 0.02,
}


@pytest.fixture(scope="module")
def generator(tmp_path_factory):
    from angtrim import handmodel
    from angtrim.extracted import probes_by_nets

    folder = tmp_path_factory.mktemp("generator")
    sizes = handmodel.Sizes()
    schematic = netlist("vthref")
    layout = substitute(schematic, extract(["ptat_generator"], folder / "cells"))
    found = {}
    for label, cells in (("schematic", schematic), ("layout", layout)):
        probes = probes_by_nets(cells, handmodel._probes(sizes))
        points = {temp: handmodel.operating_point(
            "tt", temp, cells=cells, probes=probes,
            folder=folder / f"{label}{temp}") for temp in (-40, 27, 125)}
        found[label] = ({r.name: r for r in handmodel.relations(
            sizes, points[27], points[-40], points[125])}, probes)
    return found


@pytest.mark.parametrize("name", list(GENERATOR))
def test_generator_relation_holds_after_extraction(generator, name):
    schematic, _ = generator["schematic"]
    layout, _ = generator["layout"]
    assert layout[name].holds
    assert abs(layout[name].simulated - schematic[name].simulated) \
        < GENERATOR[name]
    assert abs(layout[name].hand - schematic[name].hand) < GENERATOR[name]


def test_generator_probes_are_extracted_devices(generator):
    _, schematic = generator["schematic"]
    _, layout = generator["layout"]
    assert schematic["md30"][1] == "xmd30_0_5"
    assert layout["md30"][1] != schematic["md30"][1]
    assert layout["mr2"] == schematic["mr2"]


def test_stack_without_its_source_device_fails():
    from angtrim.extracted import source_device

    text = (".subckt ptat_generator vdd a30\n"
            "X1 a30 a30 n7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20\n"
            "X2 n7 a30 n8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20\n"
            ".ends\n")
    call = Call("diode30", "md30", 1, "a30", "a30", "vdd", "vdd")
    with pytest.raises(SpiceError, match="0 devices of md30 next to its source"):
        source_device(text, "ptat_generator", call, 2, {"a30", "vdd"})
    text = text.replace("n8 vdd sky130", "vdd vdd sky130")
    assert source_device(text, "ptat_generator", call, 2,
                         {"a30", "vdd"})[0] == "x2"
    # a chain shorter than the member's stack is no unit of it
    with pytest.raises(SpiceError, match="0 devices of md30 next to its source"):
        source_device(text, "ptat_generator", call, 6, {"a30", "vdd"})


# ---------------------------------------------------------------------------
# Members of the extracted op-amp and bias block
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def laid_out(tmp_path_factory):
    folder = tmp_path_factory.mktemp("laid_out")
    return extract(["opamp", "bias_distribution"], folder / "cells")


@pytest.mark.parametrize("cell, count", [("opamp", 30), ("bias_distribution", 70)])
def test_extracted_members_match_the_block_file(laid_out, cell, count):
    # 30 = 2 + 6 + 4 + 4 + 4 + 4 + 4 + 2 units; 70 counts every stacked gate
    assert check_members(laid_out[cell], cell) == count


def first_device(text, gate, body):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and \
                fields[2] == gate and fields[4] == body:
            return line
    raise AssertionError(f"no device on gate {gate}")


@pytest.mark.parametrize("cell, gate, body, old, new", [
    ("opamp", "d1", "vss", " d1 vss vss ", " d2 vss vss "),
    ("bias_distribution", "vcas", "vss", " vcas ", " ng "),
])
def test_a_member_on_the_wrong_net_fails(laid_out, cell, gate, body, old, new):
    text = laid_out[cell]
    line = first_device(text, gate, body)
    assert old in line
    with pytest.raises(SpiceError, match=f"extracted {cell}: .* has"):
        check_members(text.replace(line, line.replace(old, new, 1), 1), cell)


@pytest.mark.parametrize("cell, gate, body", [("opamp", "inp", "tail"),
                                              ("bias_distribution", "ng", "vss")])
def test_a_device_missing_from_the_layout_fails(laid_out, cell, gate, body):
    text = laid_out[cell]
    line = first_device(text, gate, body)
    with pytest.raises(SpiceError, match=f"extracted {cell}: .* has"):
        check_members(text.replace(line + "\n", "", 1), cell)


def test_a_stray_device_fails(laid_out):
    text = laid_out["opamp"].replace(
        ".ends", "X99 out d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends", 1)
    with pytest.raises(SpiceError, match="1 devices belong to no member"):
        check_members(text, "opamp")


# ---------------------------------------------------------------------------
# Op-amp in the output loop at tt and 27 °C
# ---------------------------------------------------------------------------
# P - V25 is the loop's offset, about 0.41 mV of systematic offset at tt.
# Extraction adds capacitance and dummies whose four terminals share one
# net, and the template writes the junctions that the fingers draw, so the
# DC point moves by the leakage of wiring alone. The first run gave vref
# and the offset equal to the printed digits (1 uV and 0.1 uV). One unit
# of the load or the pair lost or joined to the wrong net moves the offset
# by millivolts, so 20 uV leaves room for a re-drawn block and still
# catches it, and 0.1 mV on vref is a tenth of the op-amp's share of the
# mismatch budget.

@pytest.fixture(scope="module")
def loop(laid_out, tmp_path_factory):
    from angtrim import handmodel

    folder = tmp_path_factory.mktemp("loop")
    schematic = netlist("vthref")
    layout = substitute(schematic, {"opamp": laid_out["opamp"]})
    assert layout != schematic
    return {label: handmodel.operating_point("tt", 27, cells=cells,
                                             folder=folder / label)
            for label, cells in (("schematic", schematic), ("layout", layout))}


def test_vref_holds_with_the_extracted_opamp(loop):
    assert 1.1 < loop["schematic"]["vref"] < 1.3
    assert abs(loop["layout"]["vref"] - loop["schematic"]["vref"]) < 1e-4


def test_loop_offset_holds_with_the_extracted_opamp(loop):
    offset = {label: point["p"] - point["v25"] for label, point in loop.items()}
    assert abs(offset["schematic"]) < 2e-3
    assert abs(offset["layout"] - offset["schematic"]) < 20e-6


# ---------------------------------------------------------------------------
# Bias outputs at tt and 27 °C
# ---------------------------------------------------------------------------
# The four outputs at 0.6 V and at VDD with the extracted block in place.
# The schematic figures agree with the bias bench of sign-off at tt
# (98.944 nA and 99.114 nA, signoff sim bias --schematic --samples 0), and
# the first run with the extracted block gave the same currents to the
# printed digits. One sink or cascode unit of the ten lost moves its output
# by about 50 %, and a wiring leak would show at VDD first, so 0.1 % holds
# both ends.

@pytest.fixture(scope="module")
def outputs(laid_out, tmp_path_factory):
    from angtrim.extracted import bias_currents

    folder = tmp_path_factory.mktemp("outputs")
    schematic = netlist("vthref")
    layout = substitute(schematic, {"bias_distribution":
                                    laid_out["bias_distribution"]})
    assert layout != schematic
    return {label: bias_currents(cells, folder / label)
            for label, cells in (("schematic", schematic), ("layout", layout))}


@pytest.mark.parametrize("level", ["low", "high"])
def test_bias_outputs_hold_with_the_extracted_block(outputs, level):
    schematic, layout = outputs["schematic"][level], outputs["layout"][level]
    for before, after in zip(schematic, layout):
        assert 90 < before < 110
        assert abs(after / before - 1) < 1e-3


def test_bias_schematic_agrees_with_signoff(outputs):
    assert outputs["schematic"]["low"] == pytest.approx([98.944] * 4, abs=0.002)
    assert outputs["schematic"]["high"] == pytest.approx([99.114] * 4, abs=0.002)


def test_a_missing_bias_figure_fails(tmp_path, monkeypatch):
    from angtrim import extracted, spice

    monkeypatch.setattr(spice, "run", lambda deck, folder: "low0 = 98.9\n")
    with pytest.raises(SpiceError, match="does not print low1, low2, low3"):
        extracted.bias_currents("* cells", tmp_path)
    monkeypatch.setattr(spice, "run", lambda deck, folder: "low0 = 9x\n")
    with pytest.raises(SpiceError, match="unparsed line"):
        extracted.bias_currents("* cells", tmp_path)


# ---------------------------------------------------------------------------
# The laid-out top cell at tt and 27 °C
# ---------------------------------------------------------------------------
# The extraction of vthref is flat: every device stands in the top cell,
# renumbered, and the inner nets of a block are named INSTANCE_NET. The
# hand model finds its devices by their nets and reads its nodes under
# those names. The first run gave vref 34 uV above the schematic, gamma
# 7e-5 higher and the extractor condition 2e-6 apart, from the wiring of
# R_ext and R27 in segments and the junctions of the routed nets. The
# tolerances are those of the blocks above, and 0.5 mV on vref, a tenth of
# the spread that the mismatch budget allows.

TOP_RELATIONS = {
    "extractor condition I1/(W/L)M1A over 4·I2/(W/L)M1B": 1e-3,
    "gamma from the four mirror ratios": 1e-3,
}


@pytest.fixture(scope="module")
def top_cell(tmp_path_factory):
    from angtrim import handmodel
    from angtrim.extracted import probes_by_nets

    folder = tmp_path_factory.mktemp("top")
    sizes = handmodel.Sizes()
    found = {}
    layout = extract(["vthref"], folder / "cells")["vthref"]
    for label, cells in (("schematic", netlist("vthref")), ("layout", layout)):
        probes = probes_by_nets(cells, handmodel._probes(sizes))
        point = handmodel.operating_point("tt", 27, cells=cells, probes=probes,
                                          folder=folder / label)
        found[label] = ({r.name: r for r in handmodel.relations(sizes, point)},
                        point, probes)
    found["text"] = layout
    return found


def test_top_cell_is_flat(top_cell):
    _, _, probes = top_cell["layout"]
    assert probes["m1a"][0] == "" and probes["mr2"][0] == ""
    assert probes["m1a"][1] != "xm1a_0"


def test_vref_holds_in_the_extracted_top_cell(top_cell):
    _, schematic, _ = top_cell["schematic"]
    _, layout, _ = top_cell["layout"]
    assert abs(layout["vref"] - schematic["vref"]) < 0.5e-3


@pytest.mark.parametrize("name", list(TOP_RELATIONS))
def test_relation_holds_in_the_extracted_top_cell(top_cell, name):
    schematic, _, _ = top_cell["schematic"]
    layout, _, _ = top_cell["layout"]
    assert layout[name].holds
    assert abs(layout[name].simulated - schematic[name].simulated) \
        < TOP_RELATIONS[name]


def test_flat_node_names():
    from angtrim.extracted import flat_node

    assert flat_node("xdut.xext.n3") == "xdut.xext_n3"
    assert flat_node("xdut.v25") == "xdut.v25"
    assert flat_node("vref") == "vref"


def test_a_block_device_off_its_net_in_the_top_cell_fails(top_cell):
    from angtrim.extracted import is_flat, probes_by_nets
    from angtrim import handmodel

    text = top_cell["text"]
    assert is_flat(text)
    line = next(line for line in text.splitlines()
                if line.split()[1:5] == ["nbias", "start", "xext_n3", "xext_n3"])
    text = text.replace(line, line.replace(" xext_n3 xext_n3 ", " xext_n3 vdd ", 1), 1)
    with pytest.raises(SpiceError, match="1 devices of m1a next to its source "
                                         "in vthref, for 2 units"):
        probes_by_nets(text, handmodel._probes(handmodel.Sizes()))
