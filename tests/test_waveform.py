import numpy as np
import pytest

from measure import waveform

# EDGES

def test_crossings_of_a_sine_rise_and_fall_where_expected():
    time = np.linspace(0, 2e-6, 20001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    rising = waveform.crossings(time, wave, 0.5, 1)
    falling = waveform.crossings(time, wave, 0.5, -1)
    assert rising == pytest.approx([1e-6 / 12, 1e-6 + 1e-6 / 12], abs=1e-10)
    assert falling == pytest.approx([5e-6 / 12, 1e-6 + 5e-6 / 12], abs=1e-10)


def test_crossings_reject_a_bad_direction_and_unequal_lengths():
    with pytest.raises(waveform.MeasureError):
        waveform.crossings([0, 1], [0, 1], 0.5, 0)
    with pytest.raises(waveform.MeasureError):
        waveform.crossings([0, 1, 2], [0, 1], 0.5, 1)

# AVERAGES

def test_mean_of_a_ramp_on_uneven_steps():
    time = np.array([0, 0.1, 0.5, 0.55, 2.0])
    assert waveform.mean(time, 3 * time, 0.2, 1.8) == pytest.approx(3.0)


def test_mean_fails_outside_the_record():
    with pytest.raises(waveform.MeasureError):
        waveform.mean([0, 1], [1, 1], 0.5, 1.5)


def test_peak_to_peak_of_a_sawtooth():
    time = np.linspace(0, 10, 1001)
    wave = 2.5 + 0.04 * ((time % 1) - 0.5)
    assert waveform.peak_to_peak(time, wave, 1, 9) == pytest.approx(0.04, rel=0.02)


def test_nan_samples_fail():
    with pytest.raises(waveform.MeasureError):
        waveform.mean([0, 1, 2], [0, np.nan, 1], 0, 2)

# SETTLING

def test_settle_time_of_a_step_is_the_share_of_the_window():
    time = np.linspace(0, 10e-6, 100001)
    wave = np.where(time > 2e-6, 2.5, 0.0)
    settled = waveform.settle_time(time, wave, 2e-6, 1e-6, 2.5, 0.02)
    assert settled == pytest.approx(0.98e-6, abs=0.03e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 40e-6, 400001)
    tau = 2e-6
    wave = 2.5 * (1 - np.exp(-time / tau))
    settled = waveform.settle_time(time, wave, 0.0, 1e-6, 2.5, 0.02)
    # The running mean over [t - 1 us, t] is within 2% once exp(-t/tau) (e^(w/tau) - 1) tau/w < 0.02.
    expected = tau * np.log(tau * (np.exp(1e-6 / tau) - 1) / 1e-6 / 0.02)
    assert settled == pytest.approx(expected, rel=0.01)


def test_settle_time_fails_when_the_end_is_outside_the_band():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time(time, time * 1e5, 0, 1e-6, 0.5, 0.02)

# BURSTS

def test_bursts_group_pulses_one_period_apart():
    period = 50e-9
    starts = [0, 50e-9, 300e-9, 600e-9, 650e-9, 700e-9]
    assert [len(group) for group in waveform.bursts(starts, period)] == [2, 1, 3]
    assert [len(group) for group in waveform.bursts(starts[::-1], period)] == [2, 1, 3]
