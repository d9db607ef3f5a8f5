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


RELATIVE = 0.02


def critical_pulse(trial, low, high, hint=None, step=RELATIVE, absolute=0.001, relative=RELATIVE, trials=16):
    """Narrow a bracket in ns, whose failing end is at least low and whose passing end is at most high.

    trial(pulse_ns) returns True for a pass and False for a fail, and raises on a run it cannot judge.
    Without a hint both bounds are tried first. With one, the search steps out from the hint by factors of
    1 + step, doubling the step each time, until it has a failing and a passing pulse, and tries a bound only
    when its steps reach it. Either way the answer lies between two pulses that were tried, and an upper bound
    that fails or a lower bound that passes ends the search with an error.
    """
    if not 0 < low < high:
        raise ValueError(f"the bounds must satisfy 0 < low < high, not {low} and {high}")
    judged_pulses = []

    def judged(pulse):
        if len(judged_pulses) >= trials:
            raise SearchError(f"no bracket within the tolerance after {trials} trials")
        outcome = trial(pulse)
        judged_pulses.append(pulse)
        if not isinstance(outcome, bool):
            raise SearchError(f"the trial at {pulse:.4g} ns gave {outcome!r}, not a pass or a fail")
        return outcome

    def narrow_enough(failing, passing):
        return passing - failing <= max(absolute, relative * passing)

    def upper_bound():
        if not judged(high):
            raise SearchError(f"the upper bound {high:.4g} ns fails, so the search has no bracket")
        return high

    def lower_bound():
        if judged(low):
            raise SearchError(f"the lower bound {low:.4g} ns already passes, so the search has no bracket")
        return low

    if hint is None or not low < hint < high:
        passing = upper_bound()
        failing = lower_bound()
    elif judged(hint):
        passing, failing = hint, None
        while failing is None:
            lower = passing / (1 + step)
            if lower <= low:
                failing = lower_bound()
            elif judged(lower):
                passing = lower
                step *= 2
            else:
                failing = lower
    else:
        failing, passing = hint, None
        while passing is None:
            upper = failing * (1 + step)
            if upper >= high:
                passing = upper_bound()
            elif judged(upper):
                passing = upper
            else:
                failing = upper
                step *= 2

    while not narrow_enough(failing, passing):
        # geometric middle, so a short answer in a wide bracket takes few trials
        middle = math.sqrt(failing * passing)
        if judged(middle):
            passing = middle
        else:
            failing = middle
    return Bracket(failing, passing, len(judged_pulses))
