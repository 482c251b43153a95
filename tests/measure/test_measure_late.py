# ------------------------------------------------------------------------------
# test_measure_late.py     late conversion errors and capture slack
# ------------------------------------------------------------------------------

import pytest

from measure import late, names
from synthetic import NS, PS, Core, Wave, figures, launch_taps, run, steps, tables, threshold_code

STOP_DELAYS  = {stage: 60 * PS for stage in names.stages()}
START_DELAYS = {stage: 60 * PS + step for stage, step in steps().items()}
BUFFERS      = (50 * PS, 25 * PS)
THRESHOLDS   = [(25 + 20 * n) * PS for n in names.THRESHOLDS]

# conversions: START after the CLK edge, interval
LATE       = (0.5 * NS, 1050 * PS)
MID        = (0.2 * NS, 310 * PS)
STOP_FIRST = (0.5 * NS, -300 * PS)

# after the CLK rising edge: line 0's last decision, CLKB, RL and the taps
DECISION   = 4.2 * NS
CAPTURE    = 5.06 * NS
LINE_RESET = 5.4 * NS
TAP_FALL   = 6.0 * NS
RELEASE    = 7.5 * NS

# The slack is CLKB's rise less the later of l0s16's last rise and G0's last
# crossing, both taken from the earlier of START and STOP to RL's rise.
SLACK = CAPTURE - DECISION


def gray(code):
    return code ^ code >> 1


class Late(Core):
    """A late full-scale conversion, a mid-scale one and one with STOP ahead,
    in the order given."""

    def __init__(self, order=(LATE, MID, STOP_FIRST)):
        super().__init__(len(order))
        self.order = order
        self.codes = [31 if timing == LATE else threshold_code(timing[1], THRESHOLDS)
                      for timing in order]
        self.faults = {}
        self.decision = DECISION
        self.glitches = []
        self.gray = []
        self.waves[late.CAPTURE_CLOCK] = Wave(self.vdd)
        self.waves[late.LINE_RESET] = Wave(self.vdd).to(1.5 * NS, 0.0)
        self.waves[late.GRAY0] = Wave()

    def finish(self):
        for period, ((offset, interval), code) in enumerate(zip(self.order, self.codes)):
            edge = self.rise(period)
            start, stop = self.convert(period, interval, code, offset=offset,
                                       **self.faults.get(period, {}))
            launch_taps(self, start, stop, START_DELAYS, STOP_DELAYS, BUFFERS, edge + TAP_FALL)

            # capture, then the line reset, which clears every decision
            self[late.CAPTURE_CLOCK].to(edge + 60 * PS, 0.0).to(edge + CAPTURE, self.vdd)
            self.pulse(late.LINE_RESET, edge + LINE_RESET, edge + RELEASE)

            # line 0's last decision and G0 moves in the late conversion
            if (offset, interval) == LATE:
                for rise, fall in self.glitches:
                    self.pulse(names.start_won(0, 16), edge + rise, edge + fall)
                if self.decision is not None:
                    self.pulse(names.start_won(0, 16), edge + self.decision, edge + TAP_FALL)
                for rise, fall in self.gray:
                    self.pulse(late.GRAY0, edge + rise, edge + fall)
            if gray(code) & 1:
                self.pulse(late.GRAY0, start + 1 * NS, edge + TAP_FALL)
        return super().finish()


def measure(tmp_path, bench, binary=True):
    bench.finish().write(tmp_path / "waves.raw", binary)
    return run("late", folder=tmp_path)


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("order", [(LATE, MID, STOP_FIRST), (STOP_FIRST, MID, LATE),
                                   (MID, LATE, STOP_FIRST)])
def test_clean_run(tmp_path, binary, order):
    result = measure(tmp_path, Late(order), binary)
    assert figures(result) == pytest.approx({"late_errors": 0, "late_slack_ns": SLACK / NS},
                                            abs=1e-3)

    rows = tables(result)["conversion"]
    assert sorted((row[4], row[7]) for row in rows) == [("0", "0"), ("14", "14"), ("31", "31")]
    thresholds = [float(row[3]) for row in tables(result)["threshold"]]
    assert thresholds == pytest.approx([threshold / PS for threshold in THRESHOLDS], abs=1e-3)


# The bench's own third conversion, STOP 0.2 ns after the CLK edge and START
# 300 ps after it; a STOP further ahead than the 0.5 ns in which a
# conversion's STOP is sought is not found.
def test_stop_ahead_as_in_bench(tmp_path):
    result = measure(tmp_path, Late((LATE, MID, (0.5 * NS, -300 * PS))))
    assert figures(result) == pytest.approx({"late_errors": 0, "late_slack_ns": SLACK / NS},
                                            abs=1e-3)


# G0 settling after the decision sets the slack; before it, or after RL, it does not.
@pytest.mark.parametrize("pulse, slack", [((3.0 * NS, 4.7 * NS), 0.36 * NS),
                                          ((3.0 * NS, 3.9 * NS), SLACK),
                                          ((5.5 * NS, 5.8 * NS), SLACK)])
def test_gray_settling(tmp_path, pulse, slack):
    bench = Late()
    bench.gray = [pulse]
    assert figures(measure(tmp_path, bench))["late_slack_ns"] == pytest.approx(slack / NS, abs=1e-3)


# an early glitch on l0s16 is not its decision
def test_decision_glitch(tmp_path):
    bench = Late()
    bench.glitches = [(3.0 * NS, 3.2 * NS)]
    assert figures(measure(tmp_path, bench))["late_slack_ns"] == pytest.approx(SLACK / NS, abs=1e-3)


def test_decision_after_capture(tmp_path):
    bench = Late()
    bench.decision = CAPTURE + 0.2 * NS
    assert figures(measure(tmp_path, bench))["late_slack_ns"] == pytest.approx(-0.2, abs=1e-3)


# ==============================================================================
# Counted errors
# ==============================================================================

# the late conversion must read 31, the one with STOP ahead 0
@pytest.mark.parametrize("period, offset", [(0, -1), (1, 1), (1, -1), (2, 1)])
def test_code_one_off(tmp_path, period, offset):
    bench = Late()
    bench.codes[period] += offset
    assert figures(measure(tmp_path, bench))["late_errors"] == 1


@pytest.mark.parametrize("period", [0, 1, 2])
@pytest.mark.parametrize("fault", [{"valid": 0}, {"undecided": (2,)}])
def test_conversion_fault(tmp_path, period, fault):
    bench = Late()
    bench.faults[period] = fault
    assert figures(measure(tmp_path, bench))["late_errors"] == 1


# ==============================================================================
# Missing and garbled input
# ==============================================================================

@pytest.mark.parametrize("name", [late.CAPTURE_CLOCK, late.LINE_RESET, late.GRAY0,
                                  names.start_won(0, 16), names.start_latch(0, 1),
                                  names.stop_latch(4, 1)])
def test_missing_vector(tmp_path, name):
    bench = Late().finish()
    del bench.waves[name]
    bench.write(tmp_path / "waves.raw")
    result = run("late", folder=tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


def test_no_decision(tmp_path):
    bench = Late()
    bench.decision = None
    result = measure(tmp_path, bench)
    assert result.returncode != 0
    assert names.start_won(0, 16) in result.stderr


@pytest.mark.parametrize("order", [(LATE,), (LATE, MID), (LATE, MID, STOP_FIRST, MID)])
def test_conversion_count(tmp_path, order):
    result = measure(tmp_path, Late(order))
    assert result.returncode == 1
    assert f"{len(order)} conversions" in result.stderr


# The third conversion has STOP 10 ps after START instead of ahead of it.
def test_no_stop_first(tmp_path):
    result = measure(tmp_path, Late((LATE, MID, (0.5 * NS, 10 * PS))))
    assert result.returncode == 1
    assert "no conversion has STOP ahead of START" in result.stderr


# STOP 1050 ps after START is no pair once the pins are exchanged.
def test_pins_exchanged(tmp_path):
    bench = Late().finish()
    bench.waves[names.START], bench.waves[names.STOP] = \
        bench.waves[names.STOP], bench.waves[names.START]
    bench.write(tmp_path / "waves.raw")
    result = run("late", folder=tmp_path)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1
    assert "no STOP edge near START" in result.stderr


def test_truncated_file(tmp_path):
    path = Late().finish().write(tmp_path / "waves.raw")
    path.write_bytes(path.read_bytes()[:-100])
    assert run("late", folder=tmp_path).returncode != 0


def test_no_file(tmp_path):
    result = run("late", folder=tmp_path)
    assert result.returncode != 0
    assert "waves.raw" in result.stderr


def test_stop_too_far_ahead_fails(tmp_path):
    result = measure(tmp_path, Late((LATE, MID, (1.3 * NS, -1050 * PS))))
    assert result.returncode != 0 and "no STOP edge near START" in result.stderr
