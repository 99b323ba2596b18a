#!/usr/bin/env python3
"""Echo gain, its recovery after the burst, the burst at the pins and the largest device voltage of the echo run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import echo_difference, gain_db, gain_track, recovery_time  # noqa: E402
from titlna.measure.netlist import devices_under  # noqa: E402
from titlna.measure.post import run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.stress import worst_pair  # noqa: E402

FREQUENCY = 2e6
STEP = 1e-9
TOLERANCE_DB = 0.5


def record(path, deck):
    vectors = read_raw(path, require=("time", "vod", "vid"), newer_than=deck)
    return vectors["time"], vectors["vod"], vectors["vid"]


def measure(run_dir, args):
    deck = run_dir / "run.sp"
    cells = run_dir / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")

    # echo through the recovering amplifier
    burst = record(run_dir / args.burst_raw, deck)
    echo = record(run_dir / args.raw, deck)
    grid, vod, vid = echo_difference(burst, echo, STEP)
    settled = gain_db(grid, vod, vid, FREQUENCY, *args.settled)
    ends, gains = gain_track(grid, vod, vid, FREQUENCY, args.release, args.settled[1])
    recovery = recovery_time(ends, gains, settled, TOLERANCE_DB, args.release)

    # burst at the pins, before the release
    during = echo[0] <= args.release
    burst_pins = float(np.max(np.abs(echo[2][during])))

    devices = devices_under([cells.read_text()], deck.read_text(), args.instance)
    nodes = read_raw(run_dir / args.nodes_raw, require=("time",), newer_than=deck)
    stress = worst_pair(devices, nodes)

    figures = {
        "gain_db": settled,
        "recovery_us": recovery * 1e6,
        "burst_pin_v": burst_pins,
        "gate_stress_v": stress.volts,
        "gate_stress_devices": len(devices),
    }
    return figures, stress, ends, gains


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
        figures, stress, ends, gains = measure(folder, args)
    except MeasurementError as error:
        sys.exit(f"echo_post: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# gate_stress_v is set by {stress.device} {stress.pair[0]}-{stress.pair[1]} "
          f"({stress.nets[0]} to {stress.nets[1]}) at {stress.time * 1e6:.3f} us")
    print("# echo gain against the delay after the burst, windows of two periods (us, dB)")
    for end, gain in zip(ends, gains):
        print(f"# {(end - args.release) * 1e6:6.2f} {gain:8.3f}")


if __name__ == "__main__":
    main()
