# ---------------------------------------------------------------------------
# startup_post.py  start-up time and parked state per trim code
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from angtrim.blockspec import BlockError, read_block_file  # noqa: E402

BAND     = 0.01
FRACTION = 0.5

# A reference that settled anywhere else did not find the running state.
RUNNING_VREF  = (1.0, 1.45)     # V, the noise bench holds the same band
LEAST_CURRENT = 0.1e-9          # A, a probe of a loop at zero current
PROBES   = ("extractor", "generator", "opamp_bias")
COLUMNS  = 1 + 1 + len(PROBES)

# Each ramp must be simulated at least this long after its start.
WINDOWS = {"fast": 400e-6, "slow": 1.4e-3}


class PostError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def codes(path):
    """Nominal, lowest and highest code of the block's trim."""
    try:
        data = read_block_file(path)
    except BlockError as error:
        raise PostError(str(error)) from None
    bits = data.get("trim_bits")
    nominal = (data.get("params") or {}).get("nominal_code")
    for name, value in (("trim_bits", bits), ("params.nominal_code", nominal)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise PostError(f"{path}: key '{name}' must be a whole number, "
                            f"got {value!r}")
    if bits < 1 or nominal >= 2 ** bits:
        raise PostError(f"{path}: nominal code {nominal} is not a code of "
                        f"{bits} bits")
    return [nominal] + [code for code in (0, 2 ** bits - 1) if code != nominal]


def read_table(path):
    """Rows of an ngspice wrdata file: a scale and one column per vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"{path}: cannot be read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != COLUMNS:
            raise PostError(f"{path}:{number}: expected {COLUMNS} numbers, "
                            f"got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: not a number in "
                            f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PostError(f"{path}:{number}: non-finite number in "
                            f"{line.strip()!r}")
        rows.append(row)
    if not rows:
        raise PostError(f"{path}: is empty")
    return rows


def reference(path):
    """Vref and the probe currents of the running operating point."""
    rows = read_table(path)
    if len(rows) != 1:
        raise PostError(f"{path}: {len(rows)} rows, expected one")
    vref, *currents = rows[0][1:]
    low, high = RUNNING_VREF
    if not low <= vref <= high:
        raise PostError(f"{path}: reference vref {vref:g} V is not a running "
                        f"state ({low:g} V to {high:g} V)")
    for name, current in zip(PROBES, currents):
        if abs(current) < LEAST_CURRENT:
            raise PostError(f"{path}: reference {name} current is "
                            f"{current:g} A, below {LEAST_CURRENT:g} A")
    return vref, currents


def transient(path, window):
    rows = read_table(path)
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError(f"{path}: time does not increase")
    if times[-1] < window * (1 - 1e-6):
        raise PostError(f"{path}: stops at {times[-1] * 1e6:g} us, expected "
                        f"{window * 1e6:g} us")
    return rows


def settling_time(rows, vref):
    """Time after which vref stays within the band, None if it never does."""
    last_out = None
    for row in rows:
        if abs(row[1] - vref) > BAND * vref:
            last_out = row[0]
    if last_out is None:
        return rows[0][0]
    if last_out >= rows[-1][0]:
        return None
    later = [row[0] for row in rows if row[0] > last_out]
    return later[0]


def parked(rows, vref, currents):
    """1 when the end of a ramp leaves vref off or a loop below half."""
    final = rows[-1]
    if abs(final[1] - vref) > BAND * vref:
        return 1
    for current, wanted in zip(final[2:], currents):
        if current / wanted < FRACTION:
            return 1
    return 0


def figures(block, folder):
    """Figures of each code. The slow ramp runs at the nominal code only."""
    results = []
    all_codes = codes(block)
    nominal = all_codes[0]
    for code in all_codes:
        vref, currents = reference(folder / f"startup_ref_{code}")
        fast = transient(folder / f"startup_fast_{code}", WINDOWS["fast"])
        result = {"code": code, "t_start": settling_time(fast, vref),
                  "window": fast[-1][0], "parked": parked(fast, vref, currents),
                  "slow": code == nominal}
        if code == nominal:
            slow = transient(folder / f"startup_slow_{code}", WINDOWS["slow"])
            result["t_start_slow"] = settling_time(slow, vref)
            result["window_slow"] = slow[-1][0]
            result["parked"] = max(result["parked"], parked(slow, vref, currents))
        results.append(result)
    return results


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def main(argv=None):
    parser = Parser(prog="startup_post")
    parser.add_argument("--block", type=Path, required=True)
    try:
        args = parser.parse_args(argv)
        results = figures(args.block, run_folder())
    except PostError as error:
        reason = " ".join(str(error).split())
        print(f"startup_post: error: {reason}", file=sys.stderr)
        return 1

    # A ramp that never settles prints its whole window, which fails the
    # row and is marked in the table. A code without a slow ramp shows a dash.
    print(f"{'code':>4}  {'fast_us':>9}  {'slow_us':>9}  parked")
    for result in results:
        fast = result["t_start"]
        result["fast_us"] = (fast if fast is not None else result["window"]) * 1e6
        marks = "" if fast is not None else " (fast never settles)"
        slow_text = "-"
        if result["slow"]:
            slow = result["t_start_slow"]
            result["slow_us"] = (slow if slow is not None else result["window_slow"]) * 1e6
            marks += "" if slow is not None else " (slow never settles)"
            slow_text = f"{result['slow_us']:.2f}"
        print(f"{result['code']:4d}  {result['fast_us']:9.2f}  "
              f"{slow_text:>9}  {result['parked']}{marks}")

    # Figures
    for result in results:
        print(f"t_start_us = {result['fast_us']:.2f}")
    for result in results:
        if result["slow"]:
            print(f"t_start_slow_us = {result['slow_us']:.2f}")
    for result in results:
        print(f"parked = {result['parked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
