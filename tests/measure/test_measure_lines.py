# ------------------------------------------------------------------------------
# test_measure_lines.py     thresholds of the five lines from two launches
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasureError, names, taps
from measure import lines as lines_measure
from synthetic import NS, PS, VDD, Bench, figures, launch_taps, run, steps, tables

STOP_DELAYS = {stage: 60 * PS for stage in names.stages()}
BUFFERS     = (50 * PS, 40 * PS)

SHIFTS      = ["shift_t26_ps", "shift_t28_ps", "shift_t30_ps"]

# launches: START and STOP pin edges and the fall of every tap
STOP_AHEAD  = (3.1 * NS, 2 * NS, 6 * NS)
START_AHEAD = (10 * NS, 11.1 * NS, 16 * NS)

# threshold n at the pins: 20 ps a code and the buffers' skew
OFFSET = 10


def lines(shift=None, step=None, launches=(STOP_AHEAD, START_AHEAD), skews=(None, None),
          stop_skews=(None, None), slower=None, faster=None):
    """A START-won stage is slower than its step by 60 ps, a STOP-won one by 2 ps more.
    Each pair below holds a value for the STOP-won and for the START-won launch:
    skews and stop_skews the latch delays of START and of STOP beyond DECISION,
    slower the extra delay of stop stages. The schematic copy of stop line A runs
    each stage faster[launch][stage] than the drawn one, from the same buffer delay."""
    shift = {stage: 2 * PS for stage in names.stages()} | (shift or {})
    step = steps() | (step or {})
    slower = slower or ({}, {})
    faster = faster or ({}, {})
    bench = Bench(20 * NS)
    for start, stop, fall in launches:
        won_by_stop = stop < start
        launch = 0 if won_by_stop else 1
        delays = {stage: 60 * PS + step[stage] + won_by_stop * shift[stage]
                  for stage in names.stages()}
        stop_delays = {stage: delay + slower[launch].get(stage, 0.0)
                       for stage, delay in STOP_DELAYS.items()}
        bench.pulse(names.START, start, fall)
        bench.pulse(names.STOP, stop, fall)
        launch_taps(bench, start, stop, delays, stop_delays, BUFFERS, fall,
                    skew=skews[launch], stop_skew=stop_skews[launch])
        time = stop + BUFFERS[1]
        bench.pulse(lines_measure.reference_tap(0), time, fall)
        for stage in range(1, lines_measure.REFERENCE_STAGES + 1):
            time += STOP_DELAYS[0, stage] - faster[launch].get(stage, 0.0)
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


def columns(result):
    """Thresholds and latch skews of the table in ps, in order of n."""
    rows = tables(result)["threshold"]
    return [float(row[3]) for row in rows], [float(row[4]) for row in rows]


def moved(shifts):
    """Thresholds in ps, threshold n moved shifts[n] ps."""
    return [20 * n + OFFSET + shifts.get(n, 0) for n in names.THRESHOLDS]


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
    assert result.stdout.split()[:5] == ["threshold", "line", "stage", "threshold_ps",
                                         "latch_ps"]
    thresholds, latches = columns(result)
    assert thresholds == pytest.approx(moved({}), abs=1e-3)
    assert latches == pytest.approx([0.0] * 31, abs=1e-3)


def test_launch_order_is_free(tmp_path):
    late_stop_ahead = (13.1 * NS, 12 * NS, 16 * NS)
    early_start_ahead = (2 * NS, 3.1 * NS, 6 * NS)
    result = measure(tmp_path, lines(launches=(early_start_ahead, late_stop_ahead)))
    assert columns(result)[0] == pytest.approx(moved({}), abs=1e-3)
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0, "win_shift_ps": 2.0,
         "dnl_lsb": 0.0, "inl_lsb": 0.0}, abs=1e-9)


# The widest shift sits on threshold 1 or 16, the first and last stage listed,
# and is the larger of two in either order. START's stages in the STOP-won
# launch time no threshold, so the thresholds stay on their line.
@pytest.mark.parametrize("shift", [
    {(0, 1): 6 * PS},
    {(4, 1): 6 * PS},
    {(0, 1): -6 * PS},
    {(0, 1): 6 * PS, (4, 1): -4 * PS},
    {(0, 1): -4 * PS, (4, 1): 6 * PS},
])
def test_widest_shift(tmp_path, shift):
    result = measure(tmp_path, lines(shift=shift))
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0, "win_shift_ps": 6.0,
         "dnl_lsb": 0.0, "inl_lsb": 0.0}, abs=1e-6)
    assert columns(result)[0] == pytest.approx(moved({}), abs=1e-3)


# Stop tap 2 of stop line A, shared by lines 0 to 2, is 3 ps late. In the
# START-won launch it delays STOP ahead of stages 3 on, in the STOP-won launch
# it delays STOP's arrival at stage 2 alone.
@pytest.mark.parametrize("launch", ["start won", "stop won"])
def test_stop_stage_by_launch(tmp_path, launch):
    late = {(0, 2): 3 * PS}
    slower = ({}, late) if launch == "start won" else (late, {})
    result = measure(tmp_path, lines(slower=slower))

    def lowered(n):
        line, stage = names.threshold_stage(n)
        if line > 2:
            return False
        return stage >= 3 if launch == "start won" else stage == 2

    shifts = {n: -3 for n in names.THRESHOLDS if lowered(n)}
    assert len(shifts) == (14 + 6 + 2 if launch == "start won" else 3)
    assert columns(result) == (pytest.approx(moved(shifts), abs=1e-3),
                               pytest.approx([0.0] * 31, abs=1e-3))


# Threshold 1 moves above 2 (and line 0 with it), or 30 above 31.
@pytest.mark.parametrize("stage, step", [((0, 1), 45 * PS), ((1, 8), 105 * PS)])
def test_swapped_thresholds(tmp_path, stage, step):
    result = measure(tmp_path, lines(step={stage: step}))
    assert figures(result)["min_spacing_ps"] == pytest.approx(-5.0)


# Stop line A's taps serve three lines, so the paths are exchanged by their
# delays: the start taps rise 60 ps a stage and the stop taps 60 ps plus the step.
def test_paths_exchanged(tmp_path):
    bench = Bench(20 * NS)
    for start, stop, fall in (STOP_AHEAD, START_AHEAD):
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
# stop stage slower than the schematic one delays STOP, so the threshold falls;
# it counts where START wins for the stages ahead of the deciding one, and
# where STOP wins for the deciding one.
@pytest.mark.parametrize("faster, shifts", [
    (({}, {}), (0.0, 0.0, 0.0)),
    (({stage: 1 * PS for stage in range(1, 9)},) * 2, (-7.0, -4.0, -8.0)),
    (({stage: -1 * PS for stage in range(1, 9)},) * 2, (7.0, 4.0, 8.0)),
    (({8: 2 * PS}, {}), (0.0, 0.0, -2.0)),
    (({}, {4: 3 * PS}), (-3.0, 0.0, -3.0)),
    (({4: 3 * PS}, {}), (0.0, -3.0, 0.0)),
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
# Latch skew
# ==============================================================================

# line 2 stage 2 decides threshold 12
SKEWED = (2, 2)


def skewed(start=0, stop=0, lost=False):
    """Latch delays of START and of STOP at threshold 12, in the launch that
    each side wins or, with lost, in the one it loses."""
    start_side = {SKEWED: start * PS}
    stop_side = {SKEWED: stop * PS}
    if lost:
        return lines(skews=(start_side, None), stop_skews=(None, stop_side))
    return lines(skews=(None, start_side), stop_skews=(stop_side, None))


# A slow Q takes the threshold up, a slow QB takes it down; a side's latch in
# the launch it loses never falls.
@pytest.mark.parametrize("start, stop, lost, shift", [
    (7,  0,  False, 7),
    (-7, 0,  False, -7),
    (0,  7,  False, -7),
    (0,  -7, False, 7),
    (7,  7,  False, 0),
    (7,  -7, True,  0),
])
def test_latch_skew(tmp_path, start, stop, lost, shift):
    result = measure(tmp_path, skewed(start, stop, lost))
    thresholds, latches = columns(result)
    assert thresholds == pytest.approx(moved({12: shift}), abs=1e-3)
    assert latches == pytest.approx([shift * (n == 12) for n in names.THRESHOLDS], abs=1e-3)
    assert linear(result) == pytest.approx(
        {"code_width_ps": 20.0, "min_spacing_ps": 20.0 - abs(shift), "win_shift_ps": 2.0,
         "dnl_lsb": abs(shift) / 20, "inl_lsb": abs(shift) / 20}, abs=1e-6)


# Threshold 12 moves above 13, or below 11.
@pytest.mark.parametrize("start, stop", [(25, 0), (0, 25)])
def test_latch_skew_swaps_thresholds(tmp_path, start, stop):
    result = measure(tmp_path, skewed(start, stop))
    assert figures(result)["min_spacing_ps"] == pytest.approx(-5.0)


@pytest.mark.parametrize("node", [names.start_latch(0, 8), names.stop_latch(4, 1)])
def test_latch_never_falls(tmp_path, node):
    bench = lines()
    bench.waves[node].points = [(0.0, VDD)]
    result = measure(tmp_path, bench)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert f"{node} does not fall" in result.stderr


@pytest.mark.parametrize("node", [names.start_latch(0, 1), names.stop_latch(3, 2)])
def test_latch_missing(tmp_path, node):
    bench = lines()
    del bench.waves[node]
    result = measure(tmp_path, bench)
    assert result.returncode == 1 and node in result.stderr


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
    result = measure(tmp_path, lines(skews=(None, skews)))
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

# START and STOP together, less than 1000 ps apart either way, or both launches
# ahead the same way
@pytest.mark.parametrize("launches, words", [
    ((STOP_AHEAD,), "1 launches with STOP ahead and 0 with START ahead"),
    ((START_AHEAD,), "0 launches with STOP ahead and 1 with START ahead"),
    (((2 * NS, 2.03 * NS, 6 * NS), START_AHEAD), "interval of 30.0 ps"),
    ((STOP_AHEAD, (10 * NS, 10.9 * NS, 16 * NS)), "interval of 900.0 ps"),
    (((2.9 * NS, 2 * NS, 6 * NS), START_AHEAD), "interval of -900.0 ps"),
    (((2 * NS, 3.1 * NS, 6 * NS), START_AHEAD), "0 launches with STOP ahead and 2"),
    ((STOP_AHEAD, (11.1 * NS, 10 * NS, 16 * NS)), "2 launches with STOP ahead and 0"),
])
def test_launches_rejected(tmp_path, launches, words):
    result = measure(tmp_path, lines(launches=launches))
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr


# The STOP-won launch then looks START-won, and its line inputs rise ahead of
# the pins that seem to drive them.
def test_pins_exchanged(tmp_path):
    bench = lines()
    bench.waves[names.START], bench.waves[names.STOP] = \
        bench.waves[names.STOP], bench.waves[names.START]
    result = measure(tmp_path, bench)
    assert result.returncode == 1 and "stop_linea) does not rise" in result.stderr


def test_tap_without_edge(tmp_path):
    bench = lines()
    bench.waves[names.stop_tap(1, 5)].points = [(0.0, 0.0)]
    result = measure(tmp_path, bench)
    assert result.returncode != 0 and names.stop_tap(1, 5) in result.stderr


# ==============================================================================
# Agreement beside the lines
# ==============================================================================

# In a sign-off run without the model's decks the agreement cannot be made: it
# says why and prints no figure, and the lines' own figures stand.
def test_lines_figures_stand_without_the_agreement(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "cold")
    result = measure(tmp_path, lines())
    assert result.returncode == 0
    found = figures(result)
    assert found["code_width_ps"] == pytest.approx(20.0)
    assert "code_width_error_pct" not in found
    assert "no agreement" in result.stderr
