# ---------------------------------------------------------------------------
# tc_cost.py  time per temperature point of the tc sweep
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))
import nodeset  # noqa: E402

from angtrim.blockspec import BlockError, read_block_file  # noqa: E402
from angtrim.extracted import extract, substitute  # noqa: E402
from angtrim.spice import OPTIONS, SpiceError, bench_body, header, run  # noqa: E402

DECK      = ROOT / "benches" / "tc.sp"
BLOCK     = ROOT / "blocks" / "sky130A" / "vthref.yaml"
SCHEMATIC = ROOT / "views" / "sky130A" / "vthref.spice"
WORK      = ROOT / "build" / "tc_cost"
REPORT    = ROOT / "doc" / "tc_cost.rst"
COMMAND   = "python3 benches/tc_cost.py"

LAID_OUT  = ("vth_extractor", "startup")
NETLISTS  = ("schematic", "extracted")
PROCESS   = "tt"
VDD       = 3.3
ROOM      = 27.0
START     = -40.0
STOP      = 125.0
STEP      = 5.0
SWEEP     = f"dc temp {START:g} {STOP:g} {STEP:g}"
POINTS    = round((STOP - START) / STEP) + 1
MARK      = "tc_cost:"
STEPPING  = re.compile(r"note: starting .*stepping", re.IGNORECASE)

# Log lines of each marked section, in the wording of rusage and of the dc
# and print commands. Every one must be found exactly once in its section.
NUMBER  = r"([-+0-9.eE]+)"
SINCE   = rf"elapsed time since last call \(seconds\) = {NUMBER}"
FIGURES = {
    "loaded":  {"load_s":           rf"Total elapsed time \(seconds\) = {NUMBER}"},
    "solved":  {"first_s":          SINCE,
                "first_iterations": rf"Total iterations = {NUMBER}"},
    "nodeset": {"reload_s":         SINCE},
    "sweep":   {"rows":             rf"No\. of Data Rows : {NUMBER}"},
    "swept":   {"sweep_s":          SINCE,
                "analysis_s":       rf"Total analysis time \(seconds\) = {NUMBER}",
                "iterations":       rf"Total iterations = {NUMBER}",
                "equations":        rf"Circuit Equations = {NUMBER}",
                "vector":           rf"length\(v\(vref\)\) = {NUMBER}"},
    "room":    {"vref":             rf"v\(vref\) = {NUMBER}"},
}
COUNTS = ("first_iterations", "rows", "iterations", "equations", "vector")


class CostError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    points: int
    load_s: float             # start of ngspice to the nodeset step
    first_s: float            # first point without a nodeset
    first_iterations: int
    reload_s: float           # reset and the trim code
    sweep_s: float
    analysis_s: float
    iterations: int
    equations: int
    vref: float
    wall_s: float             # the whole ngspice process
    stepping: int             # gmin or source stepping starts, whole run

    @property
    def per_point_s(self):
        return self.sweep_s / self.points


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def nominal(path=BLOCK):
    """Nominal code and trim bits of vthref."""
    try:
        data = read_block_file(path)
    except BlockError as error:
        raise CostError(str(error)) from None
    bits = data.get("trim_bits")
    code = (data.get("params") or {}).get("nominal_code")
    for name, value in (("trim_bits", bits), ("params.nominal_code", code)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise CostError(f"{path}: key '{name}' must be a whole number, got {value!r}")
    if bits < 1 or code >= 2 ** bits:
        raise CostError(f"{path}: nominal code {code} is not a code of {bits} bits")
    return code, bits


def held_nets(schematic=SCHEMATIC):
    """Nets of the nodeset files, once they are shown to match the schematic."""
    stale = nodeset.stale_files(schematic)
    if stale:
        raise CostError(f"{', '.join(stale)} do not match {nodeset.source_name(schematic)}; "
                        f"run {nodeset.COMMAND}")
    return nodeset.held_nets(Path(schematic).read_text())


def missing_nets(text, held):
    """Held nets that the netlist lacks.

    The nodeset ties each net through a resistor, and ngspice makes a new,
    floating node for a net that the netlist lacks. Such a net is then held
    without effect and without a message, so it is looked for here.
    """
    present = nodeset.instance_nets(text)
    return [net for net in held if net not in present]


def by_instance(found):
    count = {}
    for net in sorted(found):
        instance = net.split(".")[1]
        count[instance] = count.get(instance, 0) + 1
    return count


def changed_nets(schematic, extracted):
    """Nets that the extraction adds and those it removes, counted by instance."""
    before, after = nodeset.instance_nets(schematic), nodeset.instance_nets(extracted)
    return by_instance(after - before), by_instance(before - after)


def laid_out(schematic, folder):
    """The schematic with the extracted blocks in place of their own."""
    return substitute(schematic, extract(list(LAID_OUT), folder))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(cells, code, bits, bench=DECK):
    """The tc bench at one code, timed by ngspice around its sweep.

    The circuit and the nodeset step are those of the bench. The reset
    before the sweep starts the circuit's counts afresh, so the iterations
    and analysis time logged after it are the sweep's alone.
    """
    body = bench_body(bench)
    circuit, found, control = body.partition("\n.control\n")
    if not found:
        raise CostError(f"{Path(bench).name} has no .control block")
    lines = [line.strip() for line in control.splitlines()]
    if SWEEP not in lines:
        raise CostError(f"{Path(bench).name} does not run '{SWEEP}'")
    if "reset" not in lines or lines.index("reset") > lines.index(SWEEP):
        raise CostError(f"{Path(bench).name} takes no nodeset before its sweep")
    step = lines[:lines.index("reset")]
    trim = [f"alter et{bit} gain = {code >> bit & 1}" for bit in range(bits)]
    return "\n".join([
        f"* tc_cost  tc sweep of vthref at code {code}",
        header(PROCESS).rstrip(),
        f".option {OPTIONS}",
        f".temp {ROOM:g}",
        f".param vdd={VDD:g}",
        f'.include "{cells}"',
        circuit.strip(),
        "",
        ".control",
        f"echo {MARK} loaded",
        # the first cputime prints nothing and starts the clock of the next
        "rusage totalcputime cputime",
        *step,
        f"echo {MARK} solved",
        "rusage cputime totiter",
        "reset",
        *trim,
        f"echo {MARK} nodeset",
        "rusage cputime",
        f"echo {MARK} sweep",
        SWEEP,
        f"echo {MARK} swept",
        "rusage cputime time totiter equations",
        "print length(v(vref))",
        f"dc temp {ROOM:g} {ROOM:g} 1",
        f"echo {MARK} room",
        "print v(vref)",
        ".endc",
        ".end",
        ""])


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def sections(log):
    """Lines of the log after each marker, up to the next one."""
    found, current = {}, None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith(MARK):
            current = line[len(MARK):].strip()
            if current not in FIGURES:
                raise CostError(f"unknown section '{current}' in the log")
            if current in found:
                raise CostError(f"section '{current}' appears twice in the log")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    order = [name for name in FIGURES if name in found]
    if order != list(found):
        raise CostError(f"log sections out of order: {', '.join(found)}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CostError(f"log has no section {', '.join(missing)}")
    return found


def figures(log):
    """Figures of one run's log, by name."""
    found = {}
    for section, lines in sections(log).items():
        for name, pattern in FIGURES[section].items():
            matches = [re.fullmatch(pattern, line) for line in lines]
            matches = [match for match in matches if match]
            if len(matches) != 1:
                raise CostError(f"{len(matches)} lines for {name} in section "
                                f"'{section}' of the log, expected one")
            try:
                value = float(matches[0].group(1))
            except ValueError:
                raise CostError(f"{name} is not a number: {matches[0].group(0)}") from None
            if not math.isfinite(value) or (value < 0 and name != "vref"):
                raise CostError(f"{name} is not a time or count: {matches[0].group(0)}")
            if name in COUNTS:
                if value != int(value):
                    raise CostError(f"{name} is not a whole number: {matches[0].group(0)}")
                value = int(value)
            found[name] = value
    return found


def check_points(found, expected=POINTS):
    """Points of the sweep, as ngspice counts them and as the vector holds them."""
    rows, vector = found["rows"], found["vector"]
    if rows != vector:
        raise CostError(f"ngspice reports {rows} sweep points but v(vref) holds {vector}")
    if rows != expected:
        raise CostError(f"the sweep has {rows} points, expected {expected} "
                        f"({START:g} to {STOP:g} °C in {STEP:g} °C steps)")
    return rows


def result(name, log, wall_s):
    found = figures(log)
    points = check_points(found)
    for key in ("rows", "vector"):
        del found[key]
    return Run(name=name, points=points, wall_s=wall_s,
               stepping=sum(1 for line in log.splitlines() if STEPPING.search(line)),
               **found)


def measure(name, text, folder, code, bits):
    """One ngspice run of the tc sweep on a netlist, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "vthref.spice"
    cells.write_text(text)
    started = time.monotonic()
    log = run(deck(cells.resolve(), code, bits), folder)
    return result(name, log, time.monotonic() - started)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def text_report(runs):
    lines = [f"{'netlist':<10} {'points':>6} {'sweep_s':>8} {'ms_point':>9} "
             f"{'load_s':>7} {'wall_s':>7} {'stepping':>8} {'vref_27':>9}"]
    for each in runs:
        lines.append(f"{each.name:<10} {each.points:6d} {each.sweep_s:8.3f} "
                     f"{1e3 * each.per_point_s:9.2f} {each.load_s:7.3f} "
                     f"{each.wall_s:7.2f} {each.stepping:8d} {each.vref:9.6f}")
    return "\n".join(lines)


def table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def counted(found):
    return ", ".join(f"{number} in {instance}" for instance, number in found.items())


def net_sentences(held, added, removed):
    lines = [f"Each of the {len(held)} nets that the nodeset holds is a net of both "
             "netlists. This is checked before the runs, because ngspice gives a net "
             "that the netlist lacks a floating node of its own, and the nodeset would "
             "then hold nothing there without a message."]
    if added:
        lines.append(f"The extracted blocks add {sum(added.values())} nets that the "
                     f"schematic lacks ({counted(added)}), and the nodeset leaves them "
                     "free.")
    if removed:
        lines.append(f"{sum(removed.values())} nets of the schematic are missing from "
                     f"the extracted netlist ({counted(removed)}), and none of them is "
                     "held.")
    else:
        lines.append("Every net of the schematic is also a net of the extracted netlist.")
    return " ".join(lines)


def rst_report(runs, code, held, added, removed, command=COMMAND):
    by_name = {each.name: each for each in runs}
    if sorted(by_name) != sorted(NETLISTS):
        raise CostError(f"the report needs the runs {', '.join(NETLISTS)}")
    schematic, extracted = by_name["schematic"], by_name["extracted"]
    ratio = extracted.per_point_s / schematic.per_point_s
    shift = 1e3 * (extracted.vref - schematic.vref)
    title = "vthref tc sweep cost, sky130A"
    rule = "=" * (len(title) + 4)
    lines = [
        f".. Generated by benches/tc_cost.py with '{command}'. Do not edit.",
        "",
        rule,
        title,
        rule,
        "",
        "1. Runs",
        "=======",
        "",
        f"The tc bench holds the solution at {START:g} °C as the nodeset of its sweep "
        f"and then sweeps vthref from {START:g} °C to {STOP:g} °C in {STEP:g} °C steps "
        f"({POINTS} points) at each trim code of its search. Each run below is that "
        f"nodeset step and one sweep at {PROCESS}, {VDD:g} V and the nominal code "
        f"{code}, with reltol = 1e-5 and the combined model set. Each run is its own "
        "ngspice process in its own folder, with one thread and the kit's spinit, "
        "which selects the hsa mode that sign-off runs under.",
        "",
        "The schematic run simulates the committed view views/sky130A/vthref.spice. "
        "The extracted run simulates the same view with vth_extractor and startup "
        "replaced by the subcircuits that ``signoff extract`` writes from their layouts, "
        "parasitic capacitances included. Every other block stays a schematic.",
        "",
        "2. Cost per point",
        "=================",
        "",
        "The sweep figures are given in the table below. The sweep time is the wall "
        f"time across the ``{SWEEP}`` command as ngspice's rusage reports it, and the "
        "time per point is that time divided by the points of the sweep. The "
        "analysis time is the time that ngspice counts for the sweep itself. The "
        "point count is the one that ngspice logs, and it must equal the length of "
        f"the v(vref) vector. Vref at {ROOM:g} °C comes from a one-point sweep after "
        "the timed one.",
        "",
        *table(["Netlist", "Points", "Sweep (s)", "Analysis (s)", "Per point (ms)",
                "Iterations per point", f"Vref at {ROOM:g} °C (V)"],
               [[each.name, each.points, f"{each.sweep_s:.3f}",
                 f"{each.analysis_s:.3f}", f"{1e3 * each.per_point_s:.2f}",
                 f"{each.iterations / each.points:.1f}", f"{each.vref:.6f}"]
                for each in runs]),
        "",
        f"A point of the extracted run takes {ratio:.2f} times the time of a point of "
        f"the schematic run. Vref at {ROOM:g} °C of the extracted run differs from "
        f"that of the schematic run by {shift:+.3f} mV.",
        "",
        "3. Time outside the sweep",
        "=========================",
        "",
        "The time of each run outside the sweep is given in the table below. The "
        "loading time runs from the start of ngspice to the nodeset step and covers "
        "the deck, the model files and the expansion of the subcircuits. The first "
        "point is solved without a nodeset. The reset re-loads the circuit before "
        "the sweep, so it costs a second loading. The whole run is the time of the "
        "ngspice process. Starts of gmin or source stepping are counted over the "
        "whole run, because ngspice writes these notes apart from the rest of the "
        "log, and the iterations of the first point show where they fall.",
        "",
        *table(["Netlist", "Equations", "Loading (s)", "First point (s)",
                "First point iterations", "Reset (s)", "Whole run (s)",
                "Stepping starts"],
               [[each.name, each.equations, f"{each.load_s:.3f}", f"{each.first_s:.3f}",
                 each.first_iterations, f"{each.reload_s:.3f}", f"{each.wall_s:.2f}",
                 each.stepping] for each in runs]),
        "",
        "4. Nodeset",
        "==========",
        "",
        net_sentences(held, added, removed),
        ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="tc_cost", description="Time per point of the tc sweep, schematic "
                                    "against the extracted vth_extractor and startup.")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        code, bits = nominal()
        held = held_nets()
        schematic = SCHEMATIC.read_text()
        texts = {"schematic": schematic,
                 "extracted": laid_out(schematic, args.work / "cells")}
        for name, text in texts.items():
            missing = missing_nets(text, held)
            if missing:
                raise CostError(f"the {name} netlist lacks {len(missing)} nets of the "
                                f"nodeset: {', '.join(missing)}")
        added, removed = changed_nets(schematic, texts["extracted"])
        runs = [measure(name, text, args.work / name, code, bits)
                for name, text in texts.items()]
        command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
        report = rst_report(runs, code, held, added, removed, command)
    except (CostError, SpiceError, nodeset.NodesetError, OSError) as error:
        reason = " ".join(str(error).split())
        print(f"tc_cost: error: {reason}", file=sys.stderr)
        return 1

    print(text_report(runs))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
