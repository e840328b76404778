import pytest

from waltz.runlog import read_rows
from waltz.tune_post import tune_figures

VTUNES = (0.3, 0.4, 0.75, 1.1, 1.2)
# band centre falls 0.4 GHz a band; each band spans 0.8 GHz, linear in vtune
OFFSETS = (-0.4, -0.311, 0.0, 0.311, 0.4)


def write_log(path, skip=None, swing=0.4, weak=None, offsets=OFFSETS, rerun=None, extra=(),
              static=("tune_static 15 1.1 2.3311e10",)):
    lines = ["Doing analysis at TEMP = 27"]
    for band in range(16):
        centre = 29.0 - 0.4 * band
        if rerun == band:
            lines.append(f"tune_unsettled {band} 0.75 {centre * 1e9:.6e} {(centre + 0.1) * 1e9:.6e} 2.0 2.2")
        for vtune, offset in zip(VTUNES, offsets):
            if (band, vtune) == skip:
                continue
            outp = weak[2] if weak and weak[:2] == (band, vtune) else swing
            tank = 2.0 - 0.05 * band
            lines.append(f"tune_point {band} {vtune} {(centre + offset) * 1e9:.6e} {outp} {swing} -0.02 {tank}")
        lines.append(f"lv_gate_v varactor_band{band} 1.5")
    lines.extend(static)
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_table(tmp_path):
    figures = tune_figures(write_log(tmp_path / "run.log"))
    assert figures["f_low_ghz"] == pytest.approx(29.0 - 6.0 - 0.4)
    assert figures["f_high_ghz"] == pytest.approx(29.4)
    # adjacent bands share 0.4 of their 0.8 GHz
    assert figures["overlap_min_pct"] == pytest.approx(50.0)
    assert figures["kvco_min_ghz_per_v"] == pytest.approx(0.622 / 0.7)
    # 0.4 GHz half less half of the 0.4 GHz step and 125 MHz
    assert figures["half_span_margin_min_mhz"] == pytest.approx(75.0)
    # 0.2 V peak into 50 ohm is -4.0 dBm
    assert figures["pout_min_dbm"] == pytest.approx(-3.98, abs=0.01)
    assert figures["core_current_max_ma"] == pytest.approx(20.0)
    # band 15 has the smallest tank, 1.25 V pp differential is 0.3125 V a side
    assert figures["tank_swing_min_v"] == pytest.approx(0.3125)
    assert figures["tank_swing_max_v"] == pytest.approx(0.5)
    # symmetric curves are centred at 0.75 V
    assert figures["cv_centre_min_v"] == pytest.approx(0.75)
    assert figures["cv_centre_max_v"] == pytest.approx(0.75)
    assert figures["soa_warnings"] == 0
    # band 15 at 1.1 V reads 23.311 GHz stepped and static
    assert figures["static_step_error_mhz"] == pytest.approx(0.0)


def test_static_error_either_sign(tmp_path):
    for static_ghz in (23.286, 23.336):
        log = write_log(tmp_path / "run.log", static=(f"tune_static 15 1.1 {static_ghz}e9",))
        assert tune_figures(log)["static_step_error_mhz"] == pytest.approx(25.0)


def test_static_point_missing_or_unsettled_fails(tmp_path):
    with pytest.raises(ValueError, match="no tune_static"):
        tune_figures(write_log(tmp_path / "run.log", static=()))
    log = write_log(tmp_path / "run.log", static=("tune_static_unsettled 15 1.1 2.33e10 2.36e10",))
    with pytest.raises(ValueError, match="no settled static reading"):
        tune_figures(log)
    log = write_log(tmp_path / "run.log", static=("tune_static 14 1.1 2.33e10",))
    with pytest.raises(ValueError, match="no settled static reading"):
        tune_figures(log)


def test_centre_of_a_lopsided_curve(tmp_path):
    # 0.7 GHz below 0.75 V and 0.1 above: the mid frequency (-0.3) lies a quarter of
    # the way from 0.4 to 0.75 V, and the mirror image three quarters of the way to 1.1 V
    figures = tune_figures(write_log(tmp_path / "run.log", offsets=(-0.7, -0.4, 0.0, 0.05, 0.1)))
    assert figures["cv_centre_min_v"] == pytest.approx(0.4875)
    figures = tune_figures(write_log(tmp_path / "run.log", offsets=(-0.1, -0.05, 0.0, 0.4, 0.7)))
    assert figures["cv_centre_max_v"] == pytest.approx(1.0125)


def test_rerun_band_takes_the_last_line(tmp_path):
    figures = tune_figures(write_log(tmp_path / "run.log", rerun=5))
    assert figures["half_span_margin_min_mhz"] == pytest.approx(75.0)


def test_unsettled_point_fails(tmp_path):
    log = write_log(tmp_path / "run.log", extra=["tune_unsettled 3 1.1 2.8e10 2.81e10 2.0 2.1"])
    with pytest.raises(ValueError, match="no settled oscillation"):
        tune_figures(log)
    log = write_log(tmp_path / "run.log", extra=["tune_missing 9 0.3"])
    with pytest.raises(ValueError, match="no settled oscillation"):
        tune_figures(log)


def test_soa_counted(tmp_path):
    log = write_log(tmp_path / "run.log", extra=["lv_gate_v bank_band15 1.7"])
    assert tune_figures(log)["soa_warnings"] == 1


def test_weakest_output_found_first_and_last(tmp_path):
    for place in ((0, 0.3), (15, 1.2)):
        figures = tune_figures(write_log(tmp_path / "run.log", weak=(*place, 0.2)))
        assert figures["pout_min_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_missing_point_fails(tmp_path):
    with pytest.raises(ValueError, match="no tune point"):
        tune_figures(write_log(tmp_path / "run.log", skip=(7, 0.75)))


def test_garbled_row_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tune_point 0 0.3 2.9e10 0.4 nan -0.02\n")
    with pytest.raises(ValueError, match="not finite"):
        read_rows(log, "tune_point", 6)
    log.write_text("tune_point 0 0.3 2.9e10 0.4\n")
    with pytest.raises(ValueError, match="expected 6"):
        read_rows(log, "tune_point", 6)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such log"):
        tune_figures(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(ValueError, match="did not finish"):
        tune_figures(tmp_path / "empty.log")
