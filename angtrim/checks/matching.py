# ---------------------------------------------------------------------------
# matching.py  centroid, dummy and guard ring check of matched sets
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from collections import Counter
from dataclasses import asdict, dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import yaml

ROUTES = ("li1", "met1", "met2", "met3")
CONDUCTORS = ("nwell", "tap", "open_diff", "open_poly", "licon", "li1", "mcon",
              "met1", "via", "met2", "via2", "met3")
LAYERS = ("nwell", "diff", "tap", "poly", "polyres", "licon", "li1", "mcon",
          "met1", "via", "met2", "via2", "met3", "nsdm", "psdm")
CONNECTIONS = ("nwell tap", "open_diff licon", "tap licon", "open_poly licon",
               "li1 licon", "li1 mcon", "met1 mcon", "met1 via", "met2 via",
               "met2 via2", "met3 via2")
DEVICE_TYPES = ("nmos", "pmos", "res")
MOS_KEYS = ("name", "gate", "source", "drain", "body")
RES_KEYS = ("name", "ends")

# ring implant of each device type
RING_IMPLANTS = {"nmos": "psdm", "pmos": "nsdm", "res": "psdm"}

# island sets, an n-tap ring per island and a p-tap ring around them
ISLAND_IMPLANT = "nsdm"
OUTER_IMPLANT  = "psdm"


class MatchingInputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
# Lengths are in um. An offset is the larger of the x and y distances.

@dataclass
class RowResult:
    y_low: float
    y_high: float
    left_dummy: bool
    right_dummy: bool
    left_gap: float | None      # to the next device past the run
    right_gap: float | None
    widest_gap: float | None    # between neighbours inside the run
    widest_at: float | None     # x where that gap opens
    contiguous: bool
    foreign: int = 0            # devices inside the run that no member claims
    foreign_at: str | None = None


@dataclass
class IslandResult:
    body: str
    y_low: float                # of the ring, or of its members if none
    y_high: float
    closed: bool                # a closed n-tap ring holds the members
    ring: bool                  # closed and free of faults
    ring_nets: list
    faults: list
    devices: dict               # member devices inside
    rows: list


@dataclass
class SetResult:
    name: str
    device: str
    rail: str
    devices: dict
    centroids: dict
    worst_offset: float | None
    worst_pair: list
    limit: float
    member_faults: dict
    nets: list
    split_nets: dict
    reach: float
    rows: list
    ring: bool
    ring_nets: list
    ring_faults: list
    bodies: list                # body nets of an island set
    islands: list
    island_faults: list
    members_ok: bool
    nets_ok: bool
    centroid_ok: bool
    dummies_ok: bool
    islands_ok: bool
    passed: bool


@dataclass
class Report:
    cell: str
    gds: str
    sidecar: str
    sets: list
    passed: bool


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------

def read(path, what, parse, errors, language):
    path = Path(path)
    if not path.is_file():
        raise MatchingInputError(f"{path}: {what} not found")
    try:
        return path, parse(path.read_text())
    except (UnicodeDecodeError, errors) as error:
        raise MatchingInputError(f"{path}: {what} is not valid {language} "
                                 f"({error})") from None


def load_kit(path):
    path, kit = read(path, "kit file", yaml.safe_load, yaml.YAMLError, "YAML")
    table = kit.get("gds_layers") if isinstance(kit, dict) else None
    if not isinstance(table, dict):
        raise MatchingInputError(f"{path}: kit file has no gds_layers map")
    needed = LAYERS + tuple(f"{route}_label" for route in ROUTES)
    missing = [name for name in needed if not (
        isinstance(table.get(name), list) and len(table[name]) == 2
        and all(type(value) is int for value in table[name]))]
    if missing:
        raise MatchingInputError(f"{path}: gds_layers lacks a (layer, "
                                 f"datatype) pair for {', '.join(missing)}")
    grid = kit.get("grid")
    if type(grid) not in (int, float) or grid <= 0:
        raise MatchingInputError(f"{path}: grid must be a positive length "
                                 "in nm")
    rules = kit.get("rules")
    reach = rules.get("dummy_reach") if isinstance(rules, dict) else None
    if type(reach) not in (int, float) or reach <= 0:
        raise MatchingInputError(f"{path}: rules lack dummy_reach, a "
                                 "positive length in nm")
    return {name: tuple(table[name]) for name in needed}, grid, reach


def load_sidecar(path):
    path, data = read(path, "sidecar", json.loads, json.JSONDecodeError,
                      "JSON")

    def require(condition, text):
        if not condition:
            raise MatchingInputError(f"{path}: {text}")

    require(isinstance(data, dict) and isinstance(data.get("cell"), str),
            "sidecar has no cell name")
    sets = data.get("sets")
    require(isinstance(sets, list) and sets, "sidecar lists no matched sets")
    seen = set()
    for entry in sets:
        require(isinstance(entry, dict) and isinstance(entry.get("name"), str),
                "every set needs a name")
        where = f"set '{entry['name']}'"
        require(entry["name"] not in seen, f"sidecar repeats {where}")
        seen.add(entry["name"])
        require(entry.get("device") in DEVICE_TYPES,
                f"{where} has unknown device type {entry.get('device')!r} "
                f"(known: {', '.join(DEVICE_TYPES)})")
        require(isinstance(entry.get("rail"), str), f"{where} has no rail")
        members = entry.get("members")
        require(isinstance(members, list) and members, f"{where} has no members")
        resistor = entry["device"] == "res"
        keys = RES_KEYS if resistor else MOS_KEYS
        names = set()
        for member in members:
            require(isinstance(member, dict)
                    and isinstance(member.get("name"), str),
                    f"{where} has a member without a name")
            who = f"{where} member '{member['name']}'"
            require(member["name"] not in names,
                    f"{where} repeats member '{member['name']}'")
            names.add(member["name"])
            unknown = sorted(set(member) - set(keys))
            require(not unknown, f"{who} has unknown keys "
                    f"{', '.join(unknown)}")
            if resistor:
                require("ends" in member, f"{who} lacks ends")
                ends = member["ends"]
                require(isinstance(ends, list) and len(ends) == 2
                        and all(isinstance(net, str) for net in ends)
                        and ends[0] != ends[1],
                        f"{who} needs ends as two distinct net names")
            else:
                require(all(isinstance(v, str) for v in member.values()),
                        f"{who} has a net that is not a string")

        # island sets
        bare = [member["name"] for member in members if "body" not in member]
        if len(bare) < len(members):
            require(not bare, f"{where} gives a body to some members only, "
                    f"not to {', '.join(bare)}")
            require(entry["device"] == "pmos",
                    f"{where} gives member bodies, which only a pmos set "
                    "can have (an nmos island needs a deep n-well)")
    return data


def member_nets(member):
    nets = []
    for key, value in member.items():
        if key != "name":
            nets += value if isinstance(value, list) else [value]
    return nets


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

@dataclass
class Device:
    kind: str
    gate: int | None    # None for a resistor segment
    terminals: tuple    # source and drain, or the two heads
    box: kdb.Box        # gate or resistor body
    moments: tuple      # twice the area, six times the x and y moments
    body: int | None    # bulk net, None for a resistor segment


def polygon_moments(polygon):
    sums = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n))
                 for n in range(polygon.holes())]
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            sums[0] += cross
            sums[1] += (start.x + end.x) * cross
            sums[2] += (start.y + end.y) * cross
    return sums


class Extraction:
    def __init__(self, gds, cell_name, layers):
        layout = kdb.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise MatchingInputError(f"{gds}: GDS cannot be read "
                                     f"({error})") from None
        if not layout.has_cell(cell_name):
            raise MatchingInputError(f"{gds}: GDS has no cell '{cell_name}'")
        top = layout.cell(cell_name)
        top.flatten(True)

        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        region = {name: l2n.make_polygon_layer(layout.layer(*layers[name]),
                                               name) for name in LAYERS}
        texts = [l2n.make_text_layer(layout.layer(*layers[f"{route}_label"]),
                                     f"{route}_label") for route in ROUTES]
        substrate = l2n.make_polygon_layer(layout.layer(), "substrate")

        # devices
        diff, poly, nwell = region["diff"], region["poly"], region["nwell"]
        nsdm, psdm = region["nsdm"], region["psdm"]
        open_diff = region["open_diff"] = diff - poly
        l2n.register(open_diff, "open_diff")
        open_poly = region["open_poly"] = poly - region["polyres"]
        l2n.register(open_poly, "open_poly")
        recipes = {"nmos": ((diff & poly & nsdm) - nwell,
                            (open_diff & nsdm) - nwell, substrate),
                   "pmos": (diff & poly & psdm & nwell,
                            open_diff & psdm & nwell, nwell)}
        for kind, (gate, source_drain, bulk) in recipes.items():
            l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(kind),
                                {"SD": source_drain, "G": gate, "P": poly,
                                 "W": bulk, "tS": open_diff, "tD": open_diff,
                                 "tG": open_poly, "tB": bulk})

        # The marked poly is the resistor body and the poly beyond it the
        # heads, which carry the terminals and join the wiring.
        body = (poly & region["polyres"]).merged()
        l2n.extract_devices(kdb.DeviceExtractorResistor("res", 1.0),
                            {"R": body, "C": open_poly})

        # connectivity
        for name in CONDUCTORS:
            l2n.connect(region[name])
        for pair in CONNECTIONS:
            first, second = pair.split()
            l2n.connect(region[first], region[second])
        for route, text in zip(ROUTES, texts):
            l2n.connect(region[route], text)
        l2n.connect(substrate)
        l2n.connect_global(substrate, "substrate")
        l2n.extract_netlist()

        # A shape that the extractor ignored is undecided geometry.
        problems = [entry.message for entry in l2n.each_log_entry()
                    if entry.severity in (kdb.Severity.Warning,
                                          kdb.Severity.Error)]
        if problems:
            raise MatchingInputError(f"{gds}: device extraction reported "
                                     f"{'; '.join(sorted(set(problems)))}")

        # A net carrying several labels is named 'a,b' by the extractor.
        circuit = l2n.netlist().top_circuit()
        self.labels = {text.string for layer in texts for text in layer.each()}
        self.names = {net.cluster_id: set(net.name.split(",")) & self.labels
                      for net in circuit.each_net()}
        self.spread = Counter(name for names in self.names.values()
                              for name in names)
        self.nm = layout.dbu * 1000

        # Copy the ring and well shapes out, because the extractor's
        # regions die with it.
        tap = region["tap"]
        tap_nets = []
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, tap, True)
            if not shapes.is_empty():
                tap_nets.append((self.names[net.cluster_id], shapes))
        self.rings = {}
        for name in set(RING_IMPLANTS.values()):
            self.rings[name] = []
            for polygon in (tap & region[name]).merged().each():
                touched = kdb.Region(polygon)
                names = set().union(*(names for names, shapes in tap_nets
                                      if shapes.interacting(touched).count()))
                self.rings[name].append((polygon, names))
        self.nwell = kdb.Region(list(nwell.each()))

        # The resistor extractor keeps no body shape in the device, but it
        # places the device at the centre of the body's bounding box, so the
        # body is found again by that point.
        bodies = {}
        for polygon in body.each():
            bodies.setdefault(polygon.bbox().center(), []).append(polygon)

        self.devices = []
        self.joined = {}
        internal = l2n.internal_layout()
        gate_layer = l2n.layer_of(open_poly)
        for device in circuit.each_device():
            kind = device.device_class().name
            terminal = device.device_class().terminal_id
            trans = device.trans.to_itrans(internal.dbu)
            names = ("A", "B") if kind == "res" else ("G", "S", "D")
            nets = [device.net_for_terminal(terminal(name)) for name in names]
            ids = [net.cluster_id if net else None for net in nets]
            if kind == "res":
                found = bodies.get(kdb.Point() + trans.disp, [])
                if len(found) != 1:
                    centre = trans.disp
                    raise MatchingInputError(
                        f"{gds}: resistor at ({self.um(centre.x):.3f}, "
                        f"{self.um(centre.y):.3f}) um has no single body")
                areas = kdb.Region(found[0])
                ids = [None] + ids
            else:
                areas = kdb.Region()
                abstract = internal.cell(device.device_abstract.cell_index())
                for shape in abstract.shapes(gate_layer).each():
                    if shape.property("TERMINAL_ID") == terminal("G"):
                        areas.insert(shape.polygon.transformed(trans))
            bulk = None
            if kind != "res":
                net = device.net_for_terminal(terminal("B"))
                bulk = net.cluster_id if net else None
            moments = [polygon_moments(p) for p in areas.each_merged()]
            for net in set(ids) - {None}:
                self.joined.setdefault(net, set()).add(len(self.devices))
            self.devices.append(Device(kind, ids[0], tuple(ids[1:]),
                                       areas.bbox(),
                                       tuple(map(sum, zip(*moments))), bulk))

    def named(self, net, name):
        return name in self.names.get(net, ())

    def unlabelled(self, net):
        return net is not None and not self.names.get(net)

    def centroid(self, indexes):
        """Gate- or body-area-weighted centroid in nm."""
        area2, x, y = map(sum, zip(*(self.devices[i].moments
                                     for i in indexes)))
        return Fraction(x, 3 * area2) * self.nm, \
            Fraction(y, 3 * area2) * self.nm

    def um(self, value):
        return float(value) * self.nm / 1000

    def place(self, index):
        centre = self.devices[index].box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f}) um"


# ---------------------------------------------------------------------------
# Member matching
# ---------------------------------------------------------------------------

def series_reaches(extraction, index, net, name, direct):
    """True if a series chain of devices of the same type leads from
    `net` to a node that carries `name`. Every node on the way is
    unlabelled and joins exactly two devices, and no device is used twice.
    """
    devices = extraction.devices
    chain, last = {index}, index
    while not extraction.named(net, name):
        if not extraction.unlabelled(net):
            return False
        others = extraction.joined[net] - {last}
        if len(others) != 1:
            return False
        last = others.pop()
        device = devices[last]
        if last in chain or device.kind != devices[index].kind \
                or direct(last):
            return False
        far = [n for n in device.terminals if n != net]
        if len(far) != 1:
            return False
        chain.add(last)
        net = far[0]
    return True


def matches(extraction, index, member, kind, series=True):
    device = extraction.devices[index]
    if device.kind != kind:
        return False
    if "gate" in member and not extraction.named(device.gate, member["gate"]):
        return False

    def direct(other):
        return matches(extraction, other, member, kind, series=False)

    def reaches(net, name):
        if name is None or extraction.named(net, name):
            return True
        return series and series_reaches(extraction, index, net, name, direct)

    first, second = device.terminals
    source, drain = member.get("source"), member.get("drain")
    return (reaches(first, source) and reaches(second, drain)) or \
           (reaches(second, source) and reaches(first, drain))


def walk(extraction, first, start, end):
    """Follow the series chain from segment `first`, whose head sits on
    net `start`, to the net labelled `end`. Return the segments and None,
    or the segments so far and the fault."""
    devices = extraction.devices
    chain = [first]
    net = start
    while True:
        heads = list(devices[chain[-1]].terminals)
        heads.remove(net)
        net = heads[0]
        after = f"after the segment at {extraction.place(chain[-1])}"
        if extraction.named(net, end):
            return chain, None
        if net is None:
            return chain, f"open {after}"
        if not extraction.unlabelled(net):
            names = ", ".join(sorted(extraction.names[net]))
            return chain, f"joins {names} {after}"
        others = extraction.joined[net] - {chain[-1]}
        if not others:
            return chain, f"open {after}"
        if len(others) > 1:
            return chain, f"branches {after}"
        other = others.pop()
        if devices[other].kind != "res":
            return chain, f"joins a device that is no segment {after}"
        if other in chain:
            return chain, f"reuses a segment {after}"
        chain.append(other)


def resistor_chain(extraction, ends):
    """Segments of one resistor from ends[0] to ends[1], and the fault
    when no single chain joins them."""
    devices = extraction.devices
    walks = []
    for index, device in enumerate(devices):
        if device.kind != "res":
            continue
        for net in dict.fromkeys(device.terminals):
            if extraction.named(net, ends[0]):
                walks.append(walk(extraction, index, net, ends[1]))
    if not walks:
        return [], f"no segment on {ends[0]}"
    chains = [chain for chain, fault in walks if fault is None]
    if len(chains) > 1:
        return [], f"branches into {len(chains)} chains at {ends[0]}"
    if chains:
        return chains[0], None
    return [], max(walks, key=lambda item: len(item[0]))[1]


# ---------------------------------------------------------------------------
# Criteria of one set
# ---------------------------------------------------------------------------

@dataclass
class Run:
    left: int | None            # device past each end, or None
    right: int | None
    left_gap: int | None        # gate edge to gate edge, layout units
    right_gap: int | None
    widest: int | None
    widest_at: int | None
    foreign: list


def stack_of(extraction, owner):
    """Devices in series with the members through unlabelled nodes, with
    the devices gated by those nodes."""
    devices = extraction.devices
    stacked, todo = set(owner), list(owner)
    while todo:
        device = devices[todo.pop()]
        for net in filter(extraction.unlabelled, device.terminals):
            for other in extraction.joined[net] - stacked:
                stacked.add(other)
                if net in devices[other].terminals:
                    todo.append(other)
    return stacked


def row_run(extraction, kind, owner, low, high, candidates=None):
    """The run of members in the row between low and high, with the
    devices next to its ends and the gaps in x along it. Only devices in
    candidates count as neighbours when it is given.

    A device in series with a member through unlabelled nodes is part of
    that member's stack (a cascode in the same strip, a stack folded over
    rows, or a segment of the same resistor), so the run takes it in.
    """
    devices = extraction.devices
    line = sorted((i for i, d in enumerate(devices) if d.kind == kind
                   and d.box.bottom < high and d.box.top > low
                   and (candidates is None or i in candidates)),
                  key=lambda i: (devices[i].box.left, devices[i].box.bottom))
    stacked = stack_of(extraction, owner)
    positions = [p for p, i in enumerate(line) if i in owner]
    first, last = positions[0], positions[-1]
    while first > 0 and line[first - 1] in stacked:
        first -= 1
    while last + 1 < len(line) and line[last + 1] in stacked:
        last += 1

    # Boxes sorted by their left edge can still nest, so every gap is
    # taken from the rightmost edge seen so far.
    boxes = [devices[i].box for i in line[first:last + 1]]
    edge, widest, widest_at = boxes[0].right, None, None
    for box in boxes[1:]:
        if widest is None or box.left - edge > widest:
            widest, widest_at = box.left - edge, edge
        edge = max(edge, box.right)

    left = line[first - 1] if first > 0 else None
    right = line[last + 1] if last + 1 < len(line) else None
    left_gap = None if left is None else \
        boxes[0].left - devices[left].box.right
    right_gap = None if right is None else devices[right].box.left - edge
    foreign = [i for i in line[first:last + 1]
               if i not in owner and i not in stacked]
    return Run(left, right, left_gap, right_gap, widest, widest_at, foreign)


def judge_rows(extraction, kind, owner, tie, reach, candidates=None):
    """Rows of the member devices in owner, each with a dummy on net tie
    at both ends. Return the rows and the boxes of the dummies found."""
    devices = extraction.devices
    spans = []
    for low, high in sorted((devices[i].box.bottom, devices[i].box.top)
                            for i in owner):
        if spans and low < spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])

    def near(gap):
        return gap is not None and gap * extraction.nm <= reach + 1e-6

    def um(value):
        return None if value is None else extraction.um(value)

    # A dummy segment has both heads on one net, where a dummy MOS only
    # needs every terminal on the tie label.
    def tied(device):
        nets = device.terminals if kind == "res" else \
            (device.gate, *device.terminals)
        return all(extraction.named(net, tie) for net in nets) and \
            (kind != "res" or len(set(nets)) == 1)

    rows, dummies = [], []
    for low, high in spans:
        run = row_run(extraction, kind, owner, low, high, candidates)
        found = []
        for end, gap in ((run.left, run.left_gap), (run.right, run.right_gap)):
            ok = end is not None and near(gap) and tied(devices[end])
            if ok:
                dummies.append(devices[end].box)
            found.append(ok)
        rows.append(RowResult(
            extraction.um(low), extraction.um(high), *found,
            left_gap=um(run.left_gap), right_gap=um(run.right_gap),
            widest_gap=um(run.widest), widest_at=um(run.widest_at),
            contiguous=run.widest is None or near(run.widest),
            foreign=len(run.foreign),
            foreign_at=extraction.place(run.foreign[0]) if run.foreign
            else None))
    return rows, dummies


def find_ring(extraction, implant, enclosed, rail, in_well):
    """A closed ring of the implant whose hole holds the box enclosed.
    Any ring without faults is taken, otherwise the faults of the first
    one found are kept."""
    ring, ring_nets, ring_faults = False, [], []
    for polygon, names in [] if enclosed.empty() else \
            extraction.rings[implant]:
        if polygon.holes() != 1:
            continue
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
        if not (kdb.Region(enclosed) - hole).is_empty():
            continue
        faults = []
        if not names:
            faults.append("tied to no labelled net")
        elif rail not in names:
            faults.append(f"tied to {', '.join(sorted(names))}, not to the "
                          f"rail {rail}")
        body = kdb.Region(polygon)
        if in_well and not (body - extraction.nwell).is_empty():
            faults.append("not wholly inside nwell")
        if not in_well and not (body & extraction.nwell).is_empty():
            faults.append("reaches into nwell")
        if not ring and (not ring_faults or not faults):
            ring, ring_nets, ring_faults = not faults, sorted(names), faults
    return ring, ring_nets, ring_faults


def plural(number, what):
    return f"{number} {what}{'' if number == 1 else 's'}"


def find_islands(extraction, kind, owner, found, bodies, reach):
    """Group the member devices by the innermost closed n-tap ring around
    them, or by body where no closed ring holds them, and judge each
    group. Return the islands, the faults of members outside an island of
    their own body, the dummy boxes and the boxes of the rings."""
    devices = extraction.devices
    order = list(dict.fromkeys(bodies.values()))

    # closed rings
    closed = []
    for polygon, names in extraction.rings[ISLAND_IMPLANT]:
        if polygon.holes() == 1:
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
            closed.append((polygon, names, hole))

    def holders(index):
        box = kdb.Region(devices[index].box)
        return [n for n, (_, _, hole) in enumerate(closed)
                if (box - hole).is_empty()]

    # A ring tied to one body alone and lying in n-well is an island of
    # that body, whatever it holds.
    def island_of(number):
        polygon, names, _ = closed[number]
        inside = (kdb.Region(polygon) - extraction.nwell).is_empty()
        return next(iter(names)) if len(names) == 1 and inside else None

    # The innermost ring is taken, so that a wider ring drawn around
    # several islands does not take their devices.
    home, loose = {}, set()
    for index in range(len(devices)):
        rings = holders(index)
        if rings:
            home[index] = min(rings, key=lambda n: closed[n][2].area())
        else:
            loose.add(index)

    # members outside an island of their own body
    island_faults = []
    for name, indexes in found.items():
        stray = [i for i in indexes if i not in home
                 or island_of(home[i]) != bodies[name]]
        if stray:
            island_faults.append(f"{name}: {plural(len(stray), 'device')} "
                                 f"in no ring tied to {bodies[name]}")

    # groups, by ring or by body
    groups = []
    for number, (polygon, names, hole) in enumerate(closed):
        held = [i for i in owner if home.get(i) == number]
        if not held:
            continue
        inside = [body for body in order
                  if any(bodies[owner[i]] == body for i in held)]
        single = next(iter(names)) if len(names) == 1 else None
        body = single if single in order else inside[0]
        faults = []
        if not names:
            faults.append("tied to no labelled net")
        elif names != {body}:
            alone = " alone" if body in names else ""
            faults.append(f"tied to {', '.join(sorted(names))}, not to "
                          f"{body}{alone}")
        if not (kdb.Region(polygon) - extraction.nwell).is_empty():
            faults.append("not wholly inside nwell")
        members = {owner[i] for i in held}
        for other in inside:
            if other != body:
                strangers = [name for name in bodies
                             if bodies[name] == other and name in members]
                faults.append(f"holds {', '.join(strangers)} of body {other}")
        candidates = {i for i, n in home.items() if n == number}
        box = polygon.bbox()
        groups.append((body, held, candidates, box, True, sorted(names),
                       faults))
    for body in order:
        held = [i for i in owner if i in loose and bodies[owner[i]] == body]
        if not held:
            continue
        box = kdb.Box()
        for index in held:
            box += devices[index].box
        faults = []
        for name in bodies:
            number = sum(1 for i in held if owner[i] == name)
            if number:
                faults.append(f"{name}: {plural(number, 'device')} in no "
                              f"ring tied to {body}")
        groups.append((body, held, loose, box, False, [], faults))

    # rows of every group
    islands, dummies, rings = [], [], []
    for body, held, candidates, box, ring, nets, faults in \
            sorted(groups, key=lambda group: group[3].bottom):
        rows, ends = judge_rows(extraction, kind, set(held), body, reach,
                                candidates)
        dummies += ends
        if ring:
            rings.append(box)
        islands.append(IslandResult(
            body=body, y_low=extraction.um(box.bottom),
            y_high=extraction.um(box.top), closed=ring,
            ring=ring and not faults, ring_nets=nets, faults=faults,
            devices=dict(Counter(owner[i] for i in held)), rows=rows))
    return islands, island_faults, dummies, rings


def check_set(extraction, entry, grid, reach, sidecar):
    kind, rail = entry["device"], entry["rail"]
    devices = extraction.devices
    bodies = {member["name"]: member["body"] for member in entry["members"]
              if "body" in member}

    # members
    owner = {}
    found = {member["name"]: [] for member in entry["members"]}
    member_faults = {}
    for member in entry["members"]:
        if kind == "res":
            indexes, fault = resistor_chain(extraction, member["ends"])
            if fault:
                member_faults[member["name"]] = fault
        else:
            indexes = [index for index in range(len(devices))
                       if matches(extraction, index, member, kind)]
        for index in indexes:
            if index in owner:
                what = "segment" if kind == "res" else "device"
                raise MatchingInputError(
                    f"{sidecar}: set '{entry['name']}': {what} at "
                    f"{extraction.place(index)} matches members "
                    f"'{owner[index]}' and '{member['name']}'")
            owner[index] = member["name"]
            found[member["name"]].append(index)

    # bulk of island members
    for name, body in bodies.items():
        wrong = set()
        for index in found[name]:
            bulk = devices[index].body
            if not extraction.named(bulk, body):
                wrong |= extraction.names.get(bulk) or {None}
        if wrong:
            nets = sorted(wrong - {None})
            if None in wrong:
                nets.append("an unlabelled net")
            member_faults[name] = f"body on {', '.join(nets)}"
    members_ok = all(found.values()) and not member_faults

    # nets
    nets = list(dict.fromkeys([rail] + [net for member in entry["members"]
                                        for net in member_nets(member)]))
    split = {name: extraction.spread[name] for name in nets
             if extraction.spread[name] > 1}

    # centroids
    centroids = {name: extraction.centroid(indexes)
                 for name, indexes in found.items() if indexes}
    worst, pair = None, []
    names = list(centroids)
    for n, first in enumerate(names):
        for second in names[n + 1:]:
            offset = max(abs(a - b) for a, b in
                         zip(centroids[first], centroids[second]))
            if worst is None or offset > worst:
                worst, pair = offset, [first, second]
    centroid_ok = members_ok and (worst is None or worst < grid)

    # rows, dummies and islands
    enclosed = kdb.Box()
    for index in owner:
        enclosed += devices[index].box
    if bodies:
        islands, island_faults, dummies, rings = find_islands(
            extraction, kind, owner, found, bodies, reach)
        rows = []
        every_row = [row for island in islands for row in island.rows]
        islands_ok = bool(islands) and not island_faults and \
            all(island.ring for island in islands)
    else:
        rows, dummies = judge_rows(extraction, kind, owner, rail, reach)
        islands, island_faults, rings, every_row = [], [], [], rows
        islands_ok = True
    for box in dummies + rings:
        enclosed += box
    dummies_ok = bool(every_row) and all(
        r.left_dummy and r.right_dummy and r.contiguous and not r.foreign
        for r in every_row)

    # guard ring, around the islands for an island set
    if bodies:
        ring, ring_nets, ring_faults = find_ring(
            extraction, OUTER_IMPLANT, enclosed, rail, in_well=False)
    else:
        ring, ring_nets, ring_faults = find_ring(
            extraction, RING_IMPLANTS[kind], enclosed, rail,
            in_well=kind == "pmos")

    return SetResult(
        name=entry["name"], device=kind, rail=rail,
        devices={name: len(indexes) for name, indexes in found.items()},
        member_faults=member_faults,
        centroids={name: [float(v) / 1000 for v in value]
                   for name, value in centroids.items()},
        worst_offset=None if worst is None else float(worst) / 1000,
        worst_pair=pair, limit=grid / 1000, nets=nets, split_nets=split,
        reach=reach / 1000, rows=rows, ring=ring, ring_nets=ring_nets,
        ring_faults=ring_faults, bodies=list(dict.fromkeys(bodies.values())),
        islands=islands, island_faults=island_faults, members_ok=members_ok,
        nets_ok=not split, centroid_ok=centroid_ok, dummies_ok=dummies_ok,
        islands_ok=islands_ok,
        passed=members_ok and not split and centroid_ok and dummies_ok
        and ring and islands_ok)


# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------

def check(gds_path, sidecar_path, kit_path):
    layers, grid, reach = load_kit(kit_path)
    sidecar = load_sidecar(sidecar_path)
    if not Path(gds_path).is_file():
        raise MatchingInputError(f"{gds_path}: GDS not found")
    extraction = Extraction(gds_path, sidecar["cell"], layers)

    for entry in sidecar["sets"]:
        nets = [entry["rail"]] + [net for member in entry["members"]
                                  for net in member_nets(member)]
        for net in nets:
            if net not in extraction.labels:
                raise MatchingInputError(
                    f"{sidecar_path}: set '{entry['name']}' names net "
                    f"'{net}', which no label in {gds_path} gives")

    sets = [check_set(extraction, entry, grid, reach, sidecar_path)
            for entry in sidecar["sets"]]
    return Report(cell=sidecar["cell"], gds=str(gds_path),
                  sidecar=str(sidecar_path), sets=sets,
                  passed=all(result.passed for result in sets))


def summary(report):
    lines = []
    for result in report.sets:
        def line(criterion, text, ok=None):
            verdict = "" if ok is None else ("  PASS" if ok else "  FAIL")
            tag = f"{report.cell}/{result.name}"
            lines.append(f"{tag:28} {criterion:9} {text}{verdict}")

        what = "segment" if result.device == "res" else "device"
        counts = []
        for name, count in result.devices.items():
            fault = result.member_faults.get(name)
            counts.append(f"{name} {count}" + (f" ({fault})" if fault else ""))
        line("members", f"{what}s {', '.join(counts)}", result.members_ok)
        split = [f"{'rail ' if name == result.rail else ''}{name} is split "
                 f"into {count} nets"
                 for name, count in result.split_nets.items()]
        others = ", ".join(result.nets[1:])
        joined = f"rail {result.rail} and nets {others} each on one net" \
            if others else f"rail {result.rail} on one net"
        line("nets", ", ".join(split) or joined, result.nets_ok)
        line("centroid", " ".join(f"{name} ({x:.4f}, {y:.4f}) um" for name,
                                  (x, y) in result.centroids.items()) or "none")
        worst = "none" if result.worst_offset is None else \
            f"{result.worst_offset:.4f} um ({'-'.join(result.worst_pair)})"
        line("worst", f"{worst}, must be below {result.limit:.4f} um",
             result.centroid_ok)

        def row_lines(number, row, where=""):
            ends = []
            for found, gap in ((row.left_dummy, row.left_gap),
                               (row.right_dummy, row.right_gap)):
                if found or gap is None or gap <= result.reach + 1e-9:
                    ends.append("dummy" if found else "missing")
                else:
                    ends.append(f"missing (next {what} {gap:.3f} um away)")
            line("dummies", f"row {number}{where} (y {row.y_low:.3f} to "
                 f"{row.y_high:.3f} um) left {ends[0]}, right {ends[1]}",
                 row.left_dummy and row.right_dummy)
            widest = "none" if row.widest_gap is None else \
                f"{row.widest_gap:.3f} um at x {row.widest_at:.3f} um"
            line("spacing", f"row {number}{where} widest gap {widest}, must "
                 f"be at most {result.reach:.3f} um", row.contiguous)
            if row.foreign:
                line("foreign", f"row {number}{where} holds {row.foreign} "
                     f"{what}{'s' if row.foreign > 1 else ''} that no member "
                     f"claims, the first at {row.foreign_at}", False)

        number = 0
        for row in result.rows:
            number += 1
            row_lines(number, row)
        for island in result.islands:
            if island.ring:
                text = f"closed, tied to {', '.join(island.ring_nets)}"
            elif island.closed:
                text = f"closed, but {' and '.join(island.faults)}"
            else:
                text = ", ".join(["not found"] + island.faults)
            line("island", f"{island.body} (y {island.y_low:.3f} to "
                 f"{island.y_high:.3f} um) {text}", island.ring)
            for row in island.rows:
                number += 1
                row_lines(number, row, f" in island {island.body}")
        if not number:
            line("dummies", "no row of members", False)
        if result.ring:
            text = f"closed, tied to {', '.join(result.ring_nets)}"
        elif result.ring_faults:
            text = f"closed, but {' and '.join(result.ring_faults)}"
        else:
            text = "not found"
        line("ring", text, result.ring)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m angtrim.checks.matching",
        description="Check centroids, dummies and guard rings of matched sets.")
    parser.add_argument("--kit", required=True, type=Path)
    parser.add_argument("--all", type=Path, metavar="FOLDER",
                        help="check every *.match.json in FOLDER")
    parser.add_argument("--report", type=Path, help="write results as JSON")
    parser.add_argument("gds", nargs="?", type=Path)
    parser.add_argument("sidecar", nargs="?", type=Path)
    args = parser.parse_args(argv)

    if args.all and not (args.gds or args.sidecar):
        jobs = [(path.with_name(path.name.removesuffix(".match.json")
                                + ".gds"), path)
                for path in sorted(args.all.glob("*.match.json"))]
    elif args.gds and args.sidecar and not args.all:
        jobs = [(args.gds, args.sidecar)]
    else:
        parser.error("give a GDS and a sidecar, or --all FOLDER alone")

    code, reports, errors = 0, [], []
    if not jobs:
        errors.append(f"{args.all}: no *.match.json sidecar found")
        code = 2
    for gds, sidecar in jobs:
        try:
            report = check(gds, sidecar, args.kit)
        except MatchingInputError as error:
            errors.append(str(error))
            code = 2
            continue
        reports.append(report)
        print("\n".join(summary(report)))
        code = max(code, 0 if report.passed else 1)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)

    if args.report:
        args.report.write_text(json.dumps(
            {"passed": code == 0, "errors": errors,
             "reports": [asdict(report) for report in reports]},
            indent=2) + "\n")
    print("MATCHING PASS" if code == 0 else "MATCHING FAIL")
    return code


if __name__ == "__main__":
    sys.exit(main())
