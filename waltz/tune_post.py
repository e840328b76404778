"""Figures of the tune bench from its echoed points."""

from .bands import VTUNE_POINTS, band_figures
from .frequency import dbm_from_peak
from .runlog import read_tagged, run_post
from .soa import soa_figures

BANDS = 16
LOAD_OHM = 50.0

# columns after the tag: a settled point, one that never settled, one whose measures failed
POINT_TAGS = {"tune_point": 7, "tune_unsettled": 6, "tune_missing": 2}

# the same point run from its own operating point, against its stepped reading
STATIC_POINT = (15, 1.1)
STATIC_TAGS = {"tune_static": 3, "tune_static_unsettled": 4}


def tune_points(log) -> dict[tuple[int, float], tuple[float, ...]]:
    """{(band, vtune): (frequency, outp swing, outn swing, core current, tank pp)} of every point.

    A band that did not settle is run again, so the last line of each point counts."""
    last = {}
    for tag, values in read_tagged(log, POINT_TAGS):
        last[(int(values[0]), round(values[1], 3))] = (tag, values[2:])
    unsettled = [key for key, (tag, _) in last.items() if tag != "tune_point"]
    if unsettled:
        raise ValueError(f"{log}: no settled oscillation at band, vtune {sorted(unsettled)[:4]}")
    missing = [(band, vtune) for band in range(BANDS) for vtune in VTUNE_POINTS if (band, vtune) not in last]
    if missing:
        raise ValueError(f"{log}: no tune point for band, vtune {missing[:4]}")
    return {key: (fosc, outp_pp, outn_pp, -icore, tank_pp)
            for key, (_, (fosc, outp_pp, outn_pp, icore, tank_pp)) in last.items()}


def static_error_mhz(log, points) -> float:
    """Distance of the stepped reading of STATIC_POINT from the same point run from its own operating point."""
    tag, values = read_tagged(log, STATIC_TAGS)[-1]
    if tag != "tune_static" or (int(values[0]), round(values[1], 3)) != STATIC_POINT:
        raise ValueError(f"{log}: no settled static reading of band, vtune {STATIC_POINT}")
    return abs(points[STATIC_POINT][0] - values[2]) / 1e6


def curve_centre(row) -> float:
    """vtune at which a band reaches the mean of its 0.3 and 1.2 V frequencies (linear between points)."""
    target = (row[0] + row[-1]) / 2
    for (v1, f1), (v2, f2) in zip(zip(VTUNE_POINTS, row), zip(VTUNE_POINTS[1:], row[1:])):
        if f1 <= target <= f2 and f2 > f1:
            return v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    raise ValueError(f"tuning curve {row} does not rise through its mid frequency")


def band_table(points) -> dict[int, list[float]]:
    """Frequencies in GHz of each band at VTUNE_POINTS, from tune_points."""
    return {band: [points[(band, vtune)][0] / 1e9 for vtune in VTUNE_POINTS] for band in range(BANDS)}


def tune_figures(log) -> dict[str, float]:
    points = tune_points(log)
    table = band_table(points)
    bands = band_figures(table)
    currents = [point[3] for point in points.values()]
    centres = [curve_centre(row) for row in table.values()]

    # output from the peak-to-peak swing, so harmonics read slightly high
    pout = min(dbm_from_peak(swing / 2, LOAD_OHM) for _, outp_pp, outn_pp, _, _ in points.values() for swing in (outp_pp, outn_pp))

    # vtune of the steepest interval, in the median band
    middles = [(low + high) / 2 for low, high in zip(VTUNE_POINTS, VTUNE_POINTS[1:])]
    peaks = []
    for row in table.values():
        slopes = [(f2 - f1) / (v2 - v1) for f1, f2, v1, v2 in zip(row, row[1:], VTUNE_POINTS, VTUNE_POINTS[1:])]
        peaks.append(middles[slopes.index(max(slopes))])
    peaks.sort()

    return {
        "f_low_ghz": bands.f_low_ghz,
        "f_high_ghz": bands.f_high_ghz,
        "overlap_min_pct": bands.overlap_min_pct,
        "kvco_min_ghz_per_v": bands.kvco_min,
        "kvco_max_ghz_per_v": bands.kvco_max,
        "pout_min_dbm": pout,
        "half_span_margin_min_mhz": bands.half_span_margin_min_mhz,
        "span_minus_step_min_mhz": bands.span_minus_step_min_mhz,
        "kvco_peak_vtune_v": peaks[len(peaks) // 2],
        "core_current_min_ma": min(currents) * 1e3,
        "core_current_max_ma": max(currents) * 1e3,
        # per-side peak of the tank, from the differential peak-to-peak
        "tank_swing_min_v": min(point[4] for point in points.values()) / 4,
        "tank_swing_max_v": max(point[4] for point in points.values()) / 4,
        "cv_centre_min_v": min(centres),
        "cv_centre_max_v": max(centres),
        "static_step_error_mhz": static_error_mhz(log, points),
        **soa_figures(log),
    }


if __name__ == "__main__":
    run_post(tune_figures)
