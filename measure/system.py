"""Decision, wake-up time and analog supply current of the system bench."""
import sys

from .decide import CHANNELS, code_at, expected_code, last_entry
from .waves import MeasureError, column, crossings, first_crossing
from .windows import mean_between, settled_mean

# After entry the nodes left floating draw a current that falls about as 1/t, so the
# power-down reading waits 8 us and its two 0.5 us windows (five clock periods) must
# agree within 10 %.
DOWN_DELAY = 8e-6
DOWN_WINDOW = 0.5e-6
CODE_DELAY = 10e-9      # code is read this long after done rises


def latched_code(t, done, codes, threshold):
    """Return (code, t_done) at the first rising edge of done, or (None, None) without one."""
    edges = crossings(t, done, threshold, +1)
    if not edges:
        return None, None
    return code_at(t, codes, edges[0] + CODE_DELAY, threshold), edges[0]


def wake_time(t, pu, t_done, threshold):
    """Time from the last rise of pu before done to done."""
    rises = [when for when in crossings(t, pu, threshold, +1) if when < t_done]
    if not rises:
        raise MeasureError("done rose without a rising pu before it")
    return t_done - rises[-1]


def compete_window(t, compete, threshold):
    """The first rise of compete and its next fall."""
    start = first_crossing(t, compete, threshold, +1)
    return start, first_crossing(t, compete, threshold, -1, after=start)


def decision_time(t, hots, window, code, threshold):
    """Time from the rise of compete to the last entry into the latched code."""
    start, stop = window
    return last_entry(t, hots, code, stop, threshold) - start


def down_current(t, supply, core_pu, threshold):
    """Supply current in power-down, from two windows after entry that must agree."""
    entry = crossings(t, core_pu, threshold, -1)
    if not entry:
        raise MeasureError("the core never powers down")
    start = entry[-1] + DOWN_DELAY
    windows = [(start, start + DOWN_WINDOW), (start + DOWN_WINDOW, start + 2 * DOWN_WINDOW)]
    return settled_mean(t, supply, windows)


def figures(waves, vdd):
    """Figures of one run as a dict. A figure that can't be read is left out."""
    threshold = vdd / 2
    t = column(waves, "time")
    pu = column(waves, "v(pu)")
    core_pu = column(waves, "v(core_pu)")
    compete = column(waves, "v(core_compete)")
    done = column(waves, "v(done)")
    codes = [column(waves, f"v(code{k})") for k in range(CHANNELS)]
    scores = [column(waves, f"v(score{k})") for k in range(CHANNELS)]
    hots = [column(waves, f"v(hot{k})") for k in range(CHANNELS)]
    supply = -column(waves, "i(vdda)")

    window = compete_window(t, compete, threshold)
    result = {}
    code, t_done = latched_code(t, done, codes, threshold)
    result["correct"] = int(code is not None and code == expected_code(t, scores, t_done))
    if code is not None:
        result["code"] = code
    if result["correct"]:
        result["t_wake_us"] = wake_time(t, pu, t_done, threshold) * 1e6
        result["t_decide_us"] = decision_time(t, hots, window, code, threshold) * 1e6
    result["i_active_ua"] = mean_between(t, supply, *window) * 1e6
    try:
        result["i_down_na"] = down_current(t, supply, core_pu, threshold) * 1e9
    except MeasureError as error:
        print(f"measure system: no i_down_na: {error}", file=sys.stderr)
    return result

