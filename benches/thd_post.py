#!/usr/bin/env python3
"""Harmonic distortion of the thd bench output at its two tones, from the raw files the deck writes."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure.distortion import harmonics, hd_dbc, thd_dbc  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402


def tone(raw, vector, f0, cycles, deck, suffix=""):
    vectors = read_raw(raw, require=("time", vector), newer_than=deck)
    record = (vectors["time"], vectors[vector.lower()], f0, cycles)
    return {
        f"thd{suffix}_dbc": thd_dbc(*record),
        f"hd2{suffix}_dbc": hd_dbc(*record, order=2),
        f"hd3{suffix}_dbc": hd_dbc(*record, order=3),
        f"vout{suffix}_pp_v": 2 * harmonics(*record, count=1)[0],
    }


def measure(raw, raw_low, vector, f0, cycles, deck, low_tone=True):
    figures = tone(raw, vector, f0, cycles, deck)
    # the second tone of the deck, at half the frequency, unless the run's low_tone parameter left it out
    if low_tone:
        figures.update(tone(raw_low, vector, f0 / 2, cycles, deck, suffix="_500k"))
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="thd.raw", help="raw file, relative to SIGNOFF_DIR")
    parser.add_argument("--raw-low", default="thd_500k.raw", help="raw file of the 0.5 MHz tone, relative to SIGNOFF_DIR")
    parser.add_argument("--vector", default="vod", help="differential output vector")
    parser.add_argument("--f0", type=float, default=1e6, help="first tone in Hz; the second is half of it")
    parser.add_argument("--cycles", type=int, default=4, help="periods at the end of the record to analyse")
    args = parser.parse_args()

    folder = run_folder("thd_post")
    # signoff sets SIGNOFF_LOW_TONE only where a row's at-list sets the deck's low_tone; unset, the tone is required
    low_tone = float(os.environ.get("SIGNOFF_LOW_TONE", "1")) != 0
    report("thd_post", lambda: measure(folder / args.raw, folder / args.raw_low, args.vector, args.f0, args.cycles,
                                       folder / "run.sp", low_tone))


if __name__ == "__main__":
    main()
