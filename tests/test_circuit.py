# ---------------------------------------------------------------------------
# test_circuit.py  circuit block files and their netlists
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest
import yaml

from angtrim import build
from angtrim.blockspec import BlockError
from angtrim.circuit import is_circuit, load_circuit, netlist_file, render_circuit
from angtrim.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks" / "sky130A"
CIRCUITS = sorted(path for path in BLOCKS.glob("*.yaml") if is_circuit(path))


def changed(tmp_path, cell, change):
    """A copy of the block files with one file's keys replaced."""
    folder = tmp_path / "blocks"
    folder.mkdir(exist_ok=True)
    for path in CIRCUITS:
        (folder / path.name).write_text(path.read_text())
    data = yaml.safe_load((BLOCKS / f"{cell}.yaml").read_text())
    change(data)
    (folder / f"{cell}.yaml").write_text(yaml.safe_dump(data))
    return folder / f"{cell}.yaml"


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_circuits_are_found():
    assert [p.stem for p in CIRCUITS] == ["bias_distribution", "opamp",
                                          "ptat_generator", "startup",
                                          "vth_extractor", "vthref"]


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.stem)
def test_every_circuit_renders(path):
    circuit = load_circuit(path)
    text = netlist_file(load_kit("sky130A"), circuit)
    assert f".subckt {circuit.cell} {' '.join(circuit.pins)}" in text


def test_no_multiplier_on_any_instance():
    text = netlist_file(load_kit("sky130A"), load_circuit(BLOCKS / "vthref.yaml"))
    assert not re.search(r"\bm\s*=", text)


def test_units_are_repeated_and_stacks_chained():
    text = netlist_file(load_kit("sky130A"), load_circuit(BLOCKS / "vthref.yaml"))
    assert len(re.findall(r"^xm1b_\d ", text, re.M)) == 8
    assert "xmr1_0_0 p vref mr1_0_1 vss" in text
    assert "xmr1_0_5 mr1_0_5 vref vss vss" in text


def test_trim_units_are_binary():
    text = netlist_file(load_kit("sky130A"), load_circuit(BLOCKS / "ptat_generator.yaml"))
    for bit in range(6):
        assert len(re.findall(rf"^xmt{bit}_\d+ a30 tg{bit} vss vss", text, re.M)) == 2 ** bit


def junctions(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"x{name} "))
    return {key: float(value) for key, value in re.findall(r"\b(ad|as|pd|ps)=(\S+)", line)}


def test_every_mos_device_carries_junctions():
    text = netlist_file(load_kit("sky130A"), load_circuit(BLOCKS / "vthref.yaml"))
    devices = [l for l in text.splitlines() if "_g5v0d10v5 " in l]
    assert devices
    for line in devices:
        assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_junctions_of_a_unit_and_a_stack():
    """0.3 um terminals: whole at the ends of a strip, halved between gates."""
    text = netlist_file(load_kit("sky130A"), load_circuit(BLOCKS / "vthref.yaml"))
    assert junctions(text, "mr2_0") == pytest.approx(
        {"ad": 3.0, "as": 3.0, "pd": 20.6, "ps": 20.6})
    assert junctions(text, "mr1_0_0") == pytest.approx(
        {"ad": 0.3, "as": 0.15, "pd": 2.6, "ps": 1.3})
    assert junctions(text, "mr1_0_3") == pytest.approx(
        {"ad": 0.15, "as": 0.15, "pd": 1.3, "ps": 1.3})
    assert junctions(text, "mr1_0_5") == pytest.approx(
        {"ad": 0.15, "as": 0.3, "pd": 1.3, "ps": 2.6})


def test_square_ratio_of_a_stack():
    circuit = load_circuit(BLOCKS / "vthref.yaml")
    assert circuit.square_ratio("mr1") == pytest.approx(1.0 / 120.0)


def test_build_writes_netlist_only(tmp_path):
    # a circuit without a layout section, here vthref without its own
    import shutil

    blocks = tmp_path / "blocks"
    shutil.copytree(BLOCKS, blocks)
    text = (blocks / "vthref.yaml").read_text()
    (blocks / "vthref.yaml").write_text(text[:text.index("\nlayout:")] + "\n")
    out = tmp_path / "out"
    build.build(blocks / "vthref.yaml", out)
    assert sorted(p.name for p in out.iterdir()) == ["vthref.spice"]


# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change, key", [
    (lambda d: d.update(kit="nokit"), "kit"),
    (lambda d: d.update(pins=[]), "pins"),
    (lambda d: d.update(pins=["vdd", "vdd"]), "pins"),
    (lambda d: d.update(colour="red"), "colour"),
    (lambda d: d["sets"]["loop"].update(device="bjt"), "sets.loop.device"),
    (lambda d: d["sets"]["loop"]["unit"].update(w=-1.0), "sets.loop.unit.w"),
    (lambda d: d["sets"]["loop"]["unit"].update(l=10.003), "sets.loop.unit.l"),
    (lambda d: d["sets"]["loop"]["ratios"].update(m1b=0), "sets.loop.ratios.m1b"),
    (lambda d: d["sets"]["loop"].update(stack=0), "sets.loop.stack"),
    (lambda d: d["sets"]["sink"]["ratios"].update(m1a=1), "sets.sink.ratios.m1a"),
    (lambda d: d["resistors"]["rext"].pop("l"), "resistors.rext.l"),
])
def test_bad_circuit_names_its_key(tmp_path, change, key):
    path = changed(tmp_path, "vth_extractor", change)
    with pytest.raises(BlockError, match=re.escape(f"key '{key}'")):
        load_circuit(path)


def test_one_odd_member_passes(tmp_path):
    path = changed(tmp_path, "vth_extractor",
                   lambda d: d["sets"]["loop"]["ratios"].update(m1a=3))
    assert load_circuit(path).sets["loop"].ratios["m1a"] == 3


@pytest.mark.parametrize("ratios", [{"m1a": 3, "m1b": 5}, {"m1b": 5, "m1a": 3}])
def test_two_odd_members_fail(tmp_path, ratios):
    path = changed(tmp_path, "vth_extractor",
                   lambda d: d["sets"]["loop"]["ratios"].update(ratios))
    with pytest.raises(BlockError, match=r"key 'sets.loop.ratios': members "
                                         r"m1a, m1b have odd unit counts"):
        load_circuit(path)


def test_member_left_out_of_template_fails(tmp_path):
    path = changed(tmp_path, "vth_extractor",
                   lambda d: d["sets"]["loop"]["ratios"].update(m3x=2))
    with pytest.raises(BlockError, match="never places m3x"):
        netlist_file(load_kit("sky130A"), load_circuit(path))


def test_member_missing_from_file_fails(tmp_path):
    path = changed(tmp_path, "vth_extractor",
                   lambda d: d["sets"]["loop"]["ratios"].pop("m1a"))
    with pytest.raises(BlockError, match="no set has a member 'm1a'"):
        netlist_file(load_kit("sky130A"), load_circuit(path))


def test_unknown_block_fails(tmp_path):
    path = changed(tmp_path, "vthref", lambda d: d["blocks"].append("bandgap"))
    with pytest.raises(BlockError, match="key 'blocks'"):
        load_circuit(path)


def test_garbled_circuit_file(tmp_path):
    path = tmp_path / "opamp.yaml"
    path.write_text("cell: [unclosed\n")
    with pytest.raises(BlockError, match="not valid YAML"):
        load_circuit(path)


def test_missing_circuit_file(tmp_path):
    with pytest.raises(BlockError, match="cannot be read"):
        load_circuit(tmp_path / "absent.yaml")


def test_trim_bits_agree():
    top = load_circuit(BLOCKS / "vthref.yaml")
    ptat = load_circuit(BLOCKS / "ptat_generator.yaml")
    assert top.trim_bits == ptat.trim_bits
    assert [p for p in top.pins if p.startswith("trim")] == \
        [p for p in ptat.pins if p.startswith("trim")]


def test_unplaced_block_fails(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    for path in (ROOT / "templates").glob("*.j2"):
        text = path.read_text()
        if path.name == "vthref.spice.j2":
            text = "\n".join(l for l in text.splitlines() if not l.startswith("xamp"))
        (templates / path.name).write_text(text)
    circuit = load_circuit(BLOCKS / "vthref.yaml")
    with pytest.raises(BlockError, match="never places the blocks opamp"):
        render_circuit(load_kit("sky130A"), circuit, templates)


def test_unwired_trim_pins_fail(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    for path in (ROOT / "templates").glob("*.j2"):
        text = path.read_text()
        if path.name == "ptat_generator.spice.j2":
            text = text.replace("'trim' ~ bit", "'vss'")
        (templates / path.name).write_text(text)
    circuit = load_circuit(BLOCKS / "ptat_generator.yaml")
    with pytest.raises(BlockError, match="leaves pins trim0"):
        render_circuit(load_kit("sky130A"), circuit, templates)


def test_block_placed_with_wrong_pin_count_fails(tmp_path):
    path = changed(tmp_path, "opamp", lambda d: d.update(pins=d["pins"] + ["spare"]))
    with pytest.raises(BlockError, match="has 6 nodes for 7 pins"):
        render_circuit(load_kit("sky130A"), load_circuit(path.parent / "vthref.yaml"))


def test_changed_top_cell_keeps_its_blocks(tmp_path):
    from angtrim.spice import netlist
    text = netlist("vthref", folder=tmp_path,
                   changes={"vthref": {"sets": {"output_diode": {"unit": {"w": 12.0}}}},
                            "opamp": {"sets": {"miller": {"ratios": {"mcc": 4}}}}})
    assert re.search(r"^xmr2_0 vref vref p vss \S+ w=12 l=10 ", text, re.M)
    assert len(re.findall(r"^xmcc_\d ", text, re.M)) == 4
    assert ".subckt vth_extractor " in text
