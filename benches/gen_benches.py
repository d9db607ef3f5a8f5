#!/usr/bin/env python3
"""Types out the whole-macro benches of welltimed-sram: pin stimulus as PWL
sources behind 1 kohm, the Q loads, and the measures of each bench.

    python3 benches/gen_benches.py            all of them, into benches/
    python3 benches/gen_benches.py NAME OUT   one of them
"""
import argparse
from pathlib import Path

EDGE_NS = 0.05
ROWS = 16
BITS = 16
IDLE_CYCLES = 2
INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]
PINS = (["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)]
        + [f"D{i}" for i in range(BITS)] + [f"Q{i}" for i in range(BITS)]
        + ["LVMODE", "vdd", "0"])
REGISTERS = ["xrce", "xrwe"] + [f"xra{i}" for i in range(4)] + [f"xrd{i}" for i in range(BITS)]

MODES = {
    "1v2": {"period": 5.0, "supply": "vdd", "lvmode": False, "step": "0.1n"},
    "0v9": {"period": 20.0, "supply": "vdd_low", "lvmode": True, "step": "0.2n"},
}

# whole-macro runs are digital in nature, so a looser tolerance than the block benches
OPTIONS = ".option reltol=1e-3"
# plain Newton never finds the powered operating point of the whole macro and spends 100 slow
# iterations before gmin stepping takes over, so powered runs go to gmin stepping at once
POWERED_OPTIONS = OPTIONS + " noopiter"
# The pattern decks judge bits, the overlap and the hazards, none of which is an edge time of the
# specification. The 1.2 V mode takes a truncation error three times the default and the 0.9 V mode a
# 0.5 ns maximum step, each of which ran through at every corner. Both together stopped the 0.9 V mode at
# ss, and trtol 20 alone stopped it at ff, on 'timestep too small'. With the NMOS-timed sense delay the
# 0.9 V mode stopped on it at fs, 496 ns into the run, and now takes a 0.2 ns maximum step.
PATTERN_OPTIONS = {"1v2": " trtol=20", "0v9": ""}
PATTERN_MAX_STEP = {"1v2": "0.1n", "0v9": "0.2n"}


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def pattern_ops():
    """Checkerboard to every row, its inverse to rows 0 and 15, and every row read back. The order also drives
    the enable hazards of the design review (DR2): row 3 read, row 4 written with the opposite data and row 3
    read again, and row 0 read right after a write of the inverse to row 15, in both polarities."""
    last = ROWS - 1
    board = [("write", row, checkerboard(row)) for row in range(ROWS)]
    ops = board[:4] + [("read", 3, None)] + board[4:5] + [("read", 3, None)] + board[5:]
    ops += [("read", 0, None), ("write", 0, checkerboard(0) ^ 0xFFFF), ("write", last, checkerboard(last) ^ 0xFFFF)]
    ops += [("read", row, None) for row in range(ROWS) if row != 3]
    return ops


def expected_reads(ops, preset=None):
    """Index of each read in ops, with the word that it must return; preset gives rows held from the start."""
    memory, reads = dict(preset or {}), {}
    for index, (kind, row, data) in enumerate(ops):
        if kind == "write":
            memory[row] = data
        elif kind == "read":
            reads[index] = memory[row]
    return reads


def tran(step, stop, max_step):
    """ngspice caps the time step at the print step unless a maximum step is given."""
    return f"tran {step} {stop:.3f}n 0 {max_step}"


def pwl(points):
    """Collapses (time_ns, level) pairs into PWL text with 50 ps edges."""
    level_now = points[0][1]
    text = [f"0 {{{level_now}}}"]
    for time, level in points[1:]:
        if level == level_now:
            continue
        text.append(f"{time:.3f}n {{{level_now}}} {time + EDGE_NS:.3f}n {{{level}}}")
        level_now = level
    return " ".join(text)


class Timeline:
    """Clock edges and input changes of a list of operations, after idle cycles."""

    def __init__(self, ops, mode, start_ns=0.0, clock_after=True, idle=IDLE_CYCLES):
        self.ops = ops
        self.period = MODES[mode]["period"]
        self.start = start_ns
        self.idle = idle
        self.first_edge = start_ns + idle * self.period + self.period / 2
        self.clock_after = clock_after

    def edge(self, index):
        return self.first_edge + index * self.period

    @property
    def stop(self):
        """At the edge after the last operation, since the switching that it starts would be measured by no one."""
        return self.edge(len(self.ops))

    def clock(self):
        points = [(0.0, "0")]
        cycles = self.idle + len(self.ops) + (1 if self.clock_after else 0)
        for cycle in range(cycles):
            rise = self.start + cycle * self.period + self.period / 2
            points += [(rise, "high"), (rise + self.period / 2, "0")]
        return points

    def inputs(self):
        """Inputs change half a period before each rising clock edge."""
        signals = {name: [(0.0, "0")] for name in INPUTS}
        for index, (kind, row, data) in enumerate(self.ops):
            change = self.edge(index) - self.period / 2
            levels = {"CE": kind != "idle", "WE": kind == "write"}
            for bit in range(4):
                levels[f"A{bit}"] = bool((row or 0) >> bit & 1)
            for bit in range(BITS):
                levels[f"D{bit}"] = kind == "write" and bool(data >> bit & 1)
            for name, value in levels.items():
                signals[name].append((change, "high" if value else "0"))
        end = self.edge(len(self.ops)) - self.period / 2
        for name in signals:
            signals[name].append((end, "0"))
        return signals


def sources(timeline, mode):
    supply = MODES[mode]["supply"]

    def text(points):
        return pwl([(time, supply if level == "high" else "0") for time, level in points])

    lines = ["* pins through 1 kohm, 50 ps edges", f"Vclk clk_src 0 PWL({text(timeline.clock())})",
             "Rclk clk_src CLK 1k"]
    for name, points in timeline.inputs().items():
        lines.append(f"V{name.lower()} {name.lower()}_src 0 PWL({text(points)})")
        lines.append(f"R{name.lower()} {name.lower()}_src {name} 1k")
    lines.append(f"Vlv lv_src 0 {{{supply if MODES[mode]['lvmode'] else 0}}}")
    lines.append("Rlv lv_src LVMODE 1k")
    lines.append("")
    lines.append("* output loads")
    lines += [f"Cq{bit} Q{bit} 0 10f" for bit in range(BITS)]
    return lines


def instance():
    return ("Xsram " + " ".join(PINS[:7]) + "\n+ " + " ".join(PINS[7:23])
            + "\n+ " + " ".join(PINS[23:39]) + "\n+ " + " ".join(PINS[39:]) + " welltimed_sram")


def defined_start(supply, ones=(), words=None, latched=0):
    """.ic of every storage node, so that no latch starts metastable from the operating point. Rows in ones
    start holding ones, every other row zeros, unless words gives each row's word. The columns' SR latches,
    and so Q, start holding latched."""
    high = f"{{{supply}}}"
    lines = ["* defined start: array and latches cleared, replica reset, control idle"]
    for row in range(ROWS):
        word = words[row] if words is not None else ((1 << BITS) - 1 if row in ones else 0)
        cells = []
        for column in range(BITS):
            stored, other = (high, "0") if word >> column & 1 else ("0", high)
            cells.append(f"v(xsram.xarr.xr{row}c{column}_q)={stored} v(xsram.xarr.xr{row}c{column}_qb)={other}")
        for start in range(0, BITS, 4):
            lines.append(".ic " + " ".join(cells[start:start + 4]))
    for bit in range(BITS):
        held, other = (high, "0") if latched >> bit & 1 else ("0", high)
        lines.append(f".ic v(xsram.xcol.xsa{bit}_hold)={held} v(xsram.xcol.xsa{bit}_hold_b)={other}")
    for register in REGISTERS + ["xctl.xtq"]:
        lines.append(f".ic v(xsram.{register}.s)={high}")
    lines.append(f".ic v(xsram.RQ)={high} v(xsram.RQB)=0")
    lines.append(f".ic v(xsram.xctl.act)=0 v(xsram.xctl.act_b)={high}")
    lines.append(f".ic v(xsram.xwpg.wpulse_b)={high} v(xsram.xwpg.pulse_int)=0")
    return lines


def deck(title, mode, body, control, supply_source=None, extra_options=""):
    supply = MODES[mode]["supply"]
    options = (OPTIONS if supply_source else POWERED_OPTIONS) + extra_options
    lines = [title, ".include $ROOT/cells/welltimed_sram.spice", options, ""]
    lines.append(supply_source or f"Vdd vdd 0 {{{supply}}}")
    lines += body
    lines += ["", instance(), "", ".control", "option num_threads=1"] + control
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_checks(ops, timeline, prefix="", preset=None):
    """One measure a read bit, just before the next rising edge, counted into errors."""
    lines = []
    for index, want in expected_reads(ops, preset).items():
        strobe = timeline.edge(index + 1) - 0.1
        for bit in range(BITS):
            name = f"{prefix}q_{index}_b{bit}"
            lines.append(f"let {name} = -1")
            lines.append(f"meas tran {name} find v(Q{bit}) at={strobe:.3f}n")
            if want >> bit & 1:
                lines.append(f"if {name} < 0.7 * supply")
            else:
                lines.append(f"if ({name} > 0.3 * supply) | ({name} < -0.5)")
            lines.append("  let errors = errors + 1")
            lines.append("end")
    return lines


def overlap_checks(ops, timeline):
    """Precharge may only fall once the far word line is below 10%; the gap is printed as overlap_ns."""
    lines = ["let overlap = 1e9"]
    for index, (kind, row, _) in enumerate(ops):
        if kind == "idle":
            continue
        begin = timeline.edge(index)
        names = (f"wl_off_{index}", f"pch_on_{index}")
        lines += [f"let {names[0]} = -1", f"let {names[1]} = -1"]
        lines.append(f"meas tran {names[0]} when v(xsram.WL{row})=0.1*supply fall=1 from={begin:.3f}n")
        lines.append(f"meas tran {names[1]} when v(xsram.PCH_B)=0.5*supply fall=1 from={begin:.3f}n")
        lines.append(f"if ({names[0]} < 0) | ({names[1]} < 0)")
        lines.append("  let overlap = -1e9")
        lines.append("else")
        lines.append(f"  let gap = ({names[1]} - {names[0]}) * 1e9")
        lines.append("  if gap < overlap")
        lines.append("    let overlap = gap")
        lines.append("  end")
        lines.append("end")
    return lines


def hazard_checks(ops, timeline):
    """Bitline droop below the supply from each read's clock edge until its word line rises, and the highest
    unaddressed word line in every cycle."""
    bitlines = [f"xsram.BL{bit}" for bit in range(BITS)] + [f"xsram.BLB{bit}" for bit in range(BITS)]
    lines = ["let droop = 0", "let stray = 0"]
    for index, (kind, row, _) in enumerate(ops):
        begin, end = timeline.edge(index), timeline.edge(index + 1)
        if kind == "read":
            rise = f"wl_rise_{index}"
            lines += [f"let {rise} = -1",
                      f"meas tran {rise} when v(xsram.WL{row})=0.5*supply rise=1 from={begin:.3f}n",
                      f"if {rise} < 0", "  let droop = 1e9", "else"]
            for number, node in enumerate(bitlines):
                low = f"bl_low_{index}_{number}"
                lines += [f"  let {low} = -1",
                          f"  meas tran {low} min v({node}) from={begin:.3f}n to=$&{rise}",
                          f"  if supply - {low} > droop", f"    let droop = supply - {low}", "  end"]
            lines.append("end")
        for other in range(ROWS):
            if other == row:
                continue
            high = f"wl_max_{index}_{other}"
            lines += [f"let {high} = 1e9",
                      f"meas tran {high} max v(xsram.WL{other}) from={begin:.3f}n to={end:.3f}n",
                      f"if {high} > stray", f"  let stray = {high}", "end"]
    lines += ["let droop_mv = droop * 1000", "let stray_pct = stray / supply * 100"]
    return bitlines, lines


def pattern(mode):
    setting = MODES[mode]
    ops = pattern_ops()
    timeline = Timeline(ops, mode)
    body = sources(timeline, mode) + [""] + defined_start(setting["supply"])
    bitlines, hazards = hazard_checks(ops, timeline)
    saves = " ".join(f"v(Q{bit})" for bit in range(BITS))
    saves += " " + " ".join(f"v(xsram.WL{row})" for row in range(ROWS)) + " v(xsram.PCH_B) v(vdd)"
    saves += " " + " ".join(f"v({node})" for node in bitlines)
    # 1 ns moved overlap_ns of pattern_1v2 by 2%, and stopped pattern_0v9 at ff on 'timestep too small' 2.4 ns
    # after a read's clock edge, as 2 ns had done before
    control = [f"save {saves}", tran(setting["step"], timeline.stop, PATTERN_MAX_STEP[mode]),
               "let supply = v(vdd)[0]", "let errors = 0"]
    control += read_checks(ops, timeline)
    control += overlap_checks(ops, timeline)
    control += hazards
    control += ['echo "errors = $&errors"', 'echo "overlap_ns = $&overlap"', 'echo "bl_droop_mv = $&droop_mv"',
                'echo "stray_wl_pct = $&stray_pct"']
    title = f"welltimed-sram pattern_{mode}: checkerboard, inverse rows 0 and 15, read back"
    return deck(title, mode, body, control, extra_options=PATTERN_OPTIONS[mode])


# Rows 15 and 0 start holding ones and zeros, and Q low. The dummy register toggles on every edge, so
# alternate accesses start at different times, and a read after the opposite data is slowest. The second
# read of zeros moves the phase, so each output edge is timed after both phases and after a read of the
# opposite data.
ACCESS_OPS = [("read", 0, None), ("read", 15, None), ("read", 0, None), ("read", 0, None), ("read", 15, None),
              ("read", 0, None)]
ACCESS_PRESET = {15: 0xFFFF, 0: 0x0000}
ACCESS_TIMED = ((1, "rise"), (2, "fall"), (4, "rise"), (5, "fall"))
# the first read is not timed, so one idle cycle is enough to settle from the operating point
ACCESS_IDLE = 1


def read_access():
    """Far cell (row 15, bit 15) read after the opposite data, clock rise to Q of bits 0 and 15."""
    mode = "1v2"
    ops = ACCESS_OPS
    timeline = Timeline(ops, mode, idle=ACCESS_IDLE)
    body = sources(timeline, mode) + [""] + defined_start("vdd", ones=(15,))
    saves = " ".join(f"v(Q{bit})" for bit in range(BITS))
    control = [f"save {saves} v(CLK) v(vdd)", tran("0.05n", timeline.stop, "0.5n"),
               "let supply = v(vdd)[0]", "let errors = 0"]
    control += read_checks(ops, timeline, preset=ACCESS_PRESET)
    control.append("let access = 0")
    for index, edge in ACCESS_TIMED:
        begin = timeline.edge(index) - 0.2
        for bit in (0, 15):
            clock, data = f"clk_{index}_{bit}", f"q_{index}_{bit}_at"
            control += [f"let {clock} = -1", f"let {data} = -1",
                        f"meas tran {clock} when v(CLK)=0.5*supply rise=1 from={begin:.3f}n",
                        f"meas tran {data} when v(Q{bit})=0.5*supply {edge}=1 from={begin:.3f}n",
                        f"if ({clock} < 0) | ({data} < 0)", "  let access = 99", "else",
                        f"  let delay = ({data} - {clock}) * 1e9",
                        "  if delay > access", "    let access = delay", "  end", "end"]
    control += ["if errors > 0", "  let access = 99", "end",
                'echo "errors = $&errors"', 'echo "access_ns = $&access"']
    return deck("welltimed-sram read_access: far cell, clock rise to Q, both edges", mode, body, control)


def standby(mode):
    """Clock stopped low and CE low after one write, so the word lines are low and the array holds data."""
    setting = MODES[mode]
    ops = [("write", 5, 0x5A5A)]
    timeline = Timeline(ops, mode, clock_after=False)
    settle = timeline.stop + 20.0
    stop = settle + 20.0
    body = sources(timeline, mode) + [""] + defined_start(setting["supply"])
    control = ["save i(Vdd) v(vdd)", f"tran 0.5n {stop:.3f}n", "let idd = -1",
               f"meas tran idd avg i(Vdd) from={settle:.3f}n to={stop:.3f}n",
               "let idd_ua = -idd * 1e6", 'echo "idd_ua = $&idd_ua"']
    title = f"welltimed-sram standby_{mode}: supply current with the clock stopped, from a transient"
    return deck(title, mode, body, control)


def active(mode):
    """Twenty cycles of reads and writes alternating, average supply current over exactly those cycles."""
    setting = MODES[mode]
    ops = []
    for pair in range(10):
        row = (3 * pair) % ROWS
        ops += [("write", row, checkerboard(pair) ^ (0xFFFF if pair % 3 else 0)), ("read", row, None)]
    timeline = Timeline(ops, mode)
    body = sources(timeline, mode) + [""] + defined_start(setting["supply"])
    begin, end = timeline.edge(0) - 0.2, timeline.edge(len(ops)) - 0.2
    saves = " ".join(f"v(Q{bit})" for bit in range(BITS))
    control = [f"save {saves} i(Vdd) v(vdd)", f"tran {setting['step']} {timeline.stop:.3f}n",
               "let supply = v(vdd)[0]", "let errors = 0"]
    control += read_checks(ops, timeline)
    control += ["let idd = 1", f"meas tran idd avg i(Vdd) from={begin:.3f}n to={end:.3f}n",
                "let idd_avg = -idd * 1e6", 'echo "errors = $&errors"', 'echo "idd_avg_ua = $&idd_avg"']
    title = f"welltimed-sram active_{mode}: average current, reads and writes alternating"
    return deck(title, mode, body, control)


def idle_checks(at):
    """Idle: precharge on, every word line and WPULSE low, replica reset."""
    nodes = ["xsram.PCH_B", "xsram.WPULSE", "xsram.RQB"] + [f"xsram.WL{row}" for row in range(ROWS)]
    lines = ["let idle_faults = 0"]
    for number, node in enumerate(nodes):
        name = f"idle_{number}"
        lines += [f"let {name} = -1", f"meas tran {name} find v({node}) at={at:.3f}n",
                  f"if ({name} > 0.1 * supply) | ({name} < -0.5)", "  let idle_faults = idle_faults + 1", "end"]
    return nodes, lines


def startup(kind):
    """From power-up, with CLK low: idle within 20 ns, then a right write and read."""
    mode = "1v2"
    ops = [("write", 5, 0x5A5A), ("read", 5, None), ("write", 10, 0xA5A5), ("read", 10, None)]
    if kind == "ramp":
        ramp = 1000.0
        ready = 0.9 * ramp
        timeline = Timeline(ops, mode, start_ns=ramp + 20.0)
        supply_source = f"Vdd vdd 0 PWL(0 0 {ramp:.1f}n {{vdd}})"
        body = sources(timeline, mode)
        title = "welltimed-sram startup_ramp: supply ramped from 0 V in 1 us, CLK low"
        # a 5 ns maximum step stopped the ramp at 0.66 V on 'timestep too small'
        step, max_step = "1n", "1n"
    else:
        ready = 0.0
        timeline = Timeline(ops, mode, start_ns=20.0)
        supply_source = None
        body = sources(timeline, mode) + ["", "* power-up state: replica flipped, pulse latch set, row 7 selected",
                                          ".ic v(xsram.RQ)=0 v(xsram.RQB)={vdd}",
                                          ".ic v(xsram.xwpg.wpulse_b)=0 v(xsram.xwpg.pulse_int)={vdd} v(xsram.WPULSE)={vdd}",
                                          ".ic v(xsram.WL7)={vdd}"]
        title = "welltimed-sram startup_flip: full supply, replica flipped, WPULSE and one word line high"
        step, max_step = "0.1n", "1n"
    nodes, checks = idle_checks(ready + 20.0)
    saves = " ".join(f"v(Q{bit})" for bit in range(BITS)) + " " + " ".join(f"v({node})" for node in nodes)
    control = [f"save {saves} v(vdd)", tran(step, timeline.stop, max_step),
               f"let supply = v(vdd)[length(v(vdd)) - 1]", "let errors = 0"]
    control += checks + read_checks(ops, timeline)
    control += ['echo "idle_faults = $&idle_faults"', 'echo "errors = $&errors"']
    return deck(title, mode, body, control, supply_source)


BENCHES = {
    "pattern_1v2": lambda: pattern("1v2"),
    "pattern_0v9": lambda: pattern("0v9"),
    "read_access": read_access,
    "standby_1v2": lambda: standby("1v2"),
    "standby_0v9": lambda: standby("0v9"),
    "active_0v9": lambda: active("0v9"),
    "startup_ramp": lambda: startup("ramp"),
    "startup_flip": lambda: startup("flip"),
}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="?", choices=sorted(BENCHES))
    parser.add_argument("out", nargs="?")
    args = parser.parse_args()
    if args.bench:
        Path(args.out or f"benches/{args.bench}.sp").write_text(BENCHES[args.bench]())
    else:
        for name, make in BENCHES.items():
            Path(f"benches/{name}.sp").write_text(make())
