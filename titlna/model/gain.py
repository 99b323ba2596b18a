"""Closed-loop gain of the capacitive-feedback amplifier.

The OTA inverts: Vout = -A(s) Vg. Kirchhoff's current law at the gate node, with the
input capacitor Cin from the pin, the feedback admittance Yf = s Cf + 1/Rf from the output
and Cp from the gate to ground, gives

    (Vin - Vg) s Cin + (Vout - Vg) Yf = Vg s Cp
    H(s) = Vout / Vin = -A s Cin / (s (Cin + Cp) + Yf (1 + A))

With A -> infinity this is the ideal -s Cin / Yf: a high-pass with its zero at DC and its
pole at 1 / (2 pi Rf Cf), flat at Cin / Cf above it. The loop gain is T = A beta with the
feedback factor beta = Yf / (s (Cin + Cp) + Yf), and H = ideal * T / (1 + T).
All voltages are differential; each element is one side's.
"""

import math

import numpy as np

from titlna.model import ModelError


def s_of(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


def two_pole(s, a0, f1, f2):
    """A(s) = A0 / ((1 + s/w1) (1 + s/w2))."""
    return a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def feedback_admittance(s, cf, rf):
    return s * cf + 1 / rf


def feedback_factor(s, cin, cf, rf, cp):
    yf = feedback_admittance(s, cf, rf)
    return yf / (s * (cin + cp) + yf)


def ideal(s, cin, cf, rf):
    """Gain with an OTA of infinite gain: -s Cin / Yf."""
    return -s * cin / feedback_admittance(s, cf, rf)


def closed_loop(s, cin, cf, rf, cp, a):
    """H(s) = -A s Cin / (s (Cin + Cp) + Yf (1 + A))."""
    yf = feedback_admittance(s, cf, rf)
    return -a * s * cin / (s * (cin + cp) + yf * (1 + a))


def fit_two_pole(freq, a, f_low, f_high):
    """A0, f1, f2 of the two-pole A(s) closest to the complex data a over f_low..f_high.

    1/A = c0 + c1 s + c2 s^2 is linear in c, so the fit is a least-squares solve, each
    point weighted by |A| so that the error is relative.
    """
    freq = np.asarray(freq, dtype=float)
    a = np.asarray(a, dtype=complex)
    if freq.shape != a.shape or freq.ndim != 1:
        raise ModelError("A(s) data: frequency and gain arrays differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(a))):
        raise ModelError("A(s) data has non-finite values")
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 6:
        raise ModelError(f"A(s) data has {np.count_nonzero(band)} points from {f_low:.3g} to {f_high:.3g} Hz, 6 needed")
    s = s_of(freq[band])
    inv = 1 / a[band]
    weight = np.abs(a[band])
    basis = np.stack([np.ones_like(s), s, s * s], axis=1) * weight[:, None]
    target = inv * weight
    rows = np.concatenate([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    # scale the columns so that the solve is well conditioned
    scale = np.max(np.abs(rows), axis=0)
    c, *_ = np.linalg.lstsq(rows / scale, rhs, rcond=None)
    c0, c1, c2 = c / scale
    if not c0 > 0:
        raise ModelError(f"A(s) fit has no positive DC gain (1/A0 = {c0:.3g})")
    roots = np.roots([c2, c1, c0]) if c2 != 0 else np.array([-c0 / c1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise ModelError(f"A(s) fit has poles that are not real and in the left half plane: {roots}")
    poles = np.sort(-roots.real) / (2 * math.pi)
    f1 = poles[0]
    f2 = poles[1] if poles.size > 1 else math.inf
    return 1 / c0, float(f1), float(f2)


def band_edges(freq, gain_db, f_ref=2e6):
    """-3 dB frequencies from the gain at f_ref: the first rising and the last falling crossing."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    g_ref = float(np.interp(math.log10(f_ref), np.log10(freq), gain_db))
    above = gain_db >= g_ref - 3
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if rises.size == 0 or falls.size == 0:
        raise ModelError("the gain curve does not cross 3 dB below its 2 MHz value on both sides")

    def crossing(i):
        x = np.log10(freq[i:i + 2])
        y = gain_db[i:i + 2] - (g_ref - 3)
        return float(10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))

    return crossing(rises[0]), crossing(falls[-1])


def db(x):
    return 20 * np.log10(np.abs(x))
