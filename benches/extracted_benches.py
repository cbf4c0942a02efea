# ---------------------------------------------------------------------------
# extracted_benches.py  tc and startup with the extracted generator
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))
import nodeset  # noqa: E402

from angtrim.extracted import extract, substitute  # noqa: E402
from angtrim.spice import SpiceError, bench_body, header, run  # noqa: E402

CONFIG    = ROOT / "signoff" / "vthref_sky130.toml"
SCHEMATIC = ROOT / "views" / "sky130A" / "vthref.spice"
WORK      = ROOT / "build" / "extracted_benches"
REPORT    = ROOT / "doc" / "extracted_generator.rst"
COMMAND   = "python3 benches/extracted_benches.py"

LAID_OUT   = ("ptat_generator",)
NETLISTS   = ("schematic", "extracted")
TC_CORNERS = ("tt", "sf", "ff")
CODES      = (0, 63)
SEED       = 1
MAX_JOBS   = 4

# Sign-off figure of the tc row on the schematic at tt, which the schematic
# run here must give again before its differences are trusted.
REFERENCE_CORNER = "tt"
REFERENCE_TC     = 1.629
REFERENCE_CODE   = 35
TOLERANCE        = 0.005      # ppm/°C, five steps of the printed figure

FIGURE    = re.compile(r"([a-z_]+) = (\S+)")
TC_HEAD   = ["code", "tc_ppm"]
TC_ROW    = re.compile(r"(\d+)\s+(\S+)")
UP_HEAD   = ["code", "fast_us", "slow_us", "parked"]
UP_ROW    = re.compile(r"(\d+)\s+(\S+)\s+(\S+)\s+(\S+)((?: \((?:fast|slow) never settles\))*)")
UNSETTLED = re.compile(r"\((fast|slow) never settles\)")
CHECKED   = re.compile(r"probe_check: \d+ nets inside vthref found in cells\.spice")
FOREACH   = re.compile(r"^\s*foreach\s+code\s+(.*)$", re.MULTILINE)
SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sign-off configuration
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    resistor: str
    vdd: float
    temp: float
    swept: bool               # temp and vdd come from the row's at list

    @property
    def label(self):
        if not self.swept:
            return self.corner
        return f"{self.corner}_temp_{self.temp:g}_vdd_{self.vdd:g}"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None


def load_config(path=CONFIG):
    """Benches, options, corners and rows of the sign-off configuration."""
    config = read_toml(path)
    included = config.get("include", [])
    rows = list(config.get("spec", []))
    corners = list(config.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        limits = read_toml(ROOT / name)
        rows += limits.get("spec", [])
        corners += limits.get("corner", [])

    benches = {}
    for entry in config.get("bench", []):
        if entry.get("name") in ("tc", "startup"):
            if "deck" not in entry or "post" not in entry:
                raise BenchError(f"{path}: bench {entry['name']} needs a deck and a post")
            benches[entry["name"]] = Bench(entry["name"], ROOT / entry["deck"], entry["post"])
    missing = [name for name in ("tc", "startup") if name not in benches]
    if missing:
        raise BenchError(f"{path}: no bench {', '.join(missing)}")
    options = (config.get("spice") or {}).get("options", "")
    return {"benches": benches, "options": options,
            "corners": {corner["name"]: corner for corner in corners}, "rows": rows}


def resistor_corner(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if res != cap:
        raise BenchError(f"corner {corner['name']}: res {res} and cap {cap} differ, "
                         "which the combined model set has no file for")
    return res


def point(corner, vdd=None, temp=None):
    swept = vdd is not None or temp is not None
    return Point(corner=corner["name"], process=corner["process"],
                 resistor=resistor_corner(corner),
                 vdd=float(corner["vdd"] if vdd is None else vdd),
                 temp=float(corner["temp"] if temp is None else temp), swept=swept)


def tc_points(config, names=TC_CORNERS):
    corners = config["corners"]
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise BenchError(f"no corner {', '.join(unknown)} in the limits")
    rows = [row for row in config["rows"] if row.get("figure", "").startswith("tc.")]
    if not rows:
        raise BenchError("no row judges a tc figure")
    if any("at" in row for row in rows):
        raise BenchError("a tc row has an at list, which these runs do not follow")
    return [point(corners[name]) for name in names]


def as_list(value):
    return value if isinstance(value, list) else [value]


def startup_points(config):
    """Every corner, temperature and supply that the startup rows judge."""
    rows = [row for row in config["rows"] if row.get("figure", "").startswith("startup.")]
    if not rows:
        raise BenchError("no row judges a startup figure")
    settings = {(repr(row.get("at")), repr(row.get("corners"))) for row in rows}
    if len(settings) != 1:
        raise BenchError("the startup rows differ in their at lists or corners")
    at = rows[0].get("at") or {}
    unknown = sorted(set(at) - {"temp", "vdd"})
    if unknown:
        raise BenchError(f"the startup rows set {', '.join(unknown)}, which these "
                         "runs do not follow")
    names = rows[0].get("corners") or list(config["corners"])
    points = []
    for name in names:
        corner = config["corners"][name]
        for temp, vdd in product(as_list(at.get("temp", corner["temp"])),
                                 as_list(at.get("vdd", corner["vdd"]))):
            points.append(point(corner, vdd=vdd, temp=temp))
    return points


# ---------------------------------------------------------------------------
# Netlists and decks
# ---------------------------------------------------------------------------

def deck(bench_text, where, options):
    """One run of a bench as sign-off writes it, the cells in cells.spice."""
    title = f"* run at {where.corner}, {where.vdd:g} V, {where.temp:g} C"
    if where.resistor != "typical":
        title += f", res {where.resistor}, cap {where.resistor}"
    return "\n".join([
        title,
        header(where.process, where.resistor).rstrip(),
        f".option seed={SEED} {options}".rstrip(),
        f".temp {where.temp:g}",
        f".param vdd={where.vdd:g}",
        ".include cells.spice",
        bench_text.strip(),
        ""])


def deck_codes(bench_text):
    found = FOREACH.findall(bench_text)
    if len(found) != 1:
        raise BenchError(f"the startup deck has {len(found)} code loops, expected one")
    try:
        return [int(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"unread code loop 'foreach code {found[0]}'") from None


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wiring(text, cell):
    """Capacitance from each net of one subcircuit to all its other nets."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise BenchError(f"unread capacitor line in {cell}: {line.strip()!r}")
            first, second, value = words[1], words[2], spice_number(words[3])
            if first != second:
                found[first] = found.get(first, 0.0) + value
                found[second] = found.get(second, 0.0) + value
    return found


# ---------------------------------------------------------------------------
# Post output
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Tc:
    tc_ppm: float
    trim_code: int


@dataclass(frozen=True)
class Startup:
    code: int
    fast_us: float
    slow_us: float | None     # None where the deck runs no slow ramp
    parked: int
    fast_settled: bool
    slow_settled: bool | None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def whole(text, what):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{what} is not a whole number: {text!r}")
    return int(text)


def split_output(text, head, row_pattern, names):
    """Header count, table rows and figures of a post script's output.

    Every non-blank line must be the table header, a row, a figure of
    one of the expected names or the line of benches/probe_check.py.
    """
    heads, rows, figures = 0, [], {name: [] for name in names}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        figure, row = FIGURE.fullmatch(line), row_pattern.fullmatch(line)
        if CHECKED.fullmatch(line):
            continue
        if line.split() == head:
            heads += 1
        elif figure:
            if figure.group(1) not in figures:
                raise BenchError(f"unexpected figure {figure.group(1)!r} in line {line!r}")
            figures[figure.group(1)].append(figure.group(2))
        elif row:
            rows.append(row)
        else:
            raise BenchError(f"unparsed line {line!r}")
    if heads != 1:
        raise BenchError(f"{heads} table headers '{' '.join(head)}', expected one")
    return rows, figures


def one(figures, name):
    found = figures[name]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name}, expected one")
    return found[0]


def tc_figures(text):
    """tc_ppm and trim_code from the output of benches/tc_post.py."""
    rows, figures = split_output(text, TC_HEAD, TC_ROW, ("tc_ppm", "trim_code"))
    table = {}
    for row in rows:
        code = whole(row.group(1), "a table code")
        if code in table:
            raise BenchError(f"code {code} appears twice in the table")
        table[code] = number(row.group(2), f"tc_ppm of code {code}")
    found = Tc(tc_ppm=number(one(figures, "tc_ppm"), "tc_ppm"),
               trim_code=whole(one(figures, "trim_code"), "trim_code"))
    if found.trim_code not in table:
        raise BenchError(f"trim_code {found.trim_code} has no row in the table")
    if table[found.trim_code] != found.tc_ppm:
        raise BenchError(f"tc_ppm {found.tc_ppm} differs from the row of code "
                         f"{found.trim_code} ({table[found.trim_code]})")
    return found


def startup_figures(text, codes=CODES):
    """Start-up figures of every code of benches/startup_post.py's table.

    The given codes must be among them. A dash in the slow column marks a
    code without a slow ramp.
    """
    names = ("t_start_us", "t_start_slow_us", "parked")
    rows, figures = split_output(text, UP_HEAD, UP_ROW, names)
    table = []
    for row in rows:
        code = whole(row.group(1), "a table code")
        marks = UNSETTLED.findall(row.group(5))
        if len(set(marks)) != len(marks):
            raise BenchError(f"code {code}: a ramp is marked twice in {row.group(0)!r}")
        parked = whole(row.group(4), f"parked of code {code}")
        if parked not in (0, 1):
            raise BenchError(f"parked of code {code} is {parked}, not 0 or 1")
        slow = row.group(3) != "-"
        if not slow and "slow" in marks:
            raise BenchError(f"code {code}: a slow ramp that was not run is marked in "
                             f"{row.group(0)!r}")
        table.append(Startup(code=code,
                             fast_us=number(row.group(2), f"fast_us of code {code}"),
                             slow_us=number(row.group(3), f"slow_us of code {code}")
                             if slow else None,
                             parked=parked, fast_settled="fast" not in marks,
                             slow_settled="slow" not in marks if slow else None))

    # The figures repeat the table's columns in its order.
    columns = {"t_start_us": [each.fast_us for each in table],
               "t_start_slow_us": [each.slow_us for each in table
                                   if each.slow_us is not None],
               "parked": [float(each.parked) for each in table]}
    for name, column in columns.items():
        values = [number(value, name) for value in figures[name]]
        if len(values) != len(column):
            raise BenchError(f"{len(values)} lines of {name} for {len(column)} table rows")
        if values != column:
            raise BenchError(f"the {name} lines do not follow the table")

    by_code = {}
    for each in table:
        if each.code in by_code:
            raise BenchError(f"code {each.code} appears twice in the table")
        by_code[each.code] = each
    missing = [str(code) for code in codes if code not in by_code]
    if missing:
        raise BenchError(f"no start-up figures of code {', '.join(missing)}")
    return by_code


PARSERS = {"tc": tc_figures, "startup": startup_figures}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    netlist: str
    bench: str
    where: Point

    @property
    def name(self):
        return f"{self.netlist} {self.bench} {self.where.label}"


def post(command, folder, where):
    """The bench's post script in the project root, as sign-off calls it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=where.corner,
                       SIGNOFF_PROCESS=where.process, SIGNOFF_VDD=f"{where.vdd:g}",
                       SIGNOFF_TEMP=f"{where.temp:g}", SIGNOFF_SEED=str(SEED))

    # python3 of the post command must be the checkout's own.
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent),
                                           environment.get("PATH", "")])
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        reason = (result.stderr or result.stdout).strip().splitlines()
        raise BenchError(f"post script exited {result.returncode} in {folder}: "
                         f"{reason[-1] if reason else 'no output'}")
    return result.stdout


def simulate(job, cells, bench, bench_text, options, work):
    """One ngspice run and its post script, in a folder of its own."""
    folder = Path(work) / job.netlist / job.bench / job.where.label

    # tc_post.py judges every tc_code_N file of the folder, so nothing of
    # an earlier run may stay.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)

    started = time.monotonic()
    run(deck(bench_text, job.where, options), folder)
    output = post(bench.post, folder, job.where)
    try:
        found = PARSERS[job.bench](output)
    except BenchError as error:
        raise BenchError(f"{folder}/post.log: {error}") from None
    return found, time.monotonic() - started


def run_all(jobs, texts, config, bodies, work, workers):
    """Every job on at most `workers` ngspice processes at once."""
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, job, texts[job.netlist],
                               config["benches"][job.bench], bodies[job.bench],
                               config["options"], work): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                results[job], wall_s = future.result()
                print(f"done    {job.name:<44} {wall_s:7.1f} s", flush=True)
            except (BenchError, SpiceError, OSError) as error:
                reason = " ".join(str(error).split())
                errors.append(f"{job.name}: {reason}")
                print(f"failed  {job.name}: {reason}", flush=True)
    return results, errors


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Difference:
    value: float
    verdict: str

    def text(self, digits):
        if self.verdict == "same":
            return "same"
        return f"{self.value:+.{digits}f} {self.verdict}"


def difference(schematic, extracted):
    """Extracted minus schematic, for a figure that is better when lower."""
    value = extracted - schematic
    verdict = "better" if value < 0 else "worse" if value > 0 else "same"
    return Difference(value, verdict)


def code_shift(schematic, extracted):
    shift = extracted - schematic
    return "same" if shift == 0 else f"{shift:+d}"


def check_reproduction(found, reference=REFERENCE_TC, code=REFERENCE_CODE,
                       tolerance=TOLERANCE):
    """The schematic tc figure at tt against sign-off's."""
    if found is None:
        raise BenchError(f"no schematic tc figure at {REFERENCE_CORNER}")
    if found.trim_code != code:
        raise BenchError(f"the schematic at {REFERENCE_CORNER} chose code {found.trim_code}, "
                         f"sign-off code {code}")
    if round(abs(found.tc_ppm - reference), 9) > tolerance:
        raise BenchError(f"the schematic at {REFERENCE_CORNER} gives {found.tc_ppm:.3f} "
                         f"ppm/°C, sign-off {reference:.3f} ppm/°C (within {tolerance:g})")


def ramp_cells(schematic, extracted, ramp):
    time_s = f"{ramp}_us"
    settled = f"{ramp}_settled"

    def shown(figure):
        value = getattr(figure, time_s)
        if value is None:
            return "not run"
        return f"{value:.2f}" if getattr(figure, settled) else f"not settled ({value:.0f})"

    if getattr(schematic, settled) and getattr(extracted, settled):
        change = difference(getattr(schematic, time_s), getattr(extracted, time_s)).text(2)
    else:
        change = "n/a"
    return [shown(schematic), shown(extracted), change]


def tc_rows(results, points):
    rows = []
    for where in points:
        schematic = results[Job("schematic", "tc", where)]
        extracted = results[Job("extracted", "tc", where)]
        rows.append([where.corner, f"{schematic.tc_ppm:.3f}", f"{extracted.tc_ppm:.3f}",
                     difference(schematic.tc_ppm, extracted.tc_ppm).text(3),
                     str(schematic.trim_code), str(extracted.trim_code),
                     code_shift(schematic.trim_code, extracted.trim_code)])
    return rows


def startup_rows(results, points, codes=CODES):
    rows = []
    for where in points:
        schematic = results[Job("schematic", "startup", where)]
        extracted = results[Job("extracted", "startup", where)]
        for code in codes:
            before, after = schematic[code], extracted[code]
            rows.append([where.corner, f"{where.vdd:g}", str(code),
                         *ramp_cells(before, after, "fast"),
                         *ramp_cells(before, after, "slow"),
                         f"{before.parked} / {after.parked}"])
    return rows


def findings(results, tc_at, startup_at, codes=CODES):
    """Sentences on codes that moved and start-ups that failed."""
    lines = []
    moved = [f"{where.corner} ({results[Job('schematic', 'tc', where)].trim_code} to "
             f"{results[Job('extracted', 'tc', where)].trim_code})" for where in tc_at
             if results[Job("schematic", "tc", where)].trim_code
             != results[Job("extracted", "tc", where)].trim_code]
    if moved:
        lines.append(f"The chosen code moved at {', '.join(moved)}.")
    else:
        lines.append("The chosen code is the same on both netlists at every corner.")

    failed = []
    for where, netlist, code in product(startup_at, NETLISTS, codes):
        figure = results[Job(netlist, "startup", where)][code]
        if figure.parked or not figure.fast_settled or figure.slow_settled is False:
            failed.append(f"{netlist} {where.corner} {where.vdd:g} V code {code}")
    if failed:
        lines.append(f"A start-up failed (parked, or vref never settled) in "
                     f"{', '.join(failed)}.")
    else:
        lines.append("Every start-up settled and none was left parked.")
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

TC_HEADS = ["Corner", "TC schematic (ppm/°C)", "TC extracted (ppm/°C)", "TC difference",
            "Code schematic", "Code extracted", "Code shift"]
UP_HEADS = ["Corner", "VDD (V)", "Code", "Fast schematic (µs)", "Fast extracted (µs)",
            "Fast difference", "Slow schematic (µs)", "Slow extracted (µs)",
            "Slow difference", "Parked schematic / extracted"]


def text_table(heads, rows):
    widths = [max(len(str(row[column])) for row in [heads, *rows])
              for column in range(len(heads))]
    return "\n".join("  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths))
                     .rstrip() for row in [heads, *rows])


def rst_table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def rst_report(context, command=COMMAND):
    tc_at, startup_at = context["tc_at"], context["startup_at"]
    added, removed = context["added"], context["removed"]
    temps = sorted({where.temp for where in startup_at})
    vdds = sorted({where.vdd for where in startup_at})
    corners = list(dict.fromkeys(where.corner for where in startup_at))
    net_lines = [
        f"Before the runs, each of the {context['probed']} nets inside vthref that the "
        "two benches probe or hold by nodeset (xdut.xptat.n2v among them) was found in "
        "both netlists, because ngspice gives a net that a netlist lacks a floating "
        "node of its own and would then probe or hold nothing without a message."]
    net_lines.append(f"The extracted ptat_generator adds {added} nets that the schematic "
                     "lacks, none of them probed or held.")
    if removed:
        net_lines.append(f"It lacks {removed} nets of the schematic, none of them probed "
                         "or held.")
    else:
        net_lines.append("Every net of the schematic is also a net of the extracted "
                         "netlist.")
    net_lines.append(f"The wiring capacitance of the extracted block is "
                     f"{context['n2v_ff']:.0f} fF on n2v and {context['gates_ff']:.0f} fF "
                     "on tg0 to tg5 together, which the trim switches join to n2v as the "
                     "code rises.")
    lines = [
        f".. Generated by benches/extracted_benches.py with '{command}'. Do not edit.",
        "",
        "The tc and startup benches were run on two netlists of vthref. The schematic "
        "netlist is the committed view views/sky130A/vthref.spice, which sign-off "
        "simulates under --schematic. The extracted netlist is the same view with "
        "ptat_generator replaced by the subcircuit that ``signoff extract`` writes from "
        "its layout, with the wiring capacitance of its nets and the junctions of its "
        "drawn devices. Every other block stays a schematic. Each run is its own ngspice "
        "process in its own folder, with one thread, the kit's spinit, the combined "
        f"model set of its corner and {context['options']}, and its figures are those "
        "that the bench's post script prints, as sign-off runs them.",
        "",
        " ".join(net_lines),
        "",
        "The tc bench searches the trim code of least box TC from -40 °C to 125 °C at "
        "the supply of each corner. Its figures at tt, sf and ff are given in the table "
        "below. Each difference is the extracted figure minus the schematic one, so a "
        "negative TC difference is an improvement. The schematic figure at tt must be "
        f"within {TOLERANCE:g} ppm/°C of the sign-off figure of {REFERENCE_TC:.3f} "
        f"ppm/°C at code {REFERENCE_CODE}.",
        "",
        *rst_table(TC_HEADS, tc_rows(context["results"], tc_at)),
        "",
        "The startup bench ramps VDD from 0 V in 10 µs (fast) and in 1 ms (slow) and "
        "reports the time until vref stays within 1 % of its operating point. It was "
        f"run at {' and '.join(f'{temp:g}' for temp in temps)} °C and at "
        f"{' V and '.join(f'{vdd:g}' for vdd in vdds)} V at the corners "
        f"{', '.join(corners)}, as the startup rows require. The deck runs the fast "
        f"ramp at the codes {', '.join(str(code) for code in context['deck_codes'])} "
        "and the slow ramp at the first of them, the nominal code, and every code is "
        "given in the table below. "
        "A positive difference is a slower start-up. Parked is 1 when a ramp leaves "
        "the block at zero current or a loop below half its current.",
        "",
        *rst_table(UP_HEADS, startup_rows(context["results"], startup_at,
                                          context["deck_codes"])),
        "",
        " ".join(findings(context["results"], tc_at, startup_at, context["deck_codes"])),
        ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def prepare(work):
    """Configuration, netlists and bench texts, checked before any run."""
    config = load_config()
    tc_at, startup_at = tc_points(config), startup_points(config)
    bodies = {name: bench_body(bench.deck, inline=True)
              for name, bench in config["benches"].items()}
    codes = deck_codes(bodies["startup"])
    absent = [str(code) for code in CODES if code not in codes]
    if absent:
        raise BenchError(f"the startup deck does not run code {', '.join(absent)}")

    stale = nodeset.stale_files(SCHEMATIC)
    if stale:
        raise BenchError(f"{', '.join(stale)} do not match {nodeset.source_name(SCHEMATIC)}; "
                         f"run {nodeset.COMMAND}")

    schematic = SCHEMATIC.read_text()
    cells = Path(work) / "cells"
    extracted = extract(list(LAID_OUT), cells)
    texts = {"schematic": schematic, "extracted": substitute(schematic, extracted)}

    for (netlist, text), (bench, body) in product(texts.items(), bodies.items()):
        missing = nodeset.missing_probes(body, text)
        if missing:
            raise BenchError(f"the {netlist} netlist lacks {', '.join(missing)}, which "
                             f"the {bench} bench probes or holds")

    before = nodeset.instance_nets(texts["schematic"])
    after = nodeset.instance_nets(texts["extracted"])
    capacitance = wiring(extracted["ptat_generator"], "ptat_generator")
    return {"config": config, "tc_at": tc_at, "startup_at": startup_at,
            "bodies": bodies, "texts": texts, "deck_codes": codes,
            "options": config["options"] or "the default options",
            "probed": len(set().union(*(nodeset.probed(body) for body in bodies.values()))),
            "added": len(after - before), "removed": len(before - after),
            "n2v_ff": 1e15 * capacitance.get("n2v", 0.0),
            "gates_ff": 1e15 * sum(capacitance.get(f"tg{bit}", 0.0) for bit in range(6))}


def jobs_of(context):
    # longest runs first, so that the last ones to finish are short
    jobs = [Job(netlist, "startup", where)
            for netlist, where in product(reversed(NETLISTS), context["startup_at"])]
    jobs += [Job(netlist, "tc", where)
             for netlist, where in product(reversed(NETLISTS), context["tc_at"])]
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="extracted_benches", description="tc and startup of vthref, schematic "
                                              "against the extracted ptat_generator.")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS,
                        help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    started = time.monotonic()
    try:
        context = prepare(args.work)
    except (BenchError, SpiceError, nodeset.NodesetError, OSError) as error:
        print(f"extracted_benches: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    jobs = jobs_of(context)
    print(f"{len(jobs)} runs, {args.jobs} at once, in {args.work}", flush=True)
    results, errors = run_all(jobs, context["texts"], context["config"],
                              context["bodies"], args.work, args.jobs)
    context["results"] = results
    if errors:
        for line in errors:
            print(f"extracted_benches: error: {line}", file=sys.stderr)
        return 1

    print()
    print(text_table(TC_HEADS, tc_rows(results, context["tc_at"])))
    print()
    print(text_table(UP_HEADS, startup_rows(results, context["startup_at"],
                                            context["deck_codes"])))
    print()
    for line in findings(results, context["tc_at"], context["startup_at"],
                         context["deck_codes"]):
        print(line)
    print(f"wall time {time.monotonic() - started:.0f} s")

    reference = next(where for where in context["tc_at"] if where.corner == REFERENCE_CORNER)
    try:
        check_reproduction(results.get(Job("schematic", "tc", reference)))
    except BenchError as error:
        print(f"extracted_benches: error: {error}", file=sys.stderr)
        return 1

    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(rst_report(context, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
