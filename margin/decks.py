"""Deck text of the two write-margin slices."""

import dataclasses

from . import ngspice

EDGE_NS = 0.05
COLUMNS = 16
ROWS = 16


@dataclasses.dataclass(frozen=True)
class Mode:
    name: str
    supply: str
    lvmode: bool
    period_ns: float


MODES = {
    "1v2": Mode("1v2", "vdd", False, 5.0),
    "0v9": Mode("0v9", "vdd_low", True, 20.0),
}


@dataclasses.dataclass(frozen=True)
class Timing:
    """Edges at the block inputs, in ns after the clock edge of their own cycle, from the timing slice."""

    write_pch_rise: float
    write_wden_rise: float
    write_wlen_rise: float
    write_wlen_fall: float
    write_wden_fall: float
    write_pch_fall: float
    read_pch_rise: float
    read_wlen_rise: float
    read_sae_rise: float
    read_wlen_fall: float
    read_pch_fall: float


# gate load of the other 15 units on a shared line plus 16 pitches of wire at 0.45 fF,
# estimated from a charge run at tt and 1.2 V (fF per unit: WLEN 2.5, PCH_B 4.4, WDEN 6.2, SAE 6.1)
LINE_LOADS = {"wlen": "45f", "pch_b": "73f", "wden": "100f", "sae": "99f"}
# clock pins of the 19 input registers not in the slice, at 2.6 fF each, and the clock wire
CLOCK_LOAD = "60f"
Q_LOAD = "10f"


def pwl(start_high, edges):
    """A bench source that starts low or high and toggles at each 50% time in ns, with 50 ps edges."""
    level = start_high
    points = [(0.0, level)]
    for time in edges:
        if time - EDGE_NS / 2 <= points[-1][0]:
            raise ValueError(f"the edge at {time:.4g} ns comes within one edge time of the one before")
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, not level)]
        level = not level
    return "PWL(" + " ".join(f"{time:.6g}n {'{supply}' if high else '0'}" for time, high in points) + ")"


def driven(name, node, start_high, edges):
    """A source of the supply's swing behind 1 kohm."""
    return [f"V{name} {node}_src 0 {pwl(start_high, edges)}", f"R{name} {node}_src {node} 1k"]


def held(name, node, high):
    return [f"V{name} {node}_src 0 {'{supply}' if high else '0'}", f"R{name} {node}_src {node} 1k"]


def far_row_and_column(data):
    """The far row on wl and the far column on bl and blb, far cell Xfar, with its periphery and line loads."""
    lines = ["* far row: driver and 16 cells, the far one last", "Xdrv vdd vdd wlen wl vdd 0 wl_driver"]
    lines += [f"Xrow{k} vdd vdd wl vdd 0 bitcell" for k in range(COLUMNS - 1)]
    lines += ["Xfar bl blb wl vdd 0 bitcell", "", "* far column: 15 more cells on word lines held low"]
    lines += [f"Xcol{k} bl blb 0 vdd 0 bitcell" for k in range(ROWS - 1)]
    lines += ["", "* column periphery", f"Xpw bl blb pch_b wden {data} vdd 0 precharge_write",
              "Xsa bl blb sae q vdd 0 sense_amp", f"Xcq q 0 cparasitic c={Q_LOAD}", "",
              "* other 15 units and wire on the shared lines, as estimates"]
    lines += [f"Xload_{node} {node} 0 cparasitic c={value}" for node, value in LINE_LOADS.items()]
    return lines


def initial_state(supply, far, background, latch):
    """.ic of every storage node: the far cell, the 15 column cells, the row cells alternating, and the SR latch."""

    def cell(name, one):
        return f"v({name}.q)={supply if one else 0:.6g} v({name}.qb)={0 if one else supply:.6g}"

    parts = [cell("xfar", far)]
    parts += [cell(f"xcol{k}", background) for k in range(ROWS - 1)]
    parts += [cell(f"xrow{k}", k % 2) for k in range(COLUMNS - 1)]
    parts.append(f"v(xsa.hold)={supply if latch else 0:.6g} v(xsa.hold_b)={0 if latch else supply:.6g}")
    return [".ic " + part for part in parts]


def header(title, mode, header_path, netlist_path):
    return [title, f'.include "{header_path}"', f'.include "{netlist_path}"',
            f".param supply={{{mode.supply}}}", "", "Vdd vdd 0 {supply}"]


BISECTION_SAVED = ["v(vdd)", "v(wlen)", "v(wl)", "v(xfar.q)", "v(xfar.qb)", "v(bl)", "v(blb)", "v(sae)", "v(pch_b)"]
TIMING_SAVED = ["v(vdd)", "v(clk)", "v(pch_b)", "v(wden)", "v(wlen)", "v(sae)", "v(wl)", "v(xfar.q)", "v(xfar.qb)", "v(bl)", "v(blb)"]


@dataclasses.dataclass(frozen=True)
class BisectionPlan:
    """Times in ns of one bisection trial: the write's clock edge, the read's, and the end of the run."""

    write_edge: float
    read_edge: float
    pulse_start: float
    pulse_end: float
    stop: float
    settle: bool


def bisection_plan(mode, timing, pulse_ns, settle):
    write = 2 * EDGE_NS + EDGE_NS
    read = write + mode.period_ns
    start = write + timing.write_wlen_rise
    end = start + pulse_ns
    if settle:
        # T_CRIT: no read, only a full cycle for the cell to settle after the pulse
        stop = end + max(timing.write_pch_fall - timing.write_wlen_fall, 0) + mode.period_ns
    else:
        stop = read + timing.read_sae_rise + 0.05 * mode.period_ns
    return BisectionPlan(write, read, start, end, stop, settle)


def bisection(mode, timing, supply, new, pulse_ns, header_path, netlist_path, output, settle=False):
    """One trial: write new over its inverse with a WLEN pulse of pulse_ns, then read one cycle later."""
    plan = bisection_plan(mode, timing, pulse_ns, settle)
    release = plan.pulse_end - timing.write_wlen_fall
    write_pch = [plan.write_edge + timing.write_pch_rise, release + timing.write_pch_fall]
    write_wden = [plan.write_edge + timing.write_wden_rise, release + timing.write_wden_fall]
    wlen, pch = [plan.pulse_start, plan.pulse_end], write_pch
    sae = []
    if not settle:
        wlen += [plan.read_edge + timing.read_wlen_rise, plan.read_edge + timing.read_wlen_fall]
        pch += [plan.read_edge + timing.read_pch_rise, plan.read_edge + timing.read_pch_fall]
        sae = [plan.read_edge + timing.read_sae_rise]
    title = f"welltimed-sram write margin, bisection slice, {mode.name} mode, write {int(new)} over {int(not new)}, pulse {pulse_ns:.4f} ns"

    lines = header(title, mode, header_path, netlist_path)
    lines += ["", "* bench drives, 1 kohm and 50 ps edges"]
    lines += driven("wlen", "wlen", False, wlen)
    lines += driven("pch", "pch_b", False, pch)
    lines += driven("wden", "wden", False, write_wden)
    lines += driven("sae", "sae", False, sae)
    lines += held("d", "d", new)
    lines += [""] + far_row_and_column("d")
    lines += ["", "* old data in the far cell and the column, the latch holding it too"]
    lines += initial_state(supply, not new, not new, not new)
    lines += ["", ngspice.control(BISECTION_SAVED, output, plan.stop, step_ns(mode)), ".end", ""]
    return plan, "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class TimingPlan:
    """Clock edges in ns of the timing slice: write 1, write 0, read; and the end of the run."""

    edges: tuple
    stop: float


def timing_plan(mode):
    period = mode.period_ns
    # one period of idle first, so the control reaches its idle state from the operating point
    edges = (period, 2 * period, 3 * period)
    return TimingPlan(edges, 4 * period)


def timing(mode, supply, header_path, netlist_path, output):
    """Two writes of opposite data to the far cell and a read, driven at the pins of the control blocks."""
    plan = timing_plan(mode)
    period = mode.period_ns
    clock = [edge + offset for edge in plan.edges for offset in (0.0, period / 2)]
    first, second, third = plan.edges
    title = f"welltimed-sram write margin, timing slice, {mode.name} mode"

    lines = header(title, mode, header_path, netlist_path)
    lines += ["", "* bench drives, 1 kohm and 50 ps edges, inputs changed at the falling clock edge"]
    lines += driven("clk", "clk", False, clock)
    lines += held("ce", "ce", True)
    lines += driven("we", "we", True, [second + period / 2])
    lines += driven("d", "d", True, [first + period / 2])
    lines += held("lv", "lvmode", mode.lvmode)
    lines += [f"Xload_clk clk 0 cparasitic c={CLOCK_LOAD}"]
    lines += ["", "* registers of CE, WE and the far column's D",
              "Xrce ce clk ceq vdd 0 input_reg", "Xrwe we clk weq vdd 0 input_reg", "Xrd d clk dq vdd 0 input_reg"]
    lines += ["", "* control, pulse generator and replica",
              "Xctl clk ceq weq lvmode wpulse rwlf pch_b wlen wden sae wstart rrst vdd 0 timing_ctrl",
              "Xwpg wstart rrst lvmode wlen wpulse rwl rbl rblb rqb vdd 0 write_pulse_gen",
              "Xrep rwl rwlf rbl rblb rqb vdd 0 replica_column"]
    lines += [""] + far_row_and_column("dq")
    lines += ["", "* far cell and latch hold 0, the column 1"]
    lines += initial_state(supply, False, True, False)
    lines += ["", ngspice.control(TIMING_SAVED, output, plan.stop, step_ns(mode)), ".end", ""]
    return plan, "\n".join(lines)


def step_ns(mode):
    """Largest time step, which also sets the spacing of the written points."""
    return 0.02 if mode.name == "1v2" else 0.05
