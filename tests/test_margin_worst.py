import math

import pytest

from margin import MarginError, worst


@pytest.mark.parametrize("order", [("write0", "write1"), ("write1", "write0")])
def test_worst_polarity_in_both_orders(order):
    values = {"write0": 0.131, "write1": 0.157}
    assert worst.worst_polarity({name: values[name] for name in order}) == ("write1", 0.157)


@pytest.mark.parametrize("values", [[0.31, 0.29, 0.35], [0.35, 0.29, 0.31]])
def test_worst_tcrit_is_the_longest(values):
    assert worst.worst_tcrit(values) == 0.35


@pytest.mark.parametrize("values", [[1.10, 0.92, 1.04], [1.04, 0.92, 1.10]])
def test_shortest_pulse_is_the_least(values):
    assert worst.shortest_pulse(values) == 0.92


def test_pulse_margin_is_shortest_pulse_over_worst_tcrit():
    assert worst.pulse_margin([1.2, 0.9], [0.3, 0.45]) == pytest.approx(2.0)
    assert worst.pulse_margin([0.9, 1.2], [0.45, 0.3]) == pytest.approx(2.0)


def test_mean_minus_3sigma():
    assert worst.mean_minus_3sigma([1.0, 2.0, 3.0]) == pytest.approx(2.0 - 3.0)


@pytest.mark.parametrize("bad", [[], [math.nan], [0.1, "0.2"], [True]])
def test_picks_refuse_what_is_not_a_number(bad):
    with pytest.raises(MarginError):
        worst.worst_tcrit(bad)
