# ---------------------------------------------------------------------------
# test_matching.py  centroid, dummy and guard ring check
# ---------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from angtrim.checks.matching import (Extraction, MatchingInputError, check,
                                     load_kit, summary)

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "kits" / "sky130A.yaml"
BUILD = ROOT / "build" / "sky130A"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import island_cases  # noqa: E402
import matching_cases  # noqa: E402
import resistor_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matching")
    built = {name: matching_cases.build(name, folder)
             for name in matching_cases.CASES}
    built.update({name: resistor_cases.build(name, folder)
                  for name in resistor_cases.CASES})
    built.update({name: island_cases.build(name, folder)
                  for name in island_cases.CASES})
    return built


def run(cases, name):
    gds, sidecar = cases[name]
    return check(gds, sidecar, KIT)


def only_set(report):
    assert len(report.sets) == 1
    return report.sets[0]


def lines_of(report, criterion):
    return [line for line in summary(report) if line.split()[1] == criterion]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "angtrim.checks.matching",
                           "--kit", str(KIT), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Clean layouts
# ---------------------------------------------------------------------------

def test_abba_passes(cases):
    result = only_set(run(cases, "abba"))
    assert result.passed
    assert result.devices == {"a": 2, "b": 2}
    assert len(result.rows) == 1
    assert result.rows[0].left_dummy and result.rows[0].right_dummy
    assert result.rows[0].contiguous
    assert result.ring and result.ring_nets == ["vss"]
    assert result.nets == ["vss", "vg", "d0", "d1"] and result.nets_ok


def test_abba_centroid_matches_gate_positions(cases):
    # A fingers sit in slots 1 and 4, B fingers in slots 2 and 3. Each gate
    # starts 400 nm into its 1600 nm slot and is 500 nm long and 1000 nm
    # wide, so its centre lies 650 nm into the slot and 500 nm up.
    a_x = ((1 * 1600 + 650) + (4 * 1600 + 650)) / 2
    b_x = ((2 * 1600 + 650) + (3 * 1600 + 650)) / 2
    assert (a_x, b_x) == (4650, 4650)
    result = only_set(run(cases, "abba"))
    for name, expected_x in (("a", a_x), ("b", b_x)):
        x, y = result.centroids[name]
        assert abs(x * 1000 - expected_x) < 1
        assert abs(y * 1000 - 500) < 1
    assert result.worst_offset == 0


def test_two_row_common_centroid_passes(cases):
    result = only_set(run(cases, "common_centroid"))
    assert result.passed
    assert result.devices == {"a": 4, "b": 4}
    assert len(result.rows) == 2


def test_pmos_pair_passes(cases):
    assert run(cases, "pmos_abba").passed


def test_pmos_layout_has_no_nmos_members(cases):
    result = only_set(run(cases, "pmos_as_nmos"))
    assert result.devices == {"a": 0, "b": 0}
    assert not result.passed


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, failed", [
    ("abba_no_ring", "ring"),
    ("abba_ring_gap", "ring"),
    ("abba_no_left_dummy", "left"),
    ("abba_no_right_dummy", "right"),
    ("dummy_off_rail", "left"),
    ("abba_shift_a", "centroid"),
])
def test_fault_fails(cases, name, failed):
    result = only_set(run(cases, name))
    row = result.rows[0]
    assert not result.passed
    assert result.ring == (failed != "ring")
    assert row.left_dummy == (failed != "left")
    assert row.right_dummy == (failed != "right")
    assert result.centroid_ok == (failed != "centroid")


def test_one_grid_step_fails_and_half_step_passes(cases):
    moved = only_set(run(cases, "abba_shift_a"))
    assert moved.worst_offset == pytest.approx(0.005, abs=1e-9)
    assert not moved.centroid_ok

    half = only_set(run(cases, "abba_shift_one_a"))
    assert half.worst_offset == pytest.approx(0.0025, abs=1e-9)
    assert half.centroid_ok and half.passed


@pytest.mark.parametrize("name, pair", [
    ("spread_a_far", ["a", "c"]),
    ("spread_b_far", ["b", "c"]),
])
def test_worst_offset_is_the_larger_one(cases, name, pair):
    result = only_set(run(cases, name))
    assert result.worst_pair == pair
    assert result.worst_offset == pytest.approx(0.020, abs=1e-9)
    assert not result.centroid_ok


# ---------------------------------------------------------------------------
# Dummy reach and row gaps
# ---------------------------------------------------------------------------
# Neighbouring gates in the cases are 1.100 um apart and the kit's
# dummy_reach is 1.500 um.

@pytest.mark.parametrize("name, left, right, left_gap, right_gap", [
    ("abba", True, True, 1.100, 1.100),
    ("left_dummy_at_reach", True, True, 1.500, 1.100),
    ("left_dummy_past_reach", False, True, 1.505, 1.100),
    ("right_dummy_past_reach", True, False, 1.100, 1.505),
    ("left_dummy_far", False, True, 17.100, 1.100),
])
def test_dummy_within_reach(cases, name, left, right, left_gap, right_gap):
    result = only_set(run(cases, name))
    row = result.rows[0]
    assert result.reach == pytest.approx(1.500)
    assert (row.left_dummy, row.right_dummy) == (left, right)
    assert row.left_gap == pytest.approx(left_gap, abs=1e-9)
    assert row.right_gap == pytest.approx(right_gap, abs=1e-9)
    assert row.contiguous
    assert result.passed == (left and right)


def test_far_dummy_is_reported_missing(cases):
    lines = lines_of(run(cases, "left_dummy_far"), "dummies")
    assert len(lines) == 1
    assert "left missing (next device 17.100 um away)" in lines[0]
    assert lines[0].endswith("FAIL")


@pytest.mark.parametrize("name, widest, at, contiguous", [
    ("row_apart_at_reach", 1.500, 4.100, True),
    ("row_apart_past_reach", 1.505, 4.100, False),
    ("row_apart_outer_wider", 1.500, 2.500, True),
    ("row_apart_inner_wider", 1.500, 4.400, True),
    ("row_split", 17.100, 4.100, False),
])
def test_gap_inside_row(cases, name, widest, at, contiguous):
    result = only_set(run(cases, name))
    row = result.rows[0]
    assert row.left_dummy and row.right_dummy
    assert result.centroid_ok
    assert row.widest_gap == pytest.approx(widest, abs=1e-9)
    assert row.widest_at == pytest.approx(at, abs=1e-9)
    assert row.contiguous == contiguous
    assert result.dummies_ok == contiguous and result.passed == contiguous


def test_split_row_is_reported(cases):
    lines = lines_of(run(cases, "row_split"), "spacing")
    assert lines == [f"{'row_split/mirror':28} spacing   row 1 widest gap "
                     "17.100 um at x 4.100 um, must be at most 1.500 um  FAIL"]


def test_cascodes_beside_mirror_gates_stay_in_the_run(cases):
    for result in run(cases, "cascode").sets:
        row = result.rows[0]
        assert row.contiguous and row.widest_gap == pytest.approx(1.100)
        assert row.left_gap == pytest.approx(1.100)


# ---------------------------------------------------------------------------
# Guard ring tie and well
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, faults", [
    ("ring_floating", ["tied to no labelled net"]),
    ("pmos_ring_floating", ["tied to no labelled net"]),
    ("ring_on_drain", ["tied to d1, not to the rail vss"]),
    ("pmos_well_at_ring", []),
    ("pmos_well_short_of_ring", ["not wholly inside nwell"]),
    ("pmos_well_inside_ring", ["not wholly inside nwell"]),
    ("well_beside_ring", []),
    ("well_over_ring", ["reaches into nwell"]),
])
def test_ring_tie_and_well(cases, name, faults):
    report = run(cases, name)
    result = only_set(report)
    assert result.ring_faults == faults
    assert result.ring == (not faults) and result.passed == (not faults)
    line, = lines_of(report, "ring")
    if faults:
        assert f"closed, but {faults[0]}" in line and line.endswith("FAIL")
    else:
        assert "closed, tied to" in line and line.endswith("PASS")


def test_missing_ring_is_reported_not_found(cases):
    line, = lines_of(run(cases, "abba_no_ring"), "ring")
    assert "not found" in line and line.endswith("FAIL")


@pytest.mark.xfail(strict=True, reason="listed miss angtrim:check:"
                   "matching_ring_bar, a tap bar between two rows of one set "
                   "gives the ring two holes and the check takes only rings "
                   "with one hole")
def test_ring_with_bar_between_rows_passes(cases):
    result = only_set(run(cases, "ring_bar"))
    assert result.ring and result.passed


# ---------------------------------------------------------------------------
# Nets under one label
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, split, text", [
    ("rail_island", {"vss": 2}, "rail vss is split into 2 nets"),
    ("drain_island", {"d0": 2}, "d0 is split into 2 nets"),
])
def test_label_on_several_nets_fails(cases, name, split, text):
    report = run(cases, name)
    result = only_set(report)
    assert result.split_nets == split
    assert not result.nets_ok and not result.passed
    line, = lines_of(report, "nets")
    assert text in line and line.endswith("FAIL")


# ---------------------------------------------------------------------------
# Cascode stacks
# ---------------------------------------------------------------------------

def test_cascode_member_found_through_series_device(cases):
    report = run(cases, "cascode")
    mirror, cascode = report.sets
    assert mirror.devices == {"a": 2, "b": 2}
    assert cascode.devices == {"a": 2, "b": 2}
    assert report.passed


def test_shared_inner_node_is_not_one_series_device(cases):
    mirror, cascode = run(cases, "cascode_shared_inner").sets
    assert mirror.devices == {"a": 0, "b": 2}
    assert not mirror.members_ok and not mirror.passed
    assert cascode.passed


# ---------------------------------------------------------------------------
# Stacked members
# ---------------------------------------------------------------------------
# A unit of a stack of three is three vg gates in series on one strip,
# joined by inner nodes without contacts.

def test_stack_of_three_counts_every_gate(cases):
    result = only_set(run(cases, "stack3_abba"))
    assert result.devices == {"a": 6, "b": 6}
    assert result.worst_offset == 0
    assert result.rows[0].left_dummy and result.rows[0].right_dummy
    assert result.passed


def test_stack_of_three_under_a_cascode(cases):
    # The vc cascode sits on top of the vg stack in every finger, so the
    # cascode set reaches its dummies only through the whole stack.
    report = run(cases, "stack3_cascode_abba")
    mirror, cascode = report.sets
    assert mirror.devices == {"a": 6, "b": 6}
    assert cascode.devices == {"a": 2, "b": 2}
    for result in (mirror, cascode):
        row = result.rows[0]
        assert row.left_dummy and row.right_dummy
        assert row.left_gap == pytest.approx(1.100)
    assert report.passed


@pytest.mark.parametrize("name", ["stack3_labelled_inner",
                                  "stack3_branch_inner"])
def test_stack_with_broken_inner_node_loses_its_finger(cases, name):
    # The first A finger has its lower inner node labelled am, or joined
    # to a vb device in a second row, so none of its gates is found. The
    # other A finger stays, and the broken finger is no dummy.
    result = only_set(run(cases, name))
    assert result.devices == {"a": 3, "b": 6}
    assert result.worst_pair == ["a", "b"]
    assert result.worst_offset == pytest.approx(5.100, abs=1e-9)
    assert not result.centroid_ok
    assert not result.rows[0].left_dummy and result.rows[0].right_dummy
    assert not result.passed


def test_folded_stack_is_one_member(cases):
    # Six gates folded three and three, the two rows joined at their right
    # ends by the unlabelled met2 column _fold
    report = run(cases, "stack6_folded")
    result = only_set(report)
    assert result.devices == {"m": 6}
    assert len(result.rows) == 2
    for row in result.rows:
        assert row.left_dummy and row.right_dummy and row.contiguous
    assert result.ring and result.passed


def test_stack_fingers_lost_in_the_centre_fail(cases):
    # Both centroids stay in place, so only the lost fingers tell.
    report = run(cases, "stack3_lost_centre_pair")
    result = only_set(report)
    assert result.devices == {"a": 6, "b": 12}
    assert result.centroid_ok and result.rows[0].contiguous
    assert result.rows[0].foreign == 6
    assert not result.dummies_ok and not result.passed
    line, = lines_of(report, "foreign")
    assert "row 1 holds 6 devices that no member claims" in line
    assert line.endswith("FAIL")


def test_foreign_device_inside_a_run_fails(cases):
    # A device on its own gate and drain between the two B fingers keeps
    # every gap within reach and both centroids in place.
    report = run(cases, "foreign_in_run")
    result = only_set(report)
    assert result.devices == {"a": 2, "b": 2}
    assert result.centroid_ok and result.rows[0].contiguous
    assert result.rows[0].foreign == 1
    assert not result.passed
    line, = lines_of(report, "foreign")
    assert "holds 1 device that no member claims, the first at" in line


def test_clean_rows_hold_no_foreign_device(cases):
    for name in ("abba", "cascode", "stack3_abba", "island_loop"):
        for result in run(cases, name).sets:
            assert all(row.foreign == 0 for row in result.rows), name


# ---------------------------------------------------------------------------
# Two odd members in one row
# ---------------------------------------------------------------------------

def test_two_odd_members_in_one_row_fail(cases):
    # A takes slot 1 and B slots 2 to 4. Four units in one row have their
    # mean at slot 2.5, a half slot, and a member with an odd count has
    # its slot sum a whole number, so its centroid can sit on the half
    # slot only if the count is even. Here A lies at slot 1 and B at
    # slot 3, two 1600 nm slots apart.
    result = only_set(run(cases, "odd_pair_row"))
    assert result.devices == {"a": 1, "b": 3}
    assert result.members_ok and result.dummies_ok and result.ring
    assert result.worst_offset == pytest.approx(3.200, abs=1e-9)
    assert not result.centroid_ok and not result.passed


# ---------------------------------------------------------------------------
# Island sets
# ---------------------------------------------------------------------------
# The loop set has five islands from the bottom up, on vdd (m1b), n1
# (m2b), n3 (m1a), n1 (m2b) and vdd (m1b), 8 um apart. Each island is one
# row of two units between two dummies, whose gates lie at y = 8 um times
# the island number, and its n-tap ring reaches 1.090 um past the gates.

ISLAND_BODIES = ["vdd", "n1", "n3", "n1", "vdd"]


def assert_only(result, failed):
    flags = {"members": result.members_ok, "nets": result.nets_ok,
             "centroid": result.centroid_ok, "dummies": result.dummies_ok,
             "islands": result.islands_ok, "ring": result.ring}
    assert {name for name, ok in flags.items() if not ok} == set(failed)
    assert result.passed == (not failed)


def test_island_loop_passes(cases):
    report = run(cases, "island_loop")
    result = only_set(report)
    assert_only(result, [])
    assert result.devices == {"m1a": 2, "m1b": 4, "m2b": 4}
    assert result.bodies == ["n3", "vdd", "n1"]
    assert result.nets == ["vss", "start", "n3", "nbias", "n1", "vdd"]
    assert result.rows == [] and result.island_faults == []
    assert [island.body for island in result.islands] == ISLAND_BODIES
    for number, island in enumerate(result.islands):
        assert island.ring and island.closed and island.faults == []
        assert island.ring_nets == [island.body]
        assert island.y_low == pytest.approx(8 * number - 1.090, abs=1e-9)
        assert island.y_high == pytest.approx(8 * number + 2.090, abs=1e-9)
        row, = island.rows
        assert row.left_dummy and row.right_dummy and row.contiguous
    assert result.ring and result.ring_nets == ["vss"]
    assert result.worst_offset == 0
    for x, y in result.centroids.values():
        assert (x, y) == pytest.approx((3.050, 16.500), abs=1e-9)


def test_island_summary_lines(cases):
    report = run(cases, "island_loop")
    tag = f"{'island_loop/loop':28}"
    lines = summary(report)
    assert f"{tag} island    n3 (y 14.910 to 18.090 um) closed, tied to n3  " \
        "PASS" in lines
    assert f"{tag} dummies   row 3 in island n3 (y 16.000 to 17.000 um) " \
        "left dummy, right dummy  PASS" in lines
    assert f"{tag} spacing   row 3 in island n3 widest gap 1.100 um at x " \
        "2.500 um, must be at most 1.500 um  PASS" in lines
    assert lines_of(report, "ring") == [f"{tag} ring      closed, tied to "
                                        "vss  PASS"]
    assert len(lines_of(report, "island")) == 5


def test_island_row_without_dummy(cases):
    result = only_set(run(cases, "island_no_dummy"))
    assert_only(result, ["dummies"])
    rows = [island.rows[0] for island in result.islands]
    assert [(r.left_dummy, r.right_dummy) for r in rows] == \
        [(True, True)] * 4 + [(True, False)]


def test_island_dummy_on_rail_is_missing(cases):
    report = run(cases, "island_dummy_on_rail")
    result = only_set(report)
    assert_only(result, ["dummies"])
    row = result.islands[2].rows[0]
    assert not row.left_dummy and row.right_dummy
    line, = [line for line in lines_of(report, "dummies")
             if line.endswith("FAIL")]
    assert "row 3 in island n3 (y 16.000 to 17.000 um) left missing, " \
        "right dummy" in line


def test_island_with_cut_ring_is_not_found(cases):
    # The cut ring still ties its well to n1, so only the islands fail.
    report = run(cases, "island_ring_gap")
    result = only_set(report)
    assert_only(result, ["islands"])
    fault = "m2b: 2 devices in no ring tied to n1"
    assert result.island_faults == [fault]
    island = result.islands[1]
    assert (island.body, island.closed, island.ring) == ("n1", False, False)
    assert island.faults == [fault]
    assert island.rows[0].left_dummy and island.rows[0].right_dummy
    line = lines_of(report, "island")[1]
    assert line.endswith(f"n1 (y 8.000 to 9.000 um) not found, {fault}  "
                         "FAIL")


def test_island_without_ring_fails(cases):
    # Without its tap the well of the lower n1 island floats, so the
    # bodies of its m2b units fail as well, and no centroid is judged
    # while a member fails.
    result = only_set(run(cases, "island_no_ring"))
    assert_only(result, ["members", "centroid", "islands"])
    assert result.member_faults == {"m2b": "body on an unlabelled net"}
    assert result.island_faults == ["m2b: 2 devices in no ring tied to n1"]
    assert not result.islands[1].closed


def test_island_ring_tied_to_nothing(cases):
    # The untied ring leaves its well, and so the m2b bodies, floating.
    report = run(cases, "island_ring_floating")
    result = only_set(report)
    assert_only(result, ["members", "centroid", "islands"])
    assert result.member_faults == {"m2b": "body on an unlabelled net"}
    island = result.islands[1]
    assert island.closed and island.faults == ["tied to no labelled net"]
    line = lines_of(report, "island")[1]
    assert line.endswith("n1 (y 6.910 to 10.090 um) closed, but tied to no "
                         "labelled net  FAIL")


def test_island_set_without_outer_ring(cases):
    report = run(cases, "island_no_outer_ring")
    result = only_set(report)
    assert_only(result, ["ring"])
    line, = lines_of(report, "ring")
    assert "not found" in line and line.endswith("FAIL")
    assert all(line.endswith("PASS") for line in lines_of(report, "island"))


def test_outer_ring_over_well_fails(cases):
    result = only_set(run(cases, "island_outer_over_well"))
    assert_only(result, ["ring"])
    assert result.ring_faults == ["reaches into nwell"]


def test_joined_wells_tie_two_bodies(cases):
    # The bridge joins the wells of the bottom vdd and n1 islands, so n1
    # and vdd are one net. Every terminal of the n1 and vdd dummies then
    # carries both labels, which makes them m1b units and leaves no dummy
    # in those rows.
    result = only_set(run(cases, "island_wells_joined"))
    assert not result.islands_ok and not result.passed
    assert result.members_ok and result.nets_ok and result.ring
    for island in result.islands:
        if island.body == "n3":
            assert island.ring
        else:
            assert island.closed and not island.ring
            assert island.ring_nets == ["n1", "vdd"]
            assert island.faults[0].startswith("tied to n1, vdd, not to ")
    assert "m2b: 4 devices in no ring tied to n1" in result.island_faults


def test_island_member_with_wrong_body(cases):
    # The sidecar puts m1a on body n1, the layout on n3.
    report = run(cases, "island_wrong_body")
    result = only_set(report)
    assert not result.members_ok and not result.passed
    assert result.member_faults == {"m1a": "body on n3"}
    line, = lines_of(report, "members")
    assert "m1a 2 (body on n3), m1b 4, m2b 4" in line and \
        line.endswith("FAIL")
    assert result.island_faults == ["m1a: 2 devices in no ring tied to n1"]
    assert result.islands[2].faults == ["tied to n3, not to n1"]


@pytest.mark.parametrize("name, pair", [
    ("island_m1b_far", ["m1a", "m1b"]),
    ("island_m2b_far", ["m1a", "m2b"]),
])
def test_island_worst_offset_is_the_larger_one(cases, name, pair):
    # m1b and m2b units are moved 20 nm and 10 nm left, or the other way
    # round, across all their islands.
    result = only_set(run(cases, name))
    assert result.worst_pair == pair
    assert result.worst_offset == pytest.approx(0.020, abs=1e-9)
    assert_only(result, ["centroid"])


@pytest.mark.parametrize("name", ["island_outer_pair_inside",
                                  "island_outer_pair_outside"])
def test_floating_ring_beside_outer_ring(cases, name):
    result = only_set(run(cases, name))
    assert result.ring and result.ring_nets == ["vss"]
    assert result.ring_faults == []
    assert_only(result, [])


def test_cli_island_report(cases, tmp_path):
    gds, sidecar = cases["island_ring_gap"]
    report = tmp_path / "islands.json"
    result = run_cli(gds, sidecar, "--report", report)
    assert result.returncode == 1
    data = json.loads(report.read_text())["reports"][0]["sets"][0]
    assert [island["body"] for island in data["islands"]] == ISLAND_BODIES
    assert data["islands"][1]["closed"] is False
    assert data["islands"][0]["rows"][0]["left_dummy"] is True


# ---------------------------------------------------------------------------
# Island sidecar errors
# ---------------------------------------------------------------------------

def edited_island_sidecar(cases, tmp_path, edit):
    data = json.loads(cases["island_loop"][1].read_text())
    edit(data)
    path = tmp_path / "edited.match.json"
    path.write_text(json.dumps(data))
    return path


def island_member(data, number):
    return data["sets"][0]["members"][number]


@pytest.mark.parametrize("edit, message", [
    (lambda data: island_member(data, 1).pop("body"),
     "gives a body to some members only, not to m1b"),
    (lambda data: data["sets"][0].update(device="nmos"),
     r"only a pmos set can have \(an nmos island needs a deep n-well\)"),
    (lambda data: island_member(data, 0).update(body="n9"),
     "names net 'n9', which no label"),
    (lambda data: island_member(data, 0).update(body=["n3"]),
     "has a net that is not a string"),
])
def test_bad_island_sidecar(cases, tmp_path, edit, message):
    path = edited_island_sidecar(cases, tmp_path, edit)
    with pytest.raises(MatchingInputError, match=message):
        check(cases["island_loop"][0], path, KIT)


def test_garbled_island_sidecar(cases, tmp_path):
    path = tmp_path / "garbled.match.json"
    path.write_text(cases["island_loop"][1].read_text()[:-40])
    with pytest.raises(MatchingInputError, match="not valid JSON"):
        check(cases["island_loop"][0], path, KIT)


def test_cli_nmos_island_set(cases, tmp_path):
    path = edited_island_sidecar(
        cases, tmp_path, lambda data: data["sets"][0].update(device="nmos"))
    result = run_cli(cases["island_loop"][0], path)
    assert result.returncode == 2
    assert "only a pmos set" in result.stderr
    assert result.stdout.splitlines()[-1] == "MATCHING FAIL"


# ---------------------------------------------------------------------------
# Resistor sets
# ---------------------------------------------------------------------------
# Segments of the resistor cases are 350 nm wide at a pitch of 830 nm, so
# neighbouring bodies are 480 nm apart, and each body runs from y = 0 to
# 4000 nm.

def test_resistor_abba_passes(cases):
    report = run(cases, "res_abba")
    result = only_set(report)
    assert result.passed
    assert result.device == "res"
    assert result.devices == {"a": 2, "b": 2}
    assert result.member_faults == {}
    assert len(result.rows) == 1
    assert result.rows[0].left_dummy and result.rows[0].right_dummy
    assert result.rows[0].widest_gap == pytest.approx(0.480, abs=1e-9)
    assert result.ring and result.ring_nets == ["vss"]
    assert result.nets == ["vss", "ea", "eb", "pa", "pb"] and result.nets_ok
    line, = lines_of(report, "members")
    assert "segments a 2, b 2" in line and line.endswith("PASS")


def test_resistor_abba_centroid_matches_body_positions(cases):
    # A bodies sit in slots 1 and 4, B bodies in slots 2 and 3. A body
    # starts 830 nm * slot in x and is 350 nm wide, so its centre lies at
    # 830 * slot + 175 nm, and halfway up its 4000 nm length.
    a_x = ((830 * 1 + 175) + (830 * 4 + 175)) / 2
    b_x = ((830 * 2 + 175) + (830 * 3 + 175)) / 2
    assert (a_x, b_x) == (2250, 2250)
    result = only_set(run(cases, "res_abba"))
    for name, expected_x in (("a", a_x), ("b", b_x)):
        x, y = result.centroids[name]
        assert abs(x * 1000 - expected_x) < 1
        assert abs(y * 1000 - 2000) < 1
    assert result.worst_offset == 0


def test_resistor_two_rows_pass(cases):
    result = only_set(run(cases, "res_two_rows"))
    assert result.passed
    assert result.devices == {"a": 4, "b": 4}
    assert len(result.rows) == 2


def test_resistor_abab_fails_on_centroid(cases):
    # A in slots 1 and 3, B in slots 2 and 4, one pitch of 830 nm apart
    result = only_set(run(cases, "res_abab"))
    assert result.members_ok and result.dummies_ok and result.ring
    assert result.worst_offset == pytest.approx(0.830, abs=1e-9)
    assert not result.centroid_ok and not result.passed


def test_resistor_one_grid_step_fails_and_half_step_passes(cases):
    moved = only_set(run(cases, "res_shift_a"))
    assert moved.worst_offset == pytest.approx(0.005, abs=1e-9)
    assert not moved.centroid_ok and not moved.passed

    half = only_set(run(cases, "res_shift_one_a"))
    assert half.worst_offset == pytest.approx(0.0025, abs=1e-9)
    assert half.centroid_ok and half.passed


@pytest.mark.parametrize("name, pair", [
    ("res_spread_a_far", ["a", "c"]),
    ("res_spread_b_far", ["b", "c"]),
])
def test_resistor_worst_offset_is_the_larger_one(cases, name, pair):
    result = only_set(run(cases, name))
    assert result.worst_pair == pair
    assert result.worst_offset == pytest.approx(0.020, abs=1e-9)
    assert not result.centroid_ok


@pytest.mark.parametrize("name, left, right, left_gap, right_gap", [
    ("res_abba", True, True, 0.480, 0.480),
    ("res_no_left_dummy", False, True, None, 0.480),
    ("res_no_right_dummy", True, False, 0.480, None),
    ("res_dummy_split", False, True, 0.480, 0.480),
    ("res_dummy_off_rail", False, True, 0.480, 0.480),
    ("res_left_dummy_at_reach", True, True, 1.500, 0.480),
    ("res_left_dummy_past_reach", False, True, 1.505, 0.480),
    ("res_right_dummy_at_reach", True, True, 0.480, 1.500),
    ("res_right_dummy_past_reach", True, False, 0.480, 1.505),
])
def test_resistor_dummies(cases, name, left, right, left_gap, right_gap):
    report = run(cases, name)
    result = only_set(report)
    row = result.rows[0]
    assert result.members_ok and result.centroid_ok
    assert (row.left_dummy, row.right_dummy) == (left, right)
    for gap, expected in ((row.left_gap, left_gap),
                          (row.right_gap, right_gap)):
        if expected is None:
            assert gap is None
        else:
            assert gap == pytest.approx(expected, abs=1e-9)
    assert result.dummies_ok == (left and right)
    assert result.passed == (left and right)
    line, = lines_of(report, "dummies")
    assert line.endswith("PASS" if left and right else "FAIL")


def test_dummy_on_two_rail_islands_is_no_dummy(cases):
    # Both heads carry the label vss, but on two nets.
    result = only_set(run(cases, "res_dummy_rail_island"))
    assert result.split_nets == {"vss": 2}
    assert not result.rows[0].left_dummy and result.rows[0].right_dummy
    assert not result.dummies_ok and not result.passed


def test_resistor_far_dummy_is_reported_missing(cases):
    line, = lines_of(run(cases, "res_left_dummy_past_reach"), "dummies")
    assert "left missing (next segment 1.505 um away)" in line


@pytest.mark.parametrize("name, widest, contiguous", [
    ("res_row_apart", 1.310, True),
    ("res_row_split", 2.140, False),
])
def test_resistor_gap_inside_row(cases, name, widest, contiguous):
    report = run(cases, name)
    result = only_set(report)
    row = result.rows[0]
    assert row.left_dummy and row.right_dummy and result.centroid_ok
    assert row.widest_gap == pytest.approx(widest, abs=1e-9)
    assert row.widest_at == pytest.approx(2.010, abs=1e-9)
    assert row.contiguous == contiguous and result.passed == contiguous
    line, = lines_of(report, "spacing")
    assert f"widest gap {widest:.3f} um at x 2.010 um" in line


@pytest.mark.parametrize("name, text, faults", [
    ("res_no_ring", "not found", []),
    ("res_ring_gap", "not found", []),
    ("res_ring_floating", "closed, but tied to no labelled net",
     ["tied to no labelled net"]),
    ("res_ring_on_end", "closed, but tied to ea, not to the rail vss",
     ["tied to ea, not to the rail vss"]),
])
def test_resistor_ring_fault_fails(cases, name, text, faults):
    report = run(cases, name)
    result = only_set(report)
    assert result.members_ok and result.centroid_ok and result.dummies_ok
    assert not result.ring and not result.passed
    assert result.ring_faults == faults
    line, = lines_of(report, "ring")
    assert text in line and line.endswith("FAIL")


@pytest.mark.parametrize("name, fault", [
    ("res_open_strap", "open after the segment at (1.005, 2.000) um"),
    ("res_branch", "branches after the segment at (1.005, 2.000) um"),
    ("res_labelled_node", "joins am after the segment at (1.005, 2.000) um"),
    ("res_parallel", "branches into 2 chains at ea"),
])
def test_resistor_chain_fault_fails(cases, name, fault):
    report = run(cases, name)
    result = only_set(report)
    assert result.devices == {"a": 0, "b": 2}
    assert result.member_faults == {"a": fault}
    assert not result.members_ok and not result.passed
    line, = lines_of(report, "members")
    assert f"segments a 0 ({fault}), b 2" in line and line.endswith("FAIL")


def test_resistors_sharing_an_end_are_told_apart(cases):
    result = only_set(run(cases, "res_shared_end"))
    assert result.devices == {"a": 2, "b": 2}
    assert result.member_faults == {}
    assert result.passed


def test_resistor_body_without_heads_stops_the_check(cases, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cases["res_abba"][0]))
    top = layout.top_cell()
    layers = yaml.safe_load(KIT.read_text())["gds_layers"]
    for name, box in (("poly", (20000, 0, 20350, 4000)),
                      ("polyres", (19900, -100, 20450, 4100))):
        top.shapes(layout.layer(*layers[name])).insert(kdb.Box(*box))
    gds = tmp_path / "res_abba.gds"
    layout.write(str(gds))
    with pytest.raises(MatchingInputError, match="resistor shape ignored"):
        check(gds, cases["res_abba"][1], KIT)


def edited_resistor_sidecar(cases, tmp_path, edit):
    data = json.loads(cases["res_abba"][1].read_text())
    edit(data)
    path = tmp_path / "edited.match.json"
    path.write_text(json.dumps(data))
    return path


def first_resistor(data):
    return data["sets"][0]["members"][0]


@pytest.mark.parametrize("edit, message", [
    (lambda data: first_resistor(data).pop("ends"), "lacks ends"),
    (lambda data: first_resistor(data).update(ends=["ea"]),
     "two distinct net names"),
    (lambda data: first_resistor(data).update(ends=["ea", "ea"]),
     "two distinct net names"),
    (lambda data: first_resistor(data).update(ends=["ea", "eb", "pa"]),
     "two distinct net names"),
    (lambda data: first_resistor(data).update(ends="ea eb"),
     "two distinct net names"),
    (lambda data: first_resistor(data).update(ends=["ea", 5]),
     "two distinct net names"),
    (lambda data: first_resistor(data).update(gate="vg"), "unknown keys gate"),
    (lambda data: first_resistor(data).update(body="vss"),
     "unknown keys body"),
    (lambda data: data["sets"][0].update(device="resistor"),
     "unknown device type 'resistor'"),
    (lambda data: data["sets"][0]["members"][1].update(name="a"),
     "repeats member 'a'"),
    (lambda data: data["sets"][0]["members"][1].update(ends=["eb", "ea"]),
     "segment at .* matches members 'a' and 'b'"),
    (lambda data: first_resistor(data).update(ends=["ea", "e9"]), "'e9'"),
])
def test_bad_resistor_sidecar(cases, tmp_path, edit, message):
    path = edited_resistor_sidecar(cases, tmp_path, edit)
    with pytest.raises(MatchingInputError, match=message):
        check(cases["res_abba"][0], path, KIT)


def test_garbled_resistor_sidecar(cases, tmp_path):
    path = tmp_path / "garbled.match.json"
    path.write_text(cases["res_abba"][1].read_text()[:-30])
    with pytest.raises(MatchingInputError, match="not valid JSON"):
        check(cases["res_abba"][0], path, KIT)


def test_missing_resistor_gds(cases, tmp_path):
    with pytest.raises(MatchingInputError, match="res_missing.gds"):
        check(tmp_path / "res_missing.gds", cases["res_abba"][1], KIT)


def test_cli_resistor_cases(cases):
    assert run_cli(*cases["res_abba"]).returncode == 0
    result = run_cli(*cases["res_abab"])
    assert result.returncode == 1
    assert "res_abab/resistors" in result.stdout
    assert result.stdout.splitlines()[-1] == "MATCHING FAIL"


# ---------------------------------------------------------------------------
# Built resistor array
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    # Magic and the kit must be present; a missing tool fails here.
    subprocess.run(["make", "-s", "sky130A"], cwd=ROOT, check=True)
    return BUILD


def test_built_resistor_array_passes(built):
    gds = built / "resistor_array_test.gds"
    sidecar = built / "resistor_array_test.match.json"
    report = check(gds, sidecar, KIT)
    result = only_set(report)
    assert result.device == "res"
    assert result.devices == {"r0": 34, "r1": 42}
    assert len(result.rows) == 1
    assert result.rows[0].left_dummy and result.rows[0].right_dummy
    assert result.ring and result.ring_nets == ["vss"]
    assert result.worst_offset == 0
    assert report.passed, summary(report)


def test_built_resistor_array_extracts_every_segment(built):
    layers, _, _ = load_kit(KIT)
    extraction = Extraction(built / "resistor_array_test.gds",
                            "resistor_array_test", layers)
    segments = sorted((d for d in extraction.devices if d.kind == "res"),
                      key=lambda d: d.box.left)
    assert len(segments) == 78
    assert {d.box.width() for d in segments} == {350}
    steps = {b.box.left - a.box.left for a, b in zip(segments, segments[1:])}
    assert steps == {830}
    for dummy in (segments[0], segments[-1]):
        assert len(set(dummy.terminals)) == 1
        assert extraction.named(dummy.terminals[0], "vss")
    for end in ("ea", "eb", "pa", "pb"):
        touching = [d for d in segments if any(
            extraction.named(net, end) for net in d.terminals)]
        assert len(touching) == 1, end


@pytest.mark.parametrize("removed", ["left dummy", "right dummy", "ring"])
def test_built_resistor_array_fails_when_edited(built, tmp_path, removed):
    layout = kdb.Layout()
    layout.read(str(built / "resistor_array_test.gds"))
    top = layout.cell("resistor_array_test")
    top.flatten(True)
    layers = yaml.safe_load(KIT.read_text())["gds_layers"]
    if removed == "ring":
        top.shapes(layout.layer(*layers["tap"])).clear()
    else:
        poly = top.shapes(layout.layer(*layers["poly"]))
        strips = sorted(poly.each(), key=lambda shape: shape.bbox().left)
        poly.erase(strips[0 if removed == "left dummy" else -1])
    gds = tmp_path / "resistor_array_test.gds"
    layout.write(str(gds))
    result = only_set(check(gds, built / "resistor_array_test.match.json",
                            KIT))
    row = result.rows[0]
    assert not result.passed
    assert result.ring == (removed != "ring")
    assert row.left_dummy == (removed != "left dummy")
    assert row.right_dummy == (removed != "right dummy")


# ---------------------------------------------------------------------------
# Built multi-well set
# ---------------------------------------------------------------------------
# multi_well_test holds the extractor loop in five islands, from the
# bottom n1, vdd, n3, vdd and n1. The centre island (n3) lies within
# y = -6 um to 6 um and every other island outside that band.

CENTRE_BAND = (-6.0, 6.0)


def edited_islands(built, tmp_path, edit):
    layout = kdb.Layout()
    layout.read(str(built / "multi_well_test.gds"))
    top = layout.cell("multi_well_test")
    top.flatten(True)
    layers = yaml.safe_load(KIT.read_text())["gds_layers"]

    def shapes(name):
        return top.shapes(layout.layer(*layers[name]))

    edit(shapes, layout.dbu)
    gds = tmp_path / "multi_well_test.gds"
    layout.write(str(gds))
    return only_set(check(gds, built / "multi_well_test.match.json", KIT))


def in_centre_band(box, dbu):
    return CENTRE_BAND[0] <= box.bottom * dbu and box.top * dbu <= CENTRE_BAND[1]


def test_built_islands_pass(built):
    result = only_set(check(built / "multi_well_test.gds",
                            built / "multi_well_test.match.json", KIT))
    assert result.passed
    assert [island.body for island in result.islands] == \
        ["n1", "vdd", "n3", "vdd", "n1"]
    assert result.devices == {"m1a": 2, "m1b": 8, "m2b": 8}
    assert result.worst_offset == 0
    assert result.ring and result.ring_nets == ["vss"]


def remove_centre_dummy(shapes, dbu):
    poly = shapes("poly")
    gates = [shape for shape in poly.each()
             if in_centre_band(shape.bbox(), dbu)]
    left = min(shape.bbox().left for shape in gates)
    for shape in [s for s in gates if s.bbox().left == left]:
        poly.erase(shape)


def remove_centre_ring(shapes, dbu):
    tap = shapes("tap")
    for shape in [s for s in tap.each() if in_centre_band(s.bbox(), dbu)]:
        tap.erase(shape)


def remove_outer_ring(shapes, dbu):
    tap = shapes("tap")
    wells = kdb.Region(shapes("nwell"))
    outer = kdb.Region(tap).not_interacting(wells)
    assert not outer.is_empty()
    for shape in [s for s in tap.each()
                  if not kdb.Region(s.polygon).interacting(outer).is_empty()]:
        tap.erase(shape)


def test_built_island_without_a_dummy_fails(built, tmp_path):
    result = edited_islands(built, tmp_path, remove_centre_dummy)
    centre = result.islands[2]
    assert centre.body == "n3"
    assert not centre.rows[0].left_dummy and centre.rows[0].right_dummy
    assert result.islands_ok and result.ring and result.centroid_ok
    assert not result.dummies_ok and not result.passed


def test_built_island_without_its_ring_fails(built, tmp_path):
    result = edited_islands(built, tmp_path, remove_centre_ring)
    assert [island.ring for island in result.islands if island.body == "n3"] \
        == [False]
    assert all(island.ring for island in result.islands
               if island.body != "n3")
    assert result.ring and not result.islands_ok and not result.passed


def test_built_islands_without_the_outer_ring_fail(built, tmp_path):
    result = edited_islands(built, tmp_path, remove_outer_ring)
    assert all(island.ring for island in result.islands)
    assert not result.ring and not result.passed


# ---------------------------------------------------------------------------
# Input errors
# ---------------------------------------------------------------------------

def edited_sidecar(cases, tmp_path, edit):
    data = json.loads(cases["abba"][1].read_text())
    edit(data)
    path = tmp_path / "edited.match.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_gds(cases, tmp_path):
    with pytest.raises(MatchingInputError, match="missing.gds"):
        check(tmp_path / "missing.gds", cases["abba"][1], KIT)


def test_missing_sidecar(cases, tmp_path):
    with pytest.raises(MatchingInputError, match="missing.match.json"):
        check(cases["abba"][0], tmp_path / "missing.match.json", KIT)


def test_garbled_sidecar(cases, tmp_path):
    path = tmp_path / "garbled.match.json"
    path.write_text('{"cell": "abba", "sets": [')
    with pytest.raises(MatchingInputError, match="not valid JSON"):
        check(cases["abba"][0], path, KIT)


def test_net_without_label(cases, tmp_path):
    def edit(data):
        data["sets"][0]["members"][0]["drain"] = "d9"
    path = edited_sidecar(cases, tmp_path, edit)
    with pytest.raises(MatchingInputError, match="'d9'"):
        check(cases["abba"][0], path, KIT)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["sets"][0].update(device="bjt"), "unknown device"),
    (lambda data: data["sets"][0].update(members=[]), "no members"),
    (lambda data: data.update(sets=[]), "no matched sets"),
    (lambda data: data.update(cell="nocell"), "no cell 'nocell'"),
    (lambda data: data["sets"][0]["members"][0].update(drian="d0"),
     "unknown keys"),
    (lambda data: data["sets"][0]["members"][1].update(drain="d0"),
     "matches members"),
    (lambda data: data["sets"][0]["members"][1].update(name="a"),
     "repeats member 'a'"),
    (lambda data: data["sets"].append(dict(data["sets"][0])),
     "repeats set 'mirror'"),
])
def test_bad_sidecar(cases, tmp_path, edit, message):
    path = edited_sidecar(cases, tmp_path, edit)
    with pytest.raises(MatchingInputError, match=message):
        check(cases["abba"][0], path, KIT)


def test_kit_without_layers(cases, tmp_path):
    kit = tmp_path / "nokit.yaml"
    kit.write_text("kit: nokit\ngrid: 5\ngds_layers:\n  diff: [65, 20]\n")
    with pytest.raises(MatchingInputError, match="gds_layers lacks"):
        check(cases["abba"][0], cases["abba"][1], kit)


@pytest.mark.parametrize("reach", [None, "1500", 0, -5, True])
def test_kit_without_dummy_reach(cases, tmp_path, reach):
    data = yaml.safe_load(KIT.read_text())
    if reach is None:
        del data["rules"]["dummy_reach"]
    else:
        data["rules"]["dummy_reach"] = reach
    kit = tmp_path / "reachless.yaml"
    kit.write_text(yaml.safe_dump(data))
    with pytest.raises(MatchingInputError,
                       match=r"reachless\.yaml: rules lack dummy_reach"):
        check(cases["abba"][0], cases["abba"][1], kit)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_pass_writes_report(cases, tmp_path):
    gds, sidecar = cases["abba"]
    report = tmp_path / "abba.json"
    result = run_cli(gds, sidecar, "--report", report)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "MATCHING PASS"
    data = json.loads(report.read_text())
    assert data["passed"] and data["reports"][0]["sets"][0]["ring"]


def test_cli_fail(cases):
    result = run_cli(*cases["abba_no_ring"])
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "MATCHING FAIL"


@pytest.mark.parametrize("fault", ["missing_gds", "missing_sidecar",
                                   "garbled_sidecar", "unlabelled_net",
                                   "repeated_member", "garbled_gds"])
def test_cli_input_error(cases, tmp_path, fault):
    gds, sidecar = cases["abba"]
    bad = tmp_path / f"{fault}.bad"
    if fault == "garbled_sidecar":
        bad.write_text(sidecar.read_text()[:-20])
    elif fault == "unlabelled_net":
        bad.write_text(sidecar.read_text().replace('"d1"', '"d9"'))
    elif fault == "repeated_member":
        bad.write_text(sidecar.read_text().replace('"b"', '"a"'))
    elif fault == "garbled_gds":
        bad.write_bytes(gds.read_bytes()[:100])
    args = (bad, sidecar) if fault.endswith("gds") else (gds, bad)
    result = run_cli(*args)
    assert result.returncode == 2
    assert str(bad) in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert result.stdout.splitlines()[-1] == "MATCHING FAIL"


def test_cli_all(tmp_path):
    folder = tmp_path / "build"
    matching_cases.build("abba", folder)
    matching_cases.build("cascode", folder)
    assert run_cli("--all", folder).returncode == 0

    matching_cases.build("abba_no_left_dummy", folder)
    result = run_cli("--all", folder)
    assert result.returncode == 1
    assert "abba_no_left_dummy/mirror" in result.stdout


def test_cli_all_without_sidecars(tmp_path):
    result = run_cli("--all", tmp_path)
    assert result.returncode == 2
    assert "no *.match.json" in result.stderr


def test_gate_without_diffusion_terminals_stops_the_check(cases, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cases["abba"][0]))
    top = layout.top_cell()
    layers = yaml.safe_load(KIT.read_text())["gds_layers"]
    for name, box in (("diff", (60000, 0, 61000, 1000)),
                      ("poly", (59800, -200, 61200, 1200)),
                      ("nsdm", (59700, -300, 61300, 1300))):
        top.shapes(layout.layer(*layers[name])).insert(kdb.Box(*box))
    gds = tmp_path / "abba.gds"
    layout.write(str(gds))
    with pytest.raises(MatchingInputError, match="touches no diffusion"):
        check(gds, cases["abba"][1], KIT)
