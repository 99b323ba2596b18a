#!/usr/bin/env python3
"""Echo gain, its recovery after the burst, the output baseline, the burst at the pins, the pad current and the largest device voltage."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import baseline, echo_difference, gain_db, gain_track, recovery_time  # noqa: E402
from titlna.measure.post import run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.stress import run_stress  # noqa: E402

FREQUENCY = 2e6
STEP = 1e-9
TOLERANCE_DB = 0.5


BASELINE_DELAY = 10e-6


def record(path, deck, extra=()):
    vectors = read_raw(path, require=("time", "vod", "vid") + tuple(extra), newer_than=deck)
    return (vectors["time"], vectors["vod"], vectors["vid"]) + tuple(vectors[name] for name in extra)


def measure(run_dir, args):
    stress, count = run_stress(run_dir, args.nodes_raw, args.instance)
    deck = run_dir / "run.sp"

    # echo through the recovering amplifier
    burst = record(run_dir / args.burst_raw, deck, ("i(ipadp)", "i(ipadn)"))  # ngspice names a current vector i(...)
    echo = record(run_dir / args.raw, deck)
    grid, vod, vid = echo_difference(burst[:3], echo, STEP)
    settled = gain_db(grid, vod, vid, FREQUENCY, *args.settled)
    ends, gains = gain_track(grid, vod, vid, FREQUENCY, args.release, args.settled[1])
    if abs(gains[-1] - settled) > TOLERANCE_DB:
        # never back within the tolerance: the whole track, which fails any row on recovery
        recovery = float(ends[-1] - args.release)
    else:
        recovery = recovery_time(ends, gains, settled, TOLERANCE_DB, args.release)

    # baseline of the burst-only output, from 10 us after release to the end of the record
    offset, offset_at = baseline(burst[0], burst[1], FREQUENCY, args.release + BASELINE_DELAY, burst[0][-1], STEP)

    # burst at the pins up to release, and over the whole record
    during = echo[0] <= args.release
    burst_pins = float(np.max(np.abs(echo[2][during])))
    pins_peak = float(np.max(np.abs(echo[2])))
    pad = float(max(np.max(np.abs(burst[3])), np.max(np.abs(burst[4]))))

    figures = {
        "gain_db": settled,
        "recovery_us": recovery * 1e6,
        "baseline_mv": abs(offset) * 1e3,
        "burst_pin_v": burst_pins,
        "pin_peak_v": pins_peak,
        "pad_current_ma": pad * 1e3,
        "gate_stress_v": stress.volts,
        "gate_stress_devices": count,
    }
    return figures, stress, ends, gains, (offset, offset_at)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="echo.raw", help="burst-and-echo run, relative to SIGNOFF_DIR")
    parser.add_argument("--burst-raw", default="echo_burst.raw", help="burst-only run, relative to SIGNOFF_DIR")
    parser.add_argument("--nodes-raw", default="echo_nodes.raw", help="node voltages of the burst-and-echo run")
    parser.add_argument("--instance", default="xlna", help="top-level instance that holds the IP")
    parser.add_argument("--release", type=float, default=5e-6, help="end of the burst in s")
    parser.add_argument("--settled", type=float, nargs=2, default=(26.5e-6, 29.5e-6),
                        help="window of the settled echo gain in s, whole periods")
    args = parser.parse_args()

    folder = run_folder("echo_post")
    try:
        figures, stress, ends, gains, (offset, offset_at) = measure(folder, args)
    except MeasurementError as error:
        sys.exit(f"echo_post: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# gate_stress_v is set by {stress.device} {stress.pair[0]}-{stress.pair[1]} "
          f"({stress.nets[0]} to {stress.nets[1]}) at {stress.time * 1e6:.3f} us")
    print(f"# baseline_mv is the period mean of {offset * 1e3:+.3f} mV ending at {offset_at * 1e6:.3f} us")
    print("# echo gain against the delay after the burst, windows of two periods (us, dB)")
    for end, gain in zip(ends, gains):
        print(f"# {(end - args.release) * 1e6:6.2f} {gain:8.3f}")


if __name__ == "__main__":
    main()
