import math
import subprocess

import numpy
import pytest

from benches import gen_benches
from margin import MarginError
from margin.waveform import Waveform
from model import blocks, macro
from model.bench import figures_of
from model.macro import ROOT

NS = 1e-9
VDD = 1.2


def read(differential_mv, development_ns, sense_ns):
    return blocks.Read(differential_mv / 1000, development_ns, sense_ns)


def latch_delay(offset, regeneration, differential_v):
    return offset + regeneration * math.log(blocks.REFERENCE_V / differential_v)


def test_fit_recovers_a_known_latch():
    late = read(300, 0.2, latch_delay(0.30, 0.05, 0.3))
    early = read(120, 0.1, latch_delay(0.30, 0.05, 0.12))
    sense = blocks.fit(True, late, early)
    assert sense.regeneration_ns == pytest.approx(0.05, rel=1e-9)
    assert sense.sense_ns == pytest.approx(0.30, rel=1e-9)
    assert sense.slew_v_per_ns == pytest.approx(1.5)
    assert sense.resolve_ns(0.2) == pytest.approx(late.sense_ns)


def test_fit_refuses_reads_in_the_wrong_order():
    late = read(300, 0.2, 0.35)
    early = read(120, 0.1, 0.40)
    with pytest.raises(MarginError):
        blocks.fit(False, early, late)


def test_fit_keeps_the_slower_delay_without_regeneration():
    sense = blocks.fit(False, read(400, 0.2, 0.3700), read(170, 0.1, 0.3690))
    assert sense.regeneration_ns == 0
    assert sense.sense_ns == pytest.approx(0.3700)


def test_slowest_polarity_in_both_orders():
    quick = blocks.Sense(False, 1.5, 0.30, 0.0)
    slow = blocks.Sense(True, 1.2, 0.35, 0.0)
    assert blocks.slowest([quick, slow], 0.2) is slow
    assert blocks.slowest([slow, quick], 0.2) is slow


def column_wave(one, differential_mv=250, sense_ns=0.4, flipped=True):
    """A column read: WL up at 1 ns, SAE at 1.2 ns with the bitlines apart by differential_mv, Q at 1.2 + sense_ns."""
    time = numpy.arange(0, 3.0001, 0.001) * NS
    step = lambda at: numpy.where(time >= at * NS, VDD, 0.0)  # noqa: E731
    falling = VDD - numpy.clip(time / NS - 1.0, 0, None) * differential_mv / 1000 / 0.2
    q = step(1.2 + sense_ns) if flipped else numpy.zeros_like(time)
    signals = {"v(vdd)": numpy.full_like(time, VDD), "v(wl)": step(1.0), "v(sae)": step(1.2),
               "v(bl)": numpy.full_like(time, VDD) if one else falling,
               "v(blb)": falling if one else numpy.full_like(time, VDD),
               "v(q)": q if one else VDD - q}
    return Waveform(time, signals)


@pytest.mark.parametrize("one", [False, True])
def test_column_read_known_answer(one):
    read_ = blocks.read_figures(column_wave(one), one, 3.0, "test")
    assert read_.differential_v == pytest.approx(0.25, abs=0.005)
    assert read_.development_ns == pytest.approx(0.2, abs=0.002)
    assert read_.sense_ns == pytest.approx(0.4, abs=0.002)


def test_column_read_refuses_the_wrong_polarity():
    with pytest.raises(MarginError):
        blocks.read_figures(column_wave(True), False, 3.0, "test")


def test_column_read_needs_an_output_edge():
    with pytest.raises(MarginError):
        blocks.read_figures(column_wave(True, flipped=False), True, 3.0, "test")


def macro_wave(delays, glitch=None, stuck=None):
    """The two reads of one run of the whole macro, array holding the checkerboard: Q bit b moves delays[i][b] ns
    after read i's clock edge. glitch=(bit, read, at_ns) sends that bit back across half at at_ns and on to its
    word again 0.2 ns later; stuck=bit keeps that bit at the latched word."""
    timeline = gen_benches.Timeline([("read", row, None) for row in macro.READS], "1v2")
    time = numpy.arange(0, timeline.stop + 0.05, 0.01) * NS
    clock = numpy.zeros_like(time)
    for index in range(len(macro.READS) + 1):
        edge = timeline.edge(index) * NS
        clock[(time >= edge) & (time < edge + 2.5 * NS)] = VDD
    held = macro.words(0)
    latched = macro.latched(held)
    signals = {"v(vdd)": numpy.full_like(time, VDD), "v(clk)": clock}
    for bit in range(gen_benches.BITS):
        q = numpy.full_like(time, VDD * (latched >> bit & 1))
        if bit != stuck:
            for index, row in enumerate(macro.READS):
                after = time >= (timeline.edge(index) + delays[index][bit]) * NS
                q[after] = VDD * (held[row] >> bit & 1)
        if glitch and glitch[0] == bit:
            at = timeline.edge(glitch[1]) + glitch[2]
            window = (time >= at * NS) & (time < (at + 0.2) * NS)
            q[window] = VDD - q[window]
        signals[f"v(q{bit})"] = q
    return Waveform(time, signals), timeline, held


def delays(first=None, later=None):
    """1.0 ns for every bit in both reads, except the {bit: ns} of first and later."""
    base = [dict.fromkeys(range(gen_benches.BITS), 1.0) for _ in macro.READS]
    base[0].update(first or {})
    base[1].update(later or {})
    return base


def test_macro_read_times_known_answer():
    # row 15 holds 0xAAAA, so in the first read the odd bits rise and the even bits fall
    wave, timeline, held = macro_wave(delays(first={14: 1.5, 15: 1.2}, later={3: 1.4, 6: 1.1}))
    times = macro.read_times(wave, timeline, held, "test")
    assert times[("first", "fall")] == (pytest.approx(1.5, abs=0.02), 14)
    assert times[("first", "rise")] == (pytest.approx(1.2, abs=0.02), 15)
    assert times[("later", "fall")] == (pytest.approx(1.4, abs=0.02), 3)
    assert times[("later", "rise")] == (pytest.approx(1.1, abs=0.02), 6)


def test_macro_read_times_take_the_last_crossing():
    wave, timeline, held = macro_wave(delays(), glitch=(4, 0, 2.0))
    times = macro.read_times(wave, timeline, held, "test")
    assert times[("first", "fall")] == (pytest.approx(2.2, abs=0.02), 4)


def test_macro_read_times_need_every_bit():
    wave, timeline, held = macro_wave(delays(), stuck=9)
    with pytest.raises(MarginError):
        macro.read_times(wave, timeline, held, "test")


def test_macro_read_times_need_the_latched_word_at_the_start():
    # bit 2 is the wrong way from 0.15 ns before the first edge until 0.05 ns after it
    wave, timeline, held = macro_wave(delays(), glitch=(2, 0, -0.15))
    with pytest.raises(MarginError):
        macro.read_times(wave, timeline, held, "test")


def test_model_log_needs_every_figure():
    log = "access_ns = 1.4\npulse_ns = 0.75\npulse_margin = 6.3\ndifferential_mv = 370\n$finish called at 1\n"
    assert figures_of(log, 0)["access_ns"] == 1.4
    with pytest.raises(MarginError):
        figures_of(log.replace("pulse_ns = 0.75\n", ""), 0)
    with pytest.raises(MarginError):
        figures_of("FATAL: welltimed_sram: unknown parameter x\n$finish called at 1\n", 0)


def test_model_refuses_a_parameter_file_with_a_gap(tmp_path):
    lines = (ROOT / "model" / "typical.params").read_text().splitlines()
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in lines if not line.startswith("loop_ns_0v9")) + "\n")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "access_tb.sv"),
                    str(ROOT / "model" / "welltimed_sram.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={short}", "+mode=0"], capture_output=True,
                          text=True)
    assert "misses parameters" in done.stdout + done.stderr
    with pytest.raises(MarginError):
        figures_of(done.stdout + done.stderr, 0)
