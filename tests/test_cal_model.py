import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from waltz import cal_model
from waltz.cal_model import (BenchError, Calibration, Pwl, Run, State, Supplies, check_params, landed,
                             model_frequency, nearest_bands, parse_measures, sweep_frequencies,
                             target_count)

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.json"


@pytest.fixture(scope="module")
def params():
    return check_params(json.loads(EXAMPLE.read_text()))


# targets

def test_target_counts():
    assert target_count(26.0e9, long=True) == 520
    assert target_count(26.0e9, long=False) == 260
    assert target_count(24.5e9, long=True) == 490
    assert target_count(27.5e9, long=True) == 550
    assert target_count(26.03e9, long=True) == 521
    assert target_count(26.02e9, long=True) == 520


def test_target_count_limits():
    with pytest.raises(ValueError):
        target_count(0.0, long=True)
    with pytest.raises(ValueError):
        target_count(120e9, long=True)


def test_sweep_is_even_and_distinct():
    frequencies = sweep_frequencies()
    assert len(frequencies) == 40
    assert frequencies[0] == pytest.approx(24.5e9)
    assert frequencies[-1] == pytest.approx(27.5e9)
    steps = {round(b - a) for a, b in zip(frequencies, frequencies[1:])}
    assert len(steps) <= 2 and min(steps) == pytest.approx(3e9 / 39, abs=1)
    counts = [target_count(frequency, long=True) for frequency in frequencies]
    assert counts == sorted(counts) and len(set(counts)) == 40


# landing and the search rule

def test_landing_rule_is_inclusive():
    assert landed(26.0e9, 25.5e9, 26.5e9)
    assert landed(25.5e9, 25.5e9, 26.5e9)
    assert landed(26.5e9, 25.5e9, 26.5e9)
    assert not landed(25.49e9, 25.5e9, 26.5e9)
    assert not landed(26.51e9, 25.5e9, 26.5e9)


def test_example_reproduces_band_table(params):
    # doc/band_table.rst at tt, bands 0, 7 and 15
    for band, table in ((0, (28.084, 28.605, 29.055)), (7, (25.591, 26.027, 26.413)),
                        (15, (22.754, 23.244, 23.690))):
        for vtune, expected in zip((0.3, 0.75, 1.2), table):
            assert model_frequency(params, band, vtune) / 1e9 == pytest.approx(expected, rel=1e-3)


def test_bands_fall_in_frequency(params):
    for vtune in (0.3, 0.75, 1.2):
        frequencies = [model_frequency(params, band, vtune) for band in range(16)]
        assert frequencies == sorted(frequencies, reverse=True)


def test_nearest_bands(params):
    # 26.0 GHz lies nearest band 7 at 0.75 V in the example
    assert nearest_bands(params, 520, long=True) == {7}
    assert nearest_bands(params, 100, long=True) == {15}
    assert nearest_bands(params, 2000, long=True) == {0}
    # halfway between bands 6 and 7 in count either may win
    halfway = round((model_frequency(params, 6, 0.75) + model_frequency(params, 7, 0.75)) * 1e-8)
    assert nearest_bands(params, halfway, long=True) == {6, 7}


def test_lines_agree_with_band():
    assert State(7, 127, 32767 - 127, 7, 8, True, False).lines_agree()
    assert State(15, 32767, 0, 0, 15, True, False).lines_agree()
    assert State(0, 0, 32767, 15, 0, True, False).lines_agree()
    assert not State(7, 127, 32767 - 127, 15, 0, True, False).lines_agree()
    assert not State(7, 63, 32767 - 127, 7, 8, True, False).lines_agree()


def test_check_params_rejects_gaps(params):
    incomplete = dict(params)
    del incomplete["trim2_vl"]
    with pytest.raises(BenchError, match="trim2_vl"):
        check_params(incomplete)
    with pytest.raises(BenchError, match="lind"):
        check_params(dict(params, lind=float("nan")))


# parsing

def test_parse_measures_skips_failures():
    log = """
t00_done            =  5.721200e-07
Error: measure  t00_frz_rise6  when(WHEN) : out of interval
 meas tran t00_frz_rise6 when v(frz)=0.6 rise=6 td=22.0513n failed!
t00_final_band_code =  7.000000e+00
x = -1.5e-3 extra words
Total iterations = 1873657
"""
    values = parse_measures(log)
    assert values["t00_done"] == pytest.approx(5.7212e-7)
    assert values["t00_final_band_code"] == 7.0
    assert values["x"] == pytest.approx(-1.5e-3)
    assert "t00_frz_rise6" not in values


def test_pwl_steps_in_order():
    source = Pwl(0.0)
    source.step(1.0, 1.2)
    source.step(1.5, 1.2)
    source.step(3.0, 0.0)
    assert source.points[0] == (0.0, 0.0)
    assert len(source.points) == 5
    with pytest.raises(BenchError):
        source.step(2.0, 1.2)


def test_deck_sets_target_bits(params):
    run = Run("bits", Supplies(), params, [Calibration("a", 520), Calibration("b", 0b10101010101)])
    deck = run.deck()
    sources = {match.group(1): match.group(2) for match in
               re.finditer(r"^vtarget(\d+) \S+ 0 pwl\(([^)]*)\)", deck, re.MULTILINE)}
    assert len(sources) == 11

    def level_in_slot(bit, time_ns):
        points = [(float(t.rstrip("n")), float(v)) for t, v in zip(*[iter(sources[str(bit)].split())] * 2)]
        return [v for t, v in points if t <= time_ns][-1]
    for bit in range(11):
        assert level_in_slot(bit, 300.0) == (1.2 if 520 >> bit & 1 else 0.0)
        assert level_in_slot(bit, 940.0) == (1.2 if 0b10101010101 >> bit & 1 else 0.0)
    assert len(re.findall(r"^aout_\S+ \[d_\S+\] \[\S+\] to_vddd$", deck, re.MULTILINE)) == 44
    assert len(re.findall(r"^ain_\S+ \[\S+\] \[d_\S+\] to_logic$", deck, re.MULTILINE)) == 20
    assert " frz outp outn div64" in deck
    assert " vddd outp outn div64" in Run("stuck", Supplies(), params, [Calibration("a", 520)], stuck=True).deck()


# the compiled model against its equation

def test_model_frequency_matches_equation(params, tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "waltz_vco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "waltz_vco.va"), "-o", str(osdi)],
                   check=True, capture_output=True)

    # Band 7 tunes from 0.3 to 1.2 V, read at 5, 15 and 25 ns. Then frz opens for a window of
    # exactly 57 counts, so the count ends where it settles, midway between two states.
    band, parked = 7, 3
    points = ((5e-9, 0.3), (15e-9, 0.75), (25e-9, 1.2))
    f_end = model_frequency(params, band, 1.2)
    counts = 57
    window = counts * 4 / f_end
    on = ["hi" if i < band else "lo" for i in range(15)]
    park = ["hi" if k < parked else "lo" for k in range(4)]
    deck = "\n".join([
        "model against its equation",
        f".include {ROOT / 'model' / 'waltz_tank_model.spice'}",
        "vdd vddd 0 1.2",
        "vhi hi 0 1.2",
        "vlo lo 0 0",
        "vt vtune 0 pwl(0 0.3 10n 0.3 10.05n 0.75 20n 0.75 20.05n 1.2)",
        f"vfrz frz 0 pwl(0 1.2 30n 1.2 30.001n 0 {30 + window * 1e9:.6f}n 0 {30.001 + window * 1e9:.6f}n 1.2)",
        "xdut hi hi vddd hi vtune " + " ".join(on + [("lo" if x == "hi" else "hi") for x in on] + park
                                                + [("lo" if x == "hi" else "hi") for x in park])
        + " frz outp outn div64 res0 res1 res2 0 waltz_tank_model",
        "+ " + cal_model.model_line(params),
        "rlp outp 0 50",
        "rln outn 0 50",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "tran 0.1n 60n 0 0.1n",
    ] + [f"meas tran f{index} find v(xdut.fout) at={time}" for index, (time, _) in enumerate(points)]
      + [f"meas tran r{bit} find v({name}) at=58n" for bit, name in enumerate(("res0", "res1", "res2", "div64"))]
      + [".endc", ".end", ""])
    (tmp_path / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    values = parse_measures(result.stdout)

    for index, (_, vtune) in enumerate(points):
        assert f"f{index}" in values, result.stdout[-2000:]
        assert values[f"f{index}"] * 1e9 == pytest.approx(model_frequency(params, band, vtune), rel=5e-4)

    # the count starts at 0 and the frozen residue holds it modulo 16
    levels = [values[f"r{bit}"] for bit in range(4)]
    assert all(level < 0.1 or level > 1.1 for level in levels)
    residue = sum((level > 0.6) << bit for bit, level in enumerate(levels))
    assert residue == counts % 16
