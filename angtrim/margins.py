# ---------------------------------------------------------------------------
# margins.py  junction cost and trim range of vthref
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import circuit
from .blockspec import BlockError
from .kit import load_kit
from .spice import (MODEL_SETS, OPTIONS, PROCESSES, RESISTOR, SpiceError,
                    header, netlist, run)
from .study import POINTS, VDD, sweep_deck
from .trim import (TrimError, box_tc_ppm, coarse_codes, fine_codes,
                   read_sweep, select_code)

LOCKED = ("tt", "ss", "ff", "sf", "fs")
RESISTORS = ("typical", "high", "low")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
JUNCTION = re.compile(r"^(ad|as|pd|ps)=")
REPORTED = (-40.0, 27.0, 125.0)
HOT = 125.0
MARGIN = 4


class MarginError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist with the set of every MOS instance
# ---------------------------------------------------------------------------

def grouped_netlist(changes=None, folder=None):
    """The vthref netlist, the block/set of every MOS instance, and the trim bits.

    Keys of the groups are (subcircuit, instance name).
    """
    groups = {}
    bits = {}

    class Recorder(circuit.Writer):
        def __init__(self, kit, block):
            super().__init__(kit, block)
            bits[block.cell] = block.trim_bits

        def mos(self, member, d, g, s, b):
            text = super().mos(member, d, g, s, b)
            self._note(self.circuit.member(member)[0].name, text)
            return text

        def unit(self, set_name, name, units, d, g, s, b):
            text = super().unit(set_name, name, units, d, g, s, b)
            self._note(set_name, text)
            return text

        def _note(self, set_name, text):
            for line in text.splitlines():
                groups[(self.circuit.cell, line.split()[0])] = f"{self.circuit.cell}/{set_name}"

    text = netlist("vthref", changes=changes, folder=folder, writer=Recorder)
    if "vthref" not in bits:
        raise MarginError("the vthref netlist rendered without its top cell")
    return text, groups, bits["vthref"]


def mos_models(kit="sky130A"):
    data = load_kit(kit)
    return {data.device(kind)["model"] for kind in ("nmos", "pmos")}


def other_models(kit="sky130A"):
    return {load_kit(kit).device("res")["model"]}


# ---------------------------------------------------------------------------
# Junction removal
# ---------------------------------------------------------------------------

def strip_junctions(text, keep=(), mos=None, others=None):
    """The netlist with ad, as, pd and ps removed from every MOS instance
    but those in `keep`, given as (subcircuit, instance name).

    Every MOS line must carry each of the four exactly once, so a netlist
    that never had them fails here rather than showing no cost.
    """
    mos = mos_models() if mos is None else set(mos)
    others = other_models() if others is None else set(others)
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+"):
            raise MarginError(f"line {number}: continuation lines are not handled")
    cells = {line.split()[1] for line in lines
             if line.split()[:1] == [".subckt"] and len(line.split()) > 1}
    keep = set(keep)
    found = set()
    cell = None
    result = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        first = fields[0].lower() if fields else ""
        if first == ".subckt":
            cell = fields[1]
        elif first == ".ends":
            cell = None
        elif first.startswith("m"):
            raise MarginError(f"line {number}: MOS element lines are not handled "
                              f"({fields[0]})")
        elif first.startswith("x"):
            if len(fields) > 5 and fields[5] in mos:
                names = sorted(JUNCTION.match(item).group(1) for item in fields
                               if JUNCTION.match(item))
                if names != sorted(JUNCTION_KEYS):
                    raise MarginError(f"line {number}: MOS instance {fields[0]} has "
                                      f"junction fields {names or 'none'}, expected "
                                      f"each of {', '.join(JUNCTION_KEYS)} once")
                found.add((cell, fields[0]))
                if (cell, fields[0]) not in keep:
                    line = " ".join(item for item in fields if not JUNCTION.match(item))
            elif not (fields[-1] in cells or others & set(fields)):
                raise MarginError(f"line {number}: instance {fields[0]} is neither a "
                                  f"MOS device, a resistor nor a subcircuit of the "
                                  f"netlist")
        result.append(line)
    if not found:
        raise MarginError("the netlist holds no MOS instance")
    unknown = sorted(keep - found)
    if unknown:
        cell, name = unknown[0]
        raise MarginError(f"instance {name} of {cell} to keep is not a MOS "
                          f"instance of the netlist")
    return "\n".join(result) + "\n"


def check_groups(text, groups):
    """Every MOS instance of the netlist has a set, and every set an instance."""
    everything = strip_junctions(text, keep=groups)
    if everything.splitlines() != text.splitlines():
        raise MarginError("some MOS instances of the netlist belong to no set")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def sweep_codes(cells, bits, process, resistor, models, codes, folder):
    """Temperature sweep of vref for each code, as (temps, values)."""
    run(sweep_deck(cells, process, resistor, models, codes, bits), folder)
    results = {}
    for code in codes:
        data = read_sweep(Path(folder) / f"tc_code_{code}", POINTS)
        if data is None:
            raise MarginError(f"the sweep of code {code} did not converge in {folder}")
        results[code] = data
    return results


def op_deck(cells, bits, process, resistor, models, code, temp):
    trims = " ".join(f"trim{bit}" for bit in range(bits))
    sources = [f"et{bit} trim{bit} 0 vdd 0 {code >> bit & 1}" for bit in range(bits)]
    return "\n".join([
        "* margins operating point of vref",
        header(process, resistor, models).rstrip(),
        f".option {OPTIONS}",
        f".temp {temp:g}",
        f".param vdd={VDD[process]}",
        cells.rstrip(),
        f"xdut vdd 0 vref vdd vdd vdd vdd {trims} vthref",
        "vdd vdd 0 {vdd}",
        *sources,
        ".control",
        "set numdgt=12",
        "op",
        "print v(vref)",
        ".endc",
        ".end", ""])


def read_op(log):
    values = []
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "v(vref)":
            try:
                values.append(float(value))
            except ValueError:
                raise MarginError(f"vref is not a number in '{line.strip()}'") from None
    if len(values) != 1:
        raise MarginError(f"expected one printed vref, found {len(values)}")
    if not math.isfinite(values[0]):
        raise MarginError(f"vref {values[0]} is not finite")
    return values[0]


def op_vref(cells, bits, process, resistor, models, code, temp, folder):
    return read_op(run(op_deck(cells, bits, process, resistor, models, code, temp),
                       folder))


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

def search(sweep, bits):
    """Coarse then fine search of benches/tc.sp: the chosen code, its TC,
    and the sweep of every code tried.

    `sweep(codes, stage)` returns {code: (temps, values)}.
    """
    data = sweep(coarse_codes(bits), "coarse")
    tcs = {code: box_tc_ppm(*pair) for code, pair in data.items()}
    best, _ = select_code(tcs, bits)
    fine = fine_codes(best, bits, done=tcs)
    if fine:
        more = sweep(fine, "fine")
        data.update(more)
        tcs.update({code: box_tc_ppm(*pair) for code, pair in more.items()})
    missing = [code for code in coarse_codes(bits) + fine if code not in tcs]
    if missing:
        raise MarginError(f"no sweep of codes {', '.join(map(str, missing))}")
    code, tc = select_code(tcs, bits)
    return code, tc, data


def inside(code, bits, margin=MARGIN):
    return margin <= code <= 2 ** bits - 1 - margin


# ---------------------------------------------------------------------------
# Junction cost
# ---------------------------------------------------------------------------

@dataclass
class Cost:
    corner: str
    vdd: float
    resistor: str
    code: int
    searched: bool
    delta: dict
    tc_with: float
    tc_without: float
    op_all: float
    sets: dict = field(default_factory=dict)
    seconds: float = 0.0


def cost_figures(with_junctions, without):
    """vref with minus vref without at the reported temperatures, and both box TCs."""
    temps, values = with_junctions
    other_temps, other_values = without
    if len(temps) != len(other_temps) or any(
            abs(a - b) > 1e-6 for a, b in zip(temps, other_temps)):
        raise MarginError("the two sweeps have different temperatures")
    delta = {temp: at(temps, values, temp) - at(temps, other_values, temp)
             for temp in REPORTED}
    return delta, box_tc_ppm(temps, values), box_tc_ppm(other_temps, other_values)


def at(temps, values, temp):
    """Value at `temp`, linear between the two sweep points around it.

    The 5 °C grid from -40 °C has no point at 27 °C.
    """
    for k in range(len(temps) - 1):
        low, high = temps[k], temps[k + 1]
        if low - 1e-6 <= temp <= high + 1e-6:
            share = min(max((temp - low) / (high - low), 0.0), 1.0)
            return values[k] + share * (values[k + 1] - values[k])
    raise MarginError(f"{temp:g} °C lies outside the sweep "
                      f"({temps[0]:g} to {temps[-1]:g} °C)")


def junction_cost(corner, code=None, models="combined", changes=None,
                  folder=None, attribution=True, rendered=None):
    """Junction cost of one locked corner at a code, or at the code the
    trim search chooses there.

    `rendered` is the result of grouped_netlist, when it is shared between
    corners; `changes` is then not used.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="angtrim-margins-") as scratch:
            return junction_cost(corner, code, models, changes, scratch,
                                 attribution, rendered)
    start = time.monotonic()
    folder = Path(folder)
    resistor = RESISTOR[corner]
    text, groups, bits = rendered or grouped_netlist(changes, folder / "netlist")
    check_groups(text, groups)
    bare = strip_junctions(text)

    def sweep(cells, codes, name):
        return sweep_codes(cells, bits, corner, resistor, models, codes, folder / name)

    searched = code is None
    if searched:
        code, _, data = search(lambda codes, stage: sweep(text, codes, stage), bits)
        with_junctions = data[code]
    else:
        if not 0 <= code < 2 ** bits:
            raise MarginError(f"code {code} is outside 0 .. {2 ** bits - 1}")
        with_junctions = sweep(text, [code], "with")[code]
    without = sweep(bare, [code], "without")[code]
    delta, tc_with, tc_without = cost_figures(with_junctions, without)

    def op(cells, name):
        return op_vref(cells, bits, corner, resistor, models, code, HOT,
                       folder / "op" / name)

    base = op(bare, "none")
    result = Cost(corner, VDD[corner], resistor, code, searched, delta,
                  tc_with, tc_without, op(text, "all") - base)
    if attribution:
        for number, group in enumerate(sorted(set(groups.values()))):
            keep = [key for key, name in groups.items() if name == group]
            result.sets[group] = op(strip_junctions(text, keep), f"set{number}") - base
    result.seconds = time.monotonic() - start
    return result


def ranked(costs):
    """Set names, largest cost first; `costs` maps a set to its values."""
    return sorted(costs, key=lambda name: (-max(abs(v) for v in costs[name]), name))


# ---------------------------------------------------------------------------
# Trim range
# ---------------------------------------------------------------------------

@dataclass
class Range:
    models: str
    corner: str
    resistor: str
    vdd: float
    code: int
    tc: float
    bits: int
    seconds: float = 0.0

    @property
    def inside(self):
        return inside(self.code, self.bits)


def trim_range(corner, resistor, models="combined", changes=None, folder=None,
               cells=None):
    """The trim search at one MOS and resistor corner."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="angtrim-margins-") as scratch:
            return trim_range(corner, resistor, models, changes, scratch, cells)
    start = time.monotonic()
    folder = Path(folder)
    if cells is None:
        text, _, bits = grouped_netlist(changes, folder / "netlist")
    else:
        text, bits = cells
    code, tc, _ = search(lambda codes, stage: sweep_codes(
        text, bits, corner, resistor, models, codes, folder / stage), bits)
    return Range(models, corner, resistor, VDD[corner], code, tc, bits,
                 time.monotonic() - start)


def worst(rows):
    """The row of largest TC of each model set."""
    result = {}
    for row in rows:
        if row.models not in result or row.tc > result[row.models].tc:
            result[row.models] = row
    return result


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def cost_table(costs, models):
    lines = [f"junction cost of vref: netlist as written minus netlist without "
             f"ad/as/pd/ps ({models} models)",
             f"{'corner':<6} {'vdd':>4} {'res':<8} {'code':>4} {'from':<6} "
             f"{'d_m40_uv':>9} {'d_27_uv':>9} {'d_125_uv':>9} {'op_125_uv':>9} "
             f"{'tc_with':>8} {'tc_without':>10} {'min':>5}"]
    for cost in costs:
        lines.append(
            f"{cost.corner:<6} {cost.vdd:4.1f} {cost.resistor:<8} {cost.code:4d} "
            f"{'search' if cost.searched else 'given':<6} "
            + " ".join(f"{cost.delta[temp] * 1e6:9.1f}" for temp in REPORTED)
            + f" {cost.op_all * 1e6:9.1f} {cost.tc_with:8.2f} {cost.tc_without:10.2f}"
            f" {cost.seconds / 60:5.1f}")
    lines.append("d_27 is interpolated between the 25 and 30 °C points; op_125 is the "
                 "125 °C difference from two operating points; min is the run time")
    return "\n".join(lines)


def attribution_table(costs):
    with_sets = [cost for cost in costs if cost.sets]
    if not with_sets:
        return ""
    names = set(with_sets[0].sets)
    for cost in with_sets:
        if set(cost.sets) != names:
            raise MarginError(f"the sets at {cost.corner} differ from those at "
                              f"{with_sets[0].corner}")
    values = {name: [cost.sets[name] for cost in with_sets] for name in names}
    width = max(len(name) for name in names) + 2
    lines = [f"attribution at {HOT:g} °C: vref with the junctions of one set only "
             f"minus vref without any (operating point, uV)",
             f"{'set':<{width}}" + "".join(f"{cost.corner:>9}" for cost in with_sets)]
    for name in ranked(values):
        lines.append(f"{name:<{width}}" + "".join(f"{v * 1e6:9.1f}" for v in values[name]))
    lines.append(f"{'sum of sets':<{width}}" + "".join(
        f"{sum(cost.sets.values()) * 1e6:9.1f}" for cost in with_sets))
    lines.append(f"{'all sets':<{width}}" + "".join(
        f"{cost.op_all * 1e6:9.1f}" for cost in with_sets))
    return "\n".join(lines)


def range_table(rows):
    lines = ["trim search (coarse then fine) at every MOS and resistor corner; "
             "min is the run time",
             f"{'models':<9} {'corner':<6} {'res':<8} {'vdd':>4} {'code':>4} "
             f"{'tc_ppm':>7} {'4..59':>5} {'min':>5}"]
    for row in rows:
        lines.append(f"{row.models:<9} {row.corner:<6} {row.resistor:<8} "
                     f"{row.vdd:4.1f} {row.code:4d} {row.tc:7.2f} "
                     f"{'yes' if row.inside else 'NO':>5} {row.seconds / 60:5.1f}")
    lines.append("")
    lines.append("worst box TC of each model set")
    for models, row in worst(rows).items():
        lines.append(f"{models:<9} {row.tc:7.2f} at {row.corner} {row.resistor} "
                     f"(code {row.code})")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def codes_option(items, corners):
    """--code values: N for every corner, or CORNER=N for one."""
    codes = dict.fromkeys(corners)
    for item in items or []:
        name, equals, value = item.rpartition("=")
        try:
            number = int(value)
        except ValueError:
            raise MarginError(f"code '{item}' is not a whole number") from None
        if number < 0:
            raise MarginError(f"code '{item}' is negative")
        if not equals:
            codes = dict.fromkeys(corners, number)
        elif name in codes:
            codes[name] = number
        else:
            raise MarginError(f"code '{item}' names a corner that is not run")
    return codes


def _pool(function, jobs, count):
    """Run every job; the results, with the error of each that failed."""
    def guarded(job):
        try:
            return function(job), None
        except (MarginError, SpiceError, TrimError, BlockError, OSError) as error:
            return None, error
    with ThreadPoolExecutor(count) as pool:
        return list(pool.map(guarded, jobs))


def _folder(root, name):
    return None if root is None else Path(root) / name


def junctions(corners=LOCKED, codes=None, models="combined", changes=None,
              jobs=2, folder=None):
    codes = codes or dict.fromkeys(corners)
    with tempfile.TemporaryDirectory(prefix="angtrim-margins-") as scratch:
        rendered = grouped_netlist(changes, scratch)
    return _pool(lambda corner: junction_cost(
        corner, codes.get(corner), models, folder=_folder(folder, corner),
        rendered=rendered), corners, jobs)


def ranges(corners=PROCESSES, resistors=RESISTORS, models=MODEL_SETS,
           changes=None, jobs=2, folder=None):
    # One rendering serves every search, so that block files edited during
    # the run can't split the table between two netlists.
    with tempfile.TemporaryDirectory(prefix="angtrim-margins-") as scratch:
        text, _, bits = grouped_netlist(changes, scratch)
    work = [(model_set, corner, resistor) for model_set in models
            for corner in corners for resistor in resistors]
    return work, _pool(lambda job: trim_range(
        job[1], job[2], job[0], folder=_folder(folder, "_".join(job)),
        cells=(text, bits)), work, jobs)


def _failures(labels, results):
    failed = [(label, error) for label, (_, error) in zip(labels, results) if error]
    for label, error in failed:
        print(f"angtrim.margins: error: {label}: {error}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.margins")
    parser.add_argument("what", choices=("junctions", "ranges"))
    parser.add_argument("--corners", nargs="+", choices=PROCESSES)
    parser.add_argument("--resistors", nargs="+", default=list(RESISTORS),
                        choices=RESISTORS)
    parser.add_argument("--models", nargs="+", choices=MODEL_SETS)
    parser.add_argument("--code", nargs="+", default=[])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.what == "junctions":
            corners = args.corners or list(LOCKED)
            models = args.models or ["combined"]
            if len(models) != 1:
                raise MarginError("junctions runs one model set at a time")
            results = junctions(corners, codes_option(args.code, corners), models[0],
                                jobs=args.jobs, folder=args.folder)
            done = [cost for cost, _ in results if cost]
            if done:
                print(cost_table(done, models[0]))
                print()
                print(attribution_table(done))
            return _failures(corners, results)
        if args.code:
            raise MarginError("ranges takes no --code")
        work, results = ranges(args.corners or list(PROCESSES), args.resistors,
                               args.models or list(MODEL_SETS), jobs=args.jobs,
                               folder=args.folder)
        done = [row for row, _ in results if row]
        if done:
            print(range_table(done))
        return _failures([" ".join(job) for job in work], results)
    except (MarginError, SpiceError, TrimError, BlockError) as error:
        print(f"angtrim.margins: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
