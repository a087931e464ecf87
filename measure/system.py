"""Decision, wake-up time, analog supply current and energy of the system benches."""
import sys

from .decide import channel_count, code_at, highest_code, last_entry
from .waves import MeasureError, column, crossings, first_crossing, value_at
from .windows import mean_between, settled_mean

# Power-down holds every node, so the reading waits 5 us after entry and its two 0.5 us
# windows (five clock periods) must agree within 10 %.
DOWN_DELAY = 5e-6
DOWN_WINDOW = 0.5e-6
SAMPLE_SPAN = 0.4e-6    # four clock periods before the gates open
CODE_DELAY = 10e-9      # code is read this long after done rises
PHASES = ("boost", "settle", "sample", "hold", "compete")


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


def phase_windows(t, core_pu, boost, sample, compete, threshold):
    """Windows of the five phases of the first decision, in order, from the core's controls."""
    power_up = first_crossing(t, core_pu, threshold, +1)
    boost_end = first_crossing(t, boost, threshold, -1, after=power_up)
    sample_end = first_crossing(t, sample, threshold, -1, after=boost_end)
    compete_start = first_crossing(t, compete, threshold, +1, after=sample_end)
    compete_end = first_crossing(t, compete, threshold, -1, after=compete_start)
    sample_start = sample_end - SAMPLE_SPAN
    if sample_start <= boost_end:
        raise MeasureError(f"sampling at {sample_start:g} starts before boost ends at {boost_end:g}")
    edges = (power_up, boost_end, sample_start, sample_end, compete_start, compete_end)
    return dict(zip(PHASES, zip(edges[:-1], edges[1:])))


def powered_window(t, core_pu, threshold):
    """The first rise of core_pu and its next fall."""
    start = first_crossing(t, core_pu, threshold, +1)
    return start, first_crossing(t, core_pu, threshold, -1, after=start)


def decision_energy(t, supply, window, vdd):
    """Energy drawn from VDDA over the powered window, in joules."""
    start, stop = window
    return mean_between(t, supply, start, stop) * vdd * (stop - start)


def down_entry(t, core_pu, threshold):
    entry = crossings(t, core_pu, threshold, -1)
    if not entry:
        raise MeasureError("the core never powers down")
    return entry[-1]


def down_current(t, supply, entry):
    """Supply current in power-down, from two windows after entry that must agree."""
    start = entry + DOWN_DELAY
    windows = [(start, start + DOWN_WINDOW), (start + DOWN_WINDOW, start + 2 * DOWN_WINDOW)]
    return settled_mean(t, supply, windows)


def down_end_current(t, supply, entry):
    """Supply current over the last window of the run, which must lie in power-down."""
    start = t[-1] - DOWN_WINDOW
    if start < entry:
        raise MeasureError(f"the last window starts at {start:g}, before power-down at {entry:g}")
    return mean_between(t, supply, start, t[-1])


def abort_figures(t, pu, compete, done, codes, vcom, code, t_done, threshold):
    """Figures of a second decision whose pu falls in compete, or {} where pu never rises again.

    The result latched before must stay on code with done low, and vcom is read at the
    end of the run.
    """
    if t_done is None:
        return {}
    rises = [when for when in crossings(t, pu, threshold, +1) if when > t_done]
    if not rises:
        return {}
    if vcom is None:
        raise MeasureError("pu rises again after done, and there is no vector v(vcom)")
    fall = first_crossing(t, pu, threshold, -1, after=rises[0])
    if not value_at(t, compete, fall) > threshold:
        raise MeasureError(f"pu falls at {fall:g} outside compete")
    done_low = not crossings(t, done, threshold, +1)[1:] and done[-1] < threshold
    kept = code_at(t, codes, t[-1], threshold)
    return {"code_kept": int(done_low and kept == code), "code_after": kept,
            "vcom_down_mv": value_at(t, vcom, t[-1]) * 1e3}


def figures(waves, vdd, supplies=None):
    """Figures of one run as a dict. A figure that can't be read is left out.

    supplies maps the suffix of each core's current figures to its supply column; the
    energy of the decision is their sum.
    """
    supplies = supplies or {"": "i(vdda)"}
    threshold = vdd / 2
    t = column(waves, "time")
    pu = column(waves, "v(pu)")
    core_pu = column(waves, "v(core_pu)")
    boost = column(waves, "v(core_boost)")
    sample = column(waves, "v(core_sample)")
    compete = column(waves, "v(core_compete)")
    done = column(waves, "v(done)")
    channels = channel_count(waves, ("code", "hot", "score"))
    codes = [column(waves, f"v(code{k})") for k in range(channels)]
    scores = [column(waves, f"v(score{k})") for k in range(channels)]
    hots = [column(waves, f"v(hot{k})") for k in range(channels)]
    currents = {suffix: -column(waves, name) for suffix, name in supplies.items()}

    window = compete_window(t, compete, threshold)
    result = {}
    code, t_done = latched_code(t, done, codes, threshold)

    # An exact tie of the two highest scores has no right code, so it is never correct.
    result["correct"] = int(code is not None and code == highest_code(t, scores, t_done))
    if code is not None:
        result["code"] = code
    if result["correct"]:
        result["t_wake_us"] = wake_time(t, pu, t_done, threshold) * 1e6
        result["t_decide_us"] = decision_time(t, hots, window, code, threshold) * 1e6

    powered = powered_window(t, core_pu, threshold)
    for suffix, supply in currents.items():
        result[f"i_active{suffix}_ua"] = mean_between(t, supply, *powered) * 1e6
    result["e_decision_pj"] = sum(decision_energy(t, supply, powered, vdd) for supply in currents.values()) * 1e12
    spans = phase_windows(t, core_pu, boost, sample, compete, threshold)
    for suffix, supply in currents.items():
        phases = {name: mean_between(t, supply, *span) * 1e6 for name, span in spans.items()}
        result[f"i_phase_max{suffix}_ua"] = max(phases.values())
        for name, value in phases.items():
            result[f"i_{name}{suffix}_ua"] = value

    entry = down_entry(t, core_pu, threshold)
    for suffix, supply in currents.items():
        for name, reading in ((f"i_down{suffix}_na", down_current), (f"i_down_end{suffix}_na", down_end_current)):
            try:
                result[name] = reading(t, supply, entry) * 1e9
            except MeasureError as error:
                print(f"measure system: no {name}: {error}", file=sys.stderr)

    result.update(abort_figures(t, pu, compete, done, codes, waves.get("v(vcom)"), code, t_done, threshold))
    return result
