"""Figures of the tune bench from its echoed points."""

import os
import sys
from pathlib import Path

from .bands import VTUNE_POINTS, band_figures
from .frequency import dbm_from_peak
from .runlog import read_rows

BANDS = 16
LOAD_OHM = 50.0


def tune_points(log) -> dict[tuple[int, float], tuple[float, ...]]:
    """{(band, vtune): (frequency, outp swing, outn swing, core current)} of every point."""
    points = {}
    for band, vtune, fosc, outp_pp, outn_pp, icore in read_rows(log, "tune_point", 6):
        points[(int(band), round(vtune, 3))] = (fosc, outp_pp, outn_pp, -icore)
    missing = [(band, vtune) for band in range(BANDS) for vtune in VTUNE_POINTS if (band, vtune) not in points]
    if missing:
        raise ValueError(f"{log}: no tune point for band, vtune {missing[:4]}")
    return points


def band_table(points) -> dict[int, list[float]]:
    """Frequencies in GHz of each band at VTUNE_POINTS, from tune_points."""
    return {band: [points[(band, vtune)][0] / 1e9 for vtune in VTUNE_POINTS] for band in range(BANDS)}


def tune_figures(log) -> dict[str, float]:
    points = tune_points(log)
    table = band_table(points)
    bands = band_figures(table)
    currents = [point[3] for point in points.values()]

    # output from the peak-to-peak swing, so harmonics read slightly high
    pout = min(dbm_from_peak(swing / 2, LOAD_OHM) for _, outp_pp, outn_pp, _ in points.values() for swing in (outp_pp, outn_pp))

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
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    for name, value in tune_figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
