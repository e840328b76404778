import numpy as np
import pytest

from waltz.counts import count, expected_count, hold_margin_mhz, snapshot


def test_snapshot_packing():
    assert snapshot(0, 0) == 0
    assert snapshot(16, 13) == 269
    assert snapshot(63, 15) == 1023
    assert snapshot(np.int64(2), 1.0) == 33


# A window "from 13 to 2 with 16 wraps between" passes 16 whole turns of res
# besides the partial ones, so the wrap counter itself advances by 17.
@pytest.mark.parametrize("start, end, expected", [
    ((3, 13), (20, 2), 261),
    ((3, 13), (20, 1), 260),
    ((3, 5), (20, 9), 276),
    ((0, 0), (16, 4), 260),
])
def test_window_counts(start, end, expected):
    assert count(start, end) == expected


def test_wrap_counter_rolls_over():
    assert count((55, 13), (8, 2)) == 261
    assert count(893, 130) == 261
    assert count([60, 5], 13 * 16 + 9) == 276


def test_expected_count():
    assert expected_count(26.0e9, 40e-9) == pytest.approx(260.0, abs=1e-9)
    assert expected_count(26.0e9, 80e-9) == pytest.approx(520.0, abs=1e-9)
    assert expected_count(24.5e9, 80e-9) == pytest.approx(490.0, abs=1e-9)


def test_hold_margin_picks_nearer_edge():
    assert hold_margin_mhz(25.6e9, 26.5e9, 26.0e9) == pytest.approx(400.0, abs=1e-6)
    assert hold_margin_mhz(25.5e9, 26.1e9, 26.0e9) == pytest.approx(100.0, abs=1e-6)
    assert hold_margin_mhz(26.1e9, 26.9e9, 26.0e9) == pytest.approx(-100.0, abs=1e-6)
    assert hold_margin_mhz(25.2e9, 25.95e9, 26.0e9) == pytest.approx(-50.0, abs=1e-6)


@pytest.mark.parametrize("wraps, res, message", [
    (0, 16, "res must be 0 to 15"),
    (64, 0, "wraps must be 0 to 63"),
    (-1, 3, "wraps must be 0 to 63"),
    (2, -1, "res must be 0 to 15"),
    (2, 2.5, "res must be an integer"),
    (True, 2, "wraps must be an integer"),
    ("3", 2, "wraps must be an integer"),
])
def test_bad_snapshot(wraps, res, message):
    with pytest.raises(ValueError, match=message):
        snapshot(wraps, res)


def test_bad_count_inputs():
    with pytest.raises(ValueError, match="end snapshot must be 0 to 1023"):
        count(0, 1024)
    with pytest.raises(ValueError, match="start snapshot must be 0 to 1023"):
        count(-1, 5)
    with pytest.raises(ValueError, match=r"must be \(wraps, res\)"):
        count((1, 2, 3), 5)
    with pytest.raises(ValueError, match="res must be 0 to 15"):
        count((1, 16), 5)


def test_bad_frequencies():
    with pytest.raises(ValueError, match="rise with vtune"):
        hold_margin_mhz(26.5e9, 25.6e9, 26.0e9)
    with pytest.raises(ValueError, match="target_hz"):
        hold_margin_mhz(25.6e9, 26.5e9, float("nan"))
    with pytest.raises(ValueError, match="window_s"):
        expected_count(26e9, 0.0)
