import pytest

from waltz.bands import band_figures, check_table, nearest_band

# Centres 0.44 GHz apart, halves of 0.42 GHz, KVCO 0.9 GHz/V.
EVEN = {
    0: (27.08, 27.18, 27.50, 27.81, 27.92),
    1: (26.64, 26.74, 27.06, 27.37, 27.48),
    2: (26.20, 26.30, 26.62, 26.93, 27.04),
    3: (25.76, 25.86, 26.18, 26.49, 26.60),
}
NARROW_FIRST = EVEN | {0: (27.22, 27.28, 27.50, 27.72, 27.82)}
NARROW_LAST = EVEN | {3: (25.90, 25.96, 26.18, 26.40, 26.50)}

# Middle band with a 0.40 GHz step below and 0.48 GHz above.
UNEQUAL_STEPS = {
    0: (27.03, 27.13, 27.48, 27.83, 27.93),
    1: (26.65, 26.73, 27.00, 27.30, 27.40),
    2: (26.15, 26.25, 26.60, 26.95, 27.05),
}


def reversed_order(table):
    return dict(reversed(list(table.items())))


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_even_bands(order):
    figures = band_figures(order(EVEN))
    assert figures.f_low_ghz == pytest.approx(25.76, abs=1e-9)
    assert figures.f_high_ghz == pytest.approx(27.92, abs=1e-9)
    assert figures.overlap_min_pct == pytest.approx(47.619, abs=1e-3)
    assert figures.kvco_min == pytest.approx(0.9, abs=1e-9)
    assert figures.kvco_max == pytest.approx(0.9, abs=1e-9)
    assert figures.half_span_margin_min_mhz == pytest.approx(75.0, abs=1e-6)
    assert figures.span_minus_step_min_mhz == pytest.approx(400.0, abs=1e-6)


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_worst_band_first(order):
    figures = band_figures(order(NARROW_FIRST))
    assert figures.f_low_ghz == pytest.approx(25.76, abs=1e-9)
    assert figures.f_high_ghz == pytest.approx(27.82, abs=1e-9)
    assert figures.overlap_min_pct == pytest.approx(30.952, abs=1e-3)
    assert figures.overlap_min_pair == (0, 1)
    assert figures.kvco_ghz_per_v[0] == pytest.approx(0.628571, abs=1e-6)
    assert figures.kvco_min == pytest.approx(0.628571, abs=1e-6)
    assert figures.kvco_max == pytest.approx(0.9, abs=1e-9)
    assert figures.half_span_margin_min_mhz == pytest.approx(-65.0, abs=1e-6)
    assert figures.half_span_margin_band == 0
    assert figures.span_minus_step_min_mhz == pytest.approx(160.0, abs=1e-6)
    assert figures.span_minus_step_band == 0


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_worst_band_last(order):
    figures = band_figures(order(NARROW_LAST))
    assert figures.f_low_ghz == pytest.approx(25.90, abs=1e-9)
    assert figures.f_high_ghz == pytest.approx(27.92, abs=1e-9)
    assert figures.overlap_min_pct == pytest.approx(35.714, abs=1e-3)
    assert figures.overlap_min_pair == (2, 3)
    assert figures.kvco_min == pytest.approx(0.628571, abs=1e-6)
    assert figures.half_span_margin_min_mhz == pytest.approx(-65.0, abs=1e-6)
    assert figures.half_span_margin_band == 3
    assert figures.span_minus_step_min_mhz == pytest.approx(160.0, abs=1e-6)
    assert figures.span_minus_step_band == 3


def test_half_span_uses_step_on_its_own_side():
    figures = band_figures(UNEQUAL_STEPS)
    assert figures.half_span_margin_min_mhz == pytest.approx(25.0, abs=1e-6)
    assert figures.half_span_margin_band == 1
    assert figures.span_minus_step_min_mhz == pytest.approx(270.0, abs=1e-6)
    assert figures.overlap_min_pct == pytest.approx(41.111, abs=1e-3)


def test_gap_gives_negative_overlap():
    gap = EVEN | {1: (27.10, 27.15, 27.30, 27.42, 27.48)}
    figures = band_figures(gap)
    assert figures.overlap_min_pct == pytest.approx(-7.143, abs=1e-3)
    assert figures.overlap_min_pair == (1, 2)


@pytest.mark.parametrize("order", [dict, reversed_order])
def test_nearest_band(order):
    table = order(EVEN)
    assert nearest_band(table, 26.0) == 3
    assert nearest_band(table, 26.85) == 1
    assert nearest_band(table, 26.83) == 2
    assert nearest_band(table, 29.0) == 0


@pytest.mark.parametrize("table, message", [
    ({}, "empty"),
    ({0: EVEN[0]}, "at least two bands"),
    ({0: EVEN[0], 2: EVEN[2]}, "consecutive"),
    ({0: EVEN[0], 1: EVEN[1][:4]}, "4 frequencies, expected 5"),
    ({0: EVEN[0], 1: (26.64, 26.74, float("nan"), 27.37, 27.48)}, "not positive and finite"),
    ({0: EVEN[0], 1: tuple(reversed(EVEN[1]))}, "rise with vtune"),
    ({0: EVEN[0], -1: EVEN[1]}, "non-negative integer"),
])
def test_bad_tables(table, message):
    with pytest.raises(ValueError, match=message):
        band_figures(table)


def test_nearest_band_rejects():
    with pytest.raises(ValueError, match="frequency_ghz"):
        nearest_band(EVEN, float("nan"))
    with pytest.raises(ValueError, match="rise with vtune"):
        check_table({5: (27.0, 26.9, 26.8, 26.7, 26.6)})
