"""Supply coupling: the differential output that ripple on the IP's supply pin makes.

    PSRR(f) = |A_dm(f)| / |A_sd(f)|,   A_sd = (v(outp) - v(outn)) / v(vdd)

A fully symmetric circuit has A_sd = 0; what remains comes from the drawn core's own
asymmetry and from mismatch. The nominal curve is the run's own; over mismatch each sample's
coupling |A_sd| = |A_dm| 10^(-PSRR/20) adds to it, and its spread sets the worst sample.
"""

import math

import numpy as np

from titlna.model import ModelError


def psrr_db(a_dm, a_sd):
    a_dm = np.abs(np.asarray(a_dm))
    a_sd = np.abs(np.asarray(a_sd))
    if np.any(a_sd <= 0) or np.any(a_dm <= 0):
        raise ModelError("PSRR needs a non-zero gain and supply transfer")
    return 20 * np.log10(a_dm / a_sd)


def coupling(a_dm, psrr):
    """|A_sd| of a sample from its PSRR in dB and the gain |A_dm|."""
    return abs(a_dm) * 10 ** (-np.asarray(psrr, dtype=float) / 20)


def spread(a_dm, psrr_samples):
    """Mean and standard deviation of |A_sd| over mismatch samples' PSRR in dB."""
    values = coupling(a_dm, psrr_samples)
    if values.size < 2:
        raise ModelError(f"{values.size} mismatch samples, at least 2 are needed for a spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def worst_psrr(a_dm, mean, sigma, k=3.0):
    """PSRR in dB of a sample whose coupling is k sigma above the mean."""
    return 20 * math.log10(abs(a_dm) / (mean + k * sigma))
