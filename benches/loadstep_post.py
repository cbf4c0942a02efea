# ---------------------------------------------------------------------------
# loadstep_post.py  settling of bias outputs and vref after a step
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

DATA    = "loadstep.txt"
COLUMNS = ("time", "step_v", "out0_na", "out1_na", "out2_na", "out3_na", "vref_v")
OTHERS  = ("out1_na", "out2_na", "out3_na")

LOW_V           = 0.6      # held level of the stepped output
LEVEL_TOLERANCE = 0.01     # V, step levels against 0.6 V and VDD
EDGE_SHARE      = 0.01     # of the swing, where an edge is found
DEPARTURE_V     = 1e-6     # V, where an edge starts
OUTPUT_BAND     = 0.01     # settled within 1 % of the current
VREF_BAND_V     = 1e-4     # settled within 0.1 mV
TAIL_SHARE      = 0.1      # end of a hold that gives the settled current
DECIDED_SHARE   = 0.5      # settling must end in the first half of a hold
LEAST_SAMPLES   = 20       # per hold


class PostError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of the wrdata file by name, each a list of floats."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path} cannot be read: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PostError(f"{path} is empty")

    names = tuple(lines[0].split())
    if names != COLUMNS:
        raise PostError(f"{path}: columns are {' '.join(names)}, expected "
                        f"{' '.join(COLUMNS)}")

    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PostError(f"{path}:{number}: {len(fields)} values, expected "
                            f"{len(COLUMNS)}")
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise PostError(f"{path}:{number}: {name} reads '{field}'") from None
            if not math.isfinite(value):
                raise PostError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)

    time = columns["time"]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise PostError(f"{path}:{index + 2}: time {time[index]:g} does "
                            f"not follow {time[index - 1]:g}")
    if len(time) < 2 * LEAST_SAMPLES:
        raise PostError(f"{path} holds {len(time)} samples")
    return columns


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def departure(time, step, index, level):
    """Time of the last sample before `index` that still sits at `level`."""
    while index > 0 and abs(step[index] - level) > DEPARTURE_V:
        index -= 1
    return time[index]


def find_edges(time, step, vdd):
    """Times at which the stepped output leaves 0.6 V and leaves VDD."""
    for name, value, wanted in (("first", step[0], LOW_V),
                                ("highest", max(step), vdd),
                                ("last", step[-1], LOW_V)):
        if abs(value - wanted) > LEVEL_TOLERANCE:
            raise PostError(f"the {name} level of the stepped output is "
                            f"{value:.4f} V, expected {wanted:.4f} V")

    # An edge is found where it passes EDGE_SHARE of the swing, and starts
    # where the output last sat at its level.
    margin = EDGE_SHARE * (vdd - LOW_V)
    low, high = LOW_V + margin, vdd - margin
    levels = {"rise": step[0], "fall": max(step)}
    edges = []
    state = "low"
    for index in range(1, len(step)):
        if state == "low" and step[index] > low:
            edges.append(("rise", index))
            state = "rising"
        elif state == "rising" and step[index] > high:
            state = "high"
        elif state == "high" and step[index] < high:
            edges.append(("fall", index))
            state = "falling"
        elif state == "falling" and step[index] < low:
            state = "done"
        elif state == "done" and step[index] > low:
            raise PostError(f"the stepped output leaves {LOW_V} V again at "
                            f"{time[index] * 1e6:.3f} us")
    if [kind for kind, _ in edges] != ["rise", "fall"] or state != "done":
        raise PostError("the stepped output must rise once to VDD and fall "
                        "once back to 0.6 V")
    return tuple(departure(time, step, index, levels[kind]) for kind, index in edges)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PostError(f"no sample at {moment * 1e6:.3f} us")


def hold(time, start, stop):
    """Indices of the samples from `start` up to `stop`."""
    indices = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(indices) < LEAST_SAMPLES:
        raise PostError(f"only {len(indices)} samples from {start * 1e6:.3f} "
                        f"to {stop * 1e6:.3f} us")
    return indices


def settled_value(time, values, indices):
    """Mean over the last TAIL_SHARE of a hold."""
    begin = time[indices[0]] + (1 - TAIL_SHARE) * (time[indices[-1]] - time[indices[0]])
    tail = [values[index] for index in indices if time[index] >= begin]
    return sum(tail) / len(tail)


def settling(time, values, indices, start, target, band, name):
    """Time from the edge at `start` until `values` stays within `band` of
    `target`, and the largest distance from it over the hold."""
    stop = time[indices[-1]]
    outside = [index for index in indices if abs(values[index] - target) > band]
    farthest = max(abs(values[index] - target) for index in indices)
    if not outside:
        return 0.0, farthest
    last = outside[-1]
    if last == indices[-1]:
        raise PostError(f"{name} is still outside its band at "
                        f"{stop * 1e6:.3f} us")
    entry = time[last + 1] - start
    if entry > DECIDED_SHARE * (stop - start):
        raise PostError(f"{name} settles {entry * 1e6:.3f} us after the edge "
                        f"at {start * 1e6:.3f} us, later than "
                        f"{DECIDED_SHARE:.0%} of its hold")
    return entry, farthest


def figures(columns, vdd):
    time = columns["time"]
    rise, fall = find_edges(time, columns["step_v"], vdd)
    holds = (("rising edge", rise, fall), ("falling edge", fall, time[-1]))

    result = {"settle_us": 0.0, "others_pct": 0.0, "others_settle_us": 0.0,
              "vref_uv": 0.0, "vref_settle_us": 0.0}
    for edge, start, stop in holds:
        indices = hold(time, start, stop)

        # stepped output against its own settled current
        stepped = columns["out0_na"]
        final = settled_value(time, stepped, indices)
        if final <= 0:
            raise PostError(f"ibias0 after the {edge} carries {final:g} nA")
        entry, _ = settling(time, stepped, indices, start, final, OUTPUT_BAND * final,
                            f"ibias0 after the {edge}")
        result["settle_us"] = max(result["settle_us"], entry * 1e6)

        # held outputs against their current before the edge
        for name in OTHERS:
            before = value_at(time, columns[name], start)
            if before <= 0:
                raise PostError(f"{name} before the {edge} carries {before:g} nA")
            entry, farthest = settling(time, columns[name], indices, start, before,
                                       OUTPUT_BAND * before,
                                       f"{name} after the {edge}")
            result["others_pct"] = max(result["others_pct"], 100 * farthest / before)
            result["others_settle_us"] = max(result["others_settle_us"], entry * 1e6)

        # vref against its value before the edge
        before = value_at(time, columns["vref_v"], start)
        entry, farthest = settling(time, columns["vref_v"], indices, start, before,
                                   VREF_BAND_V, f"vref after the {edge}")
        result["vref_uv"] = max(result["vref_uv"], farthest * 1e6)
        result["vref_settle_us"] = max(result["vref_settle_us"], entry * 1e6)
    return result


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        vdd = float(supply)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD reads '{supply}'") from None
    if not math.isfinite(vdd) or vdd <= LOW_V + 2 * LEVEL_TOLERANCE:
        raise PostError(f"SIGNOFF_VDD of {supply} V leaves no step above {LOW_V} V")
    return Path(folder), vdd


def main(argv=None):
    parser = Parser(prog="loadstep_post")
    try:
        parser.parse_args(argv)
        folder, vdd = environment()
        result = figures(read_waveforms(folder / DATA), vdd)
    except PostError as error:
        reason = " ".join(str(error).split())
        print(f"loadstep_post: error: {reason}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
