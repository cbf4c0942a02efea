# ---------------------------------------------------------------------------
# primitives.py  MOS sets, trim and resistor arrays, guard rings
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .devices import (Finger, draw_ring, draw_row, draw_segment, dummy_finger,
                      finger_length, join_rows, packed_tracks, route_tracks,
                      terminal_length)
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

def ring_space(kit):
    return max(kit.rule("ring_gap"), kit.rule("ndiff_ptap_space"))


def guard_ring(kit, cell, device, net, well_net=None, box=None):
    """Close a tap ring around everything drawn so far in `cell`, or
    around `box` when one is given.

    An NMOS set gets a substrate tie. A PMOS set gets a well tie inside its
    own n-well, which is drawn here around the ring.
    """
    recipe = kit.device(device)
    inner = (box or cell.extent()).grown(ring_space(kit))

    def inside(layer):
        return [s.rect for s in cell.shapes if s.layer == layer
                and s.rect.x1 >= inner.x1 and s.rect.x2 <= inner.x2
                and s.rect.y1 >= inner.y1 and s.rect.y2 <= inner.y2]

    check_tap_reach(kit, cell.name, inside(recipe["diff"]), inner,
                    inside(recipe["tap"]))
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


def check_tap_reach(kit, name, diffusion, inner, strips=()):
    """Stop a cell whose diffusion lies beyond the latch-up reach of its
    ring and of the tap strips inside it.

    Each rectangle is sampled on a grid of half a micron, and a point
    passes when the nearest tap lies within the reach less half the
    sample diagonal, so a point between samples cannot be farther.
    """
    step = 500
    reach = kit.rule("tap_reach")
    limit = reach - step * 0.71

    def distance(x, y):
        ring = min(x - inner.x1, inner.x2 - x, y - inner.y1, inner.y2 - y)
        return min([ring] + [(max(s.x1 - x, 0, x - s.x2) ** 2
                              + max(s.y1 - y, 0, y - s.y2) ** 2) ** 0.5
                             for s in strips])

    def samples(low, high):
        count = max(1, -(-(high - low) // step))
        return [low + (high - low) * k / count for k in range(count + 1)]

    for rect in diffusion:
        worst = max(distance(x, y) for x in samples(rect.x1, rect.x2)
                    for y in samples(rect.y1, rect.y2))
        if worst > limit:
            raise ValueError(f"cell {name}: diffusion lies {worst / 1000:.3g} "
                             f"um from its nearest tap, beyond the kit's "
                             f"{reach / 1000:g} um latch-up reach")


def tap_strip(kit, cell, device, net, x1, x2, y_top):
    """A straight tap between two rows, below y_top, with its own route1
    strap. The strap is returned so that it can be run out to the ring's
    strap, and the tap itself stays apart from the ring, so the ring keeps
    a single hole."""
    tap = kit.device(device)["tap"]
    width = kit.rule("ring_width")
    strap = kit.rule("strap_width")
    size = kit.rule("contact_size")
    via = kit.rule("via0_size")
    body = Rect(x1, y_top - width, x2, y_top)
    cell.add(tap, body, net)
    cell.add("route0", body, net)
    inset = (width - size) // 2
    keep = width + kit.rule("tap_contact_enclosure")
    cell.contact(f"{tap}_route0", Rect(x1 + keep, body.y1 + inset,
                                       x2 - keep, body.y1 + inset + size), net)
    inset = (width - via) // 2
    for x in (x1 + inset, x2 - inset - via):
        cell.contact("route0_route1", Rect(x, body.y1 + inset, x + via,
                                           body.y1 + inset + via), net)
    edge = (width - strap) // 2
    return cell.add("route1", Rect(x1, body.y1 + edge, x2, body.y2 - edge),
                    net)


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
# Stacks and folded rows
# ---------------------------------------------------------------------------

def unit_finger(member, source, gates, drain, gate_sides=None):
    """One unit strip with its gates in series from source to drain.

    The inner terminals of a stack carry no contact, so the schematic's
    series devices are the strip's gates and nothing else.
    """
    nets = [source]
    for index, gate in enumerate(gates):
        nets += [gate, drain if index == len(gates) - 1 else None]
    terminal_sides = ["down"] + [None] * (len(gates) - 1) + ["up"]
    return Finger(member, nets, gate_sides or ["down"] * len(gates),
                  terminal_sides)


def end_dummy(unit, rail, stack):
    """A stacked unit's end dummy is one gate long, because a dummy of the
    whole strip would add the stack's length at both ends of every row."""
    gates = 1 if stack > 1 else len(unit.gate_nets)
    return dummy_finger(gates, rail)


def row_length(kit, unit, slots, length, stack):
    """Length of a row of `slots` units between its two end dummies."""
    space = kit.rule("diff_space")
    dummy = finger_length(kit, end_dummy(unit, None, stack), length)
    return slots * (finger_length(kit, unit, length) + space) \
        + 2 * dummy + space


def fold_rows(names, counts, rows):
    """Member sequences of `rows` rows about one centre, padded with None.

    Each pair of outer rows holds the same units, the lower row in the
    reverse order of the upper one, and an odd number of rows puts a
    palindrome in the middle, so every member is point-symmetric about the
    centre of the array. Units move two at a time from the middle to the
    shortest outer pair while that shortens the longest row. Shorter rows
    are padded at their ends to one length, the middle row equally on both
    sides.
    """
    odd = [name for name, count in zip(names, counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"members {', '.join(odd)} have odd unit counts, "
                         "and at most one may, on the centre")
    if rows < 1:
        raise ValueError(f"a set needs at least one row, got {rows}")
    if odd and rows % 2 == 0:
        raise ValueError(f"member {odd[0]} has an odd unit count, which sits "
                         f"on the centre of a middle row; {rows} rows have "
                         "none")
    if rows == 1:
        return [centroid_sequence(names, counts)]

    pairs = rows // 2
    middle = list(counts)
    upper = [[0] * len(names) for _ in range(pairs)]
    while True:
        movable = [i for i, count in enumerate(middle)
                   if count - counts[i] % 2 >= 2]
        if not movable:
            break
        row = min(range(pairs), key=lambda r: (sum(upper[r]), r))
        if rows % 2 and sum(middle) - 2 < sum(upper[row]) + 1:
            break
        member = max(movable, key=lambda i: (middle[i], -i))
        middle[member] -= 2
        upper[row][member] += 1
    if any(sum(row) == 0 for row in upper) or (rows % 2 and not sum(middle)):
        raise ValueError(f"{sum(counts)} units cannot fill {rows} rows")

    sequences = [spread_sequence([n for n, c in zip(names, row) if c],
                                 [c for c in row if c]) for row in upper]
    centre = centroid_sequence(names, middle) if rows % 2 else []
    slots = max(len(sequence) for sequence in sequences + [centre])
    if rows % 2 and (slots - len(centre)) % 2:
        slots += 1

    def padded(sequence):
        spare = slots - len(sequence)
        return [None] * (spare // 2) + sequence + [None] * (spare - spare // 2)

    upper_rows = [padded(sequence) for sequence in sequences]
    lower_rows = [row[::-1] for row in upper_rows[::-1]]
    return upper_rows + ([padded(centre)] if rows % 2 else []) + lower_rows


def fold_count(kit, names, counts, unit, length, stack):
    """Fewest rows that keep every row within the kit's row length."""
    odd = any(count % 2 for count in counts)
    fold_rows(names, counts, 1)
    for rows in range(1, sum(counts) + 1):
        if odd and rows % 2 == 0:
            continue
        try:
            sequences = fold_rows(names, counts, rows)
        except ValueError:
            continue
        if row_length(kit, unit, len(sequences[0]), length, stack) \
                <= kit.rule("row_length_max"):
            return rows
    raise ValueError(f"one unit of {len(unit.gate_nets)} gates is longer "
                     "than a row")


def rail_tracks(tracks, rail):
    return [track for (_, net), track in tracks.items() if net == rail]


def strip_channels(rows, count):
    """`count` channels of `rows` rows, spread evenly and symmetric about
    the middle, or None when no symmetric choice exists."""
    channels = rows - 1
    if count > channels or (count % 2 and channels % 2 == 0):
        return None
    chosen = set()
    for index in range(count // 2):
        channel = max(0, round((index + 1) * rows / (count + 1)) - 1)
        chosen |= {channel, channels - 1 - channel}
    if count % 2:
        chosen.add((channels - 1) // 2)
    return chosen if len(chosen) == count else None


def stack_rows(kit, name, parts, device, rail):
    """Merge row cells top to bottom and join their nets.

    Rows stand at one pitch, and tap strips on the rail run in as few
    channels as keep every row within the latch-up reach, chosen
    symmetric about the middle so that the rows stay point-symmetric.
    Returns the cell, the first track of each side and net, and every
    track of each net, the strips among the rail's.
    """
    boxes = [part.extent() for part, _ in parts]
    gap = ring_space(kit)
    width = kit.rule("ring_width")
    space = kit.rule("track_pitch") - kit.rule("track_width")
    pitch = max(box.y2 for box in boxes) - min(box.y1 for box in boxes) \
        + space
    extra = 2 * gap + width - space
    limit = 2 * (kit.rule("tap_reach") - 500)

    for count in range(len(parts)):
        channels = strip_channels(len(parts), count)
        if channels is None:
            continue
        shifts = [0]
        for index in range(len(parts) - 1):
            shifts.append(shifts[-1] - pitch -
                          (extra if index in channels else 0))
        # tap edges that face the rows, from the top down
        edges = [boxes[0].y2 + gap]
        for channel in sorted(channels):
            top = boxes[channel].y1 + shifts[channel] - gap
            edges += [top, top - width]
        edges.append(boxes[-1].y1 + shifts[-1] - gap)
        if max(edges[i] - edges[i + 1]
               for i in range(0, len(edges), 2)) <= limit:
            break
    else:
        raise ValueError(f"cell {name}: rows of {pitch / 1000:g} um pitch "
                         "stay beyond the latch-up reach")

    cell = Cell(name)
    tracks, by_net = {}, {}
    for (part, part_tracks), dy in zip(parts, shifts):
        cell.merge(part, 0, dy)
        for key, rect in part_tracks.items():
            moved = rect.moved(0, dy)
            tracks.setdefault(key, moved)
            by_net.setdefault(key[1], []).append(moved)
    left = min(box.x1 for box in boxes)
    right = max(box.x2 for box in boxes)
    for channel in sorted(channels):
        strip = tap_strip(kit, cell, device, rail, left, right,
                          boxes[channel].y1 + shifts[channel] - gap)
        by_net.setdefault(rail, []).append(strip)
    return cell, tracks, by_net


def matched_rows(kit, name, device, width, length, units, counts, rail,
                 stack, rows=None, quiet=(), noisy=()):
    """Units of several members about one centre, one or more rows.

    `units` maps each member to its finger and `counts` to its unit count.
    A row holds the members' units between two end dummies, and padding
    slots are dummies of the unit's own strip, so that every row keeps the
    same slot pitch. Returns the cell, the first track of each side and
    net, and the rail's tracks.
    """
    names = list(units)
    counts = [counts[member] for member in names]
    unit = units[names[0]]
    if rows is None:
        rows = fold_count(kit, names, counts, unit, length, stack)
    sequences = fold_rows(names, counts, rows)
    dummy = end_dummy(unit, rail, stack)
    pad = dummy_finger(len(unit.gate_nets), rail)

    parts = []
    for sequence in sequences:
        part = Cell(f"{name}_row")
        fingers = [units[member] if member else pad for member in sequence]
        row = draw_row(kit, part, device, [dummy] + fingers + [dummy],
                       width, length)
        parts.append((part, route_tracks(kit, part, row, width,
                                         rails=[rail], quiet=quiet,
                                         noisy=noisy)))
    if len(parts) == 1:
        part, tracks = parts[0]
        cell = Cell(name)
        cell.merge(part)
        return cell, tracks, rail_tracks(tracks, rail)
    cell, tracks, by_net = stack_rows(kit, name, parts, device, rail)
    join_rows(kit, cell, by_net, [rail])
    return cell, tracks, by_net.get(rail, [])


def folded_stack(kit, name, device, width, length, stack, source, gate,
                 drain, rail):
    """One finger of `stack` gates in series, folded across rows.

    The rows run as a serpentine, so each joint links the ends of two
    neighbouring rows, and each row has a dummy at both ends. The last
    terminal of a row and the first of the next are contacted and joined
    by a route2 column.
    """
    terminal = terminal_length(kit)
    space = kit.rule("diff_space")
    dummy = finger_length(kit, dummy_finger(1, rail), length)
    room = kit.rule("row_length_max") - 2 * (dummy + space)
    per_row = max(1, min(stack, (room - terminal) // (terminal + length)))
    rows = -(-stack // per_row)
    sizes = [stack // rows + (1 if index < stack % rows else 0)
             for index in range(rows)]

    parts = []
    for index, size in enumerate(sizes):
        first = source if index == 0 else f"{name}_fold{index - 1}"
        last = drain if index == rows - 1 else f"{name}_fold{index}"
        finger = unit_finger("a", first, [gate] * size, last)
        finger.terminal_sides = ["up"] + [None] * (size - 1) + ["down"]
        if index % 2:
            finger.nets.reverse()
            finger.terminal_sides.reverse()
        part = Cell(f"{name}_row")
        row = draw_row(kit, part, device, [dummy_finger(1, rail), finger,
                                           dummy_finger(1, rail)],
                       width, length)
        parts.append((part, route_tracks(kit, part, row, width,
                                         rails=[rail])))
    cell, tracks, by_net = stack_rows(kit, name, parts, device, rail)
    join_rows(kit, cell, by_net, [rail])
    return cell, tracks, by_net.get(rail, [])


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def long_l(kit, name, device, width, length, fingers, source, gate, drain,
           rail, set_name="long_l", stack=1):
    """One device of `fingers` full-length gates with a dummy at each end.

    A stacked device has `stack` gates in series on each finger. Its
    fingers fold into rows about one centre when one row would be too long,
    and a single finger longer than a row folds across rows joined at
    their ends.
    """
    member = {"name": "a", "gate": gate, "source": source, "drain": drain}
    if stack == 1:
        cell = Cell(name)
        body = [Finger("a", [source, gate, drain], ["down"], ["down", "up"])
                for _ in range(fingers)]
        row = draw_row(kit, cell, device,
                       [dummy_finger(1, rail)] + body + [dummy_finger(1, rail)],
                       width, length)
        tracks = route_tracks(kit, cell, row, width, rails=[rail])
        cell.matched_sets.append(MatchedSet(set_name, device, rail, [member]))
        return cell, tracks, rail_tracks(tracks, rail)

    unit = unit_finger("a", source, [gate] * stack, drain)
    if row_length(kit, unit, 1, length, stack) <= kit.rule("row_length_max"):
        cell, tracks, rails = matched_rows(
            kit, name, device, width, length, {"a": unit}, {"a": fingers},
            rail, stack)
    elif fingers == 1:
        cell, tracks, rails = folded_stack(kit, name, device, width, length,
                                           stack, source, gate, drain, rail)
    else:
        raise ValueError(f"a finger of {stack} gates is longer than a row; "
                         "only a single finger folds across rows")
    cell.matched_sets.append(MatchedSet(set_name, device, rail, [member]))
    return cell, tracks, rails


def mirror(kit, name, device, width, length, ratios, rail, gate, outputs,
           cascode_gate=None, stack=1):
    """Common-centroid mirror, cascoded in the same diffusion if asked.

    A cascode sits in series on each finger after the mirror's `stack`
    gates, so the inner nodes need no contact and every unit stays one
    strip. Rows too long for the kit fold about one centre.
    """
    if len(outputs) != len(ratios):
        raise ValueError("one output net is needed per ratio")
    counts = centroid_counts(ratios)
    members = [f"m{i}" for i in range(len(ratios))]
    drains = dict(zip(members, outputs))
    units = {}
    for member in members:
        gates = [gate] * stack + ([cascode_gate] if cascode_gate else [])
        sides = ["down"] * stack + (["up"] if cascode_gate else [])
        units[member] = unit_finger(member, rail, gates, drains[member],
                                    sides)
    cell, tracks, rails = matched_rows(kit, name, device, width, length,
                                       units, dict(zip(members, counts)),
                                       rail, stack)

    cell.matched_sets.append(MatchedSet(
        "mirror", device, rail,
        [{"name": m, "gate": gate, "source": rail, "drain": drains[m]}
         for m in members]))
    if cascode_gate:
        cell.matched_sets.append(MatchedSet(
            "cascode", device, rail,
            [{"name": m, "gate": cascode_gate, "drain": drains[m]}
             for m in members]))
    return cell, tracks, rails


def matched_array(kit, name, device, width, length, members, counts, rail,
                  stack=1, rows=None, set_name="array", quiet=(), noisy=()):
    """Members with their own drain, gate and source nets about one centre.

    `members` maps each member to its nets. At most one member may have an
    odd count, and it sits on the centre of the middle row.
    """
    units = {member: unit_finger(member, nets["source"],
                                 [nets["gate"]] * stack, nets["drain"])
             for member, nets in members.items()}
    cell, tracks, rails = matched_rows(kit, name, device, width, length,
                                       units, counts, rail, stack, rows,
                                       quiet, noisy)
    cell.matched_sets.append(MatchedSet(
        set_name, device, rail,
        [{"name": member, "gate": nets["gate"], "source": nets["source"],
          "drain": nets["drain"]} for member, nets in members.items()]))
    return cell, tracks, rails


def island_order(members, counts):
    """Islands from top to bottom as (body, share of each member's units).

    The body of the odd member, or else the body with the fewest units,
    has the centre island. Every other body is split into two islands of
    half its units, one above and one below, the smaller bodies nearer
    the centre, and bodies of one size in the order of their members.
    """
    bodies = {}
    for member, nets in members.items():
        bodies.setdefault(nets["body"], []).append(member)
    if len(bodies) < 2:
        raise ValueError("an island set needs members on two or more bodies")
    odd = [member for member in members if counts[member] % 2]
    if len(odd) > 1:
        raise ValueError(f"members {', '.join(odd)} have odd unit counts, "
                         "and at most one may, on the centre")

    def units(body):
        return sum(counts[member] for member in bodies[body])

    centre = members[odd[0]]["body"] if odd else min(bodies, key=units)
    outer = sorted((body for body in bodies if body != centre), key=units)
    return [(body, 2) for body in outer[::-1]] + [(centre, 1)] + \
        [(body, 2) for body in outer]


def island_set(kit, name, device, width, length, members, counts, substrate,
               stack=1, set_name="islands"):
    """Members of several body nets in n-well islands about one centre.

    `members` maps each member to its gate, source, drain and body nets,
    and the islands follow island_order. Each island is one row between
    dummies tied to its body, inside an n-tap ring on that body with its
    own n-well, and one p-tap ring on the substrate net encloses every
    island. Nets that several islands share run on route2 columns beyond
    the rows, over the rings between.
    """
    if not kit.device(device)["well"]:
        raise ValueError(f"a {device} set has no well to split into islands")
    order = island_order(members, counts)

    # one row per island
    fingers = {member: unit_finger(member, nets["source"],
                                   [nets["gate"]] * stack, nets["drain"])
               for member, nets in members.items()}
    islands = []
    for body, share in order:
        names = [member for member in members
                 if members[member]["body"] == body]
        sequence = centroid_sequence(names, [counts[m] // share for m in names])
        if row_length(kit, fingers[names[0]], len(sequence), length, stack) \
                > kit.rule("row_length_max"):
            raise ValueError(f"the island of {body} is longer than a row; "
                             "islands are drawn in one row each")
        dummy = end_dummy(fingers[names[0]], body, stack)
        part = Cell(f"{name}_{body}")
        row = draw_row(kit, part, device, [dummy] +
                       [fingers[member] for member in sequence] + [dummy],
                       width, length)
        tracks = route_tracks(kit, part, row, width, rails=[body])
        end = max(rect.x2 for rect in row.diffusion)
        if end % (2 * kit.grid):
            raise ValueError(f"the island of {body} cannot be centred on "
                             "the grid")
        islands.append((body, part, tracks, end))

    # gate centres point-symmetric about the centre island's
    grow = ring_space(kit) + kit.rule("ring_width") + \
        kit.rule("nwell_ntap_enclosure")
    space = kit.rule("nwell_space")
    middle = len(islands) // 2
    reach = []
    for _, part, _, _ in islands:
        box = part.extent()
        reach.append((box.y2 - width // 2 + grow, width // 2 - box.y1 + grow))
    centres = {middle: 0}
    for step in range(1, middle + 1):
        distance = centres[middle - step + 1] + space + max(
            reach[middle - step + 1][0] + reach[middle - step][1],
            reach[middle + step - 1][1] + reach[middle + step][0])
        centres[middle - step] = kit.snap(distance)
        centres[middle + step] = -kit.snap(distance)

    cell = Cell(name)
    placed = []
    for index, (body, part, tracks, end) in enumerate(islands):
        dx, dy = -end // 2, centres[index] - width // 2
        cell.merge(part, dx, dy)
        placed.append((body, part.extent().moved(dx, dy),
                       {key: rect.moved(dx, dy)
                        for key, rect in tracks.items()}))

    # shared nets on route2 columns beyond every island
    shared = {}
    for _, _, tracks in placed:
        first = {}
        for (_, net), rect in tracks.items():
            first.setdefault(net, rect)
        for net, rect in first.items():
            shared.setdefault(net, []).append(rect)
    column = max(s.rect.x2 for s in cell.shapes
                 if s.layer in ("route1", "route2")) + kit.rule("jumper_space")
    join_rows(kit, cell, shared, [], column)

    # rings and labels
    left = min(box.x1 for _, box, _ in placed)
    right = max(s.rect.x2 for s in cell.shapes
                if s.layer in ("route1", "route2"))
    labelled = set()
    for body, box, tracks in placed:
        ring = guard_ring(kit, cell, device, body,
                          box=Rect(left, box.y1, right, box.y2))
        strap_rail(cell, rail_tracks(tracks, body), ring, body)
        if body not in labelled:
            ring_label(cell, ring, body)
            labelled.add(body)
    ring = substrate_ring(kit, cell, substrate)
    ring_label(cell, ring, substrate)
    labelled.add(substrate)
    all_tracks = {}
    for _, _, tracks in placed:
        for key, rect in tracks.items():
            if key[1] not in labelled:
                all_tracks.setdefault(key, rect)

    cell.matched_sets.append(MatchedSet(
        set_name, device, substrate,
        [{"name": member, "gate": nets["gate"], "source": nets["source"],
          "drain": nets["drain"], "body": nets["body"]}
         for member, nets in members.items()]))
    return cell, all_tracks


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
