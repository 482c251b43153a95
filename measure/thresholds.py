# ------------------------------------------------------------------------------
# thresholds.py     direct conversions beside two thresholds of the lines
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from measure import MeasureError, cli, cycles, lines, names, raw, shared, taps
from measure.edges import Signals
from model import bench

DECK = "benches/threshold_conversions.sp"

# Thresholds of lines 4 and 3, whose start taps fall most slowly; a conversion
# is placed this far below and above each, and must land within the window.
CHECKED  = (16, 24)
DISTANCE = 1.75e-12
NEAREST  = 1.5e-12
FARTHEST = 2.0e-12


def placements(ordered):
    """Threshold number and interval of each conversion, in order: below and
    above each checked threshold."""
    if len(ordered) != len(names.THRESHOLDS):
        raise MeasureError(f"{len(ordered)} thresholds, {len(names.THRESHOLDS)} are needed")
    return [(number, ordered[number - 1] + side * DISTANCE)
            for number in CHECKED for side in (-1, 1)]


def judge(ordered, placed, converting):
    """Table rows of the conversions and the count of those whose code or
    VALID disagrees with the thresholds."""
    if len(converting) != len(placed):
        raise MeasureError(f"{len(converting)} conversions, {len(placed)} were placed")
    rows, disagreements = [], 0
    for (number, target), conversion in zip(placed, converting):
        threshold = ordered[number - 1]
        distance = conversion.interval - threshold
        wanted = target - threshold
        if not NEAREST <= abs(distance) <= FARTHEST or distance * wanted <= 0:
            raise MeasureError(f"conversion {conversion.number} lies {distance * 1e12:+.2f} ps "
                               f"from threshold {number}, "
                               f"{wanted * 1e12:+.2f} ps was set")
        expected = sum(other < conversion.interval for other in ordered)
        sample = conversion.sample
        agrees = sample.valid == 1 and sample.code == expected
        disagreements += not agrees
        rows.append({
            "conversion":   str(conversion.number),
            "threshold":    str(number),
            "threshold_ps": f"{threshold * 1e12:.2f}",
            "interval_ps":  f"{conversion.interval * 1e12:.2f}",
            "expected":     str(expected),
            "code":         "x" if sample.code is None else str(sample.code),
            "valid":        "x" if sample.valid is None else str(sample.valid),
            "agrees":       "yes" if agrees else "no",
        })
    return cli.table(rows), disagreements


def measure(waves):
    """The lines run's thresholds, then the conversions beside them, run in a
    folder of this run from its own header and netlist."""
    folder = Path(waves.path).parent
    signals = Signals(waves)
    found, skew = lines.thresholds(signals)[:2]
    ordered = taps.by_number(found)
    placed = placements(ordered)

    try:
        header = shared.header_of_run((folder / "run.sp").read_text())
    except OSError as error:
        raise MeasureError(f"cannot read the run's deck: {error.strerror}") from None
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"the run has no netlist {netlist}")
    converted = folder / "conversions"
    bench.spice(DECK, converted, netlist, header,
                [(f"interval{index}", f"{interval * 1e12:.4f}p")
                 for index, (_, interval) in enumerate(placed, 1)])

    result = Signals(raw.read(converted / "waves.raw"))
    converting, _ = cycles.conversions(result, cycles.periods(result))
    rows, disagreements = judge(ordered, placed, converting)
    return taps.threshold_table(found, skew) + rows, [("disagreements", disagreements)]


if __name__ == "__main__":
    sys.exit(cli.run("thresholds", measure))
