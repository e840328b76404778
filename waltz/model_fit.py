"""Fit of the behavioural model waltz_vco from runs of the blocks at one corner."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .frequency import rising_crossings

ROOT = Path(__file__).resolve().parents[1]

BANDS = 16
UNITS = 15
SECTIONS = ("main", "trim0", "trim1", "trim2", "trim3")
SECTION_KEYS = ("c0", "ch", "vh", "wh", "cl", "vl", "wl")
PARAM_NAMES = (
    ["lind", "cbase", "cfix"]
    + [f"cunit{i}" for i in range(UNITS)]
    + [f"{section}_{key}" for section in SECTIONS for key in SECTION_KEYS]
    + ["vpark", "aout", "vout_cm", "pn10m"]
)

VTUNE_CENTRE = 0.75
DRIVE_COMMON = 0.6
CV_POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.9, 1.0, 1.1, 1.2)

# Integration as in the tune bench. The core runs then carry the same 1 ps trapezoidal error
# as the transistor benches, and lind and cbase take it up.
STEP = 1e-12
CORE_STOP = 1.0e-9
CORE_READ = 0.4e-9
BLOCK_STOP = 0.8e-9
BLOCK_SAVE = 0.3e-9
BLOCK_PERIODS = 5
RETRY_STRETCH = 2.5

# Settling: the two halves of each reading must agree this closely. 0.5 fF at the emitters
# moves band 7 by about 6 MHz. The varactor's gate bias still creeps for a few ns under drive,
# about 1 fF in all, so a tighter bound only makes every run a long one.
FREQUENCY_SETTLED = 2e-4
CAPACITANCE_SETTLED = 0.5e-15

# First guess of each band's frequency for the small-signal pass; the large-signal runs use
# the frequency of the core run instead.
GUESS_TOP_HZ = 28.6e9
GUESS_STEP_HZ = 0.36e9

# Not fitted. The pnoise bench's Leeson estimate at 10 MHz lies between -126.6 and -119.5
# dBc/Hz over the corners, and the model's noise is recorded only.
PN10M_PLACEHOLDER = -120.0

# "singular matrix" is left out: ngspice prints it at operating points that gmin stepping then
# solves (at ff_hot and lowf_hot on the first run of every fit). An operating point that stays
# unsolved ends in "simulation(s) aborted", and a missing row fails its reader.
ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector",
    re.IGNORECASE | re.MULTILINE,
)


class FitError(RuntimeError):
    pass


def parked_count(band: int) -> int:
    return (band < 4) + (band < 8) + (band < 11) + (band < 14)


# Corner and ngspice

@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    vddd: float

    @classmethod
    def from_environment(cls) -> "Corner":
        def value(name):
            text = os.environ.get(name)
            if text is None or text == "":
                raise FitError(f"{name} is not set")
            return text

        return cls(
            name=value("SIGNOFF_CORNER"),
            header=Path(value("SIGNOFF_HEADER")),
            netlist=Path(value("SIGNOFF_NETLIST")),
            vddd=float(value("SIGNOFF_VDDD")),
        )


def spiceinit() -> str:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir: Path, name: str, deck: str) -> str:
    """Runs one deck in workdir and returns its log; raises on any sign of a failed run."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / f"{name}.sp").write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise FitError(f"{log_path}: ngspice exited with {result.returncode}")
    found = ERROR_PATTERN.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise FitError(f"{log_path}: {line}")
    return text


def top_deck(corner: Corner, title: str, circuit: str, control: list[str], preamble: tuple[str, ...] = (),
             appendix: tuple[str, ...] = ()) -> str:
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *preamble,
        f".include {ROOT / 'benches' / circuit}",
        *appendix,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap reltol=1e-3 klu",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def alter(values: dict) -> list[str]:
    """Source and element changes without a reset, which would reparse the kit each run."""
    return [f"alter {name} = {value:.9g}" for name, value in values.items()]


def park_sources(parked: int, vddd: float) -> dict:
    values = {}
    for k in range(4):
        values[f"vp{k}"] = vddd * (parked > k)
        values[f"vq{k}"] = vddd * (parked <= k)
    return values


def bank_sources(band: int, vddd: float) -> dict:
    values = {}
    for i in range(UNITS):
        values[f"vb{i}"] = vddd * (band > i)
        values[f"vc{i}"] = vddd * (band <= i)
    return values


def drive(amp: float, freq: float, sources: tuple[str, ...]) -> list[str]:
    lines = []
    for index, name in enumerate(sources):
        sign = 1 if index % 2 == 0 else -1
        lines.append(f"alter @{name}[sin] = [ {DRIVE_COMMON:.9g} {sign * amp / 2:.9g} {freq:.9g} ]")
    return lines


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise FitError(f"{path}: no data (the run wrote nothing)")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite samples")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table: dict, name: str, path: Path) -> np.ndarray:
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise FitError(f"{path}: no column {name} in {sorted(table)}")


# Waveform arithmetic

def fundamental(time, values, freq: float, t_stop: float, periods: int) -> complex:
    """Complex amplitude at freq over whole periods that end at t_stop (peak, cosine reference).

    The samples are integrated as they are: interpolating a 1 ps trace onto a finer grid would
    shrink a 26 GHz amplitude by 0.2 %.
    """
    t_start = t_stop - periods / freq
    if t_start < time[0] - 1e-15 or t_stop > time[-1] + 1e-15:
        raise FitError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the saved time")
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                              [np.interp(t_stop, time, values)]))
    weights = np.exp(-2j * np.pi * freq * grid)
    return complex(2.0 * np.trapezoid(samples * weights, grid) / (t_stop - t_start))


def trapezoidal_gain(freq: float, step: float) -> float:
    """Factor by which trapezoidal integration at a fixed step enlarges a capacitor's susceptance."""
    half = math.pi * freq * step
    return math.tan(half) / half


def halves_frequency(time, values, t_start: float, t_stop: float) -> tuple[float, float]:
    """Frequency over each half of the window, from whole periods between rising crossings."""
    middle = 0.5 * (t_start + t_stop)
    result = []
    for begin, end in ((t_start, middle), (middle, t_stop)):
        crossings = rising_crossings(time, values, begin, end)
        if len(crossings) < 3:
            raise FitError(f"{len(crossings)} rising crossings between {begin:.4g} and {end:.4g} s")
        result.append((len(crossings) - 1) / (crossings[-1] - crossings[0]))
    return result[0], result[1]


# Model equations

def smooth_section(v, c0, ch, vh, wh, cl, vl, wl):
    return (c0 + ch * 0.5 * (1 + np.tanh((vh - v) / wh))
            + cl * 0.5 * (1 + np.tanh((vl - v) / wl)))


def section_capacitance(params: dict, section: str, v: float) -> float:
    return float(smooth_section(v, *(params[f"{section}_{key}"] for key in SECTION_KEYS)))


def varactor_capacitance(params: dict, band: int, vtune: float) -> float:
    parked = parked_count(band)
    total = section_capacitance(params, "main", vtune)
    for k in range(4):
        total += section_capacitance(params, f"trim{k}", params["vpark"] if k < parked else vtune)
    return total


def emitter_capacitance(params: dict, band: int, vtune: float) -> float:
    bank = sum(params[f"cunit{i}"] for i in range(band))
    return params["cfix"] + bank + varactor_capacitance(params, band, vtune)


def tank_frequency(lind: float, cbase: float, ce):
    series = cbase * ce / (cbase + ce)
    return 1.0 / (2 * np.pi * np.sqrt(lind * series))


def model_frequency(params: dict, band: int, vtune: float) -> float:
    return float(tank_frequency(params["lind"], params["cbase"], emitter_capacitance(params, band, vtune)))


def emitter_for_frequency(lind: float, cbase: float, freq) -> np.ndarray:
    """Emitter capacitance that puts the tank on freq, the inverse of tank_frequency."""
    series = 1.0 / (lind * (2 * np.pi * np.asarray(freq, dtype=float)) ** 2)
    if np.any(series >= cbase):
        raise FitError("a frequency below the reach of cbase alone; the tank fit is off")
    return series * cbase / (cbase - series)


# Least squares

def levenberg_marquardt(residual, start, iterations: int = 200, tolerance: float = 1e-12):
    """Minimises |residual(x)|^2 from start; numerical Jacobian, fixed iteration bound."""
    x = np.asarray(start, dtype=float).copy()
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for index in range(len(x)):
            delta = 1e-7 * max(abs(x[index]), 1e-3)
            shifted = x.copy()
            shifted[index] += delta
            jacobian[:, index] = (residual(shifted) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = x + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break
        relative = (cost - cost_trial) / max(cost, 1e-300)
        x, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 10, 1e-12)
        if relative < tolerance:
            break
    return x, r


def fit_tank(ce_offsets, frequencies) -> tuple[float, float, float, np.ndarray]:
    """lind, cbase and cfix from frequencies measured with ce = cfix + offset; relative residuals."""
    offsets = np.asarray(ce_offsets, dtype=float)
    freq = np.asarray(frequencies, dtype=float)
    if len(offsets) < 4 or len(offsets) != len(freq):
        raise FitError("the tank fit needs at least four paired points")

    # Scaled so that each unknown is near 1: lind in 100 pH, the capacitances in pF.
    def residual(x):
        lind, cbase, cfix = x[0] * 1e-10, x[1] * 1e-12, x[2] * 1e-12
        if cbase <= 0 or lind <= 0 or np.any(cfix + offsets <= 0):
            return np.full(len(freq), 1e3)
        return tank_frequency(lind, cbase, cfix + offsets) / freq - 1.0

    # Start: lind from the highest point with a cbase of twice the largest load.
    cbase0 = 2.0 * offsets.max() * 1e12
    cfix0 = 0.1 * offsets.min() * 1e12
    best = None
    for scale in (1.0, 2.0, 4.0):
        cb = cbase0 * scale
        top = int(np.argmax(freq))
        ce = (cfix0 + offsets[top] * 1e12) * 1e-12
        series = cb * 1e-12 * ce / (cb * 1e-12 + ce)
        lind0 = 1.0 / (series * (2 * np.pi * freq[top]) ** 2) * 1e10
        x, r = levenberg_marquardt(residual, [lind0, cb, cfix0])
        if best is None or r @ r < best[1] @ best[1]:
            best = (x, r)
    x, r = best
    return x[0] * 1e-10, x[1] * 1e-12, x[2] * 1e-12, r


def fit_cv(vtune, capacitance, vgh: float, vgl: float) -> dict[str, float]:
    """c0, ch, vh, wh, cl, vl, wl of one smooth C-V from samples; 'h' is the upper step."""
    v = np.asarray(vtune, dtype=float)
    c = np.asarray(capacitance, dtype=float)
    if len(v) < 8:
        raise FitError("the C-V fit needs at least eight points")
    scale = float(np.ptp(c))
    if scale <= 0:
        raise FitError("the varactor's capacitance does not change with vtune")
    base = float(c.min())

    # Widths are fitted as logarithms, the step sizes and c0 as they come, all in units of the span.
    # A trial step of the search can throw a logarithm far out (math.exp overflowed at ff_hot
    # under the bank fault), so the widths are held between 1 mV and 10 V.
    def width(log_width):
        return math.exp(min(max(log_width, math.log(1e-3)), math.log(10.0)))

    def unpack(x):
        return (base + x[0] * scale, x[1] * scale, x[2], width(x[3]),
                x[4] * scale, x[5], width(x[6]))

    def residual(x):
        return (smooth_section(v, *unpack(x)) - c) / scale

    best = None
    for threshold in (0.40, 0.45, 0.50):
        start = [-0.05, 0.5, vgh - threshold, math.log(0.12), 0.5, vgl - threshold, math.log(0.12)]
        x, r = levenberg_marquardt(residual, start)
        if best is None or r @ r < best[1] @ best[1]:
            best = (x, r)
    c0, ch, vh, wh, cl, vl, wl = unpack(best[0])
    if vl > vh:
        ch, vh, wh, cl, vl, wl = cl, vl, wl, ch, vh, wh
    return {"c0": c0, "ch": ch, "vh": vh, "wh": wh, "cl": cl, "vl": vl, "wl": wl}


def split_sections(total: dict, shares: dict[str, float]) -> dict[str, float]:
    """Section parameters from the C-V of all sections together and each section's share."""
    if abs(sum(shares.values()) - 1.0) > 1e-6 or min(shares.values()) <= 0:
        raise FitError(f"section shares {shares} must be positive and add up to one")
    params = {}
    for section, share in shares.items():
        for key in SECTION_KEYS:
            value = total[key] * share if key in ("c0", "ch", "cl") else total[key]
            params[f"{section}_{key}"] = value
    return params


def place_bands(targets, varactor_at_centre) -> tuple[float, list[float]]:
    """cfix and the bank units that put every band's emitter capacitance on its target.

    targets[b] is the capacitance band b needs at vtune 0.75 V and varactor_at_centre[b] the
    model varactor's capacitance in that band there.
    """
    targets = np.asarray(targets, dtype=float)
    varactor = np.asarray(varactor_at_centre, dtype=float)
    if len(targets) != BANDS or len(varactor) != BANDS:
        raise FitError(f"need {BANDS} bands of targets and varactor values")
    rest = targets - varactor
    cfix = float(rest[0])
    units = [float(rest[i + 1] - rest[i]) for i in range(UNITS)]
    return cfix, units


# Runs

def bias_and_small_signal(corner: Corner, workdir: Path) -> dict:
    """Gate bias levels, and each band's bank and varactor admittance at vtune 0.75 V (AC)."""
    vddd = corner.vddd
    differential = {"vvp": 0.5, "vvn": -0.5, "vbp": 0.5, "vbn": -0.5}
    common = {name: 1.0 for name in differential}
    control = alter({"vtn": VTUNE_CENTRE, **bank_sources(0, vddd), **park_sources(4, vddd)})
    control += ["op", "let vgh_dc = v(vgh)", "let vgl_dc = v(vgl)", "let vpark_dc = v(vpark)",
                'echo "fit_bias $&vgh_dc $&vgl_dc $&vpark_dc"', "destroy all"]
    guesses = [GUESS_TOP_HZ - GUESS_STEP_HZ * band for band in range(BANDS)]
    for band, guess in enumerate(guesses):
        control += alter({**bank_sources(band, vddd), **park_sources(parked_count(band), vddd)})
        control += [f"alter {name} acmag = {value}" for name, value in differential.items()]
        control += [f"ac lin 1 {guess:.6g} {guess:.6g}",
                    "let yv = -(i(vvp)-i(vvn))/2", "let yb = -(i(vbp)-i(vbn))/2",
                    "let gv = real(yv)", "let bv = imag(yv)", "let gb = real(yb)", "let bb = imag(yb)",
                    f'echo "fit_dm {band} $&gv $&bv $&gb $&bb"', "destroy all"]
        control += [f"alter {name} acmag = {value}" for name, value in common.items()]
        control += [f"ac lin 1 {2 * guess:.6g} {2 * guess:.6g}",
                    "let yc = -(i(vvp)+i(vvn)+i(vbp)+i(vbn))/2", "let bc = imag(yc)",
                    f'echo "fit_cm {band} $&bc"', "destroy all"]

    # shares of the sections, from the small-signal span between 0.3 and 1.2 V with k sections parked
    control += [f"alter {name} acmag = {value}" for name, value in differential.items()]
    for parked in range(5):
        for vt in (0.3, 1.2):
            control += alter({"vtn": vt, **park_sources(parked, vddd)})
            control += ["ac lin 1 26e9 26e9", "let yv = -(i(vvp)-i(vvn))/2", "let bv = imag(yv)",
                        f'echo "fit_span {parked} {vt} $&bv"', "destroy all"]
    text = run_ngspice(workdir, "fit_small_signal",
                       top_deck(corner, "model fit: bias and small signal", "fit_blocks.sp", control))

    rows = tagged(text, "fit_dm", 5)
    cm_rows = tagged(text, "fit_cm", 2)
    bias = tagged(text, "fit_bias", 3)
    spans = tagged(text, "fit_span", 3)
    if len(rows) != BANDS or len(cm_rows) != BANDS or len(bias) != 1 or len(spans) != 10:
        raise FitError(f"{workdir / 'fit_small_signal.log'}: rows missing")
    result = {"vgh": bias[0][0], "vgl": bias[0][1], "vpark": bias[0][2], "bands": []}
    for (band, gv, bv, gb, bb), (_, bc), guess in zip(rows, cm_rows, guesses):
        omega = 2 * math.pi * guess
        result["bands"].append({
            "band": int(band), "freq_guess": guess,
            "c_var": bv / omega, "g_var": gv, "c_bank": bb / omega, "g_bank": gb,
            "c_ground": bc / (2 * omega),
        })
    span = {}
    for parked, vt, b in spans:
        span.setdefault(int(parked), {})[vt] = b / (2 * math.pi * 26e9)
    result["span"] = {parked: values[0.3] - values[1.2] for parked, values in span.items()}
    return result


def tagged(text: str, tag: str, columns: int) -> list[tuple[float, ...]]:
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != columns + 1:
                raise FitError(f"line '{line.strip()}' has {len(words) - 1} values, expected {columns}")
            try:
                rows.append(tuple(float(word) for word in words[1:]))
            except ValueError as error:
                raise FitError(f"line '{line.strip()}': {error}") from None
    return rows


def core_runs(corner: Corner, workdir: Path, loads: list[dict], stretch: float, name: str) -> list[dict]:
    """Frequency, emitter swing and output of the core with each ideal emitter load."""
    stop, read_from = CORE_STOP * stretch, (CORE_STOP - CORE_READ) * stretch
    control = ["save bp bn emp emn outp outn"]
    for index, load in enumerate(loads):
        control += alter({"cx": load["cx"], "rx": 1 / load["gx"], "cgp": load["cg"], "cgn": load["cg"],
                          **park_sources(parked_count(load["band"]), corner.vddd)})
        control += [f"tran {STEP:.3g} {stop:.4g} {read_from - 0.02e-9:.4g} {STEP:.3g}",
                    f"wrdata {name}_{index}.txt v(bp) v(bn) v(emp) v(emn) v(outp) v(outn)",
                    "destroy all"]
    run_ngspice(workdir, name, top_deck(corner, "model fit: core with ideal emitter loads", "fit_core.sp", control))

    results = []
    for index, load in enumerate(loads):
        path = workdir / f"{name}_{index}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        base = column(table, "v(bp)", path) - column(table, "v(bn)", path)
        first, second = halves_frequency(time, base, read_from, stop)
        settled = abs(first - second) < FREQUENCY_SETTLED * second
        freq = second
        periods = int((stop - read_from) * 0.5 * freq)
        emitter = column(table, "v(emp)", path) - column(table, "v(emn)", path)
        swing = abs(fundamental(time, emitter, freq, stop, periods))
        outp = column(table, "v(outp)", path)
        outn = column(table, "v(outn)", path)
        window = time >= stop - periods / freq
        results.append({
            "band": load["band"], "freq": freq, "freq_first": first, "settled": settled,
            "swing": swing,
            "aout": 0.5 * (abs(fundamental(time, outp, freq, stop, periods))
                           + abs(fundamental(time, outn, freq, stop, periods))),
            "vout_cm": float(np.mean(0.5 * (outp + outn)[window])),
        })
    return results


def block_runs(corner: Corner, workdir: Path, drives: list[dict], stretch: float, name: str,
               circuit: str) -> list[dict]:
    """Large-signal capacitance and conductance of the driven blocks, trapezoidal error removed."""
    stop, save = BLOCK_STOP * stretch, BLOCK_SAVE * stretch
    with_bank = circuit == "fit_blocks.sp"
    vectors = "v(vep) v(ven) i(vvp) i(vvn)" + (" i(vbp) i(vbn)" if with_bank else "")
    sources = ("vvp", "vvn", "vbp", "vbn") if with_bank else ("vvp", "vvn")
    control = [f"save v(vep) v(ven) {' '.join(f'i({name})' for name in sources)}"]
    for index, setting in enumerate(drives):
        values = {"vtn": setting["vt"], **park_sources(setting["parked"], corner.vddd)}
        if with_bank:
            values.update(bank_sources(setting["band"], corner.vddd))
        control += alter(values)
        control += drive(setting["amp"], setting["freq"], sources)
        control += [f"tran {STEP:.3g} {stop:.4g} {save:.4g} {STEP:.3g}",
                    f"wrdata {name}_{index}.txt {vectors}",
                    "destroy all"]
    run_ngspice(workdir, name, top_deck(corner, f"model fit: {circuit[:-3]} driven", circuit, control))

    results = []
    for index in range(len(drives)):
        path = workdir / f"{name}_{index}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        freq = drives[index]["freq"]
        omega = 2 * math.pi * freq
        step = float(np.median(np.diff(time)))
        gain = trapezoidal_gain(freq, step)
        voltage = column(table, "v(vep)", path) - column(table, "v(ven)", path)
        pairs = [("var", "i(vvp)", "i(vvn)")] + ([("bank", "i(vbp)", "i(vbn)")] if with_bank else [])
        entry = {"settled": True}
        for label, plus, minus in pairs:
            current = -(column(table, plus, path) - column(table, minus, path)) / 2
            readings = []
            for end in (stop - BLOCK_PERIODS / freq, stop):
                admittance = (fundamental(time, current, freq, end, BLOCK_PERIODS)
                              / fundamental(time, voltage, freq, end, BLOCK_PERIODS))
                readings.append(admittance)
            first, second = readings
            entry[f"c_{label}"] = second.imag / omega / gain
            entry[f"g_{label}"] = second.real
            if abs(first.imag - second.imag) / omega / gain > CAPACITANCE_SETTLED:
                entry["settled"] = False
        results.append(entry)
    return results


def with_retry(run, items, name: str):
    """Runs items; those not settled run again, every time 2.5 times as long; raises if still not."""
    results = run(items, 1.0, name)
    late = [index for index, result in enumerate(results) if not result["settled"]]
    if late:
        again = run([items[index] for index in late], RETRY_STRETCH, f"{name}_long")
        for index, result in zip(late, again):
            if not result["settled"]:
                raise FitError(f"{name}: run {index} has not settled after a run {RETRY_STRETCH} times as long")
            results[index] = result
    return results


# The fit

def fit_corner(workdir: Path) -> dict[str, float]:
    """Every parameter of waltz_vco at the corner of the environment, from runs in workdir.

    The core runs once a band with an ideal load across the emitters (the small-signal load of
    that band's bank and varactor), and gives the band's frequency and emitter swing. Bank and
    varactor are then driven alone at that swing and frequency. lind, cbase and cfix come from a
    least-squares fit of the frequency equation to the core runs, and cfix and the bank units
    then place every band at vtune 0.75 V on the emitter capacitance its core run asks for,
    moved by the large-signal reading. No run of the assembled VCO is used.
    """
    corner = Corner.from_environment()
    folder = Path(workdir) / "model_fit"
    record = {"corner": corner.name}

    # bias levels and small-signal loads
    small = bias_and_small_signal(corner, folder)
    record["small_signal"] = small

    # core, one run a band with that band's load and tail
    loads = []
    for entry in small["bands"]:
        differential = entry["c_var"] + entry["c_bank"]
        loads.append({
            "band": entry["band"],
            "cx": differential - entry["c_ground"] / 2,
            "gx": entry["g_var"] + entry["g_bank"],
            "cg": entry["c_ground"],
        })
    if min(load["cx"] for load in loads) <= 0 or min(load["gx"] for load in loads) <= 0:
        raise FitError(f"small-signal loads out of range: {loads}")
    core = with_retry(partial(core_runs, corner, folder), loads, "fit_core")
    record["core"] = core

    # bank and varactor at each band's swing and frequency
    drives = [{"band": band, "parked": parked_count(band), "vt": VTUNE_CENTRE,
               "amp": core[band]["swing"], "freq": core[band]["freq"]} for band in range(BANDS)]
    blocks = with_retry(partial(block_runs, corner, folder, circuit="fit_blocks.sp"), drives, "fit_blocks")
    record["blocks"] = blocks

    # varactor C-V with every section on vtune, at the mean swing
    swing = float(np.mean([entry["swing"] for entry in core]))
    centre = float(np.mean([entry["freq"] for entry in core]))
    cv_drives = [{"parked": 0, "vt": v, "amp": swing, "freq": centre} for v in CV_POINTS]
    cv = with_retry(partial(block_runs, corner, folder, circuit="fit_varactor.sp"), cv_drives, "fit_cv")
    record["cv"] = [{"vt": v, "c_var": entry["c_var"]} for v, entry in zip(CV_POINTS, cv)]

    params = assemble(small, loads, core, blocks, [entry["c_var"] for entry in cv], record)
    (folder / "fit_record.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    return params


def assemble(small: dict, loads: list[dict], core: list[dict], blocks: list[dict],
             cv_capacitance: list[float], record: dict) -> dict[str, float]:
    """Model parameters from the figures of the runs; record gets the intermediate values."""
    # tank: the frequency equation through the core runs
    offsets = np.array([load["cx"] + load["cg"] / 2 for load in loads])
    freqs = np.array([entry["freq"] for entry in core])
    lind, cbase, cfix_core, residual = fit_tank(offsets, freqs)
    record["tank"] = {"lind": lind, "cbase": cbase, "cfix_core": cfix_core,
                      "residual_pct": [float(value * 100) for value in residual]}

    # What each band needs: the core's capacitance for its frequency, moved by what the
    # large-signal runs read over the small-signal loads the core ran with.
    needed = emitter_for_frequency(lind, cbase, freqs)
    large = np.array([entry["c_var"] + entry["c_bank"] for entry in blocks])
    targets = needed + (large - offsets)
    record["targets"] = [float(value) for value in targets]

    # varactor sections: one C-V shape, shared out by the small-signal spans
    total = fit_cv(CV_POINTS, cv_capacitance, small["vgh"], small["vgl"])
    span = small["span"]
    section_span = {"main": span[4]}
    for k in range(4):
        section_span[f"trim{k}"] = span[k] - span[k + 1]
    whole = sum(section_span.values())
    shares = {section: value / whole for section, value in section_span.items()}
    record["cv_fit"] = total
    record["shares"] = shares

    params = {"lind": lind, "cbase": cbase, "vpark": small["vpark"]}
    params.update(split_sections(total, shares))
    varactor = [varactor_capacitance(params, band, VTUNE_CENTRE) for band in range(BANDS)]
    cfix, units = place_bands(targets, varactor)
    params["cfix"] = cfix
    for i, value in enumerate(units):
        params[f"cunit{i}"] = value
    record["bank_alone"] = [float(blocks[i + 1]["c_bank"] - blocks[i]["c_bank"]) for i in range(UNITS)]

    params["aout"] = float(np.mean([entry["aout"] for entry in core]))
    params["vout_cm"] = float(np.mean([entry["vout_cm"] for entry in core]))
    params["pn10m"] = PN10M_PLACEHOLDER

    check_params(params)
    return {name: float(params[name]) for name in PARAM_NAMES}


def check_params(params: dict) -> None:
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    for name in PARAM_NAMES:
        value = params[name]
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
    must_be_positive = ["lind", "cbase", "aout"] + [f"{s}_{k}" for s in SECTIONS for k in ("wh", "wl")]
    must_not_be_negative = (["cfix"] + [f"cunit{i}" for i in range(UNITS)]
                            + [f"{s}_{k}" for s in SECTIONS for k in ("c0", "ch", "cl")])
    for name in must_be_positive:
        if params[name] <= 0:
            raise FitError(f"{name} = {params[name]:.4g} must be positive")
    for name in must_not_be_negative:
        if params[name] < 0:
            raise FitError(f"{name} = {params[name]:.4g} must not be negative")


def model_line(params: dict) -> str:
    """Parameter assignments for an instance of waltz_tank_model."""
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    return " ".join(f"{name}={params[name]:.9g}" for name in PARAM_NAMES)
