"""Command bench `model`: run the block decks at this corner, fit the model, compare it with the transistors.

signoff runs this once for each corner, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set. It prints `name = value` lines and
exits non-zero when a simulation or a fit fails. The fitted model is left in
SIGNOFF_DIR/model.json for the long records.
"""

import dataclasses
import math
import os
import sys
from pathlib import Path

from titlna.model import ModelError, blocks, decks, supply
from titlna.model.lna import Lna

# the model's own block decks, then the signoff benches it runs as they are
BLOCKS = ("fbnet", "fbnet_b", "loop")
BENCHES = ("noise", "psrr", "ac")
# the psrr bench's whole sweep, for the supply fit; its rows read 1 MHz alone
SWEEP = {"psrr": {"sweep": 1}}
# channel B at 32 dB: its feedback network's block run above, and its transistor ac deck
GAIN32 = {"g32": 1}
# the thd bench at two output peaks, for the HD polynomial
TONES = {"thd_low": 0.2, "thd_high": 0.4}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return [os.environ[name] for name in names]


def simulate(folder, header, netlist, root):
    decks.spiceinit(header, folder)
    for name in BLOCKS:
        decks.prepare(root / "benches" / "model" / f"{name}.sp", header, netlist, root, folder / f"{name}.sp")
    for name in BENCHES:
        decks.prepare(root / "benches" / f"{name}.sp", header, netlist, root, folder / f"{name}.sp", SWEEP.get(name))
    decks.prepare(root / "benches" / "ac_b.sp", header, netlist, root, folder / "ac_b.sp", GAIN32)
    for name in (*BLOCKS, *BENCHES, "ac_b"):
        decks.run(f"{name}.sp", folder)

    # both tones write thd.raw, so each is renamed before the next; the model reads the 1 MHz tone only
    for name, peak in TONES.items():
        decks.prepare(root / "benches" / "thd.sp", header, netlist, root, folder / f"{name}.sp",
                      {"out_peak": peak, "low_tone": 0})
        decks.run(f"{name}.sp", folder)
        (folder / "thd.raw").replace(folder / f"{name}.raw")


def fit(folder, corner):
    fb = blocks.feedback_network(folder)
    lp = blocks.loop(folder)
    nz = blocks.input_noise(folder)
    ps = blocks.supply(folder)
    hd = blocks.tones(folder)
    psrr = supply.psrr_db(ps["a_dm"], ps["a_sd"])
    model = Lna(
        corner=corner,
        cin=fb["cin"], cf=fb["cf"], rf=fb["rf"], cp=lp["cp_core"] + fb["cw"],
        a0=lp["a0"], f1=lp["f1"], f2=lp["f2"],
        vn_white=nz["white"], vn_corner=nz["corner"], shares=nz["shares"],
        psrr_freq=[float(f) for f in ps["freq"]], psrr_db=[float(p) for p in psrr],
        hd=hd["coefficients"],
    )
    return model, nz


def channel_b32(model, folder):
    """Channel B at 32 dB: the same OTA with channel B's feedback network as its block run read it."""
    fb = blocks.feedback_network(folder, "fbnet_b")
    lp = blocks.loop(folder)
    return dataclasses.replace(model, cin=fb["cin"], cf=fb["cf"], rf=fb["rf"], cp=lp["cp_core"] + fb["cw"])


def figures(model, nz, transistor):
    f_low, f_high = model.band_edges()
    g2 = float(model.gain_db(blocks.F_REF))
    a1, a2, a3 = model.hd
    out = {
        "gain_error_db": abs(g2 - transistor["gain_2mhz_db"]),
        "model_gain_2mhz_db": g2,
        "transistor_gain_2mhz_db": transistor["gain_2mhz_db"],
        "model_f_low_khz": f_low / 1e3,
        "transistor_f_low_khz": transistor["f_low_khz"],
        "model_f_high_mhz": f_high / 1e6,
        "transistor_f_high_mhz": transistor["f_high_mhz"],
        "loop_gain_2mhz_db": float(20 * math.log10(abs(model.loop_gain(blocks.F_REF)))),
        "ota_a0_db": 20 * math.log10(model.a0),
        "ota_f1_mhz": model.f1 / 1e6,
        "ota_f2_mhz": model.f2 / 1e6,
        "cin_pf": model.cin * 1e12,
        "cf_pf": model.cf * 1e12,
        "cp_pf": model.cp * 1e12,
        "rf_mohm": model.rf / 1e6,
        "model_vn_2mhz_nv": float(model.noise(blocks.F_REF)) * 1e9,
        "noise_vn_2mhz_nv": nz["vn_2mhz"] * 1e9,
        "vn_white_nv": model.vn_white * 1e9,
        "vn_corner_khz": model.vn_corner / 1e3,
        "model_psrr_1mhz_db": model.psrr(1e6),
        "hd2_per_v": a2 / a1,
        "hd3_per_v2": a3 / a1,
        "model_thd_400mvpp_dbc": model.thd_dbc(0.2),
        "model_thd_800mvpp_dbc": model.thd_dbc(0.4),
    }
    for group, share in model.shares.items():
        out["share_" + group.replace(" ", "_").lower() + "_pct"] = 100 * share
    return out


def main():
    try:
        folder, header, netlist, corner = environment()
        folder, root = Path(folder), Path.cwd()
        simulate(folder, header, netlist, root)
        model, nz = fit(folder, corner)
        values = figures(model, nz, blocks.transistor_ac(folder))
        model32 = channel_b32(model, folder)
        transistor32 = blocks.transistor_ac(folder, "ac_b")["gain_2mhz_db"]
        g32 = float(model32.gain_db(blocks.F_REF))
        values.update({
            "gain_error_32_db": abs(g32 - transistor32),
            "model_gain32_2mhz_db": g32,
            "transistor_gain32_2mhz_db": transistor32,
            "cf32_pf": model32.cf * 1e12,
            "loop_gain32_2mhz_db": float(20 * math.log10(abs(model32.loop_gain(blocks.F_REF)))),
        })
        model.save(folder / "model.json")
    except ModelError as error:
        sys.exit(f"model: {error}")
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"model: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
