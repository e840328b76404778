"""Coverage, overlap, KVCO and margin figures from a per-band frequency table."""

import math
import numbers
from dataclasses import dataclass
from typing import Mapping, Sequence

VTUNE_POINTS = (0.3, 0.4, 0.75, 1.1, 1.2)
KVCO_SPAN_V = 1.1 - 0.4
COUNT_GUARD_MHZ = 125.0

LOW, KVCO_LOW, CENTRE, KVCO_HIGH, HIGH = range(5)


@dataclass(frozen=True)
class BandFigures:
    f_low_ghz: float
    f_high_ghz: float
    overlap_min_pct: float
    overlap_min_pair: tuple[int, int]
    kvco_ghz_per_v: dict[int, float]
    kvco_min: float
    kvco_max: float
    half_span_margin_min_mhz: float
    half_span_margin_band: int
    span_minus_step_min_mhz: float
    span_minus_step_band: int
    span_ghz: dict[int, float]
    half_margin_mhz: dict[int, float]


def check_table(table_ghz: Mapping[int, Sequence[float]]) -> dict[int, tuple[float, ...]]:
    """Validate a table of band code to frequencies in GHz at VTUNE_POINTS, sorted by code."""
    if not table_ghz:
        raise ValueError("band table is empty")
    checked = {}
    for code, row in table_ghz.items():
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code < 0:
            raise ValueError(f"band code must be a non-negative integer, got {code!r}")
        row = tuple(row)
        if len(row) != len(VTUNE_POINTS):
            raise ValueError(
                f"band {code}: {len(row)} frequencies, expected {len(VTUNE_POINTS)} "
                f"at vtune {VTUNE_POINTS} V"
            )
        for value in row:
            if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"band {code}: frequency {value!r} is not positive and finite")
        if not row[LOW] < row[CENTRE] < row[HIGH]:
            raise ValueError(
                f"band {code}: frequency must rise with vtune, got {row[LOW]}, {row[CENTRE]}, "
                f"{row[HIGH]} GHz at 0.3, 0.75, 1.2 V"
            )
        checked[int(code)] = row
    return dict(sorted(checked.items()))


def band_figures(table_ghz: Mapping[int, Sequence[float]]) -> BandFigures:
    """Figures of the tune bench; adjacent bands are consecutive codes."""
    table = check_table(table_ghz)
    codes = list(table)
    if len(codes) < 2:
        raise ValueError("overlap and step need at least two bands")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"band codes must be consecutive, got {codes}")

    kvco = {code: (row[KVCO_HIGH] - row[KVCO_LOW]) / KVCO_SPAN_V for code, row in table.items()}
    span = {code: row[HIGH] - row[LOW] for code, row in table.items()}

    # adjacent pairs
    overlap_pct = {}
    step = {}
    for lower_code, upper_code in zip(codes, codes[1:]):
        first, second = table[lower_code], table[upper_code]
        shared = min(first[HIGH], second[HIGH]) - max(first[LOW], second[LOW])
        wider = max(span[lower_code], span[upper_code])
        overlap_pct[lower_code, upper_code] = 100.0 * shared / wider
        step[lower_code, upper_code] = abs(first[CENTRE] - second[CENTRE])

    # Each half is held against the step on its own side, since the nearest pick
    # puts a target between two centres. An edge band uses its one neighbour.
    half_margin = {}
    span_minus_step = {}
    for position, code in enumerate(codes):
        row = table[code]
        neighbours = []
        if position > 0:
            neighbours.append(codes[position - 1])
        if position < len(codes) - 1:
            neighbours.append(codes[position + 1])
        steps = {other: step[min(code, other), max(code, other)] for other in neighbours}
        below = [other for other in neighbours if table[other][CENTRE] < row[CENTRE]]
        above = [other for other in neighbours if table[other][CENTRE] > row[CENTRE]]
        step_below = steps[below[0]] if below else max(steps.values())
        step_above = steps[above[0]] if above else max(steps.values())
        lower_half = row[CENTRE] - row[LOW]
        upper_half = row[HIGH] - row[CENTRE]
        half_margin[code] = 1000.0 * min(lower_half - step_below / 2.0,
                                         upper_half - step_above / 2.0) - COUNT_GUARD_MHZ
        span_minus_step[code] = 1000.0 * (span[code] - max(steps.values()))

    overlap_pair = min(overlap_pct, key=overlap_pct.get)
    half_band = min(half_margin, key=half_margin.get)
    span_band = min(span_minus_step, key=span_minus_step.get)
    return BandFigures(
        f_low_ghz=min(row[LOW] for row in table.values()),
        f_high_ghz=max(row[HIGH] for row in table.values()),
        overlap_min_pct=overlap_pct[overlap_pair],
        overlap_min_pair=overlap_pair,
        kvco_ghz_per_v=kvco,
        kvco_min=min(kvco.values()),
        kvco_max=max(kvco.values()),
        half_span_margin_min_mhz=half_margin[half_band],
        half_span_margin_band=half_band,
        span_minus_step_min_mhz=span_minus_step[span_band],
        span_minus_step_band=span_band,
        span_ghz=span,
        half_margin_mhz=half_margin,
    )


def nearest_band(table_ghz: Mapping[int, Sequence[float]], frequency_ghz: float) -> int:
    """Band whose frequency at 0.75 V is nearest frequency_ghz; the lower code wins a tie."""
    if (isinstance(frequency_ghz, bool) or not isinstance(frequency_ghz, numbers.Real)
            or not math.isfinite(frequency_ghz) or frequency_ghz <= 0):
        raise ValueError(f"frequency_ghz must be positive and finite, got {frequency_ghz!r}")
    table = check_table(table_ghz)
    return min(table, key=lambda code: (abs(table[code][CENTRE] - frequency_ghz), code))
