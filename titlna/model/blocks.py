"""The block runs' results, read into the model's parameters.

Each reader takes the run folder of the model bench and fails with ModelError when a
result is missing, stale or garbled.
"""

import math
import re
from pathlib import Path

import numpy as np

from titlna.measure import MeasurementError
from titlna.measure.netlist import devices_under
from titlna.measure.raw import read_ascii_vectors, read_raw
from titlna.model import ModelError, distortion, gain, noise

F_REF = 2e6
# A(s) is fitted over the band and an octave or more either side
FIT_BAND = (1e5, 2e7)
# the white and 1/f noise is fitted over the specification's band
NOISE_BAND = (0.5e6, 5e6)
TONE = 1e6
CYCLES = 8


def _raw(folder, name, require, deck):
    try:
        return read_raw(Path(folder) / name, require=require, newer_than=Path(folder) / deck)
    except MeasurementError as error:
        raise ModelError(str(error)) from error


def _at(freq, values, f):
    freq = np.asarray(freq)
    if not freq[0] <= f <= freq[-1]:
        raise ModelError(f"{f:.3g} Hz is outside the block run's sweep")
    x = np.log10(freq)
    return np.interp(math.log10(f), x, values.real) + 1j * np.interp(math.log10(f), x, values.imag)


def feedback_network(folder, name="fbnet"):
    """Cin, Cf, Rf and the gate node's own capacitance Cw of one side, at 2 MHz, from the block run `name`."""
    currents = {}
    for drive in ("in", "out", "gate"):
        raw = _raw(folder, f"{name}_{drive}.raw", ("frequency", "i(vgate)"), f"{name}.sp")
        currents[drive] = _at(raw["frequency"], raw["i(vgate)"], F_REF)
    w = 2 * math.pi * F_REF
    # the gate source holds the node at 0 V and takes the current that each drive pushes in
    cin = abs(currents["in"].imag) / w
    yf = currents["out"]
    cf = abs(yf.imag) / w
    if not yf.real != 0:
        raise ModelError("the feedback network has no DC path at the gate")
    rf = 1 / abs(yf.real)
    cw = abs(currents["gate"].imag) / w - cin - cf
    if not (cin > 0 and cf > 0 and rf > 0) or cw < -0.01 * cin:
        raise ModelError(f"feedback network values out of sense: Cin {cin:.3g}, Cf {cf:.3g}, Rf {rf:.3g}, Cw {cw:.3g}")
    return {"cin": cin, "cf": cf, "rf": rf, "cw": max(cw, 0.0)}


def loop(folder):
    """A(s) and the core's gate admittance, read in the closed loop through the gate probes."""
    raw = _raw(folder, "loop.raw",
               ("frequency", "v(outp)", "v(outn)", "v(gp)", "v(gn)", "v(inp)", "v(inn)", "i(vprp)", "i(vprn)"),
               "loop.sp")
    freq = raw["frequency"]
    vod = raw["v(outp)"] - raw["v(outn)"]
    vgd = raw["v(gp)"] - raw["v(gn)"]
    if np.any(np.abs(vgd) == 0):
        raise ModelError("loop.raw: the gate voltage is zero, the OTA cannot be read")
    a = -vod / vgd
    # one side's current into the core's gate over that side's gate voltage
    y_gate = ((raw["i(vprp)"] - raw["i(vprn)"]) / 2) / (vgd / 2)
    a0, f1, f2 = gain.fit_two_pole(freq, a, *FIT_BAND)
    cp_core = float((_at(freq, y_gate, F_REF) / (2j * math.pi * F_REF)).real)
    return {
        "freq": freq,
        "a": a,
        "a0": a0,
        "f1": f1,
        "f2": f2,
        "cp_core": cp_core,
        "closed_loop": vod / (raw["v(inp)"] - raw["v(inn)"]),
    }


def _deck_devices(folder, deck, instance="xlna"):
    """MOS devices under the IP's instance, from the netlists the prepared deck includes."""
    text = (Path(folder) / deck).read_text()
    includes = [Path(folder) / p for p in re.findall(r"^\.include (\S+)", text, re.MULTILINE)]
    missing = [str(p) for p in includes if not p.is_file()]
    if missing:
        raise ModelError(f"{deck}: included files are missing: {', '.join(missing)}")
    texts = [p.read_text() for p in includes if p.suffix in (".spice", ".sp", ".inc")]
    try:
        return {device.path: device.nets for device in devices_under(texts, text, instance)}
    except MeasurementError as error:
        raise ModelError(f"{deck}: {error}") from error


def input_noise(folder):
    """Input-referred density over frequency, its white and 1/f fit, and each group's share at 2 MHz."""
    ac = _raw(folder, "noise_ac.raw", ("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"), "noise.sp")
    try:
        vectors = read_ascii_vectors(Path(folder) / "noise_devices.raw", newer_than=Path(folder) / "noise.sp")
    except MeasurementError as error:
        raise ModelError(str(error)) from error
    named = dict(vectors)
    if vectors[0][0] != "frequency" or "onoise_spectrum" not in named:
        raise ModelError("noise_devices.raw: no frequency axis or onoise_spectrum")
    freq = vectors[0][1]
    # ngspice steps its ac and noise sweeps a little apart, so the gain is read at the noise's points
    if freq[0] < ac["frequency"][0] * (1 - 1e-6) or freq[-1] > ac["frequency"][-1] * (1 + 1e-6):
        raise ModelError("the noise sweep of the noise block run leaves its ac sweep")
    pins = np.abs((ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"]))
    pins = np.interp(np.log10(freq), np.log10(ac["frequency"]), pins)
    vn = named["onoise_spectrum"] / pins
    white, corner = noise.fit_white_flicker(freq, vn, *NOISE_BAND)

    totals = noise.device_totals(vectors)
    at = int(np.argmin(np.abs(np.log(freq / F_REF))))
    powers = noise.group_powers(totals, _deck_devices(folder, "noise.sp"), at)
    total = sum(powers.values())
    if not math.isclose(total, float(named["onoise_spectrum"][at]) ** 2, rel_tol=1e-3):
        raise ModelError("the noise sources do not add up to the total output noise")
    return {
        "freq": freq,
        "vn": vn,
        "white": white,
        "corner": corner,
        "vn_2mhz": float(np.interp(math.log10(F_REF), np.log10(freq), vn)),
        "shares": {group: power / total for group, power in powers.items()},
    }


def supply(folder):
    """Differential gain and supply-to-differential transfer over frequency."""
    dm = _raw(folder, "psrr_dm.raw", ("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"), "psrr.sp")
    sd = _raw(folder, "psrr_supply.raw", ("frequency", "v(outp)", "v(outn)", "v(vdd)"), "psrr.sp")
    if not np.allclose(dm["frequency"], sd["frequency"]):
        raise ModelError("the two sweeps of the psrr block run differ")
    return {
        "freq": dm["frequency"],
        "a_dm": (dm["v(outp)"] - dm["v(outn)"]) / (dm["v(inp)"] - dm["v(inn)"]),
        "a_sd": (sd["v(outp)"] - sd["v(outn)"]) / sd["v(vdd)"],
    }


def tones(folder):
    """HD coefficients from the thd bench's records at two output peaks."""
    found = []
    for name in ("thd_low", "thd_high"):
        raw = _raw(folder, f"{name}.raw", ("time", "vod", "vid"), f"{name}.sp")
        out = distortion.signed_harmonics(raw["time"], raw["vod"], TONE, CYCLES)
        pin = distortion.signed_harmonics(raw["time"], raw["vid"], TONE, CYCLES, count=1)
        found.append((abs(pin[0]), *out))
    return {"tones": found, "coefficients": distortion.fit(found)}


def transistor_ac(folder, name="ac"):
    """The figures the transistor ac deck `name` printed in its log."""
    log = Path(folder) / f"{name}.log"
    if not log.is_file():
        raise ModelError(f"{log}: no such file")
    figures = {}
    for name in ("gain_2mhz_db", "f_high_mhz", "f_low_khz"):
        match = re.search(rf"^{name} = (\S+)\s*$", log.read_text(), re.MULTILINE)
        if not match:
            raise ModelError(f"{log.name}: the ac deck printed no {name}")
        try:
            figures[name] = float(match[1])
        except ValueError as error:
            raise ModelError(f"{log.name}: {name} is not a number ({match[1]})") from error
    return figures
