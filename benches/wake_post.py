#!/usr/bin/env python3
"""Both channels waking at once: the largest device voltage of the IP, and each channel's wake-up time."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import settle_after  # noqa: E402
from titlna.measure.post import run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.stress import run_stress  # noqa: E402

FREQUENCY = 2e6
TOLERANCE_DB = 0.5
PD_FALL = 2e-6  # the deck's fall of both pd pins
SETTLED = 4e-6  # the settled gain over the last eight periods of the record


def measure(run_dir, args):
    stress, count = run_stress(run_dir, args.nodes_raw, "xtop")
    deck = run_dir / "run.sp"
    vectors = read_raw(run_dir / args.raw, require=("time", "voda", "vida", "vodb", "vidb"), newer_than=deck)
    time = vectors["time"]
    figures = {}
    for side in "ab":
        wake, gain = settle_after(time, vectors[f"vod{side}"], vectors[f"vid{side}"], FREQUENCY,
                                  PD_FALL, float(time[-1]), SETTLED, TOLERANCE_DB)
        figures[f"wake_{side}_us"] = wake * 1e6
        figures[f"gain_{side}_db"] = gain
    figures["wake_us"] = max(figures["wake_a_us"], figures["wake_b_us"])

    figures["gate_stress_v"] = stress.volts
    figures["gate_stress_devices"] = count
    return figures, stress


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="wake.raw", help="outputs and pins of the run, relative to SIGNOFF_DIR")
    parser.add_argument("--nodes-raw", default="wake_nodes.raw", help="node voltages of the run")
    args = parser.parse_args()
    folder = run_folder("wake_post")
    try:
        figures, stress = measure(folder, args)
    except MeasurementError as error:
        sys.exit(f"wake_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# gate_stress_v is set by {stress.device} {stress.pair[0]}-{stress.pair[1]} "
          f"({stress.nets[0]} to {stress.nets[1]}) at {stress.time * 1e6:.3f} us")


if __name__ == "__main__":
    main()
