"""Harmonic distortion of a tone in a transient record."""

import numpy as np

from titlna.measure import MeasurementError

# main-lobe half width in bins of each window
WINDOWS = {
    "hann": ((0.5, 0.5), 2),
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 4),
}


def _cubic(t, v, grid):
    """Cubic Hermite interpolation with slopes from the samples."""
    slope = np.gradient(v, t)
    i = np.clip(np.searchsorted(t, grid) - 1, 0, len(t) - 2)
    h = t[i + 1] - t[i]
    s = (grid - t[i]) / h
    return ((2 * s**3 - 3 * s**2 + 1) * v[i] + (s**3 - 2 * s**2 + s) * h * slope[i]
            + (3 * s**2 - 2 * s**3) * v[i + 1] + (s**3 - s**2) * h * slope[i + 1])


def _window(name, n):
    if name not in WINDOWS:
        raise MeasurementError(f"unknown window {name!r}, use one of {', '.join(WINDOWS)}")
    coefficients, half_width = WINDOWS[name]
    phase = 2 * np.pi * np.arange(n) / n
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(coefficients))
    return window, half_width


def harmonics(t, v, f0, cycles, count=5, window=None, points=256):
    """Peak amplitudes of the fundamental and harmonics 2..count of f0.

    The last ``cycles`` periods of the record are resampled onto ``points``
    samples per period, so the FFT is coherent. With a window the power of the
    bins around each harmonic is summed, for a tone that is not exactly at f0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 4:
        raise MeasurementError("time and value records must be 1-D, equal and at least 4 long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record has non-finite samples")
    if not (f0 > 0 and np.isfinite(f0)) or int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"need f0 > 0 and a whole number of cycles, got f0={f0}, cycles={cycles}")
    if count < 1 or points < 2 * count + 2:
        raise MeasurementError(f"{points} points per period cannot resolve harmonic {count}")

    # ngspice repeats a time point at some breakpoints
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time record is not monotonic")
    keep = np.r_[np.diff(t) > 0, True]
    t, v = t[keep], v[keep]

    cycles = int(cycles)
    span = cycles / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasurementError(f"record of {t[-1] - t[0]:.4g} s is shorter than {cycles} cycles of {f0:.4g} Hz")

    n = cycles * points
    grid = t[-1] - span + np.arange(n) * span / n
    samples = _cubic(t, v, np.clip(grid, t[0], t[-1]))
    bins = cycles * np.arange(1, count + 1)

    if window is None:
        amplitudes = 2 * np.abs(np.fft.rfft(samples))[bins] / n
    else:
        weights, half_width = _window(window, n)
        if cycles <= 2 * half_width:
            raise MeasurementError(f"the {window} window needs more than {2 * half_width} cycles")
        power = np.abs(np.fft.rfft(samples * weights)) ** 2
        amplitudes = np.array([2 * np.sqrt(power[k - half_width:k + half_width + 1].sum() / (n * np.sum(weights**2)))
                               for k in bins])

    if not amplitudes[0] > 1e-9 * np.max(np.abs(samples)):
        raise MeasurementError(f"no tone at {f0:.4g} Hz in the record")
    return amplitudes


def thd_dbc(t, v, f0, cycles, count=5, window=None):
    """Total harmonic distortion up to harmonic ``count`` in dBc."""
    amplitudes = harmonics(t, v, f0, cycles, count, window)
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def hd_dbc(t, v, f0, cycles, order, window=None):
    """Distortion of harmonic ``order`` in dBc."""
    if int(order) != order or order < 2:
        raise MeasurementError(f"harmonic order must be a whole number from 2, got {order}")
    amplitudes = harmonics(t, v, f0, cycles, int(order), window)
    return 20 * np.log10(amplitudes[-1] / amplitudes[0])
