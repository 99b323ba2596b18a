#!/usr/bin/env python3
"""Noise density at 2 MHz referred to the input pins and to the transducer's source, from the noise bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure.gain import differential  # noqa: E402
from titlna.measure.noise import density_at, referred  # noqa: E402
from titlna.measure.psrr import at_frequency  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402

FREQUENCY = 2e6


def measure(ac_raw, noise_raw, frequency, deck):
    ac = read_raw(ac_raw, require=("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(m3)"), newer_than=deck)
    noise = read_raw(noise_raw, require=("frequency", "onoise_spectrum"), newer_than=deck)

    # vtx drives m3 against inn, in series with the motional arm
    freq = ac["frequency"]
    pins = at_frequency(freq, differential(ac["v(outp)"], ac["v(outn)"], ac["v(inp)"], ac["v(inn)"]), frequency)
    source = at_frequency(freq, differential(ac["v(outp)"], ac["v(outn)"], ac["v(m3)"], ac["v(inn)"]), frequency)
    output = density_at(noise["frequency"], np.abs(noise["onoise_spectrum"]), frequency)

    figures = {
        "vn_2mhz_nv": referred(output, pins) * 1e9,
        "vn_source_2mhz_nv": referred(output, source) * 1e9,
        "gain_pins_2mhz_db": 20 * math.log10(abs(pins)),
        "gain_source_2mhz_db": 20 * math.log10(abs(source)),
    }
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ac-raw", default="noise_ac.raw", help="AC raw file, relative to SIGNOFF_DIR")
    parser.add_argument("--noise-raw", default="noise.raw", help="noise raw file, relative to SIGNOFF_DIR")
    args = parser.parse_args()

    folder = run_folder("noise_post")
    report("noise_post", lambda: measure(folder / args.ac_raw, folder / args.noise_raw, FREQUENCY, folder / "run.sp"))


if __name__ == "__main__":
    main()
