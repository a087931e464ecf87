"""Averages of a waveform over time windows."""
import numpy as np

from .waves import MeasureError


def mean_between(t, y, start, stop):
    """Time average of y from start to stop, with the ends interpolated."""
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the waveform ({t[0]:g} to {t[-1]:g})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def settled_mean(t, y, windows, tolerance=0.10):
    """The larger of two window means, provided they agree within tolerance of the larger."""
    if len(windows) != 2:
        raise MeasureError("two windows are needed")
    first, second = (mean_between(t, y, start, stop) for start, stop in windows)
    larger = max(abs(first), abs(second))
    if abs(first - second) > tolerance * larger:
        raise MeasureError(f"not settled: window means {first:.4g} and {second:.4g} differ by more than {tolerance:.0%}")
    return first if abs(first) >= abs(second) else second
