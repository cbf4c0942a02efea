# ---------------------------------------------------------------------------
# noise_post.py  integrated output noise of vref from its sources
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nodeset  # noqa: E402

TOTALS        = "noise_totals.txt"
CELLS         = "cells.spice"
TOTAL         = "onoise_total"
SWITCHES      = r"\.xptat\.xmsw\d+_\d+\.m[^.]+$"
SUM_TOLERANCE = 1e-3
SWITCH_SHARE  = 0.01
LINE          = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class PostError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_totals(path):
    """Integrated output noise of every source, in Vrms, by vector name."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"{path} cannot be read: {error.strerror}") from None
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise PostError(f"{path}:{number}: unreadable line '{line.strip()}'")
        name, value = match.groups()
        if not name.startswith(TOTAL):
            continue
        if name in totals:
            raise PostError(f"{path}:{number}: {name} is printed twice")
        try:
            totals[name] = float(value)
        except ValueError:
            raise PostError(f"{path}:{number}: {name} reads '{value}'") from None
    if TOTAL not in totals:
        raise PostError(f"{path} holds no {TOTAL}")
    return totals


def switch_pattern(text):
    """Pattern of the noise totals of the trim switches, found by their
    nets: a MOS with its gate on a trim pin and a terminal on n2v, in the
    schematic inside xptat and in a flat extracted top cell in xdut."""
    try:
        found = nodeset.placed_devices(nodeset.subcircuits(text))
    except nodeset.NodesetError as error:
        raise PostError(f"{CELLS}: {error}") from None
    names = []
    for device in found:
        drain, gate, source, _ = device["nets"] if device["kind"] == "mos" \
            else (None, None, None, None)
        if gate and re.fullmatch(r"trim\d+", gate) and \
                any(net and net.endswith("n2v") for net in (drain, source)):
            names.append(re.escape(f".{device['path']}.{device['words'][0]}."))
    if not names:
        raise PostError(f"{CELLS} holds no trim switch (a MOS with its gate on "
                        "a trim pin and a terminal on n2v)")
    return r"(?:" + "|".join(names) + r")m[^.]+$"


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def leaves(totals):
    """Names of the single noise sources, without device or grand totals.

    A device total such as onoise_total.m.x1.m1 is followed by its sources
    (onoise_total.m.x1.m1.id), and a resistor total by rend1_thermal, so a
    name that another name extends with '.' or '_' is a sum.
    """
    sums = set()
    for name in totals:
        for position, character in enumerate(name):
            if character in "._":
                sums.add(name[:position])
    return [name for name in totals if name != TOTAL and name not in sums]


def check(totals, switches=SWITCHES):
    """Total and trim-switch share of the output noise, both in Vrms."""
    for name, value in totals.items():
        if not math.isfinite(value) or value < 0:
            raise PostError(f"{name} is {value}: a source with negative noise "
                            "power makes the total unusable")
    total = totals[TOTAL]
    if total <= 0:
        raise PostError(f"{TOTAL} is {total}")
    sources = leaves(totals)
    if not sources:
        raise PostError("no single noise source was printed")
    summed = math.sqrt(sum(totals[name] ** 2 for name in sources))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise PostError(f"the sources add up to {summed:.6g} V, not {TOTAL} "
                        f"{total:.6g} V")

    # The kit understates the thermal noise of a fully-on switch, so the
    # total stands only while the switches carry a small part of it.
    pattern = re.compile(switches)
    devices = [name for name in totals if pattern.search(name)]
    switch = math.sqrt(sum(totals[name] ** 2 for name in devices))
    share = (switch / total) ** 2
    if share > SWITCH_SHARE:
        raise PostError(f"the trim switches carry {share:.2%} of the output "
                        f"noise power, more than {SWITCH_SHARE:.0%}")
    return total, switch, len(devices)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="noise_post")
    parser.add_argument("--switches",
                        help="regular expression of the trim switch device "
                             "totals, by default found in the netlist")
    try:
        args = parser.parse_args(argv)
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        if args.switches is None:
            cells = Path(folder) / CELLS
            args.switches = switch_pattern(cells.read_text()) \
                if cells.is_file() else SWITCHES
        try:
            re.compile(args.switches)
        except re.error as error:
            raise PostError(f"--switches: {error}") from None
        total, switch, count = check(read_totals(Path(folder) / TOTALS),
                                     args.switches)
        if count == 0:
            raise PostError(f"no device total matches --switches '{args.switches}'")
    except PostError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    print(f"noise_uvrms = {total * 1e6:.6g}")
    print(f"noise_switch_nvrms = {switch * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
