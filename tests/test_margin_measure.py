import pytest

import synthetic
from margin import decks, measure, search, waveform

MODE = decks.MODES["1v2"]
INPUTS = {"wlen": "v(xctl.wlen_b)", "pch_b": "v(xctl.p2)", "wden": "v(xctl.wd2)", "sae": "v(xctl.sae2)"}


def read_trial(path, plan):
    return waveform.read(path, decks.BISECTION_SAVED, 0, plan.stop * 1e-9)


def test_timing_slice_figures_come_from_the_second_write(tmp_path):
    path = tmp_path / "timing.txt"
    plan, names = synthetic.timing(path, MODE, first_ns=1.0, second_ns=1.2, gap_ns=0.3, inputs=INPUTS)
    result = measure.timing_figures(waveform.read(path, names, 0, plan.stop * 1e-9), plan, MODE.period_ns, INPUTS)
    assert result.pulse_ns == pytest.approx(1.2, abs=1e-3)
    assert result.first_pulse_ns == pytest.approx(1.0, abs=1e-3)
    assert result.wlen_ns == pytest.approx(1.2, abs=1e-3)
    assert result.overlap_ns == pytest.approx(0.3, abs=2e-3)
    assert result.timing.write_wlen_rise == pytest.approx(0.9, abs=1e-3)
    assert result.timing.read_sae_rise == pytest.approx(1.5, abs=1e-3)
    assert [round(delay, 4) for delay in result.delays["wlen"]] == [0.03] * 4
    assert result.wlen_rise_ns == pytest.approx(0.8 * synthetic.EDGE, abs=1e-3)


def test_precharge_before_the_word_line_closes_gives_a_negative_overlap(tmp_path):
    path = tmp_path / "timing.txt"
    plan, names = synthetic.timing(path, MODE, gap_ns=-0.1, inputs=INPUTS)
    result = measure.timing_figures(waveform.read(path, names, 0, plan.stop * 1e-9), plan, MODE.period_ns, INPUTS)
    assert result.overlap_ns == pytest.approx(-0.1, abs=2e-3)


@pytest.mark.parametrize("lag", [0.05, -0.12])
def test_rbl_lag_is_measured_at_10_percent_on_the_second_write(tmp_path, lag):
    path = tmp_path / "timing.txt"
    plan, names = synthetic.timing(path, MODE, rbl_lag_ns=lag, inputs=INPUTS)
    result = measure.timing_figures(waveform.read(path, names, 0, plan.stop * 1e-9), plan, MODE.period_ns, INPUTS)
    assert result.rbl_lag_ns == pytest.approx(lag, abs=1e-3)


def test_an_rbl_that_does_not_fall_in_the_second_write_fails(tmp_path):
    path = tmp_path / "timing.txt"
    plan, names = synthetic.timing(path, MODE, rbl_second=False, inputs=INPUTS)
    with pytest.raises(measure.MeasureError, match="v\\(rbl\\) does not fall"):
        measure.timing_figures(waveform.read(path, names, 0, plan.stop * 1e-9), plan, MODE.period_ns, INPUTS)


@pytest.mark.parametrize("new", [False, True])
def test_a_trial_passes_exactly_above_the_critical_pulse(tmp_path, new):
    for pulse, passes in ((0.118, False), (0.123, True), (0.25, True)):
        path = tmp_path / f"trial_{pulse}.txt"
        plan = synthetic.trial(path, MODE, pulse, new, critical=0.123)
        result = measure.judge_trial(read_trial(path, plan), plan, new)
        assert result.passed is passes
        assert result.wl_ns == pytest.approx(pulse, abs=1e-3)
        assert max(abs(error) for error in result.errors.values()) < 1e-3
        if passes:
            assert result.differential_mv == pytest.approx(300, abs=5)
            assert result.flip_ns == pytest.approx(0.6 * 0.123, abs=3e-3)


@pytest.mark.parametrize("new", [False, True])
def test_search_over_synthetic_flips_finds_the_known_delay(tmp_path, new):
    results = {}

    def trial(pulse):
        path = tmp_path / f"trial_{len(results)}.txt"
        plan = synthetic.trial(path, MODE, pulse, new, critical=0.137)
        results[pulse] = measure.judge_trial(read_trial(path, plan), plan, new)
        return results[pulse].passed

    bracket = search.critical_pulse(trial, 0.06, 1.0)
    width = results[bracket.passing].wl_ns
    assert 0.137 <= width < 0.137 * 1.021


def test_settle_trial_judges_the_state_at_the_end(tmp_path):
    for pulse, passes in ((0.2, False), (0.3, True)):
        path = tmp_path / f"settle_{pulse}.txt"
        plan = synthetic.trial(path, MODE, pulse, True, critical=0.25, settle=True)
        assert measure.judge_trial(read_trial(path, plan), plan, True).passed is passes


def test_a_cell_that_already_holds_the_new_state_fails(tmp_path):
    path = tmp_path / "flipped.txt"
    plan = synthetic.trial(path, MODE, 0.3, True, critical=0.1, already_new=True)
    with pytest.raises(measure.MeasureError, match="old data"):
        measure.judge_trial(read_trial(path, plan), plan, True)


def test_a_trial_that_ends_before_the_read_strobe_fails(tmp_path):
    path = tmp_path / "short.txt"
    plan = synthetic.trial(path, MODE, 0.3, True, critical=0.1)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(waveform.WaveformError, match="truncated"):
        read_trial(path, plan)


def test_the_release_keeps_its_delay_after_the_end_of_the_pulse():
    tm = synthetic.TIMING
    for pulse in (0.1, 0.5):
        plan = decks.bisection_plan(MODE, tm, pulse, settle=False)
        (rise, _), (fall, _) = plan.targets["wlen"][:2]
        assert fall - rise == pytest.approx(pulse)
        precharge = plan.targets["pch_b"][1][0]
        assert precharge - fall == pytest.approx(tm.write_pch_fall - tm.write_wlen_fall)
        assert plan.read_edge - plan.write_edge == pytest.approx(MODE.period_ns)


def test_a_pulse_shorter_than_an_edge_is_refused():
    with pytest.raises(Exception, match="within one edge"):
        decks.pwl(False, [1.0, 1.0 + 0.5 * decks.EDGE_NS])
