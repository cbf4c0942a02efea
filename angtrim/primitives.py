# ---------------------------------------------------------------------------
# primitives.py  long-L device, mirror, ABBA pair, binary trim array,
#                resistor array and guard ring
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .devices import (Finger, draw_ring, draw_row, draw_segment, dummy_finger,
                      finger_length, join_rows, packed_tracks, route_tracks)
from .geometry import Cell, Rect


@dataclass
class MatchedSet:
    name: str
    device: str
    rail: str
    members: list = field(default_factory=list)

    def as_dict(self):
        return {"name": self.name, "device": self.device, "rail": self.rail,
                "members": self.members}


# ---------------------------------------------------------------------------
# Placement patterns
# ---------------------------------------------------------------------------

def centroid_counts(ratios):
    """Finger counts for a one-row common-centroid pattern.

    A palindrome holds at most one member with an odd count, so every count
    is doubled when two or more are odd.
    """
    if not ratios or any(int(r) != r or r < 1 for r in ratios):
        raise ValueError(f"ratios {ratios} must be positive whole numbers")
    odd = sum(1 for r in ratios if r % 2)
    scale = 2 if odd > 1 else 1
    return [int(r) * scale for r in ratios]


def centroid_sequence(names, counts):
    """Interleave members evenly over half a row and mirror it."""
    odd = [n for n, c in zip(names, counts) if c % 2]
    if len(odd) > 1:
        raise ValueError(f"members {odd} have odd counts; no palindrome")
    halves = [c // 2 for c in counts]
    total = sum(halves)
    slots = []
    for order, (name, half) in enumerate(zip(names, halves)):
        for k in range(half):
            slots.append(((k + 0.5) * total / half, order, name))
    half_row = [name for _, _, name in sorted(slots)]
    return half_row + odd + half_row[::-1]


def abba_sequence(fingers):
    if fingers < 2 or fingers % 2:
        raise ValueError(f"an ABBA pair needs an even finger count, got {fingers}")
    return ["a", "b", "b", "a"] * (fingers // 2)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def guard_ring(kit, cell, device, net, well_net=None):
    """Close a tap ring around everything drawn so far in `cell`.

    An NMOS set gets a substrate tie. A PMOS set gets a well tie inside its
    own n-well, which is drawn here around the ring.
    """
    recipe = kit.device(device)
    diffusion = [s.rect for s in cell.shapes if s.layer == recipe["diff"]]
    gap = max(kit.rule("ring_gap"), kit.rule("ndiff_ptap_space"))
    inner = cell.extent().grown(gap)
    check_tap_reach(kit, cell.name, diffusion, inner)
    ring = draw_ring(kit, cell, inner, recipe["tap"], net)
    if recipe["well"]:
        cell.add(recipe["well"],
                 ring.outer.grown(kit.rule("nwell_ntap_enclosure")),
                 well_net or net)
    return ring


def well_clearance(kit):
    """Space from an n-well with its well tie to the next p-tap.

    The well tie counts as MV diffusion in the well, so the p-tap keeps
    the larger diffusion spacing from it.
    """
    return kit.snap(max(kit.rule("ring_gap"), kit.rule("ptap_nwell_space"),
                        kit.rule("ntap_ptap_space")
                        - kit.rule("nwell_ntap_enclosure")))


def substrate_ring(kit, cell, net):
    """Close a p-tap ring around a cell that holds an n-well."""
    return draw_ring(kit, cell, cell.extent().grown(well_clearance(kit)),
                     "ptap", net)


def check_tap_reach(kit, name, diffusion, inner):
    """Stop a cell whose diffusion lies beyond the latch-up reach of its ring.

    The point of a rectangle farthest from every side of the ring is the
    point nearest the ring's centre, so one point per rectangle is enough.
    """
    reach = kit.rule("tap_reach")
    centre_x, centre_y = inner.center
    for rect in diffusion:
        x = min(max(centre_x, rect.x1), rect.x2)
        y = min(max(centre_y, rect.y1), rect.y2)
        distance = min(x - inner.x1, inner.x2 - x, y - inner.y1, inner.y2 - y)
        if distance > reach:
            raise ValueError(f"cell {name}: diffusion lies {distance / 1000:g} um "
                             f"from its tap ring, beyond the kit's "
                             f"{reach / 1000:g} um latch-up reach")


def strap_rail(cell, rects, ring, rail):
    """Extend rail tracks sideways onto the ring's strap."""
    for track in rects:
        cell.add("route1", Rect(ring.strap_outer.x1, track.y1,
                                ring.strap_outer.x2, track.y2), rail)


def join_rail(cell, tracks, rail, ring):
    strap_rail(cell, [track for (side, net), track in tracks.items()
                      if net == rail], ring, rail)


def pin_labels(cell, tracks, ports):
    done = set()
    for (side, net), track in tracks.items():
        if net in ports and net not in done:
            done.add(net)
            cell.label("route1", Rect(track.x1, track.y1,
                                      track.x1 + track.height, track.y2),
                       net, pin=True)


def ring_label(cell, ring, net):
    corner = ring.strap_outer
    size = ring.strap_inner.x1 - corner.x1
    cell.label("route1", Rect(corner.x1, corner.y1, corner.x1 + size,
                              corner.y1 + size), net, pin=True)


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def long_l(kit, name, device, width, length, fingers, source, gate, drain,
           rail, set_name="long_l"):
    """One device of `fingers` full-length gates with a dummy at each end."""
    cell = Cell(name)
    body = [Finger("a", [source, gate, drain], ["down"], ["down", "up"])
            for _ in range(fingers)]
    row = draw_row(kit, cell, device,
                   [dummy_finger(1, rail)] + body + [dummy_finger(1, rail)],
                   width, length)
    tracks = route_tracks(kit, cell, row, width, rails=[rail])
    cell.matched_sets.append(MatchedSet(
        set_name, device, rail,
        [{"name": "a", "gate": gate, "source": source, "drain": drain}]))
    return cell, tracks


def mirror(kit, name, device, width, length, ratios, rail, gate, outputs,
           cascode_gate=None):
    """Common-centroid mirror row, cascoded in the same diffusion if asked.

    A cascode sits in series on each finger, so the inner node needs no
    contact and every finger stays one strip.
    """
    if len(outputs) != len(ratios):
        raise ValueError("one output net is needed per ratio")
    counts = centroid_counts(ratios)
    members = [f"m{i}" for i in range(len(ratios))]
    drains = dict(zip(members, outputs))
    fingers = []
    for member in centroid_sequence(members, counts):
        if cascode_gate:
            fingers.append(Finger(member, [rail, gate, f"{member}_inner",
                                           cascode_gate, drains[member]],
                                  ["down", "up"], ["down", None, "up"]))
        else:
            fingers.append(Finger(member, [rail, gate, drains[member]],
                                  ["down"], ["down", "up"]))
    gates = 2 if cascode_gate else 1
    cell = Cell(name)
    row = draw_row(kit, cell, device,
                   [dummy_finger(gates, rail)] + fingers +
                   [dummy_finger(gates, rail)], width, length)
    tracks = route_tracks(kit, cell, row, width, rails=[rail])

    cell.matched_sets.append(MatchedSet(
        "mirror", device, rail,
        [{"name": m, "gate": gate, "source": rail, "drain": drains[m]}
         for m in members]))
    if cascode_gate:
        cell.matched_sets.append(MatchedSet(
            "cascode", device, rail,
            [{"name": m, "gate": cascode_gate, "drain": drains[m]}
             for m in members]))
    return cell, tracks


def abba_pair(kit, name, device, width, length, fingers, source, gates,
              drains, rail):
    """Two devices as A B B A, repeated, with a dummy at each end."""
    cell = Cell(name)
    body = []
    for member in abba_sequence(fingers):
        body.append(Finger(member, [source, gates[member], drains[member]],
                           ["down"], ["down", "up"]))
    row = draw_row(kit, cell, device,
                   [dummy_finger(1, rail)] + body + [dummy_finger(1, rail)],
                   width, length)
    tracks = route_tracks(kit, cell, row, width, rails=[rail])
    cell.matched_sets.append(MatchedSet(
        "pair", device, rail,
        [{"name": m, "gate": gates[m], "source": source, "drain": drains[m]}
         for m in ("a", "b")]))
    return cell, tracks


def spread_sequence(names, counts):
    """Members spread evenly along one row, with no symmetry of their own."""
    total = sum(counts)
    slots = []
    for order, (name, count) in enumerate(zip(names, counts)):
        for k in range(count):
            slots.append(((k + 0.5) * total / count, order, name))
    return [name for _, _, name in sorted(slots)]


def trim_rows(names, counts, rows):
    """Member sequences of an odd number of rows about one centroid.

    Each pair of outer rows holds the same units, the lower row in the
    reverse order of the upper one, so the pair is point-symmetric about
    the centre of the array. The middle row is a palindrome and holds the
    one odd count. Units move from the middle row to the outer pairs, the
    largest member first, and the split that leaves the rows closest in
    length is kept among those whose lengths differ by an even count, so
    that the rows can be centred on one another by whole finger pitches.
    """
    if rows < 1 or rows % 2 == 0:
        raise ValueError(f"a trim array needs an odd number of rows, got {rows}")
    pairs = rows // 2
    outer = [count // rows for count in counts]

    def middle(per_row):
        return [c - 2 * pairs * o for c, o in zip(counts, per_row)]

    splits = [list(outer)]
    while pairs:
        left = middle(outer)
        spare = [i for i, c in enumerate(left) if c >= 2 * pairs]
        if not spare:
            break
        outer[max(spare, key=lambda i: (left[i], -i))] += 1
        splits.append(list(outer))
    splits = [s for s in splits if (sum(middle(s)) - sum(s)) % 2 == 0]
    if not splits:
        raise ValueError(f"trim rows of {counts} cannot share one centre")
    outer = min(splits, key=lambda s: abs(sum(middle(s)) - sum(s)))

    sequences = [centroid_sequence(names, middle(outer))]
    present = [(n, o) for n, o in zip(names, outer) if o]
    for _ in range(pairs):
        upper = spread_sequence([n for n, _ in present],
                                [o for _, o in present])
        sequences = [upper] + sequences + [upper[::-1]]
    return sequences


def trim_array(kit, name, device, width, length, base, bits, rail, drain,
               base_gate, bit_gates, rows=1):
    """Base device and binary bits about one centroid, in `rows` rows.

    Bit k has 2^k units. Bit 0, a single unit, sits at the centre of the
    middle row, so the base must have an even count. Sources are on the
    rail, drains on one net and each gate on its own net. Rows of unequal
    length are centred on one another.
    """
    if bits < 1 or len(bit_gates) != bits:
        raise ValueError(f"a trim array of {bits} bits needs one gate net a "
                         f"bit, got {bit_gates}")
    if base < 2 or base % 2:
        raise ValueError(f"the base device needs an even count of units, "
                         f"got {base}; bit 0 holds the centre of the array")
    members = ["base"] + [f"b{k}" for k in range(bits)]
    counts = [base] + [2 ** k for k in range(bits)]
    gates = dict(zip(members, [base_gate] + list(bit_gates)))

    sequences = trim_rows(members, counts, rows)
    finger_pitch = (finger_length(kit, dummy_finger(1, rail), length)
                    + kit.rule("diff_space"))
    longest = max(len(sequence) for sequence in sequences)
    parts = []
    for sequence in sequences:
        part = Cell(f"{name}_row")
        fingers = [Finger(member, [rail, gates[member], drain], ["down"],
                          ["down", "up"]) for member in sequence]
        row = draw_row(kit, part, device, [dummy_finger(1, rail)] + fingers +
                       [dummy_finger(1, rail)], width, length)
        parts.append((part, route_tracks(kit, part, row, width, rails=[rail]),
                      (longest - len(sequence)) // 2 * finger_pitch))

    boxes = [part.extent() for part, _, _ in parts]
    space = kit.rule("track_pitch") - kit.rule("track_width")
    pitch = (max(box.y2 for box in boxes) - min(box.y1 for box in boxes)
             + space)
    cell = Cell(name)
    tracks = {}
    by_net = {}
    for index, (part, part_tracks, dx) in enumerate(parts):
        dy = -index * pitch
        cell.merge(part, dx, dy)
        for key, rect in part_tracks.items():
            moved = rect.moved(dx, dy)
            tracks.setdefault(key, moved)
            by_net.setdefault(key[1], []).append(moved)
    join_rows(kit, cell, by_net, [rail])
    cell.matched_sets.append(MatchedSet(
        "trim", device, rail,
        [{"name": m, "gate": gates[m], "source": rail, "drain": drain}
         for m in members]))
    return cell, tracks, by_net[rail]


def series_nets(member, count, ends):
    """Lower and upper head nets of each segment of one resistor.

    Strap j joins segments j and j + 1, above the row when j is even and
    below when it is odd, so the straps of one resistor alternate sides
    and the resistor's two ends are free heads of its first and last
    segment.
    """
    def strap(j):
        if j < 0:
            return ends[0]
        if j >= count - 1:
            return ends[1]
        return f"{member}_s{j}"
    heads = []
    for k in range(count):
        up = strap(k) if k % 2 == 0 else strap(k - 1)
        down = strap(k) if k % 2 == 1 else strap(k - 1)
        heads.append((down, up))
    return heads


def resistor_array(kit, name, width, length, counts, ends, rail):
    """Resistors of equal segments in one mirror-symmetric row.

    The segments of all resistors interleave in a palindrome, so every
    resistor's body centroid is the row's centre; a dummy segment with
    both heads on the rail closes each end. Each resistor's segments are
    joined in series by route1 straps on alternate sides of the row.
    """
    if width != kit.rule("res_width"):
        raise ValueError(f"segment width {width} nm is not the kit's "
                         f"resistor width {kit.rule('res_width')} nm")
    if len(ends) != len(counts):
        raise ValueError("one pair of end nets is needed per resistor")
    members = [f"r{i}" for i in range(len(counts))]
    sequence = centroid_sequence(members, list(counts))
    heads = {}
    for member, count, pair in zip(members, counts, ends):
        heads[member] = iter(series_nets(member, count, pair))
    pitch = width + kit.rule("res_space")
    cell = Cell(name)
    stubs = []
    slots = [None] + sequence + [None]
    for index, member in enumerate(slots):
        nets = (rail, rail) if member is None else next(heads[member])
        top = draw_segment(kit, cell, index * pitch, length, nets, stubs)
    head = kit.rule("res_head")
    tracks = {}
    for side, edge in (("down", -head), ("up", top + head)):
        for net, track in packed_tracks(kit, cell, stubs, side, edge,
                                        [rail]).items():
            tracks[(side, net)] = track
    cell.matched_sets.append(MatchedSet(
        "resistors", "res", rail,
        [{"name": m, "ends": list(pair)} for m, pair in zip(members, ends)]))
    return cell, tracks
