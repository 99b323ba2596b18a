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


def in_band(freq, density, f_low, f_high):
    """The sweep's points strictly inside f_low..f_high and both edges, as (freq, density).

    The edges are interpolated as density_at does.
    """
    freq, density = _check(freq, density)
    if not f_low < f_high:
        raise MeasurementError(f"band from {f_low:.4g} to {f_high:.4g} Hz is empty")
    _inside(freq, f_low)
    _inside(freq, f_high)

    inner = (freq > f_low) & (freq < f_high)
    f = np.r_[f_low, freq[inner], f_high]
    values = np.r_[density_at(freq, density, f_low), density[inner], density_at(freq, density, f_high)]
    return f, values


def band_max(freq, density, f_low, f_high):
    """Highest density in V/rtHz from f_low to f_high."""
    return float(np.max(in_band(freq, density, f_low, f_high)[1]))


def integrate_density(freq, density, f_low, f_high):
    """RMS noise in V from f_low to f_high, sqrt of the integral of density² df."""
    f, values = in_band(freq, density, f_low, f_high)
    power = values ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


def snr_db(peak, noise_rms):
    """SNR of a sine of the given peak against an RMS noise, 20 log10((peak / sqrt 2) / noise_rms)."""
    if not (np.isfinite(peak) and np.isfinite(noise_rms)):
        raise MeasurementError(f"SNR needs finite values, got {peak} and {noise_rms}")
    if not (peak > 0 and noise_rms > 0):
        raise MeasurementError(f"SNR needs a positive tone and noise, got {peak} and {noise_rms}")
    return float(20 * np.log10(peak / np.sqrt(2) / noise_rms))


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
