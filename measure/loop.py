"""Phase margin of a loop gain given as real and imaginary parts."""
import numpy as np

from .waves import MeasureError


def phase_margin(freq, real, imag):
    """Return (margin_deg, f_unity) at the unity-gain crossing with the least margin."""
    gain = np.hypot(real, imag)
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.arctan2(imag, real)))
    if gain[0] <= 1:
        raise MeasureError(f"loop gain {gain[0]:.3g} at the lowest frequency, not above 1")
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase {phase[0]:.0f} deg at the lowest frequency: not negative feedback")
    log_gain = np.log10(gain)
    log_freq = np.log10(freq)
    found = []
    for i in np.nonzero(np.sign(log_gain[:-1]) != np.sign(log_gain[1:]))[0]:
        share = log_gain[i] / (log_gain[i] - log_gain[i + 1])
        f_unity = 10 ** (log_freq[i] + share * (log_freq[i + 1] - log_freq[i]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        found.append((float(margin), float(f_unity)))
    if not found:
        raise MeasureError("loop gain never falls through 1")
    return min(found)
