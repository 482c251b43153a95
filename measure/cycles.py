# ------------------------------------------------------------------------------
# cycles.py     clock periods, conversions and code samples
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from measure import MeasureError, names
from measure.cli import table
from measure.edges import ns

# STOP is searched from 0.5 ns before START to 2 ns after it
STOP_BEFORE = 0.5e-9
STOP_AFTER  = 2e-9


@dataclass
class Sample:
    bits: tuple
    valid: int

    @property
    def code(self):
        if None in self.bits:
            return None
        return sum(bit << index for index, bit in enumerate(self.bits))

    @property
    def undecided(self):
        return self.bits.count(None)

    @property
    def pattern(self):
        return "".join("x" if bit is None else str(bit) for bit in reversed(self.bits))


@dataclass
class Period:
    begin: float
    end: float
    sample: Sample


@dataclass
class Conversion:
    number: int
    period: Period
    start: float
    stop: float

    @property
    def interval(self):
        return self.stop - self.start

    @property
    def launch(self):
        return min(self.start, self.stop)

    @property
    def sample(self):
        return self.period.sample


def sample(signals, time):
    bits = tuple(signals.bit(name, time) for name in names.CODE)
    return Sample(bits, signals.bit(names.VALID, time))


def periods(signals):
    edges = signals.rises(names.CLOCK)
    if len(edges) < 2:
        raise MeasureError(f"{names.CLOCK} has {len(edges)} rising edges, two at least are needed")

    # the code is sampled at the edge that closes the period
    return [Period(float(begin), float(end), sample(signals, float(end)))
            for begin, end in zip(edges[:-1], edges[1:])]


def conversions(signals, clocked):
    """Conversions in order, and the periods without a START edge."""
    found = {}
    for start in signals.rises(names.START):
        index = next((index for index, period in enumerate(clocked)
                      if period.begin <= start < period.end), None)
        if index is None:
            raise MeasureError(f"START at {ns(start)} lies outside the clocked periods")
        if index in found:
            raise MeasureError(f"two START edges in the period at {ns(clocked[index].begin)}")

        stops = signals.rises(names.STOP, start - STOP_BEFORE, start + STOP_AFTER)
        if not len(stops):
            raise MeasureError(f"no STOP edge near START at {ns(start)}")
        found[index] = (float(start), float(stops[0]))

    if not found:
        raise MeasureError(f"{names.START} never rises")

    converting = [Conversion(number, clocked[index], *found[index])
                  for number, index in enumerate(sorted(found), 1)]
    idle = [period for index, period in enumerate(clocked) if index not in found]
    return converting, idle


def conversion_table(converting, extra=None):
    """Table lines, with more columns from extra(conversion) -> dict."""
    rows = []
    for conversion in converting:
        code = conversion.sample.code
        valid = conversion.sample.valid
        row = {
            "conversion":  str(conversion.number),
            "start_ns":    f"{conversion.start * 1e9:.3f}",
            "interval_ps": f"{conversion.interval * 1e12:.1f}",
            "bits":        conversion.sample.pattern,
            "code":        "x" if code is None else str(code),
            "valid":       "x" if valid is None else str(valid),
        }
        if extra:
            row.update(extra(conversion))
        rows.append(row)
    return table(rows)

