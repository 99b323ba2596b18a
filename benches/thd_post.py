#!/usr/bin/env python3
"""Harmonic distortion of the thd bench output, from the raw file the deck writes."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure.distortion import harmonics, hd_dbc, thd_dbc  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402


def measure(raw, vector, f0, cycles, deck):
    vectors = read_raw(raw, require=("time", vector), newer_than=deck)
    record = (vectors["time"], vectors[vector.lower()], f0, cycles)
    figures = {
        "thd_dbc": thd_dbc(*record),
        "hd2_dbc": hd_dbc(*record, order=2),
        "hd3_dbc": hd_dbc(*record, order=3),
        "vout_pp_v": 2 * harmonics(*record, count=1)[0],
    }
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="thd.raw", help="raw file, relative to SIGNOFF_DIR")
    parser.add_argument("--vector", default="vod", help="differential output vector")
    parser.add_argument("--f0", type=float, default=1e6, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=int, default=4, help="periods at the end of the record to analyse")
    args = parser.parse_args()

    folder = run_folder("thd_post")
    report("thd_post", lambda: measure(folder / args.raw, args.vector, args.f0, args.cycles, folder / "run.sp"))


if __name__ == "__main__":
    main()
