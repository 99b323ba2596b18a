"""Integrated noise from a spectral density."""

import numpy as np

from titlna.measure import MeasurementError


def _check(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasurementError("frequency and density arrays must be 1-D, equal and at least 2 long")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise data has non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    return freq, density


def _inside(freq, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:.4g} Hz is outside the data from {freq[0]:.4g} to {freq[-1]:.4g} Hz")


def density_at(freq, density, f):
    """Density in V/rtHz at f, interpolated on a log-frequency axis."""
    freq, density = _check(freq, density)
    _inside(freq, f)
    return float(np.interp(np.log10(f), np.log10(freq), density))


def integrate_density(freq, density, f_low, f_high):
    """RMS noise in V from f_low to f_high, sqrt of the integral of density² df."""
    freq, density = _check(freq, density)
    if not f_low < f_high:
        raise MeasurementError(f"band from {f_low:.4g} to {f_high:.4g} Hz is empty")
    _inside(freq, f_low)
    _inside(freq, f_high)

    # band edges
    inner = (freq > f_low) & (freq < f_high)
    f = np.r_[f_low, freq[inner], f_high]
    power = np.r_[density_at(freq, density, f_low), density[inner], density_at(freq, density, f_high)] ** 2

    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def referred(output_density, gain):
    """Output noise density referred back through a gain: density / |gain|."""
    output_density = np.asarray(output_density, dtype=float)
    gain = np.abs(np.asarray(gain))
    if not (np.all(np.isfinite(output_density)) and np.all(np.isfinite(gain))):
        raise MeasurementError("noise density or gain has non-finite values")
    if np.any(output_density < 0):
        raise MeasurementError("noise density is negative")
    if np.any(gain == 0):
        raise MeasurementError("gain is zero, noise cannot be referred through it")
    return (output_density / gain)[()]
