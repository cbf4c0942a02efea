# ---------------------------------------------------------------------------
# trim.py  trim code table and optimum-code selection
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path


class TrimError(ValueError):
    """A trim table, sweep or selection that cannot be trusted."""


@dataclass(frozen=True)
class TrimCode:
    code: int
    added_units: int
    total_units: int
    scale: float
    step_percent: float | None


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _check_bits(bits):
    if not _is_int(bits) or bits < 1:
        raise TrimError(f"trim bits must be an integer of at least 1, "
                        f"got {bits!r}")
    return 2 ** bits


# ---------------------------------------------------------------------------
# Temperature coefficient
# ---------------------------------------------------------------------------

def box_tc_ppm(temps, values):
    temps = list(temps)
    values = list(values)
    if len(temps) != len(values):
        raise TrimError(f"{len(temps)} temperatures but {len(values)} values")
    if len(temps) < 2:
        raise TrimError(f"box TC needs at least 2 points, got {len(temps)}")
    for name, series in (("temperature", temps), ("value", values)):
        for item in series:
            if not _is_number(item):
                raise TrimError(f"{name} {item!r} is not a finite number")

    span = max(temps) - min(temps)
    if span == 0:
        raise TrimError("temperature span is zero")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise TrimError(f"mean value {mean:g} is not positive")
    return (max(values) - min(values)) / (mean * span) * 1e6


# ---------------------------------------------------------------------------
# Code table
# ---------------------------------------------------------------------------

def code_table(bits, base_units):
    count = _check_bits(bits)
    if not _is_int(base_units) or base_units <= 0:
        raise TrimError(f"base units must be a positive integer, "
                        f"got {base_units!r}")

    # V25a goes with the square root of the total width.
    scales = [math.sqrt((base_units + code) / base_units)
              for code in range(count)]
    rows = []
    for code, scale in enumerate(scales):
        step = None
        if code + 1 < count:
            step = (scales[code + 1] / scale - 1) * 100
        rows.append(TrimCode(code, code, base_units + code, scale, step))
    return rows


def largest_step_percent(bits, base_units):
    return max(row.step_percent for row in code_table(bits, base_units)
               if row.step_percent is not None)


# ---------------------------------------------------------------------------
# Search codes
# ---------------------------------------------------------------------------

def coarse_codes(bits, stride=4):
    count = _check_bits(bits)
    if not _is_int(stride) or stride < 1:
        raise TrimError(f"stride must be an integer of at least 1, "
                        f"got {stride!r}")
    codes = list(range(0, count, stride))
    if codes[-1] != count - 1:
        codes.append(count - 1)
    return codes


def fine_codes(best, bits, radius=3, done=()):
    count = _check_bits(bits)
    if not _is_int(best) or not 0 <= best < count:
        raise TrimError(f"best code {best!r} is outside 0 .. {count - 1}")
    if not _is_int(radius) or radius < 0:
        raise TrimError(f"radius must be a non-negative integer, "
                        f"got {radius!r}")
    done = set(done)
    low = max(0, best - radius)
    high = min(count - 1, best + radius)
    return [code for code in range(low, high + 1) if code not in done]


# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

def select_code(tc_by_code, bits):
    count = _check_bits(bits)
    if not tc_by_code:
        raise TrimError("no trim codes to select from")
    for code, tc in tc_by_code.items():
        if not _is_int(code) or not 0 <= code < count:
            raise TrimError(f"code {code!r} is outside 0 .. {count - 1}")
        if tc is not None and (not _is_number(tc) or tc < 0):
            raise TrimError(f"code {code}: TC {tc!r} is not a finite "
                            f"non-negative number")

    best = None
    for code in sorted(tc_by_code):
        tc = tc_by_code[code]
        if tc is not None and (best is None or tc < best[1]):
            best = (code, tc)
    if best is None:
        raise TrimError(f"none of the {len(tc_by_code)} codes converged")
    return best


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def read_sweep(path, points):
    """Return (temps, values) of an ngspice wrdata file, None if short."""
    path = Path(path)
    if not _is_int(points) or points < 2:
        raise TrimError(f"points must be an integer of at least 2, "
                        f"got {points!r}")
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise TrimError(f"{path}: is empty")
    temps = []
    values = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            temp, value = (float(field) for field in fields)
        except ValueError:
            raise TrimError(f"{path}:{number}: expected two numbers, "
                            f"got {line.strip()!r}") from None
        if not (math.isfinite(temp) and math.isfinite(value)):
            raise TrimError(f"{path}:{number}: non-finite number "
                            f"in {line.strip()!r}")
        if temps and temp <= temps[-1]:
            raise TrimError(f"{path}:{number}: temperature {temp:g} does not "
                            f"increase")
        temps.append(temp)
        values.append(value)

    if len(temps) > points:
        raise TrimError(f"{path}: {len(temps)} rows, expected {points}")
    if len(temps) < points:
        return None
    return temps, values
