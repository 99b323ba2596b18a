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
from titlna.measure.gain import differential  # noqa: E402
from titlna.measure.netlist import devices_under, parse  # noqa: E402
from titlna.measure.noise import band_max, density_at, in_band, integrate_density, referred, snr_db  # noqa: E402
from titlna.measure.psrr import at_frequency, psrr_db  # noqa: E402
from titlna.measure.raw import read_raw  # noqa: E402
from titlna.measure.stress import worst_pair  # noqa: E402

F0 = 1e6
BOLTZMANN = 1.380649e-23
ROOM = 300.15


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Folder with tone.raw and rc_ac.raw, made by ngspice from the decks in tests/cases."""
    folder = tmp_path_factory.mktemp("raw")
    for deck in ("tone.cir", "tone_500k.cir", "rc_ac.cir"):
        (folder / deck).write_text((CASES / deck).read_text())
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    for raw in ("tone.raw", "thd_500k.raw", "rc_ac.raw"):
        assert (folder / raw).stat().st_size > 0
    return folder


def run_case(folder, deck, files=()):
    """Copy a case deck into folder as run.sp, with the files it includes, and run ngspice there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text((CASES / deck).read_text())
    for name in files:
        (folder / Path(name).name).write_text((CASES / name).read_text())
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="session")
def post_cases(tmp_path_factory):
    """Run folders of the noise, psrr and gate stress cases, as signoff leaves them."""
    folder = tmp_path_factory.mktemp("post")
    run_case(folder / "noise", "noise_case.cir")
    run_case(folder / "psrr", "psrr_case.cir")
    run_case(folder / "stress", "stress/run.sp", ["stress/cells.spice", "stress/mos.inc"])
    return folder


def copy_run(source, target):
    """A copy of a run folder that keeps the raw files newer than run.sp."""
    target.mkdir(parents=True, exist_ok=True)
    (target / "run.sp").write_bytes((source / "run.sp").read_bytes())
    for path in sorted(source.iterdir()):
        if path.name != "run.sp":
            (target / path.name).write_bytes(path.read_bytes())
    return target
HD2_DBC = -50.0
HD3_DBC = -60.0
THD_DBC = 10 * np.log10(10 ** (HD2_DBC / 10) + 10 ** (HD3_DBC / 10))
# the second tone of tests/cases/tone_500k.cir
HD2_500K_DBC = -55.0
HD3_500K_DBC = -70.0
THD_500K_DBC = 10 * np.log10(10 ** (HD2_500K_DBC / 10) + 10 ** (HD3_500K_DBC / 10))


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


def rich_tone(t, levels, f0=F0):
    """A 1 V tone with harmonics 2, 3, ... at the given levels in dBc."""
    phase = 2 * np.pi * f0 * t
    v = 0.3 + np.sin(phase)
    for order, level in enumerate(levels, start=2):
        v += 10 ** (level / 20) * np.sin(order * phase + 0.4 * order)
    return v


def total_dbc(levels):
    return 10 * np.log10(np.sum(10 ** (np.asarray(levels) / 10)))


# HD4 and HD5 carry more than HD3, so dropping either moves the THD by far more than the tolerance
RICH = (-50.0, -60.0, -52.0, -54.0)


def test_thd_counts_harmonics_four_and_five():
    t = uneven_time(6.3)
    v = rich_tone(t, RICH)

    assert thd_dbc(t, v, F0, 4) == pytest.approx(total_dbc(RICH), abs=0.1)
    assert thd_dbc(t, v, F0, 4, count=5) == pytest.approx(total_dbc(RICH), abs=0.1)
    assert thd_dbc(t, v, F0, 4, count=4) == pytest.approx(total_dbc(RICH[:3]), abs=0.1)
    assert thd_dbc(t, v, F0, 4, count=3) == pytest.approx(total_dbc(RICH[:2]), abs=0.1)
    assert abs(total_dbc(RICH) - total_dbc(RICH[:3])) > 0.8
    assert abs(total_dbc(RICH) - total_dbc(RICH[:2])) > 2.5


def test_hd4_and_hd5_in_both_orders():
    t = uneven_time(6.3)
    v = rich_tone(t, RICH)
    swapped = rich_tone(t, (-50.0, -60.0, -54.0, -52.0))

    assert hd_dbc(t, v, F0, 4, order=4) == pytest.approx(-52.0, abs=0.1)
    assert hd_dbc(t, v, F0, 4, order=5) == pytest.approx(-54.0, abs=0.1)
    assert hd_dbc(t, swapped, F0, 4, order=4) == pytest.approx(-54.0, abs=0.1)
    assert hd_dbc(t, swapped, F0, 4, order=5) == pytest.approx(-52.0, abs=0.1)
    assert 20 * np.log10(harmonics(t, v, F0, 4)[1:] / harmonics(t, v, F0, 4)[0]) == pytest.approx(RICH, abs=0.1)


def test_thd_of_half_hd5():
    t = uneven_time(6.3)
    halved = (-50.0, -60.0, -52.0, -60.0)

    assert thd_dbc(t, rich_tone(t, halved), F0, 4) == pytest.approx(total_dbc(halved), abs=0.1)
    assert abs(thd_dbc(t, rich_tone(t, halved), F0, 4) - total_dbc(RICH)) > 0.5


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


def test_band_of_a_sweep_holds_inner_points_and_edges():
    freq = np.array([1e5, 1e6, 4e6, 6.25e6, 1e7])
    density = np.array([1.0, 1.0, 2.0, 6.0, 1.0]) * 1e-9

    # 5 MHz is the geometric mean of 4 and 6.25 MHz, so its density is the mean of theirs
    f, values = in_band(freq, density, 0.5e6, 5e6)
    assert f == pytest.approx([0.5e6, 1e6, 4e6, 5e6])
    assert values == pytest.approx([1e-9, 1e-9, 2e-9, 4e-9])


def test_band_max_of_white_noise():
    freq = np.logspace(3, 9, 121)
    density = np.full_like(freq, 4e-9)

    assert band_max(freq, density, 0.5e6, 5e6) == pytest.approx(4e-9, rel=1e-12)


@pytest.mark.parametrize("freq,density", [
    ([1e5, 1e6, 4e6, 6.25e6, 1e7], [1.0, 1.0, 2.0, 6.0, 1.0]),
    ([1e5, 0.4e6, 0.625e6, 1e6, 1e7], [1.0, 6.0, 2.0, 1.0, 1.0]),
])
def test_band_max_of_a_peak_at_a_band_edge(freq, density):
    # the peak sits just outside the band, so the edge, half way to it on a log axis, is highest
    freq, density = np.array(freq), np.array(density) * 1e-9

    assert band_max(freq, density, 0.5e6, 5e6) == pytest.approx(4e-9)


def test_band_max_ignores_a_peak_outside_the_band():
    freq = np.logspace(4, 8, 41)
    density = np.where((freq < 2e5) | (freq > 2e7), 50e-9, 2e-9)

    assert band_max(freq, density, 0.5e6, 5e6) == pytest.approx(2e-9, rel=1e-12)
    assert integrate_density(freq, density, 0.5e6, 5e6) == pytest.approx(2e-9 * np.sqrt(4.5e6), rel=1e-12)
    assert band_max(freq, density, 1e4, 5e6) == pytest.approx(50e-9)


def test_band_max_rejects_bad_input():
    freq = np.logspace(3, 9, 61)
    density = np.full_like(freq, 4e-9)

    with pytest.raises(MeasurementError, match="outside"):
        band_max(freq, density, 100.0, 5e6)
    with pytest.raises(MeasurementError, match="outside"):
        band_max(freq, density, 0.5e6, 2e9)
    with pytest.raises(MeasurementError, match="empty"):
        band_max(freq, density, 5e6, 0.5e6)
    with pytest.raises(MeasurementError, match="negative"):
        band_max(freq, -density, 0.5e6, 5e6)
    spoiled = density.copy()
    spoiled[30] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        band_max(freq, spoiled, 0.5e6, 5e6)
    with pytest.raises(MeasurementError, match="increasing"):
        band_max(freq[::-1], density, 0.5e6, 5e6)


def test_snr_of_a_sine_against_rms_noise():
    assert snr_db(2e-3, np.sqrt(2) * 1e-6) == pytest.approx(60.0, abs=1e-9)
    assert snr_db(1.0, 1 / np.sqrt(2)) == pytest.approx(0.0, abs=1e-9)

    # taking the peak for the RMS would read 3 dB high
    assert snr_db(2e-3, 1e-6) == pytest.approx(63.01, abs=0.01)


def test_snr_rejects_bad_input():
    with pytest.raises(MeasurementError, match="positive"):
        snr_db(2e-3, 0.0)
    with pytest.raises(MeasurementError, match="positive"):
        snr_db(-2e-3, 1e-6)
    with pytest.raises(MeasurementError, match="finite"):
        snr_db(2e-3, np.nan)
    with pytest.raises(MeasurementError, match="finite"):
        snr_db(np.inf, 1e-6)


def test_differential_gain_known_case():
    assert differential(0.5, -0.5, 0.05, -0.05) == pytest.approx(10.0)
    assert differential(-0.5, 0.5, 0.05, -0.05) == pytest.approx(-10.0)
    assert differential(0.5j, -0.5j, 0.05, -0.05) == pytest.approx(10j)


def test_differential_gain_catches_one_pin_and_zero_input():
    # referring to inp alone halves the drive, so the gain reads twice as high
    assert differential(0.5, -0.5, 0.05, 0.0) == pytest.approx(20.0)
    with pytest.raises(MeasurementError, match="exactly zero"):
        differential(0.5, -0.5, 0.05, 0.05)
    with pytest.raises(MeasurementError, match="non-finite"):
        differential(np.nan, -0.5, 0.05, -0.05)


def test_referred_density():
    assert referred(50e-9, 10.0) == pytest.approx(5e-9)
    assert referred(50e-9, -10.0) == pytest.approx(5e-9)
    assert referred(50e-9, 6j + 8) == pytest.approx(5e-9)
    assert referred(50e-9, 20.0) == pytest.approx(2.5e-9)
    assert referred(np.array([50e-9, 20e-9]), np.array([10.0, 5.0])) == pytest.approx([5e-9, 4e-9])


def test_referred_density_rejects_bad_input():
    with pytest.raises(MeasurementError, match="zero"):
        referred(50e-9, 0.0)
    with pytest.raises(MeasurementError, match="negative"):
        referred(-50e-9, 10.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        referred(50e-9, np.inf)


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


def tone_run(folder, simulated, raw="tone.raw"):
    """A run folder with tone.cir as its run.sp, tone.raw under the given name and the 0.5 MHz thd_500k.raw, newer than it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text((CASES / "tone.cir").read_text())
    (folder / raw).write_bytes((simulated / "tone.raw").read_bytes())
    (folder / "thd_500k.raw").write_bytes((simulated / "thd_500k.raw").read_bytes())
    return folder


def test_thd_post_on_tone_raw(tmp_path, simulated):
    result = run_post(tone_run(tmp_path, simulated), "--raw", "tone.raw")
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert list(values) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "vout_pp_v",
                            "thd_500k_dbc", "hd2_500k_dbc", "hd3_500k_dbc", "vout_500k_pp_v"]
    assert values["thd_dbc"] == pytest.approx(THD_DBC, abs=0.2)
    assert values["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.2)
    assert values["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)
    assert values["vout_pp_v"] == pytest.approx(2.0, rel=1e-3)
    # the second record is read at half the frequency, with its own harmonics
    assert values["thd_500k_dbc"] == pytest.approx(THD_500K_DBC, abs=0.2)
    assert values["hd2_500k_dbc"] == pytest.approx(HD2_500K_DBC, abs=0.2)
    assert values["hd3_500k_dbc"] == pytest.approx(HD3_500K_DBC, abs=0.2)
    assert values["vout_500k_pp_v"] == pytest.approx(1.0, rel=1e-3)


def test_thd_post_fails_without_the_second_tone(tmp_path, simulated):
    folder = tone_run(tmp_path, simulated, "thd.raw")
    (folder / "thd_500k.raw").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "thd_500k.raw" in result.stderr


def test_thd_post_on_default_raw_name(tmp_path, simulated):
    result = run_post(tone_run(tmp_path, simulated, "thd.raw"), "--cycles", "3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.2)


@pytest.mark.parametrize("options", [[], ["--raw", "tone.raw", "--vector", "vout"], ["--raw", "tone.raw", "--cycles", "9"]])
def test_thd_post_failure_prints_no_figure(tmp_path, options, simulated):
    result = run_post(tone_run(tmp_path, simulated), *options)

    assert result.returncode != 0
    assert "thd_dbc =" not in result.stdout
    assert result.stdout == ""
    assert "thd_post:" in result.stderr


def test_thd_post_fails_on_a_stale_or_undated_raw(tmp_path, simulated):
    stale = tone_run(tmp_path / "stale", simulated, "thd.raw")
    os.utime(stale / "thd.raw", (os.stat(stale / "run.sp").st_mtime - 10,) * 2)
    undated = tone_run(tmp_path / "undated", simulated, "thd.raw")
    (undated / "run.sp").unlink()

    for run_dir, reason in ((stale, "thd.raw: raw file is older than run.sp"), (undated, "run.sp: no such file")):
        result = run_post(run_dir)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "thd_post:" in result.stderr and reason in result.stderr


def test_thd_post_needs_signoff_dir(simulated):
    result = run_post(None, "--raw", str(simulated / "tone.raw"))

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# device netlist and terminal stress

NETLIST = """* two levels
.subckt amp a y vdd vss params: gain=1
xstage a mid vdd vss stage
XMOUT y mid vss vss sg13_lv_nmos w = 1u
+ l=0.13u ng=1 $ output device
xcap y vss cap_cmim w=5u l=5u
.ends amp
.subckt stage in out vdd gnd_local
xmhi boost in out gnd_local sg13_lv_pmos w={2 * 1u} l=0.13u
.ends
"""
DECK = """title line of the deck
.include cells.spice
xdut in out vdd 0 amp gain=2
.control
xnot a b c amp
.endc
"""


def test_devices_with_flat_net_names():
    devices = {device.path: device.nets for device in devices_under([NETLIST], DECK, "xdut")}

    assert devices == {
        "xdut.xstage.xmhi": {"d": "xdut.xstage.boost", "g": "in", "s": "xdut.mid", "b": "0"},
        "xdut.xmout": {"d": "out", "g": "xdut.mid", "s": "0", "b": "0"},
    }


def test_netlist_errors_raise():
    with pytest.raises(MeasurementError, match="no .ends"):
        parse(".subckt amp a y\nxm y a 0 0 sg13_lv_nmos\n")
    with pytest.raises(MeasurementError, match="closes subcircuit"):
        parse(".subckt amp a y\n.ends stage\n")
    with pytest.raises(MeasurementError, match="3 terminals"):
        devices_under([".subckt amp a y\nxm y a 0 sg13_lv_nmos\n.ends\n"], "t\nxdut in out amp\n", "xdut")
    with pytest.raises(MeasurementError, match="2 nodes"):
        devices_under([NETLIST], "t\nxdut in out amp\n", "xdut")
    with pytest.raises(MeasurementError, match="not an X instance"):
        parse(".subckt amp a y\nm1 y a 0 0 nch\n.ends\n")
    with pytest.raises(MeasurementError, match="0 top-level instances"):
        devices_under([NETLIST], DECK, "xlna")
    with pytest.raises(MeasurementError, match="defined twice"):
        devices_under([NETLIST, NETLIST.replace("mid vss vss", "mid vdd vss")], DECK, "xdut")
    with pytest.raises(MeasurementError, match="no MOS"):
        devices_under([".subckt amp a y vdd vss\nxc a y cap_cmim\n.ends\n"], DECK, "xdut")


def test_worst_pair_in_both_orders():
    devices = devices_under([NETLIST], DECK, "xdut")
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "v(in)": np.array([0.1, 0.5, 1.1, 0.5, 0.1]), "v(out)": np.full(5, 0.3),
               "v(xdut.mid)": np.full(5, 0.6), "v(xdut.xstage.boost)": np.array([0.0, 0.2, 0.4, 1.3, 0.2])}

    stress = worst_pair(devices, vectors)
    assert (stress.device, stress.pair, stress.volts) == ("xdut.xstage.xmhi", "db", pytest.approx(1.3))
    assert stress.time == pytest.approx(0.75e-6)

    # the same record with the larger swing on the other device
    vectors["v(out)"] = np.array([0.3, 0.3, 1.5, 0.3, 0.3])
    stress = worst_pair(devices, vectors)
    assert (stress.device, stress.volts) == ("xdut.xmout", pytest.approx(1.5))
    assert stress.pair in ("ds", "db")


def test_worst_pair_sees_negative_differences():
    devices = devices_under([NETLIST], DECK, "xdut")
    vectors = {"time": np.array([0.0, 1.0]), "v(in)": np.array([0.0, 0.0]), "v(out)": np.array([0.0, 0.0]),
               "v(xdut.mid)": np.array([0.0, 0.0]), "v(xdut.xstage.boost)": np.array([0.2, -0.9])}

    assert worst_pair(devices, vectors).volts == pytest.approx(0.9)


def test_worst_pair_missing_net_raises():
    devices = devices_under([NETLIST], DECK, "xdut")
    vectors = {"time": np.array([0.0, 1.0]), "v(in)": np.zeros(2), "v(out)": np.zeros(2), "v(xdut.mid)": np.zeros(2)}

    with pytest.raises(RawFileError, match="xdut.xstage.boost"):
        worst_pair(devices, vectors)


# noise, psrr and echo post scripts end to end

def run_script(script, run_dir, *options):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *options],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120,
    )


def test_noise_post_refers_to_pins_and_source(post_cases):
    result = run_script("noise_post.py", post_cases / "noise")
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert values["vn_2mhz_nv"] == pytest.approx(1.8208, rel=1e-3)
    assert values["vn_source_2mhz_nv"] == pytest.approx(2.7312, rel=1e-3)
    assert values["gain_pins_2mhz_db"] == pytest.approx(20.0, abs=1e-3)
    assert values["gain_source_2mhz_db"] == pytest.approx(20 * np.log10(10 * 2 / 3), abs=1e-3)

    # two white 10 kOhm resistors at the output, a gain of 10 from the pins, 0.5 to 5 MHz
    pins_density = np.sqrt(2 * 4 * BOLTZMANN * ROOM * 10e3) / 10
    band_rms = pins_density * np.sqrt(5e6 - 0.5e6)
    assert values["vn_band_max_nv"] == pytest.approx(pins_density * 1e9, rel=1e-4)
    assert values["vn_band_uvrms"] == pytest.approx(band_rms * 1e6, rel=1e-4)
    assert values["snr_2mv_db"] == pytest.approx(20 * np.log10(2e-3 / np.sqrt(2) / band_rms), abs=1e-3)


def test_psrr_post_known_case(post_cases):
    result = run_script("psrr_post.py", post_cases / "psrr")
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert values["psrr_1mhz_db"] == pytest.approx(80.0, abs=1e-3)
    assert values["gain_dm_1mhz_db"] == pytest.approx(20.0, abs=1e-3)


def test_echo_post_finds_the_nested_pair(post_cases):
    result = run_script("echo_post.py", post_cases / "stress", "--instance", "xdut")
    assert result.returncode == 0, result.stderr

    values = figures("\n".join(line for line in result.stdout.splitlines() if not line.startswith("#")))
    assert list(values) == ["gain_db", "recovery_us", "baseline_mv", "burst_pin_v", "pin_peak_v", "pad_current_ma",
                            "gate_stress_v", "gate_stress_devices"]
    assert values["gate_stress_v"] == pytest.approx(1.4, abs=2e-3)
    assert values["gate_stress_devices"] == 3
    assert "xdut.xstage.xmhi d-b" in result.stdout


def test_echo_post_measures_gain_recovery_and_burst(post_cases):
    result = run_script("echo_post.py", post_cases / "stress", "--instance", "xdut")
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    values = figures("\n".join(line for line in lines if not line.startswith("#")))
    assert values["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert values["recovery_us"] == pytest.approx(4.0, abs=1e-6)

    # 1 V burst and 2 mV echo in phase; the peak falls between 5 ns samples, so it may read up to 0.05 % low
    assert values["burst_pin_v"] == pytest.approx(1.002, abs=6e-4)
    assert values["pin_peak_v"] == pytest.approx(values["burst_pin_v"], abs=1e-9)

    # the offset step in the burst-only run, and the peak current of the 1 kOhm pad on inp
    assert values["baseline_mv"] == pytest.approx(8.0, abs=1e-3)
    assert "-8.000 mV" in result.stdout
    assert values["pad_current_ma"] == pytest.approx(0.5, abs=1e-3)

    # track from the first two-period window after the burst to the end of the settled window
    track = [line.split()[1:] for line in lines if line.startswith("# ") and len(line.split()) == 3]
    delays, gains = np.array(track, dtype=float).T
    assert delays[0] == pytest.approx(1.0) and delays[-1] == pytest.approx(24.5)
    assert gains[delays <= 3.0] == pytest.approx(-20.0, abs=1e-3)
    assert gains[delays >= 4.5] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("script,case,raw,options", [
    ("noise_post.py", "noise", "noise.raw", []),
    ("noise_post.py", "noise", "noise_ac.raw", []),
    ("psrr_post.py", "psrr", "psrr_dm.raw", []),
    ("psrr_post.py", "psrr", "psrr_supply.raw", []),
    ("echo_post.py", "stress", "echo_nodes.raw", ["--instance", "xdut"]),
    ("echo_post.py", "stress", "echo.raw", ["--instance", "xdut"]),
    ("echo_post.py", "stress", "echo_burst.raw", ["--instance", "xdut"]),
])
def test_post_scripts_fail_on_missing_garbled_or_stale_raw(tmp_path, post_cases, script, case, raw, options):
    name = script.split("_")[0]

    missing = copy_run(post_cases / case, tmp_path / "missing")
    (missing / raw).unlink()
    garbled = copy_run(post_cases / case, tmp_path / "garbled")
    (garbled / raw).write_bytes((CASES / "garbled_raw.txt").read_bytes())
    stale = copy_run(post_cases / case, tmp_path / "stale")
    os.utime(stale / "run.sp", (os.stat(stale / raw).st_mtime + 10,) * 2)

    # this raw file alone left from an earlier run
    older = copy_run(post_cases / case, tmp_path / "older")
    os.utime(older / raw, (os.stat(older / "run.sp").st_mtime - 10,) * 2)

    for run_dir, reason in ((missing, f"/{raw}: no such raw file"), (garbled, f"/{raw}: "),
                            (stale, "older than run.sp"), (older, f"/{raw}: raw file is older than run.sp")):
        result = run_script(script, run_dir, *options)
        assert result.returncode != 0
        assert result.stdout == ""
        assert f"{name}_post:" in result.stderr and reason in result.stderr


def test_echo_post_fails_on_a_net_missing_from_the_raw(post_cases):
    result = run_script("echo_post.py", post_cases / "stress", "--instance", "xdut", "--nodes-raw", "partial.raw")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "xdut.mid" in result.stderr


@pytest.mark.parametrize("script", ["noise_post.py", "psrr_post.py", "echo_post.py"])
def test_post_scripts_need_signoff_dir(script):
    result = run_script(script, None)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
