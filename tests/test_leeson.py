import math

import numpy as np
import pytest

from waltz.leeson import (leeson_dbc_hz, noise_factor_from_db, q_from_bandwidth,
                          q_from_phase_slope, tank_signal_power_w)

TYPICAL = dict(f0_hz=26e9, q_loaded=9.0, p_sig_w=1e-3, noise_factor=6.309573, temperature_k=300.0)


def test_leeson_hand_value():
    assert leeson_dbc_hz(10e6, **TYPICAL) == pytest.approx(-119.623, abs=0.01)
    assert leeson_dbc_hz(10e6, **TYPICAL, flicker_corner_hz=1e6) == pytest.approx(-119.210, abs=0.01)
    assert leeson_dbc_hz(1e6, f0_hz=1e9, q_loaded=10.0, p_sig_w=1e-3, noise_factor=1.0,
                         temperature_k=290.0) == pytest.approx(-136.984, abs=0.01)


def test_leeson_scaling():
    base = leeson_dbc_hz(10e6, **TYPICAL)
    assert leeson_dbc_hz(10e6, **(TYPICAL | {"q_loaded": 18.0})) - base == pytest.approx(-6.020, abs=0.01)
    assert leeson_dbc_hz(10e6, **(TYPICAL | {"p_sig_w": 2e-3})) - base == pytest.approx(-3.010, abs=0.01)


def test_noise_factor_and_power():
    assert noise_factor_from_db(8.0) == pytest.approx(6.3096, abs=1e-4)
    assert tank_signal_power_w(0.6, 180.0) == pytest.approx(1.0e-3, rel=1e-12)


@pytest.mark.parametrize("name, value", [
    ("offset_hz", 0.0), ("f0_hz", -26e9), ("q_loaded", float("nan")), ("p_sig_w", float("inf")),
    ("temperature_k", 0.0), ("flicker_corner_hz", -1.0),
])
def test_leeson_rejects(name, value):
    arguments = {"offset_hz": 10e6, **TYPICAL, name: value}
    with pytest.raises(ValueError, match=name):
        leeson_dbc_hz(**arguments)


def test_noise_factor_is_linear():
    with pytest.raises(ValueError, match="linear"):
        leeson_dbc_hz(10e6, **(TYPICAL | {"noise_factor": 0.5}))


def parallel_rlc(freq_hz):
    omega = 2 * np.pi * freq_hz
    return 1.0 / (1.0 / 1000.0 + 1j * omega * 1e-12 + 1.0 / (1j * omega * 1e-9))


def test_q_from_bandwidth():
    freq = np.linspace(4e9, 6e9, 2001)
    q, f0, bandwidth = q_from_bandwidth(freq, parallel_rlc(freq))
    assert q == pytest.approx(31.6228, rel=1e-3)
    assert f0 == pytest.approx(5.03292e9, rel=1e-5)
    assert bandwidth == pytest.approx(159.155e6, rel=1e-3)


def test_q_from_bandwidth_takes_magnitude_on_uneven_sweep():
    freq = np.sort(np.concatenate((np.linspace(4e9, 6e9, 701), [5.0329e9, 4.95e9])))
    q, _, _ = q_from_bandwidth(freq, np.abs(parallel_rlc(freq)))
    assert q == pytest.approx(31.6228, rel=3e-3)


def test_q_from_phase_slope():
    freq = np.linspace(4e9, 6e9, 2001)
    q, f0 = q_from_phase_slope(freq, parallel_rlc(freq))
    assert q == pytest.approx(31.6228, rel=1e-3)
    assert f0 == pytest.approx(5.03292e9, rel=1e-5)


def test_q_sweep_errors():
    narrow = np.linspace(5.0e9, 5.06e9, 61)
    with pytest.raises(ValueError, match="-3 dB"):
        q_from_bandwidth(narrow, parallel_rlc(narrow))
    low = np.linspace(1e9, 4e9, 301)
    with pytest.raises(ValueError, match="sweep edge"):
        q_from_bandwidth(low, parallel_rlc(low))
    with pytest.raises(ValueError, match="never crosses zero"):
        q_from_phase_slope(low, parallel_rlc(low))
    with pytest.raises(ValueError, match="complex"):
        q_from_phase_slope(narrow, np.abs(parallel_rlc(narrow)))
    with pytest.raises(ValueError, match="increase strictly"):
        q_from_bandwidth(narrow[::-1], parallel_rlc(narrow[::-1]))
