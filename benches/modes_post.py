#!/usr/bin/env python3
"""Start-up, power-down current, wake-up and gain-switch figures from the modes bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import gain_db, settle_after  # noqa: E402
from titlna.measure.post import finite, report, run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.settle import settle_time, window_mean  # noqa: E402

FREQUENCY = 2e6
TOLERANCE_DB = 0.5
BAND_V = 0.01

# the deck's sequence, in s
T95 = 9.5e-6
TONE = 80e-6
PD_RISE, PD_FALL = 100e-6, 130e-6
G20, G32, END = 160e-6, 190e-6, 219e-6  # the record ends at 220 us
SETTLED = 5e-6  # the settled gain is read over the last 5 us before the next event


def track_settle(time, vod, vid, event, stop):
    """Time from event until the gain stays within TOLERANCE_DB of the gain just before stop."""
    return settle_after(time, vod, vid, FREQUENCY, event, stop, SETTLED, TOLERANCE_DB)


def measure(raw, deck):
    names = ("time", "voda", "vida", "vodb", "vidb", "cma", "cmb", "isup", "psup")
    vectors = read_raw(raw, require=names, newer_than=deck)
    time = vectors["time"]
    figures = {}

    # start-up from the supply ramp, output common mode and difference within 10 mV, before the tone
    for side in "ab":
        error = np.maximum(np.abs(vectors[f"cm{side}"]), np.abs(vectors[f"vod{side}"]))
        figures[f"startup_ramp_{side}_us"] = settle_time(time, error, BAND_V, T95, TONE) * 1e6

    # both channels down: the whole IP's supply current over the last 10 us of the power-down
    figures["pd_current_ua"] = window_mean(time, vectors["isup"], PD_FALL - 10e-6, PD_FALL) * 1e6
    figures["power_on_mw"] = window_mean(time, vectors["psup"], PD_RISE - 10e-6, PD_RISE) * 1e3

    # wake-up: the common mode, then the gain against its value before the gain switch
    for side in "ab":
        figures[f"startup_pd_{side}_us"] = settle_time(time, vectors[f"cm{side}"], BAND_V, PD_FALL, G20) * 1e6
        wake, _ = track_settle(time, vectors[f"vod{side}"], vectors[f"vid{side}"], PD_FALL, G20)
        figures[f"wake_{side}_us"] = wake * 1e6

    # channel B to 20 dB and back to 32 dB while receiving
    down, gain20 = track_settle(time, vectors["vodb"], vectors["vidb"], G20, G32)
    up, gain32 = track_settle(time, vectors["vodb"], vectors["vidb"], G32, END)
    figures["gain_switch_down_us"] = down * 1e6
    figures["gain_switch_up_us"] = up * 1e6
    figures["gain_b20_db"] = gain20
    figures["gain_b32_db"] = gain32
    figures["gain_a_db"] = gain_db(time, vectors["voda"], vectors["vida"], FREQUENCY, G32 - SETTLED, G32)

    figures["startup_32_us"] = max(figures["startup_ramp_b_us"], figures["startup_pd_b_us"])
    figures["wake_us"] = max(figures["wake_a_us"], figures["wake_b_us"])
    figures["gain_switch_us"] = max(down, up) * 1e6
    return finite(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="modes.raw", help="raw file of the run, relative to SIGNOFF_DIR")
    args = parser.parse_args()
    folder = run_folder("modes_post")
    deck = folder / "run.sp"
    if not deck.is_file():
        sys.exit(f"modes_post: {deck}: no such file")
    report("modes_post", lambda: measure(folder / args.raw, deck))


if __name__ == "__main__":
    main()
