# ---------------------------------------------------------------------------
# study.py  TC study of vthref on the schematic
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .circuit import load_circuit
from .spice import MODEL_SETS, OPTIONS, PROCESSES, SpiceError, header, netlist, run
from .trim import (TrimError, box_tc_ppm, code_table, coarse_codes, fine_codes,
                   read_sweep, select_code)

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "sky130A"
NODESET = ROOT / "benches" / "vthref_nodeset.inc"
NODESET_TAKE = ROOT / "benches" / "vthref_nodeset_take.inc"
POINTS = 34
VDD = {"tt": 3.3, "ss": 2.7, "ff": 3.6, "sf": 3.3, "fs": 3.3}
GOLDEN = (math.sqrt(5) - 1) / 2


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def _bits():
    return load_circuit(BLOCK / "vthref.yaml").trim_bits


def _instance(bits):
    trims = " ".join(f"trim{bit}" for bit in range(bits))
    sources = "\n".join(f"et{bit} trim{bit} 0 vdd 0 0" for bit in range(bits))
    return f"xdut vdd 0 vref vdd vdd vdd vdd {trims} vthref\nvdd vdd 0 {{vdd}}\n{sources}\n"


def _alters(bits):
    lines = []
    for bit in range(bits):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"  let b{bit} = floor($code/{low}) - 2*floor($code/{high})")
        lines.append(f"  alter et{bit} gain = $&b{bit}")
    return "\n".join(lines)


def sweep_deck(cells, process, resistor, models, codes, bits):
    """Temperature sweeps of vref, one per code, each to tc_code_N.

    As in benches/tc.sp, the solution at -40 °C and code 0 is the nodeset
    of every sweep.
    """
    return "\n".join([
        "* study sweep of vref over temperature",
        header(process, resistor, models).rstrip(),
        f".option {OPTIONS}",
        f".temp 27",
        f".param vdd={VDD[process]}",
        cells,
        _instance(bits),
        f'.include "{NODESET}"',
        ".control",
        "dc temp -40 -40 5",
        f'.include "{NODESET_TAKE}"',
        "reset",
        f"foreach code {' '.join(map(str, codes))}",
        _alters(bits),
        "  dc temp -40 125 5",
        "  wrdata tc_code_$code v(vref)",
        "end",
        ".endc",
        ".end", ""])



def sweep(process, models="combined", codes=(0,), changes=None, resistor=None,
          folder=None):
    """The sweep of every code, and the wall time of the run.

    Without a folder the run goes to a scratch folder, which is removed
    once its results are read.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="angtrim-study-") as scratch:
            return sweep(process, models, codes, changes, resistor, scratch)
    bits = _bits()
    folder = Path(folder)
    cells = netlist("vthref", changes=changes, folder=folder)
    deck = sweep_deck(cells, process, resistor, models, codes, bits)
    start = time.monotonic()
    run(deck, folder)
    elapsed = time.monotonic() - start
    results = {}
    for code in codes:
        data = read_sweep(folder / f"tc_code_{code}", POINTS)
        if data is None:
            raise StudyError(f"code {code} did not converge in {folder}")
        results[code] = data
    return results, elapsed


def tc_of(results):
    return {code: box_tc_ppm(*data) for code, data in results.items()}


# ---------------------------------------------------------------------------
# Continuous V25a scale
# ---------------------------------------------------------------------------
# R27 sets the current of MR25, so V25a follows 1/R27 and a change of the
# length of R27 is a continuous stand-in for the trim.

def r27_length():
    circuit = load_circuit(BLOCK / "ptat_generator.yaml")
    return circuit.resistors["r27"][1] / 1000


def scaled(scale, changes=None):
    """Block changes that multiply V25a by `scale` through R27."""
    length = round(r27_length() / scale, 2)
    merged = {key: dict(value) for key, value in (changes or {}).items()}
    ptat = merged.setdefault("ptat_generator", {})
    ptat.setdefault("resistors", {})["r27"] = {"w": 0.35, "l": length}
    return merged


def golden_minimum(function, low, high, steps):
    """Least value of a unimodal function on [low, high] by golden section."""
    if not low < high or steps < 1:
        raise StudyError(f"bad search interval [{low}, {high}] or steps {steps}")
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = function(d)
    return (c, fc) if fc <= fd else (d, fd)


def continuous(process, models="combined", code=None, changes=None,
               resistor=None, steps=10):
    """V25a scale of least box TC at a fixed code, and that TC."""
    code = nominal_code() if code is None else code

    def tc(log_scale):
        results, _ = sweep(process, models, (code,), scaled(math.exp(log_scale), changes),
                           resistor)
        return tc_of(results)[code]

    log_scale, best = golden_minimum(tc, math.log(0.2), math.log(2.5), steps)
    return math.exp(log_scale), best


def nominal_code():
    return int(load_circuit(BLOCK / "vthref.yaml").params["nominal_code"])


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def _corners(names):
    for name in names:
        if name not in PROCESSES:
            raise StudyError(f"unknown corner '{name}'")
    return names


def command_continuous(args):
    jobs = [(corner, models) for models in args.models for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(lambda job: continuous(job[0], job[1], args.code,
                                                     steps=args.steps), jobs))
    print(f"continuous V25a scale at code {args.code if args.code is not None else nominal_code()}, "
          f"through R27 (nominal length {r27_length():g} um)")
    print(f"{'models':<9} {'corner':<6} {'scale':>7} {'tc_ppm':>8}")
    for (corner, models), (scale, tc) in zip(jobs, found):
        print(f"{models:<9} {corner:<6} {scale:7.3f} {tc:8.2f}")


def chain_changes(tops):
    """Block changes that set the top units of each V25b stage."""
    ratios = {f"mct{stage}": top for stage, top in enumerate(tops, 1)}
    ratios["mf"] = tops[-1]
    return {"ptat_generator": {"sets": {"chain": {"ratios": ratios}}}}


def command_split(args):
    options = []
    for text in args.chains:
        try:
            tops = [int(part) for part in text.split(",")]
        except ValueError:
            raise StudyError(f"chain option '{text}' is not a list of unit counts") from None
        options.append(tops)
    jobs = [(tops, models) for tops in options for models in args.models]
    code = args.code if args.code is not None else nominal_code()
    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(
            lambda job: continuous(args.corners[0], job[1], code,
                                   changes=chain_changes(job[0]), steps=args.steps),
            jobs))
    print(f"V25b options at {args.corners[0]}: top units of each chain stage over "
          f"one bottom unit, least box TC over a continuous V25a scale")
    print(f"{'chain':<10} {'models':<9} {'scale':>7} {'tc_ppm':>8}")
    for (tops, models), (scale, tc) in zip(jobs, found):
        print(f"{','.join(map(str, tops)):<10} {models:<9} {scale:7.3f} {tc:8.2f}")


def command_halfstep(args):
    """Box TC lost when V25a sits half of the largest code step off its best."""
    code = args.code if args.code is not None else nominal_code()

    def one(corner):
        with tempfile.TemporaryDirectory(prefix="angtrim-study-") as folder:
            v25a = op_v25a(corner, args.models[0], (0, 1), folder)
        half = (v25a[1] / v25a[0] - 1) / 2
        scale, best = continuous(corner, args.models[0], code, steps=args.steps)
        worse = []
        for factor in (1 + half, 1 - half):
            results, _ = sweep(corner, args.models[0], (code,), scaled(scale * factor))
            worse.append(tc_of(results)[code])
        return half, scale, best, worse

    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(one, args.corners))
    print(f"half of the largest V25a step (code 0 to 1, simulated) off the best "
          f"continuous scale ({args.models[0]} models)")
    print(f"{'corner':<6} {'half_%':>7} {'scale':>7} {'best':>7} {'above':>7} {'below':>7} {'cost':>7}")
    for corner, (half, scale, best, worse) in zip(args.corners, found):
        print(f"{corner:<6} {half * 100:7.2f} {scale:7.3f} {best:7.2f} {worse[0]:7.2f} "
              f"{worse[1]:7.2f} {max(worse) - best:7.2f}")


def command_codes(args):
    bits = _bits()
    codes = list(range(0, 2 ** bits, args.stride))
    if codes[-1] != 2 ** bits - 1:
        codes.append(2 ** bits - 1)
    results, _ = sweep(args.corners[0], args.models[0], codes)
    base = load_circuit(BLOCK / "ptat_generator.yaml").sets["gamma"].ratios["mg30"]
    table = {row.code: row for row in code_table(bits, base)}
    with tempfile.TemporaryDirectory(prefix="angtrim-study-") as folder:
        v25a = op_v25a(args.corners[0], args.models[0], codes, folder)
    print(f"code table, base {base} units, {bits} bits, V25a at 27 °C at "
          f"{args.corners[0]} ({args.models[0]} models)")
    print(f"{'code':>4} {'units':>5} {'law':>6} {'sim':>6} {'v25a_mv':>8} {'tc_ppm':>8}")
    tcs = tc_of(results)
    for code in codes:
        row = table[code]
        print(f"{code:4d} {row.total_units:5d} {row.scale:6.3f} "
              f"{v25a[code] / v25a[0]:6.3f} {v25a[code] * 1e3:8.3f} {tcs[code]:8.2f}")


def op_v25a(process, models, codes, folder):
    """V25a = v25 - v25b at 27 °C for each code."""
    bits = _bits()
    cells = netlist("vthref", folder=folder)
    deck = "\n".join([
        "* study operating point of V25a per code",
        header(process, None, models).rstrip(),
        f".option {OPTIONS}", ".temp 27", f".param vdd={VDD[process]}",
        cells, _instance(bits), ".control",
        f"foreach code {' '.join(map(str, codes))}", _alters(bits), "  op",
        "  let v25a = v(xdut.v25) - v(xdut.xptat.v25b)",
        "  echo v25a_$code = $&v25a", "end", ".endc", ".end", ""])
    log = run(deck, folder)
    values = {}
    for line in log.splitlines():
        if line.startswith("v25a_"):
            name, _, value = line.partition("=")
            values[int(name.strip()[5:])] = float(value)
    missing = [code for code in codes if code not in values]
    if missing:
        raise StudyError(f"no V25a printed for codes {missing} in {folder}")
    return values


def command_search(args):
    """Full sweep of every code against the coarse-then-fine search."""
    bits = _bits()
    every = list(range(2 ** bits))

    def one(corner):
        results, elapsed = sweep(corner, args.models[0], every)
        tcs = tc_of(results)
        full = select_code(tcs, bits)
        coarse = {code: tcs[code] for code in coarse_codes(bits)}
        best, _ = select_code(coarse, bits)
        swept = dict(coarse)
        for code in fine_codes(best, bits, done=coarse):
            swept[code] = tcs[code]
        return full, select_code(swept, bits), elapsed, len(every) * POINTS

    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(one, args.corners))
    print(f"full sweep of {2 ** bits} codes against the coarse-then-fine search "
          f"({args.models[0]} models)")
    print(f"{'corner':<6} {'full':>10} {'search':>10} {'ms/point':>9}")
    for corner, (full, search, elapsed, points) in zip(args.corners, found):
        print(f"{corner:<6} {full[0]:4d} {full[1]:5.2f} {search[0]:4d} {search[1]:5.2f} "
              f"{elapsed / points * 1e3:9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.study")
    parser.add_argument("what", choices=("continuous", "codes", "search", "split",
                                         "halfstep"))
    parser.add_argument("--chains", nargs="+", default=[])
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--models", nargs="+", default=["combined"],
                        choices=MODEL_SETS)
    parser.add_argument("--code", type=int)
    parser.add_argument("--stride", type=int, default=4)
    parser.add_argument("--steps", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        _corners(args.corners)
        {"continuous": command_continuous, "codes": command_codes,
         "search": command_search, "split": command_split,
         "halfstep": command_halfstep}[args.what](args)
    except (StudyError, SpiceError, TrimError) as error:
        print(f"angtrim.study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
