"""Worst-case picks over polarities and samples."""

import math
import statistics

from . import MarginError


def _checked(values, what):
    values = list(values)
    if not values:
        raise MarginError(f"no {what} to pick from")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"{what} holds {value!r}, which is not a finite number")
    return values


def worst_polarity(tcrit_by_polarity):
    """The polarity with the longest T_CRIT-RAW, and that value."""
    names = list(tcrit_by_polarity)
    values = _checked(tcrit_by_polarity.values(), "T_CRIT-RAW by polarity")
    longest = max(range(len(values)), key=values.__getitem__)
    return names[longest], values[longest]


def worst_tcrit(values):
    """Longest T_CRIT or T_CRIT-RAW over samples."""
    return max(_checked(values, "T_CRIT values"))


def shortest_pulse(values):
    """Shortest generated pulse over samples."""
    return min(_checked(values, "pulse widths"))


def pulse_margin(pulses, tcrits):
    """Shortest pulse over the worst T_CRIT-RAW, the ratio that the specification bounds."""
    return shortest_pulse(pulses) / worst_tcrit(tcrits)


def mean_minus_3sigma(values):
    """Mean less three sample standard deviations, as for VWL over mismatch samples."""
    values = _checked(values, "samples")
    if len(values) < 2:
        raise MarginError("a standard deviation needs two samples or more")
    return statistics.fmean(values) - 3 * statistics.stdev(values)
