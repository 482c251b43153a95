# ------------------------------------------------------------------------------
# test_measure_lines.py     thresholds of the five lines from two launches
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasureError, names, taps
from measure import lines as lines_measure
from synthetic import NS, PS, Bench, figures, launch_taps, run, steps, tables

STOP_DELAYS = {stage: 60 * PS for stage in names.stages()}
BUFFERS     = (50 * PS, 40 * PS)

SHIFTS      = ["shift_t26_ps", "shift_t28_ps", "shift_t30_ps"]

# launches: pin edges and the fall of every tap
TOGETHER = (2 * NS, 2.03 * NS, 6 * NS)
AHEAD    = (10 * NS, 11.1 * NS, 16 * NS)


def lines(shift=None, step=None, launches=(TOGETHER, AHEAD), skews=(None, None),
          faster=None):
    """A START-won stage is slower than its step by 60 ps, a STOP-won one by 2 ps more;
    skews holds the arbiter skews of the STOP-won and of the START-won launch. The
    schematic copy of stop line A runs each stage faster[launch][stage] than the
    drawn one, from the same buffer delay."""
    shift = {stage: 2 * PS for stage in names.stages()} | (shift or {})
    step = steps() | (step or {})
    faster = faster or ({}, {})
    bench = Bench(20 * NS)
    for start, stop, fall in launches:
        won_by_stop = abs(stop - start) < 100 * PS
        delays = {stage: 60 * PS + step[stage] + won_by_stop * shift[stage]
                  for stage in names.stages()}
        bench.pulse(names.START, start, fall)
        bench.pulse(names.STOP, stop, fall)
        launch_taps(bench, start, stop, delays, STOP_DELAYS, BUFFERS, fall,
                    skew=skews[0 if won_by_stop else 1])
        time = stop + BUFFERS[1]
        bench.pulse(lines_measure.reference_tap(0), time, fall)
        for stage in range(1, lines_measure.REFERENCE_STAGES + 1):
            time += STOP_DELAYS[0, stage] - faster[0 if won_by_stop else 1].get(stage, 0.0)
            bench.pulse(lines_measure.reference_tap(stage), time, fall)
    return bench


def linear(result):
    """The figures of the five lines, without the shifts against the schematic."""
    return {name: value for name, value in figures(result).items() if name not in SHIFTS}


def reference(bench, stop, fall):
    time = stop + BUFFERS[1]
    bench.pulse(lines_measure.reference_tap(0), time, fall)
    for stage in range(1, lines_measure.REFERENCE_STAGES + 1):
        time += STOP_DELAYS[0, stage]
        bench.pulse(lines_measure.reference_tap(stage), time, fall)


def measure(tmp_path, bench, binary=True):
    bench.write(tmp_path / "waves.raw", binary)
    return run("lines", folder=tmp_path)


# ==============================================================================
# Figures
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_clean_run(tmp_path, binary):
    result = measure(tmp_path, lines(), binary)
    assert list(figures(result)) == ["code_width_ps", "min_spacing_ps", "win_shift_ps",
                                     "dnl_lsb", "inl_lsb", *SHIFTS]
    assert figures(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0, "win_shift_ps": 2.0,
         "dnl_lsb": 0.0, "inl_lsb": 0.0, **dict.fromkeys(SHIFTS, 0.0)}, abs=1e-9)
    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    assert thresholds == pytest.approx([20 * n + 1 for n in names.THRESHOLDS], abs=1e-3)


def test_launch_order_is_free(tmp_path):
    late_together = (12 * NS, 12.03 * NS, 16 * NS)
    early_ahead = (2 * NS, 3.1 * NS, 6 * NS)
    result = measure(tmp_path, lines(launches=(early_ahead, late_together)))
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0, "win_shift_ps": 2.0,
         "dnl_lsb": 0.0, "inl_lsb": 0.0}, abs=1e-9)


# The widest shift sits on threshold 1 or 16, the first and last stage listed.
# Threshold 1 moves the endpoint line, so code 1 is 18 ps of a 598/30 ps LSB.
@pytest.mark.parametrize("stage, width, spacing, error", [
    ((0, 1), (621 - 23) / 30, 18.0, 1 - 18 / ((621 - 23) / 30)),
    ((4, 1), 20.0, 18.0, 2 / 20),
])
def test_widest_shift(tmp_path, stage, width, spacing, error):
    result = measure(tmp_path, lines(shift={stage: 6 * PS}))
    assert linear(result) == pytest.approx(
        {"code_width_ps": width, "min_spacing_ps": spacing, "win_shift_ps": 6.0,
         "dnl_lsb": error, "inl_lsb": error})


# Threshold 1 moves above 2 (and line 0 with it), or 30 above 31.
@pytest.mark.parametrize("stage, step", [((0, 1), 45 * PS), ((1, 8), 105 * PS)])
def test_swapped_thresholds(tmp_path, stage, step):
    result = measure(tmp_path, lines(step={stage: step}))
    assert figures(result)["min_spacing_ps"] == pytest.approx(-5.0)


# Stop line A's taps serve three lines, so the paths are exchanged by their
# delays: the start taps rise 60 ps a stage and the stop taps 60 ps plus the step.
def test_paths_exchanged(tmp_path):
    bench = Bench(20 * NS)
    for start, stop, fall in (TOGETHER, AHEAD):
        delays = {stage: 60 * PS + steps()[stage] for stage in names.stages()}
        bench.pulse(names.START, start, fall)
        bench.pulse(names.STOP, stop, fall)
        launch_taps(bench, start, stop, STOP_DELAYS, delays, BUFFERS, fall)
        reference(bench, stop, fall)
    result = measure(tmp_path, bench)
    assert figures(result)["code_width_ps"] == pytest.approx(-20.0)


# ==============================================================================
# Shift against the schematic stop line
# ==============================================================================

# T26 is line 1 stage 7, T28 line 2 stage 4 and T30 line 1 stage 8. A drawn
# stop stage slower than the schematic one delays STOP, so the threshold falls.
@pytest.mark.parametrize("faster, shifts", [
    (({}, {}), (0.0, 0.0, 0.0)),
    (({stage: 1 * PS for stage in range(1, 9)},) * 2, (-7.0, -4.0, -8.0)),
    (({stage: -1 * PS for stage in range(1, 9)},) * 2, (7.0, 4.0, 8.0)),
    (({8: 2 * PS}, {}), (0.0, 0.0, -1.0)),
    (({}, {4: 3 * PS}), (-3.0, -1.5, -3.0)),
])
def test_shift_against_schematic(tmp_path, faster, shifts):
    found = figures(measure(tmp_path, lines(faster=faster)))
    assert [found[name] for name in SHIFTS] == pytest.approx(shifts, abs=1e-6)
    assert found["code_width_ps"] == pytest.approx(20.0)


def test_schematic_stop_line_missing(tmp_path):
    bench = lines()
    del bench.waves[lines_measure.reference_tap(5)]
    result = measure(tmp_path, bench)
    assert result.returncode != 0 and "v(ref5)" in result.stderr


def test_reference_taps():
    assert lines_measure.reference_tap(0) == "v(refa)"
    assert lines_measure.reference_tap(8) == "v(ref8)"
    with pytest.raises(ValueError):
        lines_measure.reference_tap(9)


# ==============================================================================
# Arbiter skew
# ==============================================================================

# line 2 stage 2 decides threshold 12
SKEWED = (2, 2)


def skewed(stop_won, start_won):
    return lines(skews=({SKEWED: stop_won * PS}, {SKEWED: start_won * PS}))


@pytest.mark.parametrize("stop_won, start_won, moved", [(7, 7, 7), (-7, -7, -7),
                                                        (7, 0, 3.5), (0, -7, -3.5)])
def test_arbiter_skew(tmp_path, stop_won, start_won, moved):
    result = measure(tmp_path, skewed(stop_won, start_won))
    rows = tables(result)["threshold"]
    assert [float(row[3]) for row in rows] == pytest.approx(
        [20 * n + 1 + moved * (n == 12) for n in names.THRESHOLDS], abs=1e-3)
    assert [float(row[4]) for row in rows] == pytest.approx(
        [moved * (n == 12) for n in names.THRESHOLDS], abs=1e-3)
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0 - abs(moved), "win_shift_ps": 2.0,
         "dnl_lsb": abs(moved) / 20, "inl_lsb": abs(moved) / 20})


# Threshold 12 moves above 13.
def test_skew_swaps_thresholds(tmp_path):
    result = measure(tmp_path, skewed(25, 25))
    assert figures(result)["min_spacing_ps"] == pytest.approx(-5.0)


def test_decision_without_edge(tmp_path):
    bench = lines()
    bench.waves[names.stop_decision(0, 8)].points = [(0.0, 0.0)]
    result = measure(tmp_path, bench)
    assert result.returncode != 0 and names.stop_decision(0, 8) in result.stderr


# ==============================================================================
# Linearity
# ==============================================================================

def straight(moved=None):
    """Thresholds 1..31 on a line of 20 ps a code, threshold n moved[n] ps off it."""
    moved = moved or {}
    return [(20 * n + 1 + moved.get(n, 0)) * PS for n in names.THRESHOLDS]


def widths(errors):
    """Thresholds 1..31 from codes of 20 ps, code n errors[n] ps wider."""
    thresholds = [1 * PS]
    for code in range(1, 31):
        thresholds.append(thresholds[-1] + (20 + errors.get(code, 0)) * PS)
    return thresholds


# Codes 10 to 14 are 4 ps wider than an LSB and 15 to 19 as much narrower, so
# threshold 15 sits one LSB off the line while no code is off by more than 0.2.
@pytest.mark.parametrize("thresholds, dnl, inl", [
    (straight(), 0.0, 0.0),
    (straight({12: 5}), 0.25, 0.25),
    (straight({12: -5}), 0.25, 0.25),
    (widths({code: 4 if code < 15 else -4 for code in range(10, 20)}), 0.2, 1.0),
    (widths({code: -4 if code < 15 else 4 for code in range(10, 20)}), 0.2, 1.0),
])
def test_linearity(thresholds, dnl, inl):
    assert taps.linearity(thresholds) == pytest.approx((dnl, inl), abs=1e-9)


# The narrow code is the worst whichever comes first, and the worst threshold sits
# above the line in one order and below it in the other. The +2 ps code keeps the
# endpoints, so the LSB stays 20 ps.
@pytest.mark.parametrize("errors", [{5: 4, 15: 2, 25: -6}, {5: -6, 15: 2, 25: 4}])
def test_linearity_worst_either_order(errors):
    assert taps.linearity(widths(errors)) == pytest.approx((0.3, 0.3))


# Threshold 5 (line 0 stage 3) and 25 (line 0 stage 13) move apart.
@pytest.mark.parametrize("early, late", [(4, -6), (-6, 4)])
def test_linearity_measured_either_order(tmp_path, early, late):
    skews = {(0, 3): early * PS, (0, 13): late * PS}
    result = measure(tmp_path, lines(skews=(skews, skews)))
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 14.0, "win_shift_ps": 2.0,
         "dnl_lsb": 0.3, "inl_lsb": 0.3})


@pytest.mark.parametrize("thresholds, words", [
    (straight()[:30], "30 thresholds"),
    (straight() + [641 * PS], "32 thresholds"),
    (straight()[:12] + [math.nan] + straight()[13:], "threshold 13 is nan"),
    (straight()[:30] + [math.inf], "threshold 31 is inf"),
    ([1 * PS] * 31, "LSB"),
    ([-1e308] + straight()[1:30] + [1e308], "LSB"),
])
def test_linearity_rejected(thresholds, words):
    with pytest.raises(MeasureError, match=words):
        taps.linearity(thresholds)


# The last value of the ascii data is no number, or NaN.
@pytest.mark.parametrize("value, words", [("garbled", "cannot parse"), ("nan", "NaN")])
def test_garbled_value(tmp_path, value, words):
    path = lines().write(tmp_path / "waves.raw", binary=False)
    rows = path.read_text().split("\n")
    last = max(index for index, row in enumerate(rows) if row.startswith("\t"))
    rows[last] = f"\t{value}"
    path.write_text("\n".join(rows))

    result = run("lines", folder=tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr


# ==============================================================================
# Launches
# ==============================================================================

@pytest.mark.parametrize("launches", [
    (TOGETHER,),
    (AHEAD,),
    (TOGETHER, (10 * NS, 10.05 * NS, 16 * NS)),
    (TOGETHER, (10 * NS, 10.5 * NS, 16 * NS)),
    (TOGETHER, (11.1 * NS, 10 * NS, 16 * NS)),
])
def test_launches_rejected(tmp_path, launches):
    result = measure(tmp_path, lines(launches=launches))
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1


def test_pins_exchanged(tmp_path):
    bench = lines()
    bench.waves[names.START], bench.waves[names.STOP] = \
        bench.waves[names.STOP], bench.waves[names.START]
    assert measure(tmp_path, bench).returncode != 0


def test_tap_without_edge(tmp_path):
    bench = lines()
    bench.waves[names.stop_tap(1, 5)].points = [(0.0, 0.0)]
    result = measure(tmp_path, bench)
    assert result.returncode != 0 and names.stop_tap(1, 5) in result.stderr
