# ---------------------------------------------------------------------------
# island_cases.py  multi-well test layouts for the matching check
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as kdb

from matching_cases import (CONTACT, GAP, RING_SPACE, RING_WIDTH, TIE_INSET,
                            TRACK_WIDTH, WELL_SPACE, Drawing, draw_columns,
                            draw_ring, draw_row, finger)

# ---------------------------------------------------------------------------
# Geometry (nm)
# ---------------------------------------------------------------------------
# Every island is one PMOS row inside its own n-tap ring and n-well, with
# its met1 tracks above the ring. Islands are placed at ISLAND_PITCH, which
# leaves 4160 nm between neighbouring wells against the kit's nwell_space
# of 2000 nm. The p-tap ring keeps OUTER_SPACE from every well and is tied
# to a vss track below it.

ISLAND_PITCH = 8000
OUTER_SPACE  = 1000
RAIL_SPACE   = 1000
COLUMN_SPACE = 1000
TRACK_LEFT   = -300
BRIDGE_WIDTH = 1000


def tie(drawing, x, ring_y, track_y):
    drawing.square("licon", x, ring_y, CONTACT)
    drawing.box("li1", x - CONTACT // 2, min(ring_y, track_y) - CONTACT // 2,
                x + CONTACT // 2, max(ring_y, track_y) + CONTACT // 2)
    drawing.square("mcon", x, track_y, CONTACT)


def draw_islands(cell, islands, outer="closed", extra=None, bridge=None,
                 well_overlap=None):
    """Islands from the bottom up, each {'body', 'row', 'ring'}, inside
    one p-tap ring tied to vss.

    An island ring is 'closed', 'gap' (a cut in its top side), 'floating'
    or None. outer is 'closed' or None. extra adds a floating p-tap ring
    'inside' or 'outside' the tied one. bridge joins the n-well of that
    island to the well of the island above it, and well_overlap draws an
    n-well box that overlaps the right side of the p-tap ring by that much.
    """
    drawing = Drawing(cell)

    # islands
    straps = []
    wells = []
    for number, island in enumerate(islands):
        y0 = number * ISLAND_PITCH
        devices, tracks = draw_row(drawing, island["row"], y0, "psdm")
        straps += [(net, y) for net, y in tracks.items()]
        inner = devices.enlarged(RING_SPACE, RING_SPACE)
        ring = island.get("ring", "closed")
        if ring:
            draw_ring(drawing, inner, "nsdm", ring == "gap")
        if ring and ring != "floating":
            tie(drawing, devices.right + TIE_INSET,
                inner.top + RING_WIDTH // 2, tracks[island["body"]])
        margin = RING_WIDTH + WELL_SPACE
        well = inner.enlarged(margin, margin)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
        wells.append(well)
    if bridge is not None:
        low, high = wells[bridge], wells[bridge + 1]
        drawing.box("nwell", low.left, low.top, low.left + BRIDGE_WIDTH,
                    high.bottom)

    # p-tap rings, the tied one and an optional floating one
    around = kdb.Box()
    for well in wells:
        around += well
    around += kdb.Box(around.left, around.bottom, around.right,
                      max(y for _, y in straps) + TRACK_WIDTH // 2)
    first = around.enlarged(OUTER_SPACE, OUTER_SPACE)
    second = first.enlarged(RING_WIDTH + OUTER_SPACE,
                            RING_WIDTH + OUTER_SPACE)
    tied, floating = (second, first) if extra == "inside" else \
        (first, second)
    outermost = second if extra else first
    rail = outermost.bottom - RING_WIDTH - RAIL_SPACE
    straps.insert(0, ("vss", rail))
    if outer:
        draw_ring(drawing, tied, "psdm", False)
        tie(drawing, TIE_INSET, tied.bottom - RING_WIDTH // 2, rail)
    if extra:
        draw_ring(drawing, floating, "psdm", False)
    if well_overlap is not None:
        left = first.right + RING_WIDTH - well_overlap
        drawing.box("nwell", left, first.bottom - RING_WIDTH, left + 2000,
                    first.top + RING_WIDTH)

    draw_columns(drawing, straps,
                 outermost.right + RING_WIDTH + COLUMN_SPACE, TRACK_LEFT, {})
    return drawing


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# The loop set of the extractor: m1a in the centre island, m2b in the two
# islands next to it and m1b in the two outer ones, so every centroid lies
# in the centre.

M1A = finger("n3", "start", "nbias")
M1B = finger("vdd", "n1", "n1")
M2B = finger("n1", "start", "start")


def dummy(body):
    return finger(body, body, body)


def shifted(unit, shift):
    return finger(*unit["nets"], shift=shift)


def island(body, unit, ring="closed", ends=None):
    """Two units between two ends, by default dummies on the body net."""
    left, right = ends or (dummy(body), dummy(body))
    return {"body": body, "row": [left, unit, unit, right], "ring": ring}


def loop(m1b=M1B, m2b=M2B, **changes):
    """The five islands from the bottom up, with island number N replaced
    by changes['iN']."""
    islands = [island("vdd", m1b), island("n1", m2b), island("n3", M1A),
               island("n1", m2b), island("vdd", m1b)]
    for key, value in changes.items():
        islands[int(key[1:])] = value
    return islands


def loop_set(**bodies):
    members = [
        {"name": "m1a", "gate": "start", "source": "n3", "drain": "nbias",
         "body": "n3"},
        {"name": "m1b", "gate": "n1", "source": "vdd", "drain": "n1",
         "body": "vdd"},
        {"name": "m2b", "gate": "start", "source": "n1", "drain": "start",
         "body": "n1"}]
    for member in members:
        member["body"] = bodies.get(member["name"], member["body"])
    return {"name": "loop", "device": "pmos", "rail": "vss",
            "members": members}


LOOP = [loop_set()]

# name: (islands, sets[, options for draw_islands])
CASES = {
    "island_loop": (loop(), LOOP),

    # dummies, rings and wells
    "island_no_dummy": (loop(i4=island("vdd", M1B, ends=(dummy("vdd"), GAP))),
                        LOOP),
    "island_dummy_on_rail": (loop(i2=island("n3", M1A,
                                            ends=(dummy("vss"), dummy("n3")))),
                             LOOP),
    "island_ring_gap": (loop(i1=island("n1", M2B, ring="gap")), LOOP),
    "island_no_ring": (loop(i1=island("n1", M2B, ring=None)), LOOP),
    "island_ring_floating": (loop(i1=island("n1", M2B, ring="floating")),
                             LOOP),
    "island_no_outer_ring": (loop(), LOOP, {"outer": None}),
    "island_wells_joined": (loop(), LOOP, {"bridge": 0}),
    "island_outer_over_well": (loop(), LOOP, {"well_overlap": 5}),
    "island_wrong_body": (loop(), [loop_set(m1a="n1")]),

    # worst pair, m1b or m2b moved further left
    "island_m1b_far": (loop(shifted(M1B, -20), shifted(M2B, -10)), LOOP),
    "island_m2b_far": (loop(shifted(M1B, -10), shifted(M2B, -20)), LOOP),

    # a floating p-tap ring inside or outside the tied one
    "island_outer_pair_inside": (loop(), LOOP, {"extra": "inside"}),
    "island_outer_pair_outside": (loop(), LOOP, {"extra": "outside"}),
}


def build(name, folder):
    """Write NAME.gds and NAME.match.json into folder, return both paths."""
    islands, sets, *options = CASES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    sidecar = folder / f"{name}.match.json"
    draw_islands(name, islands, **(options[0] if options else {})).write(gds)
    sidecar.write_text(json.dumps({"cell": name, "sets": sets}, indent=2)
                       + "\n")
    return gds, sidecar
