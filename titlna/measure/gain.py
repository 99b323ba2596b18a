"""Small-signal gain from AC phasors."""

import numpy as np

from titlna.measure import MeasurementError


def differential(outp, outn, inp, inn):
    """Complex differential gain (outp - outn) / (inp - inn)."""
    outp, outn, inp, inn = (np.asarray(x) for x in (outp, outn, inp, inn))
    if not all(np.all(np.isfinite(x)) for x in (outp, outn, inp, inn)):
        raise MeasurementError("gain inputs have non-finite values")
    drive = inp - inn
    if np.any(drive == 0):
        raise MeasurementError("differential input is exactly zero, gain is undefined")
    return (outp - outn) / drive
