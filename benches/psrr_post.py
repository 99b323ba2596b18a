#!/usr/bin/env python3
"""Differential PSRR at 1 MHz from the two AC runs of the psrr bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure.gain import differential  # noqa: E402
from titlna.measure.psrr import at_frequency, psrr_db  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402

FREQUENCY = 1e6


def measure(dm_raw, supply_raw, frequency, deck):
    dm = read_raw(dm_raw, require=("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"), newer_than=deck)
    supply = read_raw(supply_raw, require=("frequency", "v(outp)", "v(outn)", "v(vdd)"), newer_than=deck)

    gain = at_frequency(dm["frequency"], differential(dm["v(outp)"], dm["v(outn)"], dm["v(inp)"], dm["v(inn)"]), frequency)
    freq = supply["frequency"]
    figures = {
        "psrr_1mhz_db": psrr_db(at_frequency(freq, supply["v(vdd)"], frequency), at_frequency(freq, supply["v(outp)"], frequency),
                                at_frequency(freq, supply["v(outn)"], frequency), np.abs(gain)),
        "gain_dm_1mhz_db": 20 * math.log10(abs(gain)),
    }
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dm-raw", default="psrr_dm.raw", help="raw file of the gain run, relative to SIGNOFF_DIR")
    parser.add_argument("--supply-raw", default="psrr_supply.raw", help="raw file of the supply run, relative to SIGNOFF_DIR")
    args = parser.parse_args()

    folder = run_folder("psrr_post")
    report("psrr_post", lambda: measure(folder / args.dm_raw, folder / args.supply_raw, FREQUENCY, folder / "run.sp"))


if __name__ == "__main__":
    main()
