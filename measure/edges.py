# ------------------------------------------------------------------------------
# edges.py     supply, level crossings and logic samples
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure import MeasureError, names

HIGH = 0.9
LOW  = 0.1


def ns(time):
    return f"{time * 1e9:.3f} ns"


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply(waves):
    time = waves.time
    begin = time[0] + 0.1 * (time[-1] - time[0])
    level = float(np.median(waves[names.SUPPLY][time >= begin]))
    if not level > 0:
        raise MeasureError(f"{waves.path}: supply {names.SUPPLY} is {level:g} V")
    return level


class Signals:
    def __init__(self, waves):
        self.waves = waves
        self.time = waves.time
        self.supply = supply(waves)
        self.half = self.supply / 2
        self._edges = {}

    # ==========================================================================
    # Crossings of half supply
    # ==========================================================================

    def edges(self, name, rising, after=-math.inf, before=math.inf):
        key = (name, rising)
        if key not in self._edges:
            self._edges[key] = crossings(self.time, self.waves[name], self.half, rising)
        times = self._edges[key]
        return times[(times > after) & (times < before)]

    def rises(self, name, after=-math.inf, before=math.inf):
        return self.edges(name, True, after, before)

    def falls(self, name, after=-math.inf, before=math.inf):
        return self.edges(name, False, after, before)

    def first_rise(self, name, after, before=math.inf):
        times = self.rises(name, after, before)
        if not len(times):
            raise MeasureError(f"{name} does not rise between {ns(after)} and {ns(before)}")
        return float(times[0])

    def first_fall(self, name, after, before=math.inf):
        times = self.falls(name, after, before)
        if not len(times):
            raise MeasureError(f"{name} does not fall between {ns(after)} and {ns(before)}")
        return float(times[0])

    def last_fall(self, name, after, before):
        if self.value(name, before) > self.half:
            raise MeasureError(f"{name} is still high at {ns(before)}")
        times = self.falls(name, after, before)
        if not len(times):
            raise MeasureError(f"{name} does not fall between {ns(after)} and {ns(before)}")
        return float(times[-1])

    def last_high(self, name, after, before):
        """Latest moment in the window above half supply, None if never."""
        if self.value(name, before) > self.half:
            return before
        times = self.falls(name, after, before)
        if len(times):
            return float(times[-1])
        return None

    # ==========================================================================
    # Samples
    # ==========================================================================

    def value(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise MeasureError(f"{ns(time)} lies outside the data")
        return float(np.interp(time, self.time, self.waves[name]))

    def bit(self, name, time):
        value = self.value(name, time)
        if value > HIGH * self.supply:
            return 1
        if value < LOW * self.supply:
            return 0
        return None
