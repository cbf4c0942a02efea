#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_patches.py  writes the planted-fault patches from text edits
# ---------------------------------------------------------------------------

import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Each fault names one file, what it does, and the exact text it replaces.
FAULTS = {
    "guard_ring_removed": {
        "file": "angtrim/devices.py",
        "says": ["the guard ring loses its tap diffusion and contacts,",
                 "so only the route0 and route1 straps of the ring are drawn."],
        "edits": [
            ("    for side in sides:\n"
             "        cell.add(tap, side, net)\n"
             "        cell.add(\"route0\", side, net)\n",
             "    for side in sides:\n"
             "        cell.add(\"route0\", side, net)\n"),
            ("    for contact in contacts:\n"
             "        cell.contact(f\"{tap}_route0\", contact, net)\n",
             ""),
        ],
    },
    "dummy_removed": {
        "file": "angtrim/primitives.py",
        "says": ["every row of a mirror or a matched array loses the dummy",
                 "at its left end."],
        "edits": [
            ("        row = draw_row(kit, part, device, [dummy] + fingers + "
             "[dummy],\n"
             "                       width, length)\n",
             "        row = draw_row(kit, part, device, fingers + [dummy],\n"
             "                       width, length)\n"),
        ],
    },    "trim_bit_short": {
        "file": "angtrim/primitives.py",
        "says": ["the trim array's first gate track of bit 1 is joined to",
                 "that of bit 2 by a route2 bar beside the centre of the",
                 "array, which the schematic does not have."],
        "edits": [
            ("    join_rows(kit, cell, by_net, [rail])\n"
             "    cell.matched_sets.append(MatchedSet(\n"
             "        \"trim\",",
             "    join_rows(kit, cell, by_net, [rail])\n"
             "    size = kit.rule(\"via1_size\")\n"
             "    margin = kit.rule(\"route1_via1_enclosure\")\n"
             "    low = tracks[(\"down\", bit_gates[1])]\n"
             "    high = tracks[(\"down\", bit_gates[2])]\n"
             "    x = (max(low.x1, high.x1) + min(low.x2, high.x2)) // 2 + 2000\n"
             "    x -= x % kit.grid\n"
             "    vias = []\n"
             "    for track in sorted((low, high), key=lambda rect: rect.y1):\n"
             "        y = (track.y1 + track.y2 - size) // 2\n"
             "        y -= y % kit.grid\n"
             "        via = cell.contact(\"route1_route2\",\n"
             "                           Rect(x, y, x + size, y + size))\n"
             "        cell.add(\"route1\", via.grown(margin))\n"
             "        vias.append(via)\n"
             "    cell.add(\"route2\", Rect(x - margin, vias[0].y1 - margin,\n"
             "                            x + size + margin, vias[1].y2 + margin))\n"
             "    cell.matched_sets.append(MatchedSet(\n"
             "        \"trim\","),
        ],
    },
    "stack_short": {
        "file": "angtrim/primitives.py",
        "says": ["every unit of three gates in series is drawn with two, so",
                 "the stacked mirror holds fewer series devices than its",
                 "schematic."],
        "edits": [
            ("    nets = [source]\n"
             "    for index, gate in enumerate(gates):\n",
             "    if len(gates) == 3:\n"
             "        gates, gate_sides = gates[:2], gate_sides and gate_sides[:2]\n"
             "    nets = [source]\n"
             "    for index, gate in enumerate(gates):\n"),
        ],
    },
    "island_well_joined": {
        "file": "angtrim/primitives.py",
        "says": ["one n-well is drawn over all islands of a multi-well set,",
                 "which joins their bodies into one net."],
        "edits": [
            ("    ring = substrate_ring(kit, cell, substrate)\n"
             "    ring_label(cell, ring, substrate)\n",
             "    cell.add(\"nwell\", cell.extent())\n"
             "    ring = substrate_ring(kit, cell, substrate)\n"
             "    ring_label(cell, ring, substrate)\n"),
        ],
    },
    "trim_bit_short_generator": {
        "file": "angtrim/floorplan.py",
        "says": ["in the trim array of every circuit block, the first gate",
                 "track of bit 1 is joined to that of bit 2 by a route2 bar",
                 "beside the centre of the array, which the schematic does",
                 "not have."],
        "edits": [
            ("from .geometry import Cell, ContactArray, Label, Shape\n",
             "from .geometry import Cell, ContactArray, Label, Rect, Shape\n"),
            ("                                     base.gate, gates, rows)\n",
             "                                     base.gate, gates, rows)\n"
             "    size = kit.rule(\"via1_size\")\n"
             "    margin = kit.rule(\"route1_via1_enclosure\")\n"
             "    low = tracks[(\"down\", gates[1])]\n"
             "    high = tracks[(\"down\", gates[2])]\n"
             "    x = (max(low.x1, high.x1) + min(low.x2, high.x2)) // 2 + 2000\n"
             "    x -= x % kit.grid\n"
             "    vias = []\n"
             "    for track in sorted((low, high), key=lambda rect: rect.y1):\n"
             "        y = (track.y1 + track.y2 - size) // 2\n"
             "        y -= y % kit.grid\n"
             "        via = cell.contact(\"route1_route2\",\n"
             "                           Rect(x, y, x + size, y + size))\n"
             "        cell.add(\"route1\", via.grown(margin))\n"
             "        vias.append(via)\n"
             "    cell.add(\"route2\", Rect(x - margin, vias[0].y1 - margin,\n"
             "                            x + size + margin, vias[1].y2 + margin))\n"),
        ],
    },
    "resistor_spacing": {
        "file": "angtrim/primitives.py",
        "says": ["the resistor array's segments stand a quarter of the kit's",
                 "body spacing apart, below its precision-resistor spacing rule."],
        "edits": [
            ("    pitch = width + kit.rule(\"res_space\")\n",
             "    pitch = width + kit.rule(\"res_space\") // 4\n"),
        ],
    },
}


def patch_text(name, fault):
    path = fault["file"]
    before = (ROOT / path).read_text()
    after = before
    for old, new in fault["edits"]:
        if after.count(old) != 1:
            raise SystemExit(f"{name}: the text to replace is not found "
                             f"exactly once in {path}")
        after = after.replace(old, new)
    header = [f"Deliberate test bug: {fault['says'][0]}"] + fault["says"][1:]
    header.append("Generated by tests/faults/make_patches.py.")
    diff = difflib.unified_diff(before.splitlines(keepends=True),
                                after.splitlines(keepends=True),
                                f"a/{path}", f"b/{path}")
    return "\n".join(header) + "\n\n" + "".join(diff)


def main():
    for name, fault in FAULTS.items():
        (HERE / f"{name}.patch").write_text(patch_text(name, fault))
    return 0


if __name__ == "__main__":
    sys.exit(main())
