"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
from pathlib import Path

import numpy

from . import MarginError


class WaveformError(MarginError):
    """A waveform file that is missing, stale, truncated or unreadable."""


class Waveform:
    """Named signals on one time axis, in seconds and volts."""

    def __init__(self, time, signals):
        self.time = numpy.asarray(time, dtype=float)
        self.signals = {name: numpy.asarray(values, dtype=float) for name, values in signals.items()}

    def __getitem__(self, name):
        if name not in self.signals:
            raise WaveformError(f"no signal {name}; there are {', '.join(self.signals)}")
        return self.signals[name]

    def at(self, name, time):
        # a time converted to ns and back may miss the last point by a rounding step
        slack = 1e-9 * abs(self.time[-1])
        if not self.time[0] - slack <= time <= self.time[-1] + slack:
            raise WaveformError(f"{name} is wanted at {time:.4g} s, outside the run ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return float(numpy.interp(time, self.time, self[name]))

    def crossings(self, name, level, edge, after=None, before=None):
        """Every time that the signal crosses level on a rising or falling edge, in order."""
        values = self[name]
        above = values >= level
        if edge == "rise":
            hits = numpy.nonzero(~above[:-1] & above[1:])[0]
        elif edge == "fall":
            hits = numpy.nonzero(above[:-1] & ~above[1:])[0]
        else:
            raise ValueError(f"edge is rise or fall, not {edge!r}")
        times = []
        for i in hits:
            t0, t1, v0, v1 = self.time[i], self.time[i + 1], values[i], values[i + 1]
            when = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            if (after is None or when >= after) and (before is None or when <= before):
                times.append(when)
        return times

    def crossing(self, name, level, edge, after=None, before=None):
        """First time that the signal crosses level on a rising or falling edge, or None."""
        times = self.crossings(name, level, edge, after, before)
        return times[0] if times else None

    def width(self, name, level, after, before=None):
        """Time from the first rise through level after a time to the fall that follows, or 0 if there is no rise."""
        rise = self.crossing(name, level, "rise", after, before)
        if rise is None:
            return 0.0
        fall = self.crossing(name, level, "fall", rise, before)
        if fall is None:
            raise WaveformError(f"{name} rose through {level:.3g} V at {rise:.4g} s and never fell back within the run")
        return fall - rise


def read(path, names, started, until):
    """Read a wrdata file with exactly the given signals, written after started and reaching the time until."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    if os.stat(path).st_mtime < started:
        raise WaveformError(f"{path} is stale: it was written before this run started")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")

    heading = lines[0].split()
    if heading != ["time", *names]:
        raise WaveformError(f"{path} has the columns {' '.join(heading)}, not time {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(heading):
            raise WaveformError(f"{path} line {number} has {len(words)} values, not {len(heading)}: {line[:80]!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numbers: {line[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path} line {number} holds a value that is not finite: {line[:80]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} time points")

    table = numpy.array(rows)
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    # ngspice prints the stop time with its own rounding, so allow a part in a million
    if time[-1] < until * (1 - 1e-6):
        raise WaveformError(f"{path} is truncated: it ends at {time[-1]:.6g} s, before {until:.6g} s")
    return Waveform(time, {name: table[:, i + 1] for i, name in enumerate(names)})
