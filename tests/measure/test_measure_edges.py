# ------------------------------------------------------------------------------
# test_measure_edges.py     supply, crossings, samples and names
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError, names
from measure.edges import Signals, crossings
from measure.raw import Waves

NAMES = ["time", names.SUPPLY, "v(a)"]


def signals(time, supply, wave):
    return Signals(Waves("w.raw", "tran", NAMES, np.column_stack([time, supply, wave])))


# ==============================================================================
# Crossings
# ==============================================================================

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.5, 6.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.25, 0.0])
    assert crossings(time, values, 0.5, True) == pytest.approx([1.25])
    assert crossings(time, values, 0.5, False) == pytest.approx([4 + 0.5 * 0.5 / 0.75])
    assert crossings(time, values, 0.2, True) == pytest.approx([1.1])


def test_supply_median():
    # the dense ramp holds most points in 10% of the run; 1.08 V rules the rest
    time = np.concatenate([np.linspace(0, 0.99, 100),
                           np.linspace(1, 4.9, 50),
                           np.linspace(5, 10, 40)])
    supply = np.select([time < 1, time < 5], [0.0, 1.08], 1.2)
    assert signals(time, supply, time * 0).supply == pytest.approx(1.08)


def test_supply_missing():
    with pytest.raises(MeasureError, match="supply"):
        signals(np.linspace(0, 1, 5), np.zeros(5), np.zeros(5))


# ==============================================================================
# Samples and windows
# ==============================================================================

def test_logic_levels():
    time = np.arange(8.0)
    wave = np.array([0.91, 0.89, 0.6, 0.5, 0.4, 0.11, 0.09, 0.0]) * 1.08
    bench = signals(time, np.full(8, 1.08), wave)
    assert [bench.bit("v(a)", t) for t in time] == [1, None, None, None, None, None, 0, 0]


def test_windows():
    time = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0, 3.1, 4.0, 4.1, 5.0])
    wave = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0]) * 1.2
    bench = signals(time, np.full(10, 1.2), wave)
    assert bench.first_rise("v(a)", 1.5) == pytest.approx(3.05)
    assert bench.first_fall("v(a)", 0.0) == pytest.approx(2.05)
    assert bench.first_fall("v(a)", 2.05) == pytest.approx(4.05)
    assert bench.last_fall("v(a)", 0.0, 5.0) == pytest.approx(4.05)
    assert bench.last_high("v(a)", 0.0, 3.5) == 3.5
    assert bench.last_high("v(a)", 0.0, 3.0) == pytest.approx(2.05)
    assert bench.last_high("v(a)", 2.5, 3.0) is None
    with pytest.raises(MeasureError, match="still high"):
        bench.last_fall("v(a)", 0.0, 3.5)
    with pytest.raises(MeasureError, match="does not rise"):
        bench.first_rise("v(a)", 3.5)
    with pytest.raises(MeasureError, match="v\\(a\\) does not fall"):
        bench.first_fall("v(a)", 2.5, 4.0)


# ==============================================================================
# Names
# ==============================================================================

def test_threshold_stages():
    assert [names.threshold_stage(n) for n in (1, 2, 3, 8, 16, 24, 30, 31)] == \
        [(0, 1), (1, 1), (0, 2), (3, 1), (4, 1), (3, 2), (1, 8), (0, 16)]
    assert sorted(names.threshold_stage(n) for n in names.THRESHOLDS) == sorted(names.stages())


def test_taps():
    assert names.start_tap(0, 0) == "v(xdut.start_line0)"
    assert names.stop_tap(2, 0) == "v(xdut.stop_linea)"
    assert names.stop_tap(4, 0) == "v(xdut.stop_lineb)"
    assert names.start_tap(0, 7) == "v(xdut.xgroupa.xsection.s7)"
    assert names.stop_tap(0, 1) == "v(xdut.xgroupa.xsection.p1)"
    assert names.start_tap(0, 8) == "v(xdut.xgroupa.s0_8)"
    assert names.stop_tap(0, 7) == names.stop_tap(1, 7) == "v(xdut.xgroupa.xsection.p7)"
    assert names.stop_tap(0, 4) == names.stop_tap(2, 4) == "v(xdut.xgroupa.xsection.p4)"
    assert names.stop_tap(1, 8) == "v(xdut.xgroupa.pa8)"
    assert names.start_tap(3, 2) == "v(xdut.xgroupb.s3_2)"
    assert names.stop_tap(3, 1) == names.stop_tap(4, 1) == "v(xdut.xgroupb.pb1)"
    assert names.start_won(2, 3) == "v(xdut.l2s3)" and names.stop_won(2, 3) == "v(xdut.l2r3)"
    with pytest.raises(ValueError):
        names.start_tap(4, 2)
    with pytest.raises(ValueError):
        names.stop_tap(5, 1)


def test_latches():
    assert names.start_latch(0, 1) == "v(xdut.xgroupa.xsection.xa1_q)"
    assert names.stop_latch(0, 8) == "v(xdut.xgroupa.xsection.xa8_qb)"
    assert names.start_latch(0, 9) == "v(xdut.xgroupa.x0_9.xa.q)"
    assert names.stop_latch(1, 8) == "v(xdut.xgroupa.x1_8.xa.qb)"
    assert names.start_latch(4, 1) == "v(xdut.xgroupb.x4_1.xa.q)"
    assert names.stop_latch(4, 1) == "v(xdut.xgroupb.x4_1.xa.qb)"
    for line, stage in [(0, 0), (0, 17), (3, 3)]:
        with pytest.raises(ValueError):
            names.start_latch(line, stage)
        with pytest.raises(ValueError):
            names.stop_latch(line, stage)


def test_saved_latches():
    saved = names.saved()
    assert len(saved) == len(set(saved))
    for line, stage in names.stages():
        assert names.start_latch(line, stage) in saved
        assert names.stop_latch(line, stage) in saved
    assert not any(name.endswith(("sd)", "rd)")) for name in saved)
