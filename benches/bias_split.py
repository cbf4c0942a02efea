# ---------------------------------------------------------------------------
# bias_split.py  common and between-output spread of the bias sinks
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mc_stats  # noqa: E402

FIGURES    = ("ibias0_na", "ibias1_na", "ibias2_na", "ibias3_na")
LIMIT      = 0.01
CONFIDENCE = 0.95
SAMPLE     = re.compile(r"^(.+)_sample_([1-9][0-9]*)$")


class SplitError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SplitError(message)


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

def read_table(folder, figures=FIGURES, expected=None):
    """One row of output currents for every sample run, in sample order.

    Every run must print every figure, and the runs must be numbered 1 to n
    at one corner, because a gap or a second corner would pair currents of
    different draws.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SplitError(f"{folder} is not a folder")
    runs, corners = {}, set()
    for run in folder.iterdir():
        match = SAMPLE.match(run.name)
        if run.is_dir() and match:
            corners.add(match.group(1))
            runs[int(match.group(2))] = run
    if not runs:
        raise SplitError(f"{folder} holds no sample runs")
    if len(corners) > 1:
        raise SplitError(f"{folder} holds samples of {', '.join(sorted(corners))}, "
                         "not of one corner")
    if expected is not None and len(runs) != expected:
        raise SplitError(f"{folder} holds {len(runs)} sample runs, not {expected}")
    gaps = sorted(set(range(1, max(runs) + 1)) - runs.keys())
    if gaps:
        raise SplitError(f"sample {gaps[0]} is missing from {folder}")
    table = []
    for number in sorted(runs):
        log = runs[number] / "run.log"
        try:
            table.append([mc_stats.read_value(log, figure) for figure in figures])
        except mc_stats.StatsError as error:
            raise SplitError(str(error)) from None
    return table


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Estimate:
    """sigma/mean with the bounds of its confidence interval."""
    value: float
    low: float
    high: float


@dataclass(frozen=True)
class Split:
    samples: int
    names: tuple
    means: tuple         # per output
    mean: float          # over every output and sample
    totals: tuple        # Estimate per output
    common: Estimate
    between: Estimate
    degrees: int         # of the between part
    confidence: float    # of every interval

    @property
    def worst(self):
        """Index of the output with the greatest total spread."""
        return max(range(len(self.totals)), key=lambda index: self.totals[index].value)


def chi2_quantile(probability, degrees):
    """Wilson-Hilferty quantile, within 0.1 % of the exact one from 30 degrees."""
    z = NormalDist().inv_cdf(probability)
    ratio = 2 / (9 * degrees)
    return degrees * (1 - ratio + z * math.sqrt(ratio)) ** 3


def _chi2_interval(variance, degrees, mean, confidence):
    tail = (1 - confidence) / 2
    low = variance * degrees / chi2_quantile(1 - tail, degrees)
    high = variance * degrees / chi2_quantile(tail, degrees)
    return Estimate(math.sqrt(variance) / mean, math.sqrt(low) / mean,
                    math.sqrt(high) / mean)


def split(table, names=FIGURES, confidence=CONFIDENCE):
    """Total spread of each output, and its common and between-output parts.

    Each current is read as i = c + d, with c shared by every output of a
    sample and d drawn for each output alone. The residual of the two-way
    table (sample and output means taken out) gives var(d), because each
    row judges an output about its own mean. var(c) is the variance of the
    sample means less var(d) over the output count.
    """
    count, width = len(table), len(names)
    if width < 2:
        raise SplitError("a split needs at least two outputs")
    if count < 3:
        raise SplitError(f"a split needs at least three samples, the table has {count}")
    for number, row in enumerate(table, 1):
        if len(row) != width:
            raise SplitError(f"sample {number} holds {len(row)} values for "
                             f"{width} outputs")
        for name, value in zip(names, row):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise SplitError(f"sample {number}: {name} is {value!r}, not a number")

    # means
    row_means = [sum(row) / width for row in table]
    column_means = [sum(row[index] for row in table) / count for index in range(width)]
    mean = sum(row_means) / count
    if min(column_means) <= 0:
        raise SplitError(f"an output has a mean of {min(column_means):g}, so "
                         "sigma/mean means nothing")

    # total of each output
    totals = []
    for index in range(width):
        variance = sum((row[index] - column_means[index]) ** 2 for row in table) / (count - 1)
        totals.append(_chi2_interval(variance, count - 1, column_means[index], confidence))

    # between outputs
    degrees = (count - 1) * (width - 1)
    residual = sum((row[index] - row_mean - column_means[index] + mean) ** 2
                   for row, row_mean in zip(table, row_means) for index in range(width))
    between_variance = residual / degrees
    between = _chi2_interval(between_variance, degrees, mean, confidence)

    # Common part: a difference of two variances, so its interval is the
    # normal one of the difference.
    means_variance = sum((value - mean) ** 2 for value in row_means) / (count - 1)
    common_variance = means_variance - between_variance / width
    error = math.sqrt(2 * means_variance ** 2 / (count - 1)
                      + 2 * (between_variance / width) ** 2 / degrees)
    z = NormalDist().inv_cdf(1 - (1 - confidence) / 2)
    common = Estimate(math.sqrt(max(common_variance, 0.0)) / mean,
                      math.sqrt(max(common_variance - z * error, 0.0)) / mean,
                      math.sqrt(max(common_variance + z * error, 0.0)) / mean)

    return Split(samples=count, names=tuple(names), means=tuple(column_means), mean=mean,
                 totals=tuple(totals), common=common, between=between, degrees=degrees,
                 confidence=confidence)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _interval(estimate):
    return (f"{estimate.value * 100:7.3f} %  ({estimate.low * 100:.3f} "
            f"to {estimate.high * 100:.3f})")


def report(result, limit=LIMIT):
    worst = result.worst
    lines = [f"samples        {result.samples}",
             f"mean           {result.mean:.4f}",
             f"confidence     {result.confidence * 100:g} %",
             "",
             f"{'Output':14s} {'mean':>9s}   sigma/mean (interval)"]
    for name, output_mean, total in zip(result.names, result.means, result.totals):
        lines.append(f"{name:14s} {output_mean:9.4f}  {_interval(total)}")
    lines += ["",
              f"{'common':14s} {'':9s}  {_interval(result.common)}",
              f"{'between':14s} {'':9s}  {_interval(result.between)}  "
              f"({result.degrees} degrees of freedom)",
              ""]
    for label, estimate in ((f"worst output   {result.names[worst]}", result.totals[worst]),
                            ("between part", result.between)):
        verdict = "met" if estimate.value <= limit else "FAILED"
        lines.append(f"{label:28s} {estimate.value * 100:.3f} %  "
                     f"(at most {limit * 100:g} %, {verdict})")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="bias_split")
    parser.add_argument("folder", help="bias bench folder of a signoff sim run with samples")
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--limit", type=float, default=LIMIT,
                        help="largest sigma/mean of an output (default 0.01)")
    try:
        args = parser.parse_args(argv)
        result = split(read_table(args.folder, expected=args.samples))
    except SplitError as error:
        print(f"bias_split: error: {error}", file=sys.stderr)
        return 1
    print(report(result, args.limit), end="")
    return 0 if result.totals[result.worst].value <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
