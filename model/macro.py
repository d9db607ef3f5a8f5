"""Whole-macro reads, the transistor figure that the model's read access is held to: the time from a read's
clock edge until the last of the 16 Q bits holds the word."""

from pathlib import Path

from benches import gen_benches
from margin import MarginError, measure, ngspice, waveform

NS = measure.NS
ROOT = Path(__file__).resolve().parent.parent
WORD = (1 << gen_benches.BITS) - 1
LAST = gen_benches.ROWS - 1
# Each run reads the far row first after the idle cycles from the defined start, with every column's SR latch
# holding the inverse of that word, and then row 14, which holds the inverse again, so every Q bit moves in
# both reads. The array holds the checkerboard in one run and its inverse in the other, so each column reads
# the opposite of both of its neighbours, as in the model's column slice, and every bit is timed rising and
# falling in the first read after idle and in a later read. The dummy register toggles on every clock edge,
# and an access after one of its phases is slower than after the other, so the second run idles one cycle
# more: the first read comes after one phase in one run and after the other in the other, and so does the
# later read. Each polarity is then timed after both phases, by the even bits after one and the odd bits
# after the other.
READS = (LAST, LAST - 1)
RUNS = {"board": (0, gen_benches.IDLE_CYCLES), "inverse": (WORD, gen_benches.IDLE_CYCLES + 1)}
READ_NAMES = ("first", "later")
SAVED = ["v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(gen_benches.BITS)]
STEP_LIMIT = 20000
# The 1.2 V mode takes read_access's step, which took 10% fewer iterations than 0.1 ns at tt for the same access
# to 0.01%. The 0.9 V mode stopped on 'timestep too small' at a 0.2 ns maximum step, in the second read.
MAX_STEP_NS = {"1v2": 0.5, "0v9": 0.12}


def words(flip):
    """Each row's word in the run whose array holds the checkerboard exclusive-or flip."""
    return {row: gen_benches.checkerboard(row) ^ flip for row in range(gen_benches.ROWS)}


def latched(held):
    """The word that the SR latches, and so Q, hold at the start: the inverse of the first read's."""
    return held[READS[0]] ^ WORD


def deck(mode, run, header_path, netlist_path, output):
    setting = gen_benches.MODES[mode]
    flip, idle = RUNS[run]
    timeline = gen_benches.Timeline([("read", row, None) for row in READS], mode, idle=idle)
    held = words(flip)
    lines = [f"welltimed-sram model, whole-macro reads of rows {READS[0]} and {READS[1]} after {idle} idle cycles, "
             f"array holding the checkerboard xor {flip:#06x}, {mode} mode",
             f'.include "{header_path}"', f'.include "{netlist_path}"',
             f'.include "{ROOT / "cells" / "welltimed_sram.spice"}"', gen_benches.POWERED_OPTIONS, "",
             f"Vdd vdd 0 {{{setting['supply']}}}"]
    lines += gen_benches.sources(timeline, mode) + [""] + gen_benches.defined_start(
        setting["supply"], words=held, latched=latched(held))
    control = ngspice.control(SAVED, output, timeline.stop, MAX_STEP_NS[mode], STEP_LIMIT)
    lines += ["", gen_benches.instance(), "", control, ".end", ""]
    return timeline, "\n".join(lines)


def access(mode, paths, note):
    """The longest clock-to-Q time of any bit, over both runs and both reads of each; every case's longest goes
    to note. The figures: the longest of all, and the longest in the first read and in the later read."""
    folder, header_path, netlist_path = paths
    cases = {}
    for run, (flip, _) in RUNS.items():
        name = f"macro_{mode}_{run}"
        output = f"{name}.txt"
        timeline, text = deck(mode, run, header_path, netlist_path, output)
        started, _ = ngspice.run(folder, name, text, [output])
        wave = waveform.read(folder / output, SAVED, started, timeline.stop * NS)
        (folder / output).unlink()
        for (read, polarity), found in read_times(wave, timeline, words(flip), name).items():
            cases[(run, read, polarity)] = found
    for (run, read, polarity), (delay, bit) in sorted(cases.items()):
        note(f"{mode} {run} {read} read, {polarity}: Q{bit} last, {delay:.4f} ns")
    longest = {read: max(delay for (_, which, _), (delay, _) in cases.items() if which == read)
               for read in READ_NAMES}
    return max(longest.values()), longest


def read_times(wave, timeline, held, name):
    """For each read and each polarity, the longest time from the clock edge to a Q bit's last crossing of half
    the supply, with that bit. Every bit must hold its word 0.1 ns before the next edge."""
    half = measure.supply(wave) / 2
    before = latched(held)
    times = {}
    for bit in range(gen_benches.BITS):
        if (wave.at(f"v(q{bit})", (timeline.edge(0) - 0.1) * NS) > half) != bool(before >> bit & 1):
            raise MarginError(f"{name}: Q{bit} does not hold the latched word before the first read")
    for index, row in enumerate(READS):
        what = f"{name} {READ_NAMES[index]} read"
        begin, end = timeline.edge(index) - 0.2, timeline.edge(index + 1) - 0.1
        clock = measure.edge_time(wave, "v(clk)", half, "rise", begin, end, what)
        word = held[row]
        for bit in range(gen_benches.BITS):
            one = bool(word >> bit & 1)
            if (wave.at(f"v(q{bit})", end * NS) > half) != one:
                raise MarginError(f"{what}: Q{bit} does not hold {int(one)} 0.1 ns before the next edge")
            if bool(before >> bit & 1) == one:
                continue
            edge = "rise" if one else "fall"
            found = wave.crossings(f"v(q{bit})", half, edge, clock * NS, end * NS)
            if not found:
                raise MarginError(f"{what}: Q{bit} does not {edge} through {half:.3g} V after the clock edge")
            key = (READ_NAMES[index], edge)
            delay = found[-1] / NS - clock
            if key not in times or delay > times[key][0]:
                times[key] = (delay, bit)
        before = word
    return times
