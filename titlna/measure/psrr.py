"""Differential power-supply rejection from AC data."""

import numpy as np

from titlna.measure import MeasurementError


def psrr_db(vdd, outp, outn, gain_dm):
    """PSRR = 20 log10(|A_dm v(vdd)| / |v(outp) - v(outn)|) in dB.

    The phasors come from an AC run with the stimulus on the supply, gain_dm is
    the linear differential gain at the same frequency.
    """
    vdd, outp, outn, gain_dm = (np.asarray(x) for x in (vdd, outp, outn, gain_dm))
    if not all(np.all(np.isfinite(x)) for x in (vdd, outp, outn, gain_dm)):
        raise MeasurementError("PSRR inputs have non-finite values")
    if np.iscomplexobj(gain_dm) or np.any(gain_dm <= 0):
        raise MeasurementError("differential gain must be a positive magnitude")

    # A perfectly matched testbench has no differential supply response at all.
    output = np.abs(outp - outn)
    if np.any(output == 0) or np.any(vdd == 0):
        raise MeasurementError("supply or differential output is exactly zero, PSRR is undefined")
    return 20 * np.log10(gain_dm * np.abs(vdd) / output)


def at_frequency(freq, values, f):
    """Interpolate AC data at f on a log-frequency axis.

    Complex data is interpolated on magnitude and unwrapped phase, real data as it is.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasurementError("frequency and value arrays must be 1-D, equal and at least 2 long")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("AC data has non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    f = np.asarray(f, dtype=float)
    if np.any(~(f >= freq[0]) | ~(f <= freq[-1])):
        raise MeasurementError(f"{f} Hz is outside the sweep from {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    x, xp = np.log10(f), np.log10(freq)
    if np.iscomplexobj(values):
        magnitude = np.interp(x, xp, np.abs(values))
        phase = np.interp(x, xp, np.unwrap(np.angle(values)))
        result = magnitude * np.exp(1j * phase)
    else:
        result = np.interp(x, xp, values)
    return result[()]
