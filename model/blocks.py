"""Parameters of the model from block runs: the timing slice of the write-margin bench and a read of the far
column with its sense amplifier, beside column 14 holding the opposite data."""

import dataclasses
import math

from margin import MarginError, bench, decks, measure, ngspice, waveform

NS = measure.NS
# the model's sense amplifier delay is referred to this differential
REFERENCE_V = 0.1
# the second read of the column strobes after this fraction of the slice's bitline development
EARLY = 0.5
COLUMN_SAVED = ["v(vdd)", "v(pch_b)", "v(wlen)", "v(wl)", "v(sae)", "v(bl)", "v(blb)", "v(q)"]
TIMING_EXTRA = ["v(rwl)", "v(rqb)", "v(blb)"]
COLUMN_STEP_LIMIT = 5000
# the column read runs this fraction of the period past SAE: at ss and 0.81 V the latch of a column with its
# neighbour reading the opposite data drives Q about 7 ns after SAE
COLUMN_WINDOW = 0.45


@dataclasses.dataclass(frozen=True)
class Slice:
    """Edges of the timing slice in ns: the read after its clock edge, the write after WLEN rises."""

    wlen_ns: float
    wordline_ns: float
    sense_enable_ns: float
    write_wordline_ns: float
    replica_wordline_ns: float
    replica_flip_ns: float
    loop_ns: float


def timing(mode, cells, paths):
    """The timing slice, with the replica's word line and storage node saved, and its figures."""
    plan, wave, result = bench.timing_slice(mode, cells, paths, TIMING_EXTRA)
    half = measure.supply(wave) / 2
    _, second, read = plan.edges

    def edge(name, rising, after, before, what):
        return measure.edge_time(wave, f"v({name})", half, "rise" if rising else "fall", after, before, what)

    what = "write 2"
    wlen = edge("wlen", True, second, read, what)
    wordline = edge("wl", True, wlen, read, what)
    replica = edge("rwl", True, wlen, read, what)
    flip = edge("rqb", True, replica, read, what)
    end = edge("wl", False, flip, read, what)

    what = "read"
    read_wlen = edge("wlen", True, read, plan.stop, what)
    read_wordline = edge("wl", True, read_wlen, plan.stop, what)
    sense = edge("sae", True, read_wlen, plan.stop, what)
    return Slice(read_wlen - read, read_wordline - read_wlen, sense - read_wlen, wordline - wlen, replica - wlen,
                 flip - replica, end - flip), result


@dataclasses.dataclass(frozen=True)
class Read:
    """One read of the far column: the bitline differential at sense enable and the delays around it, in V and ns."""

    differential_v: float
    development_ns: float
    sense_ns: float


def column_deck(mode, cells, result, one, strobe_ns, header_path, netlist_path, output):
    """The far row and column with their periphery, read with precharge, WLEN and SAE driven as in the slice,
    SAE strobe_ns after WLEN. The far cell holds one, and the latch the inverse."""
    timing = result.timing
    start = 0.5
    wlen_rise = start + timing.read_wlen_rise
    wanted = {"pch_b": [start + timing.read_pch_rise], "wlen": [wlen_rise, start + timing.read_wlen_fall],
              "sae": [wlen_rise + strobe_ns]}
    stop = wanted["sae"][0] + COLUMN_WINDOW * mode.period_ns
    leads = {"pch_b": [result.delays["pch_b"][2]], "wlen": result.delays["wlen"][2:4],
             "sae": result.delays["sae"][0:1]}

    title = f"welltimed-sram model, column read of {int(one)}, {mode.name} mode, strobe {strobe_ns:.4f} ns after WLEN"
    lines = decks.header(title, mode, header_path, netlist_path) + [decks.LOOSE_NEWTON, decks.NO_DIRECT_OP]
    lines += ["", "* precharge, WLEN and SAE through copies of their output inverters in timing_ctrl"]
    for node, (port, _) in decks.LINES.items():
        if node == "wden":
            continue
        edges = [time - lead for time, lead in zip(wanted[node], leads[node]) if time < stop]
        lines += decks.line_drive(cells, node, port, edges)
    lines += decks.held("wden", "wden", False) + decks.held("d", "d", False) + decks.held("dn", "dn", False)
    lines += [""] + decks.far_row_and_column(cells, "d", neighbour="dn")
    lines += ["", "* units outside the slice on the shared lines"]
    lines += decks.line_loads(cells, bisection=True, columns=decks.BISECTION_COLUMNS)
    lines += ["", "* data in the far cell, its inverse in the column and the latch, and the inverse of each in",
              "* column 14"]
    lines += decks.initial_state(one, not one, not one, neighbour=True)
    lines += ["", ngspice.control(COLUMN_SAVED, output, stop, mode.bisection_step_ns / 5, COLUMN_STEP_LIMIT),
              ".end", ""]
    return stop, "\n".join(lines)


def column_read(mode, cells, result, one, strobe_ns, paths, name):
    folder, header_path, netlist_path = paths
    output = f"{name}.txt"
    stop, text = column_deck(mode, cells, result, one, strobe_ns, header_path, netlist_path, output)
    started, _ = ngspice.run(folder, name, text, [output])
    wave = waveform.read(folder / output, COLUMN_SAVED, started, stop * NS)
    (folder / output).unlink()

    return read_figures(wave, one, stop, name)


def read_figures(wave, one, stop, name):
    half = measure.supply(wave) / 2
    wordline = measure.edge_time(wave, "v(wl)", half, "rise", 0, stop, name)
    sense = measure.edge_time(wave, "v(sae)", half, "rise", wordline, stop, name)
    differential = wave.at("v(bl)", sense * NS) - wave.at("v(blb)", sense * NS)
    if not one:
        differential = -differential
    if differential <= 0:
        raise measure.MeasureError(f"{name}: the bitlines hold {1000 * differential:.1f} mV the wrong way at SAE")
    output_edge = measure.edge_time(wave, "v(q)", half, "rise" if one else "fall", sense, stop, name)
    final = wave["v(q)"][-1]
    if (final > half) != one:
        raise measure.MeasureError(f"{name}: Q ends at {final:.3g} V after reading {int(one)}")
    return Read(differential, sense - wordline, output_edge - sense)


@dataclasses.dataclass(frozen=True)
class Sense:
    """The far column of one polarity: bitline slew, and the latch's delay at REFERENCE_V and its
    regeneration time constant, fitted to two reads."""

    one: bool
    slew_v_per_ns: float
    sense_ns: float
    regeneration_ns: float

    def resolve_ns(self, development_ns):
        return self.sense_ns + self.regeneration_ns * math.log(REFERENCE_V / (self.slew_v_per_ns * development_ns))


def slowest(senses, development_ns):
    """The polarity whose latch resolves last after a development of development_ns."""
    return max(senses, key=lambda sense: sense.resolve_ns(development_ns))


def fit(one, late, early):
    """The polarity's Sense from a read strobed at the slice's time and one strobed earlier."""
    ratio = late.differential_v / early.differential_v
    if ratio <= 1.05:
        raise MarginError(f"reading {int(one)}: the later strobe sees {1000 * late.differential_v:.1f} mV against "
                          f"{1000 * early.differential_v:.1f} mV, too close for a fit")
    # Above about 150 mV the latch's delay hardly depends on the differential, and a fit can come out slightly
    # negative. The slower of the two delays then stands with no regeneration term.
    regeneration = (early.sense_ns - late.sense_ns) / math.log(ratio)
    if regeneration > 0:
        offset = late.sense_ns - regeneration * math.log(REFERENCE_V / late.differential_v)
    else:
        regeneration, offset = 0.0, max(early.sense_ns, late.sense_ns)
    return Sense(one, late.differential_v / late.development_ns, offset, regeneration)


def sense(mode, cells, result, slice_figures, one, paths):
    strobe = slice_figures.sense_enable_ns
    early = slice_figures.wordline_ns + EARLY * (strobe - slice_figures.wordline_ns)
    name = f"column{int(one)}"
    late_read = column_read(mode, cells, result, one, strobe, paths, f"{name}_late")
    early_read = column_read(mode, cells, result, one, early, paths, f"{name}_early")
    bench.note(f"{name}: {1000 * late_read.differential_v:.1f} mV after {late_read.development_ns:.4f} ns, "
               f"Q {late_read.sense_ns:.4f} ns after SAE; {1000 * early_read.differential_v:.1f} mV, "
               f"Q {early_read.sense_ns:.4f} ns")
    return fit(one, late_read, early_read)
