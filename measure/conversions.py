# ------------------------------------------------------------------------------
# conversions.py     function errors of the clocked core
# ------------------------------------------------------------------------------

import dataclasses
import sys

from measure import MeasureError, cli, cycles, names
from measure.edges import Signals, ns

FULL_SCALE = 31


def function_errors(converting):
    errors = 0

    # per conversion
    for conversion in converting:
        code = conversion.sample.code
        errors += conversion.sample.valid != 1
        errors += conversion.sample.undecided
        if conversion.interval < 0 and code not in (None, 0):
            errors += 1

    # full scale
    largest = max(conversion.interval for conversion in converting)
    for conversion in converting:
        if conversion.interval == largest and conversion.sample.code not in (None, FULL_SCALE):
            errors += 1

    # monotonic; equal intervals are taken in code order
    ordered = sorted((conversion.interval, conversion.sample.code) for conversion in converting
                     if conversion.sample.code is not None)
    errors += sum(later[1] < earlier[1] for earlier, later in zip(ordered, ordered[1:]))
    return errors


# ==============================================================================
# Conversions interrupted by RST
# ==============================================================================

def interrupted(signals, conversion):
    """RST is high at some moment of the conversion's period."""
    period = conversion.period
    if signals.value(names.RESET, period.begin) > signals.half:
        return True
    return len(signals.rises(names.RESET, period.begin, period.end)) > 0


def interrupted_valid(interrupting):
    """VALID read in interrupted periods; an undecided VALID counts as read."""
    return sum(conversion.sample.valid != 0 for conversion in interrupting)


def interrupted_lines(interrupting):
    lines = []
    for conversion in interrupting:
        valid = conversion.sample.valid
        lines.append(f"interrupted period at {ns(conversion.period.begin)}, "
                     f"START at {ns(conversion.start)}: bits {conversion.sample.pattern}, "
                     f"valid {'x' if valid is None else valid}")
    return lines


# ==============================================================================
# Measurement
# ==============================================================================

def measure(waves):
    signals = Signals(waves)
    found, _ = cycles.conversions(signals, cycles.periods(signals))
    interrupting = []
    converting = []
    for conversion in found:
        if interrupted(signals, conversion):
            interrupting.append(conversion)
        else:
            converting.append(dataclasses.replace(conversion, number=len(converting) + 1))
    if not converting:
        raise MeasureError("every conversion is interrupted by RST")

    lines = cycles.conversion_table(converting) + interrupted_lines(interrupting)
    figures = [("function_errors", function_errors(converting))]

    # a bench without an interrupted period has no such figure, and a row on it fails
    if interrupting:
        figures.append(("interrupted_valid", interrupted_valid(interrupting)))
    return lines, figures


if __name__ == "__main__":
    sys.exit(cli.run("conversions", measure))
