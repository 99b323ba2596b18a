#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the project's corners."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LENGTHS = [0.13, 0.3, 0.5, 0.7, 1.0]
WIDTH = 10.0
CORNERS = {
    "tt": ("mos_tt", 27),
    "slow_cold": ("mos_ss", -40),
    "slow_hot": ("mos_ss", 125),
    "fast_hot": ("mos_ff", 125),
}
QUANTITIES = ["ids", "gm", "gds", "cgg", "vdss", "sid", "vth"]


def deck(kind, corner, vds):
    lib, temp = CORNERS[corner]
    model = f"sg13_lv_{kind}"
    sign = 1 if kind == "nmos" else -1
    lines = [f"* gm/ID sweep {kind} {corner}", f".lib cornerMOSlv.lib {lib}", f".temp {temp}",
             f"vg g 0 0", f"vd d 0 {sign * vds}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH}u l={length}u ng=1")
        saves += [f"@n.xm{index}.n{model}[{q}]" for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.2} {sign * 0.005}", "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(kind, corner, vds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(kind, corner, vds))
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "sweep.txt").exists():
        sys.exit(f"ngspice failed for {kind} {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(folder / "sweep.txt")
    columns = {}
    for index, length in enumerate(LENGTHS):
        for k, q in enumerate(QUANTITIES):
            columns[(length, q)] = np.abs(data[:, 2 * (index * len(QUANTITIES) + k) + 1])
    vgs = np.abs(data[:, 0])
    return vgs, columns


def table(kind, corner, vds, folder, targets):
    vgs, columns = sweep(kind, corner, vds, folder)
    rows = [f"{kind} {corner} |vds| = {vds} V, W = {WIDTH} um",
            f"{'L um':>5} {'gm/ID':>6} {'|vgs|':>6} {'ID/W uA/um':>10} {'gm/gds':>7} {'fT MHz':>8} {'vdsat':>6} {'Cgg fF/um2':>10} {'vn nV':>6}"]
    for length in LENGTHS:
        ids, gm = columns[(length, "ids")], columns[(length, "gm")]
        ok = ids > 1e-12
        gmid = np.where(ok, gm / np.maximum(ids, 1e-30), 0)
        for target in targets:
            # first crossing from weak towards strong inversion
            index = np.where((gmid[:-1] >= target) & (gmid[1:] < target))[0]
            if not len(index):
                continue
            i = index[-1]
            gds = columns[(length, "gds")][i]
            cgg = columns[(length, "cgg")][i]
            noise = np.sqrt(columns[(length, "sid")][i]) / gm[i]
            rows.append(f"{length:5.2f} {target:6.1f} {vgs[i]:6.3f} {ids[i] / WIDTH * 1e6:10.3f} {gm[i] / gds:7.1f} "
                        f"{gm[i] / (2 * np.pi * cgg) / 1e6:8.0f} {columns[(length, 'vdss')][i]:6.3f} "
                        f"{cgg / (WIDTH * length) * 1e15:10.2f} {noise * 1e9:6.2f}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    targets = [8, 10, 12, 14, 16, 18, 20, 22, 24]
    for corner in args.corners.split(","):
        for kind, vds in (("nmos", 0.3), ("pmos", 0.3)):
            print(table(kind, corner, vds, pathlib.Path(args.out) / f"{kind}_{corner}", targets))
            print()


if __name__ == "__main__":
    main()
