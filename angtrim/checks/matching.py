# ---------------------------------------------------------------------------
# matching.py  centroid, dummy and guard ring check of matched sets
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import asdict, dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import yaml

LAYERS = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1",
          "via", "met2", "via2", "met3", "nsdm", "psdm")
ROUTES = ("li1", "met1", "met2", "met3")
CONNECTIONS = (("nwell", "tap"), ("diff", "licon"), ("tap", "licon"),
               ("poly", "licon"), ("li1", "licon"), ("li1", "mcon"),
               ("met1", "mcon"), ("met1", "via"), ("met2", "via"),
               ("met2", "via2"), ("met3", "via2"))
DEVICE_TYPES = ("nmos", "pmos")
MEMBER_KEYS = ("name", "gate", "source", "drain")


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


@dataclass
class SetResult:
    name: str
    device: str
    devices: dict
    centroids: dict
    worst_offset: float | None
    worst_pair: list
    limit: float
    rows: list
    ring: bool
    members_ok: bool
    centroid_ok: bool
    dummies_ok: bool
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

def load_kit(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingInputError(f"{path}: kit file not found")
    try:
        kit = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise MatchingInputError(f"{path}: kit file is not valid YAML "
                                 f"({error})") from None
    table = kit.get("gds_layers") if isinstance(kit, dict) else None
    if not isinstance(table, dict):
        raise MatchingInputError(f"{path}: kit file has no gds_layers map")

    needed = LAYERS + tuple(f"{route}_label" for route in ROUTES)
    missing = [name for name in needed
               if not (isinstance(table.get(name), list)
                       and len(table[name]) == 2
                       and all(isinstance(v, int) for v in table[name]))]
    if missing:
        raise MatchingInputError(f"{path}: gds_layers lacks a (layer, "
                                 f"datatype) pair for {', '.join(missing)}")
    grid = kit.get("grid")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) \
            or grid <= 0:
        raise MatchingInputError(f"{path}: grid must be a positive length "
                                 "in nm")
    return {name: tuple(table[name]) for name in needed}, grid


def load_sidecar(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingInputError(f"{path}: sidecar not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MatchingInputError(f"{path}: sidecar is not valid JSON "
                                 f"({error})") from None

    def require(condition, text):
        if not condition:
            raise MatchingInputError(f"{path}: {text}")

    require(isinstance(data, dict) and isinstance(data.get("cell"), str),
            "sidecar has no cell name")
    sets = data.get("sets")
    require(isinstance(sets, list) and sets, "sidecar lists no matched sets")
    for entry in sets:
        require(isinstance(entry, dict) and isinstance(entry.get("name"), str),
                "every set needs a name")
        where = f"set '{entry['name']}'"
        require(entry.get("device") in DEVICE_TYPES,
                f"{where} has unknown device type {entry.get('device')!r} "
                f"(known: {', '.join(DEVICE_TYPES)})")
        require(isinstance(entry.get("rail"), str), f"{where} has no rail")
        members = entry.get("members")
        require(isinstance(members, list) and members, f"{where} has no members")
        for member in members:
            require(isinstance(member, dict)
                    and isinstance(member.get("name"), str),
                    f"{where} has a member without a name")
            unknown = sorted(set(member) - set(MEMBER_KEYS))
            require(not unknown, f"{where} member '{member['name']}' has "
                    f"unknown keys {', '.join(unknown)}")
            require(all(isinstance(value, str) for value in member.values()),
                    f"{where} member '{member['name']}' has a net that is "
                    "not a string")
    return data


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

@dataclass
class Mos:
    kind: str
    gate: int | None
    diffusion: tuple
    box: kdb.Box
    area2: int
    moment_x: int
    moment_y: int


def polygon_moments(polygon):
    """Twice the area and six times the first moments, exact in dbu."""
    area2 = moment_x = moment_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n))
                 for n in range(polygon.holes())]
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area2 += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross
    return area2, moment_x, moment_y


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
        texts = {route: l2n.make_text_layer(
                     layout.layer(*layers[f"{route}_label"]), f"{route}_label")
                 for route in ROUTES}
        substrate = l2n.make_polygon_layer(layout.layer(), "substrate")

        # devices
        diff, poly, nwell = region["diff"], region["poly"], region["nwell"]
        nsdm, psdm = region["nsdm"], region["psdm"]
        open_diff = diff - poly
        recipes = {"nmos": (diff & poly & nsdm - nwell,
                            open_diff & nsdm - nwell, substrate),
                   "pmos": (diff & poly & psdm & nwell,
                            open_diff & psdm & nwell, nwell)}
        for kind, (gate, source_drain, bulk) in recipes.items():
            l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(kind),
                                {"SD": source_drain, "G": gate, "P": poly,
                                 "W": bulk, "tS": diff, "tD": diff,
                                 "tG": poly, "tB": bulk})

        # connectivity
        for name in LAYERS:
            if name not in ("nsdm", "psdm"):
                l2n.connect(region[name])
        for first, second in CONNECTIONS:
            l2n.connect(region[first], region[second])
        for route in ROUTES:
            l2n.connect(region[route], texts[route])
        l2n.connect(substrate)
        l2n.connect_global(substrate, "substrate")
        l2n.extract_netlist()

        # A net carrying several labels is named 'a,b' by the extractor.
        circuit = l2n.netlist().top_circuit()
        self.labels = {text.string for route in ROUTES
                       for text in texts[route].each()}
        self.names = {net.cluster_id: set(net.name.split(",")) & self.labels
                      for net in circuit.each_net()}
        self.rings = {"nmos": (region["tap"] & psdm).merged(),
                      "pmos": (region["tap"] & nsdm).merged()}
        self.nm = layout.dbu * 1000

        self.devices = []
        self.joined = {}
        internal = l2n.internal_layout()
        gate_layer = l2n.layer_of(poly)
        for device in circuit.each_device():
            terminal = device.device_class().terminal_id
            nets = [device.net_for_terminal(terminal(name))
                    for name in ("G", "S", "D")]
            ids = [net.cluster_id if net else None for net in nets]
            shapes = kdb.Region()
            trans = device.trans.to_itrans(internal.dbu)
            abstract = internal.cell(device.device_abstract.cell_index())
            for shape in abstract.shapes(gate_layer).each():
                if shape.property("TERMINAL_ID") == terminal("G"):
                    shapes.insert(shape.polygon.transformed(trans))
            moments = [polygon_moments(p) for p in shapes.each_merged()]
            mos = Mos(device.device_class().name, ids[0], tuple(ids[1:]),
                      shapes.bbox(), *(sum(m[n] for m in moments)
                                       for n in range(3)))
            for net in set(ids) - {None}:
                self.joined.setdefault(net, set()).add(len(self.devices))
            self.devices.append(mos)

    def named(self, net, name):
        return name in self.names.get(net, ())

    def centroid(self, indexes):
        """Gate-area-weighted centroid in nm."""
        area2 = sum(self.devices[i].area2 for i in indexes)
        return tuple(Fraction(sum(getattr(self.devices[i], moment)
                                  for i in indexes), 3 * area2) * self.nm
                     for moment in ("moment_x", "moment_y"))

    def where(self, index):
        centre = self.devices[index].box.center()
        return f"({centre.x * self.nm / 1000:.3f}, " \
               f"{centre.y * self.nm / 1000:.3f}) um"


# ---------------------------------------------------------------------------
# Member matching
# ---------------------------------------------------------------------------

def series_reaches(extraction, index, net, name, direct):
    """True if `net` is an unlabelled node shared with exactly one other
    device of the same type whose far terminal carries `name`."""
    if net is None or extraction.names.get(net):
        return False
    others = extraction.joined.get(net, set()) - {index}
    if len(others) != 1:
        return False
    other = next(iter(others))
    device = extraction.devices[other]
    if device.kind != extraction.devices[index].kind or direct(other):
        return False
    far = [n for n in device.diffusion if n != net]
    return len(far) == 1 and extraction.named(far[0], name)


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

    first, second = device.diffusion
    source, drain = member.get("source"), member.get("drain")
    return (reaches(first, source) and reaches(second, drain)) or \
           (reaches(second, source) and reaches(first, drain))


# ---------------------------------------------------------------------------
# Criteria of one set
# ---------------------------------------------------------------------------

def row_ends(extraction, kind, owner, dummies, low, high):
    """Devices next to the outermost members of the row between low and
    high, or None where the row ends.

    A device that shares an unlabelled diffusion node with a member is
    part of that member's stack (a cascode in the same strip), so it is
    stepped over.
    """
    devices = extraction.devices
    line = sorted((i for i, d in enumerate(devices)
                   if d.kind == kind and d.box.bottom < high
                   and d.box.top > low),
                  key=lambda i: (devices[i].box.left, devices[i].box.bottom))
    stacked = set()
    for index in owner:
        for net in devices[index].diffusion:
            if net is not None and not extraction.names.get(net):
                stacked |= extraction.joined.get(net, set())
    positions = [p for p, i in enumerate(line) if i in owner]
    ends = []
    for start, step in ((positions[0] - 1, -1), (positions[-1] + 1, 1)):
        position = start
        while 0 <= position < len(line) and line[position] in stacked:
            position += step
        ends.append(line[position] if 0 <= position < len(line) else None)
    return [end if end in dummies else None for end in ends]


def check_set(extraction, entry, grid, sidecar):
    kind, rail = entry["device"], entry["rail"]
    where = f"{sidecar}: set '{entry['name']}'"

    # members
    owner = {}
    found = {}
    for member in entry["members"]:
        found[member["name"]] = []
        for index in range(len(extraction.devices)):
            if not matches(extraction, index, member, kind):
                continue
            if index in owner:
                raise MatchingInputError(
                    f"{where}: device at {extraction.where(index)} matches "
                    f"members '{owner[index]}' and '{member['name']}'")
            owner[index] = member["name"]
            found[member["name"]].append(index)
    members_ok = all(found.values())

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

    # rows and dummies
    dummies = {i for i, d in enumerate(extraction.devices)
               if d.kind == kind and i not in owner
               and all(extraction.named(net, rail)
                       for net in (d.gate, *d.diffusion))}
    spans = []
    for low, high in sorted((extraction.devices[i].box.bottom,
                             extraction.devices[i].box.top) for i in owner):
        if spans and low < spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    rows = []
    enclosed = kdb.Box()
    for index in owner:
        enclosed += extraction.devices[index].box
    for low, high in spans:
        left, right = row_ends(extraction, kind, owner, dummies, low, high)
        for end in (left, right):
            if end is not None:
                enclosed += extraction.devices[end].box
        rows.append(RowResult(low * extraction.nm / 1000,
                              high * extraction.nm / 1000,
                              left is not None, right is not None))
    dummies_ok = bool(rows) and all(r.left_dummy and r.right_dummy
                                    for r in rows)

    # guard ring
    ring = False
    if owner:
        for polygon in extraction.rings[kind].each():
            if polygon.holes() == 1:
                hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
                ring = ring or (kdb.Region(enclosed) - hole).is_empty()

    um = 1000
    return SetResult(
        name=entry["name"], device=kind,
        devices={name: len(indexes) for name, indexes in found.items()},
        centroids={name: [float(v) / um for v in value]
                   for name, value in centroids.items()},
        worst_offset=None if worst is None else float(worst) / um,
        worst_pair=pair, limit=grid / um, rows=rows, ring=ring,
        members_ok=members_ok, centroid_ok=centroid_ok,
        dummies_ok=dummies_ok,
        passed=members_ok and centroid_ok and dummies_ok and ring)


# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------

def check(gds_path, sidecar_path, kit_path):
    layers, grid = load_kit(kit_path)
    sidecar = load_sidecar(sidecar_path)
    if not Path(gds_path).is_file():
        raise MatchingInputError(f"{gds_path}: GDS not found")
    extraction = Extraction(gds_path, sidecar["cell"], layers)

    for entry in sidecar["sets"]:
        nets = [entry["rail"]] + [value for member in entry["members"]
                                  for key, value in member.items()
                                  if key != "name"]
        for net in nets:
            if net not in extraction.labels:
                raise MatchingInputError(
                    f"{sidecar_path}: set '{entry['name']}' names net "
                    f"'{net}', which no label in {gds_path} gives")

    sets = [check_set(extraction, entry, grid, sidecar_path)
            for entry in sidecar["sets"]]
    return Report(cell=sidecar["cell"], gds=str(gds_path),
                  sidecar=str(sidecar_path), sets=sets,
                  passed=all(result.passed for result in sets))


def verdict(ok):
    return "PASS" if ok else "FAIL"


def summary(report):
    lines = []
    for result in report.sets:
        tag = f"{report.cell}/{result.name}"
        counts = ", ".join(f"{name} {count}"
                           for name, count in result.devices.items())
        lines.append(f"{tag:28} members   devices {counts}  "
                     f"{verdict(result.members_ok)}")
        points = " ".join(f"{name}=({x:.4f}, {y:.4f})"
                          for name, (x, y) in result.centroids.items())
        lines.append(f"{tag:28} centroid  {points} um")
        worst = "none" if result.worst_offset is None else \
            f"{result.worst_offset:.4f} um ({'-'.join(result.worst_pair)})"
        lines.append(f"{tag:28} worst     {worst}, limit below "
                     f"{result.limit:.4f} um  {verdict(result.centroid_ok)}")
        for number, row in enumerate(result.rows, 1):
            ends = [("dummy" if found else "missing")
                    for found in (row.left_dummy, row.right_dummy)]
            lines.append(f"{tag:28} dummies   row {number} (y {row.y_low:.3f} "
                         f"to {row.y_high:.3f} um) left {ends[0]}, right "
                         f"{ends[1]}  {verdict(row.left_dummy and row.right_dummy)}")
        lines.append(f"{tag:28} ring      "
                     f"{'closed' if result.ring else 'not found'}  "
                     f"{verdict(result.ring)}")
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

    if args.all:
        if args.gds or args.sidecar:
            parser.error("--all takes no GDS or sidecar")
        sidecars = sorted(args.all.glob("*.match.json"))
        jobs = [(path.with_name(path.name[:-len(".match.json")] + ".gds"),
                 path) for path in sidecars]
        if not jobs:
            print(f"error: {args.all}: no *.match.json sidecar found",
                  file=sys.stderr)
    elif args.gds and args.sidecar:
        jobs = [(args.gds, args.sidecar)]
    else:
        parser.error("a GDS and a sidecar are needed, or --all FOLDER")

    code = 0 if jobs else 2
    reports, errors = [], []
    for gds, sidecar in jobs:
        try:
            report = check(gds, sidecar, args.kit)
        except MatchingInputError as error:
            print(f"error: {error}", file=sys.stderr)
            errors.append(str(error))
            code = 2
            continue
        reports.append(report)
        print("\n".join(summary(report)))
        if not report.passed:
            code = max(code, 1)

    if args.report:
        args.report.write_text(json.dumps(
            {"passed": code == 0, "errors": errors,
             "reports": [asdict(report) for report in reports]},
            indent=2) + "\n")
    print("MATCHING PASS" if code == 0 else "MATCHING FAIL")
    return code


if __name__ == "__main__":
    sys.exit(main())
