import numpy as np
import pytest

from waltz.frequency import (amplitude, dbm_from_peak, dbm_from_waveform, frequency,
                             rising_crossings, rms_ac)


def uneven_time(stop, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, size=int(2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_26ghz_uneven():
    time = uneven_time(2e-9, 1e-12)
    outp = 1.5 + 0.3 * np.sin(2 * np.pi * 26e9 * time)
    outn = 1.5 - 0.3 * np.sin(2 * np.pi * 26e9 * time)
    measured = frequency(time, outp - outn, 0.2e-9, 1.9e-9)
    assert measured == pytest.approx(26e9, rel=1e-4)


def test_crossings_are_rising_edges():
    time = np.linspace(0.0, 200e-12, 2001)
    values = np.sin(2 * np.pi * 25e9 * time)
    crossings = rising_crossings(time, values, 10e-12, 190e-12)
    np.testing.assert_allclose(crossings, [40e-12, 80e-12, 120e-12, 160e-12], atol=1e-16)


def test_level_for_single_ended():
    time = np.linspace(0.0, 1e-9, 5001)
    values = 1.2 + 0.4 * np.sin(2 * np.pi * 24e9 * time)
    assert frequency(time, values, 0.1e-9, 0.9e-9, level=1.2) == pytest.approx(24e9, rel=1e-6)


def test_too_few_crossings():
    time = np.linspace(0.0, 100e-12, 1001)
    values = np.sin(2 * np.pi * 26e9 * time)
    with pytest.raises(ValueError, match="2 rising crossings.*at least 3"):
        frequency(time, values, 0.0, 80e-12)


def test_chatter_is_loud():
    time = np.linspace(0.0, 1e-9, 10001)
    values = np.sin(2 * np.pi * 10e9 * time)
    values[(time > 0.52e-9) & (time < 0.525e-9)] = -0.5
    with pytest.raises(ValueError, match="irregular"):
        frequency(time, values, 0.0, 1e-9)


def test_window_outside_data():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError, match="outside the data"):
        frequency(time, np.sin(2 * np.pi * 26e9 * time), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="t_start < t_stop"):
        amplitude(time, time, 0.6e-9, 0.5e-9)


def test_amplitude_ignores_dc_and_window():
    time = np.linspace(0.0, 1e-9, 20001)
    values = 1.2 + 0.45 * np.sin(2 * np.pi * 26e9 * time)
    values[time < 0.1e-9] = 3.0
    assert amplitude(time, values, 0.2e-9, 0.8e-9) == pytest.approx(0.45, abs=1e-4)


def test_dbm_from_peak():
    assert dbm_from_peak(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_from_peak(0.2236068, 50.0) == pytest.approx(-3.0103, abs=1e-3)
    assert dbm_from_peak(1.0, 100.0) == pytest.approx(6.9897, abs=1e-3)
    with pytest.raises(ValueError, match="v_peak"):
        dbm_from_peak(0.0)


def test_dbm_from_waveform_removes_dc():
    time = uneven_time(1e-9, 0.25e-12, seed=3)
    values = 0.8 + 1.0 * np.sin(2 * np.pi * 26e9 * time + 0.3)
    assert rms_ac(time, values, 0.05e-9, 0.95e-9) == pytest.approx(0.70711, rel=5e-4)
    assert dbm_from_waveform(time, values, 0.05e-9, 0.95e-9, 50.0) == pytest.approx(10.0, abs=0.01)


def test_rms_of_square_wave():
    time = np.linspace(0.0, 1e-9, 100001)
    values = 0.3 + 0.5 * np.sign(np.sin(2 * np.pi * 10e9 * time + 0.1))
    assert dbm_from_waveform(time, values, 0.0, 1e-9, 50.0) == pytest.approx(6.9897, abs=0.01)


def test_shape_errors():
    with pytest.raises(ValueError, match="equal length"):
        frequency(np.arange(5.0), np.arange(4.0), 0.0, 3.0)
    with pytest.raises(ValueError, match="non-finite"):
        amplitude([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 2.0)
    with pytest.raises(ValueError, match="must not decrease"):
        amplitude([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 1.0)
