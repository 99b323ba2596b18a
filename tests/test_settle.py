import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.settle import settle_time, window_mean  # noqa: E402

TAU = 2e-6


def decay(amplitude=0.1, start=10e-6):
    """An error that steps to amplitude at start and decays with TAU; it enters a 10 mV band after TAU ln 10."""
    time = np.linspace(0, 60e-6, 60001)
    error = np.where(time < start, 0.0, amplitude * np.exp(-(time - start) / TAU))
    return time, error


# settling time

def test_settle_known_answer():
    time, error = decay()
    assert settle_time(time, error, 0.01, 10e-6, 60e-6) == pytest.approx(TAU * np.log(10), rel=1e-3)


def test_settle_twice_the_amplitude_takes_longer():
    time, error = decay(amplitude=0.2)
    assert settle_time(time, error, 0.01, 10e-6, 60e-6) == pytest.approx(TAU * np.log(20), rel=1e-3)


def test_settle_sign_does_not_matter():
    time, error = decay()
    assert settle_time(time, -error, 0.01, 10e-6, 60e-6) == pytest.approx(TAU * np.log(10), rel=1e-3)


def test_settle_is_measured_from_start():
    time, error = decay()
    assert settle_time(time, error, 0.01, 5e-6, 60e-6) == pytest.approx(5e-6 + TAU * np.log(10), rel=1e-3)


def test_settle_takes_the_last_excursion():
    time, error = decay()
    late = np.where((time > 40e-6) & (time < 41e-6), 0.05, error)
    assert settle_time(time, late, 0.01, 10e-6, 60e-6) == pytest.approx(31e-6, rel=1e-3)


def test_settle_inside_from_the_start_is_zero():
    time, error = decay(amplitude=0.005)
    assert settle_time(time, error, 0.01, 10e-6, 60e-6) == 0.0


def test_settle_never_settled_fails():
    time, error = decay()
    with pytest.raises(MeasurementError, match="still"):
        settle_time(time, error + 0.02, 0.01, 10e-6, 60e-6)


def test_settle_window_outside_record_fails():
    time, error = decay()
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, error, 0.01, 10e-6, 70e-6)


def test_settle_garbled_record_fails():
    time, error = decay()
    error[100] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(time, error, 0.01, 10e-6, 60e-6)


# window mean

def test_mean_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    values = 1e-6 + 0.5e-6 * np.sin(2 * np.pi * 1e6 * time)
    assert window_mean(time, values, 2e-6, 7e-6) == pytest.approx(1e-6, rel=1e-4)


def test_mean_of_a_ramp_takes_the_window_not_the_record():
    time = np.linspace(0, 10e-6, 1001)
    values = time * 1e6
    assert window_mean(time, values, 2e-6, 4e-6) == pytest.approx(3.0, rel=1e-6)
    assert window_mean(time, -values, 2e-6, 4e-6) == pytest.approx(-3.0, rel=1e-6)


def test_mean_window_outside_record_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        window_mean(time, time, 8e-6, 12e-6)
