# ------------------------------------------------------------------------------
# test_measure_thresholds.py     conversions beside two thresholds of the lines
# ------------------------------------------------------------------------------

import pytest

from measure import MeasureError, cycles, names
from measure import thresholds as checked
from synthetic import NS, PS, Bench, run

# thresholds 1..31 on a straight line of 20 ps a code
STRAIGHT = [(20 * n + 1) * PS for n in names.THRESHOLDS]


def conversion(number, interval, code, valid=1):
    bits = tuple(None if code is None else code >> bit & 1 for bit in range(5))
    period = cycles.Period(number * 10 * NS, (number + 1) * 10 * NS, cycles.Sample(bits, valid))
    start = period.begin + 0.2 * NS
    return cycles.Conversion(number, period, start, start + interval)


def converted(codes, moved=(0, 0, 0, 0), valid=(1, 1, 1, 1)):
    """The four placed conversions, each moved ps from its place, with their codes."""
    placed = checked.placements(STRAIGHT)
    return placed, [conversion(index, interval + shift * PS, code, flag)
                    for index, ((_, interval), shift, code, flag)
                    in enumerate(zip(placed, moved, codes, valid), 1)]


# ==============================================================================
# Placement
# ==============================================================================

def test_placements_beside_thresholds_16_and_24():
    placed = checked.placements(STRAIGHT)
    assert [number for number, _ in placed] == [16, 16, 24, 24]
    assert [interval / PS for _, interval in placed] == pytest.approx(
        [321 - 1.75, 321 + 1.75, 481 - 1.75, 481 + 1.75])


@pytest.mark.parametrize("count", [30, 32])
def test_placements_need_31_thresholds(count):
    with pytest.raises(MeasureError, match="31 are needed"):
        checked.placements((STRAIGHT * 2)[:count])


# ==============================================================================
# Codes against thresholds
# ==============================================================================

def test_codes_that_agree():
    placed, converting = converted((15, 16, 23, 24))
    rows, disagreements = checked.judge(STRAIGHT, placed, converting)
    assert disagreements == 0
    assert [row.split()[-1] for row in rows[1:]] == ["yes"] * 4


# A threshold taken 5 ps early gives the code above it on the lower conversion.
@pytest.mark.parametrize("codes, count", [
    ((16, 16, 23, 24), 1),
    ((15, 16, 24, 24), 1),
    ((16, 16, 24, 24), 2),
    ((15, 15, 23, 23), 2),
    ((15, 17, 23, 24), 1),
    ((15, 16, None, 24), 1),
])
def test_codes_that_disagree(codes, count):
    placed, converting = converted(codes)
    assert checked.judge(STRAIGHT, placed, converting)[1] == count


@pytest.mark.parametrize("valid", [(0, 1, 1, 1), (1, 1, 1, None)])
def test_missing_valid_disagrees(valid):
    placed, converting = converted((15, 16, 23, 24), valid=valid)
    assert checked.judge(STRAIGHT, placed, converting)[1] == 1


# The expected code counts every threshold below the interval, so two swapped
# thresholds beside threshold 16 are seen in either order.
@pytest.mark.parametrize("swapped, codes", [((15, 16), (14, 15, 23, 24)),
                                            ((16, 17), (16, 17, 23, 24))])
def test_expected_code_counts_every_threshold(swapped, codes):
    ordered = list(STRAIGHT)
    low, high = (number - 1 for number in swapped)
    ordered[low], ordered[high] = ordered[high], ordered[low]
    placed = checked.placements(ordered)
    converting = [conversion(index, interval, code)
                  for index, ((_, interval), code) in enumerate(zip(placed, codes), 1)]
    assert checked.judge(ordered, placed, converting)[1] == 0


# ==============================================================================
# Conversions that missed their place
# ==============================================================================

# 1.75 ps from the threshold is the place; 1.5 to 2 ps is accepted on the side set.
@pytest.mark.parametrize("moved, words", [
    ((0.5, 0, 0, 0), "-1.25 ps from threshold 16"),
    ((0, 0, 0, 0.4), "\\+2.15 ps from threshold 24"),
    ((3.5, 0, 0, 0), "\\+1.75 ps from threshold 16, -1.75 ps was set"),
])
def test_misplaced_conversion_fails(moved, words):
    placed, converting = converted((15, 16, 23, 24), moved=moved)
    with pytest.raises(MeasureError, match=words):
        checked.judge(STRAIGHT, placed, converting)


@pytest.mark.parametrize("moved", [(0.2, -0.2, 0.2, -0.2), (-0.2, 0.2, -0.2, 0.2)])
def test_window_edges_accepted(moved):
    placed, converting = converted((15, 16, 23, 24), moved=moved)
    assert checked.judge(STRAIGHT, placed, converting)[1] == 0


def test_conversion_count_checked():
    placed, converting = converted((15, 16, 23, 24))
    with pytest.raises(MeasureError, match="3 conversions, 4 were placed"):
        checked.judge(STRAIGHT, placed, converting[:3])


# ==============================================================================
# Inputs
# ==============================================================================

def test_missing_waves_fail(tmp_path):
    result = run("thresholds", folder=tmp_path)
    assert result.returncode != 0 and "waves.raw" in result.stderr


def test_waves_without_lines_fail(tmp_path):
    bench = Bench(5 * NS)
    bench.pulse(names.START, 1 * NS, 3 * NS)
    bench.write(tmp_path / "waves.raw")
    result = run("thresholds", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
