import math

import numpy as np
import pytest

from waltz.pnoise_post import flicker_corner, noise_factor, oscillation, pnoise_figures, tank_figures

F0 = 26e9
RP = 200.0
Q = 10.0
FLOOR = 3e-9
CORNER = 1e6


def write_table(path, header, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_tank(folder, rp=RP, q=Q):
    freq = np.linspace(18e9, 36e9, 601)
    omega0 = 2 * np.pi * F0
    inductance = rp / (q * omega0)
    capacitance = 1 / (omega0**2 * inductance)
    omega = 2 * np.pi * freq
    z = 1 / (1 / rp + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    write_table(folder / "tank_z.txt", ["frequency", "z", "z"], [freq, z.real, z.imag])


def write_oscillation(folder, peak=0.6, growth=0.0):
    time = np.arange(2e-9, 4e-9, 0.5e-12)
    swing = 0.5 * peak * (1 + growth * (time - 2e-9) / 2e-9) * np.sin(2 * np.pi * F0 * time)
    write_table(folder / "oscillation.txt", ["time", "v(bp)", "v(bn)"], [time, 1.385 + swing, 1.385 - swing])


def write_baseband(folder, corner=CORNER):
    freq = 10.0 ** np.arange(4, 9.05, 0.1)
    write_table(folder / "baseband.txt", ["frequency", "onoise_spectrum"], [freq, FLOOR * np.sqrt(1 + corner / freq)])


def run_folder(folder, core_on=2e-11, core_off=1e-11):
    write_tank(folder)
    write_oscillation(folder)
    write_baseband(folder)
    (folder / "run.log").write_text(f"Circuit: pnoise\npnoise_density {F0:g} {core_on:g} {core_off:g}\n")
    return folder


def test_figures_hand_value(tmp_path):
    figures = pnoise_figures(run_folder(tmp_path), 27.0)
    assert figures["q_loaded"] == pytest.approx(Q, rel=0.01)
    assert figures["noise_factor_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["tank_power_dbm"] == pytest.approx(10 * math.log10(0.36 / 400 / 1e-3), abs=0.01)
    assert figures["flicker_corner_hz"] == pytest.approx(CORNER, rel=0.05)
    assert figures["f0_ghz"] == pytest.approx(26.0, rel=1e-4)
    assert figures["l_10mhz_dbc"] == pytest.approx(-121.644, abs=0.05)
    assert figures["l_1mhz_dbc"] == pytest.approx(-99.048, abs=0.1)


def test_noise_factor_is_a_power_ratio(tmp_path):
    # densities are in A/sqrt(Hz): twice the density is four times the noise power
    (tmp_path / "run.log").write_text("pnoise_density 26e9 2e-11 1e-11\n")
    assert noise_factor(tmp_path / "run.log") == pytest.approx(4.0, rel=1e-12)


def test_double_power_lowers_noise_by_3db(tmp_path):
    base = pnoise_figures(run_folder(tmp_path), 27.0)
    write_oscillation(tmp_path, peak=0.6 * math.sqrt(2))
    stronger = pnoise_figures(tmp_path, 27.0)
    assert stronger["tank_power_dbm"] - base["tank_power_dbm"] == pytest.approx(3.010, abs=0.01)
    assert stronger["l_10mhz_dbc"] - base["l_10mhz_dbc"] == pytest.approx(-3.010, abs=0.01)


def test_tank_resistance_and_q(tmp_path):
    write_tank(tmp_path, rp=400.0, q=5.0)
    tank = tank_figures(tmp_path / "tank_z.txt")
    assert tank["rp_ohm"] == pytest.approx(400.0, rel=0.01)
    assert tank["q"] == pytest.approx(5.0, rel=0.01)
    assert tank["q_phase"] == pytest.approx(5.0, rel=0.02)


def test_flicker_corner():
    freq = 10.0 ** np.arange(4, 9.05, 0.1)
    assert flicker_corner(freq, FLOOR * np.sqrt(1 + 2e6 / freq)) == pytest.approx(2e6, rel=0.05)
    assert flicker_corner(freq, np.full_like(freq, FLOOR)) == 0.0


def test_unsettled_oscillation_fails(tmp_path):
    write_oscillation(tmp_path, growth=0.5)
    with pytest.raises(ValueError, match="not settled"):
        oscillation(tmp_path / "oscillation.txt")


@pytest.mark.parametrize("name", ["tank_z.txt", "oscillation.txt", "baseband.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError):
        pnoise_figures(tmp_path, 27.0)


def test_garbled_files_fail(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "tank_z.txt").write_text("frequency z z\n1e9 0.5 nan\n2e9 0.4 0.1\n3e9 0.3 0.2\n")
    with pytest.raises(ValueError):
        pnoise_figures(tmp_path, 27.0)

    run_folder(tmp_path)
    (tmp_path / "run.log").write_text("pnoise_density 26e9 two 1e-11\n")
    with pytest.raises(ValueError, match="not a number"):
        pnoise_figures(tmp_path, 27.0)

    run_folder(tmp_path)
    (tmp_path / "run.log").write_text("tran aborted\n")
    with pytest.raises(ValueError, match="pnoise_density"):
        pnoise_figures(tmp_path, 27.0)
