"""Frequency and reference trim searches."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

FREQUENCY_CODES = 1024
REFERENCE_CODES = 32


class TrimError(ValueError):
    """A trim that cannot be trusted: a bad table, or no code that serves."""


def frequency_table(rows):
    """Codes and frequencies sorted by code, checked for a strictly monotonic frequency."""
    rows = list(rows or [])
    if len(rows) < 2:
        raise TrimError("a frequency table needs at least two codes")
    codes, frequencies = [], []
    for row in rows:
        try:
            code, hertz = row
        except (TypeError, ValueError):
            raise TrimError(f"a row of the frequency table is not (code, frequency): {row!r}") from None
        if not isinstance(code, (int, np.integer)) or not 0 <= code < FREQUENCY_CODES:
            raise TrimError(f"code {code!r} is not a frequency code")
        if not isinstance(hertz, (int, float, np.floating)) or not math.isfinite(hertz) or hertz <= 0:
            raise TrimError(f"code {code} has no valid frequency: {hertz!r}")
        codes.append(int(code))
        frequencies.append(float(hertz))
    order = np.argsort(codes)
    codes, frequencies = np.array(codes)[order], np.array(frequencies)[order]
    if np.any(np.diff(codes) == 0):
        raise TrimError("a code appears twice in the frequency table")
    steps = np.diff(frequencies)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise TrimError("the frequency is not monotonic in the code")
    return codes, frequencies


def best_code(rows, target):
    """The code of the table whose frequency lies nearest the target, which must lie inside the table."""
    codes, frequencies = frequency_table(rows)
    if not frequencies.min() <= target <= frequencies.max():
        raise TrimError(f"{target / 1e6:.3f} MHz lies outside the table's "
                        f"{frequencies.min() / 1e6:.3f} to {frequencies.max() / 1e6:.3f} MHz")
    return int(codes[np.argmin(np.abs(frequencies - target))])


def estimate_code(rows, target):
    """The code at which a monotonic interpolation of the table reaches the target."""
    codes, frequencies = frequency_table(rows)
    if not frequencies.min() <= target <= frequencies.max():
        raise TrimError(f"{target / 1e6:.3f} MHz lies outside the table")
    rising = frequencies[-1] > frequencies[0]
    inverse = PchipInterpolator(frequencies if rising else frequencies[::-1], codes if rising else codes[::-1])
    return int(np.clip(np.rint(inverse(target)), codes[0], codes[-1]))


def search_frequency(measure, target, limit=12):
    """Bisect the codes for the target with measure(code) in Hz; returns (code, table)."""
    table = {}

    def at(code):
        if code not in table:
            if len(table) >= limit:
                raise TrimError(f"the frequency search took more than {limit} measurements")
            table[code] = measure(code)
            print(f"trim: code {code} gives {table[code] / 1e6:.4f} MHz", flush=True)
        return table[code]

    low, high = 0, FREQUENCY_CODES - 1
    falling = at(high) < at(low)
    if not min(at(low), at(high)) <= target <= max(at(low), at(high)):
        raise TrimError(f"{target / 1e6:.3f} MHz is outside the range "
                        f"{min(at(low), at(high)) / 1e6:.3f} to {max(at(low), at(high)) / 1e6:.3f} MHz")
    while high - low > 1:
        middle = (low + high) // 2
        if (at(middle) > target) == falling:
            low = middle
        else:
            high = middle
    rows = sorted(table.items())
    return best_code(rows, target), rows


def lowest_quiet_code(fires, limit=7):
    """The lowest reference code for which fires(code) is false, by bisection; fires must fall with code."""
    seen = {}

    def at(code):
        if code not in seen:
            if len(seen) >= limit:
                raise TrimError(f"the reference search took more than {limit} runs")
            seen[code] = bool(fires(code))
            print(f"trim: reference code {code} {'fires' if seen[code] else 'stays quiet'}", flush=True)
        return seen[code]

    low, high = 0, REFERENCE_CODES - 1
    if at(high):
        raise TrimError("the comparator fires on a quiet tank at every reference code")
    if not at(low):
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle):
            low = middle
        else:
            high = middle
    return high
