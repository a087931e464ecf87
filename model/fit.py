import numpy as np

from measure.waves import MeasureError, crossings

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


def _finite(*arrays, least=3):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or len(array) < least:
            raise MeasureError(f"{least} or more points are needed, got {array.size}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a value is not finite")
        out.append(array)
    if len({len(array) for array in out}) != 1:
        raise MeasureError("columns of unequal length")
    return out


def _after(t, y, start, event):
    """The part of a waveform from start on, which must hold three points or more."""
    t, y = _finite(t, y)
    after = t >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"no waveform after the {event}")
    return t[after], y[after]


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian; returns the parameters."""
    parameters = np.asarray(start, dtype=float)
    error = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(parameters)))
        for k in range(len(parameters)):
            step = 1e-6 * max(abs(parameters[k]), 1e-3)
            shifted = parameters.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = parameters + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                converged = cost - trial_cost < 1e-12 * cost
                parameters, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved or converged:
            break
    if not np.all(np.isfinite(parameters)):
        raise MeasureError("the fit did not converge")
    return parameters


def _check(name, model, data, scale, tolerance):
    rms = float(np.sqrt(np.mean((model - data) ** 2)))
    if not rms <= tolerance * scale:
        raise MeasureError(f"{name} fit misses its data by {rms / scale:.1%} rms, more than {tolerance:.0%}")


# BUFFER
def fit_line(x, y, tolerance=0.01):
    """Gain and intercept of a straight line through y(x)."""
    x, y = _finite(x, y)
    gain, intercept = np.polyfit(x, y, 1)
    _check("line", gain * x + intercept, y, np.ptp(y), tolerance)
    return float(gain), float(intercept)


# OTA
def fit_tanh(x, y, tolerance=0.02):
    """(full, slope, centre) of y = full * tanh((x - centre) / slope), with full > 0."""
    x, y = _finite(x, y, least=5)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not (y[0] < 0 < y[-1]):
        raise MeasureError("the output does not change sign from negative to positive across the sweep")
    full = 0.5 * (y[-1] - y[0])
    centre = crossings(x, y, 0.0, +1)[0]
    steepest = np.max(np.diff(y) / np.diff(x))
    slope = full / steepest
    full, slope, centre = least_squares(lambda p: (p[0] * np.tanh((x - p[2]) / p[1]) - y) / full,
                                        [full, slope, centre])
    if full <= 0 or slope <= 0:
        raise MeasureError("tanh fit gave a negative current or slope")
    _check("tanh", full * np.tanh((x - centre) / slope), y, full, tolerance)
    return float(full), float(slope), float(centre)


def fit_rail(v, i, full, supply, tolerance=0.05):
    """Width w of the output's fall near the rail it drives towards.

    A positive current falls as 1 - exp(-(supply - v) / w) near the supply, a negative one
    as 1 - exp(-v / w) near ground.
    """
    v, i = _finite(v, i)
    if full == 0:
        raise MeasureError("no full current to scale the rail fit")
    headroom = supply - v if full > 0 else v
    shape = i / full
    inside = (headroom > 0) & (shape > 0.02)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points where the output drives its rail")
    headroom, shape = headroom[inside], shape[inside]
    (width,) = least_squares(lambda p: (1 - np.exp(-headroom / abs(p[0]))) - shape, [0.1])
    width = abs(float(width))
    _check("rail", 1 - np.exp(-headroom / width), shape, 1.0, tolerance)
    return width


def start_delay(t, i, edge):
    """(delay, rise) of a current that starts after edge: 50 % time and 10 to 90 % time."""
    t, i = _after(t, i, edge, "edge")
    final = i[-1]
    if abs(final) <= 10 * abs(i[0]):
        raise MeasureError("the current does not start after the edge")
    share = i / final
    times = {}
    for level in (0.1, 0.5, 0.9):
        found = crossings(t, share, level, +1)
        if not found:
            raise MeasureError(f"the current never reaches {level:.0%} of its final value")
        times[level] = found[0]
    return times[0.5] - edge, times[0.9] - times[0.1]


# FOLLOWER DEVICE
def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def ekv_current(vg, vs, specific, threshold, slope, body, temperature=27.0):
    """Forward EKV current with gate and source against the bulk.

    slope is the subthreshold slope factor and body the weight of the source voltage,
    which the simple EKV model takes as equal.
    """
    argument = (vg - threshold - body * vs) / (2 * slope * thermal_voltage(temperature))
    return specific * np.logaddexp(0.0, argument) ** 2


def fit_ekv(vg, vs, i, temperature=27.0, low=1e-9, high=2e-4, tolerance=0.15):
    """(specific current, threshold, slope, body) from currents between low and high."""
    vg, vs, i = _finite(vg, vs, i)
    inside = (i > low) & (i < high)
    if len(np.unique(vs[inside])) < 2 or np.count_nonzero(inside) < 8:
        raise MeasureError("the follower device needs currents at two or more source levels")
    vg, vs, i = vg[inside], vs[inside], i[inside]

    def residual(p):
        return np.log(ekv_current(vg, vs, np.exp(p[0]), p[1], p[2], p[3], temperature)) - np.log(i)

    p = least_squares(residual, [np.log(1e-6), 0.5, 1.3, 1.2])
    if not (0.5 < p[2] < 3 and 0.5 < p[3] < 3):
        raise MeasureError(f"slope factor {p[2]:.3g} or body factor {p[3]:.3g} outside 0.5 to 3")
    _check("EKV", residual(p), 0, 1.0, tolerance)
    return float(np.exp(p[0])), float(p[1]), float(p[2]), float(p[3])


# SHARED NODE
def fit_sink(v, i, tolerance=0.03):
    """(current, width) of a sink i = current * tanh(v / width)."""
    v, i = _finite(v, i)
    scale = np.max(np.abs(i))
    if not scale > 0:
        raise MeasureError("no sink current")
    knee = crossings(v, i / scale, 0.76, +1)
    if not knee:
        raise MeasureError("the sink current does not saturate across the sweep")
    current, width = least_squares(lambda p: (p[0] * np.tanh(v / p[1]) - i) / scale, [scale, knee[0]])
    if current <= 0 or width <= 0:
        raise MeasureError("sink fit gave a negative current or width")
    if width > 0.25 * np.max(v):
        raise MeasureError(f"the sink's width {width:.3g} V is not well inside the sweep: it does not saturate")
    _check("sink", current * np.tanh(v / width), i, scale, tolerance)
    return float(current), float(width)


# CAPACITANCE AND ADMITTANCE
def capacitance(frequency, real, imag, highest=1e6):
    """Mean of Im(Y) / omega up to highest, for a node that is a capacitance there."""
    frequency, real, imag = _finite(frequency, real, imag)
    low = frequency <= highest
    if np.count_nonzero(low) < 3:
        raise MeasureError(f"too few points below {highest:g} Hz")
    values = imag[low] / (2 * np.pi * frequency[low])
    if not np.all(values > 0):
        raise MeasureError("the node is not capacitive")
    if np.ptp(values) > 0.05 * np.mean(values):
        raise MeasureError("the capacitance changes by more than 5 % with frequency")
    return float(np.mean(values))


def series_rc_admittance(frequency, conductance, shunt, resistance, series):
    omega = 2j * np.pi * np.asarray(frequency)
    return conductance + omega * shunt + omega * series / (1 + omega * resistance * series)


def fit_series_rc(frequency, real, imag, tolerance=0.05):
    """(shunt C, series R, series C) of Y = G + jwC + jwCs / (1 + jwRCs)."""
    frequency, real, imag = _finite(frequency, real, imag, least=8)
    data = real + 1j * imag
    omega = 2 * np.pi * frequency
    total = imag[0] / omega[0]
    shunt = imag[-1] / omega[-1]
    if not (total > shunt > 0):
        raise MeasureError("the admittance does not fall from a total to a shunt capacitance")
    series = total - shunt
    corner = crossings(np.log(frequency), imag / omega, shunt + 0.5 * series, -1)
    if not corner:
        raise MeasureError("no corner between the total and the shunt capacitance")
    resistance = 1 / (np.exp(corner[0]) * 2 * np.pi * series)

    def residual(p):
        model = series_rc_admittance(frequency, np.exp(p[0]), np.exp(p[1]), np.exp(p[2]), np.exp(p[3]))
        error = (model - data) / np.abs(data)
        return np.concatenate((error.real, error.imag))

    start = np.log([max(real[0], 1e-12), shunt, resistance, series])
    p = least_squares(residual, start)
    _check("admittance", residual(p), 0, 1.0, tolerance)
    return float(np.exp(p[1])), float(np.exp(p[2])), float(np.exp(p[3]))


# TIME RESPONSE
def rise_time(t, y, start, share=1 - np.exp(-1)):
    """Time from start until y first reaches share of the way to its final value."""
    t, y = _after(t, y, start, "start")
    final = y[-1]
    if final == y[0]:
        raise MeasureError("the waveform does not move")
    found = crossings(t, (y - y[0]) / (final - y[0]), share, +1)
    if not found:
        raise MeasureError(f"the waveform never reaches {share:.0%} of its final value")
    return found[0] - start


# SQUARER
# A squarer is described by (threshold, load, weak, trip slope, pull slope).
def fit_squarer(g, hot, supply, high, load, margin=0.02, span=0.15):
    """(threshold, load, weak, trip slope, pull slope) of the first stage from a DC sweep of g.

    Below the threshold the supply current is Mtrip's, exponential in g with the trip
    slope. Above it g_b has fallen and the supply current is the pull-up's: Mload's
    constant load, measured apart with the weak pair off, and the weak pair's current,
    which falls with g by the pull slope. weak is the pair's current at the threshold.
    """
    g, hot, supply = _finite(g, hot, supply)
    if not load > 0:
        raise MeasureError("no load current in the squarer's pull-up")
    found = crossings(g, hot, 0.5 * high, +1)
    if len(found) != 1 or crossings(g, hot, 0.5 * high, -1):
        raise MeasureError("the output does not rise once through half its swing")
    threshold = found[0]
    below = (g < threshold - margin) & (g > threshold - span) & (supply > 1e-10)
    above = (g > threshold + margin) & (g < threshold + span) & (supply > load)
    if np.count_nonzero(below) < 3 or np.count_nonzero(above) < 3:
        raise MeasureError("too few points on either side of the squarer's threshold")
    rise, log_down = np.polyfit(g[below] - threshold, np.log(supply[below]), 1)
    fall, log_weak = np.polyfit(g[above] - threshold, np.log(supply[above] - load), 1)
    if not (rise > 0 and fall < 0):
        raise MeasureError("the squarer's supply current does not peak at its threshold")
    weak = float(np.exp(log_weak))
    if abs(log_down - np.log(load + weak)) > np.log(3):
        raise MeasureError("the trip and pull-up currents differ by more than 3 times at the threshold")
    return float(threshold), float(load), weak, float(1 / rise), float(-1 / fall)


def squarer_currents(g, squarer):
    """(pull-down, pull-up) of the squarer's first stage while powered.

    The pull-down equals the pull-up at the threshold and stops rising at 100 times it.
    """
    threshold, load, weak, trip_slope, pull_slope = squarer
    x = (g - threshold) / trip_slope
    down = (load + weak) * np.exp(x - np.logaddexp(0.0, x - np.log(100.0)))
    up = load + weak * np.exp((threshold - g) / pull_slope)
    return down, up


def output_threshold(g_b, hot, high):
    """Level of g_b at which hot crosses half of high, from a sweep in which hot falls as g_b rises."""
    g_b, hot = _finite(g_b, hot)
    order = np.argsort(g_b)
    g_b, hot = g_b[order], hot[order]
    found = crossings(g_b, hot, 0.5 * high, -1)
    if len(found) != 1 or crossings(g_b, hot, 0.5 * high, +1):
        raise MeasureError("hot does not fall once through half its swing as g_b rises")
    return found[0]


def squarer_trip(t, g, high, level, squarer, capacitances, temperature=27.0):
    """Time at which the first stage's output rises through level, for each capacitance.

    Backward Euler with Newton steps from the stage's DC level at t[0]; nan where it never does.
    """
    thermal = thermal_voltage(temperature)
    capacitances = np.asarray(capacitances, dtype=float)

    def net(node, gate):
        down, up = squarer_currents(gate, squarer)
        value = up * (1 - np.exp(-(high - node) / thermal)) - down * (1 - np.exp(-node / thermal))
        slope = -up * np.exp(-(high - node) / thermal) / thermal - down * np.exp(-node / thermal) / thermal
        return value, slope

    node = np.zeros_like(capacitances)
    for _ in range(60):
        value, slope = net(node, g[0])
        node = np.clip(node - value / slope, 0.0, high)
    crossed = np.full(len(capacitances), np.nan)
    for k in range(1, len(t)):
        step = t[k] - t[k - 1]
        previous = node
        for _ in range(8):
            value, slope = net(node, g[k])
            residual = node - previous - step * value / capacitances
            node = np.clip(node - residual / (1 - step * slope / capacitances), -0.1, high + 0.1)
        rising = np.isnan(crossed) & (previous < level) & (node >= level)
        share = (level - previous[rising]) / (node[rising] - previous[rising])
        crossed[rising] = t[k - 1] + share * step
    return crossed


def fit_squarer_capacitance(t, g, hot, high, level, squarer, temperature=27.0):
    """Capacitance of the first stage's output that makes it reach level when hot falls on a falling ramp of g."""
    t, g, hot = _finite(t, g, hot)
    if not 0 < level < high:
        raise MeasureError(f"the output inverter's threshold {level:.3g} V is outside the supply")
    start = crossings(t, g, squarer[0] + 0.1, -1)
    falls = crossings(t, hot, 0.5 * high, -1)
    if not start or not falls or falls[0] < start[0]:
        raise MeasureError("no falling ramp of g through the threshold followed by a fall of hot")
    grid = np.arange(start[0], falls[0] + 100e-9, 0.5e-9)
    gate = np.interp(grid, t, g)
    low, high_capacitance = 1e-15, 10e-12
    for _ in range(3):
        candidates = np.geomspace(low, high_capacitance, 24)
        trips = squarer_trip(grid, gate, high, level, squarer, candidates, temperature)
        late = np.isnan(trips) | (trips > falls[0])
        if late[0] or not late[-1]:
            raise MeasureError("no capacitance of the squarer's first stage matches the fall of hot")
        k = int(np.argmax(late))
        low, high_capacitance = candidates[k - 1], candidates[k]
    return float(np.sqrt(low * high_capacitance))


def resistance(v, i):
    """Small-signal resistance from a short sweep of v against the current i."""
    v, i = _finite(v, i, least=2)
    slope = np.polyfit(v, i, 1)[0]
    if not slope > 0:
        raise MeasureError("the current does not rise with the voltage")
    return float(1 / slope)
