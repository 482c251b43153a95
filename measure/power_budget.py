# ------------------------------------------------------------------------------
# power_budget.py     supply energy of each block a conversion
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, cli, names
from measure.edges import Signals, ns

# block and the branch that feeds it, in table order
BRANCHES = (
    ("group_a",      "i(vgroupa)"),
    ("group_b",      "i(vgroupb)"),
    ("start_buffer", "i(vstartbuf)"),
    ("stop_buffer",  "i(vstopbuf)"),
    ("reset_driver", "i(vreset)"),
    ("logic",        "i(vlogic)"),
)
MACRO = "i(vmacro)"

# The first conversion follows the supply ramp and the reset release, so the
# mean is taken over the three after it.
SKIPPED  = 1
AVERAGED = 3

# the branches must add up to the macro supply
AGREEMENT = 0.005


def energy(time, power, begin, end):
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, power)], power[inside],
                             [np.interp(end, time, power)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def windows(signals):
    """(CLK rise before START, capture fall, next rise) of the averaged conversions."""
    starts = signals.rises(names.START)
    if len(starts) < SKIPPED + AVERAGED:
        raise MeasureError(f"{names.START} rises {len(starts)} times, "
                           f"{SKIPPED + AVERAGED} conversions are needed")

    found = []
    for start in starts[SKIPPED:SKIPPED + AVERAGED]:
        before = signals.rises(names.CLOCK, before=start)
        if not len(before):
            raise MeasureError(f"{names.CLOCK} does not rise before START at {ns(start)}")
        begin = float(before[-1])
        capture = signals.falls(names.CLOCK, after=begin)
        if not len(capture):
            raise MeasureError(f"{names.CLOCK} does not fall after {ns(begin)}")
        end = signals.rises(names.CLOCK, after=float(capture[0]))
        if not len(end):
            raise MeasureError(f"{names.CLOCK} does not rise after the capture at "
                               f"{ns(capture[0])}; the run ends too early")
        if capture[0] < start:
            raise MeasureError(f"{names.CLOCK} falls at {ns(capture[0])}, before START")
        found.append((begin, float(capture[0]), float(end[0])))
    return found


def budget(waves):
    """Energy in J of each block, then the macro's, a conversion and window."""
    signals = Signals(waves)
    time, supply = waves.time, waves[names.SUPPLY]
    periods = windows(signals)

    def mean(current, sign=1):
        power = sign * supply * current
        return [np.mean([energy(time, power, period[part], period[part + 1])
                         for period in periods]) for part in (0, 1)]

    blocks = [(block, mean(waves[branch])) for block, branch in BRANCHES]
    for block, parts in blocks:
        if sum(parts) <= 0:
            raise MeasureError(f"{block} draws {sum(parts) * 1e12:.3g} pJ a conversion; "
                               f"its branch is reversed or open")

    # vmacro's current flows into its positive node, so the drawn energy is its negative
    macro = mean(waves[MACRO], sign=-1)
    total = sum(sum(parts) for _, parts in blocks)
    if abs(total - sum(macro)) > AGREEMENT * abs(sum(macro)):
        raise MeasureError(f"the blocks draw {total * 1e12:.4g} pJ a conversion and the "
                           f"macro supply {sum(macro) * 1e12:.4g} pJ")
    return blocks, macro


def measure(waves):
    blocks, macro = budget(waves)
    summed = [sum(parts[part] for _, parts in blocks) for part in (0, 1)]

    rows = []
    for block, parts in [*blocks, ("macro", summed)]:
        rows.append({
            "block":                block,
            "energy_pj":            f"{sum(parts) * 1e12:.2f}",
            "start_to_capture_pj":  f"{parts[0] * 1e12:.2f}",
            "capture_to_clock_pj":  f"{parts[1] * 1e12:.2f}",
        })
    figures = [(f"{block}_pj", sum(parts) * 1e12) for block, parts in blocks]
    figures += [("macro_pj", sum(summed) * 1e12), ("supply_pj", sum(macro) * 1e12)]
    return cli.table(rows), figures


if __name__ == "__main__":
    sys.exit(cli.run("power_budget", measure))
