# ---------------------------------------------------------------------------
# test_area.py  drawn area of sets and blocks
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest
import yaml

from angtrim import area
from angtrim.area import BlockArea, SetArea, top_estimate, worst_overhead
from angtrim.blockspec import BlockError
from angtrim.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks" / "sky130A"
CASES = Path(__file__).resolve().parent / "cases" / "area"


@pytest.fixture(scope="module")
def report():
    return area.measure()


def find(report, block, name):
    for entry in report.blocks:
        if entry.name == block:
            return next(item for item in entry.sets if item.name == name)
    raise KeyError(block)


def copied(tmp_path, cell=None, change=None):
    """The block files in a folder of their own, one of them changed."""
    folder = tmp_path / "blocks"
    shutil.copytree(BLOCKS, folder)
    if change is not None:
        path = folder / f"{cell}.yaml"
        data = yaml.safe_load(path.read_text())
        change(data)
        path.write_text(yaml.safe_dump(data))
    return folder


def laid_out(name, sets_um2, drawn_um2):
    item = SetArea(name, "set", "long_l", "m 1", 1.0, sets_um2)
    return BlockArea(name, [item], drawn_um2)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_extractor_source_matches_hand_calculation(report):
    # MPB is two fingers of 5 um by 10 um between two dummies. The gate and
    # the source (vdd) have tracks below the row, the drain above, so pbias
    # also gets a jumper column on the right. An n-tap ring in its n-well
    # closes the set.
    rule = {name: value / 1000
            for name, value in load_kit("sky130A").rules.items()}
    terminal = rule["contact_size"] + 2 * rule["diff_contact_enclosure"]
    finger = 2 * terminal + 10.0                                  # 10.58
    row = 4 * finger + 3 * rule["diff_space"]                     # 43.22
    jumper = (rule["jumper_space"] + rule["via1_size"]
              + rule["route1_via1_enclosure"])                    # 0.72
    pad = (rule["poly_contact_diff_space"] + rule["contact_size"]
           + rule["poly_contact_enclosure"])                      # 0.55
    below = pad + rule["track_clearance"] + rule["track_pitch"] \
        + rule["track_width"]                                     # 1.56
    above = pad + rule["track_clearance"] + rule["track_width"]   # 1.04
    ring = 2 * (rule["ring_gap"] + rule["ring_width"]
                + rule["nwell_ntap_enclosure"])                   # 2.68
    hand = (row + jumper + ring) * (5.0 + below + above + ring)   # 479.3
    source = find(report, "vth_extractor", "source")
    assert source.form == "long_l"
    assert source.gate_um2 == pytest.approx(100.0)
    assert source.drawn_um2 == pytest.approx(hand, rel=0.03)


def test_gamma_is_drawn_as_the_trim_test_cell_is(report):
    # MG30 and the trim units are the 2 + 63 units of 1 um by 10 um of
    # trim_array_test, which sign-off measures at 5,996.6 um2 in three rows.
    # The block draws them in five rows of at most 200 um, so only the
    # order of magnitude is held.
    gamma = find(report, "ptat_generator", "gamma")
    assert gamma.form == "trim_array"
    assert gamma.gate_um2 == pytest.approx(650.0)
    assert 0.7 * 5996.6 < gamma.drawn_um2 < 1.3 * 5996.6


def test_laid_out_blocks_carry_their_overhead(report):
    blocks = {block.name: block for block in report.blocks}
    laid_out = ["vth_extractor", "startup", "ptat_generator", "opamp",
                "bias_distribution"]
    assert [name for name, block in blocks.items() if block.laid_out] == \
        laid_out + ["vthref"]
    assert report.overhead[1] == max(blocks[name].overhead for name in laid_out)
    assert report.overhead[1] > 1
    # the laid-out top cell is its own estimate
    assert report.top.parts == [("vthref", "drawn", blocks["vthref"].drawn_um2)]
    assert report.top.total_um2 > sum(blocks[name].drawn_um2 for name in laid_out)


def test_a_laid_out_top_cell_stands_for_its_blocks():
    blocks = [laid_out("a", 1000.0, 1500.0)]
    top = laid_out("top", 100.0, 2500.0)
    estimate = top_estimate(blocks + [top], 1.5, top=top)
    assert estimate.total_um2 == pytest.approx(2500.0)
    unplaced = BlockArea("top", [SetArea("top", "set", "long_l", "m 1",
                                         1.0, 100.0)])
    estimate = top_estimate(blocks + [unplaced], 1.5, top=unplaced)
    assert estimate.total_um2 == pytest.approx(1500.0 + 150.0)


# ---------------------------------------------------------------------------
# Budget and overhead
# ---------------------------------------------------------------------------

def test_just_past_the_budget_fails():
    top = top_estimate([laid_out("a", 30000.0, 40000.1)], 1.3)
    assert not top.passes
    assert top.margin_um2 == pytest.approx(-0.1)


def test_just_under_the_budget_passes():
    top = top_estimate([laid_out("a", 30000.0, 39999.9)], 1.3)
    assert top.passes
    assert top.margin_um2 == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_larger_overhead_is_taken_in_either_order(order):
    blocks = [laid_out("low", 1000.0, 1200.0), laid_out("high", 1000.0, 1500.0)]
    blocks = [blocks[index] for index in order]
    assert worst_overhead(blocks) == ("high", pytest.approx(1.5))
    unplaced = BlockArea("other", [SetArea("other", "set", "long_l", "m 1",
                                           1.0, 100.0)])
    top = top_estimate(blocks + [unplaced], worst_overhead(blocks)[1])
    assert top.parts[-1][2] == pytest.approx(150.0)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def test_missing_block_file_fails(tmp_path, capsys):
    folder = copied(tmp_path)
    (folder / "opamp.yaml").unlink()
    out = tmp_path / "area.rst"
    assert area.main(["--blocks", str(folder), "--out", str(out)]) == 1
    assert "cell 'opamp' has no block file" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_block_file_fails(tmp_path, capsys):
    folder = copied(tmp_path)
    shutil.copy(CASES / "garbled.yaml", folder / "ptat_generator.yaml")
    out = tmp_path / "area.rst"
    assert area.main(["--blocks", str(folder), "--out", str(out)]) == 1
    assert "ptat_generator.yaml: is not valid YAML" in capsys.readouterr().err
    assert not out.exists()


def test_set_that_fails_to_draw_stops(tmp_path):
    def narrow(data):
        data["sets"]["pair"]["unit"]["w"] = 0.3
    with pytest.raises(BlockError, match="set 'pair'"):
        area.measure(copied(tmp_path, "opamp", narrow))


def test_resistor_off_its_segment_stops(tmp_path):
    def longer(data):
        data["resistors"]["r27"]["l"] = 2125.0
    with pytest.raises(BlockError, match="r27 of 2125 um"):
        area.measure(copied(tmp_path, "ptat_generator", longer))


def test_extractor_without_segment_stops(tmp_path):
    def unplaced(data):
        del data["layout"]
    with pytest.raises(BlockError, match="layout.segment"):
        area.measure(copied(tmp_path, "vth_extractor", unplaced))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_table_is_a_generated_fragment(tmp_path):
    out = tmp_path / "area.rst"
    assert area.main(["--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith(".. Generated by angtrim.area with "
                               "'python3 -m angtrim.area --out ")
    assert not any(set(line) == {"="} for line in lines)
    assert sum(line == ".. list-table::" for line in lines) == 3
    assert any("The top cell is laid out" in line for line in lines)
