# ---------------------------------------------------------------------------
# test_blocks.py  circuit blocks laid out and routed
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from angtrim import build
from angtrim.blockspec import BlockError
from angtrim.circuit import load_circuit
from angtrim.floorplan import build_macros, layout_block, set_form, template_calls
from angtrim.geometry import Cell, Rect
from angtrim.kit import load_kit
from angtrim.router import (Channel, RouteError, Segment, check_channel,
                            coupling, first_free, left_edge)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks" / "sky130A"
CASES = ROOT / "tests" / "cases" / "layout"
BLOCK_CELLS = ("vth_extractor", "startup", "ptat_generator", "opamp",
               "bias_distribution")
LAID_OUT = BLOCK_CELLS + ("vthref",)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def cells(kit):
    return {name: layout_block(kit, load_circuit(BLOCKS / f"{name}.yaml"))
            for name in LAID_OUT}


# ---------------------------------------------------------------------------
# Layout sections
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, key, words", [
    ("set_twice", "layout.rows[1]", "places set 'loop' again"),
    ("set_never", "layout.rows", "never places source"),
    ("unknown_set", "layout.rows[0]", "names unknown set 'mirror'"),
    ("quiet_unknown", "layout.quiet", "vbg is no net of the block"),
    ("noisy_unknown", "layout.noisy", "vbg is no net of the block"),
    ("noisy_quiet", "layout.noisy", "pbias is also a quiet net"),
    ("nmos_above_pmos", "layout.rows[2]",
     "NMOS set 'sink' lies above the PMOS set 'source' of layout.rows[0]"),
])
def test_bad_layout_stops_build(tmp_path, case, key, words, capsys):
    source = CASES / case / "vth_extractor.yaml"
    out = tmp_path / "out"
    assert build.main([str(source), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert message.count("error:") == 1
    assert str(source) in message
    assert f"key '{key}'" in message
    assert words in message
    assert not out.exists()


def test_forms_follow_the_sets(kit):
    forms = {}
    for name in BLOCK_CELLS:
        circuit = load_circuit(BLOCKS / f"{name}.yaml")
        for set_name, calls in template_calls(kit, circuit).items():
            forms[(name, set_name)] = set_form(circuit, set_name, calls)
    assert forms[("vth_extractor", "loop")] == "island_set"
    assert forms[("vth_extractor", "sink")] == "mirror"
    assert forms[("vth_extractor", "source")] == "long_l"
    assert forms[("vth_extractor", "resistors")] == "resistor_array"
    assert forms[("startup", "load")] == "long_l"
    assert forms[("ptat_generator", "gamma")] == "trim_array"
    assert forms[("ptat_generator", "logic_n")] == "switches"
    assert forms[("ptat_generator", "stack")] == "island_set"
    assert forms[("ptat_generator", "chain")] == "matched_array"
    assert forms[("opamp", "pair")] == "abba_pair"
    assert forms[("opamp", "load")] == "matched_array"
    assert forms[("opamp", "miller")] == "long_l"
    assert forms[("bias_distribution", "sink")] == "mirror"
    assert forms[("bias_distribution", "cascode")] == "matched_array"


def test_layout_nets_are_the_netlist_nets(kit):
    """Every net that a macro reaches is a node of the rendered block, so
    the layout takes its connectivity from the template alone."""
    for name in BLOCK_CELLS:
        circuit = load_circuit(BLOCKS / f"{name}.yaml")
        view = (ROOT / "views" / "sky130A" / f"{name}.spice").read_text()
        nodes = {word for line in view.splitlines()
                 if line.startswith("x") for word in line.split()[1:5]}
        macros, nets = build_macros(kit, circuit)
        assert nets <= nodes
        assert set().union(*(m.nets for m in macros.values())) == nets


# ---------------------------------------------------------------------------
# Router pieces
# ---------------------------------------------------------------------------

def test_first_free_steps_past_every_bar():
    assert first_free(0, 100, [(-5, 10), (8, 30)], 10) == 30
    assert first_free(0, 100, [(8, 30), (-5, 10)], 10) == 30
    assert first_free(0, 20, [(-5, 30)], 10) is None
    assert first_free(0, 100, [(0, 10)], 10) == 0


def segments_share(tracks, space):
    for track in tracks:
        for a in track:
            for b in track:
                if a is not b and a.net != b.net and \
                        a.x1 < b.x2 + space and b.x1 < a.x2 + space:
                    return True
    return False


@pytest.mark.parametrize("order", [1, -1])
def test_left_edge_never_shares_a_track(order):
    segments = [Segment("a", 0, 50), Segment("b", 40, 90),
                Segment("c", 60, 120), Segment("d", 130, 200),
                Segment("e", 0, 20)][::order]
    tracks = left_edge(segments, 5)
    assert not segments_share(tracks, 5)
    assert sorted(s.net for t in tracks for s in t) == list("abcde")
    # two nets overlap at most, so two tracks hold them
    assert len(tracks) == 2


def test_quiet_net_never_beside_vdd():
    segments = [Segment("vdd", 0, 100), Segment("q", 10, 60),
                Segment("other", 200, 300)]
    tracks = left_edge(segments, 5, quiet={"q"})
    place = {s.net: index for index, t in enumerate(tracks) for s in t}
    assert abs(place["q"] - place["vdd"]) > 1


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_net_never_beside_a_noisy_net(order):
    segments = [Segment("out", 0, 100), Segment("q", 10, 60)][::order]
    tracks = left_edge(segments, 5, quiet={"q"}, aggressors={"vdd", "out"})
    place = {s.net: index for index, t in enumerate(tracks) for s in t}
    assert abs(place["q"] - place["out"]) > 1
    # without the noisy net named, the two may lie side by side
    tracks = left_edge(segments, 5, quiet={"q"})
    place = {s.net: index for index, t in enumerate(tracks) for s in t}
    assert abs(place["q"] - place["out"]) == 1


def test_quiet_net_keeps_off_the_track_beside_the_rail():
    tracks = left_edge([Segment("q", 0, 50), Segment("n", 0, 50)], 5,
                       quiet={"q"}, first_barred=True)
    assert [s.net for s in tracks[0]] == ["n"]
    assert [s.net for s in tracks[1]] == ["q"]


def test_channel_that_cannot_be_routed_stops():
    # a and b each meet the other's column from below
    segments = [Segment("a", 0, 100), Segment("b", 50, 150)]
    with pytest.raises(RouteError, match="channel 2 cannot be routed: nets "
                                         "a, b each need a track below"):
        left_edge(segments, 5, below={("a", "b"), ("b", "a")}, channel=2)


@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
def test_meeting_columns_keep_two_tracks_apart(lower, upper):
    segments = [Segment("a", 0, 100), Segment("b", 50, 150),
                Segment("c", 200, 300)]
    tracks = left_edge(segments, 5, below={(lower, upper)}, channel=1)
    place = {s.net: index for index, t in enumerate(tracks) for s in t}
    assert place[upper] - place[lower] >= 2
    check_channel(Channel(1, tracks=tracks), {(lower, upper)}, 5)


def test_meeting_the_vdd_rail_keeps_off_the_first_track():
    tracks = left_edge([Segment("a", 0, 100)], 5, below={("", "a")})
    assert tracks[0] == [] and tracks[1][0].net == "a"


def test_tracks_in_the_wrong_order_stop():
    tracks = [[Segment("b", 0, 100)], [], [Segment("a", 0, 100)]]
    with pytest.raises(RouteError, match="net b must lie two tracks above a"):
        check_channel(Channel(3, tracks=tracks), {("a", "b")}, 5)


def test_shared_track_stretch_stops():
    channel = Channel(1, tracks=[[Segment("a", 0, 100), Segment("b", 90, 150)]])
    with pytest.raises(RouteError, match="share a stretch"):
        check_channel(channel, [], 5)


# ---------------------------------------------------------------------------
# Supply coupling
# ---------------------------------------------------------------------------

def test_coupling_finds_a_quiet_track_beside_vdd(kit):
    cell = Cell("case")
    cell.add("route2", Rect(0, 0, 10000, 300), "vdd")
    cell.add("route2", Rect(0, 480, 10000, 780), "q")
    assert [hit[1] for hit in coupling(cell, ["q"], kit)] == ["route2"]


def test_coupling_finds_a_quiet_track_beside_a_noisy_net(kit):
    cell = Cell("case")
    cell.add("route3", Rect(0, 0, 340, 10000), "out")
    cell.add("route3", Rect(700, 0, 1040, 10000), "q")
    assert coupling(cell, ["q"], kit) == []
    hits = coupling(cell, ["q"], kit, aggressors={"vdd", "out"})
    assert [(hit[0], hit[1], hit[4]) for hit in hits] == [("q", "route3", "out")]


def test_coupling_allows_a_crossing_and_a_far_track(kit):
    cell = Cell("case")
    cell.add("route2", Rect(0, 0, 10000, 300), "vdd")
    cell.add("route2", Rect(0, 960, 10000, 1260), "q")
    cell.add("route3", Rect(5000, -2000, 5340, 3000), "q")
    assert coupling(cell, ["q"], kit) == []


def test_coupling_finds_a_quiet_wire_along_vdd_above(kit):
    cell = Cell("case")
    cell.add("route2", Rect(0, 0, 300, 10000), "vdd")
    cell.add("route3", Rect(0, 0, 340, 10000), "q")
    hits = coupling(cell, ["q"], kit)
    assert len(hits) == 1 and set(hits[0][1].split(" and ")) == {"route2", "route3"}


# ---------------------------------------------------------------------------
# Drawn blocks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", LAID_OUT)
def test_rails_stay_off_route3(cells, name):
    for shape in cells[name].shapes:
        if shape.layer == "route3":
            assert shape.rect.height >= shape.rect.width, shape
    rails = [s for s in cells[name].shapes if s.net in ("vss", "vdd")
             and s.rect.width > 20000 and s.rect.height < 1000
             and s.layer in ("route1", "route2", "route3")]
    assert rails
    assert {s.layer for s in rails} <= {"route1", "route2"}


@pytest.mark.parametrize("name", LAID_OUT)
def test_quiet_nets_never_run_beside_an_aggressor(cells, name):
    circuit = load_circuit(BLOCKS / f"{name}.yaml")
    assert circuit.layout.quiet
    assert coupling(cells[name], circuit.layout.quiet, load_kit("sky130A"),
                    {"vdd", *circuit.layout.noisy}) == []


def test_bias_outputs_are_noisy():
    circuit = load_circuit(BLOCKS / "bias_distribution.yaml")
    assert circuit.layout.noisy == [f"ibias{index}" for index in range(4)]
    assert {"ng", "vcas"} <= set(circuit.layout.quiet)


@pytest.mark.parametrize("name", LAID_OUT)
def test_pins_are_route3_on_the_boundary(cells, name):
    circuit = load_circuit(BLOCKS / f"{name}.yaml")
    box = cells[name].extent()
    pins = [label for label in cells[name].labels if label.pin]
    assert [label.text for label in pins] == circuit.pins
    for label in pins:
        assert label.layer == "route3"
        assert label.rect.y1 == box.y1 or label.rect.y2 == box.y2


# ---------------------------------------------------------------------------
# Local tracks of a set
# ---------------------------------------------------------------------------

def local_tracks(kit, quiet=(), noisy=()):
    from angtrim.devices import draw_row, dummy_finger, route_tracks
    from angtrim.primitives import unit_finger

    cell = Cell("case")
    fingers = [unit_finger(name, "vss", ["g"], drain)
               for name, drain in (("a", "q"), ("b", "out"), ("c", "other"))]
    row = draw_row(kit, cell, "nmos", [dummy_finger(1, "vss"), *fingers,
                                       dummy_finger(1, "vss")], 2000, 1000)
    tracks = route_tracks(kit, cell, row, 2000, rails=["vss"], quiet=quiet,
                          noisy=noisy)
    return {net: rect.y1 for (side, net), rect in tracks.items()
            if side == "up"}, cell


def test_quiet_local_track_stands_behind_a_rail_shield(kit):
    plain, _ = local_tracks(kit, quiet=["q"])
    assert sorted(plain, key=plain.get) == ["q", "out", "other"]
    shielded, cell = local_tracks(kit, quiet=["q"], noisy=["out"])
    assert sorted(shielded, key=shielded.get) == ["out", "other", "vss", "q"]
    shield = next(s.rect for s in cell.shapes if s.layer == "route1"
                  and s.net == "vss" and s.rect.y1 == shielded["vss"])
    quiet = next(s.rect for s in cell.shapes if s.layer == "route1"
                 and s.net == "q" and s.rect.y1 == shielded["q"])
    assert shield.x1 <= quiet.x1 and shield.x2 >= quiet.x2
    # the shield has no stubs of its own
    assert not [c for c in cell.contacts if c.kind == "route0_route1"
                and c.rect.y1 >= shield.y1 and c.rect.y2 <= shield.y2]


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def test_blocks_face_the_channel_between_the_rows():
    top = load_circuit(BLOCKS / "vthref.yaml")
    for index, row in enumerate(top.layout.rows):
        for name in row:
            if name in top.blocks:
                edge = load_circuit(BLOCKS / f"{name}.yaml").layout.pin_edge
                assert edge == ("top" if index == 0 else "bottom"), name


def test_block_macro_names_inner_nets_after_its_instance(kit):
    from angtrim.floorplan import block_macro

    top = load_circuit(BLOCKS / "vthref.yaml")
    macro = block_macro(kit, top, "startup", "xstart",
                        ["vdd", "vss", "nbias", "start"])
    nets = {shape.net for shape in macro.cell.shapes if shape.net}
    assert {"vdd", "vss", "nbias", "start", "xstart_det", "xstart_top"} <= nets
    assert "det" not in nets and "top" not in nets
    assert sorted(macro.pins) == ["nbias", "start", "vdd", "vss"]
    assert {edge for edge, _ in macro.pins.values()} == {"top"}
    assert not [label for label in macro.cell.labels if label.pin]
    assert macro.cell.matched_sets == []


def test_block_macro_needs_a_net_a_pin(kit):
    from angtrim.floorplan import block_macro

    top = load_circuit(BLOCKS / "vthref.yaml")
    with pytest.raises(BlockError, match="wires 3 nets to the 4 pins of startup"):
        block_macro(kit, top, "startup", "xstart", ["vdd", "vss", "nbias"])


@pytest.mark.parametrize("edge, words", [
    ("side", "must be top or bottom, got 'side'"),
])
def test_bad_pin_edge_stops(tmp_path, edge, words):
    text = (BLOCKS / "startup.yaml").read_text().replace(
        "pin_edge: top", f"pin_edge: {edge}")
    path = tmp_path / "startup.yaml"
    path.write_text(text)
    with pytest.raises(BlockError, match=words):
        load_circuit(path)


def top_case(tmp_path, old, new):
    """A copy of the sky130A block files with one edit to vthref's."""
    import shutil

    folder = tmp_path / "blocks"
    shutil.copytree(BLOCKS, folder)
    path = folder / "vthref.yaml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return load_circuit(path)


def test_net_on_block_pins_facing_two_channels_stops(tmp_path, kit):
    # startup moves to the upper row, where its pins still face up
    circuit = top_case(tmp_path,
                       "    - [ptat_generator, bias_distribution, startup]\n"
                       "    - [vth_extractor, opamp,",
                       "    - [ptat_generator, bias_distribution]\n"
                       "    - [vth_extractor, startup, opamp,")
    with pytest.raises(RouteError, match="reaches block pins that face "
                                         "channels 1, 2"):
        layout_block(kit, circuit)


def test_vss_pin_facing_a_channel_without_its_rail_stops(tmp_path, kit):
    # the output sets move below, so their vss rail leaves channel 1
    circuit = top_case(tmp_path,
                       "    - [ptat_generator, bias_distribution, startup]\n"
                       "    - [vth_extractor, opamp, output_linear, "
                       "output_diode, output_sink]",
                       "    - [output_linear, output_diode, output_sink]\n"
                       "    - [ptat_generator, bias_distribution, startup]\n"
                       "    - [vth_extractor, opamp]")
    with pytest.raises(RouteError, match="faces channel 2, which has no vss rail"):
        layout_block(kit, circuit)


def test_top_cell_keeps_foreign_columns_off_the_blocks(kit):
    from angtrim.router import route_block

    top = load_circuit(BLOCKS / "vthref.yaml")
    macros, nets = build_macros(kit, top)
    cell, block = route_block(kit, "vthref", top.layout.rows, macros, top.pins,
                              top.layout.quiet, nets, top.layout.noisy)
    blocks = [name for name, macro in macros.items() if macro.form == "block"]
    assert sorted(blocks) == sorted(BLOCK_CELLS)
    for name in blocks:
        box = block.box(name)
        own = {shape.net for shape in macros[name].cell.shapes}
        for shape in cell.shapes:
            rect = shape.rect
            if shape.layer == "route3" and shape.net not in own and \
                    rect.x1 < box.x2 and rect.x2 > box.x1 and \
                    rect.y1 < box.y2 and rect.y2 > box.y1:
                raise AssertionError(f"{shape.net} runs over {name}")
    pins = [label for label in cell.labels if label.pin]
    assert sorted(label.text for label in pins) == sorted(top.pins)


@pytest.mark.parametrize("pairs, pair, closes", [
    ({("a", "b")}, ("b", "a"), True),
    ({("a", "b"), ("b", "c")}, ("c", "a"), True),
    ({("a", "b"), ("b", "c")}, ("a", "c"), False),
    ({("", "a")}, ("a", "b"), False),
    (set(), ("a", "a"), False),
])
def test_a_meeting_that_closes_a_cycle_is_barred(kit, pairs, pair, closes):
    from angtrim.router import Block

    block = Block(kit, "case", [], {}, [], [], set())
    block.below = {1: set(pairs)}
    assert block.closes_cycle(1, pair) is closes
    assert block.closes_cycle(2, pair) is False
