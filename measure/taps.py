# ------------------------------------------------------------------------------
# taps.py     stage deltas, thresholds, threshold tables and linearity
# ------------------------------------------------------------------------------

import math

from measure import MeasureError, names
from measure.cli import table


# A launch window may begin at its first pin edge itself.
LAUNCH_GUARD = 1e-12


def rises(signals, tap, after, before):
    """First rise of every tap of one path after a launch, by (line, stage)."""
    found = {}
    for line in names.LINES:
        found[line, 0] = signals.first_rise(tap(line, 0), after, before)
        for stage in range(1, names.STAGES[line] + 1):
            found[line, stage] = signals.first_rise(tap(line, stage), after, before)
    return found


def deltas(signals, after, before):
    """Stage delay of START less that of STOP, by (line, stage)."""
    start = rises(signals, names.start_tap, after, before)
    stop = rises(signals, names.stop_tap, after, before)
    return {(line, stage): (start[line, stage] - start[line, stage - 1])
            - (stop[line, stage] - stop[line, stage - 1])
            for line, stage in names.stages()}


def buffers(signals, after, before):
    """Edge-buffer skew of each line in one launch: START's pin to the line's
    start input less STOP's pin to its stop input."""
    start_pin = signals.first_rise(names.START, after - LAUNCH_GUARD, before)
    stop_pin = signals.first_rise(names.STOP, after - LAUNCH_GUARD, before)
    return {line: (signals.first_rise(names.start_line(line), start_pin, before) - start_pin)
            - (signals.first_rise(names.stop_line(line), stop_pin, before) - stop_pin)
            for line in names.LINES}


def thresholds(signals, start_won, stop_won, buffer):
    """Threshold of every stage, and its latch skew, by (line, stage).

    Each side is timed to the fall of its own latch output, where that side
    arrives alone: START from its line input to the fall of Q in the launch
    where START wins every arbiter (window START_WON); STOP from its line
    input to the stop tap ahead of the stage in that same launch, where START
    has won every stage before, then from that tap to the fall of QB in the
    launch where STOP wins every arbiter (window STOP_WON). The threshold is
    the interval at which both arrive together, with the edge buffers' skew of
    the line (BUFFER) added to refer it to the pins. The latch skew is the
    START tap to Q less the STOP tap to QB, each in its own launch.
    """
    start_inputs = {line: signals.first_rise(names.start_line(line), *start_won)
                    for line in names.LINES}
    stop_inputs = {line: signals.first_rise(names.stop_line(line), *start_won)
                   for line in names.LINES}
    found, skew = {}, {}
    for line, stage in names.stages():
        start_input = start_inputs[line]
        start_tap = signals.first_rise(names.start_tap(line, stage), start_input, start_won[1])
        start = signals.first_fall(names.start_latch(line, stage), start_input, start_won[1])

        stop_input = stop_inputs[line]
        ahead = names.stop_tap(line, stage - 1)
        before = signals.first_rise(ahead, stop_input - LAUNCH_GUARD, start_won[1])
        alone = signals.first_rise(ahead, *stop_won)
        stop_tap = signals.first_rise(names.stop_tap(line, stage), alone, stop_won[1])
        stop = signals.first_fall(names.stop_latch(line, stage), alone, stop_won[1])

        found[line, stage] = (buffer[line] + (start - start_input)
                              - ((before - stop_input) + (stop - alone)))
        skew[line, stage] = (start - start_tap) - (stop - stop_tap)
    return found, skew


def by_number(thresholds):
    """Thresholds by stage in order of n = 1..31."""
    return [thresholds[names.threshold_stage(n)] for n in names.THRESHOLDS]


def linearity(ordered):
    """Largest |DNL| and |INL| in LSB of thresholds 1..31, against the endpoint line."""
    if len(ordered) != len(names.THRESHOLDS):
        raise MeasureError(f"{len(ordered)} thresholds, {len(names.THRESHOLDS)} are needed")
    for n, threshold in zip(names.THRESHOLDS, ordered):
        if not math.isfinite(threshold):
            raise MeasureError(f"threshold {n} is {threshold}")

    lsb = (ordered[-1] - ordered[0]) / (len(ordered) - 1)
    if not math.isfinite(lsb) or lsb == 0:
        raise MeasureError(f"LSB from threshold 1 to {len(ordered)} is {lsb * 1e12:g} ps")

    dnl = max(abs((later - earlier) / lsb - 1) for earlier, later in zip(ordered, ordered[1:]))
    inl = max(abs((threshold - ordered[0]) / lsb - index)
              for index, threshold in enumerate(ordered))
    return dnl, inl


def threshold_table(thresholds, skews):
    rows = []
    for n in names.THRESHOLDS:
        line, stage = names.threshold_stage(n)
        rows.append({
            "threshold":    str(n),
            "line":         str(line),
            "stage":        str(stage),
            "threshold_ps": f"{thresholds[line, stage] * 1e12:.2f}",
            "latch_ps":     f"{skews[line, stage] * 1e12:.2f}",
        })
    return table(rows)
