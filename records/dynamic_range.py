#!/usr/bin/env python3
"""Dynamic-range record (doc/dynamic_range.rst, doc/thd_amplitude.png) from the runs of `make dynamic-range`."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.noise import integrate_density  # noqa: E402
from titlna.measure.raw import read_ascii_vectors, read_raw  # noqa: E402
from titlna.model import ModelError  # noqa: E402
from titlna.model.distortion import knee  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
BAND = (0.5e6, 5e6)
LIMIT_DBC = -45.0
FOLLOW_DB = 3.0
FIGURES = ("thd_dbc", "hd2_dbc", "hd3_dbc", "vout_pp_v")
# out_peak of the thd bench in V, the target differential output peak; 0.21 is the deck's own
PEAKS = (0.025, 0.05, 0.1, 0.21, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2)
RUNS = "build/dynamic_range"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
PARAM_LINE = re.compile(r"^\.param out_peak=(\S+)\s*$", re.MULTILINE)


class RecordError(Exception):
    """An input of the record is missing, garbled or out of sense."""


# known-answer computations

def crossing(amplitudes, thd_dbc, limit=LIMIT_DBC):
    """First amplitude at which THD rises through ``limit``, with the swept points either side.

    THD in dB is interpolated linearly against the amplitude in dB between the last point
    below the limit and the next one, in the order swept. None when THD stays below the
    limit at every point.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd_dbc = np.asarray(thd_dbc, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != thd_dbc.shape or amplitudes.size < 2:
        raise RecordError("amplitudes and THD must be 1-D, equal and at least 2 long")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thd_dbc))):
        raise RecordError("amplitudes or THD have non-finite values")
    if np.any(amplitudes <= 0):
        raise RecordError("amplitudes must be positive")
    if thd_dbc[0] >= limit:
        raise RecordError(f"THD is {thd_dbc[0]:.1f} dBc at the first point, so the {limit:g} dBc crossing "
                          "lies below the sweep")

    for i in range(1, amplitudes.size):
        if thd_dbc[i] >= limit:
            below = (float(amplitudes[i - 1]), float(thd_dbc[i - 1]))
            above = (float(amplitudes[i]), float(thd_dbc[i]))
            share = (limit - below[1]) / (above[1] - below[1])
            db = (1 - share) * math.log10(below[0]) + share * math.log10(above[0])
            return 10 ** db, below, above
    return None


def snr_db(output_peak, noise_rms):
    """SNR of a sine of peak ``output_peak`` against an RMS noise."""
    if not (output_peak > 0 and noise_rms > 0 and math.isfinite(output_peak) and math.isfinite(noise_rms)):
        raise RecordError(f"SNR needs a positive, finite tone and noise, got {output_peak} and {noise_rms}")
    return 20 * math.log10(output_peak / math.sqrt(2) / noise_rms)


def floor_peak(noise_rms):
    """Peak of the sine whose RMS equals the noise, the amplitude of 0 dB SNR."""
    if not (noise_rms > 0 and math.isfinite(noise_rms)):
        raise RecordError(f"noise must be positive and finite, got {noise_rms}")
    return math.sqrt(2) * noise_rms


def figures_of(text, names=FIGURES):
    """The `name = value` lines of a post script's log, each of ``names`` present and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError as error:
                raise RecordError(f"{match[1]} is not a number ({match[2]})") from error
    missing = [name for name in names if name not in found]
    if missing:
        last = text.strip().splitlines()[-1] if text.strip() else "empty log"
        raise RecordError(f"no {', '.join(missing)} ({last})")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise RecordError(f"non-finite {', '.join(bad)}")
    return {name: found[name] for name in names}


# transistor sweep

def sweep_point(folder, peak):
    """Figures of one run of the thd bench at one out_peak, from its run folder."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{folder.name}: no run.sp, the point was not run")

    # signoff writes its .param ahead of the deck's default and the first one holds (checked on small tones below)
    values = PARAM_LINE.findall(deck.read_text())
    if not values or not math.isclose(float(values[0]), peak, rel_tol=1e-9):
        raise RecordError(f"{folder.name}: run.sp does not set out_peak={peak:g} ahead of the deck's own value")

    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"{folder.name}: no post.log, the simulation failed (see its run.log)")
    try:
        figures = figures_of(log.read_text())
    except RecordError as error:
        raise RecordError(f"{folder.name}: {error}") from error

    # the source is set for a linear peak, so a small tone must come out at its target
    if peak <= 0.1 and not math.isclose(figures["vout_pp_v"], 2 * peak, rel_tol=0.03):
        raise RecordError(f"{folder.name}: fundamental of {figures['vout_pp_v']:.4g} Vpp for a target of "
                          f"{2 * peak:.4g} Vpp, so out_peak did not reach the source")
    return figures


def netlist_tag(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"{folder.name}: no cells.spice to read the netlist from")
    return "core extracted, rest schematic" if "extracted by Magic" in cells.read_text() else "schematic"


def kind(tags):
    """extracted when every run simulated the extracted core."""
    return "extracted" if tags and all("extracted" in tag for tag in tags) else "schematic"


def read_sweep(runs, corner, peaks):
    """Points of one corner in the order swept, the failures met and the netlists simulated."""
    points, failures, tags = [], [], set()
    found = {}
    for folder in runs.glob(f"{corner}_out_peak_*"):
        try:
            found[float(folder.name[len(f"{corner}_out_peak_"):])] = folder
        except ValueError:
            failures.append(f"{folder.name}: not a run folder of the sweep")
    for peak in peaks:
        folder = found.get(peak, runs / f"{corner}_out_peak_{peak:g}")
        try:
            figures = sweep_point(folder, peak)
            tags.add(netlist_tag(folder))
        except RecordError as error:
            failures.append(str(error))
            continue
        points.append({"target_pp": 2 * peak, **figures})
    return points, failures, tags


# model and noise

def model_figures(model, output_peak):
    """THD, HD2 and HD3 of the fitted polynomial, or None beyond its knee."""
    try:
        return {
            "thd_dbc": model.thd_dbc(output_peak),
            "hd2_dbc": model.hd_dbc(output_peak, 2),
            "hd3_dbc": model.hd_dbc(output_peak, 3),
        }
    except ModelError:
        return None


def knee_pp(model):
    top = knee(model.hd)
    return 2 * top[1] if top else None


def follows_to(points, model, tolerance_db=FOLLOW_DB):
    """Highest fundamental (Vpp) up to which the model's THD stays within ``tolerance_db`` of every point."""
    reach = None
    for point in sorted(points, key=lambda p: p["vout_pp_v"]):
        predicted = model_figures(model, point["vout_pp_v"] / 2)
        if predicted is None or abs(predicted["thd_dbc"] - point["thd_dbc"]) > tolerance_db:
            break
        reach = point["vout_pp_v"]
    return reach


def block_noise(folder):
    """Output and input-referred RMS noise over the band, from the noise block run of the model bench.

    The files are read as titlna.model.blocks.input_noise reads them, less its staleness check
    and device groups: make models copies each run folder, so the copies carry fresh times in
    no fixed order and their decks include the run folder that the next corner empties.
    """
    try:
        ac = read_raw(folder / "noise_ac.raw", require=("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"))
        vectors = dict(read_ascii_vectors(folder / "noise_devices.raw"))
    except MeasurementError as error:
        raise RecordError(str(error)) from error
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise RecordError(f"{folder / 'noise_devices.raw'}: no frequency or onoise_spectrum")

    freq = vectors["frequency"]
    output = vectors["onoise_spectrum"]
    pins = np.abs((ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"]))
    gain = np.interp(np.log10(freq), np.log10(ac["frequency"]), pins)
    try:
        return {
            "output_rms": integrate_density(freq, output, *BAND),
            "input_rms": integrate_density(freq, output / gain, *BAND),
        }
    except MeasurementError as error:
        raise RecordError(f"{folder}: {error}") from error


def model_noise(model):
    """RMS noise of the model's white and 1/f fit over the band, at the pins and through its gain."""
    freq = np.geomspace(*BAND, 401)
    freq[[0, -1]] = BAND
    vn = model.noise(freq)
    return {
        "input_rms": integrate_density(freq, vn, *BAND),
        "output_rms": integrate_density(freq, vn * np.abs(model.gain(freq)), *BAND),
    }


# one corner

def corner_record(corner, runs, models, peaks):
    record = {"corner": corner, "crossing": None, "model": None, "noise": None}
    record["points"], record["failures"], record["tags"] = read_sweep(runs, corner, peaks)
    points = record["points"]

    try:
        record["model"] = model = Lna.load(models / corner / "model.json")
    except ModelError as error:
        record["failures"].append(str(error))
    try:
        record["noise"] = block_noise(models / corner)
        record["noise_tag"] = netlist_tag(models / corner)
    except RecordError as error:
        record["noise"] = None
        record["failures"].append(str(error))

    if len(points) >= 2:
        try:
            record["crossing"] = crossing([p["vout_pp_v"] for p in points], [p["thd_dbc"] for p in points])
        except RecordError as error:
            record["failures"].append(f"{corner}: {error}")
        else:
            if record["crossing"] is None:
                record["failures"].append(f"{corner}: THD stays below {LIMIT_DBC:g} dBc up to "
                                          f"{points[-1]['vout_pp_v']:.3f} Vpp, so the sweep ends short of it")
    if record["model"]:
        for point in points:
            point["model"] = model_figures(model, point["vout_pp_v"] / 2)
        peak = model.output_for_thd(LIMIT_DBC)
        record["model_crossing_pp"] = 2 * peak if peak else None
        record["model_noise"] = model_noise(model)
        record["follows_to_pp"] = follows_to(points, model)
        record["knee_pp"] = knee_pp(model)
    if record["noise"]:
        for point in points:
            point["snr_db"] = snr_db(point["vout_pp_v"] / 2, record["noise"]["output_rms"])
        record["floor_pp"] = 2 * floor_peak(record["noise"]["output_rms"])
        if record["crossing"]:
            record["range_db"] = 20 * math.log10(record["crossing"][0] / record["floor_pp"])
    return record


# document

def table(header, rows):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def number(value, digits=1):
    return "–" if value is None else f"{value:.{digits}f}"


def point_text(point):
    return f"{point[0]:.3f} Vpp at {point[1]:.1f} dBc"


def summary_rows(records):
    rows = []
    for r in records:
        cross = r["crossing"]
        reached = f"{cross[0]:.3f}" if cross else ("not reached" if len(r["points"]) >= 2 else "–")
        either_side = f"{point_text(cross[1])}, {point_text(cross[2])}" if cross else "–"
        model_cross = r.get("model_crossing_pp")
        rows.append([
            r["corner"], reached, either_side,
            number(model_cross, 2) if r["model"] else "–",
            number(r.get("follows_to_pp"), 2),
            number(r["noise"]["output_rms"] * 1e6) if r["noise"] else "–",
            number(r["model_noise"]["output_rms"] * 1e6) if r["model"] else "–",
            number(r["noise"]["input_rms"] * 1e6, 2) if r["noise"] else "–",
            number(r["model_noise"]["input_rms"] * 1e6, 2) if r["model"] else "–",
            number(r["floor_pp"] * 1e3, 3) if r["noise"] else "–",
            number(r.get("range_db")),
        ])
    return rows


def corner_rows(record):
    rows = []
    for p in record["points"]:
        model = p.get("model")
        rows.append([
            f"{p['target_pp']:.2f}", f"{p['vout_pp_v']:.4f}",
            f"{p['thd_dbc']:.1f}", f"{p['hd2_dbc']:.1f}", f"{p['hd3_dbc']:.1f}",
            number(model["thd_dbc"]) if model else "beyond knee" if record["model"] else "–",
            number(model["hd2_dbc"]) if model else "–",
            number(model["hd3_dbc"]) if model else "–",
            number(p.get("snr_db")),
        ])
    return rows


def spans(values):
    """Runs of neighbouring points inside the tolerance as text, for example "0.20 to 0.60 Vpp and 2.00 Vpp"."""
    runs, current = [], []
    for value, inside in values:
        if inside:
            current.append(value)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return " and ".join(f"{run[0]:.2f} Vpp" if len(run) == 1 else f"{run[0]:.2f} to {run[-1]:.2f} Vpp"
                        for run in runs)


def worst_gap(points):
    point = max(points, key=lambda p: abs(p["thd_dbc"] - p["model"]["thd_dbc"]))
    gap = point["model"]["thd_dbc"] - point["thd_dbc"]
    return point, ("understates" if gap < 0 else "overstates"), abs(gap)


def departure(record):
    """Sentences on where the model follows the transistors and where it leaves them."""
    points = [p for p in record["points"] if p.get("model")]
    if not record["model"] or not points:
        return []
    corner = record["corner"]
    ordered = sorted(points, key=lambda p: p["vout_pp_v"])
    within = [(p["vout_pp_v"], abs(p["model"]["thd_dbc"] - p["thd_dbc"]) <= FOLLOW_DB) for p in ordered]
    lines = []
    if any(inside for _, inside in within):
        lines.append(f"At {corner} the model's THD is within {FOLLOW_DB:g} dB of the transistors' at {spans(within)}.")
    else:
        lines.append(f"At {corner} the model's THD is never within {FOLLOW_DB:g} dB of the transistors'.")

    # below the fitted tones, the harmonic that leads on transistors
    small = [p for p in ordered if p["vout_pp_v"] < 0.39]
    if small:
        point, verb, gap = worst_gap(small)
        if gap > FOLLOW_DB:
            order = 2 if point["hd2_dbc"] >= point["hd3_dbc"] else 3
            error = point["model"][f"hd{order}_dbc"] - point[f"hd{order}_dbc"]
            lines.append(f"Below the fitted tones it {verb} THD by up to {gap:.1f} dB (at {point['vout_pp_v']:.2f} Vpp), "
                         f"where HD{order} leads and the model's HD{order} is {abs(error):.1f} dB "
                         f"{'low' if error < 0 else 'high'}.")

    # above them, the transistors clip and a cubic cannot
    large = [p for p in ordered if p["vout_pp_v"] > 0.81]
    if large:
        point, verb, gap = worst_gap(large)
        top = ordered[-1]
        lines.append(f"Above the fitted tones it {verb} THD by up to {gap:.1f} dB (at {point['vout_pp_v']:.2f} Vpp, "
                     f"{point['model']['thd_dbc']:.1f} against {point['thd_dbc']:.1f} dBc). There the transistors clip, "
                     f"and the largest tone, set for {top['target_pp']:.2f} Vpp, came out at {top['vout_pp_v']:.3f} Vpp "
                     f"with {top['thd_dbc']:.1f} dBc.")
        if len(large) >= 2:
            slope = ((large[-1]["hd3_dbc"] - large[0]["hd3_dbc"])
                     / (20 * math.log10(large[-1]["vout_pp_v"] / large[0]["vout_pp_v"])))
            lines.append(f"HD3 rises {slope:.1f} dB per dB of output from {large[0]['vout_pp_v']:.2f} to "
                         f"{large[-1]['vout_pp_v']:.2f} Vpp, against 2 for a cubic.")
    if record["model_crossing_pp"] and record["crossing"]:
        ratio = 20 * math.log10(record["model_crossing_pp"] / record["crossing"][0])
        lines.append(f"The cubic reaches {LIMIT_DBC:g} dBc only at {record['model_crossing_pp']:.2f} Vpp, "
                     f"{ratio:.1f} dB above the extracted core's {record['crossing'][0]:.3f} Vpp.")
    elif record["crossing"]:
        lines.append(f"The cubic never reaches {LIMIT_DBC:g} dBc below its knee, while the extracted core "
                     f"reaches it at {record['crossing'][0]:.3f} Vpp.")
    return [" ".join(lines), ""]


def sweep_command(corners, peaks, out=RUNS):
    return ["signoff", "sim", "signoff/titlna.toml", "thd", "--corner", ",".join(corners), "--samples", "0",
            "-j", "3", "--at", "out_peak=" + ",".join(f"{p:g}" for p in peaks), "--out", str(out)]


def simulate(corners, peaks, out, log):
    """Run the sweep; a row missed at a large tone is expected, so its exit status is only logged."""
    command = sweep_command(corners, peaks, out)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            sys.exit("dynamic_range: signoff is not on PATH")
        handle.write(f"exit {done.returncode}\n")


def document(records, peaks, plot_name):
    sweep = " ".join(sweep_command([r["corner"] for r in records], peaks))
    tags = set().union(*(r["tags"] for r in records))
    noise_tags = {r["noise_tag"] for r in records if r["noise"]}
    thd_kind, noise_kind = kind(tags), kind(noise_tags)
    failures = [f for r in records for f in r["failures"]]

    lines = [
        ".. Generated by records/dynamic_range.py (make dynamic-range). Do not edit by hand.",
        "",
        "Dynamic range",
        "=============",
        "",
        "Generated by ``make dynamic-range`` (records/dynamic_range.py) from the runs named below.",
        "",
        "titlna's output range ends at the bottom at the noise floor, the sine whose RMS equals the "
        "amplifier's own output noise over 0.5 to 5 MHz, and at the top where THD at 1 MHz reaches "
        f"{LIMIT_DBC:g} dBc, the limit of the thd_1mhz row. The dynamic range is the ratio of the two. "
        "Both ends are measured here at every corner on transistors and set beside the fitted model.",
        "",
        "How it was run",
        "--------------",
        "",
        "The transistor points are the thd bench (a 1 MHz tone from the transducer source, the source set from "
        "an AC run for the wanted linear output peak, eight periods after 21.5 us of settling, THD up to the "
        "fifth harmonic by its post script), with the bench's ``out_peak`` swept by",
        "",
        f"    {sweep}",
        "",
        f"The netlist of every run is read from its folder: {', '.join(sorted(tags)) or 'no run'} ({thd_kind}). "
        "Because the source is "
        "set for a linear peak, the measured fundamental falls below the target where the output compresses, "
        "and THD and SNR are given against the measured fundamental. The thd bench itself stays at its "
        "default of 0.21 V peak for the thd_1mhz row.",
        "",
        "The model figures (model) come from the HD polynomial a1, a2, a3 in build/models/CORNER/model.json "
        "(``make models``, the model bench at each corner), fitted to tones at 400 and 800 mVpp. Its THD holds "
        "H2 and H3 only, and a compressive cubic has a knee beyond which it has no output.",
        "",
        "The noise is that of the model bench's noise block run at the same corner (.noise with the "
        "transducer's Rm quiet, build/models/CORNER/noise_devices.raw and noise_ac.raw, on "
        f"{', '.join(sorted(noise_tags)) or 'no run'}), integrated from 0.5 to 5 MHz at the output and at the "
        f"pins ({noise_kind}). The model's own figure "
        "integrates its white and 1/f fit, through its fitted gain for the output. SNR is that of the "
        "fundamental's RMS against the output noise.",
        "",
        f".. figure:: {plot_name}",
        "",
        f"   THD against output amplitude, thd bench swept at each corner (points, {thd_kind}) and the "
        f"fitted polynomial (lines, model), with the {LIMIT_DBC:g} dBc limit.",
        "",
        "Summary",
        "-------",
        "",
        f"The {LIMIT_DBC:g} dBc amplitude is interpolated in dB between the swept points either side. The "
        f"model follows to the largest fundamental up to which its THD is within {FOLLOW_DB:g} dB of every "
        "transistor point. The floor is the output for 0 dB SNR and the range runs from the floor to the "
        f"{LIMIT_DBC:g} dBc amplitude. The amplitudes and points are from the thd sweep ({thd_kind}), the model "
        "columns from model.json (model), and the noise (uV rms over the band, at the output and at the pins) "
        f"from the noise block run ({noise_kind}).",
        "",
    ]
    lines += table(
        ["corner", f"{LIMIT_DBC:g} dBc Vpp", "points either side", "model Vpp", "model follows to Vpp",
         "out noise uV", "model uV", "in noise uV", "model uV", "floor mVpp", "range dB"],
        summary_rows(records))

    lines += ["Where the model departs", "-----------------------", ""]
    for record in records:
        lines += departure(record)

    lines += ["Corners", "-------", ""]
    for record in records:
        lines += [record["corner"], "~" * len(record["corner"]), ""]
        if not record["points"]:
            lines += ["No point of the sweep was measured at this corner.", ""]
            continue
        noise = kind({record["noise_tag"]}) if record["noise"] else "not run"
        lines += [f"thd bench at {record['corner']} ({', '.join(sorted(record['tags']))}), model.json of "
                  f"{record['corner']} (model), SNR against the .noise of the noise block run ({noise}). "
                  "Amplitudes are differential, THD and HD in dBc.", ""]
        lines += table(["target Vpp", "fundamental Vpp", "THD", "HD2", "HD3", "model THD", "model HD2",
                        "model HD3", "SNR dB"], corner_rows(record))

    lines += ["Failures", "--------", ""]
    if failures:
        lines += ["These inputs could not be read, so their figures are missing above:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every point of the sweep, model and noise run was read.", ""]
    return "\n".join(lines), failures


# plot

def plot(records, path, thd_kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:orange", "tab:green")))
    for record in records:
        colour = colours.get(record["corner"], "grey")
        points = record["points"]
        if points:
            axis.plot([p["vout_pp_v"] for p in points], [p["thd_dbc"] for p in points], "o", color=colour,
                      markersize=4, label=f"{record['corner']} {thd_kind}")
        if record["model"]:
            top = min(2.6, 0.999 * record["knee_pp"]) if record["knee_pp"] else 2.6
            grid = np.logspace(math.log10(0.04), math.log10(top), 200)
            thd = [record["model"].thd_dbc(pp / 2) for pp in grid]
            axis.plot(grid, thd, "-", color=colour, linewidth=1, label=f"{record['corner']} model")
    axis.axhline(LIMIT_DBC, color="grey", linestyle="--", linewidth=1)
    axis.text(0.042, LIMIT_DBC + 1.5, f"{LIMIT_DBC:g} dBc", color="grey", fontsize=8)
    axis.set_xscale("log")
    axis.set_xticks([0.05, 0.1, 0.2, 0.5, 1, 2], ["0.05", "0.1", "0.2", "0.5", "1", "2"])
    axis.set_xlabel("differential output fundamental (Vpp)")
    axis.set_ylabel("THD at 1 MHz (dBc)")
    axis.set_title(f"1 MHz tone: thd bench swept (points, {thd_kind}), model.json (lines, model); "
                   "make dynamic-range",
                   fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_summary(records, failures, path):
    """Headline figures for the datasheet (build/records/dynamic_range.json)."""
    corners = {}
    for r in records:
        corners[r["corner"]] = {
            "thd_45dbc_pp": r["crossing"][0] if r["crossing"] else None,
            "model_thd_45dbc_pp": r.get("model_crossing_pp"),
            "model_follows_to_pp": r.get("follows_to_pp"),
            "floor_pp": r.get("floor_pp"),
            "range_db": r.get("range_db"),
            "output_noise_rms": r["noise"]["output_rms"] if r["noise"] else None,
            "input_noise_rms": r["noise"]["input_rms"] if r["noise"] else None,
        }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"command": "make dynamic-range", "corners": corners, "failures": failures},
                               indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulate", action="store_true", help="run the thd sweep first (tens of minutes)")
    parser.add_argument("--runs", type=Path, default=ROOT / RUNS, help="output folder of the thd sweep")
    parser.add_argument("--models", type=Path, default=ROOT / "build" / "models", help="folders of make models")
    parser.add_argument("--peaks", default=",".join(f"{p:g}" for p in PEAKS), help="out_peak values in V")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "dynamic_range.rst")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "thd_amplitude.png")
    parser.add_argument("--summary", type=Path, default=ROOT / "build" / "records" / "dynamic_range.json")
    args = parser.parse_args()

    try:
        peaks = [float(value) for value in args.peaks.split(",")]
    except ValueError:
        sys.exit(f"dynamic_range: --peaks {args.peaks!r} is not a list of numbers")
    if any(not p > 0 for p in peaks) or peaks != sorted(peaks):
        sys.exit(f"dynamic_range: --peaks {args.peaks!r} must be positive and increasing")
    corners = args.corners.split(",")

    if args.simulate:
        simulate(corners, peaks, args.runs, args.runs.with_suffix(".txt"))
    folders = args.runs / "spec" / "thd"
    if not folders.is_dir():
        sys.exit(f"dynamic_range: {folders} does not exist, run the thd sweep first (--simulate)")

    records = [corner_record(corner, folders, args.models, peaks) for corner in corners]
    text, failures = document(records, peaks, args.plot.name)
    args.doc.write_text(text)
    plot(records, args.plot, kind(set().union(*(r["tags"] for r in records))))
    write_summary(records, failures, args.summary)
    if failures:
        sys.exit(f"dynamic_range: {len(failures)} inputs failed, listed in {args.doc}: {failures[0]}")


if __name__ == "__main__":
    main()
