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
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from angtrim.extracted import check_members, extract, substitute  # noqa: E402
from angtrim.spice import SpiceError  # noqa: E402

CONFIG    = "signoff/vthref_sky130.toml"
SCHEMATIC = ROOT / "views" / "sky130A" / "vthref.spice"
WORK      = ROOT / "build" / "extracted_blocks"
REPORT    = ROOT / "doc" / "extracted_blocks.rst"
COMMAND   = "python3 benches/extracted_blocks.py"
VARIABLE  = "vthref_netlist"

LAID_OUT  = ("opamp", "bias_distribution")
BENCHES   = ("stability", "loadstep")
NETLISTS  = ("schematic", "extracted")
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


# ---------------------------------------------------------------------------
# Rows and their figures
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None


def read_limits(path=ROOT / CONFIG):
    """Limit of every row of the configuration and its included limits,
    by row name."""
    data = read_toml(path)
    included = data.get("include", [])
    rows = list(data.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += read_toml(ROOT / name).get("spec", [])
    limits = {}
    for row in rows:
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            continue
        limits[row["name"]] = Limit(row["name"], float(row[senses[0]]),
                                    senses[0], row.get("unit", ""))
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


def wiring(text):
    """Total wiring capacitance of one extracted subcircuit in fF."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4:
            try:
                total += float(words[3])
            except ValueError:
                raise BenchError(f"unread capacitor line {line.strip()!r}") from None
    return total * 1e15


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
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        limits = read_limits()
        extracted = extract(args.cells, args.work / "cells")
        counts = {cell: (check_members(text, cell), wiring(text))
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
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(rst_report(lines, args.cells, counts, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
