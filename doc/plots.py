#!/usr/bin/env python3
"""Small PNG plots for the README from the last signoff sim runs at tt."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from titlna.measure.raw import read_raw  # noqa: E402

RUNS = Path("build/signoff")


def echo():
    # connection 2: the bridge driver's burst, its damping and blank, then the echo
    data = read_raw(RUNS / "titlna.sim.echo/spec/echo/tt_connection_2/echo.raw", require=("time", "vod", "vid"))
    time = data["time"] * 1e6
    figure, (pins, output) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100)
    pins.plot(time, data["vid"] * 1e3, lw=0.6)
    pins.set_ylabel("pins mV")
    pins.set_ylim(-1100, 1100)
    output.plot(time, data["vod"] * 1e3, lw=0.6, color="tab:red")
    output.set_ylabel("output mV")
    output.set_xlabel("time (us)")
    output.axvspan(26.5, 29.5, color="0.9")
    for axis in (pins, output):
        axis.axvspan(5.2, 9.5, color="tab:green", alpha=0.12, lw=0)
    figure.suptitle("echo bench, tt, core extracted, bridge driver (connection 2): 1 V burst, damping and blank\n"
                    "(green, 5.2 to 9.5 us), then a 2 mV echo; grey: window of the settled gain", fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/echo_tt.png")


def ac():
    data = read_raw(RUNS / "titlna.sim.ac/spec/ac/tt/ac.raw", require=("frequency", "gain"))
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.semilogx(data["frequency"], np.real(data["gain"]))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain dB")
    axis.set_ylim(0, 25)
    axis.grid(True, which="both", lw=0.3)
    figure.suptitle("ac bench, tt, core extracted: pins to output", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/ac_tt.png")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        {"echo": echo, "ac": ac}[name]()
