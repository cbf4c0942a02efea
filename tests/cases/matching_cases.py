# ---------------------------------------------------------------------------
# matching_cases.py  test layouts and sidecars for the matching check
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as kdb
import yaml

KIT = Path(__file__).resolve().parents[2] / "kits" / "sky130A.yaml"

# ---------------------------------------------------------------------------
# Geometry (nm)
# ---------------------------------------------------------------------------
# A finger is one diffusion strip with nets [t0, g1, t1, g2, t2, ...].
# A terminal net of None is left without a contact, and a net whose name
# starts with '_' is routed but carries no label. Gates of neighbouring
# fingers are 2 * TERMINAL + FINGER_SPACE = 1100 nm apart, 400 nm inside
# the kit's dummy_reach of 1500 nm.

TERMINAL     = 400
GATE_LENGTH  = 500
GATE_WIDTH   = 1000
FINGER_SPACE = 300
SLOT         = 2 * TERMINAL + GATE_LENGTH + FINGER_SPACE
CONTACT      = 170
TRACK_START  = 2000
TRACK_PITCH  = 600
TRACK_WIDTH  = 290
ROW_MARGIN   = 1500
RING_SPACE   = 800
RING_WIDTH   = 290
IMPLANT      = 125
RING_GAP     = 5
WELL_SPACE   = 330
TIE_INSET    = 400


def finger(*nets, shift=0):
    return {"nets": list(nets), "shift": shift}


DUMMY = finger("vss", "vss", "vss")
GAP = None


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, cell):
        self.layers = yaml.safe_load(KIT.read_text())["gds_layers"]
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*self.layers[layer])
        self.top.shapes(index).insert(kdb.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.layers[layer])
        self.top.shapes(index).insert(kdb.Text(text, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def draw_finger(drawing, nets, x0, y0, implant, stubs):
    """Draw one finger and add (x, y, net) stubs that must reach a track."""
    gates = len(nets) // 2
    length = TERMINAL * (gates + 1) + GATE_LENGTH * gates
    drawing.box("diff", x0, y0, x0 + length, y0 + GATE_WIDTH)
    drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT,
                x0 + length + IMPLANT, y0 + GATE_WIDTH + IMPLANT)
    step = TERMINAL + GATE_LENGTH
    half = CONTACT // 2

    for index, net in enumerate(nets[0::2]):
        if net is not None:
            x = x0 + index * step + TERMINAL // 2
            drawing.square("licon", x, y0 + GATE_WIDTH // 2, CONTACT)
            stubs.append((x, y0 + GATE_WIDTH // 2 - half, net))

    for index, net in enumerate(nets[1::2]):
        left = x0 + TERMINAL + index * step
        x = left + GATE_LENGTH // 2
        drawing.box("poly", left, y0 - 200, left + GATE_LENGTH,
                    y0 + GATE_WIDTH + 500)
        drawing.box("licon", x - half, y0 + GATE_WIDTH + 250,
                    x + half, y0 + GATE_WIDTH + 250 + CONTACT)
        stubs.append((x, y0 + GATE_WIDTH + 250, net))


def draw_ring(drawing, inner, implant, gap):
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [(outer.left, outer.bottom, outer.right, inner.bottom),
             (outer.left, inner.top, outer.right, outer.top),
             (outer.left, inner.bottom, inner.left, inner.top),
             (inner.right, inner.bottom, outer.right, inner.top)]
    for number, (x1, y1, x2, y2) in enumerate(sides):
        drawing.box(implant, x1 - IMPLANT, y1 - IMPLANT,
                    x2 + IMPLANT, y2 + IMPLANT)
        if number == 1 and gap:
            middle = (x1 + x2) // 2
            drawing.box("tap", x1, y1, middle, y2)
            drawing.box("tap", middle + RING_GAP, y1, x2, y2)
        else:
            drawing.box("tap", x1, y1, x2, y2)


def draw_row(drawing, row, y0, implant):
    """Draw a row of fingers from x = 0 with one met1 track per net above
    it. Return the box around the fingers and the y of every track."""
    stubs = []
    devices = kdb.Box()
    x0 = 0
    for item in row:
        if item is not None:
            x = x0 + item["shift"]
            draw_finger(drawing, item["nets"], x, y0, implant, stubs)
            gates = len(item["nets"]) // 2
            devices += kdb.Box(x, y0, x + TERMINAL * (gates + 1)
                               + GATE_LENGTH * gates, y0 + GATE_WIDTH)
            x0 += SLOT + (gates - 1) * (TERMINAL + GATE_LENGTH)
        else:
            x0 += SLOT
    order = list(dict.fromkeys(net for _, _, net in stubs))
    tracks = {net: y0 + TRACK_START + n * TRACK_PITCH
              for n, net in enumerate(order)}
    for x, y, net in stubs:
        drawing.box("li1", x - CONTACT // 2, y, x + CONTACT // 2,
                    tracks[net] + CONTACT // 2)
        drawing.square("mcon", x, tracks[net], CONTACT)
    return devices, tracks


def draw_columns(drawing, straps, column_start, left, relabel):
    """met1 tracks from x = left, one met2 column a net that joins its
    tracks, and a label on the first track of every named net."""
    nets = list(dict.fromkeys(net for net, _ in straps))
    half = TRACK_WIDTH // 2
    for number, net in enumerate(nets):
        column = column_start + number * TRACK_PITCH
        levels = [y for name, y in straps if name == net]
        for y in levels:
            drawing.box("met1", left, y - half, column + half, y + half)
        if len(levels) > 1:
            drawing.box("met2", column - half, min(levels) - half,
                        column + half, max(levels) + half)
            for y in levels:
                drawing.square("via", column, y, 150)
        if not net.startswith("_"):
            drawing.label("met1_label", relabel.get(net, net), left + 150,
                          levels[0])


def tie_ring(drawing, devices, inner, straps, net):
    """Tie the ring to the net's topmost track, through the top side of
    the ring, or through the bottom side when every track of the net lies
    below the ring's inner edge."""
    x = devices.right + TIE_INSET
    track = max(y for name, y in straps if name == net)
    if track < inner.bottom:
        track = min(y for name, y in straps if name == net)
        y = inner.bottom - RING_WIDTH // 2
    else:
        y = inner.top + RING_WIDTH // 2
    drawing.square("licon", x, y, CONTACT)
    drawing.box("li1", x - CONTACT // 2, min(y, track) - CONTACT // 2,
                x + CONTACT // 2, max(y, track) + CONTACT // 2)
    drawing.square("mcon", x, track, CONTACT)


def draw_case(cell, rows, ring, device="nmos", well_margin=None,
              well_overlap=None, relabel=None, tie=None):
    """Rows of fingers with met1 tracks above each row and one met2
    column per net that joins the rows.

    ring is None, 'closed', 'gap' (a cut in the top side), 'floating' (no
    contact to the rail) or 'bar' (a tap bar between the first two rows).
    well_margin sets how far the n-well of a pmos case reaches past the
    ring's inner edge, well_overlap draws an n-well box that overlaps the
    right side of the ring by that much, and relabel maps a net to the
    label text written for it. tie names the net whose top track the ring
    is tied to, the rail by default.
    """
    drawing = Drawing(cell)
    implant, ring_implant = ("nsdm", "psdm") if device == "nmos" else \
        ("psdm", "nsdm")
    rail = "vss" if device == "nmos" else "vdd"
    relabel = relabel or {}

    # fingers and stubs
    y0 = 0
    starts = []
    straps = []
    devices = kdb.Box()
    for row in rows:
        starts.append(y0)
        box, tracks = draw_row(drawing, row, y0, implant)
        devices += box
        straps += [(net, y) for net, y in tracks.items()]
        y0 += TRACK_START + len(tracks) * TRACK_PITCH + ROW_MARGIN

    draw_columns(drawing, straps, devices.right + 1000, -300, relabel)

    # guard ring and its tie to the rail track of the top row
    inner = devices.enlarged(RING_SPACE, RING_SPACE)
    if ring:
        draw_ring(drawing, inner, ring_implant, ring == "gap")
    if ring and ring != "floating":
        tie_ring(drawing, devices, inner, straps, tie or rail)
    if ring == "bar":
        y = starts[1] - ROW_MARGIN // 2
        half = RING_WIDTH // 2
        drawing.box("tap", inner.left, y - half, inner.right, y + half)
        drawing.box(ring_implant, inner.left, y - half - IMPLANT,
                    inner.right, y + half + IMPLANT)

    # n-well
    if device == "pmos":
        margin = RING_WIDTH + WELL_SPACE if well_margin is None \
            else well_margin
        well = inner.enlarged(margin, margin)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    if well_overlap is not None:
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        left = outer.right - well_overlap
        drawing.box("nwell", left, outer.bottom, left + 2000, outer.top)
    return drawing


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def member(name, gate, source=None, drain=None):
    entry = {"name": name, "gate": gate}
    if source:
        entry["source"] = source
    if drain:
        entry["drain"] = drain
    return entry


def matched_set(name, members, device="nmos", rail="vss"):
    return {"name": name, "device": device, "rail": rail, "members": members}


MIRROR = matched_set("mirror", [member("a", "vg", "vss", "d0"),
                                member("b", "vg", "vss", "d1")])
TRIPLE = matched_set("mirror", [member("a", "vg", "vss", "d0"),
                                member("b", "vg", "vss", "d1"),
                                member("c", "vg", "vss", "d2")])
CASCODE = matched_set("cascode", [member("a", "vc", drain="d0"),
                                  member("b", "vc", drain="d1")])


def device_a(shift=0):
    return finger("vss", "vg", "d0", shift=shift)


def device_b(shift=0):
    return finger("vss", "vg", "d1", shift=shift)


def device_c(shift=0):
    return finger("vss", "vg", "d2", shift=shift)


def stack(drain, inner=None):
    return finger("vss", "vg", inner, "vc", drain)


STACK_DUMMY = finger("vss", "vss", "vss", "vss", "vss")
PMOS_DUMMY = finger("vdd", "vdd", "vdd")
PMOS_ABBA = [PMOS_DUMMY, finger("vdd", "vg", "d0"), finger("vdd", "vg", "d1"),
             finger("vdd", "vg", "d1"), finger("vdd", "vg", "d0"), PMOS_DUMMY]
PMOS_PAIR = matched_set("pair", [member("a", "vg", "vdd", "d0"),
                                 member("b", "vg", "vdd", "d1")],
                        device="pmos", rail="vdd")
ABBA = [DUMMY, device_a(), device_b(), device_b(), device_a(), DUMMY]
PMOS = {"device": "pmos"}


def abba_apart(outer, inner):
    """ABBA with the A-B gaps widened by outer and the B-B gap by inner,
    keeping both centroids in place."""
    return [DUMMY, device_a(), device_b(outer), device_b(outer + inner),
            device_a(2 * outer + inner), finger(*DUMMY["nets"],
                                                shift=2 * outer + inner)]


def stack3(drain, inner=(None, None), cascode=False):
    """Three vg gates in series from vss, with a vc cascode gate on top
    when asked."""
    nets = ["vss", "vg", inner[0], "vg", inner[1], "vg"]
    if cascode:
        nets += [None, "vc"]
    return finger(*nets, drain)


STACK3_DUMMY = finger(*["vss"] * 7)
CASCODED_DUMMY = finger(*["vss"] * 9)
LONG = matched_set("long", [member("m", "vg", "vss", "d0")])


def stack3_abba(first_a, cascode=False):
    """ABBA of stacks of three, with the first A finger given."""
    dummy = CASCODED_DUMMY if cascode else STACK3_DUMMY
    return [dummy, first_a, stack3("d1", cascode=cascode),
            stack3("d1", cascode=cascode), stack3("d0", cascode=cascode),
            dummy]


def island(nets):
    """Label each stand-in net with its name less the trailing x, so the
    island carries the name of the real net."""
    return {"relabel": {net: net.rstrip("x") for net in nets}}


# name: (rows, sets, ring[, options for draw_case])
CASES = {
    "abba": ([ABBA], [MIRROR], "closed"),
    "abba_no_ring": ([ABBA], [MIRROR], None),
    "abba_ring_gap": ([ABBA], [MIRROR], "gap"),
    "abba_no_left_dummy": ([[GAP] + ABBA[1:]], [MIRROR], "closed"),
    "abba_no_right_dummy": ([ABBA[:-1]], [MIRROR], "closed"),
    "abba_shift_a": ([[DUMMY, device_a(5), device_b(), device_b(),
                       device_a(5), DUMMY]], [MIRROR], "closed"),
    "abba_shift_one_a": ([[DUMMY, device_a(5), device_b(), device_b(),
                           device_a(), DUMMY]], [MIRROR], "closed"),
    "dummy_off_rail": ([[finger("vss", "vb", "vss")] + ABBA[1:]], [MIRROR],
                       "closed"),
    "common_centroid": ([[DUMMY, device_b(), device_a(), device_a(),
                          device_b(), DUMMY], ABBA], [MIRROR], "closed"),
    "spread_a_far": ([[DUMMY, device_a(-20), device_b(-10), device_c(),
                       device_c(), device_b(-10), device_a(-20), DUMMY]],
                     [TRIPLE], "closed"),
    "spread_b_far": ([[DUMMY, device_a(-10), device_b(-20), device_c(),
                       device_c(), device_b(-20), device_a(-10), DUMMY]],
                     [TRIPLE], "closed"),
    "cascode": ([[STACK_DUMMY, stack("d0"), stack("d1"), stack("d1"),
                  stack("d0"), STACK_DUMMY]], [MIRROR, CASCODE], "closed"),
    "cascode_shared_inner": ([[STACK_DUMMY, stack("d0", "_xa"), stack("d1"),
                               stack("d1"), stack("d0", "_xa"),
                               STACK_DUMMY]], [MIRROR, CASCODE], "closed"),
    "pmos_abba": ([PMOS_ABBA], [PMOS_PAIR], "closed", PMOS),
    "pmos_as_nmos": ([PMOS_ABBA], [dict(PMOS_PAIR, device="nmos")], "closed",
                     PMOS),

    # dummy reach, 400 nm of extra space brings a gap to 1500 nm
    "left_dummy_at_reach": ([[finger(*DUMMY["nets"], shift=-400)]
                             + ABBA[1:]], [MIRROR], "closed"),
    "left_dummy_past_reach": ([[finger(*DUMMY["nets"], shift=-405)]
                               + ABBA[1:]], [MIRROR], "closed"),
    "right_dummy_past_reach": ([ABBA[:-1] + [finger(*DUMMY["nets"],
                                                    shift=405)]],
                               [MIRROR], "closed"),
    "left_dummy_far": ([[DUMMY] + [GAP] * 10 + ABBA[1:]], [MIRROR], "closed"),
    "row_split": ([ABBA[:3] + [GAP] * 10 + ABBA[3:]], [MIRROR], "closed"),
    "row_apart_at_reach": ([abba_apart(0, 400)], [MIRROR], "closed"),
    "row_apart_past_reach": ([abba_apart(0, 405)], [MIRROR], "closed"),
    "row_apart_outer_wider": ([abba_apart(400, 300)], [MIRROR], "closed"),
    "row_apart_inner_wider": ([abba_apart(300, 400)], [MIRROR], "closed"),

    # guard ring ties and well
    "ring_floating": ([ABBA], [MIRROR], "floating"),
    "pmos_ring_floating": ([PMOS_ABBA], [PMOS_PAIR], "floating", PMOS),
    "ring_on_drain": ([ABBA], [MIRROR], "closed", {"tie": "d1"}),
    "pmos_well_at_ring": ([PMOS_ABBA], [PMOS_PAIR], "closed",
                          dict(PMOS, well_margin=RING_WIDTH)),
    "pmos_well_short_of_ring": ([PMOS_ABBA], [PMOS_PAIR], "closed",
                                dict(PMOS, well_margin=RING_WIDTH - 5)),
    "pmos_well_inside_ring": ([PMOS_ABBA], [PMOS_PAIR], "closed",
                              dict(PMOS, well_margin=-RING_SPACE // 2)),
    "well_beside_ring": ([ABBA], [MIRROR], "closed", {"well_overlap": 0}),
    "well_over_ring": ([ABBA], [MIRROR], "closed", {"well_overlap": 5}),
    "ring_bar": ([[DUMMY, device_b(), device_a(), device_a(), device_b(),
                   DUMMY], ABBA], [MIRROR], "bar"),

    # two odd members in one row
    "odd_pair_row": ([[DUMMY, device_a(), device_b(), device_b(), device_b(),
                       DUMMY]], [MIRROR], "closed"),

    # stacks of three, the folded stack turns back at its right end
    "stack3_abba": ([stack3_abba(stack3("d0"))], [MIRROR], "closed"),
    "stack3_cascode_abba": ([stack3_abba(stack3("d0", cascode=True),
                                         cascode=True)],
                            [MIRROR, CASCODE], "closed"),
    "stack3_labelled_inner": ([stack3_abba(stack3("d0", ("am", None)))],
                              [MIRROR], "closed"),
    "stack3_branch_inner": ([stack3_abba(stack3("d0", ("_xb", None))),
                             [DUMMY, finger("vss", "vb", "_xb"), DUMMY]],
                            [MIRROR], "closed"),
    "foreign_in_run": ([[DUMMY, device_a(), device_b(),
                         finger("vss", "vx", "dx"), device_b(), device_a(),
                         DUMMY]], [MIRROR], "closed"),
    "stack3_lost_centre_pair": ([[STACK3_DUMMY, stack3("d0"), stack3("d1"),
                                  stack3("d1"), stack3("d0", ("am", None)),
                                  stack3("d0", ("an", None)), stack3("d1"),
                                  stack3("d1"), stack3("d0"), STACK3_DUMMY]],
                                [MIRROR], "closed"),
    "stack6_folded": ([[STACK3_DUMMY, finger("vss", "vg", None, "vg", None,
                                             "vg", "_fold"), STACK3_DUMMY],
                       [STACK3_DUMMY, finger("d0", "vg", None, "vg", None,
                                             "vg", "_fold"), STACK3_DUMMY]],
                      [LONG], "closed"),

    # nets under one label
    "rail_island": ([[finger("vssx", "vssx", "vssx")] + ABBA[1:-1]
                     + [finger("vssx", "vssx", "vssx")]], [MIRROR], "closed",
                    island(["vssx"])),
    "drain_island": ([ABBA[:-2] + [finger("vss", "vg", "d0x"), DUMMY]],
                     [MIRROR], "closed", island(["d0x"])),
}


def build(name, folder):
    """Write NAME.gds and NAME.match.json into folder, return both paths."""
    rows, sets, ring, *options = CASES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    sidecar = folder / f"{name}.match.json"
    draw_case(name, rows, ring, **(options[0] if options else {})).write(gds)
    sidecar.write_text(json.dumps({"cell": name, "sets": sets}, indent=2)
                       + "\n")
    return gds, sidecar
