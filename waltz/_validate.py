import math
import numbers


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
