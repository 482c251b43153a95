# ------------------------------------------------------------------------------
# model.py     model parameters and converter figures of the model bench
# ------------------------------------------------------------------------------

import math
import re

from measure import MeasureError
from measure.cli import table
from measure.edges import Signals, ns

# ==============================================================================
# Stage deck
# ==============================================================================

# measured stages of each line's chain: the five lines whole, so each stage
# has its own class with the rail and the next stage that it has in the core
CHAINS = {0: range(1, 17), 1: range(1, 9), 2: range(1, 5), 3: range(1, 3), 4: range(1, 2)}
SECTION_STAGES = range(1, 9)
LINES          = range(5)
SIDES          = ("start", "stop")
QUANTITIES     = ("tap", "drive", "latch")

# Classes and the groups that share one sigma. The mean of a class is the
# mean of its stages without mismatch; the sigma of a group comes from every
# stage of the group over the characterisation seeds. A start segment's group
# is its MIM and receiver (the delta that its delay carries); every stop
# segment is the same cell, so the stop side groups by receiver alone.
SHORT, LONG = "short", "long"
GROUPS = {
    "l0_drawn_first":  ("half40", SHORT),
    "l0_drawn_second": ("mim40", SHORT), "l0_drawn": ("mim40", SHORT),
    **{f"l0_stage{stage}": ("mim40", SHORT) for stage in range(9, 17)},
    "l1_first":  ("mim40", SHORT),
    "l1_second": ("mim80", SHORT),
    **{f"l1_stage{stage}": ("mim80", SHORT) for stage in range(3, 9)},
    "l2_first":  ("mim80", SHORT),
    "l2_second": ("mim160", SHORT), "l2_stage3": ("mim160", SHORT),
    "l2_stage4": ("mim160", SHORT),
    "l3_first":  ("long160", LONG),
    "l3_second": ("long320", LONG), "l4_first": ("long320", LONG),
}


def stage_class(line, stage):
    if line == 0:
        if stage == 1:
            return "l0_drawn_first"
        if stage == 2:
            return "l0_drawn_second"
        return "l0_drawn" if stage <= 8 else f"l0_stage{stage}"
    if stage == 1:
        return f"l{line}_first"
    if stage == 2:
        return f"l{line}_second"
    return f"l{line}_stage{stage}"


def place(line, stage):
    """Key of a stage in a record."""
    return f"l{line}_{stage}"


def _nodes(line, stage, side):
    """Input, TAP, output and arbiter latch input of one segment of the stage deck."""
    out = "s" if side == "start" else "p"
    latch = "sd" if side == "start" else "rd"
    if line == 0 and stage in SECTION_STAGES:
        before = f"v(f1l0{out}0)" if stage == 1 else f"v(xsec1.{out}{stage - 1})"
        after = f"v(f1l0{out}8)" if stage == 8 else f"v(xsec1.{out}{stage})"
        return before, f"v(xsec1.y{out}{stage})", after, f"v(xsec1.xa{stage}_{latch})"
    return (f"v(f1l{line}{out}{stage - 1})", f"v(x1l{line}n{stage}.y{out})",
            f"v(f1l{line}{out}{stage})", f"v(x1l{line}n{stage}.xa.{latch})")


def _first_fall(signals, name, after):
    times = signals.falls(name, after)
    if not len(times):
        raise MeasureError(f"{name} does not fall after {ns(after)}")
    return float(times[0])


def stage_delays(waves):
    """Tap, drive and latch delays in s of every segment of the stage deck,
    by line, stage and side; and the two edge buffers' delays to the five
    lines, by side.

    The tap delay runs from the segment's input to its TAP, the drive delay on
    to the next segment's input, and the latch delay from the TAP through the
    arbiter's input inverter to the latch.
    """
    signals = Signals(waves)
    pins = {"start": "v(start1)", "stop": "v(stop1)"}
    segments, buffers = {}, {}
    for side in SIDES:
        launch = signals.first_rise(pins[side], 0.0)
        buffers[side] = [signals.first_rise(f"v(f1l{line}{'s' if side == 'start' else 'p'}0)",
                                            launch) - launch for line in LINES]
        for line in LINES:
            for stage in CHAINS[line]:
                before, tap, after, latch = _nodes(line, stage, side)
                arrive = signals.first_rise(before, launch)
                fall = _first_fall(signals, tap, arrive)
                leave = signals.first_rise(after, fall)
                latched = signals.first_rise(latch, fall)
                segments[f"{place(line, stage)}_{side}"] = [fall - arrive, leave - fall,
                                                       latched - fall]
    return {"segments": segments, "buffers": buffers}


def record(delays, offsets):
    """One run of the stage and arbiter decks, in ps, as the bench keeps it."""
    return {"segments": {key: [value * 1e12 for value in values]
                         for key, values in delays["segments"].items()},
            "buffers": {side: [value * 1e12 for value in values]
                        for side, values in delays["buffers"].items()},
            "offsets": list(offsets)}


# ==============================================================================
# Model parameters
# ==============================================================================

def _mean(values):
    return sum(values) / len(values)


def _spread(deviations):
    """Sigma of deviations from a known mean of zero."""
    if len(deviations) < 2:
        raise MeasureError(f"a sigma needs two or more deviations, not {len(deviations)}")
    return math.sqrt(sum(value ** 2 for value in deviations) / len(deviations))


def _check(run, nominal):
    """A characterisation run holds the same stages, buffers and arbiters as
    the run without mismatch."""
    for part in ("segments", "buffers"):
        if sorted(run.get(part, {})) != sorted(nominal[part]):
            raise MeasureError(f"a characterisation run lacks {part} of the nominal run")
        for key, values in run[part].items():
            if len(values) != len(nominal[part][key]):
                raise MeasureError(f"{part} {key} has {len(values)} values, "
                                   f"{len(nominal[part][key])} expected")
    if len(run.get("offsets", [])) != len(nominal["offsets"]):
        raise MeasureError("a characterisation run lacks an arbiter offset")


def parameters(nominal, runs):
    """Rows of name, mean and sigma in ps for the model's parameter file.

    NOMINAL is the record of the run without mismatch, and gives every mean.
    RUNS are the records of the characterisation seeds: each sigma is the
    spread of the same stages, buffers or arbiters about their nominal
    delays, pooled over its group and the seeds. Without runs every sigma is
    zero, and the model is the circuit without mismatch.
    """
    for part in ("segments", "buffers", "offsets"):
        if part not in nominal:
            raise MeasureError(f"the nominal record has no {part}")
    if sorted(nominal["buffers"]) != sorted(SIDES) or any(
            len(nominal["buffers"][side]) != len(LINES) for side in SIDES):
        raise MeasureError("the edge buffers need five delays on each side")
    if len(nominal["offsets"]) < 2:
        raise MeasureError("the arbiters need two or more offsets")
    if len(runs) == 1:
        raise MeasureError("a sigma needs two or more characterisation seeds")
    for run in runs:
        _check(run, nominal)

    def sigma(deviations):
        return _spread(deviations) if runs else 0.0

    rows = []

    # buffers: a delay common to the five lines and a branch for each
    def common(record, side):
        return _mean(record["buffers"][side])

    rows.append(("buffer", _mean([common(nominal, side) for side in SIDES]),
                 sigma([common(run, side) - common(nominal, side)
                        for run in runs for side in SIDES])))
    for line in LINES:
        def branch(record, side):
            return record["buffers"][side][line] - common(record, side)
        rows.append((f"buffer_line{line}", _mean([branch(nominal, side) for side in SIDES]),
                     sigma([branch(run, side) - branch(nominal, side)
                            for run in runs for side in SIDES])))

    # segments
    places = {}
    for line in LINES:
        for stage in CHAINS[line]:
            places.setdefault(stage_class(line, stage), []).append(place(line, stage))
    missing = [key for name in GROUPS for key in places[name]
               for side in SIDES if f"{key}_{side}" not in nominal["segments"]]
    if missing:
        raise MeasureError(f"no delays of segment {missing[0]}")
    for name in GROUPS:
        for index, side in enumerate(SIDES):
            group = [key for other in GROUPS if GROUPS[other][index] == GROUPS[name][index]
                     for key in places[other]]
            for column, quantity in enumerate(QUANTITIES):
                mean = _mean([nominal["segments"][f"{key}_{side}"][column]
                              for key in places[name]])
                spread = sigma([run["segments"][f"{key}_{side}"][column]
                                - nominal["segments"][f"{key}_{side}"][column]
                                for run in runs for key in group])
                rows.append((f"{name}_{side}_{quantity}", mean, spread))

    # arbiters
    rows.append(("arbiter", _mean(nominal["offsets"]),
                 sigma([offset - centre for run in runs
                        for offset, centre in zip(run["offsets"], nominal["offsets"])])))
    return rows


def parameter_file(rows):
    lines = ["# mean: without mismatch; sigma: over the characterisation seeds",
             "# name                        mean_ps   sigma_ps"]
    for name, mean, sigma in rows:
        if not (math.isfinite(mean) and math.isfinite(sigma)):
            raise MeasureError(f"{name} is {mean} +- {sigma}")
        lines.append(f"{name:<29} {mean:9.4f}  {sigma:8.4f}")
    return "\n".join(lines) + "\n"


def parameter_table(rows):
    return table([{"parameter": name, "mean_ps": f"{mean:.3f}", "sigma_ps": f"{sigma:.3f}"}
                  for name, mean, sigma in rows])


# ==============================================================================
# Arbiter deck
# ==============================================================================

OFFSET = re.compile(r"^offset(\d+)_ps = (\S+)$")
LARGEST_OFFSET_PS = 40
FOUND  = re.compile(r"^offsets_found = (\S+)$")


def arbiter_offsets(text, instances):
    """Offsets in ps from the arbiter deck's log."""
    found, offsets = None, {}
    for line in text.splitlines():
        line = line.strip()
        match = FOUND.match(line)
        if match:
            found = match.group(1)
        match = OFFSET.match(line)
        if match:
            try:
                offsets[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable offset line: {line}") from None
    if found is None or float(found) != 1:
        raise MeasureError("the bisection did not find every offset within its range")
    if sorted(offsets) != list(range(1, instances + 1)):
        raise MeasureError(f"offsets of instances {sorted(offsets)}, {instances} expected")
    values = [offsets[index] for index in range(1, instances + 1)]
    if not all(math.isfinite(value) and abs(value) < LARGEST_OFFSET_PS for value in values):
        raise MeasureError(f"an offset is not a number of ps within the range: {values}")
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


def agreement(model_lsb, transistor_lsb):
    """Error of the model's mean code width against the transistors, in percent."""
    if not transistor_lsb > 0 or not model_lsb > 0:
        raise MeasureError(f"code widths of {model_lsb} and {transistor_lsb} ps")
    return abs(model_lsb - transistor_lsb) / transistor_lsb * 100
