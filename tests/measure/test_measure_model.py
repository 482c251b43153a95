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

def places():
    return [model.place(line, stage) for line in model.LINES for stage in model.CHAINS[line]]


def record(tap_ps=60.0, shift=None, buffers=(200.0, 204.0), offsets=(0.5, 1.5)):
    """A record in ps: every segment with the same tap, 30 ps drive and 20 ps
    latch, SHIFT adding ps to the tap of some places."""
    shift = shift or {}
    return {"segments": {f"{key}_{side}": [tap_ps + shift.get(key, 0.0), 30.0, 20.0]
                         for key in places() for side in model.SIDES},
            "buffers": {side: [delay] * 5 for side, delay in zip(model.SIDES, buffers)},
            "offsets": list(offsets)}


def rows(found):
    return {name: (mean, sigma) for name, mean, sigma in found}


def test_nominal_alone_gives_means_and_no_sigma():
    found = rows(model.parameters(record(shift={"l1_3": 4.0}), []))
    # l1_stage3 is a class of its own place; l0_drawn holds stages 3 to 8
    assert found["l1_stage3_start_tap"] == (64.0, 0.0)
    assert found["l0_drawn_stop_drive"] == (30.0, 0.0)
    assert found["buffer"] == pytest.approx((202.0, 0.0))
    assert found["arbiter"] == pytest.approx((1.0, 0.0))


def test_class_mean_over_its_places():
    found = rows(model.parameters(record(shift={"l0_3": 6.0}), []))
    # one of the six drawn stages 3 to 8 is 6 ps slower
    assert found["l0_drawn_start_tap"][0] == pytest.approx(61.0)
    assert found["l0_drawn_first_start_tap"][0] == pytest.approx(60.0)


def test_sigma_about_the_nominal_delays():
    # +1 ps on line 2's first stage and -1 ps on its second in one seed, +3 and
    # -3 ps in the other: a spread about zero, not about the seed's mean
    runs = [record(shift={"l2_1": 1.0, "l2_2": -1.0}), record(shift={"l2_1": 3.0, "l2_2": -3.0})]
    found = rows(model.parameters(record(), runs))
    # start side: line 2's stages 2 to 4 share their MIM, three places
    assert found["l2_stage4_start_tap"] == pytest.approx((60.0, math.sqrt(10 / 6)))
    # line 2's first stage has line 1's later MIM: eight places
    assert found["l2_first_start_tap"][1] == pytest.approx(math.sqrt(10 / 16))
    # stop side: the 28 places of lines 0 to 2 share one cell and receiver
    assert found["l2_first_stop_tap"][1] == pytest.approx(math.sqrt(20 / 56))
    assert found["l3_first_stop_tap"][1] == pytest.approx(0.0)
    assert found["l2_first_start_drive"][1] == pytest.approx(0.0)


@pytest.mark.parametrize("name, group", [("l0_stage12", "mim40"), ("l1_first", "mim40"),
                                         ("l2_first", "mim80"), ("l4_first", "long320")])
def test_start_groups_follow_the_mim(name, group):
    assert model.GROUPS[name][0] == group


def test_common_offset_of_every_place_is_mismatch():
    # a seed whose stages are all 2 ps slower has a sigma of 2 ps, not zero
    found = rows(model.parameters(record(), [record(tap_ps=62.0), record(tap_ps=58.0)]))
    assert found["l0_stage9_stop_tap"][1] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [((201.0, 203.0), (199.0, 205.0)),
                                            ((199.0, 205.0), (201.0, 203.0))])
def test_buffer_sigma_in_both_orders(first, second):
    runs = [record(buffers=first), record(buffers=second)]
    found = rows(model.parameters(record(), runs))
    # deviations of the common delay: +1 -1 -1 +1
    assert found["buffer"] == pytest.approx((202.0, 1.0))
    assert found["buffer_line2"] == pytest.approx((0.0, 0.0))


def test_arbiter_sigma_about_each_instance():
    runs = [record(offsets=(1.5, 0.5)), record(offsets=(0.5, 2.5))]
    found = rows(model.parameters(record(offsets=(0.5, 1.5)), runs))
    # deviations +1, -1, 0 and +1 ps
    assert found["arbiter"] == pytest.approx((1.0, math.sqrt(3 / 4)))


def test_one_characterisation_seed_fails():
    with pytest.raises(MeasureError):
        model.parameters(record(), [record()])


def test_missing_place_fails():
    nominal = record()
    del nominal["segments"]["l4_1_stop"]
    with pytest.raises(MeasureError):
        model.parameters(nominal, [])


def test_run_unlike_the_nominal_fails():
    short = record()
    del short["segments"]["l0_12_start"]
    with pytest.raises(MeasureError):
        model.parameters(record(), [record(), short])
    few = record(offsets=(0.5,))
    with pytest.raises(MeasureError):
        model.parameters(record(), [record(), few])


def test_one_buffer_side_fails():
    nominal = record()
    del nominal["buffers"]["stop"]
    with pytest.raises(MeasureError):
        model.parameters(nominal, [])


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
    """The stage deck with equal stages; each output rises, each TAP falls."""
    bench = Bench(6 * NS)
    for side in model.SIDES:
        pin = f"v({side}1)"
        bench.pulse(pin, LAUNCH[side], 5.5 * NS)
        buffer = 200 * PS + (slow_stop_buffer if side == "stop" else 0.0)
        tap, drive, latch = ((START_TAP, START_DRIVE, START_LATCH) if side == "start"
                             else (STOP_TAP, STOP_DRIVE, STOP_LATCH))
        for line in model.LINES:
            letter = "s" if side == "start" else "p"
            time = LAUNCH[side] + buffer + line * PS
            bench.pulse(f"v(f1l{line}{letter}0)", time, 5.5 * NS)
            for stage in model.CHAINS[line]:
                before, tap_name, after, latch_name = model._nodes(line, stage, side)
                bench[tap_name].to(0.8 * NS, bench.vdd, slew=0.2 * NS)
                bench[tap_name].to(time + tap, 0.0)
                bench.pulse(latch_name, time + tap + latch, 5.5 * NS)
                time += tap + drive
                bench.pulse(after, time, 5.5 * NS)
    return bench


def test_stage_delays_from_waves(tmp_path):
    stage_bench(slow_stop_buffer=3 * PS).write(tmp_path / "waves.raw")
    found = model.stage_delays(raw.read(tmp_path / "waves.raw"))
    tap, drive, latch = found["segments"]["l2_2_start"]
    assert tap == pytest.approx(START_TAP, abs=0.01 * PS)
    assert drive == pytest.approx(START_DRIVE, abs=0.01 * PS)
    assert latch == pytest.approx(START_LATCH, abs=0.01 * PS)
    tap, drive, latch = found["segments"]["l0_4_stop"]
    assert latch == pytest.approx(STOP_LATCH, abs=0.01 * PS)
    assert tap == pytest.approx(STOP_TAP, abs=0.01 * PS)
    assert drive == pytest.approx(STOP_DRIVE, abs=0.01 * PS)
    assert sorted(found["segments"]) == sorted(f"{key}_{side}" for key in places()
                                               for side in model.SIDES)
    assert found["buffers"]["start"][4] == pytest.approx(204 * PS, abs=0.01 * PS)
    assert found["buffers"]["stop"][0] == pytest.approx(203 * PS, abs=0.01 * PS)
    assert found["segments"]["l4_1_stop"][1] == pytest.approx(STOP_DRIVE, abs=0.01 * PS)


def test_record_in_ps(tmp_path):
    stage_bench().write(tmp_path / "waves.raw")
    kept = model.record(model.stage_delays(raw.read(tmp_path / "waves.raw")), [0.5, -0.5])
    assert kept["segments"]["l1_5_start"][0] == pytest.approx(100, abs=0.01)
    assert kept["buffers"]["stop"][1] == pytest.approx(201, abs=0.01)
    assert kept["offsets"] == [0.5, -0.5]


@pytest.mark.parametrize("line, stage, name", [
    (0, 2, "l0_drawn_second"), (0, 8, "l0_drawn"), (0, 9, "l0_stage9"), (0, 16, "l0_stage16"),
    (1, 8, "l1_stage8"), (2, 4, "l2_stage4"), (3, 2, "l3_second"), (4, 1, "l4_first"),
])
def test_stage_classes_of_the_chains(line, stage, name):
    assert model.stage_class(line, stage) == name


def test_stage_wave_missing_fails(tmp_path):
    bench = stage_bench()
    del bench.waves["v(x1l3n2.ys)"]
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
