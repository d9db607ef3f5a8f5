import pytest

from margin import search


def threshold(critical, calls=None):
    def trial(pulse):
        if calls is not None:
            calls.append(pulse)
        return pulse >= critical
    return trial


@pytest.mark.parametrize("hint", [None, 0.05, 0.123, 0.2, 0.9])
def test_bracket_holds_a_known_critical_pulse(hint):
    bracket = search.critical_pulse(threshold(0.123), 0.01, 1.0, hint, step=0.08)
    assert bracket.failing < 0.123 <= bracket.passing
    assert bracket.passing / 0.123 < 1.021


def test_a_good_hint_saves_trials():
    calls = []
    bracket = search.critical_pulse(threshold(0.123, calls), 0.01, 1.0, hint=0.124)
    assert calls == [0.124, 0.124 / 1.02]
    assert bracket.failing < 0.123 <= bracket.passing


def test_without_a_hint_both_bounds_are_tried_first():
    calls = []
    search.critical_pulse(threshold(0.123, calls), 0.01, 1.0)
    assert calls[:2] == [1.0, 0.01]


@pytest.mark.parametrize("hint", [None, 0.5])
def test_no_flip_at_the_upper_bound_fails(hint):
    with pytest.raises(search.SearchError, match="upper bound"):
        search.critical_pulse(threshold(2.0), 0.01, 1.0, hint)


@pytest.mark.parametrize("hint", [None, 0.02])
def test_a_passing_lower_bound_fails(hint):
    with pytest.raises(search.SearchError, match="lower bound"):
        search.critical_pulse(threshold(0.001), 0.01, 1.0, hint)


def test_a_trial_that_gives_no_verdict_fails():
    with pytest.raises(search.SearchError, match="not a pass or a fail"):
        search.critical_pulse(lambda pulse: None, 0.01, 1.0)


def test_a_search_that_runs_out_of_trials_fails():
    with pytest.raises(search.SearchError, match="trials"):
        search.critical_pulse(threshold(0.123), 0.01, 1.0, trials=4)


def test_bounds_out_of_order_are_refused():
    with pytest.raises(ValueError):
        search.critical_pulse(threshold(0.1), 1.0, 0.5)
