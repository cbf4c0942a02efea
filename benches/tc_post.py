# ---------------------------------------------------------------------------
# tc_post.py  box TC per trim code and the chosen code
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from angtrim.blockspec import BlockError, read_block_file  # noqa: E402
from angtrim.trim import (TrimError, box_tc_ppm, coarse_codes,  # noqa: E402
                          read_sweep, select_code)

TEMP_START = -40.0
TEMP_STOP  = 125.0
TEMP_STEP  = 5.0
POINTS     = 34
PATTERN    = re.compile(r"tc_code_(0|[1-9][0-9]*)")


class PostError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def trim_bits(path):
    try:
        data = read_block_file(path)
    except BlockError as error:
        raise PostError(str(error)) from None
    if "trim_bits" not in data:
        raise PostError(f"{path}: key 'trim_bits' is missing")
    bits = data["trim_bits"]
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise PostError(f"{path}: key 'trim_bits' must be a positive integer, "
                        f"got {bits!r}")
    return bits


def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def sweep_tc(path):
    sweep = read_sweep(path, POINTS)
    if sweep is None:
        return None
    temps, values = sweep

    # A sweep over another range would give a TC that looks valid.
    for temp, wanted in ((temps[0], TEMP_START), (temps[-1], TEMP_STOP)):
        if abs(temp - wanted) > 1e-3 * TEMP_STEP:
            raise PostError(f"{path}: sweep runs from {temps[0]:g} to "
                            f"{temps[-1]:g} degC, expected {TEMP_START:g} "
                            f"to {TEMP_STOP:g}")
    return box_tc_ppm(temps, values)


def tc_by_code(folder, bits):
    count = 2 ** bits
    results = {}
    for path in sorted(folder.glob("tc_code_*")):
        match = PATTERN.fullmatch(path.name)
        if not match or int(match.group(1)) >= count:
            raise PostError(f"{path}: not a trim code of {bits} bits "
                            f"(0 .. {count - 1})")
        results[int(match.group(1))] = sweep_tc(path)

    # A sweep that stopped early leaves the search undecided, wherever it is.
    stopped = [code for code, value in sorted(results.items()) if value is None]
    if stopped:
        raise PostError(f"sweeps of codes {', '.join(map(str, stopped))} stopped "
                        f"before {TEMP_STOP:g} degC in {folder}")

    missing = [code for code in coarse_codes(bits) if code not in results]
    if missing:
        raise PostError(f"coarse codes not swept in {folder}: "
                        f"{', '.join(map(str, missing))}")
    return results


def figures(block, folder):
    bits = trim_bits(block)
    results = tc_by_code(folder, bits)
    code, tc = select_code(results, bits)

    neighbours = [near for near in (code - 1, code + 1)
                  if 0 <= near < 2 ** bits and near not in results]
    if neighbours:
        raise PostError(f"code {code} has the least TC but its neighbour "
                        f"{', '.join(map(str, neighbours))} was not swept")
    return results, code, tc


def main(argv=None):
    parser = Parser(prog="tc_post")
    parser.add_argument("--block", type=Path, required=True)
    try:
        args = parser.parse_args(argv)
        results, code, tc = figures(args.block, run_folder())
    except (PostError, TrimError) as error:
        reason = " ".join(str(error).split())
        print(f"tc_post: error: {reason}", file=sys.stderr)
        return 1

    # Table
    print(f"{'code':>4}  {'tc_ppm':>13}")
    for each in sorted(results):
        value = results[each]
        print(f"{each:4d}  {value:13.3f}")

    # Figures
    print(f"tc_ppm = {tc:.3f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
