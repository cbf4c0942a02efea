# ---------------------------------------------------------------------------
# hvntm.py  HVNTM enclosure of HV N+ diffusion
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import yaml

LAYERS = ("diff", "hvi", "nsdm", "nwell", "hvntm")
RULE   = "hvntm_ndiff_enclosure"
SHOWN  = 5                  # violations listed per cell before the count


class HvntmInputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
# Lengths are in um. An enclosure is negative where the diffusion reaches
# past the HVNTM edge.

@dataclass
class Violation:
    x: float
    y: float
    enclosure: float


@dataclass
class Report:
    cell: str
    gds: str
    diffusions: int         # HV N+ diffusion polygons
    hvntm: bool             # the cell holds an HVNTM shape
    worst: float | None
    limit: float
    violations: list
    passed: bool


# ---------------------------------------------------------------------------
# Kit file
# ---------------------------------------------------------------------------

def load_kit(path):
    path = Path(path)
    if not path.is_file():
        raise HvntmInputError(f"{path}: kit file not found")
    try:
        kit = yaml.safe_load(path.read_text())
    except (UnicodeDecodeError, yaml.YAMLError) as error:
        raise HvntmInputError(f"{path}: kit file is not valid YAML "
                              f"({error})") from None
    table = kit.get("gds_layers") if isinstance(kit, dict) else None
    if not isinstance(table, dict):
        raise HvntmInputError(f"{path}: kit file has no gds_layers map")
    missing = [name for name in LAYERS if not (
        isinstance(table.get(name), list) and len(table[name]) == 2
        and all(type(value) is int for value in table[name]))]
    if missing:
        raise HvntmInputError(f"{path}: gds_layers lacks a (layer, "
                              f"datatype) pair for {', '.join(missing)}")
    rules = kit.get("rules")
    enclosure = rules.get(RULE) if isinstance(rules, dict) else None
    if type(enclosure) not in (int, float) or enclosure <= 0:
        raise HvntmInputError(f"{path}: rules lack {RULE}, a positive "
                              "length in nm")
    return {name: tuple(table[name]) for name in LAYERS}, enclosure


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
# Coordinates here are in database units.

def nearest_on_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else (px * dx + py * dy) / length
    t = min(1.0, max(0.0, t))
    return edge.p1.x + t * dx, edge.p1.y + t * dy


def enclosure_inside(diffusion, hvntm):
    """Least distance from a diffusion lying inside HVNTM to its edge.

    Returns the distance and the nearest point of the diffusion."""
    container = hvntm.interacting(kdb.Region(diffusion))
    outer = [edge for polygon in container.each()
             for edge in polygon.each_edge()]
    best = None
    for inner in diffusion.each_edge():
        for edge in outer:
            # Both boundaries cannot cross here, so the least distance of two
            # edges lies at an end point of one of them.
            candidates = []
            for point in (inner.p1, inner.p2):
                x, y = nearest_on_edge(point, edge)
                candidates.append((math.hypot(point.x - x, point.y - y),
                                   (point.x, point.y)))
            for point in (edge.p1, edge.p2):
                x, y = nearest_on_edge(point, inner)
                candidates.append((math.hypot(point.x - x, point.y - y),
                                   (x, y)))
            found = min(candidates)
            if best is None or found < best:
                best = found
    return best


def reach_past(piece, hvntm):
    """Least growth of HVNTM that covers a piece of diffusion outside it.

    The growth keeps square corners, so the reach is the larger of the x
    and y distances."""
    frame = piece.bbox() + hvntm.bbox()
    low, high = 0, max(frame.width(), frame.height())
    while high - low > 1:
        middle = (low + high) // 2
        if (piece - hvntm.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


# ---------------------------------------------------------------------------
# Check of one GDS
# ---------------------------------------------------------------------------
# Magic ignores HVNTM when it reads a GDS and derives it again from the
# diffusion, and the kit's KLayout deck checks only HVNTM width and spacing,
# so a lost HVNTM passes sign-off. This check reads the GDS as written.

def check(gds_path, layers, enclosure):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise HvntmInputError(f"{gds_path}: GDS not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise HvntmInputError(f"{gds_path}: GDS cannot be read "
                              f"({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HvntmInputError(f"{gds_path}: GDS holds {len(tops)} top cells, "
                              "the check needs exactly one")
    top = tops[0]
    top.flatten(True)

    def region(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).merged()

    # HV N+ diffusion, outside the n-well so that n-taps are left out
    hv = ((region("diff") & region("hvi") & region("nsdm"))
          - region("nwell")).merged()
    hvntm = region("hvntm")

    um = layout.dbu
    limit = enclosure / 1000
    report = Report(cell=top.name, gds=str(gds_path), diffusions=hv.count(),
                    hvntm=not hvntm.is_empty(), worst=None, limit=limit,
                    violations=[], passed=True)
    if hv.is_empty():
        return report
    if hvntm.is_empty():
        report.passed = False
        return report

    # enclosure of every diffusion
    for diffusion in hv.each():
        outside = kdb.Region(diffusion) - hvntm
        if outside.is_empty():
            distance, (x, y) = enclosure_inside(diffusion, hvntm)
            found = [(distance * um, x * um, y * um)]
        else:
            found = []
            for piece in outside.each():
                centre = piece.bbox().center()
                found.append((-reach_past(kdb.Region(piece), hvntm) * um,
                              centre.x * um, centre.y * um))
        for value, x, y in found:
            if report.worst is None or value < report.worst:
                report.worst = value
            # tolerance for the database unit to um conversion
            if value < limit - 1e-9:
                report.violations.append(Violation(x=x, y=y, enclosure=value))

    report.violations.sort(key=lambda v: (v.enclosure, v.x, v.y))
    report.passed = not report.violations
    return report


def summary(report):
    verdict = "PASS" if report.passed else "FAIL"
    if not report.diffusions:
        return [f"{report.cell:24} {verdict}  no HV N+ diffusion, nothing "
                "to enclose"]
    count = f"{report.diffusions} HV N+ diffusion" + \
        ("s" if report.diffusions > 1 else "")
    if not report.hvntm:
        return [f"{report.cell:24} {verdict}  {count} but no HVNTM shape "
                "in the cell"]
    lines = [f"{report.cell:24} {verdict}  worst enclosure "
             f"{report.worst:.3f} um, must be at least {report.limit:.3f} um "
             f"({count})"]
    for violation in report.violations[:SHOWN]:
        where = f"({violation.x:.3f}, {violation.y:.3f}) um"
        if violation.enclosure < 0:
            text = f"diffusion reaches {-violation.enclosure:.3f} um past " \
                "HVNTM"
        else:
            text = f"enclosure {violation.enclosure:.3f} um"
        lines.append(f"{'':24}   at {where:24} {text}")
    hidden = len(report.violations) - SHOWN
    if hidden > 0:
        lines.append(f"{'':24}   and {hidden} more violation"
                     f"{'s' if hidden > 1 else ''}")
    return lines


# ---------------------------------------------------------------------------
# Entry point
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m angtrim.checks.hvntm",
        description="Check that HVNTM encloses every HV N+ diffusion.")
    parser.add_argument("--kit", required=True, type=Path)
    parser.add_argument("--all", type=Path, metavar="FOLDER",
                        help="check every *.gds in FOLDER")
    parser.add_argument("gds", nargs="*", type=Path)
    args = parser.parse_args(argv)
    if bool(args.all) == bool(args.gds):
        parser.error("give GDS files, or --all FOLDER alone")

    code, errors, jobs = 0, [], list(args.gds)
    if args.all:
        if not args.all.is_dir():
            errors.append(f"{args.all}: GDS folder not found")
        else:
            jobs = sorted(args.all.glob("*.gds"))
            if not jobs:
                errors.append(f"{args.all}: no *.gds found")
    try:
        layers, enclosure = load_kit(args.kit)
    except HvntmInputError as error:
        errors.append(str(error))
        jobs = []

    for gds in jobs:
        try:
            report = check(gds, layers, enclosure)
        except HvntmInputError as error:
            errors.append(str(error))
            continue
        print("\n".join(summary(report)))
        code = max(code, 0 if report.passed else 1)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        code = 2

    print("HVNTM PASS" if code == 0 else "HVNTM FAIL")
    return code


if __name__ == "__main__":
    sys.exit(main())
