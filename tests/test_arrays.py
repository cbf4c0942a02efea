# ---------------------------------------------------------------------------
# test_arrays.py  trim array and resistor array generators
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest
import yaml

from angtrim.blockspec import load_block
from angtrim.cells import build_cell
from angtrim.devices import segment_body
from angtrim.kit import load_kit
from angtrim.primitives import centroid_sequence, series_nets, trim_rows

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks" / "sky130A"


def block_file(name):
    return yaml.safe_load((BLOCKS / f"{name}.yaml").read_text())


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


# ---------------------------------------------------------------------------
# Test cells against the circuit
# ---------------------------------------------------------------------------

def test_trim_test_cell_is_the_ptat_generators_trim():
    cell = block_file("trim_array_test")
    gamma = block_file("ptat_generator")["sets"]["gamma"]
    assert cell["unit"] == gamma["unit"]
    assert cell["ratios"] == [gamma["ratios"]["mg30"]]
    assert cell["trim_bits"] == block_file("ptat_generator")["trim_bits"]


def test_resistor_test_cell_holds_rext_and_r27():
    cell = block_file("resistor_array_test")
    rext = block_file("vth_extractor")["resistors"]["rext"]
    r27 = block_file("ptat_generator")["resistors"]["r27"]
    assert cell["unit"]["w"] == rext["w"] == r27["w"]
    segment = cell["unit"]["l"]
    assert [count * segment for count in cell["ratios"]] == [rext["l"], r27["l"]]


# ---------------------------------------------------------------------------
# Trim array
# ---------------------------------------------------------------------------

def test_trim_row_is_a_palindrome_with_bit_zero_in_the_middle():
    names = ["base", "b0", "b1", "b2"]
    sequence = centroid_sequence(names, [2, 1, 2, 4])
    assert sequence == sequence[::-1]
    assert sequence[len(sequence) // 2] == "b0"
    assert sequence.count("b0") == 1


def point_image(sequences):
    return [row[::-1] for row in sequences[::-1]]


@pytest.mark.parametrize("rows", [1, 3, 5])
def test_trim_rows_share_one_centre(rows):
    names = ["base", "b0", "b1", "b2", "b3", "b4", "b5"]
    counts = [2, 1, 2, 4, 8, 16, 32]
    sequences = trim_rows(names, counts, rows)
    assert len(sequences) == rows
    assert sequences == point_image(sequences)
    middle = sequences[rows // 2]
    assert middle == middle[::-1] and middle[len(middle) // 2] == "b0"
    for name, count in zip(names, counts):
        assert sum(row.count(name) for row in sequences) == count
    lengths = {len(row) for row in sequences}
    assert all((a - b) % 2 == 0 for a in lengths for b in lengths)


def test_three_trim_rows_are_balanced():
    names = ["base", "b0", "b1", "b2", "b3", "b4", "b5"]
    sequences = trim_rows(names, [2, 1, 2, 4, 8, 16, 32], 3)
    assert [len(row) for row in sequences] == [21, 23, 21]


def test_even_row_count_has_no_centre():
    with pytest.raises(ValueError, match="odd number of rows"):
        trim_rows(["base", "b0"], [2, 1], 2)


def test_trim_cell_has_every_unit_and_its_dummies(kit):
    block = load_block(BLOCKS / "trim_array_test.yaml")
    cell = build_cell(kit, block)
    gates = [s for s in cell.shapes if s.layer == "poly"]
    assert len(gates) == 2 + 63 + 2 * block.rows
    (matched,) = cell.matched_sets
    assert [m["gate"] for m in matched.members] == ["g"] + [f"t{k}" for k in range(6)]


def test_pmos_trim_array_sits_in_its_well(kit, tmp_path):
    text = (BLOCKS / "trim_array_test.yaml").read_text()
    block = tmp_path / "trim_array_test.yaml"
    block.write_text(text.replace("device:     nmos", "device:     pmos")
                     .replace("rail:       vss", "rail:       vdd\n  substrate:  vss")
                     .replace("pins:       [vss,", "pins:       [vdd, vss,"))
    cell = build_cell(kit, load_block(block))
    wells = [s.rect for s in cell.shapes if s.layer == "nwell"]
    taps = {s.layer for s in cell.shapes if s.layer in ("ntap", "ptap")}
    diffusion = [s.rect for s in cell.shapes if s.layer == "pdiff"]
    assert len(wells) == 1 and taps == {"ntap", "ptap"}
    assert all(wells[0].x1 < d.x1 and d.x2 < wells[0].x2 for d in diffusion)


# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count, heads", [
    (1, [("a", "b")]),
    (3, [("a", "r_s0"), ("r_s1", "r_s0"), ("r_s1", "b")]),
    (4, [("a", "r_s0"), ("r_s1", "r_s0"), ("r_s1", "r_s2"), ("b", "r_s2")]),
])
def test_series_straps_alternate_sides(count, heads):
    assert series_nets("r", count, ("a", "b")) == heads


def test_segment_body_leaves_the_head_share(kit):
    # the extraction counts 80 nm of each head, so 50 um is drawn 49.84 um
    assert segment_body(kit, 50000) == 49840
    assert segment_body(kit, 660) == 500
    with pytest.raises(ValueError, match="below the kit minimum"):
        segment_body(kit, 650)
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        segment_body(kit, 50005)


def test_resistor_row_ends_in_dummies(kit):
    cell = build_cell(kit, load_block(BLOCKS / "resistor_array_test.yaml"))
    heads = sorted((c.rect.x1, c.rect.y1, c.net) for c in cell.contacts
                   if c.kind == "xres_route0")
    assert len(heads) == 2 * (34 + 42 + 2)
    assert [net for _, _, net in heads[:2] + heads[-2:]] == ["vss"] * 4
    assert all(net != "vss" for _, _, net in heads[2:-2])


def test_resistors_may_share_an_end(kit, tmp_path):
    # two resistors from one supply, as R_ext and R27 are
    text = (BLOCKS / "resistor_array_test.yaml").read_text()
    block = tmp_path / "resistor_array_test.yaml"
    block.write_text(text.replace("[[ea, eb], [pa, pb]]", "[[ea, eb], [ea, pb]]")
                     .replace("[vss, ea, eb, pa, pb]", "[vss, ea, eb, pb]")
                     .replace("ratios:     [34, 42]", "ratios:     [4, 6]"))
    cell = build_cell(kit, load_block(block))
    tracks = [s for s in cell.shapes if s.layer == "route1" and s.net == "ea"]
    assert len(tracks) == 1


def test_extracted_segments_have_the_schematic_length():
    subprocess.run(["make", "-s", "sky130A"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/vthref_sky130.toml",
                    "resistor_array_test"], cwd=ROOT, check=True,
                   capture_output=True)
    extracted = (ROOT / "build" / "extracted" /
                 "resistor_array_test.spice").read_text()
    schematic = (ROOT / "views" / "sky130A" /
                 "resistor_array_test.spice").read_text()
    drawn = re.findall(r"res_xhigh_po\S* .*?l=([0-9.]+)", extracted)
    wanted = re.findall(r"res_xhigh_po .*?l=([0-9.]+)", schematic)
    assert len(drawn) == len(wanted) + 2
    assert {float(value) for value in drawn} == {float(value) for value in wanted} == {50.0}
