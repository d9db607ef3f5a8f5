"""A whole-macro read of the far cell, the transistor figure that the model's read access is held to."""

from pathlib import Path

from benches import gen_benches
from margin import MarginError, measure, ngspice, waveform

NS = measure.NS
ROOT = Path(__file__).resolve().parent.parent
# every row holds the checkerboard of the pattern, with its inverse in rows 0 and 15, so each column reads the
# opposite of both of its neighbours, as in the model's column slice, and Q starts low. Bits 13 and 15 read 1
# in row 0 (0xAAAA) and then 0 in the far row 15 (0x5555), the slower polarity, and bit 15 is the far cell,
# the column slice's own. The dummy register's toggle makes alternate accesses start at different times, so
# the rising edge is timed after one phase and the falling edge after the other. At tt five reads that time
# both edges after both phases gave the same longest access to 0.1 ps.
READS = (0, 15)
TIMED = ((0, True), (1, False))
BITS = (13, 15)
SAVED = ["v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in BITS]
STEP_LIMIT = 20000
# The 1.2 V mode takes read_access's step, which took 10% fewer iterations than 0.1 ns at tt for the same access
# to 0.01%. The 0.9 V mode stopped on 'timestep too small' at a 0.2 ns maximum step, in the second read.
MAX_STEP_NS = {"1v2": 0.5, "0v9": 0.12}


def deck(mode, header_path, netlist_path, output):
    setting = gen_benches.MODES[mode]
    timeline = gen_benches.Timeline([("read", row, None) for row in READS], mode)
    lines = [f"welltimed-sram model, whole-macro read of the far cell, {mode} mode",
             f'.include "{header_path}"', f'.include "{netlist_path}"',
             f'.include "{ROOT / "cells" / "welltimed_sram.spice"}"', gen_benches.POWERED_OPTIONS, "",
             f"Vdd vdd 0 {{{setting['supply']}}}"]
    lines += gen_benches.sources(timeline, mode) + [""] + gen_benches.defined_start(
        setting["supply"], words={row: gen_benches.checkerboard(row) ^ (0xFFFF if row in READS else 0)
               for row in range(gen_benches.ROWS)})
    control = ngspice.control(SAVED, output, timeline.stop, MAX_STEP_NS[mode], STEP_LIMIT)
    lines += ["", gen_benches.instance(), "", control, ".end", ""]
    return timeline, "\n".join(lines)


def access(mode, paths):
    """The longest time from a read's clock edge to Q of bit 0 or 15, over a rising and a falling edge."""
    folder, header_path, netlist_path = paths
    name = f"macro_{mode}"
    output = f"{name}.txt"
    timeline, text = deck(mode, header_path, netlist_path, output)
    started, _ = ngspice.run(folder, name, text, [output])
    wave = waveform.read(folder / output, SAVED, started, timeline.stop * NS)
    (folder / output).unlink()

    return longest_access(wave, timeline, name)


def longest_access(wave, timeline, name):
    half = measure.supply(wave) / 2
    for bit in BITS:
        if wave.at(f"v(q{bit})", (timeline.edge(0) - 0.1) * NS) > half:
            raise MarginError(f"{name}: Q{bit} is high before the first read")
    longest = 0.0
    for index, rising in TIMED:
        begin, end = timeline.edge(index) - 0.2, timeline.edge(index + 1) - 0.1
        clock = measure.edge_time(wave, "v(clk)", half, "rise", begin, end, f"{name} read {index}")
        for bit in BITS:
            data = measure.edge_time(wave, f"v(q{bit})", half, "rise" if rising else "fall", clock, end,
                                     f"{name} read {index}")
            longest = max(longest, data - clock)
    return longest
