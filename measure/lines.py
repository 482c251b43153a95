# ------------------------------------------------------------------------------
# lines.py     thresholds of the five lines from two launches
# ------------------------------------------------------------------------------

import os
import sys

from measure import MeasureError, cli, names, taps
from measure.edges import Signals, ns
from model import agreement

# thresholds of lines 1 and 2 whose stop taps lie in the drawn section, and
# the stages of its schematic copy in the deck
SHIFTED          = (26, 28, 30)
REFERENCE_STAGES = 8

# a launch's interval at the pins: START or STOP this far ahead wins every
# arbiter
AHEAD = 1000e-12


def launches(signals):
    """Windows of the STOP-won and the START-won launch."""
    starts = signals.rises(names.START)
    stops = signals.rises(names.STOP)
    if len(starts) != len(stops):
        raise MeasureError(f"{names.START} rises {len(starts)} times, "
                           f"{names.STOP} {len(stops)} times")

    stop_ahead, start_ahead = [], []
    for start, stop in zip(starts, stops):
        interval = stop - start
        if interval < -AHEAD:
            stop_ahead.append(float(min(start, stop)))
        elif interval > AHEAD:
            start_ahead.append(float(min(start, stop)))
        else:
            raise MeasureError(f"launch at {ns(min(start, stop))} has an interval of "
                               f"{interval * 1e12:.1f} ps")
    if len(stop_ahead) != 1 or len(start_ahead) != 1:
        raise MeasureError(f"{len(stop_ahead)} launches with STOP ahead and "
                           f"{len(start_ahead)} with START ahead, one of each is needed")

    # each launch ends where the other begins
    first, second = sorted(stop_ahead + start_ahead)
    end = {first: second, second: float(signals.time[-1])}
    return (stop_ahead[0], end[stop_ahead[0]]), (start_ahead[0], end[start_ahead[0]])


def thresholds(signals):
    """Thresholds and latch skews by stage, and the deltas of both launches."""
    stop_window, start_window = launches(signals)
    found, skew = taps.thresholds(signals, start_window, stop_window,
                                  taps.buffers(signals, *start_window))
    stop_won = taps.deltas(signals, *stop_window)
    start_won = taps.deltas(signals, *start_window)
    return found, skew, start_won, stop_won


def reference_tap(stage):
    """Tap of the schematic copy of stop line A's stages 1 to 8."""
    if not 0 <= stage <= REFERENCE_STAGES:
        raise ValueError(f"the schematic stop line has no tap {stage}")
    return "v(refa)" if stage == 0 else f"v(ref{stage})"


def shifts(signals):
    """Shift of thresholds 26, 28 and 30 against the all-schematic lines: the
    delay of the drawn stop stages ahead of each less that of the schematic
    copy, taken as the thresholds take them, the stages before the deciding
    one where START wins and the deciding one where STOP wins."""
    slower = []
    for window in launches(signals):
        rises = {}
        for stage in range(REFERENCE_STAGES + 1):
            rises[stage] = (signals.first_rise(names.stop_tap(0, stage), *window)
                            - signals.first_rise(reference_tap(stage), *window))
        slower.append({stage: rises[stage] - rises[stage - 1]
                       for stage in range(1, REFERENCE_STAGES + 1)})
    stop_won, start_won = slower

    found = []
    for n in SHIFTED:
        line, stage = names.threshold_stage(n)
        delay = sum(start_won[earlier] for earlier in range(1, stage)) + stop_won[stage]
        found.append((f"shift_t{n}_ps", -delay))
    return found


def measure(waves):
    signals = Signals(waves)
    found, skew, start_won, stop_won = thresholds(signals)
    ordered = taps.by_number(found)
    spacing = min(later - earlier for earlier, later in zip(ordered, ordered[1:]))
    shift = max(abs(start_won[stage] - stop_won[stage]) for stage in names.stages())
    dnl, inl = taps.linearity(ordered)
    figures = [("code_width_ps",  (ordered[-1] - ordered[0]) / 30 * 1e12),
               ("min_spacing_ps", spacing * 1e12),
               ("win_shift_ps",   shift * 1e12),
               ("dnl_lsb",        dnl),
               ("inl_lsb",        inl)]
    figures += [(name, value * 1e12) for name, value in shifts(signals)]
    return taps.threshold_table(found, skew), figures


def main():
    kept = []

    def measured(waves):
        table, figures = measure(waves)
        kept.extend(figures)
        return table, figures

    status = cli.run("lines", measured)
    if status != 0:
        return status

    # The model's decks take a minute; the lines' figures are out before them.
    # An agreement that cannot be made prints its reason and no figure, and
    # the sign-off fails its row as not measured, while the lines' own
    # figures stand; under a planted MIM fault they are what the fault moves.
    sys.stdout.flush()
    agreement.main(dict(kept), os.environ)
    return 0


if __name__ == "__main__":
    sys.exit(main())
