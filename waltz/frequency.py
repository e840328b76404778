"""Frequency, amplitude and output power of simulated oscillator waveforms."""

import math

import numpy as np

from ._validate import paired, positive

MIN_CROSSINGS = 3


def rising_crossings(time, values, t_start: float, t_stop: float, level: float = 0.0) -> np.ndarray:
    """Times where values rise through level inside [t_start, t_stop], linearly interpolated."""
    time, values = _window(time, values, t_start, t_stop)
    shifted = values - level
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, t_start: float, t_stop: float, level: float = 0.0,
              max_period_spread: float = 0.25) -> float:
    """Frequency in Hz from the mean period over the whole cycles between rising crossings."""
    crossings = rising_crossings(time, values, t_start, t_stop, level)
    if len(crossings) < MIN_CROSSINGS:
        raise ValueError(
            f"{len(crossings)} rising crossings of {level:g} between {t_start:g} s and "
            f"{t_stop:g} s; at least {MIN_CROSSINGS} are needed"
        )
    periods = np.diff(crossings)
    mean_period = (crossings[-1] - crossings[0]) / len(periods)

    # Chatter or a missed cycle gives one odd period, and the mean would hide it.
    spread = np.max(np.abs(periods - np.median(periods))) / np.median(periods)
    if spread > max_period_spread:
        raise ValueError(
            f"periods between {periods.min():.4g} s and {periods.max():.4g} s are irregular "
            f"(spread {spread:.0%}); check the window and the signal"
        )
    return 1.0 / mean_period


def amplitude(time, values, t_start: float, t_stop: float) -> float:
    """Peak amplitude, half of max minus min over the window."""
    _, values = _window(time, values, t_start, t_stop)
    return 0.5 * float(values.max() - values.min())


def dbm_from_peak(v_peak: float, r_ohm: float = 50.0) -> float:
    """Power in dBm of a sinusoid of peak voltage v_peak into r_ohm."""
    positive(v_peak=v_peak, r_ohm=r_ohm)
    return 10.0 * math.log10(v_peak**2 / (2.0 * r_ohm) / 1e-3)


def rms_ac(time, values, t_start: float, t_stop: float) -> float:
    """RMS without DC, over the whole cycles between the first and last rising midpoint crossings."""
    time, values = _window(time, values, t_start, t_stop)
    level = 0.5 * (values.max() + values.min())
    crossings = rising_crossings(time, values, time[0], time[-1], level)
    if len(crossings) < 2:
        raise ValueError(
            f"fewer than 2 rising crossings between {t_start:g} s and {t_stop:g} s; "
            "no whole cycle for the RMS"
        )
    time, values = _window(time, values, crossings[0], crossings[-1])

    # Integrate the piecewise-linear signal exactly.
    step = np.diff(time)
    first, second = values[:-1], values[1:]
    duration = time[-1] - time[0]
    mean = np.sum(step * (first + second) / 2.0) / duration
    mean_square = np.sum(step * (first**2 + first * second + second**2) / 3.0) / duration
    return math.sqrt(max(mean_square - mean**2, 0.0))


def dbm_from_waveform(time, values, t_start: float, t_stop: float, r_ohm: float = 50.0) -> float:
    """Power in dBm into r_ohm from the RMS of the waveform after removing DC."""
    positive(r_ohm=r_ohm)
    rms = rms_ac(time, values, t_start, t_stop)
    positive(rms=rms)
    return 10.0 * math.log10(rms**2 / r_ohm / 1e-3)


def _window(time, values, t_start, t_stop):
    time, values = paired(time, values, "time", 2)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if time[-1] <= time[0]:
        raise ValueError("time does not advance")
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_start >= t_stop:
        raise ValueError(f"window ({t_start:g}, {t_stop:g}) must be finite with t_start < t_stop")

    # Allow rounding at the ends of the data.
    slack = 1e-9 * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise ValueError(
            f"window ({t_start:g}, {t_stop:g}) s lies outside the data ({time[0]:g}, {time[-1]:g}) s"
        )
    t_start = max(t_start, time[0])
    t_stop = min(t_stop, time[-1])

    # Cut at the window edges by interpolation.
    inside = (time > t_start) & (time < t_stop)
    edges = np.interp([t_start, t_stop], time, values)
    cut_time = np.concatenate(([t_start], time[inside], [t_stop]))
    cut_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return cut_time, cut_values

