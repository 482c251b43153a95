# ------------------------------------------------------------------------------
# conversions.py     function errors of the clocked core
# ------------------------------------------------------------------------------

import sys

from measure import cli, cycles
from measure.edges import Signals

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


def measure(waves):
    signals = Signals(waves)
    converting, _ = cycles.conversions(signals, cycles.periods(signals))
    return cycles.conversion_table(converting), [("function_errors", function_errors(converting))]


if __name__ == "__main__":
    sys.exit(cli.run("conversions", measure))
