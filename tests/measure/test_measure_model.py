# ------------------------------------------------------------------------------
# test_measure_model.py     model parameters and converter figures
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasureError, model, raw
from synthetic import NS, PS, Bench

FINISH = "model/sweep_tb.sv:60: $finish called at 1 (1fs)"
VERILATOR_FINISH = "- model/sweep_tb.sv:38: Verilog $finish"


# ==============================================================================
# Sweep and linearity
# ==============================================================================

def sweep_text(widths, step_fs=1000, below=10, above=10):
    """A monotonic sweep; widths in ps of codes 1 to 30, 20 ps where not given."""
    codes = [0] * below
    for code in range(1, 31):
        codes += [code] * round(widths.get(code, 20) * 1000 / step_fs)
    codes += [31] * above
    lines = [f"{-60000 + index * step_fs} {code} 1" for index, code in enumerate(codes)]
    return "\n".join(lines + [FINISH]) + "\n"


def linearity(widths):
    return model.linearity(model.sweep(sweep_text(widths)))


def test_ideal_sweep_has_20_ps_codes():
    found = linearity({})
    assert found["missing_codes"] == 0
    assert found["lsb_ps"] == pytest.approx(20)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("wide, narrow", [(5, 6), (6, 5)])
def test_wide_and_narrow_code_in_both_orders(wide, narrow):
    found = linearity({wide: 30, narrow: 10})
    assert found["dnl_lsb"] == pytest.approx(0.5)
    assert found["dnl"][wide - 1] == pytest.approx(0.5)
    assert found["dnl"][narrow - 1] == pytest.approx(-0.5)
    assert found["inl_lsb"] == pytest.approx(0.5)


def test_inl_accumulates_over_codes():
    found = linearity({3: 25, 4: 25, 20: 15, 21: 15})
    assert found["inl_lsb"] == pytest.approx(0.5)
    assert found["dnl_lsb"] == pytest.approx(0.25)


def test_missing_code_counts_and_reads_minus_one():
    found = linearity({7: 0, 8: 40})
    assert found["missing_codes"] == 1
    assert found["dnl"][6] == pytest.approx(-1)
    assert found["dnl_lsb"] == pytest.approx(1)


def test_verilator_end_line_is_skipped():
    text = sweep_text({5: 30, 6: 10}).replace(FINISH, VERILATOR_FINISH)
    found = model.linearity(model.sweep(text))
    assert found["dnl_lsb"] == pytest.approx(0.5)
    assert found["lsb_ps"] == pytest.approx(20)


def test_lsb_follows_the_step():
    found = model.linearity(model.sweep(sweep_text({}, step_fs=500)))
    assert found["lsb_ps"] == pytest.approx(20)


@pytest.mark.parametrize("text", [
    "",
    FINISH + "\n",
    "-60000 0 1\n-59000 zero 1\n",
    "-60000 0 1\n-59000 32 1\n",
    "-60000 0 1\n-59000 1 2\n",
    "-60000 0 1\n-59000 1 1\n-57000 2 1\n",
    "-60000 0 1\n-59000 1 0\n",
    "-60000 0 1 4\n-59000 1 1\n",
    VERILATOR_FINISH + "\n",
    "-60000 0 1\n- sweep_tb.sv:38: Verilog $stop\n-59000 1 1\n",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(MeasureError):
        model.linearity(model.sweep(text))


def test_sweep_without_end_codes_fails():
    with pytest.raises(MeasureError):
        model.linearity(model.sweep(sweep_text({}, below=0)))


# ==============================================================================
# Histogram
# ==============================================================================

def histogram_text(bins, valid=None):
    lines = [f"valid {sum(bins) if valid is None else valid}"]
    lines += [f"bin {code} {count}" for code, count in enumerate(bins)]
    return "\n".join(lines + [FINISH]) + "\n"


def test_histogram_that_matches_the_sweep_has_no_error():
    bins = [100] + [1000] * 30 + [500]
    found = model.histogram(histogram_text(bins), sum(bins))
    assert model.histogram_error(found, [0.0] * 30) == pytest.approx(0)


@pytest.mark.parametrize("code, count", [(4, 1100), (9, 900)])
def test_histogram_error_is_the_largest_difference(code, count):
    bins = [100] + [1000] * 30 + [500]
    bins[code] = count
    bins[30] = 2000 - count
    found = model.histogram(histogram_text(bins), sum(bins))
    assert model.histogram_error(found, [0.0] * 30) == pytest.approx(0.1)


def test_end_codes_are_left_out():
    bins = [100000] + [1000] * 30 + [3]
    assert model.histogram_error(bins, [0.0] * 30) == pytest.approx(0)


@pytest.mark.parametrize("text", [
    histogram_text([1] * 31),
    histogram_text([1] * 32, valid=31),
    histogram_text([1] * 32).replace("bin 5 1", "bin 5 one"),
    histogram_text([1] * 32).replace("valid 32", "valid"),
    "",
])
def test_garbled_histogram_fails(text):
    with pytest.raises(MeasureError):
        model.histogram(text, 32)


def test_histogram_of_fewer_conversions_fails():
    with pytest.raises(MeasureError):
        model.histogram(histogram_text([1] * 32), 64)


# ==============================================================================
# Arbiter offsets
# ==============================================================================

def offsets_text(values, found=1):
    lines = [f"offsets_found = {found}"]
    lines += [f"offset{index}_ps = {value}" for index, value in enumerate(values, 1)]
    return "Circuit: arbiters\n" + "\n".join(lines) + "\n"


def test_offsets_read_in_order():
    assert model.arbiter_offsets(offsets_text([-0.5, 1.5, 0.25]), 3) == [-0.5, 1.5, 0.25]


@pytest.mark.parametrize("text", [
    offsets_text([0.1, 0.2, 0.3], found=0),
    offsets_text([0.1, 0.2]),
    offsets_text([0.1, 0.2, 0.3]).replace("offsets_found = 1\n", ""),
    offsets_text([0.1, 0.2, 0.3]).replace("offset2_ps = 0.2", "offset2_ps = "),
    offsets_text([0.1, 0.2, "nan"]),
    offsets_text([0.1, 0.2, 133.3]),
])
def test_incomplete_offsets_fail(text):
    with pytest.raises(MeasureError):
        model.arbiter_offsets(text, 3)


# ==============================================================================
# Parameters
# ==============================================================================

def segments(tap_ps=(60, 62, 64), drive_ps=(30, 30, 30)):
    """Every class with one instance in front end 1 at stages 1 and 2 and one in
    front end 2 at stage 1, and a 20 ps latch delay; delays in seconds."""
    places = ((1, 1), (1, 2), (2, 1))
    return {(name, side): [(front, stage, tap * PS, drive * PS, 20 * PS)
                           for (front, stage), tap, drive in zip(places, tap_ps, drive_ps)]
            for name in model.GROUPS for side in model.SIDES}


def rows(found):
    return {name: (mean, sigma) for name, mean, sigma in found}


BUFFERS = [[200 * PS] * 5, [204 * PS] * 5]


def test_parameters_give_mean_and_sigma():
    found = rows(model.parameters(segments(), BUFFERS, [0.5, 1.5]))
    # twins at stage 1 differ by 4 ps; a mean of three already carries a third
    # of the variance, so two thirds are left to draw
    assert found["l1_stage3_start_tap"] == pytest.approx((62, math.sqrt(8 * 2 / 3)))
    assert found["l1_stage3_start_drive"] == pytest.approx((30, 0))
    assert found["buffer"] == pytest.approx((202, 2))
    assert found["buffer_line3"] == pytest.approx((0, 0))
    assert found["arbiter"] == pytest.approx((1.0, 0.5))


def test_sigma_left_to_draw():
    assert model._left(2.0, 1) == 0
    assert model._left(2.0, 4) == pytest.approx(math.sqrt(3))
    assert model._left(2.0, 2) == pytest.approx(math.sqrt(2))
    with pytest.raises(MeasureError):
        model._left(2.0, 0)


def test_single_instance_keeps_its_delay():
    delays = segments()
    delays["l0_stage13", "start"] = [(1, 13, 70 * PS, 30 * PS, 20 * PS)]
    found = rows(model.parameters(delays, BUFFERS, [0.0, 1.0]))
    assert found["l0_stage13_start_tap"] == pytest.approx((70, 0))


@pytest.mark.parametrize("taps", [(60, 62, 61), (61, 62, 60)])
def test_paired_sigma_in_both_orders(taps):
    delays = segments(tap_ps=taps)
    found = rows(model.parameters(delays, BUFFERS, [0.0, 1.0]))
    # three classes a group, each with one twin pair 1 ps apart
    assert found["l2_first_stop_tap"][1] == pytest.approx(math.sqrt(0.5 * 2 / 3))
    assert found["l2_first_stop_tap"][0] == pytest.approx(61)


def test_place_along_a_chain_is_not_mismatch():
    delays = segments(tap_ps=(60, 70, 60))
    found = rows(model.parameters(delays, BUFFERS, [0.0, 1.0]))
    assert found["l3_second_start_tap"][1] == pytest.approx(0)


def test_drawn_group_pools_its_stages():
    delays = segments()
    delays["l0_drawn", "start"] = [(1, stage, (100 + 2 * (stage % 2)) * PS, 30 * PS, 20 * PS)
                                   for stage in range(3, 9)]
    found = rows(model.parameters(delays, BUFFERS, [0.0, 1.0]))
    assert found["l0_drawn_start_tap"][0] == pytest.approx(101)
    # squares 6 + 8 + 8 over 5 + 2 + 2 degrees of freedom
    assert found["l0_drawn_first_start_tap"][1] == pytest.approx(math.sqrt(22 / 9 * 2 / 3))


def test_group_without_twins_fails():
    delays = segments()
    for name in [name for name in model.GROUPS if model.GROUPS[name] == "line1"]:
        delays[name, "stop"] = [instance for instance in delays[name, "stop"] if instance[0] == 1]
    with pytest.raises(MeasureError):
        model.parameters(delays, BUFFERS, [0.0, 1.0])


def test_missing_class_fails():
    delays = segments()
    del delays["l4_first", "stop"]
    with pytest.raises(MeasureError):
        model.parameters(delays, BUFFERS, [0.0, 1.0])


def test_one_buffer_fails():
    with pytest.raises(MeasureError):
        model.parameters(segments(), BUFFERS[:1], [0.0, 1.0])


def test_parameter_file_refuses_nan():
    with pytest.raises(MeasureError):
        model.parameter_file([("buffer", math.nan, 1.0)])


# ==============================================================================
# Stage deck waves
# ==============================================================================

START_TAP, START_DRIVE, STOP_TAP, STOP_DRIVE = 100 * PS, 30 * PS, 60 * PS, 25 * PS
START_LATCH, STOP_LATCH = 22 * PS, 15 * PS
LAUNCH = {"start": 2.5 * NS, "stop": 3.4 * NS}


def stage_bench(slow_stop_buffer=0.0):
    """Both front ends with equal stages; each output rises, each TAP falls."""
    bench = Bench(6 * NS)
    for front in model.CHAINS:
        for side in model.SIDES:
            pin = f"v({side}{front})"
            bench.pulse(pin, LAUNCH[side], 5.5 * NS)
            buffer = 200 * PS + (slow_stop_buffer if side == "stop" else 0.0)
            tap, drive, latch = ((START_TAP, START_DRIVE, START_LATCH) if side == "start"
                                 else (STOP_TAP, STOP_DRIVE, STOP_LATCH))
            for line in model.LINES:
                letter = "s" if side == "start" else "p"
                time = LAUNCH[side] + buffer + line * PS
                bench.pulse(f"v(f{front}l{line}{letter}0)", time, 5.5 * NS)
                # front end 2's unmeasured stage 9 drives its line-0 chain
                pre = [9] if (front, line) == (2, 0) else []
                for stage in pre + list(model.CHAINS[front][line]):
                    before, tap_name, after, latch_name = model._nodes(front, line, stage, side)
                    bench[tap_name].to(0.8 * NS, bench.vdd, slew=0.2 * NS)
                    bench[tap_name].to(time + tap, 0.0)
                    bench.pulse(latch_name, time + tap + latch, 5.5 * NS)
                    time += tap + drive
                    bench.pulse(after, time, 5.5 * NS)
    return bench


def test_stage_delays_from_waves(tmp_path):
    stage_bench(slow_stop_buffer=3 * PS).write(tmp_path / "waves.raw")
    found, buffers = model.stage_delays(raw.read(tmp_path / "waves.raw"))
    front, stage, tap, drive, latch = found["l2_second", "start"][0]
    assert (front, stage) == (1, 2)
    assert tap == pytest.approx(START_TAP, abs=0.01 * PS)
    assert drive == pytest.approx(START_DRIVE, abs=0.01 * PS)
    assert latch == pytest.approx(START_LATCH, abs=0.01 * PS)
    front, stage, tap, drive, latch = found["l0_drawn", "stop"][3]
    assert latch == pytest.approx(STOP_LATCH, abs=0.01 * PS)
    assert tap == pytest.approx(STOP_TAP, abs=0.01 * PS)
    assert drive == pytest.approx(STOP_DRIVE, abs=0.01 * PS)
    assert len(buffers) == 4
    assert buffers[0][4] == pytest.approx(204 * PS, abs=0.01 * PS)
    assert buffers[1][0] == pytest.approx(203 * PS, abs=0.01 * PS)
    assert [(front, stage) for front, stage, *_ in found["l0_stage10", "start"]] == [(1, 10), (2, 10)]
    assert [(front, stage) for front, stage, *_ in found["l0_stage16", "stop"]] == [(1, 16)]
    assert [(front, stage) for front, stage, *_ in found["l1_stage8", "start"]] == [(1, 8)]
    assert [(front, stage) for front, stage, *_ in found["l2_stage4", "stop"]] == [(1, 4), (2, 4)]
    assert len(found["l0_stage9", "stop"]) == 1
    assert found["l4_first", "stop"][0][3] == pytest.approx(STOP_DRIVE, abs=0.01 * PS)


@pytest.mark.parametrize("line, stage, name", [
    (0, 2, "l0_drawn_second"), (0, 8, "l0_drawn"), (0, 9, "l0_stage9"), (0, 16, "l0_stage16"),
    (1, 8, "l1_stage8"), (2, 4, "l2_stage4"), (3, 2, "l3_second"), (4, 1, "l4_first"),
])
def test_stage_classes_of_the_chains(line, stage, name):
    assert model.stage_class(line, stage) == name


def test_stage_wave_missing_fails(tmp_path):
    bench = stage_bench()
    del bench.waves["v(x2l3n2.ys)"]
    bench.write(tmp_path / "waves.raw")
    with pytest.raises(MeasureError):
        model.stage_delays(raw.read(tmp_path / "waves.raw"))


# ==============================================================================
# Agreement
# ==============================================================================

@pytest.mark.parametrize("model_lsb, lines_lsb", [(21.0, 20.0), (19.0, 20.0)])
def test_agreement_in_both_directions(model_lsb, lines_lsb):
    assert model.agreement(model_lsb, lines_lsb) == pytest.approx(5.0)


def test_agreement_without_a_width_fails():
    with pytest.raises(MeasureError):
        model.agreement(20.0, 0.0)
