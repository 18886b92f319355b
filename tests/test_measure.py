# =============================================================================
# test_measure.py  tone, distortion, average and gain figures
# =============================================================================

import math

import numpy as np
import pytest

from lowbq.measure import MeasureError, average, gain_db, thd_dbc, tone

TONE_HZ = 50e3
START = 20e-6
STOP = 60e-6


def record(amplitudes, step=5e-9, stop=STOP, jitter=0.3):
    """A sum of harmonics on an uneven time grid, as ngspice writes it."""
    count = int(stop / step)
    uneven = np.random.default_rng(5).uniform(1 - jitter, 1 + jitter, count)
    time = np.concatenate([[0.0], np.cumsum(uneven) * stop / np.sum(uneven)])
    value = 0.9 + sum(size * np.sin(2 * math.pi * order * TONE_HZ * time + 0.4 * order)
                      for order, size in amplitudes.items())
    return time, value


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_tone_amplitude_is_the_peak():
    time, value = record({1: 0.1, 3: 0.001})
    assert tone(time, value, TONE_HZ, START, STOP) == pytest.approx(0.1, rel=1e-4)
    assert tone(time, value, 3 * TONE_HZ, START, STOP) == pytest.approx(0.001, rel=1e-3)


def test_thd_of_one_percent_third_harmonic_is_minus_40_dbc():
    time, value = record({1: 0.1, 3: 0.001})
    assert thd_dbc(time, value, TONE_HZ, START, STOP) == pytest.approx(-40.0, abs=0.02)


def test_thd_adds_harmonics_in_power():
    time, value = record({1: 0.1, 2: 0.001, 3: 0.001})
    assert thd_dbc(time, value, TONE_HZ, START, STOP) == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.02)


def test_clean_sine_gives_no_distortion():
    time, value = record({1: 0.1})
    assert thd_dbc(time, value, TONE_HZ, START, STOP) < -90


def test_average_of_a_step():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 5e-6, 0.0, 2e-4)
    assert average(time, value, 6e-6, 10e-6) == pytest.approx(2e-4, rel=1e-9)
    assert average(time, value, 0, 10e-6) == pytest.approx(1e-4, rel=2e-3)


def test_gain_at_f0_of_a_butterworth_is_minus_3_db():
    frequency = 1e4 * 10 ** (np.arange(301) / 100)
    s = 1j * frequency / 1e6
    response = 1 / (s * s + math.sqrt(2) * s + 1)
    assert gain_db(frequency, response, 1e6) == pytest.approx(-3.0103, abs=1e-3)
    assert gain_db(frequency, 0.5 * response, 1e6) == pytest.approx(-3.0103, abs=1e-3)
    assert gain_db(frequency, response, 2e6) == pytest.approx(-12.30, abs=0.01)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_window_of_broken_periods_fails():
    time, value = record({1: 0.1})
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, value, TONE_HZ, START, STOP - 3e-6)


def test_window_outside_record_fails():
    time, value = record({1: 0.1}, stop=40e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        thd_dbc(time, value, TONE_HZ, START, STOP)


def test_not_finite_waveform_fails():
    time, value = record({1: 0.1})
    value[100] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        tone(time, value, TONE_HZ, START, STOP)


def test_vectors_of_unequal_length_fail():
    time, value = record({1: 0.1})
    with pytest.raises(MeasureError, match="differ in length"):
        tone(time, value[:-1], TONE_HZ, START, STOP)


def test_gain_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_db(frequency, np.ones(31), 2e6)
