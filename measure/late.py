# ------------------------------------------------------------------------------
# late.py     late full-scale conversion and its capture slack
# ------------------------------------------------------------------------------

import sys

from measure import MeasureError, cli, cycles, names, readout, taps
from measure.edges import Signals, ns

CAPTURE_CLOCK = "v(xdut.clkb)"
LINE_RESET    = "v(xdut.rl)"
GRAY0         = "v(xdut.g0)"

FULL_SCALE = 31
LAST_STAGE = names.STAGES[0]


# ==============================================================================
# Capture slack
# ==============================================================================

def last_crossing(signals, name, after, before):
    """Last crossing of half supply in the window, either way; None if none."""
    crossings = [*signals.rises(name, after, before), *signals.falls(name, after, before)]
    return max(crossings) if crossings else None


def capture_slack(signals, conversion):
    """Slack of line 0's last decision at the output flops, with its moments.

    The slack is the capture less the later of the decision and G0's settling.
    The capture is CLKB's rise in the conversion's period, since the flops
    take CLKB on their clock pins. The search window runs from the earlier of
    START and STOP to RL's first rise after the capture, because RL clears
    the taps. In it, the decision is the last rise of l0s16, and G0 settles
    at its last crossing, if it moves at all. A decision after the capture
    gives a negative slack.
    """
    begin, end = conversion.period.begin, conversion.period.end
    capture = signals.first_rise(CAPTURE_CLOCK, begin, end)
    reset = signals.first_rise(LINE_RESET, capture, end)

    winner = names.start_won(0, LAST_STAGE)
    rises = signals.rises(winner, conversion.launch, reset)
    if not len(rises):
        raise MeasureError(f"{winner} does not rise between {ns(conversion.launch)} "
                           f"and {ns(reset)}")
    decision = float(rises[-1])
    gray = last_crossing(signals, GRAY0, conversion.launch, reset)

    latest = decision if gray is None else max(decision, gray)
    return capture - latest, {"decision": decision, "gray": gray, "capture": capture}


# ==============================================================================
# Measurement
# ==============================================================================

def measure(waves):
    signals = Signals(waves)
    converting, _ = cycles.conversions(signals, cycles.periods(signals))
    if len(converting) != 3:
        raise MeasureError(f"{len(converting)} conversions, a late one, a mid-scale one and "
                           "one with STOP ahead are needed")
    late = max(converting, key=lambda conversion: conversion.interval)
    stop_first = min(converting, key=lambda conversion: conversion.interval)

    found, skew = readout.thresholds(signals, converting)
    ordered = taps.by_number(found)

    # codes: full scale for the late conversion, 0 with STOP ahead, the
    # thresholds' code otherwise
    expected = {}
    errors = 0
    for conversion in converting:
        sample = conversion.sample
        if conversion is late:
            low = high = FULL_SCALE
        elif conversion is stop_first:
            low = high = 0
        else:
            low, high = readout.accepted(ordered, conversion.interval)
        expected[conversion.number] = (low, high)
        errors += sample.valid != 1
        errors += sample.undecided
        if sample.code is not None and not low <= sample.code <= high:
            errors += 1

    slack, moments = capture_slack(signals, late)

    def extra(conversion):
        low, high = expected[conversion.number]
        return {"after_clk_ns": f"{(conversion.start - conversion.period.begin) * 1e9:.3f}",
                "expected":     str(low) if low == high else f"{low}-{high}"}

    def after_clock(time):
        if time is None:
            return "steady"
        return f"{(time - late.period.begin) * 1e9:.3f} ns"

    lines = taps.threshold_table(found, skew) + cycles.conversion_table(converting, extra)
    lines += [f"late conversion, after its CLK edge: l0s16 decided {after_clock(moments['decision'])}, "
              f"G0 settled {after_clock(moments['gray'])}, CLKB rose {after_clock(moments['capture'])}"]
    figures = [("late_errors", errors),
               ("late_slack_ns", slack * 1e9)]
    return lines, figures


if __name__ == "__main__":
    sys.exit(cli.run("late", measure))
