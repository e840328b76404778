import math
import re

import numpy as np
import pytest

from waltz import model_agreement, model_fit
from waltz.model_fit import (BANDS, CV_POINTS, PARAM_NAMES, SECTION_KEYS, FitError, emitter_capacitance,
                             emitter_for_frequency, fit_cv, fit_tank, fundamental, halves_frequency,
                             model_frequency, model_line, parked_count, place_bands, smooth_section,
                             split_sections, tank_frequency, trapezoidal_gain)

LIND = 74e-12
CBASE = 1.68e-12
CFIX = 70e-15
SHAPE = {"c0": 210e-15, "ch": 70e-15, "vh": 0.86, "wh": 0.16, "cl": 72e-15, "vl": 0.48, "wl": 0.16}
SHARES = {"main": 0.38, "trim0": 0.19, "trim1": 0.19, "trim2": 0.13, "trim3": 0.11}


def synthetic_params():
    params = {"lind": LIND, "cbase": CBASE, "cfix": 0.0, "vpark": 0.75, "aout": 0.25,
              "vout_cm": 0.0, "pn10m": -120.0}
    params.update(split_sections(SHAPE, SHARES))
    targets = 0.55e-12 + 30e-15 * np.arange(BANDS) + 1e-15 * np.arange(BANDS) ** 2
    varactor = [model_fit.varactor_capacitance(params, band, 0.75) for band in range(BANDS)]
    cfix, units = place_bands(targets, varactor)
    params["cfix"] = cfix
    params.update({f"cunit{i}": value for i, value in enumerate(units)})
    return params, targets


def test_parked_count_follows_the_fixture():
    assert [parked_count(band) for band in range(BANDS)] == [4] * 4 + [3] * 4 + [2] * 3 + [1] * 3 + [0] * 2


def test_tank_frequency_and_its_inverse():
    ce = np.array([0.5e-12, 0.8e-12, 1.1e-12])
    freq = tank_frequency(LIND, CBASE, ce)
    assert freq[0] > freq[1] > freq[2]
    np.testing.assert_allclose(emitter_for_frequency(LIND, CBASE, freq), ce, rtol=1e-12)


def test_inverse_refuses_what_cbase_cannot_reach():
    with pytest.raises(FitError, match="cbase"):
        emitter_for_frequency(LIND, CBASE, [1e9])


def test_tank_fit_recovers_lind_cbase_cfix():
    offsets = np.linspace(0.48e-12, 0.95e-12, 16)
    freq = tank_frequency(LIND, CBASE, CFIX + offsets)
    lind, cbase, cfix, residual = fit_tank(offsets, freq)
    assert np.max(np.abs(residual)) < 1e-9
    assert lind == pytest.approx(LIND, rel=1e-4)
    assert cbase == pytest.approx(CBASE, rel=1e-3)
    assert cfix == pytest.approx(CFIX, rel=1e-2)


def test_tank_fit_needs_points():
    with pytest.raises(FitError):
        fit_tank([1e-12, 2e-12], [25e9, 24e9])


def test_cv_fit_reproduces_a_two_step_curve():
    capacitance = smooth_section(np.array(CV_POINTS), *(SHAPE[key] for key in SECTION_KEYS))
    fitted = fit_cv(CV_POINTS, capacitance, vgh=1.30, vgl=0.90)
    again = smooth_section(np.linspace(0.3, 1.2, 50), *(fitted[key] for key in SECTION_KEYS))
    wanted = smooth_section(np.linspace(0.3, 1.2, 50), *(SHAPE[key] for key in SECTION_KEYS))
    np.testing.assert_allclose(again, wanted, rtol=2e-3)
    assert fitted["vh"] > fitted["vl"]


def test_sections_add_up_to_the_whole():
    params = split_sections(SHAPE, SHARES)
    for v in (0.3, 0.75, 1.2):
        whole = sum(model_fit.section_capacitance(params, section, v) for section in SHARES)
        assert whole == pytest.approx(float(smooth_section(v, *(SHAPE[key] for key in SECTION_KEYS))), rel=1e-12)


def test_shares_must_add_to_one():
    with pytest.raises(FitError, match="shares"):
        split_sections(SHAPE, {"main": 0.5, "trim0": 0.2})


def test_placed_bands_hit_their_targets():
    params, targets = synthetic_params()
    for band in range(BANDS):
        assert emitter_capacitance(params, band, 0.75) == pytest.approx(targets[band], rel=1e-12)
        assert model_frequency(params, band, 0.75) == pytest.approx(
            float(tank_frequency(LIND, CBASE, targets[band])), rel=1e-12)


def test_parked_trims_hold_their_capacitance():
    params, _ = synthetic_params()
    parked = emitter_capacitance(params, 0, 0.3) - emitter_capacitance(params, 0, 1.2)
    free = emitter_capacitance(params, 15, 0.3) - emitter_capacitance(params, 15, 1.2)
    assert parked / free == pytest.approx(SHARES["main"], rel=1e-12)


def test_fundamental_reads_amplitude_and_phase():
    time = np.arange(0, 1e-9, 1e-12)
    freq = 26e9
    values = 0.3 * np.cos(2 * np.pi * freq * time + 0.4) + 0.1
    phasor = fundamental(time, values, freq, 0.9e-9, 10)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_trapezoidal_capacitor_reads_its_value_after_correction():
    # a capacitor's current as trapezoidal integration computes it at a 1 ps step
    step, freq, cap, amp = 1e-12, 26e9, 300e-15, 0.6
    time = np.arange(0, 1e-9 + step / 2, step)
    voltage = amp * np.sin(2 * np.pi * freq * time)
    current = np.zeros_like(time)
    current[0] = cap * amp * 2 * np.pi * freq
    for n in range(1, len(time)):
        current[n] = 2 * cap / step * (voltage[n] - voltage[n - 1]) - current[n - 1]
    ratio = fundamental(time, current, freq, 1e-9, 10) / fundamental(time, voltage, freq, 1e-9, 10)
    raw = ratio.imag / (2 * np.pi * freq)
    assert raw / cap == pytest.approx(trapezoidal_gain(freq, step), rel=2e-4)
    assert raw / trapezoidal_gain(freq, step) == pytest.approx(cap, rel=2e-4)


def test_halves_frequency_of_a_settled_sine():
    time = np.arange(0, 1.2e-9, 1e-12)
    first, second = halves_frequency(time, np.sin(2 * np.pi * 25.5e9 * time), 0.2e-9, 1.15e-9)
    assert first == pytest.approx(25.5e9, rel=1e-4)
    assert second == pytest.approx(25.5e9, rel=1e-4)


def test_model_line_has_every_parameter_in_order():
    params, _ = synthetic_params()
    line = model_line(params)
    names = [item.split("=")[0] for item in line.split()]
    assert names == list(PARAM_NAMES)
    values = {item.split("=")[0]: float(item.split("=")[1]) for item in line.split()}
    for name in PARAM_NAMES:
        assert values[name] == pytest.approx(params[name], rel=1e-8)


def test_model_line_refuses_a_missing_parameter():
    params, _ = synthetic_params()
    del params["cunit7"]
    with pytest.raises(FitError, match="cunit7"):
        model_line(params)


def test_check_params_refuses_a_negative_unit():
    params, _ = synthetic_params()
    params["cunit3"] = -1e-15
    with pytest.raises(FitError, match="cunit3"):
        model_fit.check_params(params)


def test_tagged_rows_and_their_errors():
    text = "noise\nfit_dm 3 1e-3 0.04 2e-3 0.05\nfit_cm 3 0.2\n"
    assert model_fit.tagged(text, "fit_dm", 5) == [(3.0, 1e-3, 0.04, 2e-3, 0.05)]
    with pytest.raises(FitError, match="expected 2"):
        model_fit.tagged("fit_cm 3 0.2 0.1\n", "fit_cm", 2)
    with pytest.raises(FitError):
        model_fit.tagged("fit_cm 3 nothing\n", "fit_cm", 2)


def test_error_lines_of_ngspice_are_caught():
    for line in ("Error: measure tb8 out of interval", "doAnalyses: TRAN:  Timestep too small",
                 "Fatal error in line 3"):
        assert model_fit.ERROR_PATTERN.search("ok\n" + line + "\n")
    assert not model_fit.ERROR_PATTERN.search("Warning: vce_max exceeded\nNote: gmin stepping\n")


# agreement figure

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def test_centre_error_is_the_largest_relative_difference():
    transistors = {0: 28.0e9, 1: 27.0e9, 2: 26.0e9}
    model = {0: 28.028e9, 1: 26.973e9, 2: 26.0e9}
    assert model_agreement.centre_error_max_pct(model, transistors) == pytest.approx(0.1)


def test_centre_error_needs_the_same_bands():
    with pytest.raises(FitError):
        model_agreement.centre_error_max_pct({0: 1e9}, {1: 1e9})


def test_band_lines_are_not_judged_and_the_figure_is():
    transistors = {band: 28e9 - 0.35e9 * band for band in range(BANDS)}
    model = {band: value * (1 + 1e-4 * (band - 8)) for band, value in transistors.items()}
    lines = model_agreement.band_lines(model, transistors)
    assert len(lines) == BANDS
    assert not any(" = " in line for line in lines)
    figure = f"centre_error_max_pct = {model_agreement.centre_error_max_pct(model, transistors):.4f}"
    name, value = FIGURE_LINE.match(figure).groups()
    assert name == "centre_error_max_pct"
    assert float(value) == pytest.approx(0.08, abs=1e-4)
    band8 = [line for line in lines if line.startswith("band  8")][0]
    assert band8.endswith("error +0.000 %")
    assert math.isclose(float(re.search(r"error ([+-]\S+) %", lines[0]).group(1)), -0.08, abs_tol=1e-3)
