import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from titlna.measure import MeasurementError, RawFileError  # noqa: E402
from titlna.measure.corners import worst  # noqa: E402
from titlna.measure.distortion import harmonics, hd_dbc, thd_dbc  # noqa: E402
from titlna.measure.noise import density_at, integrate_density  # noqa: E402
from titlna.measure.psrr import at_frequency, psrr_db  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402

F0 = 1e6


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Folder with tone.raw and rc_ac.raw, made by ngspice from the decks in tests/cases."""
    folder = tmp_path_factory.mktemp("raw")
    for deck in ("tone.cir", "rc_ac.cir"):
        (folder / deck).write_text((CASES / deck).read_text())
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    for raw in ("tone.raw", "rc_ac.raw"):
        assert (folder / raw).stat().st_size > 0
    return folder
HD2_DBC = -50.0
HD3_DBC = -60.0
THD_DBC = 10 * np.log10(10 ** (HD2_DBC / 10) + 10 ** (HD3_DBC / 10))


def tone(t, amplitude=1.0, hd2_dbc=HD2_DBC, hd3_dbc=HD3_DBC, f0=F0):
    phase = 2 * np.pi * f0 * t
    return (0.3 + amplitude * np.sin(phase)
            + amplitude * 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 0.7)
            + amplitude * 10 ** (hd3_dbc / 20) * np.cos(3 * phase - 1.1))


def uneven_time(periods, f0=F0, seed=1):
    """A transient-like grid with step sizes varying by a factor of 10."""
    steps = np.random.default_rng(seed).uniform(0.1, 1.0, 40000)
    t = np.r_[0.0, np.cumsum(steps)]
    return t / t[-1] * periods / f0


# distortion

def test_harmonics_on_uneven_grid():
    t = uneven_time(6.3)
    amplitudes = harmonics(t, tone(t, amplitude=0.8), F0, cycles=4)

    assert amplitudes[0] == pytest.approx(0.8, rel=1e-4)
    assert 20 * np.log10(amplitudes[1:3] / amplitudes[0]) == pytest.approx([HD2_DBC, HD3_DBC], abs=0.2)
    assert np.all(amplitudes[3:] < 1e-6)


def test_thd_and_hd_in_dbc():
    t = uneven_time(6.3)
    v = tone(t)

    assert thd_dbc(t, v, F0, 4) == pytest.approx(THD_DBC, abs=0.2)
    assert hd_dbc(t, v, F0, 4, order=2) == pytest.approx(HD2_DBC, abs=0.2)
    assert hd_dbc(t, v, F0, 4, order=3) == pytest.approx(HD3_DBC, abs=0.2)


def test_distortion_catches_amplitude_and_order_errors():
    t = uneven_time(6.3)
    half_hd2 = tone(t, hd2_dbc=HD2_DBC - 6)
    swapped = tone(t, hd2_dbc=HD3_DBC, hd3_dbc=HD2_DBC)

    assert abs(hd_dbc(t, half_hd2, F0, 4, order=2) - HD2_DBC) > 5
    assert hd_dbc(t, swapped, F0, 4, order=2) == pytest.approx(HD3_DBC, abs=0.2)
    assert abs(hd_dbc(t, swapped, F0, 4, order=2) - HD2_DBC) > 5
    assert abs(hd_dbc(t, swapped, F0, 4, order=3) - HD3_DBC) > 5


def test_inverted_input_gives_same_distortion():
    t = uneven_time(6.3)
    v = tone(t)

    assert thd_dbc(t, -v, F0, 4) == pytest.approx(thd_dbc(t, v, F0, 4), abs=1e-9)
    assert hd_dbc(t, -v, F0, 4, order=2) == pytest.approx(hd_dbc(t, v, F0, 4, order=2), abs=1e-9)


@pytest.mark.parametrize("window", ["hann", "blackman-harris"])
def test_window_with_tone_off_the_bin(window):
    # The tone is 0.3 % off f0, so the record holds no whole number of its periods.
    t = uneven_time(12.5)
    v = tone(t, f0=1.003 * F0)

    amplitudes = harmonics(t, v, F0, cycles=12, window=window)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-2)
    assert hd_dbc(t, v, F0, 12, order=2, window=window) == pytest.approx(HD2_DBC, abs=0.2)
    assert hd_dbc(t, v, F0, 12, order=3, window=window) == pytest.approx(HD3_DBC, abs=0.2)


def test_window_needs_enough_cycles():
    t = uneven_time(6.3)
    with pytest.raises(MeasurementError, match="cycles"):
        harmonics(t, tone(t), F0, cycles=4, window="blackman-harris")
    with pytest.raises(MeasurementError, match="window"):
        harmonics(t, tone(t), F0, cycles=4, window="kaiser")


def test_only_the_last_cycles_count():
    t = uneven_time(6.3)
    startup = np.where(t < 2 / F0, 0.1 * np.sin(4 * np.pi * F0 * t), 0.0)

    assert hd_dbc(t, tone(t) + startup, F0, 4, order=2) == pytest.approx(HD2_DBC, abs=0.2)


def test_short_record_raises():
    t = uneven_time(3.9)
    with pytest.raises(MeasurementError, match="shorter than 4 cycles"):
        thd_dbc(t, tone(t), F0, 4)


def test_missing_tone_raises():
    t = uneven_time(5)
    with pytest.raises(MeasurementError, match="no tone"):
        harmonics(t, np.zeros_like(t), F0, 4)
    with pytest.raises(MeasurementError, match="no tone"):
        harmonics(t, np.full_like(t, 0.6), F0, 4)


def test_non_finite_samples_raise():
    t = uneven_time(5)
    v = tone(t)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        harmonics(t, v, F0, 4)


def test_repeated_time_points_are_accepted():
    t = uneven_time(5)
    t = np.insert(t, 2000, t[2000])
    amplitudes = harmonics(t, tone(t), F0, 4)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-4)


# psrr

def test_psrr_known_case():
    assert psrr_db(1.0, 0.505 + 0j, 0.495 + 0j, 10.0) == pytest.approx(60.0, abs=1e-9)
    assert psrr_db(1j, 0.005j, -0.005j, 10.0) == pytest.approx(60.0, abs=1e-9)


def test_psrr_catches_factor_of_two_and_inversion():
    assert psrr_db(1.0, 0.51, 0.49, 10.0) == pytest.approx(54.0, abs=0.1)
    assert psrr_db(1.0, 0.495, 0.505, 10.0) == pytest.approx(60.0, abs=1e-9)
    assert psrr_db(0.01, 10.0, 0.0, 1.0) == pytest.approx(-60.0, abs=1e-9)


def test_psrr_over_a_sweep():
    vod = np.array([1e-3, 1e-2, 1e-1])
    result = psrr_db(np.ones(3), vod / 2, -vod / 2, np.array([10.0, 10.0, 1.0]))
    assert result == pytest.approx([80.0, 60.0, 20.0])


def test_psrr_rejects_bad_input():
    with pytest.raises(MeasurementError, match="exactly zero"):
        psrr_db(1.0, 0.5, 0.5, 10.0)
    with pytest.raises(MeasurementError, match="positive"):
        psrr_db(1.0, 0.5, 0.4, -10.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        psrr_db(1.0, np.nan, 0.4, 10.0)


def test_at_frequency_on_a_pole():
    freq = np.logspace(3, 9, 61)
    response = 1 / (1 + 1j * freq / 1e6)

    value = at_frequency(freq, response, 2e6)
    assert abs(value) == pytest.approx(1 / np.sqrt(5), rel=1e-2)
    assert np.degrees(np.angle(value)) == pytest.approx(-63.43, abs=0.5)
    assert at_frequency(freq, np.abs(response), 1e6) == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_at_frequency_follows_phase_past_180_degrees():
    freq = np.logspace(3, 9, 61)
    response = 1 / (1 + 1j * freq / 1e5) ** 3

    value = at_frequency(freq, response, 3.5e6)
    exact = 1 / (1 + 1j * 35) ** 3
    assert np.angle(value / exact) == pytest.approx(0, abs=0.02)


def test_at_frequency_outside_sweep_raises():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError, match="outside"):
        at_frequency(freq, np.ones(61), 2e9)
    with pytest.raises(MeasurementError, match="outside"):
        at_frequency(freq, np.ones(61), 999.0)


# noise

def test_white_noise_over_band():
    freq = np.logspace(3, 9, 121)
    density = np.full_like(freq, 4e-9)

    assert integrate_density(freq, density, 1e6, 5e6) == pytest.approx(4e-9 * np.sqrt(4e6), rel=1e-9)
    assert integrate_density(freq, density, 1e6, 5e6) != pytest.approx(4e-9 * np.sqrt(5e6), rel=1e-2)


def test_flicker_noise_over_band():
    # density² = K/f integrates to K ln(f_high/f_low)
    k = 1e-12
    freq = np.logspace(3, 9, 601)
    density = np.sqrt(k / freq)

    expected = np.sqrt(k * np.log(5e6 / 1.5e3))
    assert integrate_density(freq, density, 1.5e3, 5e6) == pytest.approx(expected, rel=1e-3)


def test_density_at_interpolates():
    freq = np.array([1e3, 1e4, 1e5])
    density = np.array([3e-9, 2e-9, 1e-9])

    assert density_at(freq, density, 1e4) == pytest.approx(2e-9)
    assert density_at(freq, density, np.sqrt(1e4 * 1e5)) == pytest.approx(1.5e-9)


def test_noise_band_outside_data_raises():
    freq = np.logspace(3, 9, 61)
    density = np.full_like(freq, 4e-9)

    with pytest.raises(MeasurementError, match="outside"):
        integrate_density(freq, density, 100.0, 1e6)
    with pytest.raises(MeasurementError, match="outside"):
        integrate_density(freq, density, 1e6, 2e9)
    with pytest.raises(MeasurementError, match="outside"):
        density_at(freq, density, 5e9)
    with pytest.raises(MeasurementError, match="empty"):
        integrate_density(freq, density, 5e6, 1e6)


def test_noise_non_finite_raises():
    freq = np.logspace(3, 9, 61)
    density = np.full_like(freq, 4e-9)
    density[10] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        integrate_density(freq, density, 1e4, 1e6)


# worst-of picker

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_either_end(order):
    psrr = dict(list({"ss": 41.0, "tt": 48.5, "ff": 52.0}.items())[::order])
    thd = dict(list({"mc7": -47.0, "tt": -55.0, "mc3": -52.5}.items())[::order])

    assert worst(psrr, "min") == ("ss", 41.0)
    assert worst(psrr, "max") == ("ff", 52.0)
    assert worst(thd, "max") == ("mc7", -47.0)
    assert worst(thd, "min") == ("tt", -55.0)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasurementError, match="no values"):
        worst({}, "min")
    with pytest.raises(MeasurementError, match="NaN"):
        worst({"tt": 1.0, "ss": float("nan")}, "max")
    with pytest.raises(MeasurementError, match="direction"):
        worst({"tt": 1.0}, "lowest")


# raw files

def test_read_tone_raw(simulated):
    vectors = read_raw(simulated / "tone.raw", require=("time", "vod"))
    t, vod = vectors["time"], vectors["vod"]

    assert list(vectors) == ["time", "v(outp)", "v(outn)", "vod"]
    assert t[-1] == pytest.approx(5e-6)
    assert vod == pytest.approx(vectors["v(outp)"] - vectors["v(outn)"])
    assert harmonics(t, vod, F0, 4)[0] == pytest.approx(1.0, rel=1e-3)

    # The period found from rising zero crossings must be that of 1 MHz.
    rising = np.flatnonzero((vod[:-1] < 0) & (vod[1:] >= 0))
    crossings = t[rising] - vod[rising] * (t[rising + 1] - t[rising]) / (vod[rising + 1] - vod[rising])
    assert np.diff(crossings) == pytest.approx(1e-6, rel=1e-3)


def test_read_complex_ac_raw(simulated):
    vectors = read_raw(simulated / "rc_ac.raw", require=("v(out)",))
    freq, out = vectors["frequency"], vectors["v(out)"]

    assert freq.dtype == float and np.iscomplexobj(out)
    value = at_frequency(freq, out, 1e6)
    assert abs(value) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(value)) == pytest.approx(-45.0, abs=1e-3)


def test_read_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").touch()
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_read_garbled_raw_raises():
    with pytest.raises(RawFileError):
        read_raw(CASES / "garbled_raw.txt")


@pytest.mark.parametrize("case,fraction", [("tone.raw", 0.6), ("rc_ac.raw", 0.5), ("rc_ac.raw", 0.999)])
def test_read_truncated_raw_raises(tmp_path, case, fraction, simulated):
    data = (simulated / case).read_bytes()
    cut = tmp_path / case
    cut.write_bytes(data[:int(len(data) * fraction)])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_read_without_vector_raises(simulated):
    with pytest.raises(RawFileError, match="no vector vout"):
        read_raw(simulated / "tone.raw", require=("time", "vout"))


def test_read_non_finite_raw_raises(tmp_path, simulated):
    text = (simulated / "rc_ac.raw").read_text()
    head, values = text.split("Values:\n")
    spoiled = tmp_path / "nan.raw"
    spoiled.write_text(head + "Values:\n" + values.replace("9.999990000010012e-01", "nan", 1))
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(spoiled)


# thd_post.py end to end

def run_post(run_dir, *options):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "thd_post.py"), *options],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in lines}


def test_thd_post_on_tone_raw(simulated):
    result = run_post(simulated, "--raw", "tone.raw")
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert list(values) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "vout_pp_v"]
    assert values["thd_dbc"] == pytest.approx(THD_DBC, abs=0.2)
    assert values["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.2)
    assert values["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)
    assert values["vout_pp_v"] == pytest.approx(2.0, rel=1e-3)


def test_thd_post_on_default_raw_name(tmp_path, simulated):
    (tmp_path / "thd.raw").write_bytes((simulated / "tone.raw").read_bytes())
    result = run_post(tmp_path, "--cycles", "3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)


@pytest.mark.parametrize("options", [[], ["--raw", "tone.raw", "--vector", "vout"], ["--raw", "tone.raw", "--cycles", "9"]])
def test_thd_post_failure_prints_no_figure(tmp_path, options, simulated):
    (tmp_path / "tone.raw").write_bytes((simulated / "tone.raw").read_bytes())
    result = run_post(tmp_path, *options)

    assert result.returncode != 0
    assert "thd_dbc =" not in result.stdout
    assert result.stdout == ""
    assert "thd_post:" in result.stderr


def test_thd_post_needs_signoff_dir(simulated):
    result = run_post(None, "--raw", str(simulated / "tone.raw"))

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
