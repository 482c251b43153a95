# ------------------------------------------------------------------------------
# cli.py     command line frame of the measurements
# ------------------------------------------------------------------------------

import math
import os
import sys

from measure import MeasureError, raw

WAVES = "waves.raw"


def locate(arguments):
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, WAVES)


def figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return f"{name} = {value:.10g}"


def table(rows):
    if not rows:
        return []
    columns = list(rows[0])
    widths = [max(len(column), *(len(row[column]) for row in rows)) for column in columns]
    lines = ["  ".join(column.rjust(width) for column, width in zip(columns, widths))]
    for row in rows:
        lines.append("  ".join(row[column].rjust(width) for column, width in zip(columns, widths)))
    return lines


def _complain(program, message):
    print(f"{program}: {' '.join(message.split())}", file=sys.stderr)


def run(program, measure, arguments=None):
    """Measure, print tables then figures; 0 on success."""
    try:
        waves = raw.read(locate(sys.argv[1:] if arguments is None else arguments))
        lines, figures = measure(waves)
        output = lines + [figure(name, value) for name, value in figures]
    except MeasureError as error:
        _complain(program, str(error))
        return 1
    except Exception as error:
        # one line for the sign-off log, never a traceback
        _complain(program, f"cannot measure ({type(error).__name__}: {error})")
        return 2

    # the sign-off tool reads every 'name = value' line as a figure
    for line in lines:
        if " = " in line:
            _complain(program, f"table line holds ' = ': {line}")
            return 2
    print("\n".join(output))
    return 0
