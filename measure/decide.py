"""Winner and decision time from the hot outputs of one transient."""
import re

import numpy as np

from .waves import MeasureError, column, first_crossing, value_at
from .windows import mean_between

CHANNELS = 8           # one core; a cascade of two has sixteen
WINDOW = 1.4e-6        # compete window, 14 cycles at 10 MHz
LATCH_SPAN = 0.2e-6    # latch and copy, two cycles with compete still high


def channel_count(waves, prefixes=("hot", "score")):
    """Number of channels in a run, from its numbered columns, which must agree."""
    counts = {}
    for prefix in prefixes:
        pattern = re.compile(rf"v\({prefix}(\d+)\)$")
        numbers = sorted(int(found.group(1)) for found in map(pattern.match, waves) if found)
        if numbers != list(range(len(numbers))):
            raise MeasureError(f"{prefix} columns {numbers} are not numbered from 0 without a gap")
        counts[prefix] = len(numbers)
    if len(set(counts.values())) != 1 or min(counts.values()) < 2:
        raise MeasureError(f"columns by channel do not agree: {counts}")
    return counts[prefixes[0]]


def channel_columns(waves, prefix):
    return [column(waves, f"v({prefix}{k})") for k in range(channel_count(waves))]


def code_at(t, hots, when, threshold):
    code = 0
    for bit, hot in enumerate(hots):
        if value_at(t, hot, when) > threshold:
            code |= 1 << bit
    return code


def codes(hots, threshold):
    weights = (1 << np.arange(len(hots)))[:, None]
    return np.sum((np.asarray(hots) > threshold) * weights, axis=0)


def is_onehot(code):
    return code > 0 and code & (code - 1) == 0


def highest_code(t, sources, when):
    """The one-hot code of the highest score at when, or None where the two highest are equal."""
    levels = [value_at(t, source, when) for source in sources]
    order = sorted(levels, reverse=True)
    if order[0] - order[1] < 1e-6:
        return None
    return 1 << int(np.argmax(levels))


def expected_code(t, sources, when):
    code = highest_code(t, sources, when)
    if code is None:
        raise MeasureError("no single highest score")
    return code


def last_entry(t, hots, final, end, threshold):
    """Time of the last entry into code final that holds up to end."""
    states = codes(hots, threshold)
    before = np.nonzero((t < end) & (states != final))[0]
    if len(before) == 0:
        return float(t[0])
    i = before[-1]
    later = min(i + 1, len(t) - 1)
    entry = float(t[i])
    for bit, hot in enumerate(hots):
        if (states[i] >> bit & 1) == (final >> bit & 1):
            continue
        span = hot[later] - hot[i]
        share = (threshold - hot[i]) / span if span else 1.0
        entry = max(entry, float(t[i] + share * (t[later] - t[i])))
    return min(entry, end)


def decision(t, hots, compete, sources, vdd, window=WINDOW):
    """Return (correct, t_decide) with t_decide in seconds from compete, or None."""
    threshold = vdd / 2
    start = first_crossing(t, compete, threshold, +1)
    end = start + window
    final = code_at(t, hots, end, threshold)
    correct = final == expected_code(t, sources, end)
    if not correct:
        return False, None
    return True, last_entry(t, hots, final, end, threshold) - start


def from_waves(waves, vdd, window=WINDOW):
    t = column(waves, "time")
    hots = channel_columns(waves, "hot")
    sources = channel_columns(waves, "score")
    return decision(t, hots, column(waves, "v(compete)"), sources, vdd, window)


def has_winner(waves, vdd, window=WINDOW):
    """Whether one score stands highest where the window closes."""
    t = column(waves, "time")
    end = first_crossing(t, column(waves, "v(compete)"), vdd / 2, +1) + window
    return highest_code(t, channel_columns(waves, "score"), end) is not None


def resolution(t, hots, compete, sample, vdd, lead=50e-9):
    """Time from compete to the last entry into the one-hot code that holds up to lead before
    the sampling gates close again, in seconds, or None where no one-hot code is reached by then.

    The window's result plays no part, so a late or wrong decision still gives its time.
    """
    threshold = vdd / 2
    start = first_crossing(t, compete, threshold, +1)
    end = first_crossing(t, sample, threshold, +1, after=start) - lead
    if not end > start:
        raise MeasureError(f"the gates sample again {lead * 1e9:.0f} ns or less after compete")
    final = code_at(t, hots, end, threshold)
    if not is_onehot(final):
        return None
    return last_entry(t, hots, final, end, threshold) - start


def resolution_from_waves(waves, vdd):
    hots = channel_columns(waves, "hot")
    return resolution(column(waves, "time"), hots, column(waves, "v(compete)"), column(waves, "v(sample)"), vdd)


def vcom_overshoot(t, vcom, compete, sources, vdd, window=WINDOW, lead=20e-9):
    """Overshoot of vcom in percent after the winner's score steps up past the judged window.

    vcom is read before the step at its 10 % point and finally lead before compete falls.
    """
    threshold = vdd / 2
    end = first_crossing(t, compete, threshold, +1) + window
    stop = first_crossing(t, compete, threshold, -1, after=end) - lead
    if not stop > end:
        raise MeasureError("compete falls before the step can settle")
    winner = sources[int(np.argmax([value_at(t, source, end) for source in sources]))]
    base = value_at(t, winner, end)
    lift = value_at(t, winner, stop) - base
    if lift < 1e-3:
        raise MeasureError(f"the winner's score rises {lift * 1e3:.3g} mV after the window, not a step")
    start = first_crossing(t, winner, base + 0.1 * lift, +1, after=end)
    before = value_at(t, vcom, start)
    final = value_at(t, vcom, stop)
    if final - before < 0.1 * lift:
        raise MeasureError(f"vcom moves {(final - before) * 1e3:.3g} mV for a {lift * 1e3:.3g} mV step")
    inside = (t > start) & (t < stop)
    peak = float(np.max(vcom[inside], initial=final))
    return 100 * (peak - final) / (final - before)


def overshoot_inputs(waves):
    """Columns for vcom_overshoot, in its order."""
    sources = channel_columns(waves, "score")
    return column(waves, "time"), column(waves, "v(vcom)"), column(waves, "v(compete)"), sources


def supply_means(t, supply, pu, compete, vdd):
    """Mean supply current over the sequencer's powered interval and over its compete phase.

    The bench keeps the core powered past the latch, so both intervals end where the
    sequencer would power the core down: one window and the latch after compete rises.
    """
    threshold = vdd / 2
    power_up = first_crossing(t, pu, threshold, +1)
    start = first_crossing(t, compete, threshold, +1, after=power_up)
    end = start + WINDOW + LATCH_SPAN
    return mean_between(t, supply, power_up, end), mean_between(t, supply, start, end)


def supply_inputs(waves, supply="i(vdda)"):
    """Columns for supply_means, in its order, with the supply current as drawn."""
    return (column(waves, "time"), -column(waves, supply), column(waves, "v(pu)"),
            column(waves, "v(compete)"))
