#!/usr/bin/env python3
"""Largest voltage across any terminal pair of any MOS device in the IP during the echo run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.netlist import devices_under  # noqa: E402
from titlna.measure.post import run_folder  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.stress import worst_pair  # noqa: E402


def measure(run_dir, raw, instance):
    deck = run_dir / "run.sp"
    cells = run_dir / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    devices = devices_under([cells.read_text()], deck.read_text(), instance)
    vectors = read_raw(run_dir / raw, require=("time",), newer_than=deck)
    return devices, worst_pair(devices, vectors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="echo_nodes.raw", help="raw file with the node voltages, relative to SIGNOFF_DIR")
    parser.add_argument("--instance", default="xlna", help="top-level instance that holds the IP")
    args = parser.parse_args()

    folder = run_folder("echo_post")
    try:
        devices, stress = measure(folder, args.raw, args.instance)
    except MeasurementError as error:
        sys.exit(f"echo_post: {error}")

    print(f"gate_stress_v = {stress.volts:.6g}")
    print(f"gate_stress_devices = {len(devices)}")
    print(f"# gate_stress_v is set by {stress.device} {stress.pair[0]}-{stress.pair[1]} "
          f"({stress.nets[0]} to {stress.nets[1]}) at {stress.time * 1e6:.3f} us")


if __name__ == "__main__":
    main()
