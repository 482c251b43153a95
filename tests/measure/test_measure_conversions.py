# ------------------------------------------------------------------------------
# test_measure_conversions.py     function errors of the clocked core
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import names
from synthetic import NS, PS, Core, figures, run, threshold_code

THRESHOLDS = [(10 + 20 * n) * PS for n in names.THRESHOLDS]
INTERVALS  = list(np.linspace(-40, 1050, 16) * PS)


def core(intervals=INTERVALS, codes=None):
    codes = codes or [threshold_code(interval, THRESHOLDS) for interval in intervals]
    bench = Core(len(intervals) + 2)
    for index, (interval, code) in enumerate(zip(intervals, codes)):
        bench.convert(index + 1, interval, code)
    return bench


def interrupted_core(results=((0, 0),), resets=((0.6 * NS, 1.6 * NS),)):
    """Interrupted periods from 1, each with (code, VALID), then the 16 conversions."""
    first = len(results) + 1
    bench = Core(first + len(INTERVALS) + 1)
    for period, (code, valid) in enumerate(results, 1):
        bench.convert(period, 200 * PS, code, valid)
        for begin, end in resets:
            bench.reset(period, begin, end)
    for index, interval in enumerate(INTERVALS):
        bench.convert(first + index, interval, threshold_code(interval, THRESHOLDS))
    return bench


def errors(tmp_path, bench, binary=True):
    bench.finish().write(tmp_path / "waves.raw", binary)
    return figures(run("conversions", folder=tmp_path))["function_errors"]


# ==============================================================================
# Clean runs
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_clean_run(tmp_path, binary):
    bench = core()
    bench.finish().write(tmp_path / "waves.raw", binary)
    result = run("conversions", folder=tmp_path)
    assert figures(result) == {"function_errors": 0}

    rows = [line.split() for line in result.stdout.splitlines() if line.split()[0].isdigit()]
    assert len(rows) == 16
    assert rows[0][2:] == ["-40.0", "00000", "0", "1"]
    assert rows[-1][2:] == ["1050.0", "11111", "31", "1"]


def test_time_order_is_free(tmp_path):
    assert errors(tmp_path, core(INTERVALS[::-1])) == 0


def test_path_argument(tmp_path):
    core().finish().write(tmp_path / "other.raw")
    assert figures(run("conversions", path=tmp_path / "other.raw")) == {"function_errors": 0}


# ==============================================================================
# Counted faults
# ==============================================================================

def test_falling_code(tmp_path):
    bench = core()
    bench.output(9, 20)
    assert errors(tmp_path, bench) == 1


def test_missing_valid(tmp_path):
    bench = core()
    bench.output(5, threshold_code(INTERVALS[4], THRESHOLDS), valid=0)
    assert errors(tmp_path, bench) == 1


@pytest.mark.parametrize("bits", [(2,), (0, 4)])
def test_undecided_bits(tmp_path, bits):
    bench = core()
    bench.output(7, threshold_code(INTERVALS[6], THRESHOLDS), undecided=bits)
    assert errors(tmp_path, bench) == len(bits)


def test_code_below_zero(tmp_path):
    bench = core()
    bench.output(1, 1)
    assert errors(tmp_path, bench) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale(tmp_path, order):
    intervals = INTERVALS[::order]
    codes = [min(threshold_code(interval, THRESHOLDS), 30) for interval in intervals]
    assert errors(tmp_path, core(intervals, codes)) == 1


def test_start_stop_exchanged(tmp_path):
    intervals = [interval * PS for interval in (-40, 40, 120, 200, 280, 450)]
    codes = [0, 1, 5, 9, 13, 31]
    assert errors(tmp_path, core(intervals, codes)) == 0

    bench = core(intervals, codes).finish()
    bench.waves[names.START], bench.waves[names.STOP] = \
        bench.waves[names.STOP], bench.waves[names.START]
    bench.write(tmp_path / "waves.raw")
    # five codes above 0 below zero, five falls, 0 at the largest interval
    assert figures(run("conversions", folder=tmp_path))["function_errors"] == 11


# ==============================================================================
# Conversions interrupted by RST
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_interrupted_without_valid(tmp_path, binary):
    bench = interrupted_core()
    bench.finish().write(tmp_path / "waves.raw", binary)
    result = run("conversions", folder=tmp_path)
    assert figures(result) == {"function_errors": 0, "interrupted_valid": 0}

    rows = [line.split() for line in result.stdout.splitlines() if line.split()[0].isdigit()]
    assert [row[0] for row in rows] == [str(number) for number in range(1, 17)]
    assert rows[0][2:] == ["-40.0", "00000", "0", "1"]
    assert ("interrupted period at 12.000 ns, START at 12.200 ns: bits 00000, valid 0"
            in result.stdout.splitlines())


def test_interrupted_reads_valid(tmp_path):
    interrupted_core([(0, 1)]).finish().write(tmp_path / "waves.raw")
    found = figures(run("conversions", folder=tmp_path))
    assert found == {"function_errors": 0, "interrupted_valid": 1}


@pytest.mark.parametrize("results, count", [
    ([(0, 1), (0, 0)], 1),
    ([(0, 0), (0, 1)], 1),
    ([(0, 1), (31, 1)], 2),
])
def test_interrupted_periods_counted(tmp_path, results, count):
    interrupted_core(results).finish().write(tmp_path / "waves.raw")
    found = figures(run("conversions", folder=tmp_path))
    assert found == {"function_errors": 0, "interrupted_valid": count}


def test_interrupted_valid_undecided(tmp_path):
    interrupted_core([(0, 0.5)]).finish().write(tmp_path / "waves.raw")
    assert figures(run("conversions", folder=tmp_path))["interrupted_valid"] == 1


@pytest.mark.parametrize("reset", [(-0.5 * NS, 0.1 * NS), (0.05 * NS, 0.15 * NS),
                                   (6 * NS, 7 * NS)])
def test_reset_anywhere_in_the_period(tmp_path, reset):
    interrupted_core([(0, 1)], [reset]).finish().write(tmp_path / "waves.raw")
    assert figures(run("conversions", folder=tmp_path)) == {"function_errors": 0,
                                                            "interrupted_valid": 1}


def test_conversion_after_interrupted_counts(tmp_path):
    bench = interrupted_core()
    bench.output(2, 0, valid=0)
    assert errors(tmp_path, bench) == 1


def test_reset_in_idle_period(tmp_path):
    bench = core()
    bench.reset(len(INTERVALS) + 1, 0.6 * NS, 1.6 * NS)
    bench.finish().write(tmp_path / "waves.raw")
    assert figures(run("conversions", folder=tmp_path)) == {"function_errors": 0}


# ==============================================================================
# Unusable input
# ==============================================================================

def test_no_reset_vector(tmp_path):
    bench = interrupted_core().finish()
    del bench.waves[names.RESET]
    bench.write(tmp_path / "waves.raw")
    result = run("conversions", folder=tmp_path)
    assert result.returncode != 0 and "v(rst)" in result.stderr


def test_every_conversion_interrupted(tmp_path):
    bench = Core(3)
    bench.convert(1, 200 * PS, 0, valid=0)
    bench.reset(1, 0.6 * NS, 1.6 * NS)
    bench.finish().write(tmp_path / "waves.raw")
    result = run("conversions", folder=tmp_path)
    assert result.returncode != 0 and "interrupted" in result.stderr


def test_no_start(tmp_path):
    bench = Core(4)
    bench.finish()
    bench[names.START]
    bench[names.STOP]
    bench.write(tmp_path / "waves.raw")
    result = run("conversions", folder=tmp_path)
    assert result.returncode != 0 and "v(start)" in result.stderr


def test_no_stop_near_start(tmp_path):
    bench = core([0.0, 3000 * PS], [0, 31])
    bench.finish().write(tmp_path / "waves.raw")
    result = run("conversions", folder=tmp_path)
    assert result.returncode != 0 and "STOP" in result.stderr


def test_flat_clock(tmp_path):
    bench = core()
    bench.finish().waves[names.CLOCK].points = [(0.0, 0.0)]
    bench.write(tmp_path / "waves.raw")
    result = run("conversions", folder=tmp_path)
    assert result.returncode != 0 and "v(clk)" in result.stderr
