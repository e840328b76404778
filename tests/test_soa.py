from pathlib import Path

import pytest

from waltz.soa import soa_figures

NPN_LINE = ("Instance: q.xdut.xq1.qnpn13g2 Model: xdut.xq1:npn13g2_nx_vbic Time: 6.028e-10 "
            "|Vce|=1.6028 has exceeded Vce_max=1.6")


def write(path, *lines):
    path.write_text("\n".join(("Doing analysis at TEMP = 27",) + lines) + "\n")
    return path


def test_clean_run(tmp_path):
    figures = soa_figures(write(tmp_path / "run.log", "lv_gate_v varactor_band0 1.52",
                                "lv_gate_v bank_band0 1.31"))
    assert figures["soa_warnings"] == 0
    assert figures["lv_gate_max_v"] == pytest.approx(1.52)


def test_npn_and_lv_counted_in_either_order(tmp_path):
    for lv in (("lv_gate_v a 1.61", "lv_gate_v b 1.2"), ("lv_gate_v b 1.2", "lv_gate_v a 1.61")):
        figures = soa_figures(write(tmp_path / "run.log", NPN_LINE, *lv, NPN_LINE))
        assert figures["soa_warnings"] == 3
        assert figures["npn_soa_warnings"] == 2
        assert figures["lv_gate_max_v"] == pytest.approx(1.61)


def test_exactly_at_limit_passes(tmp_path):
    assert soa_figures(write(tmp_path / "run.log", "lv_gate_v a 1.6"))["soa_warnings"] == 0


def test_no_lv_check_fails(tmp_path):
    with pytest.raises(ValueError, match="no lv_gate_v line"):
        soa_figures(write(tmp_path / "run.log", NPN_LINE))


def test_garbled_lv_line_fails(tmp_path):
    for bad in ("lv_gate_v", "lv_gate_v a", "lv_gate_v a b", "lv_gate_v a nan", "lv_gate_v a inf",
                "lv_gate_v a 1.2 3", "lv_gate_v a -0.2"):
        with pytest.raises(ValueError, match="lv_gate_v"):
            soa_figures(write(tmp_path / "run.log", "lv_gate_v good 1.0", bad))


def test_negative_lv_value_fails(tmp_path):
    with pytest.raises(ValueError, match="lv_gate_v a -0.2 is not a magnitude"):
        soa_figures(write(tmp_path / "run.log", "lv_gate_v a -0.2"))


def test_band_run_twice_counts_once(tmp_path):
    figures = soa_figures(write(tmp_path / "run.log", "lv_gate_v varactor_band14 1.7",
                                "lv_gate_v bank_band14 1.1", "lv_gate_v varactor_band14 1.65",
                                "lv_gate_v bank_band14 1.1", "lv_gate_v varactor_band15 1.5"))
    assert figures["soa_warnings"] == 1
    assert figures["lv_gate_max_v"] == pytest.approx(1.65)


def test_failed_let_fails(tmp_path):
    # ngspice's own words when a node named in a let does not exist
    log = write(tmp_path / "run.log", "lv_gate_v a 1.2",
                'Warning from checkvalid: vector xvar.xmainh.gq is not available or has zero length.',
                'Error: RHS "abs(v(xvar.xmainh.gq))" invalid', "lv_gate_v b 1.2")
    with pytest.raises(ValueError, match="RHS"):
        soa_figures(log)


def test_tune_log_tail():
    # the varactors of band 0 peak at 1.62 V, just over the limit
    figures = soa_figures(Path(__file__).parent / "cases" / "tune_band0_tail.log")
    assert figures == {"soa_warnings": 1, "npn_soa_warnings": 0, "lv_gate_max_v": 1.61997}


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such log"):
        soa_figures(tmp_path / "run.log")
