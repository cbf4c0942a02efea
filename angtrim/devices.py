# ---------------------------------------------------------------------------
# devices.py  MOS fingers, rows, local tracks and tap rings
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .geometry import Rect


# ---------------------------------------------------------------------------
# Finger description
# ---------------------------------------------------------------------------
# A finger is one diffusion strip crossed by one or more gates in series:
# nets = [t0, g1, t1, g2, t2, ...]. Each terminal is contacted and routed
# up or down to a track; a terminal side of None leaves it uncontacted,
# which suits the inner node of a cascode stack.

@dataclass
class Finger:
    member: str | None
    nets: list
    gate_sides: list
    terminal_sides: list

    def __post_init__(self):
        gates = len(self.nets) // 2
        if len(self.nets) % 2 == 0 or gates < 1:
            raise ValueError(f"finger nets {self.nets} must alternate "
                             "terminal, gate, terminal")
        if len(self.gate_sides) != gates:
            raise ValueError("one gate side is needed per gate")
        if len(self.terminal_sides) != gates + 1:
            raise ValueError("one terminal side is needed per terminal")

    @property
    def gate_nets(self):
        return self.nets[1::2]

    @property
    def terminal_nets(self):
        return self.nets[0::2]


def dummy_finger(gates, rail):
    return Finger(None, [rail] * (2 * gates + 1), ["down"] * gates,
                  ["down"] * (gates + 1))


@dataclass
class Stub:
    x1: int
    x2: int
    y: int          # where the stub leaves the device
    side: str       # 'up' or 'down'
    net: str


@dataclass
class Row:
    stubs: list = field(default_factory=list)
    diffusion: list = field(default_factory=list)
    gates: list = field(default_factory=list)


# ---------------------------------------------------------------------------
# Fingers and rows
# ---------------------------------------------------------------------------

def terminal_length(kit):
    enclosure = max(kit.rule("diff_contact_enclosure"),
                    kit.rule("contact_gate_space"))
    length = enclosure + kit.rule("contact_size") + enclosure + 10
    return max(kit.snap(length), kit.rule("diff_extension"))


def gate_pad_reach(kit):
    """Distance from the diffusion edge to the far edge of a gate pad."""
    return (kit.rule("poly_contact_diff_space") + kit.rule("contact_size")
            + kit.rule("poly_contact_enclosure"))


def finger_length(kit, finger, length):
    gates = len(finger.gate_nets)
    return terminal_length(kit) * (gates + 1) + length * gates


def draw_finger(kit, cell, device, finger, x0, y0, width, length, row):
    recipe = kit.device(device)
    diff_layer = recipe["diff"]
    contact_kind = f"{diff_layer}_route0"
    terminal = terminal_length(kit)
    size = kit.rule("contact_size")
    enclosure_y = kit.rule("diff_contact_enclosure")
    poly_enclosure = kit.rule("poly_contact_enclosure")
    endcap = kit.rule("poly_endcap")
    pad_gap = kit.rule("poly_contact_diff_space")
    reach = kit.rule("route0_contact_enclosure")

    if length < kit.rule("gate_length_min") or length % 10:
        raise ValueError(f"gate length {length} nm is below the kit minimum "
                         "or off the 10 nm grid")
    if width < kit.rule("gate_width_min") or width % 10:
        raise ValueError(f"gate width {width} nm is below the kit minimum "
                         "or off the 10 nm grid")

    total = finger_length(kit, finger, length)
    diffusion = cell.add(diff_layer, Rect(x0, y0, x0 + total, y0 + width))
    row.diffusion.append(diffusion)

    # terminals
    x = x0
    for index, net in enumerate(finger.terminal_nets):
        side = finger.terminal_sides[index]
        if side is not None:
            contact_x = x + (terminal - size) // 2
            contact = Rect(contact_x, y0 + enclosure_y,
                           contact_x + size, y0 + width - enclosure_y)
            cell.contact(contact_kind, contact, net)
            cell.add("route0", Rect(contact.x1, contact.y1 - reach,
                                    contact.x2, contact.y2 + reach), net)
            edge = contact.y1 - reach if side == "down" else contact.y2 + reach
            row.stubs.append(Stub(contact.x1, contact.x2, edge, side, net))
        x += terminal + length

    # gates
    x = x0 + terminal
    for index, net in enumerate(finger.gate_nets):
        side = finger.gate_sides[index]
        pad_x = x + (length - size) // 2
        if side == "down":
            pad = Rect(pad_x, y0 - pad_gap - size, pad_x + size, y0 - pad_gap)
            poly = Rect(x, pad.y1 - poly_enclosure, x + length,
                        y0 + width + endcap)
            stub_y = pad.y1 - reach
        else:
            pad = Rect(pad_x, y0 + width + pad_gap,
                       pad_x + size, y0 + width + pad_gap + size)
            poly = Rect(x, y0 - endcap, x + length, pad.y2 + poly_enclosure)
            stub_y = pad.y2 + reach
        cell.add("poly", poly, net)
        cell.contact("poly_route0", pad, net)
        cell.add("route0", Rect(pad.x1, min(pad.y1 - reach, stub_y),
                                pad.x2, max(pad.y2 + reach, stub_y)), net)
        row.stubs.append(Stub(pad.x1, pad.x2, stub_y, side, net))
        row.gates.append(Rect(x, y0, x + length, y0 + width))
        x += length + terminal
    return x0 + total


def draw_row(kit, cell, device, fingers, width, length, x0=0, y0=0):
    """Place fingers left to right at the kit's diffusion spacing."""
    row = Row()
    space = kit.rule("diff_space")
    x = x0
    for finger in fingers:
        x = draw_finger(kit, cell, device, finger, x, y0, width, length,
                        row) + space
    return row


# ---------------------------------------------------------------------------
# Local tracks
# ---------------------------------------------------------------------------
# Each net that a row's stubs reach on one side owns one horizontal route1
# track there. Stubs run on route0, so they pass under foreign tracks and
# drop a route0-route1 via only on their own.


def route_tracks(kit, cell, row, width, rails=(), y0=0, quiet=(), noisy=()):
    """One route1 track a net on each side of the row, in the order that
    the nets first appear from the left.

    Where a side holds a quiet net and a noisy one, the quiet nets take
    the outer tracks behind a track of the first rail, which shields them
    from the swing of the noisy tracks.
    """
    pad_reach = gate_pad_reach(kit) + kit.rule("track_clearance")
    track_width = kit.rule("track_width")
    pitch = kit.rule("track_pitch")
    via_size = kit.rule("via0_size")
    enclosure = kit.rule("route1_via0_enclosure")
    tracks = {}
    order = {"down": [], "up": []}
    for stub in row.stubs:
        key = (stub.side, stub.net)
        if key not in tracks:
            order[stub.side].append(stub.net)
            tracks[key] = []
        tracks[key].append(stub)
    shields = set()
    if rails:
        for side, nets in order.items():
            inner = [net for net in nets if net not in quiet]
            outer = [net for net in nets if net in quiet]
            if outer and any(net in noisy for net in inner):
                shield = rails[0]
                if shield in inner:
                    inner.remove(shield)
                else:
                    shields.add(side)
                order[side] = inner + [shield] + outer

    rects = {}
    for side, nets in order.items():
        for index, net in enumerate(nets):
            offset = pad_reach + index * pitch
            if side == "down":
                top = y0 - offset
                track_y = (top - track_width, top)
            else:
                bottom = y0 + width + offset
                track_y = (bottom, bottom + track_width)
            if side in shields and net == rails[0]:
                stubs = [stub for key, found in tracks.items()
                         if key[0] == side for stub in found]
            else:
                stubs = tracks[(side, net)]
            x1 = min(s.x1 for s in stubs) - enclosure
            x2 = max(s.x2 for s in stubs) + enclosure
            shortest = kit.snap(kit.rule("route1_min_area") / track_width)
            x2 = max(x2, x1 + shortest)
            track = cell.add("route1", Rect(x1, track_y[0], x2, track_y[1]),
                             net)
            rects[(side, net)] = track
            if side in shields and net == rails[0]:
                continue
            via_y = (track_y[0] + track_y[1] - via_size) // 2
            via_y -= via_y % kit.grid
            for stub in stubs:
                via = Rect(stub.x1, via_y, stub.x2, via_y + via_size)
                if side == "down":
                    cell.add("route0", Rect(stub.x1, via.y1, stub.x2, stub.y),
                             net)
                else:
                    cell.add("route0", Rect(stub.x1, stub.y, stub.x2, via.y2),
                             net)
                cell.contact("route0_route1", via, net)

    join_sides(kit, cell, rects, rails)
    return rects


def join_sides(kit, cell, rects, rails):
    """Join a net's tracks above and below the row with a route2 jumper.

    Jumpers stand in columns beyond the right end of the row's tracks, one
    column a net, so they cross foreign route1 tracks only on route2.
    """
    both = {net: [rects[("down", net)], rects[("up", net)]]
            for side, net in rects
            if ("up", net) in rects and ("down", net) in rects}
    start = max(track.x2 for track in rects.values()) + kit.rule("jumper_space")
    join_rows(kit, cell, both, rails, start)


def join_rows(kit, cell, tracks, rails, column=None):
    """Join each net's tracks with one route2 column.

    Columns stand from `column` on, by default beyond everything drawn so
    far on the right, one a net, and each track runs on route1 out to its
    net's column. Rails are left alone because the ring strap joins them.
    """
    size = kit.rule("via1_size")
    enclosure = kit.rule("route1_via1_enclosure")
    space = kit.rule("jumper_space")
    if column is None:
        column = max(s.rect.x2 for s in cell.shapes
                     if s.layer in ("route1", "route2")) + space
    for net in sorted(set(tracks) - set(rails)):
        if len(tracks[net]) < 2:
            continue
        vias = []
        for track in sorted(tracks[net], key=lambda rect: rect.y1):
            cell.add("route1", Rect(track.x2 - enclosure, track.y1,
                                    column + size + enclosure, track.y2), net)
            middle = (track.y1 + track.y2) // 2
            y1 = middle - size // 2
            y1 -= y1 % kit.grid
            vias.append(cell.contact("route1_route2",
                                     Rect(column, y1, column + size, y1 + size),
                                     net))
        cell.add("route2", Rect(column, vias[0].y1 - enclosure, column + size,
                                vias[-1].y2 + enclosure), net)
        column += size + space


# ---------------------------------------------------------------------------
# Tap rings
# ---------------------------------------------------------------------------


@dataclass
class Ring:
    outer: Rect
    inner: Rect
    strap_outer: Rect
    strap_inner: Rect


def draw_ring(kit, cell, inner, tap, net):
    """Closed tap ring just outside `inner`, with contacts and a route1 strap.

    Tap-to-route0 contacts run along the sides and the route0-route1 vias
    sit in the corners, because Magic cannot stack both on one spot of
    route0.
    """
    width = kit.rule("ring_width")
    strap = kit.rule("strap_width")
    outer = inner.grown(width)
    sides = [Rect(outer.x1, outer.y1, outer.x2, inner.y1),
             Rect(outer.x1, inner.y2, outer.x2, outer.y2),
             Rect(outer.x1, inner.y1, inner.x1, inner.y2),
             Rect(inner.x2, inner.y1, outer.x2, inner.y2)]
    for side in sides:
        cell.add(tap, side, net)
        cell.add("route0", side, net)

    size = kit.rule("contact_size")
    inset = (width - size) // 2
    keep = width + kit.rule("tap_contact_enclosure")
    contacts = [Rect(outer.x1 + keep, outer.y1 + inset,
                     outer.x2 - keep, outer.y1 + inset + size),
                Rect(outer.x1 + keep, outer.y2 - inset - size,
                     outer.x2 - keep, outer.y2 - inset),
                Rect(outer.x1 + inset, outer.y1 + keep,
                     outer.x1 + inset + size, outer.y2 - keep),
                Rect(outer.x2 - inset - size, outer.y1 + keep,
                     outer.x2 - inset, outer.y2 - keep)]
    for contact in contacts:
        cell.contact(f"{tap}_route0", contact, net)

    strap_outer = outer.grown(-(width - strap) // 2)
    strap_inner = inner.grown((width - strap) // 2)
    for side in [Rect(strap_outer.x1, strap_outer.y1, strap_outer.x2,
                      strap_inner.y1),
                 Rect(strap_outer.x1, strap_inner.y2, strap_outer.x2,
                      strap_outer.y2),
                 Rect(strap_outer.x1, strap_inner.y1, strap_inner.x1,
                      strap_inner.y2),
                 Rect(strap_inner.x2, strap_inner.y1, strap_outer.x2,
                      strap_inner.y2)]:
        cell.add("route1", side, net)
    via = kit.rule("via0_size")
    inset = (width - via) // 2
    for x in (outer.x1 + inset, outer.x2 - inset - via):
        for y in (outer.y1 + inset, outer.y2 - inset - via):
            cell.contact("route0_route1", Rect(x, y, x + via, y + via), net)
    return Ring(outer, inner, strap_outer, strap_inner)


# ---------------------------------------------------------------------------
# Resistor segments
# ---------------------------------------------------------------------------
# A segment is one straight body of the kit's resistor, standing upright,
# with a contact head at each end. Each head leaves a route0 stub towards
# its side's tracks.


def segment_body(kit, length):
    """Drawn body of a segment whose model length is `length`.

    The kit's extraction counts a share of each head in l, as its own
    resistor cell does, so the body is drawn that much shorter.
    """
    if length % 10:
        raise ValueError(f"segment length {length} nm is off the 10 nm grid")
    body = length - 2 * kit.rule("res_head_share")
    if body < kit.rule("res_length_min"):
        raise ValueError(f"segment length {length} nm leaves a body below "
                         f"the kit minimum of {kit.rule('res_length_min')} nm")
    return body


def draw_segment(kit, cell, x0, length, nets, stubs):
    """Segment of model length `length` at x0, body from y = 0 up.

    `nets` are the nets of the lower and the upper head. Returns the
    body's top edge.
    """
    recipe = kit.device("res")
    width = kit.rule("res_width")
    head = kit.rule("res_head")
    stub = kit.rule("contact_size")
    length = segment_body(kit, length)
    cell.add(recipe["body"], Rect(x0, 0, x0 + width, length))
    stub_x = x0 + (width - stub) // 2
    stub_x -= stub_x % kit.grid
    for net, (y1, y2, side) in zip(nets, ((-head, 0, "down"),
                                          (length, length + head, "up"))):
        cell.contact(recipe["head"], Rect(x0, y1, x0 + width, y2), net)
        # the stub starts inside the head, whose contact carries route0
        middle = (y1 + y2) // 2
        middle -= middle % kit.grid
        stubs.append(Stub(stub_x, stub_x + stub, middle, side, net))
    return length


def packed_tracks(kit, cell, stubs, side, edge, reserved=()):
    """Route1 tracks on one side of a row, several nets to a level.

    A net's track spans its stubs. Each reserved net has a level of its
    own, nearest the row; the others share levels where their spans keep
    the track spacing apart (left-edge packing). Returns the tracks by net.
    """
    track_width = kit.rule("track_width")
    pitch = kit.rule("track_pitch")
    space = pitch - track_width
    enclosure = kit.rule("route1_via0_enclosure")
    via_size = kit.rule("via0_size")
    shortest = kit.snap(kit.rule("route1_min_area") / track_width)
    start = kit.rule("track_clearance")

    spans = {}
    for stub in stubs:
        if stub.side != side:
            continue
        x1, x2 = stub.x1 - enclosure, stub.x2 + enclosure
        if stub.net in spans:
            old = spans[stub.net]
            x1, x2 = min(x1, old[0]), max(x2, old[1])
        spans[stub.net] = (x1, x2)
    for net, (x1, x2) in spans.items():
        spans[net] = (x1, max(x2, x1 + shortest))

    levels = []
    for net in reserved:
        if net in spans:
            levels.append([net])
    shared = []             # (level index, right end of its last span)
    for net in sorted((n for n in spans if n not in reserved),
                      key=lambda n: (spans[n][0], spans[n][1], n)):
        for entry in shared:
            if entry[1] + space <= spans[net][0]:
                levels[entry[0]].append(net)
                entry[1] = spans[net][1]
                break
        else:
            levels.append([net])
            shared.append([len(levels) - 1, spans[net][1]])

    tracks = {}
    for index, nets in enumerate(levels):
        offset = start + index * pitch
        if side == "down":
            y1 = edge - offset - track_width
        else:
            y1 = edge + offset
        for net in nets:
            x1, x2 = spans[net]
            tracks[net] = cell.add("route1", Rect(x1, y1, x2, y1 + track_width),
                                   net)
    for stub in stubs:
        if stub.side != side:
            continue
        track = tracks[stub.net]
        via_y = (track.y1 + track.y2 - via_size) // 2
        via_y -= via_y % kit.grid
        via = Rect(stub.x1, via_y, stub.x2, via_y + via_size)
        if side == "down":
            cell.add("route0", Rect(stub.x1, via.y1, stub.x2, stub.y), net=stub.net)
        else:
            cell.add("route0", Rect(stub.x1, stub.y, stub.x2, via.y2), net=stub.net)
        cell.contact("route0_route1", via, stub.net)
    return tracks
