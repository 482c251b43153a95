# ------------------------------------------------------------------------------
# readout.py     readout errors and reset margin of the core
# ------------------------------------------------------------------------------

import sys

from measure import MeasureError, cli, cycles, names, taps
from measure.edges import Signals, ns

# codes on both sides of a threshold are accepted this close to it
GUARD = 2e-12


# ==============================================================================
# Thresholds
# ==============================================================================

def thresholds(signals, converting):
    """Thresholds and latch skews by stage, referred to the pins of the macro:
    START's side from the widest conversion, where START wins every arbiter,
    STOP's from the one in which STOP leads most, where STOP wins every
    arbiter, each from the line inputs, and the edge buffers' skew from the
    first conversion, which follows the long reset. A launch that an arm latch
    holds late therefore moves the code read, not the thresholds."""
    widest = max(converting, key=lambda conversion: conversion.interval)
    stop_first = min(converting, key=lambda conversion: conversion.interval)
    if not stop_first.interval < 0:
        raise MeasureError("no conversion has STOP ahead of START, so no latch takes STOP alone")
    first = converting[0]
    skew = taps.buffers(signals, first.launch, first.period.end)
    return taps.thresholds(signals, (widest.launch, widest.period.end),
                           (stop_first.launch, stop_first.period.end), skew)


def accepted(ordered, interval):
    low = sum(threshold < interval - GUARD for threshold in ordered)
    high = sum(threshold < interval + GUARD for threshold in ordered)
    return low, high


# ==============================================================================
# Reset
# ==============================================================================

def busy_until(signals, conversion, before):
    """End of the reset after a conversion: pulse, taps and arbiters."""
    clock_falls = signals.falls(names.CLOCK, conversion.period.begin, conversion.period.end)
    if not len(clock_falls):
        raise MeasureError(f"{names.CLOCK} does not fall in the period at "
                           f"{ns(conversion.period.begin)}")
    latest = signals.first_rise(names.RESET_PULSE, float(clock_falls[0]), before)

    after = conversion.launch
    for line in names.LINES:
        for stage in range(names.STAGES[line] + 1):
            for tap in (names.start_tap, names.stop_tap):
                latest = max(latest, signals.last_fall(tap(line, stage), after, before))
        for stage in range(1, names.STAGES[line] + 1):
            for arbiter in (names.start_won, names.stop_won):
                high = signals.last_high(arbiter(line, stage), after, before)
                if high is not None:
                    latest = max(latest, high)
    return latest


# ==============================================================================
# Measurement
# ==============================================================================

def measure(waves):
    signals = Signals(waves)
    converting, idle = cycles.conversions(signals, cycles.periods(signals))
    found, skew = thresholds(signals, converting)
    ordered = taps.by_number(found)
    errors = 0

    # conversions
    codes = {}
    margins = {}
    for index, conversion in enumerate(converting):
        sample = conversion.sample
        low, high = accepted(ordered, conversion.interval)
        codes[conversion.number] = (low, high)
        errors += sample.valid != 1
        errors += sample.undecided
        if sample.code is not None and not low <= sample.code <= high:
            errors += 1

        # search up to the next launch; STOP leads START there at a negative interval,
        # and its line input can rise before the START pin does
        following = converting[index + 1:]
        before = following[0].launch if following else float(signals.time[-1])
        margins[conversion.number] = conversion.period.end - busy_until(signals, conversion, before)

    # idle periods
    idle_errors = 0
    for period in idle:
        idle_errors += period.sample.valid != 0
        idle_errors += period.sample.undecided
        idle_errors += 1 in period.sample.bits
    errors += idle_errors

    def extra(conversion):
        low, high = codes[conversion.number]
        return {"expected":  str(low) if low == high else f"{low}-{high}",
                "margin_ns": f"{margins[conversion.number] * 1e9:.3f}"}

    lines = taps.threshold_table(found, skew) + cycles.conversion_table(converting, extra)
    lines.append(f"idle periods {len(idle)} errors {idle_errors}")
    figures = [("readout_errors", errors),
               ("reset_margin_ns", min(margins.values()) * 1e9)]
    return lines, figures


if __name__ == "__main__":
    sys.exit(cli.run("readout", measure))
