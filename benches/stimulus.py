#!/usr/bin/env python3
"""Types out the whole-macro benches: pin stimulus as PWL sources and one
measure a read bit."""
import argparse

EDGE_NS = 0.05
ROWS = 16
BITS = 16
PINS = (["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)]
        + [f"D{i}" for i in range(BITS)] + [f"Q{i}" for i in range(BITS)]
        + ["LVMODE", "vdd", "0"])

MODES = {
    "1v2": {"period": 5.0, "supply": "vdd", "lvmode": 0},
    "0v9": {"period": 20.0, "supply": "vdd_low", "lvmode": 1},
}


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def pattern_ops():
    ops = [("write", row, checkerboard(row)) for row in range(ROWS)]
    ops.append(("write", 0, checkerboard(0) ^ 0xFFFF))
    ops.append(("write", ROWS - 1, checkerboard(ROWS - 1) ^ 0xFFFF))
    ops += [("read", row, None) for row in range(ROWS)]
    return ops


def expected_reads(ops):
    memory = {}
    reads = []
    for kind, row, data in ops:
        if kind == "write":
            memory[row] = data
        elif kind == "read":
            reads.append((row, memory.get(row)))
        else:
            reads.append(None)
    return reads


def pwl(points):
    """Collapses a list of (time_ns, level) into PWL pairs with real edges."""
    text = []
    level_now = points[0][1]
    text.append(f"0 {{{level_now}}}")
    for time, level in points[1:]:
        if level == level_now:
            continue
        text.append(f"{time:.3f}n {{{level_now}}} {time + EDGE_NS:.3f}n {{{level}}}")
        level_now = level
    return " ".join(text)


def stimulus(ops, period, supply, idle_cycles):
    """Inputs change half a period before each rising clock edge."""
    low, high = "0", supply
    first_edge = idle_cycles * period + period / 2
    clock = [(0.0, low)]
    for cycle in range(idle_cycles + len(ops) + 1):
        rise = cycle * period + period / 2
        clock += [(rise, high), (rise + period / 2, low)]
    signals = {name: [(0.0, low)] for name in ["CE", "WE"] + [f"A{i}" for i in range(4)]
               + [f"D{i}" for i in range(BITS)]}
    for index, (kind, row, data) in enumerate(ops):
        change = first_edge + index * period - period / 2
        levels = {"CE": kind != "idle", "WE": kind == "write"}
        for bit in range(4):
            levels[f"A{bit}"] = bool((row or 0) >> bit & 1)
        for bit in range(BITS):
            levels[f"D{bit}"] = bool((data or 0) >> bit & 1) if kind == "write" else False
        for name, value in levels.items():
            signals[name].append((change, high if value else low))
    end = first_edge + len(ops) * period - period / 2
    for name in signals:
        signals[name].append((end, low))
    return pwl(clock), {name: pwl(points) for name, points in signals.items()}, first_edge


def sources(clock, signals, supply, lvmode):
    lines = ["* pins through 1 kohm, 50 ps edges"]
    lines.append(f"Vclk clk_src 0 PWL({clock})")
    lines.append("Rclk clk_src CLK 1k")
    for name, wave in signals.items():
        lines.append(f"V{name.lower()} {name.lower()}_src 0 PWL({wave})")
        lines.append(f"R{name.lower()} {name.lower()}_src {name} 1k")
    lines.append(f"Vlv lv_src 0 {{{supply if lvmode else 0}}}")
    lines.append("Rlv lv_src LVMODE 1k")
    lines.append("* output loads")
    for bit in range(BITS):
        lines.append(f"Cq{bit} Q{bit} 0 10f")
    return lines


def instance():
    pins = PINS[:]
    text = "Xsram " + " ".join(pins[:7]) + "\n+ " + " ".join(pins[7:23])
    text += "\n+ " + " ".join(pins[23:39]) + "\n+ " + " ".join(pins[39:]) + " welltimed_sram"
    return text


def read_measures(ops, period, first_edge):
    """One measure a read bit, taken just before the next rising edge."""
    lines = []
    reads = []
    for index, (kind, row, _) in enumerate(ops):
        if kind != "read":
            continue
        strobe = first_edge + (index + 1) * period - 0.1
        reads.append((index, row, strobe))
    return reads


def pattern_deck(mode):
    setting = MODES[mode]
    period, supply, lvmode = setting["period"], setting["supply"], setting["lvmode"]
    ops = pattern_ops()
    idle = 2
    clock, signals, first_edge = stimulus(ops, period, supply, idle)
    reads = read_measures(ops, period, first_edge)
    memory = dict()
    expected = {}
    for index, (kind, row, data) in enumerate(ops):
        if kind == "write":
            memory[row] = data
        elif kind == "read":
            expected[index] = memory[row]
    stop = first_edge + len(ops) * period + 0.5
    lines = [f"welltimed-sram pattern_{mode}: checkerboard, inverse rows 0 and 15, read back",
             ".include $ROOT/cells/welltimed_sram.spice", ""]
    lines.append(f"Vdd vdd 0 {{{supply}}}")
    lines += sources(clock, signals, supply, lvmode)
    lines.append("")
    lines.append(instance())
    lines.append("")
    lines.append(".control")
    lines.append("option num_threads=1")
    saves = " ".join(f"v(Q{bit})" for bit in range(BITS))
    lines.append(f"save {saves} v(vdd)")
    lines.append(f"tran 20p {stop:.3f}n")
    lines.append("let supply = v(vdd)[0]")
    lines.append("let errors = 0")
    for index, row, strobe in reads:
        for bit in range(BITS):
            want = expected[index] >> bit & 1
            name = f"q_r{row}_b{bit}"
            lines.append(f"let {name} = -1")
            lines.append(f"meas tran {name} find v(Q{bit}) at={strobe:.3f}n")
            if want:
                lines.append(f"if {name} < 0.7 * supply")
            else:
                lines.append(f"if ({name} > 0.3 * supply) | ({name} < -0.5)")
            lines.append("  let errors = errors + 1")
            lines.append("end")
    lines.append('echo "errors = $&errors"')
    lines.append("quit 0")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["pattern_1v2", "pattern_0v9"])
    parser.add_argument("out")
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        handle.write(pattern_deck(args.bench.split("_")[1]))
