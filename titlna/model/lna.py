"""titlna's model at one corner: the fitted parameters and what follows from them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from titlna.model import ModelError, distortion, gain, noise, supply

F_REF = 2e6


@dataclasses.dataclass
class Lna:
    corner: str
    cin: float          # F, one side
    cf: float           # F
    rf: float           # ohm
    cp: float           # F, the core's gate plus the gate node's own capacitance
    a0: float           # OTA gain at DC
    f1: float           # Hz, OTA poles
    f2: float
    vn_white: float     # V/rtHz at the pins
    vn_corner: float    # Hz, 1/f corner of the input noise
    shares: dict        # group -> share of the output noise power at 2 MHz
    psrr_freq: list     # Hz
    psrr_db: list       # nominal PSRR of this run over psrr_freq
    hd: tuple           # (a1, a2, a3), output against the differential pin voltage

    # closed loop

    def ota(self, f):
        return gain.two_pole(gain.s_of(f), self.a0, self.f1, self.f2)

    def gain(self, f):
        """Complex closed-loop gain from the pins."""
        return gain.closed_loop(gain.s_of(f), self.cin, self.cf, self.rf, self.cp, self.ota(f))

    def gain_db(self, f):
        return gain.db(self.gain(f))

    def loop_gain(self, f):
        s = gain.s_of(f)
        return self.ota(f) * gain.feedback_factor(s, self.cin, self.cf, self.rf, self.cp)

    def band_edges(self):
        freq = np.logspace(2, 9, 1401)
        return gain.band_edges(freq, self.gain_db(freq), F_REF)

    def gain_budget(self, f=F_REF):
        """Gain error against 20 dB at f, in dB, split into its causes; the parts add up."""
        s = gain.s_of(f)
        ratio = 20 * math.log10(self.cin / self.cf) - 20
        ideal = float(gain.db(gain.ideal(s, self.cin, self.cf, self.rf)))
        no_cp = float(gain.db(gain.closed_loop(s, self.cin, self.cf, self.rf, 0.0, self.ota(f))))
        full = float(self.gain_db(f))
        return {
            "cap ratio Cin/Cf": ratio,
            "high-pass of Rf and Cf": ideal - 20 * math.log10(self.cin / self.cf),
            "finite loop gain": no_cp - ideal,
            "gate parasitic Cp": full - no_cp,
            "total": full - 20,
        }

    # noise, supply, distortion

    def noise(self, f):
        return noise.density(f, self.vn_white, self.vn_corner)

    def psrr(self, f):
        return float(np.interp(math.log10(f), np.log10(self.psrr_freq), self.psrr_db))

    def thd_dbc(self, output_peak):
        return distortion.thd_dbc(self.hd, output_peak)

    def hd_dbc(self, output_peak, order):
        return distortion.hd_dbc(self.hd, output_peak, order)

    def output_for_thd(self, limit_dbc=-45.0):
        """Differential output peak at which the fitted polynomial's THD reaches limit_dbc.

        None when THD stays below the limit up to the polynomial's knee.
        """
        top = distortion.knee(self.hd)
        high = 0.999 * top[1] if top else 10.0
        if self.thd_dbc(high) < limit_dbc:
            return None
        low = 1e-3
        for _ in range(80):
            mid = math.sqrt(low * high)
            if self.thd_dbc(mid) < limit_dbc:
                low = mid
            else:
                high = mid
        return math.sqrt(low * high)

    # records

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such model file")
        try:
            data = json.loads(path.read_text())
            data["hd"] = tuple(data["hd"])
            return cls(**data)
        except (ValueError, TypeError, KeyError) as error:
            raise ModelError(f"{path}: garbled model file ({error})") from error
