import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from titlna.measure import RawFileError  # noqa: E402
from titlna.measure.raw import read_ascii_vectors  # noqa: E402
from titlna.model import ModelError, blocks, decks, distortion, gain, noise  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402

CIN, CF, CP = 10e-12, 1e-12, 5e-12


# closed-loop gain

def test_one_pole_ota_gives_the_closed_form_gain():
    a0, f1 = 1000.0, 1e6
    freq = np.logspace(5, 8, 31)
    s = gain.s_of(freq)
    model = gain.closed_loop(s, CIN, CF, 1e18, CP, a0 / (1 + s / (2 * math.pi * f1)))

    # with Rf open, H = -(Cin/Cf) A0 beta / (1 + A0 beta + s/w1), beta = Cf / (Cin + Cf + Cp)
    beta = CF / (CIN + CF + CP)
    closed_form = -(CIN / CF) * a0 * beta / (1 + a0 * beta + s / (2 * math.pi * f1))
    assert np.allclose(model, closed_form, rtol=1e-9)

    # the closed loop has one pole at f1 (1 + A0 beta)
    dc = (CIN / CF) * a0 * beta / (1 + a0 * beta)
    edge = f1 * (1 + a0 * beta)
    assert abs(gain.closed_loop(2j * math.pi * edge, CIN, CF, 1e18, CP,
                                a0 / (1 + 1j * edge / f1))) == pytest.approx(dc / math.sqrt(2), rel=1e-9)


def test_infinite_gain_is_the_ideal_high_pass():
    rf = 1e6
    freq = np.array([1 / (2 * math.pi * rf * CF), 1e7])
    s = gain.s_of(freq)
    h = gain.closed_loop(s, CIN, CF, rf, CP, 1e12)
    assert np.allclose(h, gain.ideal(s, CIN, CF, rf), rtol=1e-9)
    assert abs(h[0]) == pytest.approx(CIN / CF / math.sqrt(2), rel=1e-6)
    assert abs(h[1]) == pytest.approx(CIN / CF, rel=1e-3)


def test_two_pole_fit_recovers_its_poles():
    freq = np.logspace(3, 9, 121)
    a = gain.two_pole(gain.s_of(freq), 450.0, 8e5, 3e7)
    a0, f1, f2 = gain.fit_two_pole(freq, a, 1e5, 2e7)
    assert a0 == pytest.approx(450.0, rel=1e-6)
    assert f1 == pytest.approx(8e5, rel=1e-6)
    assert f2 == pytest.approx(3e7, rel=1e-6)


def test_two_pole_fit_refuses_bad_data():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(ModelError):
        gain.fit_two_pole(freq, np.full(freq.size, np.nan, dtype=complex), 1e5, 2e7)
    with pytest.raises(ModelError):
        gain.fit_two_pole(freq[:3], np.ones(3, dtype=complex), 1e5, 2e7)


def test_band_edges_of_a_known_band_pass():
    freq = np.logspace(2, 9, 1401)
    s = gain.s_of(freq)
    h = 10 * (s / (2 * math.pi * 5e4)) / (1 + s / (2 * math.pi * 5e4)) / (1 + s / (2 * math.pi * 3e7))
    low, high = gain.band_edges(freq, gain.db(h))
    assert low == pytest.approx(5e4, rel=0.01)
    assert high == pytest.approx(3e7, rel=0.01)


def test_gain_budget_adds_up():
    model = make_model()
    parts = model.gain_budget()
    assert sum(value for name, value in parts.items() if name != "total") == pytest.approx(parts["total"], abs=1e-9)
    assert parts["cap ratio Cin/Cf"] == pytest.approx(20 * math.log10(10.46) - 20, abs=1e-9)
    assert parts["finite loop gain"] < 0 and parts["gate parasitic Cp"] < 0


# distortion

@pytest.mark.parametrize("a1", [10.0, -10.0])
def test_polynomial_recovered_from_a_synthetic_curve(a1):
    a2, a3 = 0.08, -0.6
    tones = []
    for amplitude in (0.02, 0.04):
        t = np.linspace(0, 10e-6, 20001)
        x = amplitude * np.cos(2 * math.pi * 1e6 * t + 0.3)
        y = a1 * x + a2 * x ** 2 + a3 * x ** 3
        out = distortion.signed_harmonics(t, y, 1e6, 8)
        pin = distortion.signed_harmonics(t, x, 1e6, 8, count=1)
        tones.append((abs(pin[0]), *out))
    b1, b2, b3 = distortion.fit(tones)

    # an inverting gain reads as the positive one of u = -x, which turns the sign of a3 only
    sign = 1 if a1 > 0 else -1
    assert b1 == pytest.approx(abs(a1), rel=1e-6)
    assert b2 == pytest.approx(a2, rel=1e-4)
    assert b3 == pytest.approx(sign * a3, rel=1e-4)


def test_thd_of_a_pure_square_law():
    coefficients = (10.0, 0.5, 0.0)
    output = 0.2
    x = output / 10.0
    assert distortion.thd_dbc(coefficients, output) == pytest.approx(20 * math.log10(0.5 * x / 2 / 10.0), abs=1e-9)
    assert distortion.hd_dbc(coefficients, output, 2) == pytest.approx(distortion.thd_dbc(coefficients, output))


def test_fit_refuses_one_tone():
    with pytest.raises(ModelError):
        distortion.fit([(0.02, 0.2, 1e-5, 1e-6)])


# noise

def test_noise_integrated_over_a_known_density():
    white, corner = 4e-9, 1e5
    freq = np.logspace(5, 7.5, 2001)
    rms = noise.integrated(freq, noise.density(freq, white, corner), 0.5e6, 5e6)
    exact = white * math.sqrt((5e6 - 0.5e6) + corner * math.log(10))
    assert rms == pytest.approx(exact, rel=1e-5)


def test_white_and_flicker_fit_recovers_the_density():
    freq = np.logspace(5, 7, 41)
    white, corner = noise.fit_white_flicker(freq, noise.density(freq, 4.4e-9, 1.3e6), 0.5e6, 5e6)
    assert white == pytest.approx(4.4e-9, rel=1e-9)
    assert corner == pytest.approx(1.3e6, rel=1e-9)


@pytest.mark.parametrize("path, nets, group", [
    ("xlna.xcore.x1", {"d": "xlna.xcore.xota_xp", "g": "xlna.gp", "s": "xlna.xcore.xota_head"}, "input devices"),
    ("xlna.xcore.xota.xmd1", {"d": "xlna.xcore.xota.xn", "g": "xlna.xcore.xota.xp", "s": "0"}, "node x"),
    ("xlna.xcore.x7", {"d": "xlna.xcore.xcmfb_tail", "g": "xlna.xcore.vtrip", "s": "vdd"}, "CMFB and replica"),
    ("xlna.xcore.x9", {"d": "xlna.xcore.xota_head", "g": "xlna.vbhead", "s": "vdd"}, "head"),
    ("xlna.xcore.x11", {"d": "outp", "g": "xlna.xcore.cmn", "s": "0"}, "output stage"),
    ("xlna.xfbnet.xrfp", None, "Rf"),
    ("xlna.xfbnet.xcip3", None, "capacitor contacts"),
    ("xlna.xinbias.xrp", None, "inbias"),
    ("rpkg", None, "fixture"),
])
def test_noise_sources_fall_in_their_groups(path, nets, group):
    assert noise.group_of(path, nets) == group


def test_device_totals_leave_out_the_parts():
    vectors = [
        ("frequency", np.array([1.0])),
        ("onoise_n.xlna.xcore.x1.nsg13_lv_pmos", np.array([3.0])),
        ("onoise_n.xlna.xcore.x1.nsg13_lv_pmos_flicker", np.array([2.0])),
        ("onoise_n.xlna.xcore.x1.nsg13_lv_pmos_flicker", np.array([1.0])),
        ("onoise_rpkg", np.array([4.0])),
        ("onoise_rpkg_thermal", np.array([4.0])),
        ("onoise_spectrum", np.array([5.0])),
    ]
    totals = noise.device_totals(vectors)
    assert set(totals) == {"onoise_n.xlna.xcore.x1.nsg13_lv_pmos", "onoise_rpkg"}
    assert noise.source_path("onoise_n.xlna.xcore.x1.nsg13_lv_pmos") == "xlna.xcore.x1"


# missing or garbled block results

def test_missing_block_results_fail(tmp_path):
    for reader in (blocks.feedback_network, blocks.loop, blocks.input_noise, blocks.supply, blocks.tones,
                   blocks.transistor_ac):
        with pytest.raises(ModelError):
            reader(tmp_path)


def test_garbled_block_results_fail(tmp_path):
    for deck in ("loop.sp", "noise.sp", "psrr.sp", "thd_low.sp", "thd_high.sp", "fbnet.sp"):
        (tmp_path / deck).write_text("* deck\n")
    garbled = (CASES / "garbled_raw.txt").read_bytes()
    for raw in ("loop.raw", "noise_ac.raw", "noise_devices.raw", "psrr_dm.raw", "psrr_supply.raw",
                "thd_low.raw", "thd_high.raw", "fbnet_in.raw", "fbnet_out.raw", "fbnet_gate.raw"):
        (tmp_path / raw).write_bytes(garbled)
    for reader in (blocks.feedback_network, blocks.loop, blocks.input_noise, blocks.supply, blocks.tones):
        with pytest.raises(ModelError):
            reader(tmp_path)
    (tmp_path / "ac.log").write_text("gain_2mhz_db = nan?\n")
    with pytest.raises(ModelError):
        blocks.transistor_ac(tmp_path)


def test_ascii_reader_refuses_a_garbled_file(tmp_path):
    with pytest.raises(RawFileError):
        read_ascii_vectors(CASES / "garbled_raw.txt")
    with pytest.raises(RawFileError):
        read_ascii_vectors(tmp_path / "none.raw")


def test_garbled_model_file_fails(tmp_path):
    (tmp_path / "model.json").write_text("{\"corner\": \"tt\"")
    with pytest.raises(ModelError):
        Lna.load(tmp_path / "model.json")
    model = make_model()
    model.save(tmp_path / "good.json")
    assert Lna.load(tmp_path / "good.json") == model


def test_bench_fails_without_its_run_folder():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "titlna.model.bench"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


def test_prepare_drops_the_cells_the_netlist_defines(tmp_path):
    (tmp_path / "header.spice").write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n")
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends core\n")
    (tmp_path / "core.spice").write_text(".subckt core a b\n.ends core\n")
    (tmp_path / "load.inc").write_text("c1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include core.spice\n.include load.inc\n.end\n")
    out = decks.prepare(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                        tmp_path / "run.sp").read_text().splitlines()
    assert out[0] == "* deck"
    assert out[1:3] == [".include header.spice", ".include cells.spice"]
    assert f".include {(tmp_path / 'load.inc').resolve()}" in out
    assert not any(line.endswith("core.spice") for line in out)

    # parameters are set ahead of .end, where ngspice takes them over the deck's own
    out = decks.prepare(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                        tmp_path / "run.sp", {"out_peak": 0.4}).read_text().splitlines()
    assert out[-2:] == [".param out_peak=0.4", ".end"]

    # a deck written elsewhere names the header and netlist in full
    (tmp_path / "other").mkdir()
    out = decks.prepare(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                        tmp_path / "other" / "run.sp").read_text().splitlines()
    assert out[1] == f".include {(tmp_path / 'header.spice').resolve()}"


def make_model():
    return Lna(corner="tt", cin=10.46e-12, cf=1e-12, rf=2.75e6, cp=6e-12, a0=460.0, f1=8.4e5, f2=3.2e7,
               vn_white=4.4e-9, vn_corner=1.3e6, shares={"input devices": 1.0},
               psrr_freq=[1e5, 1e6, 1e7], psrr_db=[90.0, 89.0, 84.0], hd=(10.0, 0.07, -6.0))
