# ---------------------------------------------------------------------------
# test_build.py  block files, netlists and Magic scripts
# ---------------------------------------------------------------------------

import json
import tomllib
from pathlib import Path

import pytest

from angtrim import build
from angtrim.blockspec import BlockError, load_block
from angtrim.circuit import is_circuit, load_circuit
from angtrim.primitives import centroid_counts, centroid_sequence

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "blocks"
ALL_BLOCKS = sorted((ROOT / "blocks" / "sky130A").glob("*.yaml"))
BLOCKS = [path for path in ALL_BLOCKS if not is_circuit(path)]
LAYOUTS = BLOCKS + [path for path in ALL_BLOCKS
                    if is_circuit(path) and load_circuit(path).layout]


# ---------------------------------------------------------------------------
# Bad block files
# ---------------------------------------------------------------------------

def case_file(case):
    (path,) = (CASES / case).glob("*.yaml")
    return path


@pytest.mark.parametrize("case, key", [
    ("bad_kit", "kit"),
    ("no_pins", "pins"),
    ("negative_width", "unit.w"),
    ("off_grid_length", "unit.l"),
    ("odd_abba", "fingers"),
    ("unknown_key", "finger"),
    ("gates_as_list", "nets.gates"),
    ("device_without_drain", "nets.nmos"),
    ("output_twice", "nets.outputs"),
    ("trim_gates_short", "nets.bit_gates"),
    ("resistor_as_nmos", "device"),
    ("resistor_one_end", "nets.ends"),
    ("resistor_ends_count", "nets.ends"),
    ("resistor_end_on_rail", "nets.ends"),
    ("resistor_ends_joined", "nets.ends"),
    ("trim_even_rows", "rows"),
    ("mirror_rows", "rows"),
])
def test_bad_block_stops_build(tmp_path, case, key, capsys):
    source = case_file(case)
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert message.count("error:") == 1
    assert str(source) in message
    assert f"key '{key}'" in message
    assert not out.exists()


def test_diffusion_beyond_tap_reach_stops_build(tmp_path, capsys):
    source = case_file("beyond_tap_reach")
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert str(source) in message and "latch-up reach" in message
    assert not out.exists()


@pytest.mark.parametrize("case, text", [
    ("trim_odd_base", "even count of units, got 3"),
    ("resistor_wide", "segment width 690 nm"),
    ("resistor_short", "body below the kit minimum"),
])
def test_array_that_cannot_be_drawn_stops_build(tmp_path, case, text, capsys):
    source = case_file(case)
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert str(source) in message and text in message
    assert not out.exists()


def test_widest_long_l_within_tap_reach_builds(tmp_path):
    # 25 um keeps the middle of the strip 13.4 um from the ring.
    text = (ROOT / "blocks" / "sky130A" / "long_l_test.yaml").read_text()
    block = tmp_path / "long_l_test.yaml"
    block.write_text(text.replace("{w: 2.0, l: 20.0}", "{w: 25.0, l: 20.0}"))
    build.build(block, tmp_path / "out")


def test_mirror_without_cascode_gate_is_plain(tmp_path):
    build.build(case_file("no_cascode_gate"), tmp_path)
    netlist = (tmp_path / "mirror_test.spice").read_text()
    assert netlist.count(" sky130_fd_pr__nfet_g5v0d10v5 ") == 12
    assert "inner" not in netlist


def test_missing_block_file(tmp_path):
    with pytest.raises(BlockError, match="cannot be read"):
        load_block(tmp_path / "absent.yaml")


def test_garbled_block_file(tmp_path):
    path = tmp_path / "mirror_test.yaml"
    path.write_text("cell: [unclosed\n")
    with pytest.raises(BlockError, match="not valid YAML"):
        load_block(path)


# ---------------------------------------------------------------------------
# Placement patterns
# ---------------------------------------------------------------------------

def centroid(sequence, name):
    places = [i for i, item in enumerate(sequence) if item == name]
    return sum(places) / len(places)


def test_mirror_pattern_is_common_centroid():
    counts = centroid_counts([1, 1, 4])
    assert counts == [2, 2, 8]
    sequence = centroid_sequence(["a", "b", "c"], counts)
    assert sequence == list("ccabccccbacc")
    assert {centroid(sequence, n) for n in "abc"} == {5.5}


def test_one_odd_count_sits_in_the_middle():
    sequence = centroid_sequence(["a", "b"], [3, 2])
    assert sequence[2] == "a"
    assert centroid(sequence, "a") == centroid(sequence, "b") == 2.0


def test_two_odd_counts_have_no_palindrome():
    with pytest.raises(ValueError, match="no palindrome"):
        centroid_sequence(["a", "b"], [1, 1])


# ---------------------------------------------------------------------------
# Generated views
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("block", ALL_BLOCKS, ids=lambda p: p.stem)
def test_committed_netlist_is_current(tmp_path, block):
    build.build(block, tmp_path)
    committed = ROOT / "views" / "sky130A" / f"{block.stem}.spice"
    assert (tmp_path / f"{block.stem}.spice").read_text() == committed.read_text()


def test_every_block_is_signed_off():
    with open(ROOT / "signoff" / "vthref_sky130.toml", "rb") as stream:
        config = tomllib.load(stream)
    cells = config["library"]["cells"] + [cell["name"] for cell in config["cell"]
                                          if cell.get("layout") != ""]
    assert sorted(cells) == sorted(p.stem for p in LAYOUTS)


@pytest.mark.parametrize("block", LAYOUTS, ids=lambda p: p.stem)
def test_sidecar_names_sets_without_geometry(tmp_path, block):
    build.build(block, tmp_path)
    sidecar = json.loads((tmp_path / f"{block.stem}.match.json").read_text())
    assert sidecar["cell"] == block.stem
    assert sidecar["sets"]
    for matched in sidecar["sets"]:
        assert set(matched) == {"name", "device", "rail", "members"}
        for member in matched["members"]:
            assert set(member) <= {"name", "gate", "source", "drain", "body",
                                   "ends"}
