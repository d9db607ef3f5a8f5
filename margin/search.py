"""Bisection for the shortest word-line pulse that passes a trial."""

import dataclasses
import math

from . import MarginError


class SearchError(MarginError):
    """A search that has no bracket or does not converge within its trials."""


@dataclasses.dataclass(frozen=True)
class Bracket:
    failing: float
    passing: float
    trials: int


def critical_pulse(trial, low, high, absolute=0.005, relative=0.02, trials=16):
    """Narrow [low, high] in ns, where low fails and high passes, until it is within the tolerance.

    trial(pulse_ns) returns True for a pass and False for a fail, and raises on a run it cannot judge.
    """
    if not 0 < low < high:
        raise ValueError(f"the bounds must satisfy 0 < low < high, not {low} and {high}")

    def judged(pulse):
        outcome = trial(pulse)
        if not isinstance(outcome, bool):
            raise SearchError(f"the trial at {pulse:.4g} ns gave {outcome!r}, not a pass or a fail")
        return outcome

    if judged(low):
        raise SearchError(f"the lower bound {low:.4g} ns already passes, so the search has no bracket")
    if not judged(high):
        raise SearchError(f"the upper bound {high:.4g} ns fails, so the search has no bracket")

    count = 2
    while high - low > max(absolute, relative * high):
        if count >= trials:
            raise SearchError(f"the bracket {low:.4g} to {high:.4g} ns is still wider than the tolerance after {count} trials")
        # geometric middle, so a short answer in a wide bracket takes few trials
        middle = math.sqrt(low * high)
        count += 1
        if judged(middle):
            high = middle
        else:
            low = middle
    return Bracket(low, high, count)
