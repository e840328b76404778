"""Datasheet plots from the runs of a sign-off (make plots)."""

import sys
from pathlib import Path

import numpy as np

from .bands import KVCO_SPAN_V, VTUNE_POINTS
from .pnoise_post import leeson_at, leeson_inputs
from .tune_post import BANDS, band_table, tune_points
from .waveform import read_wrdata

TUNE_CORNERS = ("tt", "lowf_hot", "highf_cold")
KVCO_CORNERS = ("tt", "ss_cold", "ff_hot", "lowf_hot", "highf_cold")
PNOISE_CORNER = ("tt", 27.0)
STARTUP_CORNER = "ss_cold"
CAL_CORNER = "tt"
# the sweep's first target, 24.5 GHz, with its reads at 0.3 and 1.2 V
FIRST_CALIBRATION_NS = 640.0
WIDTH_IN = 6.4
HEIGHT_IN = 3.6
DPI = 100


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def tuning_curves(spec: Path, out: Path, run: str) -> None:
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, len(TUNE_CORNERS), figsize=(WIDTH_IN * 1.5, HEIGHT_IN), sharey=True)
    for axis, corner in zip(axes, TUNE_CORNERS):
        table = band_table(tune_points(spec / "tune" / corner / "run.log"))
        for band in range(BANDS):
            axis.plot(VTUNE_POINTS, table[band], marker=".", linewidth=1)
            axis.annotate(str(band), (VTUNE_POINTS[-1], table[band][-1]), fontsize=6,
                          xytext=(2, 0), textcoords="offset points", va="center")
        axis.axhspan(24.0, 28.0, color="0.92", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"Frequency against vtune, every band (tune bench, extracted tank, run of {run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "plot_tuning.png", dpi=DPI)
    pyplot.close(figure)


def kvco_per_band(spec: Path, out: Path, run: str) -> None:
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    low, high = VTUNE_POINTS.index(0.4), VTUNE_POINTS.index(1.1)
    for corner in KVCO_CORNERS:
        table = band_table(tune_points(spec / "tune" / corner / "run.log"))
        kvco = [(table[band][high] - table[band][low]) / KVCO_SPAN_V for band in range(BANDS)]
        axis.plot(range(BANDS), kvco, marker="o", markersize=3, linewidth=1, label=corner)
    axis.axhline(1.2, color="k", linestyle="--", linewidth=0.8)
    axis.axhline(0.5, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("band")
    axis.set_ylabel("mean KVCO, 0.4 to 1.1 V (GHz/V)")
    axis.set_title(f"KVCO per band (tune bench, extracted tank, run of {run})", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "plot_kvco.png", dpi=DPI)
    pyplot.close(figure)


def phase_noise(spec: Path, out: Path, run: str) -> None:
    corner, temperature_c = PNOISE_CORNER
    inputs = leeson_inputs(spec / "pnoise" / corner)
    carrier, tank = inputs["carrier"], inputs["tank"]
    offsets = np.logspace(5, 8, 61)
    noise = [leeson_at(inputs, offset, temperature_c) for offset in offsets]
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.semilogx(offsets, noise, linewidth=1.2)
    axis.plot([10e6], [-110.0], marker="v", color="k")
    axis.annotate("limit at 10 MHz", (10e6, -110.0), xytext=(5, 5), textcoords="offset points", fontsize=7)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Leeson estimate at {corner}, {carrier / 1e9:.2f} GHz, loaded Q {tank['q']:.1f} "
                   f"(pnoise bench, run of {run})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "plot_phase_noise.png", dpi=DPI)
    pyplot.close(figure)


def startup_envelope(spec: Path, out: Path, run: str) -> None:
    wave = read_wrdata(spec / "startup" / STARTUP_CORNER / "startup.txt", required=["vd"])
    time_ns = wave.scale * 1e9
    swing = wave["vd"]

    # envelope: the largest magnitude in each 40 ps, about one period
    edges = np.arange(time_ns[0], time_ns[-1], 0.04)
    index = np.searchsorted(time_ns, edges)
    centres, peaks = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop > start:
            centres.append(float(np.mean(time_ns[start:stop])))
            peaks.append(float(np.max(np.abs(swing[start:stop]))))

    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.plot(time_ns, swing, linewidth=0.3, color="0.6")
    axis.plot(centres, peaks, linewidth=1.2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("v(bp) - v(bn) (V)")
    axis.set_title(f"Start-up at {STARTUP_CORNER}, lowest band (startup bench, extracted tank, run of {run})",
                   fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "plot_startup.png", dpi=DPI)
    pyplot.close(figure)


def calibration_trace(spec: Path, out: Path, run: str) -> None:
    wave = read_wrdata(spec / "cal_model" / CAL_CORNER / "trace.txt", required=["band", "fout"])
    first = wave.scale * 1e9 < FIRST_CALIBRATION_NS
    time_ns = wave.scale[first] * 1e9
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN * 1.3), sharex=True)
    upper.step(time_ns, wave["band"][first], where="post", linewidth=1.2)
    upper.set_ylabel("band")
    upper.set_ylim(-0.5, 15.5)
    upper.grid(alpha=0.3)
    lower.plot(time_ns, wave["fout"][first], linewidth=1.2)
    lower.set_ylabel("model frequency (GHz)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    upper.set_title(f"A calibration with 80 ns counts at {CAL_CORNER} (model, cal_model bench, run of {run})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "plot_calibration.png", dpi=DPI)
    pyplot.close(figure)


PLOTS = (tuning_curves, kvco_per_band, phase_noise, startup_envelope, calibration_trace)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m waltz.plots SPEC_FOLDER OUT_FOLDER RUN_NAME")
        return 2
    spec, out, run = Path(argv[0]), Path(argv[1]), argv[2]
    out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        plot(spec, out, run)
        print(f"{plot.__name__}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
