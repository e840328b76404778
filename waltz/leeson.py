"""Leeson estimate of phase noise and the loaded tank Q it needs."""

import math

import numpy as np

from ._validate import non_negative, paired, positive

BOLTZMANN = 1.380649e-23


def leeson_dbc_hz(offset_hz: float, f0_hz: float, q_loaded: float, p_sig_w: float,
                  noise_factor: float, temperature_k: float, flicker_corner_hz: float = 0.0) -> float:
    """Single-sideband phase noise in dBc/Hz at offset_hz; noise_factor is linear."""
    positive(offset_hz=offset_hz, f0_hz=f0_hz, q_loaded=q_loaded, p_sig_w=p_sig_w,
             noise_factor=noise_factor, temperature_k=temperature_k)
    non_negative(flicker_corner_hz=flicker_corner_hz)
    if noise_factor < 1:
        raise ValueError(f"noise_factor is linear and at least 1, got {noise_factor!r}")

    floor = 2.0 * noise_factor * BOLTZMANN * temperature_k / p_sig_w
    tank = 1.0 + (f0_hz / (2.0 * q_loaded * offset_hz)) ** 2
    flicker = 1.0 + flicker_corner_hz / offset_hz
    return 10.0 * math.log10(floor * tank * flicker)


def noise_factor_from_db(noise_figure_db: float) -> float:
    non_negative(noise_figure_db=noise_figure_db)
    return 10.0 ** (noise_figure_db / 10.0)


def tank_signal_power_w(v_peak: float, r_parallel_ohm: float) -> float:
    """Signal power in the tank, v_peak^2 / (2 Rp), with Rp the tank resistance at resonance."""
    positive(v_peak=v_peak, r_parallel_ohm=r_parallel_ohm)
    return v_peak**2 / (2.0 * r_parallel_ohm)


def q_from_bandwidth(freq_hz, impedance) -> tuple[float, float, float]:
    """Q = f0 / BW from |Z| against frequency; returns (q, f0_hz, bandwidth_hz)."""
    freq_hz, magnitude = _sweep(freq_hz, np.abs(np.asarray(impedance)))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise ValueError(
            f"|Z| peaks at the sweep edge ({freq_hz[peak]:g} Hz); widen the AC sweep"
        )

    # Vertex of the parabola through the three samples at the peak
    f_left, f_mid, f_right = freq_hz[peak - 1:peak + 2]
    z_left, z_mid, z_right = magnitude[peak - 1:peak + 2]
    slope_left = (z_mid - z_left) / (f_mid - f_left)
    slope_right = (z_right - z_mid) / (f_right - f_mid)
    curvature = (slope_right - slope_left) / (f_right - f_left)
    f0, z_peak = f_mid, z_mid
    if curvature < 0:
        f0 = 0.5 * (f_left + f_mid) - slope_left / (2.0 * curvature)
        f0 = min(max(f0, f_left), f_right)
        z_peak = max(z_mid, _parabola(f_left, f_mid, f_right, z_left, z_mid, z_right, f0))
    half_power = z_peak / math.sqrt(2.0)

    # -3 dB points by linear interpolation
    below_left = np.nonzero(magnitude[:peak] < half_power)[0]
    below_right = np.nonzero(magnitude[peak + 1:] < half_power)[0]
    if len(below_left) == 0 or len(below_right) == 0:
        raise ValueError("the AC sweep does not reach both -3 dB points of |Z|; widen it")
    low = below_left[-1]
    high = peak + 1 + below_right[0]
    f_low = np.interp(half_power, magnitude[low:low + 2], freq_hz[low:low + 2])
    f_high = np.interp(half_power, magnitude[high - 1:high + 1][::-1], freq_hz[high - 1:high + 1][::-1])
    bandwidth = float(f_high - f_low)
    return float(f0) / bandwidth, float(f0), bandwidth


def q_from_phase_slope(freq_hz, impedance) -> tuple[float, float]:
    """Q = (f0/2)|dphi/df| at the phase zero nearest the |Z| peak; returns (q, f0_hz)."""
    impedance = np.asarray(impedance)
    if not np.iscomplexobj(impedance):
        raise ValueError("phase slope needs the complex impedance, not |Z|")
    freq_hz, phase = _sweep(freq_hz, np.unwrap(np.angle(impedance)))
    peak = int(np.argmax(np.abs(impedance)))

    sign_change = np.nonzero(np.sign(phase[:-1]) != np.sign(phase[1:]))[0]
    if len(sign_change) == 0:
        raise ValueError("the impedance phase never crosses zero in the AC sweep")
    index = sign_change[np.argmin(np.abs(sign_change - peak))]

    f_a, f_b = freq_hz[index], freq_hz[index + 1]
    phi_a, phi_b = phase[index], phase[index + 1]
    f0 = f_a - phi_a * (f_b - f_a) / (phi_b - phi_a)
    slope = (phi_b - phi_a) / (f_b - f_a)
    return float(0.5 * f0 * abs(slope)), float(f0)


def _parabola(f_left, f_mid, f_right, z_left, z_mid, z_right, f):
    return (z_left * (f - f_mid) * (f - f_right) / ((f_left - f_mid) * (f_left - f_right))
            + z_mid * (f - f_left) * (f - f_right) / ((f_mid - f_left) * (f_mid - f_right))
            + z_right * (f - f_left) * (f - f_mid) / ((f_right - f_left) * (f_right - f_mid)))


def _sweep(freq_hz, values):
    freq_hz, values = paired(freq_hz, values, "frequency", 3)
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise ValueError("AC frequencies must be positive and increase strictly")
    return freq_hz, values
