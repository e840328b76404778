import math
import numbers

import numpy as np


def positive(**named) -> None:
    for name, value in named.items():
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")


def non_negative(**named) -> None:
    for name, value in named.items():
        if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                or not math.isfinite(value) or value < 0):
            raise ValueError(f"{name} must be zero or positive and finite, got {value!r}")


def paired(scale, values, scale_name: str, minimum: int):
    """Two 1-D float arrays of equal length, finite, with at least minimum points."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise ValueError(f"{scale_name} {scale.shape} and values {values.shape} must be 1-D of equal length")
    if len(scale) < minimum:
        raise ValueError(f"need at least {minimum} points of {scale_name}")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError(f"{scale_name} or values contain non-finite samples")
    return scale, values
