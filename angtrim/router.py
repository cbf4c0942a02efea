# ---------------------------------------------------------------------------
# router.py  rows, channels and columns of a circuit block
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .blockspec import BlockError
from .geometry import Cell, Rect

SUPPLY = "vdd"
UPPER_VIAS = ("route1_route2", "route2_route3")
REACH = 2000            # nm that a via stack may stand beside a short pad
PIN_ROOM = 400000       # nm beyond the rows where pin columns may stand
RAIL_SIDES = {"vss": "below", "vdd": "above"}


class RouteError(BlockError):
    """A block that the router cannot wire; the message names the net."""


@dataclass
class Access:
    """Where a net leaves a macro: a via stack on one of its route1 shapes."""
    net: str
    macro: str
    row: int
    x: int
    y: int          # within the row until the rows are stacked
    patch: Rect | None = None
    span: tuple = ()            # levels from the row to its track or rail
    pin: bool = False           # the end of a block's pin, on its edge


@dataclass
class Column:
    """A route3 vertical over the levels of `span`. `end` is the channel
    level where it meets its track or rail, from the `side` ('below' or
    'above') of that channel, and `landing` says on what: 'track', or the
    'bottom' (vdd) or 'top' (vss) rail."""
    x: int | None
    net: str
    span: tuple
    end: int | None = None
    side: str | None = None
    landing: str | None = None


@dataclass
class Segment:
    net: str
    x1: int
    x2: int


@dataclass
class Channel:
    index: int
    bottom_rail: str | None = None
    top_rail: str | None = None
    tracks: list = field(default_factory=list)    # lists of Segments


# ---------------------------------------------------------------------------
# Free positions
# ---------------------------------------------------------------------------

def first_free(low, high, forbidden, grid):
    """Lowest point on `grid` in [low, high] inside none of the open
    intervals of `forbidden`, or None."""
    x = -(-low // grid) * grid
    moved = True
    while moved and x <= high:
        moved = False
        for start, end in forbidden:
            if start < x < end:
                x = -(-end // grid) * grid
                moved = True
    return x if x <= high else None


# ---------------------------------------------------------------------------
# Left-edge packing
# ---------------------------------------------------------------------------

def left_edge(segments, space, quiet=(), aggressors=(SUPPLY,),
              first_barred=False, below=(), channel=None):
    """Tracks of a channel, each a list of Segments, from its bottom up.

    Segments of two nets never share a stretch of track, and a quiet net
    never takes a track beside a segment of an aggressor (the supply, or
    a net that the block file names noisy) that it runs along.
    `first_barred` keeps quiet nets off the lowest track, which lies
    beside a supply rail. `below` holds pairs (lower, upper) of nets whose
    columns meet in the channel from below and from above near one x, so
    the upper net must lie at least two tracks above the lower one ('' is
    the rail at the bottom). Tracks are filled from the bottom, each from
    the left with the nets whose lower partners are placed far enough
    down; a cycle of such pairs leaves the channel unroutable.
    """
    quiet = set(quiet)
    aggressors = set(aggressors)
    tracks = []
    waiting = sorted(segments, key=lambda s: (s.x1, s.x2, s.net))
    placed = {}

    def overlaps(a, b):
        return a.x1 < b.x2 + space and b.x1 < a.x2 + space

    def clashes(segment, index):
        if segment.net in quiet and index == 0 and first_barred:
            return True
        for near in (index - 1, index + 1):
            if 0 <= near < len(tracks):
                for other in tracks[near]:
                    if not overlaps(segment, other):
                        continue
                    if (segment.net in quiet and other.net in aggressors) or \
                            (segment.net in aggressors and other.net in quiet):
                        return True
        return False

    while waiting:
        index = len(tracks)
        ready = [segment for segment in waiting
                 if all((lower == "" and index >= 1) or
                        (lower in placed and placed[lower] <= index - 2)
                        for lower, upper in below if upper == segment.net)]
        stuck = all(any(lower not in placed and lower != ""
                        for lower, upper in below if upper == segment.net)
                    for segment in waiting)
        if stuck:
            nets = sorted({segment.net for segment in waiting})
            raise RouteError(f"channel {channel} cannot be routed: nets "
                             f"{', '.join(nets)} each need a track below "
                             "another of them")
        if index > 3 * len(segments) + 2:
            raise RouteError(f"channel {channel} cannot be routed: nets "
                             f"{', '.join(sorted({s.net for s in waiting}))} "
                             "find no track")
        tracks.append([])
        for segment in ready:
            if all(not overlaps(segment, other) for other in tracks[index]) \
                    and not clashes(segment, index):
                tracks[index].append(segment)
        placed.update((segment.net, index) for segment in tracks[index])
        waiting = [segment for segment in waiting if segment.net not in placed]
    return tracks


def check_channel(channel, below, space):
    """Stop a channel whose nets share a track stretch, or whose columns
    that meet at one x land in the wrong order."""
    level = {}
    for index, track in enumerate(channel.tracks):
        ordered = sorted(track, key=lambda s: s.x1)
        for a, b in zip(ordered, ordered[1:]):
            if a.net != b.net and b.x1 < a.x2 + space:
                raise RouteError(f"channel {channel.index}: nets {a.net} and "
                                 f"{b.net} share a stretch of one track")
        for segment in track:
            level[segment.net] = index
    for lower, upper in below:
        floor = 1 if lower == "" else level[lower] + 2
        if level[upper] < floor:
            raise RouteError(f"channel {channel.index}: net {upper} must lie "
                             f"two tracks above {lower or 'the vdd rail'}, "
                             "whose column it meets")


# ---------------------------------------------------------------------------
# Supply coupling
# ---------------------------------------------------------------------------

LAYERS = ("route1", "route2", "route3")


def coupling(cell, quiet, kit, aggressors=(SUPPLY,)):
    """Places where a quiet net runs beside an aggressor on one layer, or
    along it on the next layer, as (quiet net, layer, quiet rect,
    aggressor rect, aggressor net); a crossing is allowed."""
    pitches = {"route2": kit.rule("channel_pitch"),
               "route3": kit.rule("column_pitch")}
    quiet = set(quiet)
    shapes = {layer: ([], []) for layer in LAYERS}
    for shape in cell.flattened().shapes:
        if shape.layer in shapes:
            if shape.net in quiet:
                shapes[shape.layer][0].append(shape)
            elif shape.net in aggressors:
                shapes[shape.layer][1].append(shape)
    found = []
    for layer, pitch in pitches.items():
        for q in shapes[layer][0]:
            for s in shapes[layer][1]:
                gap_x = max(s.rect.x1 - q.rect.x2, q.rect.x1 - s.rect.x2)
                gap_y = max(s.rect.y1 - q.rect.y2, q.rect.y1 - s.rect.y2)
                if (gap_x < 0 <= gap_y < pitch) or (gap_y < 0 <= gap_x < pitch):
                    found.append((q.net, layer, q.rect, s.rect, s.net))
    for lower, upper in (("route1", "route2"), ("route2", "route3")):
        for a_layer, b_layer in ((lower, upper), (upper, lower)):
            for q in shapes[a_layer][0]:
                for s in shapes[b_layer][1]:
                    x1 = max(q.rect.x1, s.rect.x1)
                    x2 = min(q.rect.x2, s.rect.x2)
                    y1 = max(q.rect.y1, s.rect.y1)
                    y2 = min(q.rect.y2, s.rect.y2)
                    if x2 <= x1 or y2 <= y1:
                        continue
                    crossing = max(min(q.rect.width, q.rect.height),
                                   min(s.rect.width, s.rect.height))
                    if max(x2 - x1, y2 - y1) > crossing:
                        found.append((q.net, f"{a_layer} and {b_layer}",
                                      q.rect, s.rect, s.net))
    return found


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

class Block:
    """Macros placed in rows from the bottom up, joined by the router."""

    def __init__(self, kit, name, rows, macros, pins, quiet, nets, noisy=(),
                 pin_edge=None):
        self.kit = kit
        self.name = name
        self.rows = rows
        self.macros = macros
        self.pins = pins
        self.quiet = set(quiet)
        self.aggressors = {SUPPLY} | set(noisy)
        self.pin_edge = pin_edge
        self.nets = nets
        self.grid = 10
        self.columns = []
        self.below = {}             # channel: pairs (lower, upper)
        self.accesses = []
        self.flat = {name: macro.cell.flattened()
                     for name, macro in macros.items()}

    def rule(self, name):
        return self.kit.rule(name)

    # placement in x, and in y within each row
    def place_rows(self):
        gap = self.rule("block_gap")
        self.offsets = {}
        self.heights = []
        for row in self.rows:
            x = 0
            height = 0
            for name in row:
                box = self.macros[name].cell.extent()
                self.offsets[name] = [x - box.x1, -box.y1]
                x += box.width + gap
                height = max(height, box.height)
            self.heights.append(height)
        self.left = 0
        self.right = max(self.box(name).x2 for row in self.rows for name in row)

    def box(self, name):
        dx, dy = self.offsets[name]
        return self.macros[name].cell.extent().moved(dx, dy)

    def row_of(self, name):
        for index, row in enumerate(self.rows):
            if name in row:
                return index
        raise KeyError(name)

    # rails
    def find_rails(self):
        self.rail_rows = {net: [] for net in RAIL_SIDES}
        for index, row in enumerate(self.rows):
            for name in row:
                ring = self.macros[name].ring
                if ring in RAIL_SIDES and index not in self.rail_rows[ring]:
                    self.rail_rows[ring].append(index)
        self.rail_nets = {net for net, rows in self.rail_rows.items() if rows}

    # terminals of every net, and where each one's column ends
    #
    # Levels count from the bottom: channel c is level 2c and row r level
    # 2r + 1, and the two edges of the block are -1 and 2n + 1. A column
    # holds its x over the levels that it spans, so columns of the same x
    # may stand in other rows and channels.
    def plan(self):
        rows = len(self.rows)
        reach = {}
        for name, macro in self.macros.items():
            for net in macro.nets:
                reach.setdefault(net, []).append(name)
        wanted = []
        for net, names in sorted(reach.items()):
            for name in names:
                macro = self.macros[name]
                if net == macro.ring:
                    if net in self.rail_nets:
                        continue
                    if len(names) < 2 and net not in self.pins:
                        continue
                elif net not in self.rail_nets and len(names) < 2 \
                        and net not in self.pins:
                    continue
                wanted.append((name, net))

        by_net = {}
        for name, net in wanted:
            by_net.setdefault(net, []).append(self.row_of(name))
        self.channel_of = {}
        self.direct = set()
        for net, net_rows in sorted(by_net.items()):
            if net in self.rail_nets:
                continue
            faced = {self.facing(name, net) for name, other in wanted
                     if other == net and self.is_block(name)}
            if len(faced) > 1:
                raise RouteError(f"{self.name}: net {net} reaches block pins "
                                 f"that face channels "
                                 f"{', '.join(map(str, sorted(faced)))}")
            if faced:
                self.channel_of[net] = faced.pop()
                continue
            if len(net_rows) == 1:
                self.direct.add(net)
                continue
            costs = [(sum(abs(c - (r + 0.5)) for r in net_rows), c)
                     for c in range(rows + 1)]
            self.channel_of[net] = min(costs)[1]
        self.edges = (-1, 2 * rows + 1)
        return wanted

    def rail_levels(self, net):
        """Level of each rail of `net`, keyed by the row that it serves."""
        return {row: 2 * row if RAIL_SIDES[net] == "below" else 2 * row + 2
                for row in self.rail_rows[net]}

    def target(self, net, row):
        """Level that a column of `net` from `row` ends on: its channel,
        its nearest rail, or the nearer edge for a pin with no track."""
        level = 2 * row + 1
        if net in self.rail_nets:
            rails = self.rail_levels(net)
            return min(rails.values(), key=lambda l: (abs(l - level), l))
        if net in self.channel_of:
            return 2 * self.channel_of[net]
        return self.nearer_edge(level)

    def nearer_edge(self, level):
        bottom, top = self.edges
        if self.pin_edge:
            return top if self.pin_edge == "top" else bottom
        return bottom if level - bottom <= top - level else top

    def is_block(self, name):
        return self.macros[name].form == "block"

    def facing(self, name, net):
        """Channel that a block's pin of `net` faces."""
        row = self.row_of(name)
        edge = self.macros[name].pins[net][0]
        return row + 1 if edge == "top" else row

    def column_for(self, net, start, end):
        """A Column from level `start` to level `end` of `net`, without
        its x."""
        span = tuple(sorted((start, end)))
        if end in self.edges:
            return Column(None, net, span)
        side = "above" if start > end else "below"
        if net in self.rail_nets:
            landing = "bottom" if RAIL_SIDES[net] == "above" else "top"
        else:
            landing = "track"
        return Column(None, net, span, end, side, landing)

    def meets(self, new, old):
        """How two columns near one x meet in a channel, one from each
        side: True when they may, a pair (lower, upper) of nets whose
        tracks must then lie two apart, so that the column ends keep their
        spacing, or False where they may not. The lower net '' stands for
        the vdd rail at the channel's bottom."""
        low = max(new.span[0], old.span[0])
        high = min(new.span[1], old.span[1])
        if low < high or new.end != low or old.end != low or \
                new.side == old.side or new.end is None:
            return False
        under, over = (new, old) if new.side == "below" else (old, new)
        if under.net == over.net and under.landing == over.landing:
            return "aligned"
        if over.landing != "track" or under.landing == "top":
            return False
        if under.landing == "bottom":
            return ("", over.net)
        return (under.net, over.net)

    def couples(self, net, other):
        """True when one of two nets is quiet and the other an aggressor."""
        return (net in self.quiet and other in self.aggressors) or \
            (net in self.aggressors and other in self.quiet)

    def forbidden_columns(self, new):
        """Open intervals of x that the column `new` must avoid."""
        pitch = self.rule("column_pitch")
        low, high = new.span
        bars = []
        # blocks that the column would cross, and the vss spine
        for name, macro in self.macros.items():
            level = 2 * self.row_of(name) + 1
            if macro.form == "block" and low < level < high:
                box = self.box(name)
                bars.append((box.x1 - pitch, box.x2 + pitch))
        spine = self.right + self.rule("block_gap")
        bars.append((spine - pitch, spine + self.rule("channel_width") + pitch))
        for old in self.columns:
            if old.span[1] < low or old.span[0] > high:
                continue
            if self.couples(new.net, old.net):
                bars.append((old.x - 2 * pitch, old.x + 2 * pitch))
            else:
                meeting = self.meets(new, old)
                if meeting is False or (isinstance(meeting, tuple) and
                                        self.closes_cycle(old.end // 2, meeting)):
                    bars.append((old.x - pitch, old.x + pitch))
                elif meeting == "aligned":
                    bars += [(old.x - pitch, old.x), (old.x, old.x + pitch)]
        # vertical route2 of the other kind inside the macros, which a
        # column would run along
        for name in self.macros:
            if self.is_block(name):
                continue
            level = 2 * self.row_of(name) + 1
            if not low <= level <= high:
                continue
            dx, _ = self.offsets[name]
            for shape in self.flat[name].shapes:
                if shape.layer != "route2" or shape.rect.height <= shape.rect.width:
                    continue
                if self.couples(new.net, shape.net):
                    bars.append((shape.rect.x1 + dx - pitch,
                                 shape.rect.x2 + dx + pitch))
        return bars

    def pad_room(self, name, net):
        """Width of the widest route1 shape of `net` in macro `name`."""
        if self.is_block(name):
            return 0
        return max([s.rect.width for s in self.flat[name].shapes
                    if s.layer == "route1" and s.net == net] + [0])

    def macro_target(self, name, net):
        """Level that the column of `net` from macro `name` ends on."""
        row = self.row_of(name)
        if not self.is_block(name):
            return self.target(net, row)
        level = 2 * self.facing(name, net)
        if net in self.rail_nets and level not in self.rail_levels(net).values():
            raise RouteError(f"{self.name}: the {net} pin of block {name} "
                             f"faces channel {level // 2}, which has no {net} "
                             "rail")
        return level

    def pin_access(self, name, net, column):
        """The end of a block's pin on its edge, where its column starts."""
        edge, rect = self.macros[name].pins[net]
        dx, dy = self.offsets[name]
        x = (rect.x1 + rect.x2) // 2 + dx
        y = (rect.y2 if edge == "top" else rect.y1) + dy
        if any(low < x < high for low, high in self.forbidden_columns(column)):
            raise RouteError(f"{self.name}: the {net} pin of block {name} at "
                             f"{x / 1000:g} um meets another column")
        return Access(net, name, self.row_of(name), x, y, span=column.span,
                      pin=True)

    def find_access(self, name, net, column):
        """A via stack on a route1 shape of `net` in macro `name`.

        The via1 may stand over a route0 via, which Magic stacks, and gets
        a route1 patch of its own that gives it its enclosure on a short
        pad.
        """
        kit = self.kit
        dx, dy = self.offsets[name]
        flat = self.flat[name]
        via = self.rule("via1_size")
        patch = via // 2 + self.rule("route1_via1_enclosure")
        pad_half = self.rule("via2_size") // 2
        pad_reach = self.rule("route2_pad") // 2
        space = self.rule("jumper_space")
        metal_space = self.rule("track_pitch") - self.rule("track_width")
        candidates = sorted((s.rect for s in flat.shapes
                             if s.layer == "route1" and s.net == net
                             and s.rect.width >= s.rect.height
                             and s.rect.height >= via),
                            key=lambda r: (r.y1, r.x1))
        if not candidates:
            raise RouteError(f"{self.name}: net {net} has no route1 track in "
                             f"set {name}")
        global_bars = [(a - dx, b - dx)
                       for a, b in self.forbidden_columns(column)]
        for rect in candidates:
            y = (rect.y1 + rect.y2) // 2
            y -= y % kit.grid
            bars = list(global_bars)
            band = []
            for shape in flat.shapes:
                if shape.layer == "route2" and \
                        shape.rect.y1 < y + pad_reach + space and \
                        shape.rect.y2 > y - pad_reach - space:
                    bars.append((shape.rect.x1 - space - pad_half,
                                 shape.rect.x2 + space + pad_half))
                if shape.layer == "route1" and shape.net != net and \
                        shape.rect.y1 < rect.y2 + metal_space and \
                        shape.rect.y2 > rect.y1 - metal_space:
                    band.append(shape.rect)
            for contact in flat.contacts:
                if contact.kind in UPPER_VIAS and \
                        contact.rect.y1 < y + via and contact.rect.y2 > y - via:
                    bars.append((contact.rect.x1 - via, contact.rect.x2 + via))
            metal = [(r.x1 - metal_space - patch, r.x2 + metal_space + patch)
                     for r in band]
            x = first_free(rect.x1, rect.x2, bars + metal, self.grid)

            # a short pad grows along its level, up to the next wire of
            # another net
            if x is None:
                limit = min([r.x1 - metal_space - patch for r in band
                             if r.x1 >= rect.x2] + [rect.x2 + REACH])
                x = first_free(rect.x2, limit, bars, self.grid)
            if x is None:
                limit = max([r.x2 + metal_space + patch for r in band
                             if r.x2 <= rect.x1] + [rect.x1 - REACH])
                mirrored = first_free(-rect.x1, -limit,
                                      [(-b, -a) for a, b in bars], self.grid)
                x = None if mirrored is None else -mirrored
            if x is not None:
                access = Access(net, name, self.row_of(name), x + dx, y + dy,
                                span=column.span)
                access.patch = Rect(min(x - patch, rect.x1), rect.y1,
                                    max(x + patch, rect.x2),
                                    rect.y2).moved(dx, 0)
                return access
        raise RouteError(f"{self.name}: net {net} finds no free column on its "
                         f"tracks in set {name}")

    def closes_cycle(self, channel, pair):
        """True when the pair (lower, upper) would close a cycle of
        vertical constraints in the channel, which no track order meets."""
        lower, upper = pair
        if not lower or lower == upper:
            return False
        above = {}
        for low, high in self.below.get(channel, set()):
            if low:
                above.setdefault(low, set()).add(high)
        seen, stack = set(), [upper]
        while stack:
            net = stack.pop()
            if net == lower:
                return True
            if net not in seen:
                seen.add(net)
                stack.extend(above.get(net, ()))
        return False

    def claim(self, x, column):
        """Take x for `column`, and note the order of tracks that it asks
        of every column that it meets end to end."""
        pitch = self.rule("column_pitch")
        column.x = x
        for old in self.columns:
            if abs(old.x - x) < pitch and \
                    not (old.span[1] < column.span[0] or
                         old.span[0] > column.span[1]):
                pair = self.meets(column, old)
                if isinstance(pair, tuple) and pair[0] != pair[1]:
                    self.below.setdefault(column.end // 2, set()).add(pair)
        self.columns.append(column)

    def free_column(self, column, low, high):
        x = first_free(low, high, self.forbidden_columns(column), self.grid)
        if x is None:
            raise RouteError(f"{self.name}: no free column for net "
                             f"{column.net} between {low / 1000:g} and "
                             f"{high / 1000:g} um")
        return x

    # pin columns and channels
    def assign(self):
        rows = len(self.rows)
        by_net = {}
        for access in self.accesses:
            by_net.setdefault(access.net, []).append(access)

        # pin columns of nets with a track, beside their own columns
        self.pin_columns = {}
        for net, channel in sorted(self.channel_of.items()):
            if net not in self.pins:
                continue
            level = 2 * channel
            column = self.column_for(net, self.nearer_edge(level), level)
            xs = [a.x for a in by_net[net]]
            x = self.free_column(column, min(xs), self.right + PIN_ROOM)
            self.claim(x, column)
            self.pin_columns[net] = (x, column.span)
        for net in sorted(self.rail_nets & set(self.pins)):
            levels = self.rail_levels(net).values()
            if self.pin_edge:
                level = max(levels) if self.pin_edge == "top" else min(levels)
            else:
                level = min(levels) if net == "vss" else max(levels)
            column = self.column_for(net, self.nearer_edge(level), level)
            x = self.free_column(column, self.left, self.right + PIN_ROOM)
            self.claim(x, column)
            self.pin_columns[net] = (x, column.span)

        reach = self.rule("via2_size") // 2 + 60
        self.channels = [Channel(index) for index in range(rows + 1)]
        for index, channel in enumerate(self.channels):
            if index > 0 and index - 1 in self.rail_rows["vdd"]:
                channel.bottom_rail = "vdd"
            if index < rows and index in self.rail_rows["vss"]:
                channel.top_rail = "vss"
        segments = {index: [] for index in range(rows + 1)}
        for net, channel in self.channel_of.items():
            xs = [a.x for a in by_net[net]]
            if net in self.pin_columns:
                xs.append(self.pin_columns[net][0])
            segments[channel].append(Segment(net, min(xs) - reach,
                                             max(xs) + reach))
        space = self.rule("channel_end_space")
        for index, channel in enumerate(self.channels):
            below = self.below.get(index, set())
            channel.tracks = left_edge(segments[index], space, self.quiet,
                                       self.aggressors,
                                       first_barred=channel.bottom_rail == SUPPLY,
                                       below=below, channel=index)
            check_channel(channel, below, space)

    def stack_rows(self):
        """Heights of the channels, and the y of every row and track."""
        pitch = self.rule("channel_pitch")
        width = self.rule("channel_width")
        margin = self.rule("channel_margin")
        gap = self.rule("block_gap")
        y = 0
        self.row_y = []
        self.slot_y = []
        for index, channel in enumerate(self.channels):
            slots = len(channel.tracks) + (channel.bottom_rail is not None) + \
                (channel.top_rail is not None)
            content = slots * pitch - (pitch - width) if slots else 0
            height = max(gap if 0 < index < len(self.rows) else 0,
                         2 * margin + content)
            first = y + margin
            self.slot_y.append([first + k * pitch for k in range(slots)])
            y += height
            if index < len(self.rows):
                self.row_y.append(y)
                y += self.heights[index]
        self.top = y
        for name in self.offsets:
            self.offsets[name][1] += self.row_y[self.row_of(name)]
        for access in self.accesses:
            access.y += self.row_y[access.row]

    def track_y(self, channel_index, track):
        channel = self.channels[channel_index]
        base = 1 if channel.bottom_rail else 0
        return self.slot_y[channel_index][base + track]

    def rail_y(self, channel_index, side):
        slots = self.slot_y[channel_index]
        return slots[0] if side == "bottom" else slots[-1]

    # drawing
    def draw(self):
        kit = self.kit
        cell = Cell(self.name)
        for name, (dx, dy) in self.offsets.items():
            cell.merge(self.macros[name].cell, dx, dy)
        width = self.rule("channel_width")
        self.track_rects = {}

        # signal tracks
        for index, channel in enumerate(self.channels):
            for number, track in enumerate(channel.tracks):
                y = self.track_y(index, number)
                for segment in track:
                    rect = cell.add("route2", Rect(segment.x1, y, segment.x2,
                                                   y + width), segment.net)
                    self.track_rects[segment.net] = rect

        # rails, their stubs and spines
        self.rail_rects = {net: [] for net in RAIL_SIDES}
        self.rail_at = {}
        spine = {"vdd": self.left - self.rule("block_gap") - width,
                 "vss": self.right + self.rule("block_gap")}
        for net, side in RAIL_SIDES.items():
            for row in self.rail_rows[net]:
                if side == "below":
                    y = self.rail_y(row, "top")
                else:
                    y = self.rail_y(row + 1, "bottom")
                self.draw_stubs(cell, net, row, side, y)
                if net == "vdd":
                    x1, x2 = spine[net], self.right + 200
                else:
                    x1, x2 = self.left - 200, spine[net] + width
                # out to a pin column beyond the rows
                if net in self.pin_columns:
                    x2 = max(x2, self.pin_columns[net][0] + self.rule("route2_pad"))
                rail = cell.add("route2", Rect(x1, y, x2, y + width), net)
                self.rail_rects[net].append(rail)
                self.rail_at[(net, self.rail_levels(net)[row])] = rail
            rails = self.rail_rects[net]
            if len(rails) > 1:
                cell.add("route2", Rect(spine[net], min(r.y1 for r in rails),
                                        spine[net] + width,
                                        max(r.y2 for r in rails)), net)

        # columns from the macros to the tracks and rails
        for access in self.accesses:
            _, dy = self.offsets[access.macro]
            if not access.pin:
                cell.add("route1", access.patch.moved(0, dy), access.net)
                self.via_stack(cell, access.x, access.y, access.net, lower=True)
            if access.net in self.direct:
                continue
            target = self.target_y(access.net, self.macro_target(access.macro,
                                                                 access.net))
            self.via_stack(cell, access.x, target, access.net, lower=False)
            self.column(cell, access.x, access.y, target, access.net)

        # pins on the boundary
        box = cell.extent()
        size = self.rule("column_width")
        half = size // 2
        for net in self.pins:
            if net in self.pin_columns:
                x, span = self.pin_columns[net]
                level = span[1] if span[0] == self.edges[0] else span[0]
                start = self.target_y(net, level)
                self.via_stack(cell, x, start, net, lower=False)
            elif net in self.direct:
                access = next(a for a in self.accesses if a.net == net)
                x, start = access.x, access.y
                span = access.span
            else:
                raise RouteError(f"{self.name}: pin {net} reaches no set")
            if span[0] == self.edges[0]:
                rect = self.column(cell, x, start, box.y1, net)
                end = Rect(x - half, rect.y1, x + half, rect.y1 + size)
            else:
                rect = self.column(cell, x, start, box.y2, net)
                end = Rect(x - half, rect.y2 - size, x + half, rect.y2)
            cell.label("route3", end, net, pin=True)

        # inner nets named where they first reach route1
        for net in sorted(self.nets - set(self.pins)):
            for name in self.offsets:
                dx, dy = self.offsets[name]
                shapes = [s.rect for s in self.flat[name].shapes
                          if s.layer == "route1" and s.net == net]
                if shapes:
                    rect = min(shapes, key=lambda r: (r.y1, r.x1))
                    side = min(rect.width, rect.height)
                    cell.label("route1", Rect(rect.x1, rect.y1, rect.x1 + side,
                                              rect.y1 + side).moved(dx, dy),
                               net)
                    break
        return cell

    def draw_stubs(self, cell, net, row, side, rail_y):
        """A route2 stub from each macro's ring on `net` to the rail."""
        width = self.rule("channel_width")
        via = self.rule("via1_size")
        half = via // 2
        xs = []
        for name in self.rows[row]:
            macro = self.macros[name]
            if macro.ring != net:
                continue
            dx, dy = self.offsets[name]
            flat = self.flat[name]
            straps = [s.rect for s in flat.shapes if s.layer == "route1"
                      and s.net == net and s.rect.width > s.rect.height]
            strap = min(straps, key=lambda r: r.y1) if side == "below" \
                else max(straps, key=lambda r: r.y2)
            y = (strap.y1 + strap.y2) // 2
            y -= y % self.kit.grid
            bars = self.forbidden_columns(Column(None, net, tuple(sorted(
                (2 * row + 1, self.rail_levels(net)[row])))))
            for contact in flat.contacts:
                if contact.kind in UPPER_VIAS and \
                        contact.rect.y1 < y + via and contact.rect.y2 > y - via:
                    bars.append((contact.rect.x1 + dx - via,
                                 contact.rect.x2 + dx + via))
            middle = (strap.x1 + strap.x2) // 2 + dx
            x = first_free(middle, strap.x2 + dx - via, bars, self.grid)
            if x is None:
                x = first_free(strap.x1 + dx + via, middle, bars, self.grid)
            if x is None:
                raise RouteError(f"{self.name}: the ring of set {name} has no "
                                 f"free place for its {net} stub")
            y += dy
            cell.contact("route1_route2", Rect(x - half, y - half,
                                               x + half, y + half), net)
            if side == "below":
                stub = Rect(x - width // 2, rail_y, x + width // 2,
                            y + half + 60)
            else:
                stub = Rect(x - width // 2, y - half - 60, x + width // 2,
                            rail_y + width)
            cell.add("route2", stub, net)
            xs.append(x)
        return xs

    def target_y(self, net, level):
        """Centre y of the rail or track of `net` at `level`."""
        width = self.rule("channel_width")
        if net in self.rail_nets:
            rect = self.rail_at[(net, level)]
        else:
            rect = self.track_rects[net]
        middle = rect.y1 + width // 2
        return middle - middle % self.kit.grid

    def via_stack(self, cell, x, y, net, lower):
        """via2 at (x, y), over a via1 and its route2 pad when `lower`."""
        size = self.rule("via2_size")
        half = size // 2
        if lower:
            via = self.rule("via1_size") // 2
            cell.contact("route1_route2", Rect(x - via, y - via, x + via,
                                               y + via), net)
            reach = self.rule("route2_pad") // 2
            cell.add("route2", Rect(x - half, y - reach, x + half, y + reach),
                     net)
        cell.contact("route2_route3", Rect(x - half, y - half, x + half,
                                           y + half), net)

    def column(self, cell, x, y1, y2, net):
        half = self.rule("column_width") // 2
        low, high = sorted((y1, y2))
        low -= half
        high += half
        shortest = self.rule("column_min_length")
        # a short column grows back from its end, which may be a pin on
        # the boundary
        if high - low < shortest:
            if y2 < y1:
                high = low + shortest
            else:
                low = high - shortest
        return cell.add("route3", Rect(x - half, low, x + half, high), net)


def route_block(kit, name, rows, macros, pins, quiet, nets, noisy=(),
                pin_edge=None):
    """Place the macros, route them and return the block's cell."""
    block = Block(kit, name, rows, macros, pins, quiet, nets, noisy, pin_edge)
    block.place_rows()
    block.find_rails()
    # the shortest pads take their columns first, because a long track
    # has room for its column almost anywhere
    for macro, net in sorted(block.plan(),
                             key=lambda item: (block.pad_room(*item), item)):
        row = block.row_of(macro)
        column = block.column_for(net, 2 * row + 1,
                                  block.macro_target(macro, net))
        access = block.pin_access(macro, net, column) \
            if block.is_block(macro) else block.find_access(macro, net, column)
        block.claim(access.x, column)
        block.accesses.append(access)
    block.assign()
    block.stack_rows()
    cell = block.draw()
    found = coupling(cell, quiet, kit, block.aggressors)
    if found:
        net, layer, rect, _, other = found[0]
        raise RouteError(f"{name}: quiet net {net} runs beside {other} on "
                         f"{layer} at ({rect.x1 / 1000:g}, {rect.y1 / 1000:g}) um")
    return cell, block

