# ------------------------------------------------------------------------------
# test_model_sv.py     thresholds of the timed model in Icarus
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model  # noqa: E402

STEP_FS = 1000


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """A function that sweeps the instance SEED of a parameter file and
    returns threshold n (1 to 31) in ps as the last interval below code n,
    which is the threshold itself where it lies on the grid of steps."""
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "sweep.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary),
                            str(ROOT / "rtl/gadvin_encode.sv"), str(ROOT / "model/gadvin_model.sv"),
                            str(ROOT / "model/sweep_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    def run(rows, seed=1):
        parameters = folder / "model.params"
        parameters.write_text(model.parameter_file(rows))
        done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                               f"+model_seed={seed}", "+from_fs=-60000", "+to_fs=1100000",
                               f"+step_fs={STEP_FS}"], capture_output=True, text=True)
        assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
        first = {}
        for interval, code, _ in model.sweep(done.stdout):
            first.setdefault(code, interval)
        assert sorted(first) == list(range(32)), "a code is missing"
        return {n: (first[n] - STEP_FS) / 1000 for n in range(1, 32)}
    return run


def changed(rows, name, mean=None, sigma=None):
    return [(one, mean if one == name and mean is not None else average,
             sigma if one == name and sigma is not None else spread, kind, draws)
            for one, average, spread, kind, draws in rows]


# line 0 and line 1 thresholds read stop tap 5 of stop line A from stage 5 on
STAGE5_ON = [9, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29, 31, 18, 22, 26, 30]


def test_ideal_instance_has_20_ps_codes(sweep):
    found = sweep(model.ideal())
    assert found == {n: 20 * n - 10 for n in range(1, 32)}


def test_slow_stop_tap_moves_every_line_that_reads_it(sweep):
    ideal = sweep(model.ideal())
    found = sweep(changed(model.ideal(), "stopa_5_tap", mean=70.0))
    shifts = {n: found[n] - ideal[n] for n in range(1, 32)}
    assert {n: shift for n, shift in shifts.items() if shift} == {n: -10.0 for n in STAGE5_ON}


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_one_stop_draw_for_every_line_that_reads_the_tap(sweep, seed):
    ideal = sweep(model.ideal())
    found = sweep(changed(model.ideal(), "stopa_5_tap", sigma=6.0), seed)
    shifts = {n: found[n] - ideal[n] for n in range(1, 32)}
    moved = {n for n, shift in shifts.items() if abs(shift) > 1.0}
    assert moved in (set(), set(STAGE5_ON))
    assert max(shifts[n] for n in STAGE5_ON) - min(shifts[n] for n in STAGE5_ON) <= 1.0
    assert all(shifts[n] == 0 for n in range(1, 32) if n not in STAGE5_ON)


def test_stop_draws_differ_between_seeds(sweep):
    ideal = sweep(model.ideal())
    rows = changed(model.ideal(), "stopa_5_tap", sigma=6.0)
    shifts = {sweep(rows, seed)[9] - ideal[9] for seed in (1, 2, 3, 4)}
    assert len(shifts) > 1


def test_stop_latch_is_the_arbiters_own(sweep):
    ideal = sweep(model.ideal())
    found = sweep(changed(model.ideal(), "stopa_5_latch1", mean=32.0))
    assert {n: found[n] - ideal[n] for n in range(1, 32) if found[n] != ideal[n]} == {18: -12.0}


@pytest.mark.parametrize("name, moved, shift", [
    ("branch_stopb", [8, 16, 24], -15.0),
    ("branch_start3", [8, 24], 15.0),
    ("start2_1_latch", [4], 15.0),
])
def test_branches_and_latches_move_their_own_lines(sweep, name, moved, shift):
    ideal = sweep(model.ideal())
    base = dict((row[0], row[1]) for row in model.ideal())[name]
    found = sweep(changed(model.ideal(), name, mean=base + 15.0))
    assert {n: found[n] - ideal[n] for n in range(1, 32) if found[n] != ideal[n]} == \
        {n: shift for n in moved}


def test_missing_parameter_stops_the_model(tmp_path):
    rows = [row for row in model.ideal() if row[0] != "stopb_2_drive"]
    parameters = tmp_path / "model.params"
    parameters.write_text(model.parameter_file(rows))
    binary = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary),
                    str(ROOT / "rtl/gadvin_encode.sv"), str(ROOT / "model/gadvin_model.sv"),
                    str(ROOT / "model/sweep_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                           "+from_fs=0", "+to_fs=10000", "+step_fs=1000"],
                          capture_output=True, text=True)
    assert "stopb_2_drive" in done.stdout + done.stderr
    with pytest.raises(MeasureError):
        model.linearity(model.sweep(done.stdout))
