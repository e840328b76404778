"""Bench model: the fitted behavioural model against the extracted transistors, every band at 0.75 V."""

import math
import os
import resource
import sys
from pathlib import Path

from .model_fit import (BANDS, ROOT, STEP, VTUNE_CENTRE, Corner, FitError, bank_sources, column,
                        fit_corner, halves_frequency, model_line, park_sources,
                        parked_count, read_table, rising_crossings, run_ngspice, top_deck)

OSDI = ROOT / "build" / "model" / "waltz_vco.osdi"
WRAPPER = ROOT / "model" / "waltz_tank_model.spice"

# Transistor runs: the tune bench's start kick, read over the last 0.9 ns in two halves.
VCO_STOP = 3e-9
VCO_READ = 0.9e-9
VCO_STRETCH = 2.5
SETTLED = 2e-4

# Model runs: the count of VCO/4 periods over 40 ns, read on the falling edges of div64.
MODEL_STOP = 40e-9
MODEL_STEP = 5e-12
MODEL_COUNT_AGREES = 1e-4


def transistor_runs(corner: Corner, workdir: Path, bands: list[int], stretch: float, name: str) -> dict[int, dict]:
    stop = VCO_STOP * stretch
    read_from = stop - VCO_READ * stretch
    control = []
    for band in bands:
        control += [f"alterparam band={band}", "reset", "option method=trap reltol=1e-3 klu",
                    "save bp bn",
                    f"tran {STEP:.3g} {stop:.4g} {read_from - 0.05e-9:.4g} {STEP:.3g}",
                    f"wrdata {name}_{band}.txt v(bp) v(bn)",
                    "destroy all"]
    centre = VTUNE_CENTRE
    preamble = (".param band=0 enable=1 ten=10n",
                f".param vt={centre} vt1={centre} vt2={centre} vt3={centre} vt4={centre} tstep=1 hold=1 hold_mid=1")
    appendix = ("* the kit's npn13G2 card checks vce_max and vbe_max, as in the tune bench",
                ".option warn=1 maxwarns=200",
                "itk bn bp dc 0 pulse(0 6m 20p 10p 10p 20p)")
    deck = top_deck(corner, "model agreement: the VCO in transistors", "vco_fixture.sp", control,
                    preamble, appendix)
    run_ngspice(workdir, name, deck)

    results = {}
    for band in bands:
        path = workdir / f"{name}_{band}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        base = column(table, "v(bp)", path) - column(table, "v(bn)", path)
        first, second = halves_frequency(time, base, read_from, stop)
        results[band] = {"freq": second, "first": first, "settled": abs(first - second) < SETTLED * second}
    return results


def transistor_frequencies(corner: Corner, workdir: Path) -> dict[int, float]:
    bands = list(range(BANDS))
    results = transistor_runs(corner, workdir, bands, 1.0, "vco")
    late = [band for band in bands if not results[band]["settled"]]
    if late:
        again = transistor_runs(corner, workdir, late, VCO_STRETCH, "vco_long")
        for band in late:
            if not again[band]["settled"]:
                first, second = again[band]["first"], again[band]["freq"]
                raise FitError(f"band {band} has not settled: {first / 1e9:.4f} and {second / 1e9:.4f} GHz")
            results[band] = again[band]
    return {band: results[band]["freq"] for band in bands}


def model_deck(corner: Corner, params: dict) -> str:
    on = " ".join(f"on{i}" for i in range(15))
    off = " ".join(f"off{i}" for i in range(15))
    parks = " ".join(f"park{k}" for k in range(4)) + " " + " ".join(f"parkb{k}" for k in range(4))
    lines = [
        "* model agreement: waltz_tank_model",
        f".include {corner.header}",
        f".include {WRAPPER}",
        "vcc vcc 0 {vdd}",
        "vpre vpre 0 {vpre}",
        "vddd vddd 0 {vddd}",
        "ven en 0 {vddd}",
        f"vtn tunesrc 0 {VTUNE_CENTRE}",
        "rtn tunesrc vtune 100",
        "vfrz frz 0 0",
    ]
    for name, value in {**bank_sources(0, corner.vddd), **park_sources(parked_count(0), corner.vddd)}.items():
        lines.append(f"{name} {name}_src 0 {value:.6g}")
    for i in range(15):
        lines += [f"rb{i} vb{i}_src on{i} 200", f"rc{i} vc{i}_src off{i} 200"]
    for k in range(4):
        lines += [f"rp{k} vp{k}_src park{k} 200", f"rq{k} vq{k}_src parkb{k} 200"]
    lines += [
        f"xdut vcc vpre vddd en vtune {on} {off} {parks} frz outp outn div64 res0 res1 res2 0 waltz_tank_model",
        f"+ {model_line(params)}",
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear reltol=1e-4",
    ]
    for band in range(BANDS):
        sources = {**bank_sources(band, corner.vddd), **park_sources(parked_count(band), corner.vddd)}
        lines += [f"alter {name} = {value:.6g}" for name, value in sources.items()]
        lines += ["op", "let fout_ghz = v(xdut.fout)", f'echo "model_fout {band} $&fout_ghz"', "destroy all",
                  f"tran {MODEL_STEP:.3g} {MODEL_STOP:.4g} 0 {MODEL_STEP:.3g}",
                  f"wrdata model_{band}.txt v(div64)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_frequencies(corner: Corner, params: dict, workdir: Path) -> dict[int, float]:
    text = run_ngspice(workdir, "model", model_deck(corner, params))
    fout = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "model_fout":
            fout[int(words[1])] = float(words[2]) * 1e9
    if sorted(fout) != list(range(BANDS)):
        raise FitError(f"model fout read for bands {sorted(fout)} only")

    # The count is what the logic sees: a div64 period is 64 VCO periods.
    frequencies = {}
    for band in range(BANDS):
        path = workdir / f"model_{band}.txt"
        table = read_table(path)
        time = column(table, "time", path)
        falling = rising_crossings(time, -column(table, "v(div64)", path), 2e-9, MODEL_STOP, -0.5 * corner.vddd)
        if len(falling) < 4:
            raise FitError(f"{path}: {len(falling)} falling edges of div64")
        counted = 64 * (len(falling) - 1) / (falling[-1] - falling[0])
        if abs(counted - fout[band]) > MODEL_COUNT_AGREES * fout[band]:
            raise FitError(f"band {band}: the model counts {counted / 1e9:.5f} GHz against fout "
                           f"{fout[band] / 1e9:.5f} GHz")
        frequencies[band] = counted
    return frequencies


def centre_error_max_pct(model: dict[int, float], transistors: dict[int, float]) -> float:
    if sorted(model) != sorted(transistors) or not model:
        raise FitError("model and transistor frequencies cover different bands")
    errors = [abs(model[band] - transistors[band]) / transistors[band] * 100 for band in model]
    if not all(math.isfinite(error) for error in errors):
        raise FitError("a frequency is not finite")
    return max(errors)


def band_lines(model: dict[int, float], transistors: dict[int, float]) -> list[str]:
    lines = []
    for band in sorted(model):
        error = (model[band] - transistors[band]) / transistors[band] * 100
        lines.append(f"band {band:2d}: model {model[band] / 1e9:.4f} GHz, transistors "
                     f"{transistors[band] / 1e9:.4f} GHz, error {error:+.3f} %")
    return lines


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main() -> int:
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner = Corner.from_environment()

    start = children_cpu()
    params = fit_corner(workdir)
    fit_cpu = children_cpu() - start
    print(f"fit at {corner.name}: {fit_cpu:.0f} s of CPU")
    for name, value in params.items():
        print(f"param {name} {value:.6g}")

    folder = workdir / "model_agreement"
    for needed in (OSDI, WRAPPER):
        if not needed.is_file():
            raise FitError(f"{needed} is missing")
    model = model_frequencies(corner, params, folder)

    start = children_cpu()
    transistors = transistor_frequencies(corner, folder)
    print(f"transistor runs at {corner.name}: {children_cpu() - start:.0f} s of CPU")

    for line in band_lines(model, transistors):
        print(line)
    print(f"centre_error_max_pct = {centre_error_max_pct(model, transistors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
