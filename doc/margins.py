#!/usr/bin/env python3
"""Margin record (doc/margins.rst) from the runs of `make margins`."""
import csv
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from results import extracted_cells, tag_of  # noqa: E402
from titlna.measure.corners import worst  # noqa: E402

RUNS = Path("build/signoff")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
NETLISTS = ["schematic", "extracted"]


def fail(message):
    raise SystemExit(f"margins: {message}")


def values(name):
    path = RUNS / name / "spec" / "values.csv"
    if not path.exists():
        fail(f"{path} is missing")
    extracted = extracted_cells(name)
    table = defaultdict(dict)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            table[record["row"]][record["where"]] = (float(record["value"]), tag_of(record["netlist"], extracted))
    if not table:
        fail(f"{path} holds no figure")
    return table


def summary_lines(path, bench):
    """Figures of the first line that `signoff sim` prints for each corner."""
    table = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"{bench} (\w+): (.*)$", line.strip())
        if not match:
            fail(f"unparsed line in {path}: {line.strip()!r}")
        try:
            table[match.group(1)] = {key: float(value) for key, value in
                                     (item.split("=", 1) for item in match.group(2).split(", "))}
        except ValueError:
            fail(f"unparsed figures in {path}: {line.strip()!r}")
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return table


def sample_figures(folder, names):
    """Figures printed by each mismatch sample's deck and post script."""
    samples = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        figures = {}
        for log in ("run.log", "post.log"):
            if (run / log).exists():
                for line in (run / log).read_text().splitlines():
                    match = re.match(r"(\w+) = (\S+)$", line.strip())
                    if match and match.group(1) in names:
                        figures[match.group(1)] = float(match.group(2))
        if set(figures) != set(names):
            fail(f"{run} lacks {', '.join(sorted(set(names) - set(figures)))}")
        samples[int(run.name.rsplit("_", 1)[1])] = figures
    if not samples:
        fail(f"no mismatch sample under {folder}")
    return samples


def table(header, rows):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(w) for cell, w in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def netlists(run):
    """How the figures of a run were simulated, from values.csv's netlist column."""
    return ", ".join(sorted({netlist for row in run.values() for _, netlist in row.values()}))


def section(title):
    return [title, "-" * len(title), ""]


def common_mode(lines_of, stab_run):
    mismatch = stab_run["pm_cmfb_mismatch"]
    lines = section("Common-mode loop and gain at the corners")
    lines += ["Phase margin from the stab bench, the response to a 10 mV step of the CM reference from the "
              "cmstep bench and the gain from the ac bench, one ``signoff sim signoff/titlna.toml BENCH "
              "--corner CORNER`` run each, first with ``--schematic`` (every block from its schematic) and then "
              "with the core extracted.", ""]
    header = ["corner", "netlist", "pm_cmfb deg", "crossover MHz", "overshoot %", "settling to 1 % us",
              "gain_2mhz dB", "band min dB", "band max dB"]
    rows = []
    for corner in CORNERS:
        for netlist in NETLISTS:
            stab, step, ac = (lines_of[(bench, netlist)][corner] for bench in ("stab", "cmstep", "ac"))
            rows.append([corner, netlist, f"{stab['pm_cmfb_deg']:.1f}", f"{stab['f_unity_cm_mhz']:.1f}",
                         f"{step['cm_overshoot_pct']:.2f}", f"{step['cm_settle_us']:.2f}",
                         f"{ac['gain_2mhz_db']:.3f}", f"{ac['gain_band_min_db']:.3f}", f"{ac['gain_band_max_db']:.3f}"])
    lines += table(header, rows)
    samples = {where: value for where, (value, _) in mismatch.items()}
    where, least = worst(samples, "min")
    lines += [f"Over {len(samples)} fixed-seed mismatch samples at fast_cold (stab bench, "
              f"``signoff sim signoff/titlna.toml stab --corner fast_cold``, {netlists(stab_run)}) the margin "
              f"lies between {least:.1f} deg ({where}) and {max(samples.values()):.1f} deg.", ""]
    return lines


def gain(mismatch):
    lines = section("Gain over mismatch")
    lines += ["100 fixed-seed mismatch samples of the ac bench at the corners of lowest and highest gain, "
              f"``signoff run crossings/mismatch.toml``, {netlists(mismatch)}.", ""]
    rows = []
    for row in ("gain_2mhz", "gain_band", "gain_band_peak"):
        by_corner = defaultdict(list)
        for where, (value, _) in mismatch[row].items():
            by_corner[where.split(" ")[0]].append(value)
        for corner, samples in sorted(by_corner.items()):
            rows.append([row, corner, len(samples), f"{min(samples):.3f}", f"{statistics.mean(samples):.3f}",
                         f"{statistics.pstdev(samples):.4f}", f"{max(samples):.3f}"])
    lines += table(["row", "corner", "samples", "min dB", "mean dB", "sigma dB", "max dB"], rows)
    return lines


def distortion(samples, thd_run):
    lines = section("Distortion over mismatch")
    lines += ["30 fixed-seed mismatch samples of the thd bench at fast_hot, "
              f"``signoff sim signoff/titlna.toml thd --corner fast_hot``, {netlists(thd_run)}. The CMFB "
              "offset is the output common mode less the replica trip point during the tone.", ""]
    thd = {number: figures["thd_dbc"] for number, figures in samples.items()}
    offset = {number: abs(figures["cm_offset_mv"]) for number, figures in samples.items()}
    worst_thd, worst_value = worst(thd, "max")
    worst_offset, _ = worst(offset, "max")
    rows = [["worst THD", worst_thd, f"{worst_value:.1f}", f"{samples[worst_thd]['cm_offset_mv']:.2f}"],
            ["largest CMFB offset", worst_offset, f"{samples[worst_offset]['thd_dbc']:.1f}",
             f"{samples[worst_offset]['cm_offset_mv']:.2f}"]]
    lines += table(["sample", "number", "THD dBc", "CMFB offset mV"], rows)
    lines += [f"THD spans {min(thd.values()):.1f} to {max(thd.values()):.1f} dBc over the samples.", ""]
    return lines


def crossings(run):
    lines = section("Crossings")
    lines += ["The ac, stab, noise and thd benches at thirteen crossings of process, supply, temperature and "
              "passives beyond the five corners, ``signoff run crossings/crossings.toml``, "
              f"{netlists(run)}. Every figure is held to the specification's limit of its row.", ""]
    names = sorted({where for row in run.values() for where in row})
    order = ["gain_2mhz", "gain_band", "gain_band_peak", "bw_high", "bw_low", "noise_2mhz", "thd_1mhz",
             "pm_signal", "pm_cmfb"]
    missing = [row for row in order if row not in run]
    if missing:
        fail(f"crossings run lacks {', '.join(missing)}")
    rows = [[where] + [f"{run[row][where][0]:.4g}" if where in run[row] else "–" for row in order]
            for where in names]
    lines += table(["crossing"] + order, rows)
    return lines


def main():
    if len(sys.argv) != 2:
        fail("usage: margins.py FOLDER, which holds BENCH_NETLIST.txt from signoff sim for stab, cmstep and ac")
    folder = Path(sys.argv[1])
    lines_of = {(bench, netlist): summary_lines(folder / f"{bench}_{netlist}.txt", bench)
                for bench in ("stab", "cmstep", "ac") for netlist in NETLISTS}
    stab_run = values("titlna.sim.stab")
    if "pm_cmfb_mismatch" not in stab_run:
        fail("the stab run holds no pm_cmfb_mismatch samples")
    thd = sample_figures(RUNS / "titlna.sim.thd" / "spec" / "thd", {"thd_dbc", "cm_offset_mv"})

    lines = ["Margins", "=======", "",
             "Generated by ``make margins`` (doc/margins.py) from the runs named in each section. "
             "Do not edit by hand.", ""]
    lines += common_mode(lines_of, stab_run)
    lines += gain(values("mismatch"))
    lines += distortion(thd, values("titlna.sim.thd"))
    lines += crossings(values("crossings"))
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
