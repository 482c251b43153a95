# ------------------------------------------------------------------------------
# test_measure_power_budget.py     supply energy of each block a conversion
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.power_budget import BRANCHES, MACRO
from synthetic import NS, VDD, Core, Wave, figures, run, write_raw

PC = 1e-12
PJ = 1e-12

BLOCKS = [block for block, _ in BRANCHES]

# charge of block n in the averaged periods: before and after the capture
BEFORE = {block: (n + 1) * 0.2 * PC for n, (block, _) in enumerate(BRANCHES)}
AFTER  = {block: (n + 1) * 0.05 * PC for n, (block, _) in enumerate(BRANCHES)}

# A block that draws nothing fails as an open branch, so each leaks 1 pA.
LEAKAGE = 1e-12


class Budget(Core):
    """Four conversions, CLK, START and a current wave a branch."""

    def __init__(self, conversions=4, periods=5):
        super().__init__(periods)
        for period in range(1, conversions + 1):
            self.convert(period, 100e-12, 5)
        self.currents = {branch: Wave(LEAKAGE) for _, branch in BRANCHES}

    def charge(self, block, time, coulombs, width=0.2 * NS):
        branch = dict(BRANCHES)[block]
        self.currents[branch].to(time, LEAKAGE + coulombs / width, slew=10e-12)
        self.currents[branch].to(time + width, LEAKAGE, slew=10e-12)
        return self

    def steady(self, periods=range(1, 5)):
        for period in periods:
            for block in BLOCKS:
                self.charge(block, self.rise(period) + 1 * NS, BEFORE[block])
                self.charge(block, self.fall(period) + 1 * NS, AFTER[block])
        return self

    def write(self, path, binary=True, macro_sign=1, left_out=(), extra=None):
        """The macro supply carries every branch, plus extra (A) drawn beside them."""
        self.waves.update(self.currents)
        time, columns = self.sample()
        drawn = sum(columns[branch] for _, branch in BRANCHES)
        if extra is not None:
            drawn = drawn + extra(time)
        columns[MACRO] = -macro_sign * drawn
        for name in left_out:
            del columns[name]
        write_raw(path, time, columns, binary)
        return path


def measured(tmp_path, bench, **options):
    bench.finish()
    bench.write(tmp_path / "waves.raw", **options)
    return run("power_budget", folder=tmp_path)


def failure(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


def rows(result):
    table = [line.split() for line in result.stdout.splitlines() if " = " not in line]
    assert table[0] == ["block", "energy_pj", "start_to_capture_pj", "capture_to_clock_pj"]
    return {row[0]: [float(value) for value in row[1:]] for row in table[1:]}, \
        [row[0] for row in table[1:]]


# ==============================================================================
# Known charges
# ==============================================================================

@pytest.mark.parametrize("binary", [True, False])
def test_known_charges(tmp_path, binary):
    result = measured(tmp_path, Budget().steady(), binary=binary)
    table, order = rows(result)
    assert order == [*BLOCKS, "macro"]

    found = figures(result)
    for block in BLOCKS:
        before, after = VDD * BEFORE[block] / PJ, VDD * AFTER[block] / PJ
        assert found[f"{block}_pj"] == pytest.approx(before + after, rel=1e-6)
        assert table[block] == pytest.approx([before + after, before, after], abs=0.006)

    total = VDD * sum(BEFORE[block] + AFTER[block] for block in BLOCKS) / PJ
    assert found["macro_pj"] == pytest.approx(total, rel=1e-6)
    assert found["supply_pj"] == pytest.approx(total, rel=1e-6)
    assert table["macro"][0] == pytest.approx(total, abs=0.006)


def test_mean_of_three_after_the_first(tmp_path):
    bench = Budget()
    bench.charge("group_a", bench.rise(1) + 1 * NS, 10 * PC)
    for period, coulombs in zip((2, 3, 4), (1 * PC, 2 * PC, 6 * PC)):
        bench.charge("group_a", bench.rise(period) + 1 * NS, coulombs)
    found = figures(measured(tmp_path, bench))
    assert found["group_a_pj"] == pytest.approx(VDD * 3, rel=1e-6)


# Each charge of 50 ps lies 50 to 100 ps inside its window: after the CLK rise
# but before START, before and after the capture fall, and before the next rise.
@pytest.mark.parametrize("offset, part", [
    (0.10 * NS, 1),
    (4.85 * NS, 1),
    (5.05 * NS, 2),
    (9.85 * NS, 2),
])
def test_window_edges(tmp_path, offset, part):
    bench = Budget()
    for period in (2, 3, 4):
        bench.charge("group_b", bench.rise(period) + offset, 1 * PC, width=50e-12)
    table, _ = rows(measured(tmp_path, bench))
    expected = [VDD, 0.0, 0.0]
    expected[part] = VDD
    assert table["group_b"] == pytest.approx(expected, abs=0.006)


# ==============================================================================
# Wiring faults
# ==============================================================================

def test_reversed_branch(tmp_path):
    bench = Budget().steady()
    bench.currents["i(vreset)"].points = [(time, -level)
                                          for time, level in bench.currents["i(vreset)"].points]
    failure(measured(tmp_path, bench), "reset_driver", "reversed")


def test_reversed_macro(tmp_path):
    failure(measured(tmp_path, Budget().steady(), macro_sign=-1), "macro supply")


def test_block_beside_the_branches(tmp_path):
    def beside(time):
        return np.where((time > 33 * NS) & (time < 34 * NS), 2e-3, 0.0)

    failure(measured(tmp_path, Budget().steady(), extra=beside), "macro supply")


# ==============================================================================
# Unusable input
# ==============================================================================

@pytest.mark.parametrize("name", ["i(vlogic)", MACRO, "v(clk)", "v(start)"])
def test_missing_vector(tmp_path, name):
    failure(measured(tmp_path, Budget().steady(), left_out=[name]), name)


def test_cut_file(tmp_path):
    path = Budget().steady().finish().write(tmp_path / "waves.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    failure(run("power_budget", folder=tmp_path), "truncated")


def test_missing_file(tmp_path):
    failure(run("power_budget", folder=tmp_path), "waves.raw")


def test_three_conversions(tmp_path):
    failure(measured(tmp_path, Budget(conversions=3).steady(range(1, 4))), "v(start)")


def test_run_ends_before_the_next_clock(tmp_path):
    bench = Budget(periods=4).steady()
    failure(measured(tmp_path, bench), "ends too early")
