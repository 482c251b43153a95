# ------------------------------------------------------------------------------
# model.py     model parameters and converter figures of the model bench
# ------------------------------------------------------------------------------

import math
import re

from measure import MeasureError, names
from measure.cli import table
from measure.edges import Signals, ns
from measure.names import LINES, STAGES, STOP_LINES

# ==============================================================================
# Lines
# ==============================================================================

STOP_STAGES    = {"a": 16, "b": 2}
SECTION_STAGES = range(1, 9)
SIDES          = ("start", "stop")
BUFFER_OUTPUTS = 5

# measured delays of each kind of place, in this order
QUANTITIES = {"start": ("tap", "drive", "latch"), "stop": ("tap", "drive"), "latch": ("latch",)}

# Every group of places that shares one sigma rests on this many draws or more.
MIN_DRAWS = 30


def start_group(line, stage):
    """Sigma group of a start segment: the MIM class and receiver of its delta."""
    if line == 0:
        return "half40" if stage == 1 else "mim40"
    if line == 1:
        return "mim40" if stage == 1 else "mim80"
    if line == 2:
        return "mim80" if stage == 1 else "mim160"
    if line == 3:
        return "long160" if stage == 1 else "long320"
    return "long320"


def start_key(line, stage):
    return f"{line}_{stage}"


def stop_key(stop_line, stage):
    return f"{stop_line}_{stage}"


def latch_key(line, stage):
    """Stop tap of stage STAGE into the arbiter of LINE."""
    return f"{STOP_LINES[line]}_{stage}_{line}"


def start_places():
    return names.stages()


def stop_places():
    return [(letter, stage) for letter in STOP_STAGES for stage in range(1, STOP_STAGES[letter] + 1)]


def group(part, key):
    """Sigma group of a place of a record; a copy's key carries its copy before a colon."""
    fields = key.split(":")[-1].split("_")
    try:
        if part == "start":
            line, stage = (int(field) for field in fields)
            if line not in LINES or not 1 <= stage <= STAGES[line]:
                raise ValueError
            return start_group(line, stage)
        letter, stage = fields[0], int(fields[1])
        if letter not in STOP_STAGES or not 1 <= stage <= STOP_STAGES[letter]:
            raise ValueError
        if part == "stop" and len(fields) == 2:
            return f"stop{letter}"
        if part == "latch" and len(fields) == 3:
            line = int(fields[2])
            if STOP_LINES.get(line) == letter and stage <= STAGES[line]:
                return f"stop{letter}"
    except (ValueError, IndexError):
        pass
    raise MeasureError(f"no {part} place {key}")


# ==============================================================================
# Characterisation decks
# ==============================================================================

# A layout names the nodes of every place that a deck measures: pins and
# buffer outputs; the input, TAP, output and latch node Q of each start
# segment's arbiter; the input, TAP and output of each stop segment; and the
# arbiter node behind each stop tap, with the way it moves (RD rises after
# START has won, QB falls where STOP wins alone). A tuple lists a node's
# names in the schematic and in the extraction of the section, of which a run
# holds one.

RISING, FALLING = "rise", "fall"


def _v(name):
    return f"v({name})"


def _section_arbiter(prefix, stage, node):
    return (_v(f"{prefix}.xa{stage}.{node}"), _v(f"{prefix}.xa{stage}_{node}"))


def stage_layout(stop_latch=("rd", RISING)):
    """Every stage of model/stages.sp, each stop tap's latch delay to the
    arbiter node and edge of STOP_LATCH."""
    def start_out(line, stage):
        if stage == 0:
            return _v(f"start_line{line}")
        if line == 0 and stage < 8:
            return _v(f"xsection.s{stage}")
        return _v(f"s{line}_{stage}")

    def stop_out(letter, stage):
        if stage == 0:
            return _v(f"stop_line{letter}")
        if letter == "a" and stage < 8:
            return _v(f"xsection.p{stage}")
        return _v(f"p{letter}{stage}")

    def arbiter(line, stage, node):
        if line == 0 and stage in SECTION_STAGES:
            return _section_arbiter("xsection", stage, node)
        return (_v(f"x{line}_{stage}.xa.{node}"),)

    layout = {"pins": {"start": _v("start"), "stop": _v("stop")},
              "buffers": {"start": ("start", [_v(f"start_line{line}") for line in LINES]),
                          "stop": ("stop", [_v(name) for name in (
                              "stop_linea", "stop_spare1", "stop_spare2", "stop_lineb",
                              "stop_spare4")])},
              "start": {}, "stop": {}, "latch": {}}
    for line, stage in start_places():
        tap = (_v(f"xsection.ys{stage}") if line == 0 and stage in SECTION_STAGES
               else _v(f"x{line}_{stage}.ys"))
        layout["start"][start_key(line, stage)] = (start_out(line, stage - 1), tap,
                                                   start_out(line, stage),
                                                   arbiter(line, stage, "q"))
        node, way = stop_latch
        layout["latch"][latch_key(line, stage)] = (stop_key(STOP_LINES[line], stage),
                                                   arbiter(line, stage, node), way)
    for letter, stage in stop_places():
        layout["stop"][stop_key(letter, stage)] = (stop_out(letter, stage - 1),
                                                   _v(f"yp{letter}{stage}"),
                                                   stop_out(letter, stage))
    return layout


def stop_alone_layout():
    """The stop side of model/stages.sp run with STOP alone: every stop tap,
    and the fall of QB behind it."""
    layout = stage_layout(("qb", FALLING))
    layout["pins"] = {"stop": layout["pins"]["stop"]}
    layout["buffers"] = {"stop": layout["buffers"]["stop"]}
    layout["start"] = {}
    return layout


SECTION_COPIES = (1, 2, 3)
LINE_COPIES    = ("a", "b", "c")


def section_copies_layout():
    """The first stage of each section of model/section_copies.sp."""
    outputs = [f"start_copy{copy}" for copy in SECTION_COPIES] + ["start_line3", "start_line4"]
    layout = {"pins": {"start": _v("start")},
              "buffers": {"sections:start": ("start", [_v(name) for name in outputs])},
              "start": {}, "stop": {}, "latch": {}}
    for copy in SECTION_COPIES:
        section = f"xsection{copy}"
        layout["start"][f"s{copy}:0_1"] = (_v(f"start_copy{copy}"), _v(f"{section}.ys1"),
                                           _v(f"{section}.s1"),
                                           _section_arbiter(section, 1, "q"))
    return layout


def line_copies_layout():
    """Lines 2, 3 and 4 and stop line B of model/line_copies.sp."""
    layout = {"pins": {"start": _v("start"), "stop": _v("stop")},
              "buffers": {"lines:start": ("start", [_v(name) for name in (
                              "start_3a", "start_3b", "start_3c", "start_line2",
                              "start_line4")]),
                          "lines:stop": ("stop", [_v(name) for name in (
                              "stop_ba", "stop_bb", "stop_bc", "stop_spare3",
                              "stop_spare4")])},
              "start": {}, "stop": {}, "latch": {}}
    chains = [(f"{copy}:3_", f"start_3{copy}", f"s3{copy}_", f"x3{copy}_") for copy in LINE_COPIES]
    chains += [("a:4_", "start_line4", "s4_", "x4_"), ("a:2_", "start_line2", "s2_", "x2_")]
    for key, first, output, instance in chains:
        line = int(key[-2])
        for stage in range(1, STAGES[line] + 1):
            before = _v(first) if stage == 1 else _v(f"{output}{stage - 1}")
            layout["start"][f"{key}{stage}"] = (before, _v(f"{instance}{stage}.ys"),
                                                _v(f"{output}{stage}"),
                                                (_v(f"{instance}{stage}.xa.q"),))
            if line != 2:
                copy = key[0]
                layout["latch"][f"{copy}:b_{stage}_{line}"] = (
                    f"{copy}:b_{stage}", (_v(f"{instance}{stage}.xa.rd"),), RISING)
    for copy in LINE_COPIES:
        for stage in (1, 2):
            before = _v(f"stop_b{copy}") if stage == 1 else _v(f"pb{copy}1")
            layout["stop"][f"{copy}:b_{stage}"] = (before, _v(f"ypb{copy}{stage}"),
                                                  _v(f"pb{copy}{stage}"))
    return layout


def _present(waves, names):
    for name in names:
        if name in waves:
            return name
    raise MeasureError(f"{waves.path} holds none of {', '.join(names)}")


def _first_fall(signals, name, after):
    times = signals.falls(name, after)
    if not len(times):
        raise MeasureError(f"{name} does not fall after {ns(after)}")
    return float(times[0])


def delays(waves, layout):
    """Delays in s of every place of a layout: buffer outputs after their pin;
    the tap (input to TAP), drive (TAP to output) and latch (TAP to the fall
    of Q) delays of each start segment; the tap and drive delays of each stop
    segment; and the latch delay behind each stop tap, to its arbiter node."""
    signals = Signals(waves)
    launch = {side: signals.first_rise(pin, 0.0) for side, pin in layout["pins"].items()}
    found = {"buffers": {}, "start": {}, "stop": {}, "latch": {}}
    for key, (side, outputs) in layout["buffers"].items():
        if len(outputs) != BUFFER_OUTPUTS:
            raise MeasureError(f"buffer {key} has {len(outputs)} outputs")
        found["buffers"][key] = [signals.first_rise(output, launch[side]) - launch[side]
                                 for output in outputs]
    falls = {}
    for side in SIDES:
        for key, nodes in layout[side].items():
            before, tap, after = nodes[:3]
            arrive = signals.first_rise(before, launch[side])
            fall = _first_fall(signals, tap, arrive)
            values = [fall - arrive, signals.first_rise(after, fall) - fall]
            if side == "start":
                values.append(_first_fall(signals, _present(waves, nodes[3]), fall) - fall)
            found[side][key] = values
            falls[key] = fall
    for key, (tap, latch, way) in layout["latch"].items():
        node = _present(waves, latch)
        moved = (signals.first_rise(node, falls[tap]) if way == RISING
                 else _first_fall(signals, node, falls[tap]))
        found["latch"][key] = moved - falls[tap]
    return found


def record(found):
    """Delays of one deck in ps, as the parameters take them."""
    def ps(values):
        return [value * 1e12 for value in values]
    return {"buffers": {key: ps(values) for key, values in found["buffers"].items()},
            "start": {key: ps(values) for key, values in found["start"].items()},
            "stop": {key: ps(values) for key, values in found["stop"].items()},
            "latch": {key: [value * 1e12] for key, value in found["latch"].items()}}


def merge(*records):
    """One record of several decks whose keys do not meet."""
    merged = {part: {} for part in ("buffers", "start", "stop", "latch")}
    for one in records:
        for part, places in one.items():
            for key, values in places.items():
                if key in merged[part]:
                    raise MeasureError(f"{part} {key} is measured twice")
                merged[part][key] = values
    return merged


# ==============================================================================
# Model parameters
# ==============================================================================

def _mean(values):
    return sum(values) / len(values)


def _spread(deviations):
    """Sigma of deviations from a known mean of zero."""
    return math.sqrt(sum(value ** 2 for value in deviations) / len(deviations))


def _same_places(run, nominal, what):
    for part in ("buffers", "start", "stop", "latch"):
        places, expected = run.get(part, {}), nominal.get(part, {})
        if sorted(places) != sorted(expected):
            raise MeasureError(f"a characterisation run of the {what} lacks {part} places "
                               "of the run without mismatch, or has others")
        for key, values in places.items():
            if len(values) != len(expected[key]):
                raise MeasureError(f"{what} {part} {key} has {len(values)} values, "
                                   f"{len(expected[key])} expected")


def _check(nominal, runs):
    for deck in ("stages", "copies"):
        if deck == "copies" and not runs:
            continue
        if deck not in nominal:
            raise MeasureError(f"the run without mismatch has no {deck}")
        for part in ("buffers", "start", "stop", "latch"):
            if part not in nominal[deck]:
                raise MeasureError(f"the {deck} record has no {part}")
        for key, values in nominal[deck]["buffers"].items():
            if len(values) != BUFFER_OUTPUTS:
                raise MeasureError(f"buffer {key} has {len(values)} outputs")
    stages = nominal["stages"]
    for side in SIDES:
        if side not in stages["buffers"]:
            raise MeasureError(f"the stage deck has no {side} buffer")
    expected = {"start": [start_key(*place) for place in start_places()],
                "stop": [stop_key(*place) for place in stop_places()],
                "latch": [latch_key(*place) for place in start_places()]}
    for part, keys in expected.items():
        missing = [key for key in keys if key not in stages[part]]
        if missing:
            raise MeasureError(f"the stage deck has no {part} place {missing[0]}")
    alone = nominal.get("alone", {}).get("latch", {})
    missing = [key for key in expected["latch"] if key not in alone]
    if missing:
        raise MeasureError(f"the stage deck with STOP alone has no latch place {missing[0]}")
    if len(nominal.get("offsets", [])) < 2:
        raise MeasureError("the arbiters need two or more offsets")
    if len(nominal.get("input_offsets", [])) != len(nominal["offsets"]):
        raise MeasureError("the arbiters' offsets at the latch input do not match their offsets")
    if len(runs) == 1:
        raise MeasureError("a sigma needs two or more characterisation seeds")
    for run in runs:
        for deck in ("stages", "copies"):
            _same_places(run.get(deck, {}), nominal[deck], deck)
        if len(run.get("input_offsets", [])) != len(nominal["input_offsets"]):
            raise MeasureError("a characterisation run lacks an arbiter offset")


def _buffers(record):
    """Common delay and the branch of each output, of every buffer of a record."""
    found = {}
    for key, values in record["buffers"].items():
        common = _mean(values)
        found[key] = (common, [value - common for value in values])
    return found


def parameters(nominal, runs):
    """Rows of name, mean and sigma in ps, sigma group and draws, for the model.

    NOMINAL holds the runs without mismatch: "stages" (the stage deck), which
    gives every mean but the stop latch delays, "alone" (the stage deck with
    STOP alone), which gives those, "copies" (the copies decks), and the
    arbiter deck's "offsets" and "input_offsets". RUNS hold the same, but
    "alone", for each characterisation seed. A sigma is the spread of every
    place of its group about that place's own delay without mismatch, pooled
    over the seeds. Without runs every sigma is zero, and the model is the
    circuit without mismatch.

    A latch delay runs from a TAP to the fall of its own latch node, Q for
    START and QB for STOP, each side arriving alone, so the arbiter decides on
    the edges that each line's TAPs have. The seeds' stage decks let START win
    every arbiter, so the stop latch sigma is that of the delay to RD, and the
    arbiter sigma, taken on the latch input RD, holds the rest of STOP's side.
    """
    _check(nominal, runs)
    stages = nominal["stages"]
    pools = {}

    def pool(name, values):
        pools.setdefault(name, []).extend(values)

    # deviations of each place from its own nominal delay
    for run in runs:
        for deck in ("stages", "copies"):
            for part in ("start", "stop", "latch"):
                for key, values in run[deck][part].items():
                    kind = group(part, key)
                    for quantity, value, centre in zip(QUANTITIES[part], values,
                                                       nominal[deck][part][key]):
                        pool(f"{kind} {quantity}", [value - centre])
            found, centre = _buffers(run[deck]), _buffers(nominal[deck])
            for key, (common, branches) in found.items():
                pool("buffer", [common - centre[key][0]])
                pool("branch", [branch - middle
                                for branch, middle in zip(branches, centre[key][1])])
        pool("arbiter", [offset - middle for offset, middle in zip(run["input_offsets"],
                                                                   nominal["input_offsets"])])
    if runs:
        sparse = sorted((len(values), name) for name, values in pools.items()
                        if len(values) < MIN_DRAWS)
        if sparse:
            count, name = sparse[0]
            raise MeasureError(f"the sigma of {name} rests on {count} draws, "
                               f"{MIN_DRAWS} or more are needed")

    def sigma(name):
        return (_spread(pools[name]), len(pools[name])) if runs else (0.0, 0)

    # A branch is measured against the mean of its buffer's outputs, which
    # takes 1/n of its variance with it; the common delay carries it instead.
    outputs = BUFFER_OUTPUTS
    branch, branch_draws = sigma("branch")
    branch *= math.sqrt(outputs / (outputs - 1))
    common, common_draws = sigma("buffer")
    common = math.sqrt(max(0.0, common ** 2 - branch ** 2 / outputs))

    rows = []
    nominal_buffers = _buffers(stages)
    for side in SIDES:
        rows.append((f"buffer_{side}", nominal_buffers[side][0], common, "buffer",
                     common_draws))
    for line in LINES:
        rows.append((f"branch_start{line}", nominal_buffers["start"][1][line], branch,
                     "branch", branch_draws))
    for letter, output in (("a", 0), ("b", 3)):
        rows.append((f"branch_stop{letter}", nominal_buffers["stop"][1][output], branch,
                     "branch", branch_draws))

    for letter, stage in stop_places():
        kind = group("stop", stop_key(letter, stage))
        for quantity, mean in zip(QUANTITIES["stop"], stages["stop"][stop_key(letter, stage)]):
            spread, draws = sigma(f"{kind} {quantity}")
            rows.append((f"stop{letter}_{stage}_{quantity}", mean, spread,
                         f"{kind} {quantity}", draws))
    for line, stage in start_places():
        kind = start_group(line, stage)
        for quantity, mean in zip(QUANTITIES["start"], stages["start"][start_key(line, stage)]):
            spread, draws = sigma(f"{kind} {quantity}")
            rows.append((f"start{line}_{stage}_{quantity}", mean, spread,
                         f"{kind} {quantity}", draws))
        letter = STOP_LINES[line]
        spread, draws = sigma(f"stop{letter} latch")
        rows.append((f"stop{letter}_{stage}_latch{line}",
                     nominal["alone"]["latch"][latch_key(line, stage)][0], spread,
                     f"stop{letter} latch", draws))

    spread, draws = sigma("arbiter")
    rows.append(("arbiter", _mean(nominal["offsets"]), spread, "arbiter", draws))
    return rows


def ideal(lsb_ps=20.0):
    """Rows of an instance without mismatch whose threshold n lies at n - 1/2
    LSB: every stop segment 60 ps to its TAP and 40 ps on, every start
    segment slower by its resolution (half of it in a line's first stage),
    latches of 20 ps and an arbiter offset of half an LSB."""
    rows = [("buffer_start", 300.0), ("buffer_stop", 300.0)]
    rows += [(f"branch_start{line}", 0.0) for line in LINES]
    rows += [(f"branch_stop{letter}", 0.0) for letter in STOP_STAGES]
    for letter, stage in stop_places():
        rows += [(f"stop{letter}_{stage}_tap", 60.0), (f"stop{letter}_{stage}_drive", 40.0)]
    for line, stage in start_places():
        resolution = 2 * lsb_ps * 2 ** line
        delta = resolution / 2 if stage == 1 else resolution
        rows += [(f"start{line}_{stage}_tap", 60.0 + delta), (f"start{line}_{stage}_drive", 40.0),
                 (f"start{line}_{stage}_latch", 20.0),
                 (f"stop{STOP_LINES[line]}_{stage}_latch{line}", 20.0)]
    rows.append(("arbiter", lsb_ps / 2))
    return [(name, mean, 0.0, "", 0) for name, mean in rows]


def parameter_file(rows, notes=("mean without mismatch, sigma over the characterisation seeds",)):
    lines = [f"# {note}" if note else "" for note in notes]
    lines.append(f"{'# name':<28}{'mean_ps':>9}  {'sigma_ps':>8}")
    for name, mean, sigma, *_ in rows:
        if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma < 0:
            raise MeasureError(f"{name} is {mean} +- {sigma}")
        lines.append(f"{name:<27} {mean:9.4f}  {sigma:8.4f}")
    return "\n".join(lines) + "\n"


def parameter_table(rows):
    return table([{"parameter": name, "mean_ps": f"{mean:.3f}", "sigma_ps": f"{sigma:.3f}",
                   "group": kind or "-", "draws": str(draws)}
                  for name, mean, sigma, kind, draws in rows])


# ==============================================================================
# Arbiter deck
# ==============================================================================

# Each instance prints its offset against the fall of QB (offset), the one
# that the model draws about, and against the rise of RD after START has won
# (input_offset), whose spread over the seeds is the model's arbiter sigma.
OFFSET  = re.compile(r"^(offset|input_offset)(\d+)_ps = (\S+)$")
FOUND   = re.compile(r"^offsets_found = (\S+)$")
WIDEST_OFFSET_PS = 200


def arbiter_offsets(text, instances):
    """Offsets and input offsets in ps, by instance, from the arbiter deck's log."""
    found, offsets = None, {"offset": {}, "input_offset": {}}
    for line in text.splitlines():
        line = line.strip()
        match = FOUND.match(line)
        if match:
            found = match.group(1)
        match = OFFSET.match(line)
        if match:
            kind, index, value = match.groups()
            try:
                offsets[kind][int(index)] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable offset line: {line}") from None
    if found is None or float(found) != 1:
        raise MeasureError("the bisection did not find every offset within its range")
    values = []
    for kind in ("offset", "input_offset"):
        if sorted(offsets[kind]) != list(range(1, instances + 1)):
            raise MeasureError(f"{kind} of instances {sorted(offsets[kind])}, "
                               f"{instances} expected")
        values.append([offsets[kind][index] for index in range(1, instances + 1)])
    for value in values[0] + values[1]:
        if not (math.isfinite(value) and abs(value) < WIDEST_OFFSET_PS):
            raise MeasureError(f"an offset is not a number of ps within {WIDEST_OFFSET_PS} ps: "
                               f"{values}")
    return values


# ==============================================================================
# Sweep and histogram of the model
# ==============================================================================

CODES  = range(32)
INNER  = range(1, 31)
# the line that ends a run, in Icarus and in Verilator
FINISH = re.compile(r"^(\S+: \$finish called at \d+ \(\w+\)|- \S+: Verilog \$finish)$")


def _rows(text, program):
    rows = []
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line.strip()):
            continue
        rows.append(line.split())
    if not rows:
        raise MeasureError(f"{program} printed nothing")
    return rows


def sweep(text):
    """Interval in fs, code and VALID of each conversion of the direct sweep."""
    conversions = []
    for fields in _rows(text, "the sweep"):
        try:
            interval, code, valid = (int(field) for field in fields)
        except ValueError:
            raise MeasureError(f"unreadable sweep line: {' '.join(fields)}") from None
        if code not in CODES or valid not in (0, 1):
            raise MeasureError(f"sweep line out of range: {' '.join(fields)}")
        conversions.append((interval, code, valid))
    intervals = [interval for interval, _, _ in conversions]
    steps = {later - earlier for earlier, later in zip(intervals, intervals[1:])}
    if len(conversions) < 2 or len(steps) != 1 or min(steps) <= 0:
        raise MeasureError("the sweep's intervals do not rise in equal steps")
    if not all(valid for _, _, valid in conversions):
        raise MeasureError("a conversion of the sweep has no VALID")
    return conversions


def linearity(conversions):
    """Missing codes, largest |DNL| and |INL|, code widths and LSB in ps."""
    step = (conversions[1][0] - conversions[0][0]) * 1e-3
    hits = [0] * len(CODES)
    for _, code, _ in conversions:
        hits[code] += 1
    if hits[0] == 0 or hits[31] == 0:
        raise MeasureError("the sweep does not reach both end codes")
    missing = sum(1 for code in CODES if hits[code] == 0)
    widths = [hits[code] * step for code in INNER]
    lsb = sum(widths) / len(widths)
    dnl = [width / lsb - 1 for width in widths]
    inl, total = [0.0], 0.0
    for error in dnl:
        total += error
        inl.append(total)
    return {"missing_codes": missing, "dnl": dnl, "dnl_lsb": max(abs(error) for error in dnl),
            "inl_lsb": max(abs(error) for error in inl), "lsb_ps": lsb}


def histogram(text, conversions):
    """Bin counts shifted out of the test-mode logic, checked against VALID."""
    valid, counts = None, {}
    for fields in _rows(text, "the histogram"):
        try:
            if fields[0] == "valid" and len(fields) == 2:
                valid = int(fields[1])
            elif fields[0] == "bin" and len(fields) == 3:
                counts[int(fields[1])] = int(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"unreadable histogram line: {' '.join(fields)}") from None
    if sorted(counts) != list(CODES):
        raise MeasureError(f"{len(counts)} bins shifted out, 32 expected")
    if valid != conversions:
        raise MeasureError(f"{valid} of {conversions} conversions were VALID")
    bins = [counts[code] for code in CODES]
    if sum(bins) != valid:
        raise MeasureError(f"the bins hold {sum(bins)} conversions, VALID marked {valid}")
    return bins


def histogram_error(bins, dnl):
    """Largest difference of the code-density DNL from the direct DNL, end codes out."""
    if len(dnl) != len(INNER):
        raise MeasureError(f"{len(dnl)} direct DNL values, {len(INNER)} expected")
    inner = [bins[code] for code in INNER]
    mean = sum(inner) / len(inner)
    if mean <= 0:
        raise MeasureError("the inner codes hold no conversion")
    return max(abs(count / mean - 1 - error) for count, error in zip(inner, dnl))


# ==============================================================================
# Instances
# ==============================================================================

WORST = ("missing_codes", "dnl_lsb", "inl_lsb", "histogram_error_lsb")


def worst(instances):
    """The largest of each figure over the instances, by seed, with the seed
    that gave it (the lowest on a tie), and the mean code width."""
    if not instances:
        raise MeasureError("no model instance to judge")
    figures = []
    for name in WORST:
        values = {}
        for seed, found in instances.items():
            value = found.get(name)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"instance {seed} has no {name}")
            values[seed] = value
        seed = min(values, key=lambda one: (-values[one], one))
        figures += [(name, values[seed]), (f"{name.removesuffix('_lsb')}_instance", seed)]
    widths = [found.get("lsb_ps") for found in instances.values()]
    if not all(width is not None and width > 0 for width in widths):
        raise MeasureError("an instance has no code width")
    figures.append(("code_width_ps", _mean(widths)))
    return figures


def instance_table(instances):
    return table([{"instance": str(seed), "missing_codes": str(found["missing_codes"]),
                   "dnl_lsb": f"{found['dnl_lsb']:.3f}", "inl_lsb": f"{found['inl_lsb']:.3f}",
                   "histogram_error_lsb": f"{found['histogram_error_lsb']:.3f}",
                   "code_width_ps": f"{found['lsb_ps']:.3f}"}
                  for seed, found in instances.items()])


def agreement(model_lsb, transistor_lsb):
    """Error of the model's mean code width against the transistors, in percent."""
    if not transistor_lsb > 0 or not model_lsb > 0:
        raise MeasureError(f"code widths of {model_lsb} and {transistor_lsb} ps")
    return abs(model_lsb - transistor_lsb) / transistor_lsb * 100
