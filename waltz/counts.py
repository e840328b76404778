"""Prescaler counts from {wraps, res} snapshots, and band hold margins."""

import math
import numbers

from ._validate import positive

SNAPSHOT_MODULUS = 1024
RES_MAX = 15
WRAPS_MAX = 63
PRESCALE = 4


def snapshot(wraps, res) -> int:
    """10-bit snapshot {wraps[5:0], res[3:0]} as an integer."""
    wraps = _as_int(wraps, "wraps")
    res = _as_int(res, "res")
    if not 0 <= res <= RES_MAX:
        raise ValueError(f"res must be 0 to {RES_MAX}, got {res}")
    if not 0 <= wraps <= WRAPS_MAX:
        raise ValueError(f"wraps must be 0 to {WRAPS_MAX}, got {wraps}")
    return wraps * (RES_MAX + 1) + res


def count(start, end) -> int:
    """Count in VCO/4 periods, (end - start) mod 1024; each snapshot is (wraps, res) or an integer."""
    return (_as_snapshot(end, "end") - _as_snapshot(start, "start")) % SNAPSHOT_MODULUS


def expected_count(frequency_hz: float, window_s: float) -> float:
    """Count that a VCO at frequency_hz gives over window_s."""
    positive(frequency_hz=frequency_hz, window_s=window_s)
    return frequency_hz * window_s / PRESCALE


def hold_margin_mhz(f_low_hz: float, f_high_hz: float, target_hz: float) -> float:
    """Margin in MHz by which a band, f_low_hz at 0.3 V and f_high_hz at 1.2 V, holds target_hz."""
    positive(f_low_hz=f_low_hz, f_high_hz=f_high_hz, target_hz=target_hz)
    if f_high_hz <= f_low_hz:
        raise ValueError(
            f"band frequency must rise with vtune: {f_low_hz:g} Hz at 0.3 V, "
            f"{f_high_hz:g} Hz at 1.2 V"
        )
    return min(target_hz - f_low_hz, f_high_hz - target_hz) / 1e6


def _as_snapshot(value, name) -> int:
    if isinstance(value, tuple | list):
        if len(value) != 2:
            raise ValueError(f"{name} snapshot must be (wraps, res), got {value!r}")
        return snapshot(*value)
    value = _as_int(value, name)
    if not 0 <= value < SNAPSHOT_MODULUS:
        raise ValueError(f"{name} snapshot must be 0 to {SNAPSHOT_MODULUS - 1}, got {value}")
    return value


def _as_int(value, name) -> int:
    if isinstance(value, bool):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if isinstance(value, numbers.Integral):
        return int(value)
    if isinstance(value, numbers.Real) and math.isfinite(value) and float(value).is_integer():
        return int(value)
    raise ValueError(f"{name} must be an integer, got {value!r}")

