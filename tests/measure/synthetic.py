# ------------------------------------------------------------------------------
# synthetic.py     trapezoid waveforms and raw files for the tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import names

ROOT = Path(__file__).resolve().parents[2]

VDD      = 1.2
SLEW     = 20e-12
PERIOD   = 10e-9
PS       = 1e-12
NS       = 1e-9
DECISION = 15e-12


# ==============================================================================
# Waves
# ==============================================================================

class Wave:
    """Piecewise linear wave; each edge crosses mid level at its time."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def to(self, time, level, slew=SLEW):
        assert time - slew / 2 > self.points[-1][0], "edges overlap"
        self.points += [(time - slew / 2, self.level), (time + slew / 2, level)]
        return self


class Bench:
    def __init__(self, end, vdd=VDD):
        self.end = end
        self.vdd = vdd
        self.waves = {names.SUPPLY: Wave(0.0).to(0.6 * NS, vdd, slew=NS)}

    def __getitem__(self, name):
        return self.waves.setdefault(name, Wave())

    def pulse(self, name, rise, fall):
        self[name].to(rise, self.vdd).to(fall, 0.0)

    def sample(self):
        """Common time points of every wave; they hold every corner exactly."""
        corners = {0.0, self.end}
        for wave in self.waves.values():
            corners.update(time for time, _ in wave.points)
        time = np.array(sorted(corners))
        time = time[time <= self.end]
        columns = {}
        for name, wave in self.waves.items():
            corner_times, levels = zip(*wave.points)
            columns[name] = np.interp(time, corner_times, levels)
        return time, columns

    def write(self, path, binary=True, **options):
        time, columns = self.sample()
        write_raw(path, time, columns, binary, **options)
        return path


def write_raw(path, time, columns, binary=True, title="synthetic bench", before=None):
    """An ngspice raw file; before = (time, columns) writes an earlier plot first."""
    with open(path, "wb") as file:
        if before:
            file.write(_plot(*before, binary, title))
        file.write(_plot(time, columns, binary, title))


def _plot(time, columns, binary, title):
    variables = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = [f"Title: {title}",
              "Date: Thu Jan  1 00:00:00  1970",
              "Command: ngspice-45",
              "Plotname: Transient Analysis",
              "Flags: real",
              f"No. Variables: {len(variables)}",
              f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(variables)]
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()

    lines = []
    for index, row in enumerate(data):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return ("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n").encode()


# ==============================================================================
# Clocked core
# ==============================================================================

class Core(Bench):
    """CLK at 100 MS/s; a period's code and VALID hold from its falling edge.
    RST is high from power-up to 1 ns after the first CLK edge."""

    FIRST = 2 * NS

    def __init__(self, periods, vdd=VDD):
        super().__init__(self.FIRST + (periods + 0.8) * PERIOD, vdd)
        self.periods = periods
        self.results = {}
        self.launches = []
        self.resets = []

    def rise(self, period):
        return self.FIRST + period * PERIOD

    def fall(self, period):
        return self.rise(period) + PERIOD / 2

    def convert(self, period, interval, code, valid=1, undecided=(), offset=0.2 * NS):
        begin = self.rise(period) + offset
        self.launches.append((period, begin, begin + interval))
        self.output(period, code, valid, undecided)
        return begin, begin + interval

    def reset(self, period, begin, end):
        """RST pulse, its edges given from the period's rising CLK edge."""
        self.resets.append((self.rise(period) + begin, self.rise(period) + end))

    def output(self, period, code, valid=1, undecided=()):
        levels = [self.vdd * (code >> bit & 1) for bit in range(5)]
        for bit in undecided:
            levels[bit] = self.vdd / 2
        self.results[period] = levels + [self.vdd * valid]

    def finish(self):
        """Clock, pins and outputs; call once, after the last convert or output."""
        for period in range(self.periods + 1):
            self.pulse(names.CLOCK, self.rise(period), self.fall(period))
        for period, start, stop in self.launches:
            self.pulse(names.START, start, start + 3 * NS)
            self.pulse(names.STOP, stop, stop + 3 * NS)

        self.waves[names.RESET] = Wave(self.vdd).to(self.FIRST + 1 * NS, 0.0)
        for begin, end in sorted(self.resets):
            self.pulse(names.RESET, begin, end)

        outputs = [*names.CODE, names.VALID]
        for period in range(self.periods):
            levels = self.results.get(period, [0.0] * 6)
            for name, level in zip(outputs, levels):
                if level != self[name].level:
                    self[name].to(self.fall(period), level)
        return self


# ==============================================================================
# Lines
# ==============================================================================

def threshold_code(interval, thresholds):
    return sum(threshold < interval for threshold in thresholds)


def steps(line_step=20 * PS):
    """Threshold step of every stage: 20 ps times 2^line, the first stage at half."""
    return {(line, stage): line_step * 2 ** line * (1 if stage == 1 else 2)
            for line, stage in names.stages()}


def launch_taps(bench, start, stop, start_delays, stop_delays, buffers, fall, late=None,
                skew=None, stop_skew=None):
    """Taps of both paths rise from one launch and fall together, or as late says.
    A side decides a stage DECISION after its tap, later still by its skew of
    the stage. The first to decide pulls its latch node low, Q for START and QB
    for STOP, until its tap falls; the other node stays high. A stop tap that
    lines share takes the delays of the first line that reads it."""
    late = late or {}
    skews = {"start": skew or {}, "stop": stop_skew or {}}
    arrivals = {}
    released = {}
    for path, tap, pin, delays, buffer in (
            ("start", names.start_tap, start, start_delays, buffers[0]),
            ("stop", names.stop_tap, stop, stop_delays, buffers[1])):
        rises = {}
        for line in names.LINES:
            time = pin + buffer
            for stage in range(0, names.STAGES[line] + 1):
                time += delays[line, stage] if stage else 0.0
                name = tap(line, stage)
                if name not in rises:
                    rises[name] = time
                    bench.pulse(name, time, late.get(name, fall))
                time = rises[name]
                if not stage:
                    continue
                arrivals[path, line, stage] = time
                released[path, line, stage] = late.get(name, fall)
                arrivals[f"{path} decision", line, stage] = (
                    time + DECISION + skews[path].get((line, stage), 0.0))

    # latch nodes, high at idle
    for line, stage in names.stages():
        nodes = {"start": names.start_latch(line, stage), "stop": names.stop_latch(line, stage)}
        for node in nodes.values():
            bench.waves.setdefault(node, Wave(bench.vdd))
        decided = {path: arrivals[f"{path} decision", line, stage] for path in nodes}
        winner = "start" if decided["start"] < decided["stop"] else "stop"
        node = nodes[winner]
        bench[node].to(decided[winner], 0.0)
        bench[node].to(late.get(node, released[winner, line, stage]), bench.vdd)
    return arrivals


# ==============================================================================
# Command line
# ==============================================================================

def run(module, path=None, folder=None):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    arguments = [sys.executable, "-m", f"measure.{module}"] + ([str(path)] if path else [])
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def tables(result):
    """Tables of the output by the first word of their heading."""
    found = {}
    rows = None
    for line in result.stdout.splitlines():
        words = line.split()
        if " = " in line or not words:
            rows = None
        elif not words[0].lstrip("-").replace(".", "").isdigit():
            rows = found.setdefault(words[0], [])
        elif rows is not None:
            rows.append(words)
    return found
