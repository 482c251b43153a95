# ------------------------------------------------------------------------------
# taps.py     stage deltas, arbiter skews, threshold tables and linearity
# ------------------------------------------------------------------------------

import math

from measure import MeasureError, names
from measure.cli import table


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


def skews(signals, after, before):
    """Arbiter input delay of START (tap to SD) less that of STOP (tap to RD)."""
    start = rises(signals, names.start_tap, after, before)
    stop = rises(signals, names.stop_tap, after, before)
    found = {}
    for line, stage in names.stages():
        start_decision = signals.first_rise(names.start_decision(line, stage), after, before)
        stop_decision = signals.first_rise(names.stop_decision(line, stage), after, before)
        found[line, stage] = ((start_decision - start[line, stage])
                              - (stop_decision - stop[line, stage]))
    return found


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
            "skew_ps":      f"{skews[line, stage] * 1e12:.2f}",
        })
    return table(rows)
