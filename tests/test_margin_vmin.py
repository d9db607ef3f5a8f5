import numpy
import pytest

import synthetic
from margin import MarginError, measure, vmin, waveform


def step(supply, passed=True, ended_by="replica"):
    return vmin.Step(supply, 2.0, 0.5 if passed else 2.5, ended_by)


@pytest.mark.parametrize("reverse", [False, True])
def test_vmin_is_the_lowest_of_the_passing_steps_at_the_top(reverse):
    steps = [step(0.81), step(0.78), step(0.75), step(0.72, passed=False)]
    if reverse:
        steps.reverse()
    assert vmin.lowest_passing(steps) == (0.75, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_step_that_fails_in_the_middle_hides_the_passes_below_it(reverse):
    steps = [step(0.81), step(0.78, passed=False), step(0.75), step(0.72)]
    if reverse:
        steps.reverse()
    assert vmin.lowest_passing(steps) == (0.81, False)


def test_no_figure_when_the_top_step_fails():
    with pytest.raises(MarginError, match="no step passes"):
        vmin.lowest_passing([step(0.78), step(0.81, passed=False)])


def test_no_figure_without_steps():
    with pytest.raises(MarginError):
        vmin.lowest_passing([])


def test_a_supply_stepped_twice_is_refused():
    with pytest.raises(MarginError, match="more than once"):
        vmin.lowest_passing([step(0.81), step(0.78), step(0.78, passed=False)])


def test_a_passing_floor_is_only_an_upper_bound():
    assert vmin.lowest_passing([step(0.60), step(0.63)]) == (0.60, True)


@pytest.mark.parametrize("ended_by", ["backstop", "reset", "window", "late"])
def test_a_pulse_that_the_replica_did_not_end_fails_however_long(ended_by):
    backstop = vmin.Step(0.69, 3.0, 0.6, ended_by)
    assert not backstop.passed
    assert "fails" in backstop.line()
    with pytest.raises(MarginError, match="no step passes"):
        vmin.lowest_passing([backstop])


def test_a_step_without_tcrit_fails():
    assert not vmin.Step(0.66, 2.4, None, "replica", "no WLEN pulse up to 7 ns writes 0").passed
    assert not vmin.Step(0.66, 0.5, 0.5, "replica").passed


def test_supplies_step_down_to_the_floor_in_whole_millivolts():
    assert vmin.supplies(0.81) == [0.81, 0.78, 0.75, 0.72, 0.69, 0.66, 0.63, 0.60]
    assert vmin.supplies(0.80, 0.03, 0.60) == [0.80, 0.77, 0.74, 0.71, 0.68, 0.65, 0.62]
    with pytest.raises(MarginError):
        vmin.supplies(0.55)


def pulse_wave(wpulse, done_b=(), bs_b=(), rrst=(), rqb=0.0):
    """WPULSE and the three clears of its latch, with edges in ns."""
    time = numpy.arange(0.0, 20.0005, 0.005)
    signals = {"v(vdd)": numpy.full_like(time, synthetic.VDD), "v(wpulse)": synthetic.square(time, wpulse),
               "v(rdone_b)": synthetic.square(time, done_b, start_high=True),
               "v(xwpg.bs_b)": synthetic.square(time, bs_b, start_high=True),
               "v(rrst)": synthetic.square(time, rrst), "v(rqb)": numpy.full_like(time, rqb)}
    return waveform.Waveform(time * measure.NS, signals)


def test_the_replica_ends_a_pulse_when_its_detector_fires_first():
    ending = vmin.pulse_end(pulse_wave([2.0, 5.0], done_b=[4.8], bs_b=[9.0]), 1.0, 15.0)
    assert ending.by == "replica"
    assert ending.wpulse_ns == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("done_b", [[], [9.9]])
def test_the_backstop_flag(done_b):
    ending = vmin.pulse_end(pulse_wave([2.0, 10.0], done_b=done_b, bs_b=[9.8]), 1.0, 15.0)
    assert ending.by == "backstop"
    assert not vmin.Step(0.69, 7.9, 0.9, ending.by).passed


def test_an_access_reset_that_comes_first_ends_the_pulse():
    assert vmin.pulse_end(pulse_wave([2.0, 10.0], rrst=[9.8]), 1.0, 15.0).by == "reset"


def test_no_wpulse_is_told_with_the_level_of_rqb():
    ending = vmin.pulse_end(pulse_wave([], rqb=0.45), 1.0, 15.0)
    assert ending.by == "window"
    assert ending.wpulse_ns is None
    assert "0.450 V" in ending.note()


def test_a_wpulse_that_does_not_fall_in_its_cycle_is_late():
    assert vmin.pulse_end(pulse_wave([2.0, 18.0], done_b=[17.8]), 1.0, 15.0).by == "late"


def test_a_wpulse_that_falls_with_no_clear_cannot_be_judged():
    with pytest.raises(measure.MeasureError, match="none of its clears"):
        vmin.pulse_end(pulse_wave([2.0, 5.0]), 1.0, 15.0)
