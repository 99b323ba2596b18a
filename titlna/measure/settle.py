"""Settling times and window means of transient records."""

import numpy as np

from titlna.measure import MeasurementError
from titlna.measure.echo import _checked, _distinct


def settle_time(time, error, threshold, start, stop):
    """Time from start until |error| last leaves the band of +-threshold before stop.

    A record that is still outside the band at stop raises, since it never settled.
    """
    time, error = _distinct(*_checked(time, error))
    if not threshold > 0:
        raise MeasurementError("threshold must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time >= start) & (time <= stop)
    span, values = time[inside], np.abs(error[inside])
    if values.size < 2:
        raise MeasurementError("the window holds fewer than two points")
    if values[-1] > threshold:
        raise MeasurementError(f"still {values[-1]:.4g} off at {stop:.4g} s, over the {threshold:.4g} band")
    outside = np.flatnonzero(values > threshold)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # the crossing between the last point outside and the next one inside
    t0, t1, v0, v1 = span[last], span[last + 1], values[last], values[last + 1]
    crossing = t0 + (v0 - threshold) / (v0 - v1) * (t1 - t0)
    return float(crossing - start)


def window_mean(time, values, start, stop):
    """Time average of a record over [start, stop], by the trapezoid rule."""
    time, values = _distinct(*_checked(time, values))
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
