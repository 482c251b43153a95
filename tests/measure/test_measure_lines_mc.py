# ------------------------------------------------------------------------------
# test_measure_lines_mc.py     code widths of transistor and model samples
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasureError, lines_mc, taps

PS = 1e-12


def thresholds(widths=None, first=20):
    """Thresholds in s, 20 ps apart where widths (code: ps) do not say."""
    widths = widths or {}
    ordered = [first * PS]
    for code in range(1, 31):
        ordered.append(ordered[-1] + widths.get(code, 20) * PS)
    return ordered


# ==============================================================================
# Widths
# ==============================================================================

def test_widths_from_thresholds():
    widths = lines_mc.code_widths(thresholds({3: 30, 4: 10}))
    assert len(widths) == 30
    assert widths[2] == pytest.approx(30)
    assert widths[3] == pytest.approx(10)
    assert widths[0] == pytest.approx(20)


def test_swapped_pair_is_a_negative_width():
    ordered = thresholds()
    ordered[27], ordered[28] = ordered[28], ordered[27]
    assert lines_mc.swapped(lines_mc.code_widths(ordered)) == 1
    assert taps.linearity(ordered)[0] == pytest.approx(2)


def test_linearity_of_a_wide_and_a_narrow_code_in_both_orders():
    for wide, narrow in ((5, 6), (6, 5)):
        ordered = thresholds({wide: 30, narrow: 10})
        widths = lines_mc.code_widths(ordered)
        dnl, inl = taps.linearity(ordered)
        assert dnl == pytest.approx(0.5)
        assert inl == pytest.approx(0.5)
        assert lines_mc.swapped(widths) == 0
        assert sum(widths) / len(widths) == pytest.approx(20)


@pytest.mark.parametrize("widths", [[20.0] * 29, [20.0] * 29 + [math.nan]])
def test_garbled_widths_fail(widths):
    with pytest.raises(MeasureError):
        lines_mc.swapped(widths)


def test_model_widths_from_dnl():
    dnl = [0.0] * 30
    dnl[9] = 0.5
    widths = lines_mc.model_widths({"dnl": dnl, "lsb_ps": 30.0})
    assert widths[9] == pytest.approx(45)
    assert widths[0] == pytest.approx(30)


@pytest.mark.parametrize("ordered", [
    [],
    thresholds()[:30],
    thresholds()[:15] + [math.nan] + thresholds()[16:],
])
def test_garbled_thresholds_fail(ordered):
    with pytest.raises(MeasureError):
        lines_mc.code_widths(ordered)


@pytest.mark.parametrize("found", [
    {},
    {"dnl": [0.0] * 29, "lsb_ps": 20.0},
    {"dnl": [0.0] * 30, "lsb_ps": math.nan},
    {"dnl": [0.0] * 30, "lsb_ps": -20.0},
])
def test_garbled_model_linearity_fails(found):
    with pytest.raises(MeasureError):
        lines_mc.model_widths(found)


# ==============================================================================
# Sigma and agreement
# ==============================================================================

def test_width_sigma_known_answer():
    first = [20.0] * 30
    second = [20.0] * 30
    second[4] = 24.0
    sigmas = lines_mc.width_sigma([first, second])
    assert sigmas[4] == pytest.approx(math.sqrt(8))
    assert sigmas[0] == pytest.approx(0)


def test_width_sigma_needs_two_samples():
    with pytest.raises(MeasureError):
        lines_mc.width_sigma([[20.0] * 30])
    with pytest.raises(MeasureError):
        lines_mc.width_sigma([[20.0] * 30, [20.0] * 29])


@pytest.mark.parametrize("high, low", [(3, 27), (27, 3)])
def test_widest_picks_the_largest_in_both_orders(high, low):
    sigmas = [1.0] * 30
    sigmas[high - 1] = 5.0
    sigmas[low - 1] = 4.0
    assert lines_mc.widest(sigmas, 2) == [high, low]


def test_agreement_ratio_and_departure():
    transistor = [2.0] * 30
    model = [2.0] * 30
    model[6] = 1.0
    model[7] = 3.0
    ratios, departure = lines_mc.agreement(transistor, model, [7, 8, 9])
    assert ratios[7] == pytest.approx(0.5)
    assert ratios[8] == pytest.approx(1.5)
    assert departure == pytest.approx(0.5)


def test_agreement_without_a_transistor_sigma_fails():
    transistor = [2.0] * 30
    transistor[2] = 0.0
    with pytest.raises(MeasureError):
        lines_mc.agreement(transistor, [2.0] * 30, [3])


def test_misses_count_swaps_and_dnl():
    results = [{"swapped": 1, "dnl_lsb": 2.0}, {"swapped": 0, "dnl_lsb": 0.95},
               {"swapped": 0, "dnl_lsb": 0.5}]
    assert lines_mc.misses(results) == (1, 2)
