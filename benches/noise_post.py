#!/usr/bin/env python3
"""Input noise of the noise bench: the density at 2 MHz referred to the pins and to the source, and over the band at the pins."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure.gain import differential  # noqa: E402
from titlna.measure.noise import band_max, density_at, integrate_density, referred, snr_db  # noqa: E402
from titlna.measure.psrr import at_frequency  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402

FREQUENCY = 2e6
BAND = (0.5e6, 5e6)
ECHO_PEAK = 2e-3


def measure(ac_raw, noise_raw, frequency, band, deck):
    ac = read_raw(ac_raw, require=("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(m3)"), newer_than=deck)
    noise = read_raw(noise_raw, require=("frequency", "onoise_spectrum"), newer_than=deck)

    # vtx drives m3 against inn, in series with the motional arm
    freq = ac["frequency"]
    gain_pins = differential(ac["v(outp)"], ac["v(outn)"], ac["v(inp)"], ac["v(inn)"])
    pins = at_frequency(freq, gain_pins, frequency)
    source = at_frequency(freq, differential(ac["v(outp)"], ac["v(outn)"], ac["v(m3)"], ac["v(inn)"]), frequency)
    noise_freq, output = noise["frequency"], np.abs(noise["onoise_spectrum"])
    output_at = density_at(noise_freq, output, frequency)

    # pin-referred density at every point of the noise sweep
    input_density = referred(output, at_frequency(freq, gain_pins, noise_freq))
    band_rms = integrate_density(noise_freq, input_density, *band)

    figures = {
        "vn_2mhz_nv": referred(output_at, pins) * 1e9,
        "vn_source_2mhz_nv": referred(output_at, source) * 1e9,
        "gain_pins_2mhz_db": 20 * math.log10(abs(pins)),
        "gain_source_2mhz_db": 20 * math.log10(abs(source)),
        "vn_band_max_nv": band_max(noise_freq, input_density, *band) * 1e9,
        "vn_band_uvrms": band_rms * 1e6,
        "snr_2mv_db": snr_db(ECHO_PEAK, band_rms),
    }
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ac-raw", default="noise_ac.raw", help="AC raw file, relative to SIGNOFF_DIR")
    parser.add_argument("--noise-raw", default="noise.raw", help="noise raw file, relative to SIGNOFF_DIR")
    args = parser.parse_args()

    folder = run_folder("noise_post")
    report("noise_post", lambda: measure(folder / args.ac_raw, folder / args.noise_raw, FREQUENCY, BAND, folder / "run.sp"))


if __name__ == "__main__":
    main()
