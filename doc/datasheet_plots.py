#!/usr/bin/env python3
"""Datasheet plots from the last `signoff run signoff/titlna.toml` (core extracted, five corners)."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.model import ModelError, blocks  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
RUN = Path("build/signoff/titlna/spec")
SOURCE = "signoff run signoff/titlna.toml"


def folder(bench, corner):
    path = RUN / bench / corner
    if not path.is_dir():
        sys.exit(f"datasheet_plots: {path} is missing; run `make signoff` first")
    return path


def axes(height=3.0):
    figure, axis = plt.subplots(figsize=(6.4, height), dpi=100)
    axis.grid(True, which="both", lw=0.3)
    return figure, axis


def save(figure, name, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(f"doc/{name}.png")
    plt.close(figure)


def gain():
    figure, axis = axes()
    for corner in CORNERS:
        data = read_raw(folder("ac", corner) / "ac.raw", require=("frequency", "gain"))
        axis.semilogx(data["frequency"], np.real(data["gain"]), lw=0.9, label=corner)
    model = Lna.load(folder("model", "tt") / "model.json")
    freq = np.logspace(3, 8.3, 400)
    axis.semilogx(freq, model.gain_db(freq), "k--", lw=0.8, label="model, tt")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain dB")
    axis.set_ylim(0, 25)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, "gain_corners", f"ac bench, five corners, core extracted ({SOURCE}); model at tt dashed")


def noise():
    figure, axis = axes()
    for corner in CORNERS:
        measured = blocks.input_noise(folder("model", corner))
        band = measured["freq"] >= 1e4
        axis.loglog(measured["freq"][band], measured["vn"][band] * 1e9, lw=0.9, label=corner)
    model = Lna.load(folder("model", "tt") / "model.json")
    freq = np.logspace(5, 7.3, 100)
    axis.loglog(freq, model.noise(freq) * 1e9, "k--", lw=0.8, label="model fit, tt")
    axis.axvspan(0.5e6, 5e6, color="0.93")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise nV/rtHz")
    axis.legend(fontsize=7, ncol=3)
    save(figure, "noise_density", f"noise bench inside the model bench, pins, core extracted ({SOURCE})")


def psrr():
    figure, axis = axes()
    for corner in CORNERS:
        measured = blocks.supply(folder("model", corner))
        axis.semilogx(measured["freq"], 20 * np.log10(np.abs(measured["a_dm"]) / np.abs(measured["a_sd"])),
                      lw=0.9, label=f"{corner}, no mismatch")
        worst = min(worst_psrr(path) for path in sorted(RUN.glob(f"psrr/{corner}_sample_*")))
        axis.plot([1e6], [worst], "v", color=axis.lines[-1].get_color(), ms=5)
    axis.axhline(40, color="k", lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR dB")
    axis.set_ylim(30, 100)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, "psrr_frequency", f"PSRR, core extracted ({SOURCE})\n"
         "lines without mismatch, marks the worst of 30 samples at 1 MHz, limit 40 dB")


def worst_psrr(path):
    for line in (path / "post.log").read_text().splitlines():
        if line.startswith("psrr_1mhz_db = "):
            return float(line.split("=")[1])
    sys.exit(f"datasheet_plots: {path / 'post.log'} has no psrr_1mhz_db")


def modes():
    data = read_raw(folder("modes", "tt") / "modes.raw", require=("time", "voda", "vodb"))
    time = np.real(data["time"]) * 1e6
    for name, window, events, title in (
            ("modes_wake", (120, 160), [(100, "pd_a, pd_b rise"), (130, "pd_a, pd_b fall")],
             "wake-up: both channels down from 100 to 130 us, 2 mV tone at each channel's pins"),
            ("modes_gain_switch", (150, 220), [(160, "g32_b falls"), (190, "g32_b rises")],
             "gain switch: channel B from 32 to 20 dB at 160 us and back at 190 us, 2 mV tone")):
        figure, axis = axes()
        shown = (time >= window[0]) & (time <= window[1])
        axis.plot(time[shown], np.real(data["voda"])[shown] * 1e3, lw=0.5, label="channel A")
        axis.plot(time[shown], np.real(data["vodb"])[shown] * 1e3, lw=0.5, label="channel B")
        for at, label in events:
            if window[0] <= at <= window[1]:
                axis.axvline(at, color="k", lw=0.6)
                axis.annotate(label, (at, 0.92), xycoords=("data", "axes fraction"), fontsize=7, xytext=(3, 0),
                              textcoords="offset points")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("differential output mV")
        axis.legend(fontsize=7, loc="lower right")
        save(figure, name, f"{title}\nmodes bench, tt ({SOURCE}; bref, pdctl, fbnet_b from schematics)")


if __name__ == "__main__":
    try:
        for name in sys.argv[1:] or ["gain", "noise", "psrr", "modes"]:
            {"gain": gain, "noise": noise, "psrr": psrr, "modes": modes}[name]()
    except (MeasurementError, ModelError) as error:
        sys.exit(f"datasheet_plots: {error}")
