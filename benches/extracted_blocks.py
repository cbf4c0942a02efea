# ---------------------------------------------------------------------------
# extracted_blocks.py  benches with extracted blocks against the schematic
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from angtrim.extracted import check_members, extract, substitute  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import extracted_benches  # noqa: E402
from angtrim.spice import SpiceError  # noqa: E402

CONFIG    = "signoff/vthref_sky130.toml"
SCHEMATIC = ROOT / "views" / "sky130A" / "vthref.spice"
WORK      = ROOT / "build" / "extracted_blocks"
REPORT    = ROOT / "doc" / "extracted_blocks.rst"
RESULTS   = ROOT / "doc" / "extracted_results.rst"
COMMAND   = "python3 benches/extracted_blocks.py"
VARIABLE  = "vthref_netlist"

LAID_OUT  = ("opamp", "bias_distribution")
BENCHES   = ("stability", "loadstep")
NETLISTS  = ("schematic", "extracted")
LAYOUT_ONLY = ("area",)     # rows that only a layout gives
HEAD      = ["row", "where", "value", "unit", "netlist"]
ROW_LINE  = re.compile(r"^row (\S+), (met|missed) on the schematic")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    bound: float
    sense: str          # "min" or "max"
    unit: str
    stretch: bool = False


# ---------------------------------------------------------------------------
# Rows and their figures
# ---------------------------------------------------------------------------

def read_limits(path=ROOT / CONFIG):
    """Limit of every row of the configuration and its included limits,
    by row name."""
    try:
        rows = extracted_benches.load_config(path)["rows"]
    except extracted_benches.BenchError as error:
        raise BenchError(str(error)) from None
    limits = {}
    for row in rows:
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            continue
        limits[row["name"]] = Limit(row["name"], float(row[senses[0]]),
                                    senses[0], row.get("unit", ""),
                                    bool(row.get("stretch", False)))
    if not limits:
        raise BenchError(f"{path}: no row with a single min or max")
    return limits


def read_values(text, netlist="schematic"):
    """Figures of one signoff sim run, as {(row, where): [values]}."""
    reader = csv.reader(io.StringIO(text))
    head = next(reader, None)
    if head != HEAD:
        raise BenchError(f"values.csv starts with {head}, expected {HEAD}")
    found = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HEAD):
            raise BenchError(f"values.csv line {number}: {len(fields)} fields, "
                             f"expected {len(HEAD)}")
        row, where, value, _, kind = fields
        if kind != netlist:
            raise BenchError(f"values.csv line {number}: netlist {kind!r}, "
                             f"expected {netlist!r}")
        try:
            found.setdefault((row, where), []).append(float(value))
        except ValueError:
            raise BenchError(f"values.csv line {number}: {value!r} is not a "
                             "number") from None
    if not found:
        raise BenchError("values.csv holds no figure")
    return found


def worst(values, limit):
    """The value of a row nearest its limit: least for a minimum, greatest
    for a maximum."""
    if not values:
        raise BenchError(f"row {limit.name} has no value")
    return min(values) if limit.sense == "min" else max(values)


def margin(value, limit):
    return value - limit.bound if limit.sense == "min" else limit.bound - value


@dataclass(frozen=True)
class Line:
    row: str
    where: str
    schematic: float
    extracted: float
    limit: Limit

    @property
    def met(self):
        return margin(self.extracted, self.limit) >= 0

    @property
    def verdict(self):
        word = "met" if self.met else "missed"
        return f"{word} (stretch)" if self.limit.stretch else word


def compare(schematic, extracted, limits):
    """One Line for each row and place that both netlists give."""
    if set(schematic) != set(extracted):
        only = sorted(set(schematic) ^ set(extracted))
        raise BenchError(f"the two netlists give other rows or places: {only}")
    lines = []
    for row, where in schematic:
        if row not in limits:
            raise BenchError(f"row {row} has no limit in the specification")
        limit = limits[row]
        lines.append(Line(row, where, worst(schematic[(row, where)], limit),
                          worst(extracted[(row, where)], limit), limit))
    return lines


def least_margin(lines, netlist):
    """Each row's line with the least margin on one netlist."""
    chosen = {}
    for line in lines:
        value = getattr(line, netlist)
        if line.row not in chosen or margin(value, line.limit) < \
                margin(getattr(chosen[line.row], netlist), line.limit):
            chosen[line.row] = line
    return chosen


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(bench, netlist, folder, jobs, variable=None):
    """One signoff sim run of a bench on the committed view, or with `variable`
    on the netlist that it names; returns the text of values.csv."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "-j", str(jobs),
               "--out", str(folder)]
    if variable:
        command += ["-D", f"{VARIABLE}={variable}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder).parent / f"{netlist}_{bench}.log").write_text(log)
    verdicts = [match.group(2) for match in map(ROW_LINE.match, log.splitlines())
                if match]
    if not verdicts:
        raise BenchError(f"signoff sim {bench} on the {netlist} netlist judged "
                         f"no row (exit {result.returncode})")
    if result.returncode != 0 and "missed" not in verdicts:
        raise BenchError(f"signoff sim {bench} on the {netlist} netlist failed "
                         f"(exit {result.returncode}): {log.strip()[-300:]}")
    values = Path(folder) / "spec" / "values.csv"
    if not values.is_file():
        raise BenchError(f"signoff sim {bench} wrote no {values}")
    return values.read_text()


def wiring(text, cell):
    """Total wiring capacitance of one extracted subcircuit in fF."""
    try:
        by_net = extracted_benches.wiring(text, cell)
    except extracted_benches.BenchError as error:
        raise BenchError(str(error)) from None
    # each capacitor counts once at either end
    return sum(by_net.values()) / 2 * 1e15


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def rst_table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def bound_text(limit):
    return f"{'at least' if limit.sense == 'min' else 'at most'} {limit.bound:g} {limit.unit}"


def rst_report(lines, cells, counts, command):
    heads = ["Row", "Where", "Schematic", "Extracted", "Difference", "Limit"]
    rows = [[line.row, line.where, f"{line.schematic:g}", f"{line.extracted:g}",
             f"{line.extracted - line.schematic:+.3g}", bound_text(line.limit)]
            for line in sorted(lines, key=lambda line: (line.row, line.where))]
    worst_rows = []
    for row, line in sorted(least_margin(lines, "extracted").items()):
        before = least_margin(lines, "schematic")[row]
        worst_rows.append([row, f"{before.schematic:g} at {before.where}",
                           f"{line.extracted:g} at {line.where}",
                           bound_text(line.limit),
                           "met" if line.met else "missed"])
    missed = [line for line in lines if not line.met]
    names = " and ".join(cells)
    return "\n".join([
        f".. Generated by benches/extracted_blocks.py with '{command}'. Do not edit.",
        "",
        f"The benches below were run by ``signoff sim`` on two netlists of vthref: the "
        f"committed view, and the same view with {names} replaced by the subcircuits "
        f"that ``signoff extract`` writes from their layouts "
        f"({', '.join(f'{cell} {counts[cell][0]} devices and {counts[cell][1]:.0f} fF of wiring' for cell in cells)}). "
        "Every other block stays a schematic. Each figure is the worst of its place "
        "(corner and temperature) over the loads and steps that the bench runs.",
        "",
        *rst_table(heads, rows),
        "",
        "The least margin of each row on either netlist is given below.",
        "",
        *rst_table(["Row", "Schematic", "Extracted", "Limit", "Extracted row"],
                   worst_rows),
        "",
        ("Every row is met with the extracted blocks in place." if not missed else
         f"{len(missed)} places miss their row with the extracted blocks in place."),
        ""])


def runs_report(lines, layout_only, schematic_run, layout_run, command):
    """Every row of a sign-off run of the laid-out top cell against a
    signoff sim run of the schematic, place by place."""
    heads = ["Row", "Where", "Schematic", "Extracted", "Difference", "Limit", "Extracted row"]
    rows = [[line.row, line.where, f"{line.schematic:g}", f"{line.extracted:g}",
             f"{line.extracted - line.schematic:+.4g}", bound_text(line.limit),
             line.verdict]
            for line in lines]
    worst_rows = []
    before_all = least_margin(lines, "schematic")
    for row, line in least_margin(lines, "extracted").items():
        before = before_all[row]
        worst_rows.append([row, f"{before.schematic:g} at {before.where}",
                           f"{line.extracted:g} at {line.where}",
                           bound_text(line.limit), line.verdict])
    extra = [f"{row} is measured on the layout only: {value:g} ({where})."
             for (row, where), value in layout_only]
    return "\n".join([
        f".. Generated by benches/extracted_blocks.py with '{command}'. Do not edit.",
        "",
        f"The extracted figures are those of the sign-off run ({layout_run}), which "
        "simulates every bench on the netlist that ``signoff extract`` writes from the "
        f"laid-out top cell. The schematic figures are those of {schematic_run}. Each "
        "figure is the worst of its place over the loads, codes and steps that its "
        "bench runs, and the difference is the extracted figure minus the schematic "
        "one.",
        "",
        "The least margin of each row on either netlist is given in the table below.",
        "",
        *rst_table(["Row", "Schematic", "Extracted", "Limit", "Extracted row"],
                   worst_rows),
        "",
        "Every row at every place is given in the table below.",
        "",
        *rst_table(heads, rows),
        "",
        *([" ".join(extra), ""] if extra else []),
        ])


def compare_runs(schematic_text, layout_text, limits):
    """Lines of two values.csv files, and the figures of the layout only."""
    schematic = read_values(schematic_text, "schematic")
    layout = read_values(layout_text, "layout")
    only = [(key, worst(values, limits[key[0]])) for key, values in layout.items()
            if key[0] in LAYOUT_ONLY]
    layout = {key: values for key, values in layout.items()
              if key[0] not in LAYOUT_ONLY}
    return compare(schematic, layout, limits), only


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="extracted_blocks", description="benches of vthref with extracted "
                                             "blocks in place, against the schematic")
    parser.add_argument("--cells", nargs="+", default=list(LAID_OUT))
    parser.add_argument("--bench", nargs="+", default=list(BENCHES))
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--runs", nargs=2, type=Path, metavar=("SCHEMATIC", "LAYOUT"),
                        help="compare the values.csv of a schematic run and of a "
                             "sign-off run instead of running benches")
    parser.add_argument("--names", nargs=2, default=("a signoff sim run", "a sign-off run"),
                        metavar=("SCHEMATIC_RUN", "LAYOUT_RUN"),
                        help="how the report names the two runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    if args.runs:
        try:
            lines, only = compare_runs(args.runs[0].read_text(),
                                       args.runs[1].read_text(), read_limits())
        except (BenchError, OSError) as error:
            print(f"extracted_blocks: error: {' '.join(str(error).split())}",
                  file=sys.stderr)
            return 1
        out = args.out if args.out != REPORT else RESULTS
        out.write_text(runs_report(lines, only, *args.names, command))
        missed = [line for line in lines if not line.met]
        print(f"{len(lines)} places, {len(missed)} missed on the layout")
        return 0

    started = time.monotonic()
    try:
        limits = read_limits()
        extracted = extract(args.cells, args.work / "cells")
        counts = {cell: (check_members(text, cell), wiring(text, cell))
                  for cell, text in extracted.items()}
        netlist = args.work / "vthref.spice"
        netlist.write_text(substitute(SCHEMATIC.read_text(), extracted))
        lines = []
        for bench in args.bench:
            found = {}
            for kind in NETLISTS:
                folder = args.work / kind / bench
                text = simulate(bench, kind, folder, args.jobs,
                                netlist.resolve() if kind == "extracted" else None)
                found[kind] = read_values(text)
            lines += compare(found["schematic"], found["extracted"], limits)
    except (BenchError, SpiceError, OSError) as error:
        print(f"extracted_blocks: error: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1

    for line in sorted(lines, key=lambda line: (line.row, line.where)):
        print(f"{line.row:18} {line.where:20} {line.schematic:10g} "
              f"{line.extracted:10g}  {'met' if line.met else 'MISSED'}")
    print(f"wall time {time.monotonic() - started:.0f} s")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(rst_report(lines, args.cells, counts, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
