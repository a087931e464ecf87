"""Input-referred offset from a DC sweep of one input."""
from .waves import MeasureError, crossings


def trip_point(sweep, out, threshold):
    """The one input level at which out rises through threshold."""
    if out[0] > threshold:
        raise MeasureError("output already high at the start of the sweep")
    rising = crossings(sweep, out, threshold, +1)
    falling = crossings(sweep, out, threshold, -1)
    if len(rising) != 1 or falling:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling crossings, one rising expected")
    return rising[0]


def offset_mv(sweep, out, vrest, threshold):
    return (trip_point(sweep, out, threshold) - vrest) * 1e3
