"""Deck text of the two write-margin slices."""

import dataclasses

from . import MarginError, netlist, ngspice

EDGE_NS = 0.05
COLUMNS = 16
ROWS = 16
REGISTERS = 22
SLICE_REGISTERS = 3
Q_LOAD = "10f"


@dataclasses.dataclass(frozen=True)
class Mode:
    name: str
    supply: str
    lvmode: bool
    period_ns: float
    max_step_ns: float
    bisection_step_ns: float
    tolerance_ns: float
    read_window: float


# the bisection slice's coarser step gave the same verdicts and far WL widths to 0.1 ps at the bracket ends.
# The timing slice follows the read for read_window of its cycle, in which its WLEN fall and sense enable
# must come; at ss they come after 0.32 of the cycle in the 1.2 V mode and 0.24 in the 0.9 V mode.
MODES = {
    "1v2": Mode("1v2", "vdd", False, 5.0, 0.1, 0.25, 0.02, 0.45),
    "0v9": Mode("0v9", "vdd_low", True, 20.0, 0.4, 1.0, 0.08, 0.35),
}

# shared lines, the port that drives them and the repeated unit that they feed
LINES = {"wlen": ("WLEN", "wl_driver"), "pch_b": ("PCH_B", "precharge_write"),
         "wden": ("WDEN", "precharge_write"), "sae": ("SAE", "sense_amp")}

TIMING_STEP_LIMIT = 20000
BISECTION_STEP_LIMIT = 5000


@dataclasses.dataclass(frozen=True)
class Timing:
    """Edges at the shared lines, in ns after the clock edge of their own cycle, from the timing slice."""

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


def pwl(start_high, edges):
    """A bench source that starts low or high and toggles at each 50% time in ns, with 50 ps edges."""
    level = start_high
    points = [(0.0, level)]
    for time in edges:
        if time - EDGE_NS / 2 <= points[-1][0]:
            raise MarginError(f"the edge at {time:.4g} ns comes within one edge time of the one before")
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, not level)]
        level = not level
    return "PWL(" + " ".join(f"{time:.6g}n {'{supply}' if high else '0'}" for time, high in points) + ")"


def driven(name, node, start_high, edges):
    """A source of the supply's swing behind 1 kohm."""
    return [f"V{name} {node}_src 0 {pwl(start_high, edges)}", f"R{name} {node}_src {node} 1k"]


def held(name, node, high):
    return [f"V{name} {node}_src 0 {'{supply}' if high else '0'}", f"R{name} {node}_src {node} 1k"]


def scaled(widths, count):
    return {key: width * count for key, width in widths.items()}


def merged(*groups):
    total = {}
    for group in groups:
        for key, width in group.items():
            total[key] = total.get(key, 0.0) + width
    return total


def lumped(name, node, widths):
    """One kit device for each model and length, as wide as all the gates it stands for."""
    lines = []
    for index, ((model, length), width) in enumerate(sorted(widths.items())):
        rail = "0" if "nmos" in model else "vdd"
        lines.append(f"X{name}{index} {rail} {node} {rail} {rail} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u")
    return lines


def line_loads(cells, bisection, columns=1):
    """Gates of the units that the slice does not hold on each shared line, and its wire; the slice holds one
    word-line driver and the units of columns columns.

    The gates are summed from the cells' netlist into one kit device for each model and length. Against the
    15 units instantiated, at tt in the 1.2 V mode, the timing slice gave P 0.3% longer and every edge within
    20 ps, in about half the CPU time.
    """
    lines = []
    for node, (port, unit) in LINES.items():
        widths = scaled(netlist.gate_load(cells, unit, port), ROWS - 1 if node == "wlen" else COLUMNS - columns)
        if bisection:
            # the control is not in this slice, so its gates on the line are added too
            widths = merged(widths, netlist.gate_load(cells, "timing_ctrl", port))
            if node == "wlen":
                widths = merged(widths, netlist.gate_load(cells, "write_pulse_gen", "WLEN"))
        lines += lumped(f"load_{node}", node, widths)
    return lines + wire_loads(LINES) + wire_lines(strip_wire(cells))


# the drawn blocks, whose extracted netlists make extracted writes
DRAWN = ("bitcell", "array_16x16", "replica_column", "wl_driver", "row_decoder", "precharge_write", "sense_amp",
         "column_periphery")

# each line's run inside a drawn strip, and the units on it that a slice holds: the shared lines, and the far
# column's bitlines through the column strip
STRIPS = {"wlen": ("row_decoder", "WLEN", (("wl_driver", "WLEN"),)),
          "pch_b": ("column_periphery", "PCH_B", (("precharge_write", "PCH_B"),)),
          "wden": ("column_periphery", "WDEN", (("precharge_write", "WDEN"),)),
          "sae": ("column_periphery", "SAE", (("sense_amp", "SAE"),)),
          "bl": ("column_periphery", f"BL{COLUMNS - 1}", (("precharge_write", "BL"), ("sense_amp", "BL"))),
          "blb": ("column_periphery", f"BLB{COLUMNS - 1}", (("precharge_write", "BLB"), ("sense_amp", "BLB")))}


def strip_wire(cells, lines=("wlen", "pch_b", "wden", "sae")):
    """Wire of each line inside its drawn strip, beyond the units that the slice holds on it.

    A strip that is still a schematic carries no wire, as in the macro. A strip missing from the netlist is an
    error: a bench whose cell list leaves it out would otherwise lose its wire without a word.
    """
    wire = {}
    for node in lines:
        strip, port, units = STRIPS[node]
        if strip not in cells:
            raise MarginError(f"the netlist has no {strip}, so the wire of {port} inside it is unknown; "
                              f"the bench's cell list must name it")
        if not cells[strip].capacitors:
            continue
        value = netlist.net_capacitance(cells, strip, port)
        for unit, unit_port in units:
            if not cells.get(unit) or not cells[unit].capacitors:
                raise MarginError(f"{strip} is extracted but the netlist has no extracted {unit}")
            value -= netlist.net_capacitance(cells, unit, unit_port)
        if value <= 0:
            raise MarginError(f"the extracted {strip} has no wire on {port} beyond the units of the slice")
        wire[f"strip_{node}"] = value
    return wire


def wire_loads(nets, nodes=None):
    """The top level's wire on each named line, as a kit capacitor on the slice's node of that name."""
    wire = netlist.top_wire()
    missing = [net for net in nets if net not in wire]
    if missing:
        raise MarginError(f"the top level has no wire on {', '.join(missing)}")
    nodes = nodes or {}
    return [f"Xwire_{net} {nodes.get(net, net)} 0 cparasitic c={wire[net] * 1e15:.4g}f" for net in nets]


# lines of the pulse generator and the replica that the slices hold, and the far column's data
REPLICA_LINES = ("wstart", "wpulse", "rwl_low", "rrst", "rdone_b", "rwl", "rbl", "rblb", "rq")


KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def copies(cells, cell, name, nodes, count):
    """count copies of a leaf cell in one state, as its own kit devices with m=count and its wire
    capacitors count times larger; inner nets are named name_net."""
    if cell not in cells:
        raise netlist.NetlistError(f"the netlist has no subcircuit {cell}")
    subckt = cells[cell]
    if len(nodes) != len(subckt.ports):
        raise MarginError(f"{cell} has {len(subckt.ports)} ports, not {len(nodes)}")
    mapping = dict(zip(subckt.ports, nodes))
    lines = []
    for instance in subckt.instances:
        nets = " ".join(mapping.get(net, f"{name}_{net}") for net in instance.nodes)
        params = dict(instance.params)
        if any("{" in value for value in params.values()):
            raise MarginError(f"{instance.name} of {cell} takes a parameter, so it cannot be copied as it stands")
        if instance.cell in KIT_DEVICES:
            if "m" in params:
                raise MarginError(f"{instance.name} of {cell} already has m, so it cannot be copied with m")
            params["m"] = str(count)
        elif instance.cell == "cparasitic":
            params["c"] = f"{netlist.number(params['c']) * count:.6g}"
        else:
            raise MarginError(f"{cell} holds {instance.cell}, not only kit devices, so it cannot be copied with m")
        words = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"X{name}_{instance.name.lstrip('x')} {nets} {instance.cell} {words}")
    return lines


def array_wire(cells, drawn=1, column=COLUMNS - 1, row=ROWS - 1):
    """Wire of the far column's bitlines and the far row's word line beyond the drawn lone cells on them.

    It is the extracted array's capacitance on each net less that of the extracted cells that the slice
    holds on the line: the far cell where the others are multiplied copies, or every cell of the line.
    A schematic bitcell has no capacitors and takes none; an extracted one needs the extracted array.
    With several lone cells a line that they already load as much as the array gets nothing.
    """
    if not cells.get("bitcell") or not cells["bitcell"].capacitors:
        return {}
    if "array_16x16" not in cells or not cells["array_16x16"].capacitors:
        raise MarginError("the bitcell is extracted but the netlist has no extracted array_16x16 for the line wire")
    wire = {}
    for node, array_net in (("bl", f"bl{column}"), ("blb", f"blb{column}"), ("wl", f"wl{row}")):
        value = (netlist.net_capacitance(cells, "array_16x16", array_net)
                 - drawn * netlist.net_capacitance(cells, "bitcell", node))
        if value > 0:
            wire[node] = value
        elif drawn == 1:
            raise MarginError(f"the extracted array has no wire on {array_net} beyond the far cell")
    return wire


def bitline_wire(cells, columns, strip=True):
    """Wire of the bitlines of the given columns: the extracted array's, and the column strip's where strip.

    Each line holds one lone extracted cell and, where strip, its precharge_write and sense_amp, whose own
    capacitance comes off the line's. A capacitor between two lines of these columns is kept between them, as
    (line, line, farads); every other one is counted to ground. Lines are named bl15, blb15 and so on.
    A schematic bitcell takes no wire, as in array_wire.
    """
    if not cells.get("bitcell") or not cells["bitcell"].capacitors:
        return {}, []
    if "array_16x16" not in cells or not cells["array_16x16"].capacitors:
        raise MarginError("the bitcell is extracted but the netlist has no extracted array_16x16 for the line wire")
    lines = [f"{kind}{column}" for column in columns for kind in ("bl", "blb")]
    holders, units = ["array_16x16"], ["bitcell"]
    if strip:
        if "column_periphery" not in cells:
            raise MarginError("the netlist has no column_periphery, so the bitline wire inside it is unknown; "
                              "the bench's cell list must name it")
        if cells["column_periphery"].capacitors:
            for unit in ("precharge_write", "sense_amp"):
                if not cells.get(unit) or not cells[unit].capacitors:
                    raise MarginError(f"column_periphery is extracted but the netlist has no extracted {unit}")
            holders.append("column_periphery")
            units += ["precharge_write", "sense_amp"]

    couplings = {}
    for block in holders:
        for first, second, value in cells[block].capacitors:
            if first in lines and second in lines and first != second:
                if value is None:
                    raise MarginError(f"a capacitor of {block} between {first} and {second} is set by a parameter")
                pair = tuple(sorted((first, second)))
                couplings[pair] = couplings.get(pair, 0.0) + value

    ground = {}
    for line in lines:
        port = line.rstrip("0123456789")
        value = sum(netlist.net_capacitance(cells, block, line) for block in holders)
        value -= sum(netlist.net_capacitance(cells, unit, port) for unit in units)
        value -= sum(farads for pair, farads in couplings.items() if line in pair)
        if value < 0:
            raise MarginError(f"the lone units on {line} carry {-value * 1e15:.3g} fF more than its extracted "
                              "wire")
        ground[line] = value
    return ground, [(*pair, farads) for pair, farads in sorted(couplings.items())]


def coupling_lines(couplings, nodes):
    """One kit capacitor between the slice's nodes of each pair of lines."""
    return [f"Xcouple_{first}_{second} {nodes[first]} {nodes[second]} cparasitic c={farads * 1e15:.4g}f"
            for first, second, farads in couplings]


def wire_lines(wire, nodes=None):
    """One kit capacitor to ground a line, on the slice's node of each name (the name itself by default,
    less a strip_ prefix)."""
    nodes = nodes or {}
    return [f"Xwire_{name} {nodes.get(name, name.removeprefix('strip_'))} 0 cparasitic c={value * 1e15:.4g}f"
            for name, value in sorted(wire.items())]


def far_row_and_column(cells, data, neighbour=None):
    """The far row on wl and the far column on bl and blb, far cell Xfar, with its periphery.

    The other cells of the row and of the column are each one multiplied copy, which is exact at the
    nominal sample because each group is in one state: both bitlines of a row cell are at VDD, so its two
    halves are alike whichever data it holds. Their mismatch is then one draw for the group, which the
    slice does not measure.

    With neighbour, the node of its write data, column 14 is held as well, cell Xnear on nbl and nblb with its
    own periphery, and the capacitors between its bitlines and the far column's stay between them, so that a
    read of the far cell sees its neighbour's falling line. Its other bitline's coupling to column 13 is
    counted to ground.
    """
    lines = ["* far row, the far cell last", "Xdrv vdd vdd wlen wl vdd 0 wl_driver"]
    lines += copies(cells, "bitcell", "row", ["vdd", "vdd", "wl", "vdd", "0"], COLUMNS - (2 if neighbour else 1))
    if neighbour:
        lines += ["Xnear nbl nblb wl vdd 0 bitcell"]
    lines += ["Xfar bl blb wl vdd 0 bitcell", "", "* far column, word lines held low"]
    lines += copies(cells, "bitcell", "col", ["bl", "blb", "0", "vdd", "0"], ROWS - 1)
    if neighbour:
        lines += copies(cells, "bitcell", "ncol", ["nbl", "nblb", "0", "vdd", "0"], ROWS - 1)
        ground, couplings = bitline_wire(cells, (COLUMNS - 2, COLUMNS - 1))
        far, near = COLUMNS - 1, COLUMNS - 2
        nodes = {f"bl{far}": "bl", f"blb{far}": "blb", f"bl{near}": "nbl", f"blb{near}": "nblb"}
        if ground:
            wordline = (netlist.net_capacitance(cells, "array_16x16", f"wl{ROWS - 1}")
                        - 2 * netlist.net_capacitance(cells, "bitcell", "wl"))
            lines += ["", "* extracted wire of the far two columns and the far row, in the array and the column strip,",
                      "* with each capacitor between two of their bitlines kept"]
            lines += wire_lines(ground, nodes) + coupling_lines(couplings, nodes) + wire_lines({"wl": wordline})
    else:
        wire = {**array_wire(cells), **strip_wire(cells, ("bl", "blb"))}
        if wire:
            lines += ["", "* extracted wire of the far column and row, and of the far column in the column strip"]
            lines += wire_lines(wire)
    lines += ["", "* column periphery", f"Xpw bl blb pch_b wden {data} vdd 0 precharge_write",
              "Xsa bl blb sae q vdd 0 sense_amp", f"Xcq q 0 cparasitic c={Q_LOAD}"]
    if neighbour:
        lines += [f"Xpwn nbl nblb pch_b wden {neighbour} vdd 0 precharge_write", "Xsan nbl nblb sae nq vdd 0 sense_amp",
                  f"Xcnq nq 0 cparasitic c={Q_LOAD}"]
    return lines


def initial_state(far, background, latch, neighbour=False):
    """.ic of the far cell, the column cells, the row cells and the sense amplifier's latch, and with neighbour
    the inverse of each in column 14."""
    high, low = "{supply}", "0"

    def pair(true, false, one):
        return f".ic v({true})={high if one else low} v({false})={low if one else high}"

    lines = [pair("xfar.q", "xfar.qb", far), pair("col_q", "col_qb", background), pair("row_q", "row_qb", True),
             pair("xsa.hold", "xsa.hold_b", latch)]
    if neighbour:
        lines += [pair("xnear.q", "xnear.qb", not far), pair("ncol_q", "ncol_qb", not background),
                  pair("xsan.hold", "xsan.hold_b", not latch)]
    return lines


# the direct operating point of both slices fails after its 100 iterations, so gmin stepping starts at once
NO_DIRECT_OP = ".option noopiter"
# a looser Newton tolerance at the same truncation error (reltol times trtol) as the project's reltol 1e-4
LOOSE_NEWTON = ".option reltol=1e-3 trtol=0.7"


def header(title, mode, header_path, netlist_path):
    return [title, f'.include "{header_path}"', f'.include "{netlist_path}"', ".option klu",
            f".param supply={{{mode.supply}}}", "", "Vdd vdd 0 {supply}"]


BISECTION_SAVED = ["v(vdd)", "v(wlen)", "v(pch_b)", "v(wden)", "v(sae)", "v(wl)",
                   "v(xfar.q)", "v(xfar.qb)", "v(bl)", "v(blb)"]
TIMING_SAVED = ["v(vdd)", "v(pch_b)", "v(wden)", "v(wlen)", "v(sae)", "v(wl)", "v(xfar.q)", "v(xfar.qb)", "v(bl)",
                "v(rbl)"]


def driver_inputs(cells):
    """Saved vectors of the nets inside timing_ctrl that feed the drivers of the shared lines."""
    return {node: f"v(xctl.{netlist.driver(cells, 'timing_ctrl', port).input})"
            for node, (port, _) in LINES.items()}


@dataclasses.dataclass(frozen=True)
class TimingPlan:
    """Clock edges in ns of the timing slice: write 1, write 0, read; and the end of the run."""

    edges: tuple
    stop: float


def timing_plan(mode):
    period = mode.period_ns
    lead = 0.1 * period
    edges = (lead, lead + period, lead + 2 * period)
    return TimingPlan(edges, edges[2] + mode.read_window * period)


def timing(mode, cells, header_path, netlist_path, output, extra=()):
    """Two writes of opposite data to the far cell and a read, driven at the pins of the control blocks.

    extra names more vectors to save, after the usual ones.
    """
    plan = timing_plan(mode)
    period = mode.period_ns
    clock = [edge + offset for edge in plan.edges for offset in (0.0, period / 2)]
    first, second, _ = plan.edges
    title = f"welltimed-sram write margin, timing slice, {mode.name} mode"
    saved = TIMING_SAVED + sorted(set(driver_inputs(cells).values())) + list(extra)

    lines = header(title, mode, header_path, netlist_path)
    # trapezoidal integration here only: a quarter less CPU, and P moves by 0.2%. With the looser Newton
    # tolerances P and every edge came within 0.9% of a run at reltol 1e-4 and a 10 ps step, at ss in both
    # modes, with a fifth fewer iterations.
    lines += [".option method=trap vntol=1e-4", LOOSE_NEWTON, NO_DIRECT_OP]
    lines += ["", "* bench drives, inputs changed at the falling clock edge"]
    lines += driven("clk", "clk", False, clock)
    lines += held("ce", "ce", True)
    lines += driven("we", "we", True, [second + period / 2])
    lines += driven("d", "d", True, [first + period / 2])
    lines += held("lv", "lvmode", mode.lvmode)
    lines += ["", "* clock pins of the registers outside the slice, and the clock wire"]
    lines += lumped("load_clk", "clk", scaled(netlist.gate_load(cells, "input_reg", "CLK"), REGISTERS - SLICE_REGISTERS))
    lines += wire_loads(["clk"])
    lines += ["", "* registers of CE, WE and the far column's D",
              "Xrce ce clk ceq vdd 0 input_reg", "Xrwe we clk weq vdd 0 input_reg", "Xrd d clk dq vdd 0 input_reg"]
    lines += ["", "* control, pulse generator and replica",
              "Xctl clk ceq weq lvmode wpulse rdone_b rwl_low pch_b wlen wden sae wstart rrst vdd 0 timing_ctrl",
              "Xwpg wstart rrst lvmode wlen wden wpulse rdone_b rwl_low rwl rbl rblb rq vdd 0 write_pulse_gen",
              "Xrep rwl rbl rblb rq rqb rrst vdd 0 replica_column"]
    lines += [""] + far_row_and_column(cells, "dq")
    lines += ["", "* other 15 units on the shared lines"] + line_loads(cells, bisection=False)
    lines += ["", "* wire of the pulse generator's lines and of the far column's data"]
    lines += wire_loads(REPLICA_LINES) + wire_loads(["dq15"], {"dq15": "dq"})
    lines += ["", "* far cell and latch hold 0, the column 1"] + initial_state(False, True, False)
    # the operating point can leave the access latch set, so the control starts idle after an access,
    # with the pulse latch clear and the replica reset
    lines += [".ic v(xctl.act)=0 v(xctl.act_b)={supply}",
              ".ic v(xwpg.pulse_int)=0 v(xwpg.wpulse_b)={supply} v(rqb)=0 v(rq)={supply}"]
    lines += ["", ngspice.control(saved, output, plan.stop, mode.max_step_ns, TIMING_STEP_LIMIT), ".end", ""]
    return plan, saved, "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class BisectionPlan:
    """Times in ns of one bisection trial and the edges wanted at each shared line, as (time, rising)."""

    write_edge: float
    read_edge: float
    pulse_start: float
    pulse_end: float
    stop: float
    settle: bool
    targets: dict
    free: tuple = (("wlen", 0), ("wlen", 1))


# The bisection slice holds the far column and column 14, written with opposite data, so that the read one cycle
# later sees a neighbouring bitline fall beside the line that stays high.
BISECTION_COLUMNS = 2


def bisection_plan(mode, timing, pulse_ns, settle):
    period = mode.period_ns
    lead = max(0.3, 0.05 * period)
    write = lead - min(timing.write_pch_rise, timing.write_wden_rise, timing.write_wlen_rise)
    read = write + period
    start = write + timing.write_wlen_rise
    end = start + pulse_ns
    # WDEN and precharge follow the end of the pulse by their measured delays, the release order of the macro
    release = end - timing.write_wlen_fall
    targets = {
        "wlen": [(start, True), (end, False)],
        "pch_b": [(write + timing.write_pch_rise, True), (release + timing.write_pch_fall, False)],
        "wden": [(write + timing.write_wden_rise, True), (release + timing.write_wden_fall, False)],
        "sae": [],
    }
    if settle:
        stop = max(end, release + timing.write_pch_fall) + period
    else:
        stop = read + timing.read_sae_rise + max(0.2, 0.02 * period)
        targets["wlen"] += [(read + timing.read_wlen_rise, True), (read + timing.read_wlen_fall, False)]
        targets["pch_b"] += [(read + timing.read_pch_rise, True)]
        targets["sae"] += [(read + timing.read_sae_rise, True)]
    targets = {node: [(time, rising) for time, rising in edges if time < stop] for node, edges in targets.items()}
    return BisectionPlan(write, read, start, end, stop, settle, targets)


def line_drives(plan, pulse_ns, cells, delays):
    """Sources, through 1 kohm, and copies of the output inverters of timing_ctrl for the shared lines."""
    lines = []
    for node, (port, _) in LINES.items():
        edges = [time - delays[(node, index)] for index, (time, _) in enumerate(plan.targets[node])]
        if node == "wlen":
            # the pulse under test is set at the source, so its width holds whatever the edge delays
            edges[1] = edges[0] + pulse_ns
        if edges and edges[0] < EDGE_NS:
            raise MarginError(f"the source of {node} would have to switch at {edges[0]:.4g} ns, before the run starts")
        lines += line_drive(cells, node, port, edges)
    return lines


def line_drive(cells, node, port, edges):
    """A bench source toggling at edges in ns into a copy of the output inverter of timing_ctrl on port."""
    stage = netlist.driver(cells, "timing_ctrl", port)
    params = " ".join(f"{key}={value}" for key, value in stage.params)
    inputs = " ".join(stage.nodes(f"{node}_in"))
    instance = f"Xdrive_{node} {inputs} {node} vdd 0 {stage.cell} {params}".rstrip()
    return driven(node, f"{node}_in", True, edges) + [instance]


DRIVES_SAVED = ["v(vdd)"] + [f"v({node})" for node in LINES]


def drives(mode, timing, pulse_ns, cells, delays, header_path, netlist_path, output, settle=False):
    """The line drives of a bisection trial on their loads alone, with the slice's own units as lumped gates.

    It costs a small part of a trial, and sets the source leads before the first one.
    """
    plan = bisection_plan(mode, timing, pulse_ns, settle)
    lines = header(f"welltimed-sram write margin, line drives, {mode.name} mode", mode, header_path, netlist_path)
    lines += ["", "* drives"] + line_drives(plan, pulse_ns, cells, delays)
    lines += ["", "* units outside the slice on the shared lines"]
    lines += line_loads(cells, bisection=True, columns=BISECTION_COLUMNS)
    lines += ["", "* the units of the slice"]
    for node, (port, unit) in LINES.items():
        count = 1 if node == "wlen" else BISECTION_COLUMNS
        lines += lumped(f"unit_{node}", node, scaled(netlist.gate_load(cells, unit, port), count))
    lines += ["", ngspice.control(DRIVES_SAVED, output, plan.stop, mode.bisection_step_ns, BISECTION_STEP_LIMIT),
              ".end", ""]
    return plan, "\n".join(lines)


def bisection(mode, timing, new, pulse_ns, cells, delays, header_path, netlist_path, output, settle=False):
    """One trial: write new over its inverse with a WLEN pulse of pulse_ns, then read one cycle later.

    delays[(node, index)] is the time in ns from a source edge to the line's edge of that index in the plan,
    which the source leads by.
    """
    plan = bisection_plan(mode, timing, pulse_ns, settle)
    kind = "settle" if settle else "read"
    title = (f"welltimed-sram write margin, bisection slice, {mode.name} mode, "
             f"write {int(new)} over {int(not new)}, pulse {pulse_ns:.4f} ns, {kind}")

    # the looser Newton tolerance gave the same verdicts and far WL widths within 0.1 ps at the bracket ends
    lines = header(title, mode, header_path, netlist_path) + [LOOSE_NEWTON, NO_DIRECT_OP]
    lines += ["", "* each shared line is driven through a copy of its output inverter in timing_ctrl, so that its",
              "* edges keep the macro's slope; the bench source drives that inverter's input"]
    lines += line_drives(plan, pulse_ns, cells, delays)
    lines += held("d", "d", new) + held("dn", "dn", not new)
    lines += [""] + far_row_and_column(cells, "d", neighbour="dn")
    lines += ["", "* units outside the slice on the shared lines"]
    lines += line_loads(cells, bisection=True, columns=BISECTION_COLUMNS)
    lines += ["", "* old data in the far cell and the latch, the inverse of the new data in the column, and the",
              "* neighbour written with the opposite data, as in a checkerboard"]
    lines += initial_state(not new, not new, not new, neighbour=True)
    lines += ["", ngspice.control(BISECTION_SAVED, output, plan.stop, mode.bisection_step_ns, BISECTION_STEP_LIMIT),
              ".end", ""]
    return plan, "\n".join(lines)
