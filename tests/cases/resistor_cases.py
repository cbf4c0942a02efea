# ---------------------------------------------------------------------------
# resistor_cases.py  resistor test layouts for the matching check
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as kdb

from matching_cases import (CONTACT, RING_SPACE, TRACK_PITCH, TRACK_START,
                            Drawing, draw_columns, draw_ring, tie_ring)

# ---------------------------------------------------------------------------
# Geometry (nm)
# ---------------------------------------------------------------------------
# A segment is a vertical poly strip whose body is the part under the
# resistor marker, with a head below and above it. Slot i starts at
# x = i * PITCH, so bodies of neighbouring segments are 480 nm apart, well
# inside the kit's dummy_reach of 1500 nm. A head net whose name starts
# with '_' is routed but carries no label.

WIDTH      = 350
PITCH      = 830
BODY       = 4000
HEAD       = 600
ROW_MARGIN = 1500
TRACK_LEFT = 300


def segment(down, up, shift=0):
    return {"nets": (down, up), "shift": shift}


def shifted(item, shift):
    return dict(item, shift=shift)


def series(name, ends, count):
    """Segments of one resistor, joined by straps that alternate between
    the top and the bottom side of the row."""
    def strap(j):
        if j < 0:
            return ends[0]
        if j >= count - 1:
            return ends[1]
        return f"_{name}{j}"
    segments = []
    for k in range(count):
        up = strap(k) if k % 2 == 0 else strap(k - 1)
        down = strap(k) if k % 2 == 1 else strap(k - 1)
        segments.append(segment(down, up))
    return segments


DUMMY = segment("vss", "vss")
GAP = None


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw_case(cell, rows, ring, tie="vss", open_nets=(), relabel=None):
    """Rows of segments with met1 tracks below and above each row and one
    met2 column per net that joins its tracks.

    ring is None, 'closed', 'gap' or 'floating' as for the MOS cases, tie
    names the net that the ring is tied to, a net in open_nets gets no
    track, so the heads on it stay apart, and relabel maps a net to the
    label text written for it.
    """
    drawing = Drawing(cell)
    relabel = relabel or {}

    # segments and stubs
    straps = []
    stubs = []
    devices = kdb.Box()
    top = None
    for row in rows:
        placed = [(slot, item) for slot, item in enumerate(row) if item]
        down = list(dict.fromkeys(item["nets"][0] for _, item in placed))
        up = list(dict.fromkeys(item["nets"][1] for _, item in placed))
        reach = HEAD + TRACK_START
        y0 = 0 if top is None else \
            top + ROW_MARGIN + reach + (len(down) - 1) * TRACK_PITCH
        tracks = {("down", net): y0 - reach - n * TRACK_PITCH
                  for n, net in enumerate(down)}
        tracks.update({("up", net): y0 + BODY + reach + n * TRACK_PITCH
                       for n, net in enumerate(up)})
        top = max(tracks.values())

        for slot, item in placed:
            x = slot * PITCH + item["shift"]
            drawing.box("poly", x, y0 - HEAD, x + WIDTH, y0 + BODY + HEAD)
            drawing.box("polyres", x, y0, x + WIDTH, y0 + BODY)
            devices += kdb.Box(x, y0 - HEAD, x + WIDTH, y0 + BODY + HEAD)
            middle = x + WIDTH // 2
            for side, net, head in (("down", item["nets"][0], y0 - HEAD // 2),
                                    ("up", item["nets"][1],
                                     y0 + BODY + HEAD // 2)):
                drawing.square("licon", middle, head, CONTACT)
                stubs.append((middle, head, tracks[(side, net)], net))
        straps += [(net, y) for (_, net), y in tracks.items()
                   if net not in open_nets]

    for x, head, track, net in stubs:
        drawing.box("li1", x - CONTACT // 2, min(head, track) - CONTACT // 2,
                    x + CONTACT // 2, max(head, track) + CONTACT // 2)
        if net not in open_nets:
            drawing.square("mcon", x, track, CONTACT)

    draw_columns(drawing, straps, devices.right + 1000,
                 devices.left - TRACK_LEFT, relabel)

    # guard ring and its tie to the nearest side
    inner = devices.enlarged(RING_SPACE, RING_SPACE)
    if ring:
        draw_ring(drawing, inner, "psdm", ring == "gap")
    if ring and ring != "floating":
        tie_ring(drawing, devices, inner, straps, tie)
    return drawing


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def member(name, first, last):
    return {"name": name, "ends": [first, last]}


def resistor_set(members):
    return {"name": "resistors", "device": "res", "rail": "vss",
            "members": members}


PAIR = resistor_set([member("a", "ea", "eb"), member("b", "pa", "pb")])
TRIPLE = resistor_set([member("a", "ea", "eb"), member("b", "pa", "pb"),
                       member("c", "qa", "qb")])

A = series("a", ("ea", "eb"), 2)
B = series("b", ("pa", "pb"), 2)
C = series("c", ("qa", "qb"), 2)
A4 = series("a", ("ea", "eb"), 4)
B4 = series("b", ("pa", "pb"), 4)
S = series("b", ("ea", "pb"), 2)
ABBA = [DUMMY, A[0], B[0], B[1], A[1], DUMMY]


def spread(a_shift, b_shift):
    """A B C C B A with A and B moved left, C in place."""
    return [DUMMY, shifted(A[0], a_shift), shifted(B[0], b_shift), C[0],
            C[1], shifted(B[1], b_shift), shifted(A[1], a_shift), DUMMY]


# name: (rows, sets, ring[, options for draw_case])
CASES = {
    "res_abba": ([ABBA], [PAIR], "closed"),
    "res_two_rows": ([[DUMMY, A4[0], B4[0], B4[1], A4[1], DUMMY],
                      [DUMMY, B4[2], A4[2], A4[3], B4[3], DUMMY]],
                     [PAIR], "closed"),
    "res_abab": ([[DUMMY, A[0], B[0], A[1], B[1], DUMMY]], [PAIR], "closed"),

    # centroid, one grid step is 5 nm
    "res_shift_a": ([[DUMMY, shifted(A[0], 5), B[0], B[1], shifted(A[1], 5),
                      DUMMY]], [PAIR], "closed"),
    "res_shift_one_a": ([[DUMMY, shifted(A[0], 5), B[0], B[1], A[1],
                          DUMMY]], [PAIR], "closed"),
    "res_spread_a_far": ([spread(-20, -10)], [TRIPLE], "closed"),
    "res_spread_b_far": ([spread(-10, -20)], [TRIPLE], "closed"),

    # dummies, 1020 nm of extra space brings a gap to 1500 nm
    "res_no_left_dummy": ([[GAP] + ABBA[1:]], [PAIR], "closed"),
    "res_no_right_dummy": ([ABBA[:-1]], [PAIR], "closed"),
    "res_dummy_split": ([[segment("vss", "vb")] + ABBA[1:]], [PAIR],
                        "closed"),
    "res_dummy_off_rail": ([[segment("vb", "vb")] + ABBA[1:]], [PAIR],
                           "closed"),
    "res_dummy_rail_island": ([[segment("vss", "vssx")] + ABBA[1:]], [PAIR],
                              "closed", {"relabel": {"vssx": "vss"}}),
    "res_left_dummy_at_reach": ([[shifted(DUMMY, -1020)] + ABBA[1:]],
                                [PAIR], "closed"),
    "res_left_dummy_past_reach": ([[shifted(DUMMY, -1025)] + ABBA[1:]],
                                  [PAIR], "closed"),
    "res_right_dummy_at_reach": ([ABBA[:-1] + [shifted(DUMMY, 1020)]],
                                 [PAIR], "closed"),
    "res_right_dummy_past_reach": ([ABBA[:-1] + [shifted(DUMMY, 1025)]],
                                   [PAIR], "closed"),
    "res_row_apart": ([ABBA[:3] + [GAP] + ABBA[3:]], [PAIR], "closed"),
    "res_row_split": ([ABBA[:3] + [GAP] * 2 + ABBA[3:]], [PAIR], "closed"),

    # guard ring
    "res_no_ring": ([ABBA], [PAIR], None),
    "res_ring_gap": ([ABBA], [PAIR], "gap"),
    "res_ring_floating": ([ABBA], [PAIR], "floating"),
    "res_ring_on_end": ([ABBA], [PAIR], "closed", {"tie": "ea"}),

    # member chains
    "res_open_strap": ([ABBA], [PAIR], "closed", {"open_nets": ["_a0"]}),
    "res_branch": ([ABBA[:-1] + [segment("vss", "_a0"), DUMMY]], [PAIR],
                   "closed"),
    "res_labelled_node": ([[DUMMY, segment("ea", "am"), B[0], B[1],
                            segment("eb", "am"), DUMMY]], [PAIR], "closed"),
    "res_parallel": ([[DUMMY, segment("ea", "eb"), B[0], B[1],
                       segment("ea", "eb"), DUMMY]], [PAIR], "closed"),

    # two resistors from one supply net
    "res_shared_end": ([[DUMMY, A[0], S[0], S[1], A[1], DUMMY]],
                       [resistor_set([member("a", "ea", "eb"),
                                      member("b", "ea", "pb")])], "closed"),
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
