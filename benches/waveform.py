"""Shared reading and measuring helpers for the bench post-scripts."""

import math
import re
import sys
from pathlib import Path

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


class MeasureError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def read_columns(path, count, increasing=True):
    """Read a wrdata file (one optional header line) and return its count columns as arrays.

    With increasing, the first column (time or frequency) must rise from row to row.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if numbered and not all(map(_is_number, numbered[0][1])):
        numbered = numbered[1:]

    rows = []
    for number, fields in numbered:
        if len(fields) != count:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {count}")
        if not all(map(_is_number, fields)):
            raise MeasureError(f"{path} line {number}: non-numeric field in {' '.join(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if not np.isfinite(table).all():
        row = int(np.argmin(np.isfinite(table).all(axis=1)))
        raise MeasureError(f"{path} line {numbered[row][0]}: NaN or infinite value")
    if increasing and np.any(np.diff(table[:, 0]) <= 0):
        row = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 1
        raise MeasureError(f"{path} line {numbered[row][0]}: first column does not increase")
    return tuple(table.T)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def tail_mean(time, values, fraction):
    """Mean of values over the last fraction of their time span, or the last value if that holds no other."""
    window = time >= time[-1] - fraction * (time[-1] - time[0])
    return float(values[window].mean())


def last_exit(time, deviation, band):
    """Time at which deviation last leaves the band +-band, or None if it never leaves it."""
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[last])

    # Back to the band edge by linear interpolation, so the result does not depend on the time step
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def run(measure):
    """Call measure() for (figures, notes) and print them, or exit non-zero with the reason."""
    script = Path(sys.argv[0]).stem
    try:
        figures, notes = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        sys.exit(f"{script}: {error}")

    for note in notes:
        print(f"note: {note}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
