"""HD2 and HD3 coefficients of the output against the differential input.

    vod = a1 x + a2 x^2 + a3 x^3

For x = X cos(w t) the output's harmonics are

    H1 = a1 X + (3/4) a3 X^3,   H2 = a2 X^2 / 2,   H3 = a3 X^3 / 4

so the coefficients come from the harmonics of tones at two amplitudes by least squares,
and THD(X) = sqrt(H2^2 + H3^2) / |H1| follows at any amplitude.
"""

import math

import numpy as np

from titlna.measure import MeasurementError
from titlna.measure.distortion import _cubic, harmonics as tone_harmonics
from titlna.model import ModelError


def harmonics(coefficients, amplitude):
    """Signed H1, H2, H3 of the polynomial for an input tone of peak ``amplitude``."""
    a1, a2, a3 = coefficients
    x = amplitude
    return a1 * x + 0.75 * a3 * x ** 3, a2 * x ** 2 / 2, a3 * x ** 3 / 4


def fit(tones):
    """(a1, a2, a3) from tones given as (X, H1, H2, H3): input peak and signed output harmonics.

    Each equation is divided by its own harmonic so that the small ones weigh as much.
    """
    rows, rhs = [], []
    for x, h1, h2, h3 in tones:
        if not all(math.isfinite(v) for v in (x, h1, h2, h3)) or x <= 0:
            raise ModelError(f"tone data is not finite and positive: {(x, h1, h2, h3)}")
        for row, h in (([x, 0, 0.75 * x ** 3], h1), ([0, x ** 2 / 2, 0], h2), ([0, 0, x ** 3 / 4], h3)):
            scale = abs(h) if h != 0 else 1.0
            rows.append(np.array(row) / scale)
            rhs.append(h / scale)
    if len(tones) < 2:
        raise ModelError(f"{len(tones)} tones, two amplitudes are needed")
    (a1, a2, a3), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    if not a1 > 0:
        raise ModelError(f"fitted gain a1 = {a1:.3g} is not positive")
    return float(a1), float(a2), float(a3)


def input_for_output(coefficients, output):
    """Input peak whose fundamental has peak ``output`` (below the compression knee)."""
    a1, _, a3 = coefficients
    x = output / a1
    for _ in range(60):
        h1 = a1 * x + 0.75 * a3 * x ** 3
        slope = a1 + 2.25 * a3 * x ** 2
        if slope <= 0:
            raise ModelError(f"an output of {output:.3g} V is beyond the fitted polynomial's knee")
        step = (h1 - output) / slope
        x -= step
        if abs(step) < 1e-12 * max(abs(x), 1e-30):
            return x
    raise ModelError(f"no input found for an output of {output:.3g} V")


def thd_dbc(coefficients, output):
    """THD of H2 and H3 in dBc at an output fundamental of peak ``output``."""
    h1, h2, h3 = harmonics(coefficients, input_for_output(coefficients, output))
    return 20 * math.log10(math.hypot(h2, h3) / abs(h1))


def hd_dbc(coefficients, output, order):
    h = harmonics(coefficients, input_for_output(coefficients, output))
    return 20 * math.log10(abs(h[order - 1]) / abs(h[0]))


def knee(coefficients):
    """Input and output peaks where a compressive cubic stops rising, or None when a3 >= 0."""
    a1, _, a3 = coefficients
    if a3 >= 0:
        return None
    x = math.sqrt(-a1 / (3 * a3))
    return x, a1 * x + a3 * x ** 3


def signed_harmonics(t, v, f0, cycles, count=3):
    """Harmonic peaks of the last ``cycles`` periods, signed against the fundamental's phase.

    The peaks are titlna.measure's. For a memoryless polynomial after the linear path,
    harmonic k sits at k times the fundamental's phase, with the sign of its coefficient.
    """
    try:
        peaks = tone_harmonics(t, v, f0, cycles, count)
    except MeasurementError as error:
        raise ModelError(f"tone record: {error}") from error
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = np.r_[np.diff(t) > 0, True]
    t, v = t[keep], v[keep]
    n = 256 * cycles
    span = cycles / f0
    grid = t[-1] - span + np.arange(n) * span / n
    spectrum = np.fft.rfft(_cubic(t, v, np.clip(grid, t[0], t[-1])))
    phases = np.angle(spectrum[cycles * np.arange(1, count + 1)])
    return [float(peak) * (1.0 if math.cos(phase - k * phases[0]) >= 0 else -1.0)
            for k, (peak, phase) in enumerate(zip(peaks, phases), start=1)]
