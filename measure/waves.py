"""Reading ngspice wrdata files and simple waveform queries."""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames into a dict of arrays.

    Lines starting with # are notes in hand-made test cases; ngspice writes none.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {names[0]} is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} (have {', '.join(waves)})")
    return waves[name]


def value_at(t, y, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the waveform ({t[0]:g} to {t[-1]:g})")
    return float(np.interp(when, t, y))


def crossings(t, y, level, direction):
    """Times at which y passes level, rising (direction +1) or falling (-1), interpolated."""
    above = y > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        span = y[i + 1] - y[i]
        share = (level - y[i]) / span if span else 0.0
        times.append(float(t[i] + share * (t[i + 1] - t[i])))
    return times


def first_crossing(t, y, level, direction, after=None):
    times = [when for when in crossings(t, y, level, direction) if after is None or when >= after]
    if not times:
        edge = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g}")
    return times[0]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
