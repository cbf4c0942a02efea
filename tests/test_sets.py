# ---------------------------------------------------------------------------
# test_sets.py  stacks, folded rows, matched arrays and well islands
# ---------------------------------------------------------------------------

from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import pytest
import yaml

from angtrim import build
from angtrim.blockspec import load_block
from angtrim.cells import build_cell
from angtrim.kit import load_kit
from angtrim.primitives import (fold_count, fold_rows, folded_stack,
                                island_order, long_l, matched_array,
                                row_length, strip_channels, unit_finger)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks" / "sky130A"
CASES = ROOT / "tests" / "cases" / "blocks"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def block_file(name):
    return yaml.safe_load((BLOCKS / f"{name}.yaml").read_text())


def case_file(case):
    (path,) = (CASES / case).glob("*.yaml")
    return path


def with_rule(kit, name, value):
    return replace(kit, rules={**kit.rules, name: value})


# ---------------------------------------------------------------------------
# Test cells against the circuits
# ---------------------------------------------------------------------------

def test_stacked_mirror_is_the_bias_sinks_and_cascodes():
    cell = block_file("stacked_mirror_test")
    sets = block_file("bias_distribution")["sets"]
    assert cell["unit"] == sets["sink"]["unit"]
    assert cell["stack"] == sets["sink"]["stack"]
    assert cell["ratios"] == list(sets["sink"]["ratios"].values())
    assert cell["cascode"] == sets["cascode"]["unit"]
    assert list(sets["cascode"]["ratios"].values()) == cell["ratios"]
    assert "stack" not in sets["cascode"]


def test_folded_stack_is_the_startup_load():
    cell = block_file("folded_stack_test")
    load = block_file("startup")["sets"]["load"]
    assert cell["unit"] == load["unit"] and cell["stack"] == load["stack"]
    assert cell["fingers"] == load["ratios"]["msu"] == 1


def test_multi_well_set_is_the_extractor_loop():
    cell = block_file("multi_well_test")
    loop = block_file("vth_extractor")["sets"]["loop"]
    assert cell["unit"] == loop["unit"]
    assert cell["ratios"] == loop["ratios"]
    bodies = {name: nets["body"] for name, nets in
              cell["nets"]["members"].items()}
    assert bodies == {"m1a": "n3", "m1b": "vdd", "m2b": "n1"}


# ---------------------------------------------------------------------------
# Folded rows
# ---------------------------------------------------------------------------
# A slot's place is (slot, row); the centre of R rows of S slots is
# ((S - 1) / 2, (R - 1) / 2).

def centroids(sequences):
    places = {}
    for row, sequence in enumerate(sequences):
        for slot, member in enumerate(sequence):
            if member:
                places.setdefault(member, []).append((slot, row))
    return {member: (Fraction(sum(x for x, _ in spots), len(spots)),
                     Fraction(sum(y for _, y in spots), len(spots)))
            for member, spots in places.items()}


@pytest.mark.parametrize("counts, rows", [
    ([2, 2, 2, 2, 2], 1), ([2, 2, 2, 2, 2], 2), ([2, 2, 2, 2, 2], 5),
    ([1, 2, 4, 6], 3), ([1, 2, 4, 6], 5), ([6, 4, 2, 1], 3),
    ([8, 8], 4), ([3, 8, 8, 2], 7),
])
def test_folded_rows_share_one_centre(counts, rows):
    names = [f"m{index}" for index in range(len(counts))]
    sequences = fold_rows(names, counts, rows)
    assert len(sequences) == rows
    assert len({len(sequence) for sequence in sequences}) == 1
    slots = len(sequences[0])
    for sequence, partner in zip(sequences, sequences[::-1]):
        assert sequence == partner[::-1]
    assert {name: sum(sequence.count(name) for sequence in sequences)
            for name in names} == dict(zip(names, counts))
    centre = (Fraction(slots - 1, 2), Fraction(rows - 1, 2))
    assert set(centroids(sequences).values()) == {centre}


def test_odd_member_sits_on_the_centre_of_the_middle_row():
    sequences = fold_rows(["ma", "mb", "mc", "md"], [1, 2, 4, 6], 3)
    middle = sequences[1]
    assert middle[len(middle) // 2] == "ma"
    assert sum(row.count("ma") for row in sequences) == 1


def test_balanced_rows():
    sequences = fold_rows(["ma", "mb", "mc", "md"], [1, 2, 4, 6], 3)
    filled = [len([m for m in row if m]) for row in sequences]
    assert filled == [4, 5, 4]


@pytest.mark.parametrize("counts, rows, text", [
    ([1, 3], 1, "members m0, m1 have odd unit counts"),
    ([1, 2, 3], 3, "members m0, m2 have odd unit counts"),
    ([1, 2], 2, "member m0 has an odd unit count"),
    ([2, 2], 0, "at least one row"),
    ([2, 2], 5, "4 units cannot fill 5 rows"),
])
def test_rows_that_cannot_share_a_centre(counts, rows, text):
    names = [f"m{index}" for index in range(len(counts))]
    with pytest.raises(ValueError, match=text):
        fold_rows(names, counts, rows)


def test_row_just_past_the_limit_folds(kit):
    unit = unit_finger("a", "vss", ["g"] * 3, "d")
    one_row = row_length(kit, unit, 10, 20000, 3)
    names = [f"m{index}" for index in range(5)]
    exact = with_rule(kit, "row_length_max", one_row)
    assert fold_count(exact, names, [2] * 5, unit, 20000, 3) == 1
    short = with_rule(kit, "row_length_max", one_row - 10)
    assert fold_count(short, names, [2] * 5, unit, 20000, 3) == 2


def test_two_odd_members_stop_the_row_count(kit):
    unit = unit_finger("a", "vss", ["g"], "d")
    with pytest.raises(ValueError, match="members ma, mb have odd"):
        fold_count(kit, ["ma", "mb"], [1, 3], unit, 3200, 1)


def test_fewest_rows_are_chosen_with_an_odd_member(kit):
    unit = unit_finger("a", "vss", ["g"] * 2, "d")
    names = ["ma", "mb", "mc", "md"]
    # an odd member skips two rows, which have no middle row
    two_rows = row_length(kit, unit, 7, 3200, 2)
    tight = with_rule(kit, "row_length_max", two_rows)
    assert fold_count(tight, names, [1, 2, 4, 6], unit, 3200, 2) == 3
    assert fold_count(tight, names, [2, 2, 4, 6], unit, 3200, 2) == 2


@pytest.mark.parametrize("rows, count, channels", [
    (5, 0, set()), (5, 2, {1, 2}), (5, 4, {0, 1, 2, 3}), (5, 1, None),
    (4, 1, {1}), (4, 3, {0, 1, 2}), (9, 2, {2, 5}), (2, 2, None),
])
def test_tap_strips_are_symmetric(rows, count, channels):
    assert strip_channels(rows, count) == channels


# ---------------------------------------------------------------------------
# Stacks
# ---------------------------------------------------------------------------

def gate_polys(cell, net):
    return [s.rect for s in cell.flattened().shapes
            if s.layer == "poly" and s.net == net]


def test_stacked_unit_has_one_strip_with_uncontacted_inner_nodes():
    finger = unit_finger("a", "s", ["g", "g", "g"], "d")
    assert finger.nets == ["s", "g", None, "g", None, "g", "d"]
    assert finger.terminal_sides == ["down", None, None, "up"]


def test_matched_array_draws_every_gate_of_every_stack(kit):
    members = {"ma": {"drain": "da", "gate": "ga", "source": "sa"},
               "mb": {"drain": "db", "gate": "gb", "source": "sb"}}
    cell, _, _ = matched_array(kit, "array", "nmos", 4000, 3200, members,
                               {"ma": 1, "mb": 4}, "vss", stack=3)
    assert len(gate_polys(cell, "ga")) == 3
    assert len(gate_polys(cell, "gb")) == 12
    names = [m["name"] for m in cell.matched_sets[0].members]
    assert names == ["ma", "mb"]


def test_folded_stack_keeps_every_gate_and_each_row_within_the_limit(kit):
    cell, _, _ = folded_stack(kit, "load", "pmos", 420, 20000, 60, "vdd",
                              "g", "d", "vdd")
    polys = gate_polys(cell, "g")
    assert len(polys) == 60
    rows = sorted({rect.y1 for rect in polys})
    assert len(rows) == 9
    for y in rows:
        diffusion = [s.rect for s in cell.shapes if s.layer == "pdiff"
                     and s.rect.y1 <= y + 1000 and s.rect.y2 >= y]
        span = max(r.x2 for r in diffusion) - min(r.x1 for r in diffusion)
        assert span <= kit.rule("row_length_max")
    per_row = sorted(sum(1 for r in polys if r.y1 == y) for y in rows)
    assert per_row == [6, 6, 6, 7, 7, 7, 7, 7, 7]


def test_each_fold_joins_two_rows_on_one_column(kit):
    cell, _, _ = folded_stack(kit, "load", "pmos", 420, 20000, 60, "vdd",
                              "g", "d", "vdd")
    for index in range(8):
        net = f"load_fold{index}"
        columns = [s for s in cell.shapes if s.layer == "route2"
                   and s.net == net]
        vias = [c for c in cell.contacts if c.kind == "route1_route2"
                and c.net == net]
        assert len(columns) == 1 and len(vias) == 2


def test_short_stack_stays_in_one_row(kit):
    cell, _, rails = long_l(kit, "short", "nmos", 1000, 20000, 1, "s", "g",
                            "d", "vss", stack=5)
    assert len(gate_polys(cell, "g")) == 5
    assert len({rect.y1 for rect in gate_polys(cell, "g")}) == 1


# ---------------------------------------------------------------------------
# Well islands
# ---------------------------------------------------------------------------

LOOP = {"m1a": {"body": "n3"}, "m1b": {"body": "vdd"}, "m2b": {"body": "n1"}}


def test_loop_islands_put_the_smallest_body_in_the_centre():
    order = island_order(LOOP, {"m1a": 2, "m1b": 8, "m2b": 8})
    assert order == [("n1", 2), ("vdd", 2), ("n3", 1), ("vdd", 2), ("n1", 2)]


@pytest.mark.parametrize("counts, centre, inner", [
    ({"m1a": 2, "m1b": 4, "m2b": 6}, "n3", "vdd"),
    ({"m1a": 6, "m1b": 4, "m2b": 2}, "n1", "vdd"),
    ({"m1a": 6, "m1b": 2, "m2b": 4}, "vdd", "n1"),
])
def test_island_order_picks_the_least_either_way(counts, centre, inner):
    order = island_order(LOOP, counts)
    assert order[2] == (centre, 1)
    assert order[1] == order[3] == (inner, 2)


def test_odd_member_takes_the_centre_island():
    order = island_order(LOOP, {"m1a": 2, "m1b": 8, "m2b": 7})
    assert order[2] == ("n1", 1)


@pytest.mark.parametrize("members, counts, text", [
    ({"a": {"body": "vdd"}, "b": {"body": "vdd"}}, {"a": 2, "b": 2},
     "two or more bodies"),
    (LOOP, {"m1a": 1, "m1b": 8, "m2b": 7}, "members m1a, m2b have odd"),
])
def test_islands_that_cannot_be_drawn(members, counts, text):
    with pytest.raises(ValueError, match=text):
        island_order(members, counts)


def test_islands_are_point_symmetric(kit):
    block = load_block(BLOCKS / "multi_well_test.yaml")
    cell = build_cell(kit, block)
    wells = sorted((s.rect for s in cell.shapes if s.layer == "nwell"),
                   key=lambda rect: -rect.y1)
    assert len(wells) == 5
    centres = [(rect.y1 + rect.y2) / 2 for rect in wells]
    gates = sorted({(s.rect.y1 + s.rect.y2) / 2 for s in cell.shapes
                    if s.layer == "pdiff"})
    assert len(gates) == 5
    assert gates[0] + gates[-1] == gates[1] + gates[-2] == 2 * gates[2]
    for upper, lower in zip(wells, wells[::-1]):
        assert upper.width == lower.width
    assert centres[0] > centres[1] > centres[2] > centres[3] > centres[4]
    space = min(upper.y1 - lower.y2 for upper, lower in zip(wells, wells[1:]))
    assert space >= kit.rule("nwell_space")


# ---------------------------------------------------------------------------
# Block files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, key", [
    ("array_two_odd", "ratios"),
    ("array_member_order", "nets.members"),
    ("array_member_nets", "nets.members.mb"),
    ("array_no_rows", "rows"),
    ("array_ratio_list", "ratios"),
    ("stack_on_pair", "stack"),
    ("cascode_on_long_l", "cascode"),
    ("inner_without_cascode", "nets.inner"),
    ("cascode_inner_short", "nets.inner"),
    ("cascode_without_gate", "nets.cascode_gate"),
])
def test_bad_set_stops_build(tmp_path, case, key, capsys):
    source = case_file(case)
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert message.count("error:") == 1
    assert str(source) in message and f"key '{key}'" in message
    assert not out.exists()


@pytest.mark.parametrize("case, text", [
    ("array_odd_even_rows", "member ma has an odd unit count"),
    ("island_one_body", "two or more bodies"),
    ("island_nmos", "a nmos set has no well"),
    ("stack_fingers_too_long", "only a single finger folds"),
])
def test_set_that_cannot_be_drawn_stops_build(tmp_path, case, text, capsys):
    source = case_file(case)
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert message.count("error:") == 1
    assert str(source) in message and text in message
    assert not out.exists()
