import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dynamic_range"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))

import dynamic_range as dr  # noqa: E402
from titlna.measure.noise import integrate_density  # noqa: E402
from titlna.model.lna import Lna  # noqa: E402

BOLTZMANN = 1.380649e-23
ROOM = 300.15


def make_model(white=4.4e-9, corner=1.3e6, hd=(10.0, 0.07, -6.0)):
    return Lna(corner="tt", cin=10.46e-12, cf=1e-12, rf=2.75e6, cp=6e-12, a0=460.0, f1=8.4e5, f2=3.2e7,
               vn_white=white, vn_corner=corner, shares={"input devices": 1.0},
               psrr_freq=[1e5, 1e6, 1e7], psrr_db=[90.0, 89.0, 84.0], hd=hd)


# SNR and floor

def test_snr_of_a_tone_over_a_white_density():
    freq = np.logspace(5, 7, 201)
    noise = integrate_density(freq, np.full(freq.size, 10e-9), *dr.BAND)
    assert noise == pytest.approx(10e-9 * math.sqrt(4.5e6), rel=1e-9)

    # 1 V peak is 0.7071 V rms against 21.21 uV rms
    assert dr.snr_db(1.0, noise) == pytest.approx(20 * math.log10(math.sqrt(0.5) / (10e-9 * math.sqrt(4.5e6))),
                                                  abs=1e-9)
    assert dr.snr_db(1.0, noise) == pytest.approx(90.46, abs=0.01)


def test_floor_is_the_tone_of_zero_snr():
    assert dr.floor_peak(1e-4) == pytest.approx(1.41421e-4, rel=1e-5)
    assert dr.snr_db(dr.floor_peak(1e-4), 1e-4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("peak, noise", [(0.0, 1e-4), (1.0, 0.0), (-1.0, 1e-4), (1.0, math.nan)])
def test_snr_refuses_a_missing_tone_or_noise(peak, noise):
    with pytest.raises(dr.RecordError):
        dr.snr_db(peak, noise)


def test_floor_refuses_no_noise():
    with pytest.raises(dr.RecordError):
        dr.floor_peak(0.0)


# the -45 dBc crossing

def cubic_law(amplitudes):
    """THD of a pure HD3, rising 40 dB a decade from -80 dBc at 0.1 Vpp."""
    return [-80 + 40 * math.log10(a / 0.1) for a in amplitudes]


def test_crossing_on_a_cubic_law():
    amplitudes = [0.1, 0.2, 0.4, 0.8, 1.6]
    at, below, above = dr.crossing(amplitudes, cubic_law(amplitudes))

    # -45 = -80 + 40 log10(A / 0.1), A = 0.1 * 10^0.875
    assert at == pytest.approx(0.1 * 10 ** 0.875, rel=1e-9)
    assert below[0] == 0.4 and above[0] == 0.8
    assert below[1] < -45 <= above[1]


def test_crossing_between_two_points_by_hand():
    # half way in dB from -50 to -40 dBc is half way in dB from 1 to 2 Vpp
    at, below, above = dr.crossing([0.5, 1.0, 2.0], [-60.0, -50.0, -40.0])
    assert at == pytest.approx(math.sqrt(2), rel=1e-12)
    assert (below, above) == ((1.0, -50.0), (2.0, -40.0))


def test_crossing_takes_the_first_rise_in_sweep_order():
    at, below, _ = dr.crossing([0.1, 0.2, 0.3, 0.4], [-60.0, -45.0, -50.0, -30.0])
    assert at == pytest.approx(0.2) and below == (0.1, -60.0)


def test_no_crossing_when_thd_stays_low():
    assert dr.crossing([0.1, 1.0], [-90.0, -50.0]) is None


@pytest.mark.parametrize("amplitudes, thd", [
    ([0.1], [-60.0]),
    ([0.1, 0.2], [-60.0]),
    ([0.1, math.nan], [-60.0, -40.0]),
    ([0.1, 0.2], [-60.0, math.inf]),
    ([0.0, 0.2], [-60.0, -40.0]),
    ([0.1, 0.2], [-44.0, -40.0]),
])
def test_crossing_refuses_bad_points(amplitudes, thd):
    with pytest.raises(dr.RecordError):
        dr.crossing(amplitudes, thd)


# post logs and run folders

def test_figures_of_a_post_log():
    text = "thd_dbc = -80.7142\nhd2_dbc = -82.78\nhd3_dbc = -84.93\nvout_pp_v = 0.419906\n"
    assert dr.figures_of(text) == {"thd_dbc": -80.7142, "hd2_dbc": -82.78, "hd3_dbc": -84.93, "vout_pp_v": 0.419906}


@pytest.mark.parametrize("text", [
    "",
    "thd_post: no tone at 1e+06 Hz in the record\n",
    "thd_dbc = -80\nhd2_dbc = -82\nhd3_dbc = -84\n",
    "thd_dbc = -80\nhd2_dbc = -82\nhd3_dbc = -84\nvout_pp_v = 0.4x\n",
    "thd_dbc = nan\nhd2_dbc = -82\nhd3_dbc = -84\nvout_pp_v = 0.4\n",
])
def test_garbled_post_log_fails(text):
    with pytest.raises(dr.RecordError):
        dr.figures_of(text)


def run_folder(tmp_path, peak, post, name=None):
    folder = tmp_path / (name or f"tt_out_peak_{peak:g}")
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.param out_peak={peak:g}\n.param out_peak=0.21\n")
    (folder / "cells.spice").write_text("* core, extracted by Magic\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def post(pp, thd=-90.0):
    return f"thd_dbc = {thd}\nhd2_dbc = {thd - 1}\nhd3_dbc = {thd - 10}\nvout_pp_v = {pp}\n"


def test_sweep_point_reads_its_folder(tmp_path):
    folder = run_folder(tmp_path, 0.05, post(0.1001))
    assert dr.sweep_point(folder, 0.05)["vout_pp_v"] == 0.1001
    assert dr.netlist_tag(folder) == "core extracted, rest schematic"


def test_sweep_point_fails_without_its_run(tmp_path):
    with pytest.raises(dr.RecordError):
        dr.sweep_point(tmp_path / "tt_out_peak_0.05", 0.05)
    with pytest.raises(dr.RecordError, match="post.log"):
        dr.sweep_point(run_folder(tmp_path, 0.05, None), 0.05)


def test_sweep_point_fails_on_another_amplitude(tmp_path):
    # run.sp of another out_peak
    with pytest.raises(dr.RecordError, match="out_peak"):
        dr.sweep_point(run_folder(tmp_path, 0.1, post(0.2), name="tt_out_peak_0.05"), 0.05)

    # a small tone at the deck's default of 0.21 V peak, not at its target
    with pytest.raises(dr.RecordError, match="did not reach"):
        dr.sweep_point(run_folder(tmp_path, 0.05, post(0.42), name="tt_out_peak_0.05_default"), 0.05)


def test_read_sweep_keeps_order_and_lists_the_missing(tmp_path):
    run_folder(tmp_path, 0.025, post(0.05, -100))
    run_folder(tmp_path, 0.5, post(0.99, -60))
    points, failures, tags = dr.read_sweep(tmp_path, "tt", [0.025, 0.1, 0.5])
    assert [p["target_pp"] for p in points] == [0.05, 1.0]
    assert len(failures) == 1 and "tt_out_peak_0.1" in failures[0]
    assert tags == {"core extracted, rest schematic"}


# noise of a block run

@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    (folder / "noise.cir").write_text((CASES / "noise.cir").read_text())
    run = subprocess.run(["ngspice", "-b", "noise.cir"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_block_noise_of_two_resistors(noise_run):
    figures = dr.block_noise(noise_run)

    # two 10 kOhm resistors at the output, flat, over 4.5 MHz; the pins see a gain of 10
    output = math.sqrt(2 * 4 * BOLTZMANN * ROOM * 10e3 * 4.5e6)
    assert figures["output_rms"] == pytest.approx(output, rel=1e-3)
    assert figures["input_rms"] == pytest.approx(output / 10, rel=1e-3)


def test_block_noise_fails_on_missing_or_garbled_files(tmp_path, noise_run):
    with pytest.raises(dr.RecordError):
        dr.block_noise(tmp_path)
    (tmp_path / "noise_ac.raw").write_bytes((noise_run / "noise_ac.raw").read_bytes())
    with pytest.raises(dr.RecordError):
        dr.block_noise(tmp_path)
    (tmp_path / "noise_devices.raw").write_text((ROOT / "tests" / "cases" / "garbled_raw.txt").read_text())
    with pytest.raises(dr.RecordError):
        dr.block_noise(tmp_path)


def test_model_noise_of_a_white_fit():
    figures = dr.model_noise(make_model(white=5e-9, corner=0.0))
    assert figures["input_rms"] == pytest.approx(5e-9 * math.sqrt(4.5e6), rel=1e-6)
    # about 20 dB of gain over the band
    assert 8 < figures["output_rms"] / figures["input_rms"] < 11


def test_model_noise_of_a_flicker_fit():
    # integral of W (1 + fc / f) from f1 to f2 is W ((f2 - f1) + fc ln(f2 / f1))
    figures = dr.model_noise(make_model(white=4e-9, corner=1e6))
    assert figures["input_rms"] == pytest.approx(4e-9 * math.sqrt(4.5e6 + 1e6 * math.log(10)), rel=1e-4)


# model against points

def test_model_follows_points_of_its_own_polynomial():
    model = make_model()
    points = [{"vout_pp_v": pp, "thd_dbc": model.thd_dbc(pp / 2)} for pp in (0.1, 0.4, 0.8)]
    points.append({"vout_pp_v": 1.6, "thd_dbc": model.thd_dbc(0.8) + 10})
    assert dr.follows_to(points, model) == 0.8


def test_model_figures_beyond_the_knee_are_none():
    model = make_model(hd=(10.0, 0.07, -6.0))

    # the cubic stops rising at x = sqrt(a1 / (3 |a3|)), Vpp twice its output there
    x = math.sqrt(10 / 18)
    knee = dr.knee_pp(model)
    assert knee == pytest.approx(2 * (10 * x - 6 * x ** 3), rel=1e-9)
    assert dr.model_figures(model, 0.6 * knee) is None
    assert dr.model_figures(model, 0.4 * knee)["thd_dbc"] > dr.model_figures(model, 0.1)["thd_dbc"]
    assert dr.knee_pp(make_model(hd=(10.0, 0.07, 0.5))) is None


def test_spans_of_neighbouring_points():
    values = [(0.05, False), (0.2, True), (0.4, True), (0.6, True), (0.8, False), (2.0, True)]
    assert dr.spans(values) == "0.20 to 0.60 Vpp and 2.00 Vpp"
    assert dr.spans([(0.1, False)]) == ""


# the whole record

def test_record_fails_and_lists_what_is_missing(tmp_path):
    runs = tmp_path / "runs"
    (runs / "spec" / "thd").mkdir(parents=True)
    run_folder(runs / "spec" / "thd", 0.025, post(0.05, -100))
    doc, plot = tmp_path / "dr.rst", tmp_path / "dr.png"
    done = subprocess.run([sys.executable, str(ROOT / "records" / "dynamic_range.py"), "--runs", str(runs),
                           "--models", str(tmp_path / "models"), "--peaks", "0.025,0.5", "--corners", "tt",
                           "--doc", str(doc), "--plot", str(plot), "--summary", str(tmp_path / "summary.json")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "tt_out_peak_0.5" in " ".join(json.loads((tmp_path / "summary.json").read_text())["failures"])
    text = doc.read_text()
    assert text.startswith(".. Generated by records/dynamic_range.py")
    assert "tt_out_peak_0.5" in text and "model.json" in text


def test_record_refuses_garbled_peaks(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "records" / "dynamic_range.py"), "--runs", str(tmp_path),
                           "--peaks", "0.1,x", "--doc", str(tmp_path / "dr.rst")], capture_output=True, text=True)
    assert done.returncode != 0 and "peaks" in done.stderr
    assert not (tmp_path / "dr.rst").exists()


def corner_folders(tmp_path, noise_run, tones):
    runs, models = tmp_path / "runs", tmp_path / "models" / "tt"
    runs.mkdir()
    models.mkdir(parents=True)
    for peak, pp, thd in tones:
        run_folder(runs, peak, post(pp, thd))
    make_model().save(models / "model.json")
    (models / "cells.spice").write_text("* core, extracted by Magic\n")
    for name in ("noise_ac.raw", "noise_devices.raw"):
        (models / name).write_bytes((noise_run / name).read_bytes())
    return runs, models.parent


def test_corner_record_of_known_points(tmp_path, noise_run):
    tones = [(0.025, 0.05, -100.0), (0.5, 1.0, -50.0), (1.0, 2.0, -40.0)]
    runs, models = corner_folders(tmp_path, noise_run, tones)
    record = dr.corner_record("tt", runs, models, [peak for peak, _, _ in tones])
    assert record["failures"] == []

    # -45 dBc half way in dB from 1 to 2 Vpp; the floor is 2 sqrt(2) times the resistors' RMS noise
    noise = math.sqrt(2 * 4 * BOLTZMANN * ROOM * 10e3 * 4.5e6)
    assert record["crossing"][0] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert record["floor_pp"] == pytest.approx(2 * math.sqrt(2) * noise, rel=1e-3)
    assert record["range_db"] == pytest.approx(20 * math.log10(math.sqrt(2) / (2 * math.sqrt(2) * noise)), abs=0.01)
    assert record["points"][0]["snr_db"] == pytest.approx(20 * math.log10(0.025 / math.sqrt(2) / noise), abs=0.01)


def test_corner_record_fails_when_the_sweep_ends_short(tmp_path, noise_run):
    tones = [(0.025, 0.05, -100.0), (0.5, 1.0, -50.0)]
    runs, models = corner_folders(tmp_path, noise_run, tones)
    record = dr.corner_record("tt", runs, models, [0.025, 0.5])
    assert record["crossing"] is None
    assert any("ends short" in failure for failure in record["failures"])


def test_kind_is_extracted_only_when_every_run_is():
    assert dr.kind({"core extracted, rest schematic"}) == "extracted"
    assert dr.kind({"core extracted, rest schematic", "schematic"}) == "schematic"
    assert dr.kind(set()) == "schematic"
