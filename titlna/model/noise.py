"""Input-referred noise density, white and 1/f, and each group's share.

    vn(f)^2 = W (1 + fc / f)

W is the white density squared and fc the 1/f corner. Each noise source's output density
(from .noise) is referred to the input pins by the closed-loop gain; the groups' powers add
up to the total.
"""

import math
import re

import numpy as np

from titlna.measure.noise import integrate_density
from titlna.model import ModelError

# groups in the order they are tried; a device joins the first that takes it
GROUPS = (
    "input devices", "node x", "CMFB and replica", "head", "output stage",
    "Rf", "inbias", "capacitor contacts", "bias", "fixture",
)

NODE_X = re.compile(r"xota[._]x[pn]$")
CMFB = re.compile(r"(xcmfb|xreplica)[._]|(^|\.)(vtrip|cmc|cmn)$")
HEAD = re.compile(r"xota[._]head$")


def density(f, white, corner):
    """vn(f) = sqrt(W (1 + fc / f)), with white = sqrt(W)."""
    return white * np.sqrt(1 + corner / np.asarray(f, dtype=float))


def fit_white_flicker(freq, vn, f_low, f_high):
    """White density and 1/f corner of vn^2 = W + K / f over f_low..f_high (least squares)."""
    freq = np.asarray(freq, dtype=float)
    vn = np.asarray(vn, dtype=float)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 3:
        raise ModelError(f"noise data has {np.count_nonzero(band)} points from {f_low:.3g} to {f_high:.3g} Hz, 3 needed")
    if not np.all(np.isfinite(vn[band])) or np.any(vn[band] <= 0):
        raise ModelError("noise density is not positive and finite")
    power = vn[band] ** 2
    basis = np.stack([np.ones(power.size), 1 / freq[band]], axis=1) / power[:, None]
    (w, k), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    if not w > 0:
        raise ModelError(f"noise fit has no positive white part ({w:.3g} V^2/Hz)")
    return math.sqrt(w), max(k, 0.0) / w


def group_of(path, nets):
    """Group of one noise source from its instance path and, for a MOS, its terminal nets."""
    path = path.lower()
    if re.search(r"\.xfbnet\.xrf[pn]$", path):
        return "Rf"
    if re.search(r"\.xc[^.]*$", path):
        # the series resistance of a cap_cmim
        return "capacitor contacts"
    if ".xinbias." in path:
        return "inbias"
    if ".xbias." in path:
        return "bias"
    if ".xcore." not in path:
        return "fixture"
    if nets is None:
        # a resistor of the core: the CMFB sense or a contact
        return "CMFB and replica"
    gate, drain, source = nets["g"], nets["d"], nets["s"]
    if re.search(r"(^|\.)g[pn]$", gate):
        return "input devices"
    if NODE_X.search(gate) or NODE_X.search(drain):
        return "node x"
    if CMFB.search(drain) or CMFB.search(source):
        return "CMFB and replica"
    if HEAD.search(drain):
        return "head"
    return "output stage"


def device_totals(vectors):
    """Each noise source's total output density, from the vectors of a .noise plot.

    A source's parts are named as its total with a suffix (_flicker, _thermal, ...);
    the totals are the onoise vectors that are no other vector's part.
    """
    names = [name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name, values in vectors:
        if name not in present or name in totals:
            continue
        stem = name
        part = False
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in present:
                part = True
                break
        if not part:
            totals[name] = values
    if not totals:
        raise ModelError("the noise plot has no noise source")
    return totals


def source_path(name):
    """Instance path of a noise source vector: onoise_n.xlna.xcore.x1.nsg13_lv_pmos -> xlna.xcore.x1."""
    body = name[len("onoise_"):]
    if "." not in body:
        return body
    parts = body.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[1]


def group_powers(totals, devices, at):
    """Output noise power of each group at one frequency index; devices maps a MOS path to its nets."""
    powers = {group: 0.0 for group in GROUPS}
    for name, values in totals.items():
        path = source_path(name)
        powers[group_of(path, devices.get(path))] += float(values[at]) ** 2
    return powers


def integrated(freq, vn, f_low, f_high):
    """RMS noise over a band, with titlna.measure."""
    return integrate_density(freq, vn, f_low, f_high)
