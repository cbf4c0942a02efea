# ---------------------------------------------------------------------------
# test_nodeset.py  nodeset files of the swept benches
# ---------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

from angtrim.circuit import load_circuit
from angtrim.spice import OPTIONS, SpiceError, bench_body, header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "nodeset"

spec = importlib.util.spec_from_file_location("nodeset", BENCHES / "nodeset.py")
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)

NMOS = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"


def held(text, top="top"):
    return nodeset.held_nets(text, top=top)


def cell(*lines, name="top", pins="vdd vss out"):
    return "\n".join([f".subckt {name} {pins}", *lines, ".ends", ""])


# ---------------------------------------------------------------------------
# Nets held
# ---------------------------------------------------------------------------

def test_nets_of_the_rules_case():
    # sa joins two channels only; tb and tg follow the code alone
    assert held((CASES / "rules.spice").read_text()) == \
        ["xdut.mid", "xdut.xb.a", "xdut.sb", "xdut.sc"]


@pytest.mark.parametrize("extra, kept", [
    ([], False),
    ([f"xm3 n g vss vss {NMOS}"], True),
    ([f"xm3 vss n vss vss {NMOS}"], True),
    (["rload n vss 1k"], True),
])
def test_stack_net_just_past_two_channels(extra, kept):
    text = cell(f"xm1 out g n vss {NMOS}", f"xm2 n g vss vss {NMOS}",
                f"xm0 g g vdd vdd {NMOS}", *extra)
    assert ("xdut.n" in held(text)) is kept


@pytest.mark.parametrize("gate, kept", [("trim0", False), ("g", True)])
def test_code_net_needs_every_channel_on_the_code(gate, kept):
    text = cell(f"xm1 t trim0 vdd vdd {NMOS}", f"xm2 t {gate} vss vss {NMOS}",
                f"xm3 out t vss vss {NMOS}", f"xm0 g g vdd vdd {NMOS}",
                pins="vdd vss out trim0")
    assert ("xdut.t" in held(text)) is kept


def test_code_reaches_through_two_stages():
    text = cell(f"xm1 tb trim0 vdd vdd {NMOS}", f"xm2 tb trim0 vss vss {NMOS}",
                f"xm3 tg tb g vss {NMOS}", f"xm4 out tg vss vss {NMOS}",
                f"xm0 g g vdd vdd {NMOS}", pins="vdd vss out trim0")
    assert held(text) == ["xdut.g"]


def test_pins_and_ground_are_not_held():
    text = cell(f"xm1 out g 0 vss {NMOS}", f"xm0 g g vdd vdd {NMOS}")
    assert held(text) == ["xdut.g"]


def test_plain_elements_are_read():
    text = cell("m1 out g vss vss nmos w=1u l=1u", "r1 vdd g 1k", "c1 g vss 1p")
    assert held(text) == ["xdut.g"]


def test_placed_devices_keep_their_cell_and_path():
    text = cell("xb g out blk", f"xm0 g g vdd vdd {NMOS}") + \
        cell(f"xm1 b a 0 0 {NMOS}", "r1 a b 1k", name="blk", pins="a b")
    found = {device["words"][0]: device
             for device in nodeset.placed_devices(nodeset.subcircuits(text), top="top")}
    assert (found["xm1"]["cell"], found["xm1"]["path"], found["xm1"]["nets"]) == \
        ("blk", "xdut.xb", ["out", "xdut.g", None, None])
    assert (found["xm0"]["kind"], found["xm0"]["model"], found["r1"]["kind"]) == \
        ("mos", "sky130_fd_pr__nfet_g5v0d10v5", "other")


# ---------------------------------------------------------------------------
# Probed nets
# ---------------------------------------------------------------------------

SMALL = (ROOT / "tests" / "cases" / "extracted_benches" / "small_vthref.spice").read_text()
BENCH = "xpg dpg xdut.xptat.n2v 0 0 nfet\n.nodeset v(xdut.nbias)=0.8 v(xdut.v25)=0.35\n" \
        "alterparam ns_v25 = $&xdut.v25\n"


def test_probes_are_found():
    assert nodeset.probed(BENCH) == ["xdut.nbias", "xdut.v25", "xdut.xptat.n2v"]
    assert nodeset.missing_probes(BENCH, SMALL) == []


def test_a_missing_probed_net_is_named():
    text = SMALL.replace("n2v", "net_12_5")
    assert nodeset.missing_probes(BENCH, text) == ["xdut.xptat.n2v"]


def test_comments_and_device_parameters_are_no_probes():
    text = "* v(xdut.gone) in a comment\nlet a = @m.xdut.xptat.xm1[id] ; v(xdut.gone2)\n" \
           "alter v.xdut.vprobe acmag = 1\nprint v(xdut.nbias)\n"
    assert nodeset.probed(text) == ["xdut.nbias"]


def test_a_flat_top_cell_gets_joined_names():
    flat = cell(f"xm1 xa_n xa_n vss vss {NMOS}", f"xm2 out xa_n vss vss {NMOS}")
    text = "v(xdut.xa.n) v(xdut.xa.xb.m) v(xdut.p) @m.xdut.xa.xm1[id]"
    assert nodeset.flat_names(text, flat, top="top") == \
        "v(xdut.xa_n) v(xdut.xa_xb_m) v(xdut.p) @m.xdut.xa.xm1[id]"
    hierarchical = cell("xa vss blk") + cell(f"xm1 n n v v {NMOS}", name="blk", pins="v")
    assert nodeset.flat_names(text, hierarchical, top="top") == text
    with pytest.raises(nodeset.NodesetError, match="no .subckt vthref"):
        nodeset.flat_names(text, flat)


# ---------------------------------------------------------------------------
# Garbled netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, reason", [
    (cell(f"xm1 out g vss vss {NMOS}", name="other"), "no .subckt top"),
    (".subckt top vdd vss out\nxm1 out g vss vss nfet\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("+ w=1\n", "starts with a continuation"),
    (cell("xb g blk") + cell("r1 a b 1k", name="blk", pins="a b"), "has 1 nets, blk has 2 pins"),
    (cell("q1 out g vss npn"), "element q1 is not read"),
    (cell("r1 out vss 1k") + cell("r1 out vss 1k"), "defined twice"),
    (cell(f"xm1 out vdd vss vss {NMOS}"), "no net inside top"),
    (cell("xa vdd vss blk", "r1 xa_b_c vss 1k", "r2 xa_b_c vdd 1k")
     + cell("r1 vdd b_c 1k", "r2 b_c vss 1k", name="blk", pins="vdd vss"), "same parameter"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(nodeset.NodesetError, match=reason):
        nets = held(text)
        nodeset.nets_file(nets, "case.spice")


def test_missing_netlist_fails(tmp_path, capsys):
    assert nodeset.main(["--netlist", str(tmp_path / "none.spice"), "--check"]) == 1
    assert "nodeset: error:" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Committed files
# ---------------------------------------------------------------------------

def test_committed_files_match_the_netlist():
    assert nodeset.main(["--check"]) == 0


def test_stale_file_fails_the_check(tmp_path, monkeypatch, capsys):
    for name in ("NETS", "TAKE"):
        path = tmp_path / getattr(nodeset, name).name
        path.write_text(getattr(nodeset, name).read_text())
        monkeypatch.setattr(nodeset, name, path)
    assert nodeset.main(["--check"]) == 0
    nets = tmp_path / nodeset.NETS.name
    nets.write_text(nets.read_text().replace("ns_xbias_ng", "ns_xbias_gone"))
    assert nodeset.main(["--check"]) == 1
    assert "vthref_nodeset.inc do not match" in capsys.readouterr().err


@pytest.mark.parametrize("bench, take", [("tc", "dc temp -40 -40 5"),
                                         ("supply", "dc temp -40 -40 5"),
                                         ("line", "dc vdd 2.7 2.7 0.05")])
def test_swept_bench_takes_its_nodeset_first(bench, take):
    text = (BENCHES / f"{bench}.sp").read_text()
    netlist_part, control = text.split(".control", 1)
    assert ".include vthref_nodeset.inc" in netlist_part
    lines = [line.strip() for line in control.splitlines() if line.strip()
             and not line.startswith("*")]
    start = lines.index(take)
    assert lines[start + 1:start + 3] == [".include vthref_nodeset_take.inc", "reset"]
    sweeps = [index for index, line in enumerate(lines)
              if re.fullmatch(r"dc (temp -40 125 5|vdd 2\.7 3\.6 0\.05)", line)]
    assert sweeps and min(sweeps) > start + 2


# ---------------------------------------------------------------------------
# Bench bodies
# ---------------------------------------------------------------------------

def test_bench_body_gives_includes_whole_paths(tmp_path):
    (tmp_path / "part.inc").write_text("r1 a 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include part.inc\n.control\n.include 'part.inc'\n.endc\n")
    body = bench_body(deck)
    assert "* title" not in body
    assert body.count(f'.include "{(tmp_path / "part.inc").resolve()}"') == 2


def test_bench_body_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include gone.inc\n")
    with pytest.raises(SpiceError, match="gone.inc, which is missing"):
        bench_body(deck)


# ---------------------------------------------------------------------------
# In ngspice
# ---------------------------------------------------------------------------

def parameters(log):
    return {name: float(value)
            for name, value in re.findall(r"--->\s*(\w+)\s*=\s*(\S+)", log)}


def test_take_holds_the_solution_and_spares_a_missing_net(tmp_path):
    # n sits at 0.75 V; gone is not in the netlist
    nets = ["xdut.n", "xdut.gone"]
    (tmp_path / "nets.inc").write_text(nodeset.nets_file(nets, "toy.spice"))
    (tmp_path / "take.inc").write_text(nodeset.take_file(nets, "toy.spice"))
    deck = "\n".join([
        "* toy", "vdd vdd 0 1", "xdut vdd toy",
        ".subckt toy vdd", "r1 vdd n 1k", "r2 n 0 3k", ".ends",
        f'.include "{tmp_path / "nets.inc"}"',
        ".control", "op", "let before = v(xdut.n)", "echo before = $&before",
        f'.include "{tmp_path / "take.inc"}"', "reset", "listing param", "op",
        "let after = v(xdut.n)", "echo after = $&after", ".endc", ".end", ""])
    log = run(deck, tmp_path / "run")
    found = parameters(log)
    assert found["ns_n"] == pytest.approx(0.75, abs=1e-6)
    assert found["ns_gone"] == 0
    assert found["nodeset_ohms"] == 1
    values = dict(re.findall(r"^(before|after) = (\S+)", log, re.MULTILINE))
    assert float(values["before"]) == pytest.approx(0.75, abs=1e-9)
    assert float(values["after"]) == pytest.approx(0.75, abs=1e-9)
    assert not re.search(r"(?im)^\s*(warning|error)", log)


def test_sweep_with_the_nodeset_agrees_with_one_without(tmp_path):
    # four points at tt and the nominal code, each without the nodeset a
    # cold start of its own
    code = int(load_circuit(ROOT / "blocks" / "sky130A" / "vthref.yaml")
               .params["nominal_code"])
    cells = netlist("vthref", folder=tmp_path / "netlist")
    sources = [f"vt{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(6)]
    top = [header("tt").rstrip(), f".option {OPTIONS}", ".temp 27", ".param vdd=3.3",
           cells.rstrip(),
           "xdut vdd 0 vref vdd vdd vdd vdd trim0 trim1 trim2 trim3 trim4 trim5 vthref",
           "vdd vdd 0 {vdd}", *sources]
    sweep = ["dc temp -40 125 55", "wrdata vref v(vref)", ".endc", ".end", ""]
    plain = "\n".join(["* plain", *top, ".control", *sweep])
    held_deck = "\n".join(["* held", *top, f'.include "{nodeset.NETS}"', ".control",
                           "dc temp -40 -40 5", f'.include "{nodeset.TAKE}"', "reset",
                           *sweep])
    rows = {}
    for name, deck in (("plain", plain), ("held", held_deck)):
        log = run(deck, tmp_path / name)
        rows[name] = [tuple(map(float, line.split()))
                      for line in (tmp_path / name / "vref").read_text().splitlines()
                      if line.strip()]
        rows[name + "_gmin"] = log.count("gmin stepping completed")
    assert [row[0] for row in rows["held"]] == [-40, 15, 70, 125]
    for (temp, plain_vref), (_, held_vref) in zip(rows["plain"], rows["held"]):
        assert held_vref == pytest.approx(plain_vref, abs=10e-6), temp
    # at most the cold start that takes the nodeset steps gmin
    assert rows["held_gmin"] <= 1
