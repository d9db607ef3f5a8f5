"""The Vmin bench: P and T_CRIT of the 0.9 V mode at falling supplies."""

import dataclasses
import os

from . import MarginError, bench, decks, measure, netlist, search, worst

NS = measure.NS
STEP_V = 0.03
# eight steps at most from 0.81 V. A step costs about 12 s of CPU, so a run that passes the floor still stays
# well within 4 minutes.
FLOOR_V = 0.60
# the read follows the writes in the timing slice, and at the lowest steps its strobe comes late in the cycle:
# the 0.9 V mode's sense delay follows the NMOS current, which falls steeply near the threshold, and at sf and
# 0.66 V SAE came more than half a cycle after the read's clock edge
READ_WINDOW = 0.9
# a write that needs more than three times the generated WLEN pulse is taken as no write at all
LONGEST = 3.0

PULSE_SAVED = ["v(wpulse)", "v(rqb)", "v(rdone_b)", "v(xwpg.bs_b)", "v(rrst)"]
PULSE_NETS = ("rdone_b", "bs_b")

# who ended the word-line pulse, and why a pulse that the replica did not end fails
ENDED = {
    "replica": ("the replica", "P does not exceed T_CRIT"),
    "backstop": ("the backstop", "the replica did not flip in time"),
    "reset": ("the access reset (RRST)", "the access ended before the replica flipped"),
    "window": ("the write window of timing_ctrl", "write_pulse_gen made no WPULSE"),
    "late": ("nothing within its cycle", "WPULSE does not fall within its cycle"),
}


@dataclasses.dataclass(frozen=True)
class Step:
    supply_v: float
    pulse_ns: float | None
    tcrit_ns: float | None
    ended_by: str
    note: str = ""

    @property
    def passed(self):
        # a pulse that the replica did not end is not the self-timed pulse, whatever its width
        return (self.ended_by == "replica" and self.pulse_ns is not None and self.tcrit_ns is not None
                and self.pulse_ns > self.tcrit_ns)

    def line(self):
        def shown(value):
            return "none" if value is None else f"{value:.4f} ns"

        who, why = ENDED[self.ended_by]
        verdict = "passes" if self.passed else f"fails ({self.note or why})"
        return (f"{self.supply_v:.3f} V: P {shown(self.pulse_ns)}, T_CRIT {shown(self.tcrit_ns)}, "
                f"ended by {who}, {verdict}")


def supplies(top, step=STEP_V, floor=FLOOR_V):
    """Supplies in V from top down to floor in fixed steps, rounded to the millivolt."""
    if not floor <= top:
        raise MarginError(f"the top supply {top:.3f} V lies below the floor {floor:.3f} V")
    count = int((top - floor) / step + 1e-6)
    return [round(top - index * step, 3) for index in range(count + 1)]


def lowest_passing(steps):
    """The lowest supply of the passing steps at the top, and whether the lowest step run passes too, in which
    case the answer is only an upper bound."""
    ordered = sorted(steps, key=lambda step: step.supply_v, reverse=True)
    if not ordered:
        raise MarginError("there are no steps to pick from")
    supplies_run = [step.supply_v for step in ordered]
    if len(set(supplies_run)) != len(supplies_run):
        raise MarginError("a supply is stepped more than once")

    lowest = None
    for step in ordered:
        if not step.passed:
            break
        lowest = step
    if lowest is None:
        raise MarginError(f"no step passes: {ordered[0].line()}")
    return lowest.supply_v, lowest is ordered[-1]


@dataclasses.dataclass(frozen=True)
class PulseEnd:
    by: str
    wpulse_ns: float | None
    rqb_v: float

    def note(self):
        if self.by == "window":
            return f"write_pulse_gen made no WPULSE, with RQB still at {self.rqb_v:.3f} V at the clock edge"
        return ""


def pulse_end(wave, start, end):
    """Which circuit ended WPULSE in the write between two times in ns.

    The replica ends it when rq crosses the detector's threshold (RDONE_B falls) before WPULSE falls,
    the backstop when bs_b falls first, and the access reset when RRST rises first.
    """
    half = measure.supply(wave) / 2
    rqb = wave.at("v(rqb)", start * NS)
    rise = wave.crossing("v(wpulse)", half, "rise", start * NS, end * NS)
    if rise is None:
        return PulseEnd("window", None, rqb)
    fall = wave.crossing("v(wpulse)", half, "fall", rise, end * NS)
    if fall is None:
        return PulseEnd("late", None, rqb)

    clears = {"replica": wave.crossing("v(rdone_b)", half, "fall", rise, fall),
              "backstop": wave.crossing("v(xwpg.bs_b)", half, "fall", rise, fall),
              "reset": wave.crossing("v(rrst)", half, "rise", rise, fall)}
    came = {name: time for name, time in clears.items() if time is not None}
    if not came:
        raise measure.MeasureError(f"WPULSE falls at {fall / NS:.4g} ns with none of its clears asserted")
    return PulseEnd(min(came, key=came.get), (fall - rise) / NS, rqb)


def step_mode(supply):
    return dataclasses.replace(decks.MODES["0v9"], supply=f"{supply:.3f}", read_window=READ_WINDOW)


def timing_slice(supply, cells, paths):
    """The timing slice at one supply: its plan, waveform and how the second write's pulse ended."""
    mode = step_mode(supply)
    plan, wave = bench.run_timing(mode, cells, paths, PULSE_SAVED)
    vdd = measure.supply(wave)
    if abs(vdd - supply) > 1e-3:
        raise measure.MeasureError(f"the timing slice ran at {vdd:.4g} V, not {supply:.3f} V")

    _, second, read = plan.edges
    ending = pulse_end(wave, second, read)
    wpulse = "none" if ending.wpulse_ns is None else f"{ending.wpulse_ns:.4f} ns"
    bench.note(f"{supply:.3f} V timing slice: WPULSE {wpulse}, ended by {ENDED[ending.by][0]}")
    return mode, plan, wave, ending


def one_step(supply, cells, paths, ratio):
    """P, T_CRIT and the end of the pulse at one supply, and the ratio of the critical WLEN pulse to the WLEN rise
    time, which the next step starts its search from."""
    mode, plan, wave, ending = timing_slice(supply, cells, paths)
    if ending.by == "late":
        return Step(supply, None, None, ending.by), ratio

    vdd = measure.supply(wave)
    _, second, read = plan.edges
    if not (measure.holds(wave, second, True, vdd) and measure.holds(wave, read, False, vdd)):
        pulse = wave.width("v(wl)", vdd / 2, second * NS, read * NS) / NS
        return Step(supply, pulse or None, None, ending.by, "the generated pulses do not write the far cell"), ratio

    try:
        result = bench.timing_result(mode, cells, plan, wave)
    except MarginError as error:
        raise MarginError(f"{supply:.3f} V, {error}") from None

    try:
        critical, hint, _ = bench.critical_widths(mode, result, cells, paths, True, ratio * result.wlen_rise_ns,
                                                  LONGEST * result.wlen_ns)
    except bench.NoWrite as error:
        return Step(supply, result.pulse_ns, None, ending.by, str(error)), ratio
    except search.SearchError as error:
        raise search.SearchError(f"{supply:.3f} V, {error}") from None

    _, tcrit = worst.worst_polarity(critical)
    return Step(supply, result.pulse_ns, tcrit, ending.by, ending.note()), hint / result.wlen_rise_ns


def corner_supply():
    value = os.environ.get("SIGNOFF_VDD_LOW")
    if not value:
        raise MarginError("SIGNOFF_VDD_LOW is not set; the bench runs under signoff at a corner with vdd_low")
    try:
        return float(value)
    except ValueError:
        raise MarginError(f"SIGNOFF_VDD_LOW is {value!r}, not a number") from None


def run():
    """Step the supply down until a step fails or the floor is reached, and return the figure by name."""
    folder, header, netlist_path = bench.environment()
    top = corner_supply()
    cells = netlist.parse(netlist_path.read_text())
    if "write_pulse_gen" not in cells:
        raise netlist.NetlistError("the netlist has no subcircuit write_pulse_gen")
    nets = {node for instance in cells["write_pulse_gen"].instances for node in instance.nodes}
    missing = [net for net in PULSE_NETS if net not in nets]
    if missing:
        raise netlist.NetlistError(f"write_pulse_gen has no net {', '.join(missing)}, so the end of the pulse "
                                   "cannot be told")

    steps, ratio = [], bench.first_guess("0v9")
    for supply in supplies(top):
        paths = (folder / f"{round(supply * 1000)}mv", header, netlist_path)
        step, ratio = one_step(supply, cells, paths, ratio)
        steps.append(step)
        bench.note(step.line())
        if not step.passed:
            bench.note(f"the search ends at {supply:.3f} V")
            break

    bench.note("")
    for step in steps:
        bench.note(step.line())
    vmin, open_below = lowest_passing(steps)
    if open_below:
        bench.note(f"the floor {vmin:.3f} V still passes, so vmin_v is an upper bound")
    else:
        bench.note(f"the step below fails, so vmin_v is exact to one step of {STEP_V * 1000:.0f} mV")
    bench.note(f"{bench.cpu_seconds():.1f} s of CPU in ngspice")
    return {"vmin_v": vmin}
