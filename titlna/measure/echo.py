"""Echo gain and recovery from a burst-only run and a burst-with-echo run."""

import numpy as np
from scipy.interpolate import CubicSpline

from titlna.measure import MeasurementError


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise MeasurementError("time and signal must be 1-D, equal and at least 4 long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record has non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    return time, values


def _distinct(time, values):
    # ngspice repeats a time point at breakpoints; the later value stands
    keep = np.r_[np.diff(time) > 0, True]
    return time[keep], values[keep]


def on_grid(time, values, grid):
    """A transient record resampled by a cubic spline onto a uniform grid inside it."""
    time, values = _distinct(*_checked(time, values))
    grid = np.asarray(grid, dtype=float)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError(f"grid from {grid[0]:.4g} to {grid[-1]:.4g} s is outside the record")
    return CubicSpline(time, values)(grid)


def echo_difference(burst, echo, step):
    """The echo alone, as (grid, vod, vid): the burst-with-echo run less the burst-only run.

    Each run is a tuple (time, vod, vid). The difference holds the echo as the
    recovering amplifier passes it, while the burst, the transducer's ring-down and
    the recovery tail cancel.
    """
    start = max(burst[0][0], echo[0][0])
    stop = min(burst[0][-1], echo[0][-1])
    if stop - start < 2 * step:
        raise MeasurementError("the two runs have no common span")
    grid = np.arange(start, stop, step)
    vod = on_grid(echo[0], echo[1], grid) - on_grid(burst[0], burst[1], grid)
    vid = on_grid(echo[0], echo[2], grid) - on_grid(burst[0], burst[2], grid)
    return grid, vod, vid


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop], by synchronous demodulation."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.4g} periods, a whole number is needed")

    # Interpolate both window edges in, because they rarely fall on a sample and the
    # integral would otherwise miss up to a step at each end.
    time, values = _distinct(time, values)
    inside = (time > start) & (time < stop)
    t = np.r_[start, time[inside], stop]
    v = np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]
    product = v * np.exp(-2j * np.pi * frequency * t)
    return 2 * np.sum((product[1:] + product[:-1]) / 2 * np.diff(t)) / (stop - start)


def gain_db(time, vod, vid, frequency, start, stop):
    """Gain from vid to vod at frequency over one window, in dB; -inf where the output holds exactly no tone.

    An output held at exactly zero, as the time-domain model holds it while blank is high, passes
    nothing: its gain is -inf dB, which lies outside any tolerance. No tone at the pins has no gain.
    """
    output = abs(phasor(time, vod, frequency, start, stop))
    source = abs(phasor(time, vid, frequency, start, stop))
    if source == 0:
        raise MeasurementError(f"no tone at {frequency:.4g} Hz at the input in the window from {start:.4g} s")
    if output == 0:
        return -np.inf
    return 20 * np.log10(output / source)


def gain_track(time, vod, vid, frequency, start, stop, periods=2):
    """Window end times and gains in dB of windows of `periods` periods, stepped by one period."""
    width = periods / frequency
    count = int(np.floor((stop - start - width) * frequency + 1e-9)) + 1
    if count < 1:
        raise MeasurementError("the span is shorter than one window")
    ends = start + width + np.arange(count) / frequency
    gains = np.array([gain_db(time, vod, vid, frequency, end - width, end) for end in ends])
    return ends, gains


def recovery_time(ends, gains, settled, tolerance, release):
    """Time from release until the last window whose gain is more than tolerance from settled ends."""
    ends = np.asarray(ends, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if ends.size == 0 or ends.shape != gains.shape:
        raise MeasurementError("gain track is empty or uneven")
    # -inf is a window that passed nothing (gain_db); NaN or +inf is garbage
    if np.any(np.isnan(gains) | (gains == np.inf)) or not np.isfinite(settled):
        raise MeasurementError("gain track has non-finite values")
    outside = np.abs(gains - settled) > tolerance
    if outside[-1]:
        raise MeasurementError(f"gain is still {gains[-1] - settled:+.3g} dB from settled at the end of the track")
    if not outside.any():
        return max(ends[0] - release, 0.0)
    return float(ends[np.flatnonzero(outside)[-1]] - release)


def settle_after(time, vod, vid, frequency, event, stop, settled_span, tolerance):
    """Time from event until the gain stays within tolerance (dB) of the gain over the last settled_span before stop.

    A track that ends outside the tolerance gives its whole length, which fails any row on the time.
    Returns the time and the settled gain.
    """
    settled = gain_db(time, vod, vid, frequency, stop - settled_span, stop)
    ends, gains = gain_track(time, vod, vid, frequency, event, stop)
    if abs(gains[-1] - settled) > tolerance:
        return float(ends[-1] - event), settled
    return recovery_time(ends, gains, settled, tolerance, event), settled


def baseline(time, vod, frequency, start, stop, step):
    """Largest magnitude of the mean of vod over one period of frequency, for every window inside [start, stop].

    The record is resampled onto a grid of ``step``; each window holds a whole period, so the
    carrier averages out and what is left is the output's baseline.
    """
    time, vod = _checked(time, vod)
    width = 1 / frequency
    if stop - start < width:
        raise MeasurementError("the span is shorter than one period")
    samples = int(round(width / step))
    if samples < 8 or abs(samples * step - width) > 1e-6 * width:
        raise MeasurementError(f"a step of {step:.4g} s does not divide the period into 8 or more samples")
    grid = start + np.arange(int(np.floor((stop - start) / step + 1e-9)) + 1) * step
    grid[-1] = min(grid[-1], stop)  # a rounding step past the record's end
    values = on_grid(time, vod, grid)

    # trapezoidal running integral, so a window's mean is a difference of two sums
    area = np.r_[0.0, np.cumsum((values[1:] + values[:-1]) / 2 * step)]
    means = (area[samples:] - area[:-samples]) / width
    worst = int(np.argmax(np.abs(means)))
    return float(means[worst]), float(grid[worst] + width)
