import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.echo import baseline, echo_difference, gain_db, gain_track, on_grid, phasor, recovery_time  # noqa: E402

F0 = 2e6
PERIOD = 1 / F0


def uneven_time(stop, mean_step=5e-9, seed=1):
    """A transient-like grid from 0 to stop with steps varying by a factor of 10."""
    steps = np.random.default_rng(seed).uniform(0.1, 1.0, int(stop / mean_step))
    t = np.r_[0.0, np.cumsum(steps)]
    return t / t[-1] * stop


def sine(t, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * F0 * t + phase)


def envelope(t, start=0.25e-6, stop=5e-6, edge=0.25e-6):
    return np.interp(t, [0, start, stop - edge, stop], [0, 1, 1, 0])


# phasor and gain

def test_phasor_of_a_tone_on_an_uneven_grid():
    t = uneven_time(10e-6)
    value = phasor(t, sine(t, 0.7, phase=0.3), F0, 1.37e-6, 1.37e-6 + 6 * PERIOD)

    assert abs(value) == pytest.approx(0.7, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.3 - np.pi / 2, abs=1e-4)


def test_phasor_ignores_an_offset_and_another_tone():
    t = uneven_time(10e-6)
    v = 0.4 + sine(t, 0.02) + 0.5 * np.sin(2 * np.pi * 3e6 * t)

    assert abs(phasor(t, v, F0, 2e-6, 4e-6)) == pytest.approx(0.02, rel=1e-3)


def test_gain_of_ten_reads_20_db():
    t = uneven_time(10e-6)
    vid = sine(t, 2e-3, phase=1.1)

    assert gain_db(t, 10 * vid, vid, F0, 1.1e-6, 4.1e-6) == pytest.approx(20.0, abs=1e-4)
    assert gain_db(t, -10 * vid, vid, F0, 1.1e-6, 4.1e-6) == pytest.approx(20.0, abs=1e-4)


def test_gain_catches_a_factor_two_and_swapped_pins():
    t = uneven_time(10e-6)
    vid = sine(t, 2e-3)

    assert gain_db(t, 20 * vid, vid, F0, 1e-6, 4e-6) == pytest.approx(26.02, abs=0.01)
    assert gain_db(t, 5 * vid, vid, F0, 1e-6, 4e-6) == pytest.approx(13.98, abs=0.01)
    assert gain_db(t, vid, 10 * vid, F0, 1e-6, 4e-6) == pytest.approx(-20.0, abs=1e-4)


def test_gain_without_a_tone_raises():
    t = uneven_time(10e-6)
    with pytest.raises(MeasurementError, match="no tone"):
        gain_db(t, sine(t, 1.0), np.zeros_like(t), F0, 1e-6, 4e-6)


def test_output_held_at_zero_has_no_gain():
    # an output held at exactly 0 V passes nothing: -inf dB, outside any tolerance
    t = uneven_time(10e-6)
    assert gain_db(t, np.zeros_like(t), sine(t, 1.0), F0, 1e-6, 4e-6) == -np.inf
    ends = 5e-6 + np.arange(2, 12) * 0.5e-6
    gains = np.where(ends < 7.1e-6, -np.inf, 20.0)
    assert recovery_time(ends, gains, 20.0, 0.5, 5e-6) == pytest.approx(2e-6)
    with pytest.raises(MeasurementError, match="non-finite"):
        recovery_time(ends, np.where(ends < 7.1e-6, np.inf, 20.0), 20.0, 0.5, 5e-6)


@pytest.mark.parametrize("start,stop", [(1e-6, 3.9e-6), (1e-6, 1.2e-6), (1e-6, 1e-6), (2e-6, 1e-6)])
def test_window_of_no_whole_periods_raises(start, stop):
    t = uneven_time(10e-6)
    with pytest.raises(MeasurementError, match="periods|outside"):
        phasor(t, sine(t, 1.0), F0, start, stop)


@pytest.mark.parametrize("start,stop", [(-0.5e-6, 1e-6), (8e-6, 11e-6), (11e-6, 12e-6)])
def test_window_outside_the_record_raises(start, stop):
    t = uneven_time(10e-6)
    with pytest.raises(MeasurementError, match="outside"):
        phasor(t, sine(t, 1.0), F0, start, stop)


def test_bad_records_raise():
    t = uneven_time(10e-6)
    v = sine(t, 1.0)

    spoiled = v.copy()
    spoiled[200] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        phasor(t, spoiled, F0, 1e-6, 2e-6)
    late = t.copy()
    late[300] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        gain_db(late, v, v, F0, 1e-6, 2e-6)
    backwards = t.copy()
    backwards[400], backwards[401] = t[401], t[400]
    with pytest.raises(MeasurementError, match="backwards"):
        phasor(backwards, v, F0, 1e-6, 2e-6)
    with pytest.raises(MeasurementError, match="backwards"):
        on_grid(backwards, v, np.linspace(1e-6, 2e-6, 11))
    with pytest.raises(MeasurementError, match="equal"):
        phasor(t, v[:-1], F0, 1e-6, 2e-6)


# resampling and the echo difference

def test_on_grid_follows_the_record_and_keeps_the_later_repeat():
    t = uneven_time(5e-6)
    grid = np.arange(1e-6, 4e-6, 1e-9)
    assert on_grid(t, sine(t, 1.0), grid) == pytest.approx(sine(grid, 1.0), abs=1e-6)

    # a repeated time point holds a step, and the value after it stands
    repeated = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0])
    stepped = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert on_grid(repeated, stepped, np.array([2.0, 4.0])) == pytest.approx([1.0, 1.0])

    with pytest.raises(MeasurementError, match="outside"):
        on_grid(t, sine(t, 1.0), np.arange(4e-6, 6e-6, 1e-9))


def test_echo_difference_cancels_the_burst():
    # 1 V burst to 5 us, 2 mV echo all through the second run, gain 10, each run on its own grid
    stop = 12e-6
    burst_time = uneven_time(stop, seed=2)
    echo_time = uneven_time(stop, seed=3)
    burst_vid = sine(burst_time, 1.0) * envelope(burst_time)
    echo_vid = sine(echo_time, 1.0) * envelope(echo_time) + sine(echo_time, 2e-3, phase=0.8)
    burst = (burst_time, 10 * burst_vid, burst_vid)
    echo = (echo_time, 10 * echo_vid, echo_vid)

    grid, vod, vid = echo_difference(burst, echo, 1e-9)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(stop, abs=1e-9)

    # inside the burst and after it
    for start in (1e-6, 6e-6):
        level = abs(phasor(grid, vid, F0, start, start + 3e-6))
        assert 20 * np.log10(level / 2e-3) == pytest.approx(0.0, abs=0.05)
        assert gain_db(grid, vod, vid, F0, start, start + 3e-6) == pytest.approx(20.0, abs=0.05)

    # without the burst-only run the burst would swamp the echo
    assert abs(phasor(echo_time, echo_vid, F0, 1e-6, 4e-6)) > 0.9


def test_echo_difference_needs_a_common_span():
    early = uneven_time(2e-6)
    late = early + 3e-6
    with pytest.raises(MeasurementError, match="common span"):
        echo_difference((early, early, early), (late, late, late), 1e-9)


# gain track and recovery

def stepped_gain(t, when, low_db=-30.0, settled_db=20.0):
    """Linear gain of a path that is low_db until when and settled_db afterwards."""
    return np.where(t < when, 10 ** (low_db / 20), 10 ** (settled_db / 20))


def test_gain_track_follows_a_step():
    t = np.arange(0, 20e-6, 2e-9)
    vid = sine(t, 2e-3)
    vod = stepped_gain(t, 8.25e-6) * vid

    ends, gains = gain_track(t, vod, vid, F0, 5e-6, 19e-6)
    assert ends[0] == pytest.approx(6e-6) and ends[-1] == pytest.approx(19e-6)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, PERIOD))
    assert gains[ends < 8.25e-6] == pytest.approx(-30.0, abs=1e-3)
    assert gains[ends >= 8.25e-6 + 2 * PERIOD] == pytest.approx(20.0, abs=1e-3)

    # the last window that still sees the low gain ends at 9.0 us
    assert recovery_time(ends, gains, 20.0, 0.5, 5e-6) == pytest.approx(4e-6)

    with pytest.raises(MeasurementError, match="shorter"):
        gain_track(t, vod, vid, F0, 5e-6, 5.9e-6)


def test_recovery_time_from_a_step():
    ends = 5e-6 + np.arange(1, 41) * 0.5e-6
    gains = np.where(ends <= 9e-6, -30.0, 20.0)

    assert recovery_time(ends, gains, 20.0, 0.5, 5e-6) == pytest.approx(4e-6)
    assert recovery_time(ends, gains + 0.4, 20.0, 0.5, 5e-6) == pytest.approx(4e-6)
    assert recovery_time(ends, np.where(ends <= 12e-6, 21.0, 20.0), 20.0, 0.5, 5e-6) == pytest.approx(7e-6)


@pytest.mark.parametrize("order", ["early stretch, late dip", "early dip, late stretch"])
def test_recovery_time_takes_the_last_window_outside(order):
    # windows end every 0.5 us from 5.5 us, index 15 at 13 us
    ends = 5e-6 + np.arange(1, 41) * 0.5e-6
    gains = np.full(ends.size, 20.0)
    if order == "early stretch, late dip":
        gains[:8] = -30.0
        gains[15] = 19.0
    else:
        gains[3] = 19.0
        gains[9:16] = -30.0

    assert ends[15] == pytest.approx(13e-6)
    assert recovery_time(ends, gains, 20.0, 0.5, 5e-6) == pytest.approx(8e-6)


def test_recovery_time_when_nothing_is_outside():
    ends = 5e-6 + np.arange(2, 41) * 0.5e-6
    gains = np.full(ends.size, 20.2)

    # the first window is the earliest the track can vouch for
    assert recovery_time(ends, gains, 20.0, 0.5, 5e-6) == pytest.approx(1e-6)
    assert recovery_time(ends, gains, 20.0, 0.5, 7e-6) == 0.0


def test_recovery_time_still_outside_at_the_end_raises():
    ends = 5e-6 + np.arange(1, 41) * 0.5e-6
    gains = np.where(ends <= 9e-6, -30.0, 20.0)
    gains[-1] = 19.3

    with pytest.raises(MeasurementError, match="still"):
        recovery_time(ends, gains, 20.0, 0.5, 5e-6)
    with pytest.raises(MeasurementError, match="empty"):
        recovery_time([], [], 20.0, 0.5, 5e-6)
    with pytest.raises(MeasurementError, match="non-finite"):
        recovery_time(ends, np.where(ends <= 9e-6, np.nan, 20.0), 20.0, 0.5, 5e-6)


# baseline of the output after the burst


def decaying_offset(t, size, release=5e-6, tau=4e-6):
    """A carrier on an offset that decays after release, as the burst-only output after a driven burst."""
    offset = np.where(t > release, size * np.exp(-(t - release) / tau), size)
    return sine(t, 0.3) + offset


def test_baseline_reads_the_offset_under_the_carrier():
    t = uneven_time(31e-6)
    vod = decaying_offset(t, 0.1)

    # the worst window is the first one, from 15 us; its mean is the decay averaged over one period
    value, end = baseline(t, vod, F0, 15e-6, 31e-6, 1e-9)
    expected = 0.1 * 4e-6 * F0 * (np.exp(-10e-6 / 4e-6) - np.exp(-10.5e-6 / 4e-6))
    assert value == pytest.approx(expected, rel=1e-3)
    assert end == pytest.approx(15.5e-6)


def test_baseline_catches_a_factor_two_and_keeps_the_sign():
    t = uneven_time(31e-6)
    one, _ = baseline(t, decaying_offset(t, 0.1), F0, 15e-6, 31e-6, 1e-9)
    two, _ = baseline(t, decaying_offset(t, 0.2), F0, 15e-6, 31e-6, 1e-9)
    negative, _ = baseline(t, decaying_offset(t, -0.1), F0, 15e-6, 31e-6, 1e-9)
    assert two == pytest.approx(2 * one, rel=1e-3)
    assert negative == pytest.approx(-one, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_baseline_takes_the_largest_magnitude_of_either_sign(sign):
    t = uneven_time(31e-6)
    # a small offset one way early on, a larger one the other way late in the record
    late = np.interp(t, [0, 24e-6, 25e-6, 27e-6, 28e-6, 31e-6], [0, 0, 1, 1, 0, 0])
    early = np.interp(t, [0, 16e-6, 17e-6, 19e-6, 20e-6, 31e-6], [0, 0, 1, 1, 0, 0])
    vod = sine(t, 0.3) + sign * (0.05 * early - 0.08 * late)

    value, end = baseline(t, vod, F0, 15e-6, 31e-6, 1e-9)
    assert value == pytest.approx(-sign * 0.08, rel=1e-3)
    assert 25.5e-6 <= end <= 27e-6


def test_baseline_of_a_carrier_alone_is_near_zero():
    t = uneven_time(31e-6)
    value, _ = baseline(t, sine(t, 0.5, phase=0.7), F0, 15e-6, 31e-6, 1e-9)
    assert abs(value) < 1e-5


def test_baseline_of_bad_input_raises():
    t = uneven_time(31e-6)
    vod = sine(t, 0.3)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        baseline(t, vod, F0, 15e-6, 15.2e-6, 1e-9)
    with pytest.raises(MeasurementError, match="does not divide"):
        baseline(t, vod, F0, 15e-6, 31e-6, 1e-7)
    with pytest.raises(MeasurementError, match="outside the record"):
        baseline(t, vod, F0, 15e-6, 40e-6, 1e-9)
    with pytest.raises(MeasurementError, match="non-finite"):
        baseline(t, np.where(t > 20e-6, np.nan, vod), F0, 15e-6, 31e-6, 1e-9)
    with pytest.raises(MeasurementError, match="equal"):
        baseline(t, vod[:-1], F0, 15e-6, 31e-6, 1e-9)
