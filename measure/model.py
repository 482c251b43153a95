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

# measured stages of each line's chain in the stage deck, by front end. Front
# end 1 carries lines 0 to 2 whole, so each stage has its own class with the
# rail and the next stage that it has in the core. Front end 2 gives twins of
# stages 10 and 11 of line 0 and 1 to 3 of line 1; its stage 9 only gives
# stage 10 a segment driver's edge, and the last stage of each of these two
# chains, which drives the dummy, is a load.
CHAINS = {
    1: {0: range(1, 17),  1: range(1, 9), 2: range(1, 5), 3: range(1, 3), 4: range(1, 2)},
    2: {0: range(10, 12), 1: range(1, 4), 2: range(1, 5), 3: range(1, 3), 4: range(1, 2)},
}
SECTION_STAGES = range(1, 9)
LINES          = range(5)
SIDES          = ("start", "stop")

# Classes whose instances share one sigma. A class with a single instance
# takes the sigma of its group. Schematic groups take it from twins in the two
# front ends, the drawn group from its stages.
GROUPS = {
    "l0_drawn_first": "drawn", "l0_drawn_second": "drawn", "l0_drawn": "drawn",
    **{f"l0_stage{stage}": "line0" for stage in range(9, 17)},
    "l1_first": "line1", "l1_second": "line1",
    **{f"l1_stage{stage}": "line1" for stage in range(3, 9)},
    "l2_first": "line2", "l2_second": "line2", "l2_stage3": "line2", "l2_stage4": "line2",
    "l3_first": "long", "l3_second": "long", "l4_first": "long",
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


def _nodes(front, line, stage, side):
    """Input, TAP, output and arbiter latch input of one segment of the stage deck."""
    out = "s" if side == "start" else "p"
    latch = "sd" if side == "start" else "rd"
    if front == 2 and line == 0:
        stage -= 8
    if front == 1 and line == 0 and stage in SECTION_STAGES:
        before = f"v(f1l0{out}0)" if stage == 1 else f"v(xsec1.{out}{stage - 1})"
        after = f"v(f1l0{out}8)" if stage == 8 else f"v(xsec1.{out}{stage})"
        return before, f"v(xsec1.y{out}{stage})", after, f"v(xsec1.xa{stage}_{latch})"
    return (f"v(f{front}l{line}{out}{stage - 1})", f"v(x{front}l{line}n{stage}.y{out})",
            f"v(f{front}l{line}{out}{stage})", f"v(x{front}l{line}n{stage}.xa.{latch})")


def _first_fall(signals, name, after):
    times = signals.falls(name, after)
    if not len(times):
        raise MeasureError(f"{name} does not fall after {ns(after)}")
    return float(times[0])


def stage_delays(waves):
    """Front end, stage, and tap, drive and latch delays of every segment, by
    class and side; and the edge buffer delays.

    The tap delay runs from the segment's input to its TAP, the drive delay on
    to the next segment's input, and the latch delay from the TAP through the
    arbiter's input inverter to the latch.
    """
    signals = Signals(waves)
    segments = {}
    buffers = []
    for front in CHAINS:
        pins = {"start": f"v(start{front})", "stop": f"v(stop{front})"}
        for side in SIDES:
            launch = signals.first_rise(pins[side], 0.0)
            buffers.append([signals.first_rise(f"v(f{front}l{line}{'s' if side == 'start' else 'p'}0)",
                                               launch) - launch for line in LINES])
            for line in LINES:
                for stage in CHAINS[front][line]:
                    before, tap, after, latch = _nodes(front, line, stage, side)
                    arrive = signals.first_rise(before, launch)
                    fall = _first_fall(signals, tap, arrive)
                    leave = signals.first_rise(after, fall)
                    latched = signals.first_rise(latch, fall)
                    key = (stage_class(line, stage), side)
                    segments.setdefault(key, []).append(
                        (front, stage, fall - arrive, leave - fall, latched - fall))
    return segments, buffers


# ==============================================================================
# Model parameters
# ==============================================================================

def _mean(values):
    return sum(values) / len(values)


def _sigma(values):
    if len(values) < 2:
        raise MeasureError(f"a sigma needs two or more values, not {len(values)}")
    mean = _mean(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def _pooled(classes):
    """Sigma pooled over classes, each about its own mean."""
    squares, freedom = 0.0, 0
    for values in classes:
        mean = _mean(values)
        squares += sum((value - mean) ** 2 for value in values)
        freedom += len(values) - 1
    if freedom < 1:
        raise MeasureError("a pooled sigma needs a class of two or more instances")
    return math.sqrt(squares / freedom)


def _paired(classes):
    """Sigma from the differences of one stage in the two front ends.

    A chain's stages differ by their place in it, on the order of 1 ps at cold
    without mismatch, so only twins of one place are compared.
    """
    squares, pairs = 0.0, 0
    for instances in classes:
        places = {}
        for front, stage, value in instances:
            places.setdefault(stage, {})[front] = value
        for twins in places.values():
            if len(twins) == 2:
                first, second = twins.values()
                squares += (first - second) ** 2
                pairs += 1
    if pairs < 1:
        raise MeasureError("a paired sigma needs one stage in both front ends")
    return math.sqrt(squares / (2 * pairs))


def _left(sigma, count):
    """Sigma left to draw about a mean of count instances of this run.

    The mean already carries sigma / sqrt(count) of this run's mismatch, so an
    instance drawn about it takes the rest; a class of one instance keeps the
    delay measured.
    """
    if count < 1:
        raise MeasureError("a class needs one or more instances")
    return sigma * math.sqrt(1 - 1 / count)


def parameters(segments, buffers, offsets):
    """Rows of name, mean and sigma in ps for the model's parameter file; the
    sigma is the part left to draw about the mean of this run."""
    if len(buffers) < 2 or any(len(delays) != len(LINES) for delays in buffers):
        raise MeasureError("the edge buffers need two or more instances of five delays")
    rows = []

    # buffers: a delay common to the five lines and a branch for each
    common = [_mean(delays) for delays in buffers]
    rows.append(("buffer", _mean(common), _left(_sigma(common), len(common))))
    for line in LINES:
        branch = [delays[line] - shared for delays, shared in zip(buffers, common)]
        rows.append((f"buffer_line{line}", _mean(branch), _left(_sigma(branch), len(branch))))

    # segments
    missing = sorted(set((name, side) for name in GROUPS for side in SIDES) - set(segments))
    if missing:
        raise MeasureError(f"no instance of {missing[0][0]} on the {missing[0][1]} side")
    for name in GROUPS:
        for side in SIDES:
            for column, quantity in enumerate(("tap", "drive", "latch"), 2):
                group = [other for other in GROUPS if GROUPS[other] == GROUPS[name]]
                values = [delay[column] for delay in segments[name, side]]
                if GROUPS[name] == "drawn":
                    # one section, so its stages stand for each other
                    sigma = _pooled([[delay[column] for delay in segments[other, side]]
                                     for other in group])
                else:
                    sigma = _paired([[(delay[0], delay[1], delay[column])
                                      for delay in segments[other, side]] for other in group])
                rows.append((f"{name}_{side}_{quantity}", _mean(values),
                             _left(sigma, len(values))))

    # arbiters, whose offsets are read in ps
    rows = [(name, mean * 1e12, sigma * 1e12) for name, mean, sigma in rows]
    rows.append(("arbiter", _mean(offsets), _left(_sigma(offsets), len(offsets))))
    return rows


def parameter_file(rows):
    lines = ["# sigma: the spread left to draw about the mean of this run",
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
