"""Leeson phase noise estimate from the files of a pnoise bench run."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .frequency import amplitude, frequency
from .leeson import leeson_dbc_hz, q_from_bandwidth, q_from_phase_slope, tank_signal_power_w
from ._validate import paired
from .runlog import read_rows
from .waveform import read_wrdata

OFFSETS_HZ = {"l_10mhz_dbc": 10e6, "l_1mhz_dbc": 1e6}
FLOOR_BAND_HZ = (100e6, 1e9)
PHASE_SLOPE_TOLERANCE = 0.25
SETTLE_TOLERANCE = 0.05


def tank_figures(path) -> dict[str, float]:
    """Loaded Q, resonance and parallel resistance of the tank from its AC impedance."""
    sweep = read_wrdata(path, required=["z"])
    z = sweep["z"]
    if not np.iscomplexobj(z):
        raise ValueError(f"{path}: z is real; write the complex impedance")
    q, f0, _ = q_from_bandwidth(sweep.scale, z)
    q_phase, _ = q_from_phase_slope(sweep.scale, z)
    if abs(q_phase - q) > PHASE_SLOPE_TOLERANCE * q:
        raise ValueError(f"{path}: Q from bandwidth ({q:.3g}) and from phase slope ({q_phase:.3g}) disagree")
    return {"q": q, "q_phase": q_phase, "f0_hz": f0, "rp_ohm": float(np.max(np.abs(z)))}


def noise_factor(log) -> float:
    """Power ratio of the tank-referred noise with the core on to that of the tank alone."""
    rows = read_rows(log, "pnoise_density", 3)
    if len(rows) != 1:
        raise ValueError(f"{log}: {len(rows)} pnoise_density lines, expected one")
    _, core_on, core_off = rows[0]
    if core_on <= 0 or core_off <= 0:
        raise ValueError(f"{log}: noise densities must be positive, got {core_on:g} and {core_off:g}")
    return (core_on / core_off) ** 2


def oscillation(path) -> tuple[float, float]:
    """Differential peak amplitude and frequency over the last half of the saved transient."""
    wave = read_wrdata(path, required=["v(bp)", "v(bn)"])
    time = wave.scale
    differential = wave.differential("v(bp)", "v(bn)")
    middle = 0.5 * (time[0] + time[-1])
    early = amplitude(time, differential, time[0], middle)
    late = amplitude(time, differential, middle, time[-1])

    # a growing or dying oscillation would give a power that the bias does not hold
    if abs(late - early) > SETTLE_TOLERANCE * late:
        raise ValueError(f"{path}: amplitude moves from {early:.4g} V to {late:.4g} V; not settled")
    return late, frequency(time, differential, middle, time[-1])


def flicker_corner(freq_hz, density) -> float:
    """Highest frequency where the density is sqrt(2) times its white floor, or 0 without a corner."""
    freq_hz, density = paired(freq_hz, density, "frequency", 3)
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0 or np.any(density <= 0):
        raise ValueError("the baseband sweep needs rising positive frequencies and positive densities")
    band = (freq_hz >= FLOOR_BAND_HZ[0]) & (freq_hz <= FLOOR_BAND_HZ[1])
    if np.count_nonzero(band) < 2:
        raise ValueError(f"the baseband sweep must cover {FLOOR_BAND_HZ[0]:g} to {FLOOR_BAND_HZ[1]:g} Hz")

    threshold = math.sqrt(2.0) * float(np.median(density[band]))
    if density[0] < threshold:
        return 0.0
    first = int(np.nonzero(density < threshold)[0][0])
    last = first - 1

    # log-log interpolation across the threshold
    log_f = np.log(freq_hz[last:last + 2])
    log_s = np.log(density[last:last + 2])
    return float(np.exp(np.interp(math.log(threshold), log_s[::-1], log_f[::-1])))


def leeson_inputs(folder) -> dict:
    """Tank, noise factor, oscillation, flicker corner and signal power of a pnoise bench run."""
    folder = Path(folder)
    tank = tank_figures(folder / "tank_z.txt")
    v_peak, carrier = oscillation(folder / "oscillation.txt")
    baseband = read_wrdata(folder / "baseband.txt", required=["onoise_spectrum"])
    return {
        "tank": tank,
        "factor": noise_factor(folder / "run.log"),
        "v_peak": v_peak,
        "carrier": carrier,
        "corner": flicker_corner(baseband.scale, baseband["onoise_spectrum"]),
        "power": tank_signal_power_w(v_peak, tank["rp_ohm"]),
    }


def leeson_at(inputs: dict, offset_hz: float, temperature_c: float) -> float:
    return leeson_dbc_hz(offset_hz, inputs["carrier"], inputs["tank"]["q"], inputs["power"], inputs["factor"],
                         temperature_c + 273.15, inputs["corner"])


def pnoise_figures(folder, temperature_c: float) -> dict[str, float]:
    inputs = leeson_inputs(folder)
    tank, factor, v_peak, carrier, corner, power = (
        inputs[key] for key in ("tank", "factor", "v_peak", "carrier", "corner", "power"))

    figures = {name: leeson_at(inputs, offset, temperature_c) for name, offset in OFFSETS_HZ.items()}
    figures |= {
        "q_loaded": tank["q"],
        "q_phase_slope": tank["q_phase"],
        "noise_factor_db": 10.0 * math.log10(factor),
        "tank_power_dbm": 10.0 * math.log10(power / 1e-3),
        "flicker_corner_hz": corner,
        "f0_ghz": carrier / 1e9,
        "tank_f0_ghz": tank["f0_hz"] / 1e9,
        "tank_rp_ohm": tank["rp_ohm"],
        "amplitude_v": v_peak,
    }
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
    temperature_c = float(argv[1]) if len(argv) > 1 else float(os.environ["SIGNOFF_TEMP"])
    print("pnoise: Leeson estimate from AC tank Q, .noise and transient amplitude")
    for name, value in pnoise_figures(folder, temperature_c).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
