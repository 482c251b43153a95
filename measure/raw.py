# ------------------------------------------------------------------------------
# raw.py     ngspice raw file reader
# ------------------------------------------------------------------------------

import numpy as np

from measure import MeasureError

FIELDS   = ("title", "date", "plotname", "flags", "no. variables", "no. points")
OPTIONAL = ("command", "option", "dimensions")
BLANK    = b" \t\r\n"


class Waves:
    def __init__(self, path, plotname, names, data):
        self.path = path
        self.plotname = plotname
        self.names = names
        self.data = data
        self._columns = {name.lower(): column for column, name in enumerate(names)}

    @property
    def time(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        column = self._columns.get(name.lower())
        if column is None:
            raise MeasureError(f"{self.path} holds no vector {name}")
        return self.data[:, column]


def read(path):
    try:
        with open(path, "rb") as file:
            blob = file.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    plots = []
    position = _skip_blank(blob, 0)
    while position < len(blob):
        plot, position = _plot(blob, position, path)
        plots.append(plot)
        position = _skip_blank(blob, position)
    if not plots:
        raise MeasureError(f"{path} is empty")

    # several plots: the last one is the latest analysis
    plotname, names, data = plots[-1]
    _check(path, names, data)
    return Waves(path, plotname, names, data)


# ==============================================================================
# Plot
# ==============================================================================

def _skip_blank(blob, position):
    while position < len(blob) and blob[position] in BLANK:
        position += 1
    return position


def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: header ends without Binary: or Values:")
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(blob, position, path):
    fields = {}
    names = None
    while True:
        line, position = _line(blob, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: cannot parse header line '{line[:60]}'")

        if key in ("binary", "values"):
            break
        if key == "variables":
            names, position = _variables(blob, position, path, fields)
        elif key in FIELDS or key in OPTIONAL:
            fields[key] = value.strip()
        else:
            raise MeasureError(f"{path}: unknown header line '{line[:60]}'")

    missing = [key for key in FIELDS if key not in fields]
    if names is None:
        missing.append("variables")
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")

    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasureError(f"{path}: flags '{fields['flags']}' are not real data")
    points = _count(fields, "no. points", path)

    if key == "binary":
        data, position = _binary(blob, position, path, points, len(names))
    else:
        data, position = _values(blob, position, path, points, len(names))
    return (fields["plotname"], names, data), position


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: cannot parse {key}") from None
    if count < 1:
        raise MeasureError(f"{path}: {key} is {count}")
    return count


def _variables(blob, position, path, fields):
    names = []
    for index in range(_count(fields, "no. variables", path)):
        line, position = _line(blob, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{path}: cannot parse variable line '{line[:60]}'")
        names.append(words[1])
    return names, position


# ==============================================================================
# Data
# ==============================================================================

def _binary(blob, position, path, points, variables):
    size = points * variables * 8
    if position + size > len(blob):
        raise MeasureError(f"{path}: binary data truncated, "
                           f"{len(blob) - position} of {size} bytes")
    data = np.frombuffer(blob, dtype="<f8", count=points * variables, offset=position)
    return data.reshape(points, variables), position + size


def _values(blob, position, path, points, variables):
    end = blob.find(b"Title:", position)
    if end < 0:
        end = len(blob)
    section = blob[position:end]
    words = section.split()

    # every value line ends in a newline, so a cut inside a number shows here
    if b"\n" not in section[len(section.rstrip()):]:
        raise MeasureError(f"{path}: ascii data truncated inside the last line")

    expected = points * (variables + 1)
    if len(words) < expected:
        raise MeasureError(f"{path}: ascii data truncated, "
                           f"{len(words)} of {expected} words")
    if len(words) > expected:
        raise MeasureError(f"{path}: {len(words) - expected} words after the last point")

    # each point is its index followed by one value a variable
    table = np.array(words, dtype=object).reshape(points, variables + 1)
    try:
        indices = table[:, 0].astype(np.int64)
        data = table[:, 1:].astype(np.float64)
    except ValueError as error:
        raise MeasureError(f"{path}: cannot parse ascii data ({error})") from None
    if not np.array_equal(indices, np.arange(points)):
        raise MeasureError(f"{path}: ascii point indices out of order")
    return data, end


# ==============================================================================
# Checks
# ==============================================================================

def _check(path, names, data):
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: scale is {names[0]}, not time")

    finite = np.isfinite(data)
    if not finite.all():
        column = int(np.nonzero(~finite.all(axis=0))[0][0])
        raise MeasureError(f"{path}: {names[column]} holds NaN or infinity")

    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
