# ---------------------------------------------------------------------------
# mc_stats.py  mean and spread of vref over mismatch samples
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = "vref_v"
LIMIT  = 0.02
SAMPLE = re.compile(r"^(.+)_sample_([1-9][0-9]*)$")


class StatsError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StatsError(message)


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

def read_value(log, figure):
    """The one value of a figure printed in a run log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise StatsError(f"{log} cannot be read: {error.strerror}") from None
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.M)
    printed = pattern.findall(text)
    if not printed:
        raise StatsError(f"{log} prints no {figure}")
    if len(set(printed)) > 1:
        raise StatsError(f"{log} prints {figure} {len(printed)} times with "
                         "different values")
    try:
        value = float(printed[0])
    except ValueError:
        raise StatsError(f"{log}: {figure} reads '{printed[0]}'") from None
    if not math.isfinite(value):
        raise StatsError(f"{log}: {figure} is {value}")
    return value


def read_samples(folder, figure, expected=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise StatsError(f"{folder} is not a folder")
    runs, corners = {}, set()
    for run in folder.iterdir():
        match = SAMPLE.match(run.name)
        if run.is_dir() and match:
            corners.add(match.group(1))
            runs[int(match.group(2))] = run
    if not runs:
        raise StatsError(f"{folder} holds no sample runs")
    if len(corners) > 1:
        raise StatsError(f"{folder} holds samples of {', '.join(sorted(corners))}, "
                         "not of one corner")
    if expected is not None and len(runs) != expected:
        raise StatsError(f"{folder} holds {len(runs)} sample runs, not {expected}")
    if len(runs) < 2:
        raise StatsError("a spread needs at least two samples")
    return [read_value(runs[number] / "run.log", figure) for number in sorted(runs)]


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def spread(values):
    """Mean, sample standard deviation and 3 sigma/mean."""
    count = len(values)
    mean = sum(values) / count
    if mean <= 0:
        raise StatsError(f"the mean is {mean:g}, so 3 sigma/mean means nothing")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, 3 * sigma / mean


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="mc_stats")
    parser.add_argument("folder", help="bench folder of a signoff sim run with samples")
    parser.add_argument("--figure", default=FIGURE)
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--limit", type=float, default=LIMIT,
                        help="largest 3 sigma/mean (default 0.02)")
    try:
        args = parser.parse_args(argv)
        values = read_samples(args.folder, args.figure, args.samples)
        mean, sigma, ratio = spread(values)
    except StatsError as error:
        print(f"mc_stats: error: {error}", file=sys.stderr)
        return 1
    verdict = "met" if ratio <= args.limit else "FAILED"
    print(f"figure         {args.figure}")
    print(f"samples        {len(values)}")
    print(f"mean           {mean:.6f}")
    print(f"sigma          {sigma:.6g}")
    print(f"3 sigma/mean   {ratio:.4%}  (at most {args.limit:.2%}, {verdict})")
    return 0 if ratio <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
