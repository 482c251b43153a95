# ------------------------------------------------------------------------------
# test_measure_readout.py     readout errors and reset margin of the core
# ------------------------------------------------------------------------------

import pytest

from measure import names
from synthetic import NS, PS, VDD, Core, figures, launch_taps, run, steps, tables, threshold_code

# Stage delays, and edge buffers with 25 ps of skew in the first conversion,
# which follows the long reset and times the buffers. The later ones' buffers
# differ and must not count.
STOP_DELAYS  = {stage: 60 * PS for stage in names.stages()}
START_DELAYS = {stage: 60 * PS + step for stage, step in steps().items()}
SLOWER       = {stage: delay + 3 * PS for stage, delay in START_DELAYS.items()}
FIRST        = (50 * PS, 25 * PS)
LATER        = (40 * PS, 30 * PS)

THRESHOLDS = [(25 + 20 * n) * PS for n in names.THRESHOLDS]
INTERVALS  = [interval * PS for interval in (-40, 20, 100, 180, 260, 340, 420, 500, 580, 660, 1050)]

# reset after the falling CLK edge: pulse, taps, arbiters
RESET_RISE   = 1.5 * NS
TAP_FALL     = 1.0 * NS
ARBITER_FALL = 1.2 * NS
MARGIN       = 5 * NS - RESET_RISE


class Readout(Core):
    """Conversions in every other period; the widest alone has nominal stage delays."""

    def __init__(self, intervals=INTERVALS, codes=None):
        super().__init__(2 * len(intervals) + 2)
        self.intervals = intervals
        self.codes = list(codes or [threshold_code(interval, THRESHOLDS) for interval in intervals])
        self.faults = {}
        self.late = {}
        self.skews = {}
        self.stop_skews = {}
        self.held = {}
        self[names.RESET_PULSE].to(1 * NS, self.vdd)

    def period(self, number):
        return 2 * number + 1

    def finish(self):
        widest = max(self.intervals)
        for number, (interval, code) in enumerate(zip(self.intervals, self.codes)):
            period = self.period(number)
            fall = self.fall(period)
            start, stop = self.convert(period, interval, code, **self.faults.get(number, {}))

            # late signals: name and delay from the falling CLK edge
            late = {name: fall + delay for name, delay in self.late.get(number, {}).items()}
            buffers = FIRST if number == 0 else LATER
            buffers = (buffers[0] + self.held.get(number, 0.0), buffers[1])
            delays = START_DELAYS if interval == widest else SLOWER
            arrivals = launch_taps(self, start, stop, delays, STOP_DELAYS, buffers,
                                   fall + TAP_FALL, late, self.skews.get(number),
                                   self.stop_skews.get(number))

            # the arbiter takes the first decision
            for line, stage in names.stages():
                decided = (arrivals["start decision", line, stage],
                           arrivals["stop decision", line, stage])
                won = decided[0] < decided[1]
                winner = (names.start_won if won else names.stop_won)(line, stage)
                self.pulse(winner, max(decided) + 15 * PS, late.get(winner, fall + ARBITER_FALL))

            self[names.RESET_PULSE].to(fall + 0.1 * NS, 0.0)
            self[names.RESET_PULSE].to(late.get(names.RESET_PULSE, fall + RESET_RISE), self.vdd)
        return super().finish()


def measure(tmp_path, bench, binary=True):
    bench.finish().write(tmp_path / "waves.raw", binary)
    return run("readout", folder=tmp_path)


# ==============================================================================
# Clean runs
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_clean_run(tmp_path, binary):
    result = measure(tmp_path, Readout(), binary)
    assert figures(result) == pytest.approx({"readout_errors": 0, "reset_margin_ns": MARGIN / NS})

    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    assert thresholds == pytest.approx([threshold / PS for threshold in THRESHOLDS], abs=1e-3)
    assert len(tables(result)["conversion"]) == len(INTERVALS)
    assert "idle periods 13 errors 0" in result.stdout


def test_widest_first(tmp_path):
    result = measure(tmp_path, Readout(INTERVALS[::-1]))
    assert figures(result) == pytest.approx({"readout_errors": 0, "reset_margin_ns": MARGIN / NS})


def test_guard_band(tmp_path):
    intervals = INTERVALS[:-1] + [106.5 * PS, 107.5 * PS, 1050 * PS]
    codes = [threshold_code(interval, THRESHOLDS) for interval in INTERVALS[:-1]] + [3, 3, 31]
    assert figures(measure(tmp_path, Readout(intervals, codes)))["readout_errors"] == 1


# ==============================================================================
# Counted faults
# ==============================================================================

@pytest.mark.parametrize("offset", [1, -1])
def test_wrong_code(tmp_path, offset):
    bench = Readout()
    bench.codes[4] += offset
    assert figures(measure(tmp_path, bench))["readout_errors"] == 1


@pytest.mark.parametrize("fault", [{"valid": 0}, {"undecided": (3,)}])
def test_conversion_fault(tmp_path, fault):
    bench = Readout()
    bench.faults[5] = fault
    assert figures(measure(tmp_path, bench))["readout_errors"] == 1


@pytest.mark.parametrize("code, valid, undecided", [(0, 1, ()), (4, 0, ()), (0, 0, (1,))])
def test_idle_fault(tmp_path, code, valid, undecided):
    bench = Readout()
    bench.output(bench.period(3) + 1, code, valid, undecided)
    result = measure(tmp_path, bench)
    assert figures(result)["readout_errors"] == 1
    assert "idle periods 13 errors 1" in result.stdout


# ==============================================================================
# Reset margin
# ==============================================================================

LAST = len(INTERVALS) - 1


@pytest.mark.parametrize("number", [0, LAST])
@pytest.mark.parametrize("kind", ["pulse", "tap", "line input", "arbiter"])
def test_latest_signal(tmp_path, number, kind):
    # conversion 0 is won by STOP everywhere, the last one by START
    signal = {"pulse":      names.RESET_PULSE,
              "tap":        names.stop_tap(2, 3),
              "line input": names.start_line(0),
              "arbiter":    names.start_won(0, 16) if number else names.stop_won(0, 16)}[kind]
    bench = Readout()
    bench.late[number] = {signal: 4.0 * NS}
    assert figures(measure(tmp_path, bench))["reset_margin_ns"] == pytest.approx(1.0)


def test_busy_at_clock_edge(tmp_path):
    bench = Readout()
    bench.late[3] = {names.stop_won(1, 8): 5.3 * NS}
    assert figures(measure(tmp_path, bench))["reset_margin_ns"] == pytest.approx(-0.3)


# A tap of conversion 0 falls just after the next START edge, the last one never.
@pytest.mark.parametrize("number, delay", [(0, 15.3 * NS), (LAST, 100 * NS)])
def test_tap_never_falls(tmp_path, number, delay):
    bench = Readout()
    bench.late[number] = {names.start_tap(3, 2): delay}
    result = measure(tmp_path, bench)
    assert result.returncode != 0
    assert names.start_tap(3, 2) in result.stderr


# ==============================================================================
# Latch skew
# ==============================================================================

# line 2 stage 2 decides threshold 12
SKEWED = (2, 2)


def skewed(start=0, stop=0, numbers=range(len(INTERVALS)), stop_numbers=None):
    """Latch delays of START and of STOP at threshold 12 in the conversions given."""
    bench = Readout()
    for number in numbers:
        bench.skews[number] = {SKEWED: start * PS}
    for number in numbers if stop_numbers is None else stop_numbers:
        bench.stop_skews[number] = {SKEWED: stop * PS}
    return bench


# 6 ps keeps threshold 12 more than the guard band from the conversion at 260 ps.
@pytest.mark.parametrize("start, stop, shift", [(6, 0, 6), (-6, 0, -6), (0, 6, -6), (0, -6, 6),
                                                (6, 6, 0)])
def test_latch_skew(tmp_path, start, stop, shift):
    result = measure(tmp_path, skewed(start, stop))
    assert figures(result) == pytest.approx({"readout_errors": 0, "reset_margin_ns": MARGIN / NS})

    rows = tables(result)["threshold"]
    assert [float(row[3]) for row in rows] == pytest.approx(
        [25 + 20 * n + shift * (n == 12) for n in names.THRESHOLDS], abs=1e-3)
    assert [float(row[4]) for row in rows] == pytest.approx(
        [shift * (n == 12) for n in names.THRESHOLDS], abs=1e-3)


# START's latch counts in the widest conversion alone, STOP's in conversion 0,
# the one with STOP ahead.
@pytest.mark.parametrize("start, stop, numbers, stop_numbers, shift", [
    (6, 0, range(LAST), (), 0),
    (6, 0, [LAST], (), 6),
    (0, 6, (), range(1, LAST + 1), 0),
    (0, 6, (), [0], -6),
])
def test_latch_of_each_side(tmp_path, start, stop, numbers, stop_numbers, shift):
    result = measure(tmp_path, skewed(start, stop, numbers, stop_numbers))
    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    assert thresholds[11] == pytest.approx(265 + shift, abs=1e-3)


# With two conversions STOP first, in either order, the one further ahead
# gives STOP's side.
@pytest.mark.parametrize("first, second", [(-300, -40), (-40, -300)])
def test_stop_furthest_ahead(tmp_path, first, second):
    intervals = [first * PS, second * PS] + INTERVALS[1:]
    bench = Readout(intervals)
    bench.stop_skews[intervals.index(-300 * PS)] = {SKEWED: 6 * PS}
    result = measure(tmp_path, bench)
    assert figures(result)["readout_errors"] == 0
    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    assert thresholds == pytest.approx([25 + 20 * n - 6 * (n == 12) for n in names.THRESHOLDS],
                                       abs=1e-3)


# Threshold 12 falls to 253 ps, so the conversion at 260 ps must give code 12.
@pytest.mark.parametrize("start, stop", [(-12, 0), (0, 12)])
def test_skew_sets_expected_code(tmp_path, start, stop):
    result = measure(tmp_path, skewed(start, stop))
    assert figures(result)["readout_errors"] == 1
    row = next(row for row in tables(result)["conversion"] if row[2] == "260.0")
    assert row[4:7] == ["11", "1", "12"]


# ==============================================================================
# Missing and garbled input
# ==============================================================================

# STOP at the same moment as START is not ahead of it.
@pytest.mark.parametrize("first", [None, 0])
def test_no_stop_first(tmp_path, first):
    intervals = ([] if first is None else [first * PS]) + INTERVALS[1:]
    result = measure(tmp_path, Readout(intervals))
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert "no conversion has STOP ahead of START" in result.stderr


@pytest.mark.parametrize("node", [names.start_latch(0, 16), names.stop_latch(2, 2)])
def test_latch_never_falls(tmp_path, node):
    bench = Readout().finish()
    bench.waves[node].points = [(0.0, VDD)]
    bench.write(tmp_path / "waves.raw")
    result = run("readout", folder=tmp_path)
    assert result.returncode == 1 and f"{node} does not fall" in result.stderr


# STOP 1050 ps after START is no pair once the pins are exchanged. Up to
# 420 ps, the line inputs then rise ahead of the pins that seem to drive them.
@pytest.mark.parametrize("intervals, words", [(INTERVALS, "no STOP edge near START"),
                                              (INTERVALS[:7], "stop_linea) does not rise")])
def test_pins_exchanged(tmp_path, intervals, words):
    bench = Readout(intervals).finish()
    bench.waves[names.START], bench.waves[names.STOP] = \
        bench.waves[names.STOP], bench.waves[names.START]
    bench.write(tmp_path / "waves.raw")
    result = run("readout", folder=tmp_path)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert words in result.stderr


# An arm latch that holds START's launch in a later conversion delays its line
# inputs; the thresholds, timed from the line inputs with the buffers of the
# first conversion, stay where they are. The first conversion follows the
# long reset, so no arm latch holds it.
@pytest.mark.parametrize("number", [LAST, 0])
def test_held_launch_moves_no_threshold(tmp_path, number):
    bench = Readout()
    bench.held[number] = 30 * PS
    result = measure(tmp_path, bench)
    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    moved = 30 if number == 0 else 0
    assert thresholds == pytest.approx([threshold / PS + moved for threshold in THRESHOLDS],
                                       abs=1e-3)
