# ------------------------------------------------------------------------------
# test_measure_model.py     model parameters and converter figures
# ------------------------------------------------------------------------------

import math

import pytest

from measure import MeasureError, model, raw
from synthetic import NS, PS, Bench, Wave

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

def offsets_text(values, inputs=None, found=1):
    inputs = [40 + index for index, _ in enumerate(values)] if inputs is None else inputs
    lines = [f"offsets_found = {found}"]
    lines += [f"offset{index}_ps = {value}" for index, value in enumerate(values, 1)]
    lines += [f"input_offset{index}_ps = {value}" for index, value in enumerate(inputs, 1)]
    return "Circuit: arbiters\n" + "\n".join(lines) + "\n"


def test_offsets_read_in_order():
    assert model.arbiter_offsets(offsets_text([-0.5, 1.5, 0.25], [38.5, 41.0, 39.75]), 3) == \
        [[-0.5, 1.5, 0.25], [38.5, 41.0, 39.75]]


@pytest.mark.parametrize("text", [
    offsets_text([0.1, 0.2, 0.3], found=0),
    offsets_text([0.1, 0.2]),
    offsets_text([0.1, 0.2, 0.3]).replace("offsets_found = 1\n", ""),
    offsets_text([0.1, 0.2, 0.3]).replace("offset2_ps = 0.2\n", "offset2_ps = \n"),
    offsets_text([0.1, 0.2, 0.3]).replace("input_offset3_ps = 42\n", ""),
    offsets_text([0.1, 0.2, 0.3], [40.0, 40.0]),
    offsets_text([0.1, 0.2, "nan"]),
    offsets_text([0.1, 0.2, 233.3]),
    offsets_text([0.1, 0.2, 0.3], [40.0, -250.0, 40.0]),
])
def test_incomplete_offsets_fail(text):
    with pytest.raises(MeasureError):
        model.arbiter_offsets(text, 3)


# ==============================================================================
# Parameters
# ==============================================================================

LAYOUTS = (model.stage_layout, model.section_copies_layout, model.line_copies_layout)
SEEDS   = 8


def deck_record(layout, start=(90.0, 27.0, 33.0), stop=(60.0, 24.0), latch=30.0,
                buffers=(220.0, 221.0, 222.0, 223.0, 224.0), shift=None):
    """A record in ps of every place of a layout; SHIFT adds ps to the first
    value of some places, by key."""
    shift = shift or {}
    found = layout()
    return {"buffers": {key: list(buffers) for key in found["buffers"]},
            "start": {key: [start[0] + shift.get(key, 0.0), *start[1:]] for key in found["start"]},
            "stop": {key: [stop[0] + shift.get(key, 0.0), stop[1]] for key in found["stop"]},
            "latch": {key: [latch + shift.get(key, 0.0)] for key in found["latch"]}}


def characterised(offsets=(0.5, 1.5, 1.0, 1.0, 1.0), inputs=None, alone=64.0, **options):
    """Records of every deck; the input offsets are the offsets 40 ps on, and
    the stop latch delays with STOP alone ALONE ps."""
    stages, *copies = (deck_record(layout, **options) for layout in LAYOUTS)
    inputs = [40 + offset for offset in offsets] if inputs is None else inputs
    return {"stages": stages, "copies": model.merge(*copies),
            "alone": deck_record(model.stop_alone_layout, latch=alone),
            "offsets": list(offsets), "input_offsets": list(inputs)}


def rows(found):
    return {name: (mean, sigma, kind, draws) for name, mean, sigma, kind, draws in found}


def test_nominal_alone_gives_means_and_no_sigma():
    nominal = characterised()
    nominal["stages"]["start"]["1_3"][0] = 94.0
    found = rows(model.parameters(nominal, []))
    assert found["start1_3_tap"] == (94.0, 0.0, "mim80 tap", 0)
    assert found["start0_9_tap"][:2] == (90.0, 0.0)
    assert found["stopa_7_drive"][:2] == (24.0, 0.0)
    assert found["stopb_2_latch3"][:3] == (64.0, 0.0, "stopb latch")
    assert found["buffer_start"][:2] == pytest.approx((222.0, 0.0))
    assert found["branch_start4"][0] == pytest.approx(2.0)
    assert found["branch_stopa"][0] == pytest.approx(-2.0)
    assert found["branch_stopb"][0] == pytest.approx(1.0)
    assert found["arbiter"][:2] == pytest.approx((1.0, 0.0))
    assert found["arbiter"][2:] == ("arbiter", 0)


def test_every_place_of_the_model_has_a_row():
    names = [name for name, *_ in model.parameters(characterised(), [])]
    assert sorted(names) == sorted(name for name, *_ in model.ideal())
    assert len(names) == len(set(names))


def test_means_come_from_the_stage_deck_alone():
    nominal = characterised()
    nominal["copies"]["start"]["s2:0_1"][0] = 200.0
    assert rows(model.parameters(nominal, []))["start0_1_tap"][0] == 90.0


def test_sigma_about_each_places_own_nominal_delay():
    # Line 3's first stage is 1 ps slower in the stage deck and 3 ps in its
    # copies, without mismatch; every seed moves it by +-2 ps about its own.
    nominal = characterised(shift={"3_1": 1.0, "a:3_1": 3.0, "b:3_1": 3.0, "c:3_1": 3.0})
    runs = [characterised(shift={key: base + (2.0 if seed % 2 else -2.0)
                                 for key, base in (("3_1", 1.0), ("a:3_1", 3.0),
                                                   ("b:3_1", 3.0), ("c:3_1", 3.0))})
            for seed in range(SEEDS)]
    found = rows(model.parameters(nominal, runs))
    assert found["start3_1_tap"] == pytest.approx((91.0, 2.0, "long160 tap", 32))
    assert found["start3_1_drive"][1:] == (0.0, "long160 drive", 32)
    assert found["start3_2_tap"][1:] == (0.0, "long320 tap", 48)


def test_stop_line_b_pools_its_copies():
    runs = [characterised(shift={"b_2": 4.0 if seed == 0 else 0.0}) for seed in range(SEEDS)]
    found = rows(model.parameters(characterised(), runs))
    # one deviation of 4 ps among the 16 + 48 stop B taps
    assert found["stopb_1_tap"][1:] == pytest.approx((4.0 / 8.0, "stopb tap", 64))
    assert found["stopa_1_tap"][1:] == (0.0, "stopa tap", 128)


def test_sparse_group_fails():
    nominal = characterised()
    for one in (nominal, *(runs := [characterised() for _ in range(SEEDS)])):
        for key in [key for key in one["copies"]["start"] if key.startswith("s3:")]:
            del one["copies"]["start"][key]
    with pytest.raises(MeasureError, match="half40 .* 24 draws"):
        model.parameters(nominal, runs)


@pytest.mark.parametrize("first, second", [(1.0, -1.0), (-1.0, 1.0)])
def test_buffer_common_and_branch_sigma(first, second):
    # every buffer: branches +-1 ps about its mean, and a common shift of
    # +-2 ps, alternating over the seeds
    runs = []
    for seed in range(SEEDS):
        sign = first if seed % 2 else second
        outputs = [220.0 + 2 * sign + branch for branch in (1.0, -1.0, 1.0, -1.0, 0.0)]
        outputs = [value + base - 220.0 for value, base in zip(outputs, (220, 221, 222, 223, 224))]
        runs.append(characterised(buffers=tuple(outputs)))
    found = rows(model.parameters(characterised(), runs))
    # branch deviations hold 4/5 of sigma^2 = 1; the common delay 4 - 1/5
    # over two buffers in the stage deck, one in the section copies and two in
    # the line copies
    assert found["branch_start2"][1:] == pytest.approx((1.0, "branch", 8 * 5 * 5))
    assert found["buffer_stop"][1:] == pytest.approx((math.sqrt(4 - 0.2), "buffer", 8 * 5))


def test_arbiter_sigma_about_each_instance():
    runs = [characterised(offsets=(1.5, 0.5, 1, 1, 1)), characterised(offsets=(0.5, 2.5, 1, 1, 1))] * 4
    found = rows(model.parameters(characterised(offsets=(0.5, 1.5, 1, 1, 1)), runs))
    # deviations +1, -1, 0 and +1 ps and six zeros, four times
    assert found["arbiter"] == pytest.approx((1.0, math.sqrt(3 / 10), "arbiter", 40))


# The mean is the offset against QB without mismatch; the sigma is the spread
# of the input offsets (against RD) about each instance's own, whatever the
# offsets of the seeds.
@pytest.mark.parametrize("first, second", [(2.0, -2.0), (-2.0, 2.0)])
def test_arbiter_sigma_from_the_input_offsets(first, second):
    nominal = characterised(offsets=(0.2, 0.4, 0.0, 0.0, 0.0), inputs=(39, 41, 40, 40, 40))
    runs = [characterised(offsets=(9, 9, 9, 9, 9),
                          inputs=(39 + (first if seed % 2 else second), 41, 40, 40, 40))
            for seed in range(SEEDS)]
    found = rows(model.parameters(nominal, runs))
    assert found["arbiter"] == pytest.approx((0.12, math.sqrt(4 / 5), "arbiter", 40))


# The stop latch delay runs to QB with STOP alone; its sigma is that of the
# delay to RD over the seeds, whose stage decks let START win.
def test_stop_latch_mean_from_stop_alone():
    nominal = characterised(alone=70.0)
    nominal["alone"]["latch"]["a_9_0"][0] = 75.0
    runs = [characterised(alone=99.0, shift={"a_9_0": 2.0 if seed % 2 else -2.0})
            for seed in range(SEEDS)]
    found = rows(model.parameters(nominal, runs))
    # one place of the 28 behind stop line A moves by 2 ps in every seed
    assert found["stopa_9_latch0"] == pytest.approx((75.0, 2.0 / math.sqrt(28), "stopa latch",
                                                     28 * SEEDS))
    assert found["stopa_8_latch1"][0] == 70.0
    assert found["start0_9_latch"][0] == 33.0


def test_missing_stop_alone_fails():
    nominal = characterised()
    del nominal["alone"]["latch"]["b_2_3"]
    with pytest.raises(MeasureError, match="STOP alone .* b_2_3"):
        model.parameters(nominal, [])
    del nominal["alone"]
    with pytest.raises(MeasureError, match="STOP alone"):
        model.parameters(nominal, [])


def test_input_offsets_must_match_the_offsets():
    with pytest.raises(MeasureError, match="input"):
        model.parameters(characterised(inputs=(40, 40)), [])


def test_one_characterisation_seed_fails():
    with pytest.raises(MeasureError):
        model.parameters(characterised(), [characterised()])


def test_missing_place_fails():
    nominal = characterised()
    del nominal["stages"]["stop"]["b_2"]
    with pytest.raises(MeasureError, match="b_2"):
        model.parameters(nominal, [])


def test_run_unlike_the_nominal_fails():
    runs = [characterised() for _ in range(SEEDS)]
    del runs[3]["copies"]["latch"]["a:b_1_4"]
    with pytest.raises(MeasureError):
        model.parameters(characterised(), runs)
    runs = [characterised() for _ in range(SEEDS - 1)] + [characterised(offsets=(0.5, 1.5))]
    with pytest.raises(MeasureError):
        model.parameters(characterised(), runs)


def test_runs_without_copies_fail():
    nominal = characterised()
    runs = [characterised() for _ in range(SEEDS)]
    del nominal["copies"]
    with pytest.raises(MeasureError, match="copies"):
        model.parameters(nominal, runs)


def test_merged_decks_must_not_meet():
    one = deck_record(model.stage_layout)
    with pytest.raises(MeasureError):
        model.merge(one, one)


@pytest.mark.parametrize("part, key, name", [
    ("start", "0_1", "half40"), ("start", "0_2", "mim40"), ("start", "1_1", "mim40"),
    ("start", "2_1", "mim80"), ("start", "s2:0_1", "half40"), ("start", "a:2_3", "mim160"),
    ("start", "3_1", "long160"), ("start", "4_1", "long320"), ("stop", "a_16", "stopa"),
    ("stop", "b:b_2", "stopb"), ("latch", "a_8_1", "stopa"), ("latch", "c:b_2_3", "stopb"),
])
def test_groups_of_places(part, key, name):
    assert model.group(part, key) == name


@pytest.mark.parametrize("part, key", [
    ("start", "0_17"), ("start", "4_2"), ("start", "x"), ("stop", "b_3"), ("stop", "c_1"),
    ("latch", "a_8_3"), ("latch", "b_1"), ("latch", "a_9_2"),
])
def test_places_that_do_not_exist_fail(part, key):
    with pytest.raises(MeasureError):
        model.group(part, key)


def test_parameter_file_refuses_nan():
    with pytest.raises(MeasureError):
        model.parameter_file([("buffer_start", math.nan, 1.0, "buffer", 32)])


# ==============================================================================
# Stage deck waves
# ==============================================================================

START = (100 * PS, 30 * PS, 22 * PS)
STOP  = (60 * PS, 25 * PS)
STOP_LATCH = 15 * PS
LAUNCH = {"start": 2.5 * NS, "stop": 3.4 * NS}


def deck_waves(layout, extracted=False, stop_buffer=0.0):
    """Waves of a deck whose places all have the delays above; each output
    rises and each TAP falls."""
    bench = Bench(8 * NS)
    for side, pin in layout["pins"].items():
        bench.pulse(pin, LAUNCH[side], 7.5 * NS)
    rises, falls = {}, {}
    for key, (side, outputs) in layout["buffers"].items():
        for index, output in enumerate(outputs):
            delay = 200 * PS + index * PS + (stop_buffer if side == "stop" else 0.0)
            rises[output] = LAUNCH[side] + delay
            bench.pulse(output, rises[output], 7.5 * NS)
    for side, delays in (("start", START), ("stop", STOP)):
        for key, nodes in layout[side].items():
            falls[key] = rises[nodes[0]] + delays[0]
            bench[nodes[1]].to(0.8 * NS, bench.vdd, slew=0.2 * NS).to(falls[key], 0.0)
            rises[nodes[2]] = falls[key] + delays[1]
            bench.pulse(nodes[2], rises[nodes[2]], 7.5 * NS)
            if side == "start":
                falling(bench, nodes[3][-1 if extracted else 0], falls[key] + delays[2])
    for key, (tap, latch, way) in layout["latch"].items():
        node = latch[-1 if extracted else 0]
        if way == model.RISING:
            bench.pulse(node, falls[tap] + STOP_LATCH, 7.5 * NS)
        else:
            falling(bench, node, falls[tap] + STOP_LATCH)
    return bench


def falling(bench, name, time):
    """A latch node high from the start that falls at TIME."""
    bench.waves[name] = Wave(bench.vdd).to(time, 0.0).to(7.5 * NS, bench.vdd)


@pytest.mark.parametrize("extracted", [False, True])
def test_stage_delays_from_waves(tmp_path, extracted):
    layout = model.stage_layout()
    deck_waves(layout, extracted, stop_buffer=3 * PS).write(tmp_path / "waves.raw")
    found = model.delays(raw.read(tmp_path / "waves.raw"), layout)
    for key in ("0_1", "0_8", "0_9", "2_2", "4_1"):
        assert found["start"][key] == pytest.approx(START, abs=0.01 * PS)
    for key in ("a_1", "a_8", "a_9", "b_2"):
        assert found["stop"][key] == pytest.approx(STOP, abs=0.01 * PS)
    assert found["latch"]["a_5_1"] == pytest.approx(STOP_LATCH, abs=0.01 * PS)
    assert found["buffers"]["start"][4] == pytest.approx(204 * PS, abs=0.01 * PS)
    assert found["buffers"]["stop"][0] == pytest.approx(203 * PS, abs=0.01 * PS)
    assert sorted(found["latch"]) == sorted(model.latch_key(*place)
                                            for place in model.start_places())


@pytest.mark.parametrize("extracted", [False, True])
def test_stop_alone_delays_from_waves(tmp_path, extracted):
    layout = model.stop_alone_layout()
    assert layout["start"] == {} and list(layout["pins"]) == ["stop"]
    assert layout["latch"]["a_3_0"][1][-1] == "v(xsection.xa3_qb)"
    assert layout["latch"]["b_2_3"][1:] == (("v(x3_2.xa.qb)",), model.FALLING)
    deck_waves(layout, extracted).write(tmp_path / "waves.raw")
    found = model.delays(raw.read(tmp_path / "waves.raw"), layout)
    assert found["latch"]["a_3_0"] == pytest.approx(STOP_LATCH, abs=0.01 * PS)
    assert found["latch"]["b_1_4"] == pytest.approx(STOP_LATCH, abs=0.01 * PS)
    assert sorted(found["latch"]) == sorted(model.latch_key(*place)
                                            for place in model.start_places())


# Q of the start latch and QB with STOP alone must fall; a rise is no delay.
@pytest.mark.parametrize("layout, vector", [
    (model.stage_layout, "v(x2_3.xa.q)"),
    (model.stop_alone_layout, "v(x0_12.xa.qb)"),
])
def test_latch_node_that_rises_fails(tmp_path, layout, vector):
    found = layout()
    bench = deck_waves(found)
    bench.waves[vector] = Wave(0.0).to(3.5 * NS, bench.vdd)
    bench.write(tmp_path / "waves.raw")
    with pytest.raises(MeasureError, match="does not fall"):
        model.delays(raw.read(tmp_path / "waves.raw"), found)


def test_copies_decks_from_waves(tmp_path):
    for index, layout in enumerate((model.section_copies_layout(), model.line_copies_layout())):
        deck_waves(layout).write(tmp_path / f"waves{index}.raw")
        found = model.delays(raw.read(tmp_path / f"waves{index}.raw"), layout)
        assert all(values == pytest.approx(START, abs=0.01 * PS)
                   for values in found["start"].values())
    assert sorted(found["stop"]) == ["a:b_1", "a:b_2", "b:b_1", "b:b_2", "c:b_1", "c:b_2"]
    assert found["latch"]["b:b_2_3"] == pytest.approx(STOP_LATCH, abs=0.01 * PS)


def test_record_in_ps(tmp_path):
    layout = model.stage_layout()
    deck_waves(layout).write(tmp_path / "waves.raw")
    kept = model.record(model.delays(raw.read(tmp_path / "waves.raw"), layout))
    assert kept["start"]["1_5"] == pytest.approx([100, 30, 22], abs=0.01)
    assert kept["latch"]["b_2_3"] == pytest.approx([15], abs=0.01)
    assert kept["buffers"]["stop"][1] == pytest.approx(201, abs=0.01)


@pytest.mark.parametrize("vector", ["v(x3_2.ys)", "v(ypb2)", "v(xsection.xa4.rd)"])
def test_stage_wave_missing_fails(tmp_path, vector):
    layout = model.stage_layout()
    bench = deck_waves(layout)
    del bench.waves[vector]
    bench.write(tmp_path / "waves.raw")
    with pytest.raises(MeasureError):
        model.delays(raw.read(tmp_path / "waves.raw"), layout)


def test_tap_that_never_falls_fails(tmp_path):
    layout = model.stage_layout()
    bench = deck_waves(layout)
    bench.waves["v(pa12)"] = Wave(0.0)
    bench.write(tmp_path / "waves.raw")
    with pytest.raises(MeasureError, match="pa12"):
        model.delays(raw.read(tmp_path / "waves.raw"), layout)


# ==============================================================================
# Instances
# ==============================================================================

def instance(dnl=0.1, inl=0.2, missing=0, histogram=0.05, lsb=20.0):
    return {"dnl_lsb": dnl, "inl_lsb": inl, "missing_codes": missing,
            "histogram_error_lsb": histogram, "lsb_ps": lsb}


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_instance_in_both_orders(order):
    found = {seed: instance() for seed in range(1, 11)}
    found[order[0]] = instance(dnl=0.7, inl=0.3, lsb=22.0)
    found[order[1]] = instance(dnl=0.4, inl=0.9, missing=1, histogram=0.12, lsb=18.0)
    figures = dict(model.worst(found))
    assert figures["dnl_lsb"] == 0.7 and figures["dnl_instance"] == order[0]
    assert figures["inl_lsb"] == 0.9 and figures["inl_instance"] == order[1]
    assert figures["missing_codes"] == 1 and figures["missing_codes_instance"] == order[1]
    assert figures["histogram_error_lsb"] == 0.12
    assert figures["histogram_error_instance"] == order[1]
    assert figures["code_width_ps"] == pytest.approx(20.0)


def test_tie_names_the_lowest_seed():
    found = {seed: instance() for seed in (4, 2, 9)}
    assert dict(model.worst(found))["dnl_instance"] == 2
    assert dict(model.worst(found))["missing_codes_instance"] == 2


@pytest.mark.parametrize("broken", [{}, {"dnl_lsb": math.nan}, {"lsb_ps": None}])
def test_garbled_instance_fails(broken):
    found = {1: instance(), 2: {**instance(), **broken}}
    if not broken:
        found[2] = {}
    with pytest.raises(MeasureError):
        model.worst(found)


def test_no_instance_fails():
    with pytest.raises(MeasureError):
        model.worst({})


# ==============================================================================
# Agreement
# ==============================================================================

@pytest.mark.parametrize("model_lsb, lines_lsb", [(21.0, 20.0), (19.0, 20.0)])
def test_agreement_in_both_directions(model_lsb, lines_lsb):
    assert model.agreement(model_lsb, lines_lsb) == pytest.approx(5.0)


def test_agreement_without_a_width_fails():
    with pytest.raises(MeasureError):
        model.agreement(20.0, 0.0)
