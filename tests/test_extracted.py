# ---------------------------------------------------------------------------
# test_extracted.py  extracted blocks against their schematics
# ---------------------------------------------------------------------------

import pytest

from angtrim.circuit import Call
from angtrim.extracted import (extract, extractor_point, member_devices,
                               substitute)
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
    assert [d[0] for d in member_devices(text, "vth_extractor", call)] == \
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
    assert len(layout["devices"]["m1b"]) == 8


def test_device_count_off_the_block_file_fails(tmp_path):
    text = netlist("vthref").replace(
        "xm1a_1 nbias start n3 n3", "xm1a_1 nbias start n3 vdd", 1)
    with pytest.raises(SpiceError, match="1 devices of m1a on its nets, for 2"):
        extractor_point(text, tmp_path)
