"""Largest voltage across the terminal pairs of MOS devices in a transient record."""

import dataclasses
import itertools

import numpy as np

from titlna.measure import MeasurementError, RawFileError
from titlna.measure.netlist import devices_under
from titlna.measure.raw import read_raw

PAIRS = tuple(itertools.combinations("dgsb", 2))


@dataclasses.dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: str
    nets: tuple
    time: float


def node_voltage(vectors, net):
    """The voltage of a flat net from raw-file vectors; ground is 0."""
    if net == "0":
        return 0.0
    name = f"v({net})"
    if name not in vectors:
        raise RawFileError(f"net {net} of a device is not in the raw file (no vector {name})")
    return vectors[name]


def worst_pair(devices, vectors, time_name="time"):
    """The largest |v(a) - v(b)| over every terminal pair of every device and every time point."""
    if not devices:
        raise MeasurementError("no devices to check")
    if time_name not in vectors:
        raise RawFileError(f"no {time_name} vector in the raw file")
    time = vectors[time_name]

    # each net pair once, many devices share them
    peaks = {}
    for device in devices:
        for first, second in PAIRS:
            key = tuple(sorted((device.nets[first], device.nets[second])))
            if key not in peaks:
                difference = np.abs(np.asarray(node_voltage(vectors, key[0]) - node_voltage(vectors, key[1])))
                difference = np.broadcast_to(difference, time.shape)
                index = int(np.argmax(difference))
                peaks[key] = (float(difference[index]), float(time[index]))

    best = None
    for device in devices:
        for first, second in PAIRS:
            nets = (device.nets[first], device.nets[second])
            volts, when = peaks[tuple(sorted(nets))]
            if best is None or volts > best.volts:
                best = Stress(volts, device.path, first + second, nets, when)
    return best


def run_stress(run_dir, nodes_raw, instance):
    """The largest pair voltage of the devices under instance in a bench's run folder: its deck, its cells
    and the raw file of every node. Returns the Stress and the number of devices."""
    deck, cells = run_dir / "run.sp", run_dir / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    devices = devices_under([cells.read_text()], deck.read_text(), instance)
    nodes = read_raw(run_dir / nodes_raw, require=("time",), newer_than=deck)
    return worst_pair(devices, nodes), len(devices)
