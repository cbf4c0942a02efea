# ---------------------------------------------------------------------------
# startup_current.py  steady current of the start-up block
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from angtrim.circuit import load_circuit  # noqa: E402
from angtrim.spice import OPTIONS, PROCESSES, SpiceError, header, run  # noqa: E402

NETLIST   = ROOT / "views" / "sky130A" / "vthref.spice"
BLOCK     = ROOT / "blocks" / "sky130A" / "vthref.yaml"
NODESETS  = ROOT / "benches" / "vthref_nodeset.inc"
TAKE      = ROOT / "benches" / "vthref_nodeset_take.inc"
WORK      = ROOT / "build" / "startup_current"
TABLE     = "startup_current.txt"
VDD       = 3.6
TEMPS     = tuple(range(-40, 126, 5))
LIMIT_NA  = 20.0
AGREEMENT = 5e-3

# The pull-up MSL carries all but the body current of what the start-up
# block draws from vdd in the running state. Its drain current is read by
# name, which only the schematic keeps, to check the copy.
PULL_UP = "@m.xdut.xstart.xmsl_0.msky130_fd_pr__pfet_g5v0d10v5[id]"


class CurrentError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(process, netlist=NETLIST, code=None):
    """One run at 3.6 V over temperature, with a copy of the start-up block.

    The copy has a supply of its own and follows nbias and start of the
    running block through controlled sources, so its supply current is
    that of the block at every point.
    """
    if code is None:
        code = int(load_circuit(BLOCK).params["nominal_code"])
    trims = [f"vt{bit} trim{bit} {'vdd' if (code >> bit) & 1 else 0} 0" for bit in range(6)]
    return "\n".join([
        "* startup_current  steady current of the start-up block",
        header(process).rstrip(),
        f".option {OPTIONS}",
        ".temp 27",
        f".param vdd={VDD:g}",
        f'.include "{netlist}"',
        "xdut vdd 0 vref ibias0 ibias1 ibias2 ibias3 trim0 trim1 trim2 trim3 trim4 trim5 "
        "vthref",
        "vdd vdd 0 {vdd}",
        *[f"vb{index} ibias{index} vdd 0" for index in range(4)],
        *trims,
        "xcopy own 0 copy_nbias copy_start startup",
        "vown own 0 {vdd}",
        "ecopy_nbias copy_nbias 0 xdut.nbias 0 1",
        "ecopy_start copy_start 0 xdut.start 0 1",
        f'.include "{NODESETS}"',
        "",
        ".control",
        "set wr_singlescale",
        "dc temp -40 -40 5",
        f'.include "{TAKE}"',
        "reset",
        "",
        f"save v(vref) i(vown) {PULL_UP}",
        f"dc temp {TEMPS[0]} {TEMPS[-1]} 5",
        f"let pull_up = {PULL_UP}",
        "let copy = -i(vown)",
        f"wrdata {TABLE} pull_up copy v(vref)",
        ".endc",
        ".end",
        ""])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_table(path):
    """Temperature, MSL current, copy's supply current and vref of each point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurrentError(f"{path}: cannot be read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise CurrentError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise CurrentError(f"{path}:{number}: expected temperature, two currents and "
                               f"vref, got {line.strip()!r}")
        rows.append(tuple(row))
    temps = [round(row[0], 6) for row in rows]
    if temps != list(TEMPS):
        raise CurrentError(f"{path}: {len(rows)} points, expected {TEMPS[0]} to "
                           f"{TEMPS[-1]} C in 5 C steps")
    return rows


def judge(rows, limit_na=LIMIT_NA):
    """Temperature and current of the largest supply current of the block.

    Fails past the limit, on a parked block, or where MSL and the copy
    disagree by more than AGREEMENT.
    """
    for temp, pull_up, copy, vref in rows:
        # A parked block draws next to nothing, which would pass the limit.
        if not 1.0 <= vref <= 1.45:
            raise CurrentError(f"vthref is not running at {temp:g} C (vref {vref:.4g} V)")
        if copy <= 0:
            raise CurrentError(f"the start-up copy draws {copy:.3g} A at {temp:g} C, "
                               "not a current from vdd")
        if abs(pull_up - copy) > AGREEMENT * copy:
            raise CurrentError(f"MSL carries {pull_up * 1e9:.4g} nA at {temp:g} C, the "
                               f"start-up copy draws {copy * 1e9:.4g} nA")
    temp, _, current, _ = max(rows, key=lambda row: row[2])
    if current * 1e9 > limit_na:
        raise CurrentError(f"the start-up block draws {current * 1e9:.2f} nA at {temp:g} C, "
                           f"more than {limit_na:g} nA")
    return temp, current


def measure(process, folder, netlist=NETLIST):
    """Temperature and current of the largest steady current at one corner."""
    folder = Path(folder)
    (folder / TABLE).unlink(missing_ok=True)
    try:
        run(deck(process, netlist), folder)
    except SpiceError as error:
        raise CurrentError(str(error)) from None
    return judge(read_table(folder / TABLE))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="startup_current",
                                     description="Steady current of the start-up block at "
                                                 f"{VDD:g} V over temperature.")
    parser.add_argument("--corner", action="append", choices=PROCESSES,
                        help="a process corner, every one by default")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)

    failed = False
    print(f"{'corner':<6}  {'temp_c':>6}  {'istart_na':>9}")
    for process in args.corner or PROCESSES:
        try:
            temp, current = measure(process, args.work / process)
        except CurrentError as error:
            print(f"startup_current: error: {process}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{process:<6}  {temp:6g}  {current * 1e9:9.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
