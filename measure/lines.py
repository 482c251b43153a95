# ------------------------------------------------------------------------------
# lines.py     thresholds of the five lines from two launches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from measure import MeasureError, cli, names, shared, taps
from measure.edges import Signals, ns

# launch classes by interval at the pins
TOGETHER = 100e-12
AHEAD    = 1000e-12


def launches(signals):
    """Windows of the STOP-won and the START-won launch."""
    starts = signals.rises(names.START)
    stops = signals.rises(names.STOP)
    if len(starts) != len(stops):
        raise MeasureError(f"{names.START} rises {len(starts)} times, "
                           f"{names.STOP} {len(stops)} times")

    together, ahead = [], []
    for start, stop in zip(starts, stops):
        interval = stop - start
        if abs(interval) < TOGETHER:
            together.append(float(min(start, stop)))
        elif interval > AHEAD:
            ahead.append(float(min(start, stop)))
        else:
            raise MeasureError(f"launch at {ns(min(start, stop))} has an interval of "
                               f"{interval * 1e12:.1f} ps")
    if len(together) != 1 or len(ahead) != 1:
        raise MeasureError(f"{len(together)} launches with START and STOP together and "
                           f"{len(ahead)} with START ahead, one of each is needed")

    # each launch ends where the other begins
    first, second = sorted(together + ahead)
    end = {first: second, second: float(signals.time[-1])}
    return (together[0], end[together[0]]), (ahead[0], end[ahead[0]])


def thresholds(signals):
    """Thresholds and arbiter skews by stage, and the deltas of both launches."""
    windows = launches(signals)
    stop_won, start_won = (taps.deltas(signals, *window) for window in windows)
    stop_skew, start_skew = (taps.skews(signals, *window) for window in windows)
    skew = {stage: (start_skew[stage] + stop_skew[stage]) / 2 for stage in names.stages()}

    # stages ahead of the deciding one are won by START
    found = {}
    for line in names.LINES:
        total = 0.0
        for stage in range(1, names.STAGES[line] + 1):
            found[line, stage] = (total + (start_won[line, stage] + stop_won[line, stage]) / 2
                                  + skew[line, stage])
            total += start_won[line, stage]
    return found, skew, start_won, stop_won


def measure(waves):
    found, skew, start_won, stop_won = thresholds(Signals(waves))
    ordered = taps.by_number(found)
    spacing = min(later - earlier for earlier, later in zip(ordered, ordered[1:]))
    shift = max(abs(start_won[stage] - stop_won[stage]) for stage in names.stages())
    dnl, inl = taps.linearity(ordered)
    figures = [("code_width_ps",  (ordered[-1] - ordered[0]) / 30 * 1e12),
               ("min_spacing_ps", spacing * 1e12),
               ("win_shift_ps",   shift * 1e12),
               ("dnl_lsb",        dnl),
               ("inl_lsb",        inl)]
    return taps.threshold_table(found, skew), figures


def share(figures, environ):
    """Keeps the code width of a run without mismatch for the model bench's
    comparison, which then need not run the same deck again. A run that
    cannot keep it says so and leaves its own figures as they are."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder or environ.get("SIGNOFF_SEED"):
        return
    try:
        header = shared.header_of_run((Path(folder) / "run.sp").read_text())
        shared.publish(shared.lines_path(header), {"code_width_ps": dict(figures)["code_width_ps"]})
    except (OSError, MeasureError, KeyError) as error:
        print(f"lines: the code width is not kept for the model bench ({error})", file=sys.stderr)


def main():
    kept = []

    def measured(waves):
        table, figures = measure(waves)
        kept.extend(figures)
        return table, figures

    status = cli.run("lines", measured)
    if status == 0:
        share(kept, os.environ)
    return status


if __name__ == "__main__":
    sys.exit(main())
