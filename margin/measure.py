"""Figures of the two write-margin slices, read from their waveforms."""

import dataclasses

import numpy

from . import MarginError
from .decks import Timing

NS = 1e-9
# a storage node within 10% of VDD of its rail holds its level
HOLD_FRACTION = 0.1
DIFFERENTIAL_V = 0.1


class MeasureError(MarginError):
    """A waveform that does not show what the measurement needs."""


def supply(wave):
    level = wave["v(vdd)"]
    middle = float(numpy.median(level))
    if middle <= 0.3 or numpy.ptp(level) > 0.02 * middle:
        raise MeasureError(f"the supply is not steady: it runs from {level.min():.4g} to {level.max():.4g} V")
    return middle


def edge_time(wave, name, level, edge, after, before, what):
    """The first crossing in ns between two times in ns, which must exist."""
    found = wave.crossing(name, level, edge, after * NS, before * NS)
    if found is None:
        verb = "rise" if edge == "rise" else "fall"
        raise MeasureError(f"{what}: {name} does not {verb} through {level:.3g} V between {after:.4g} and "
                           f"{before:.4g} ns")
    return found / NS


def holds(wave, time_ns, one, vdd):
    """Whether the far cell holds one (q high) or zero at a time in ns."""
    q, qb = wave.at("v(xfar.q)", time_ns * NS), wave.at("v(xfar.qb)", time_ns * NS)
    high, low = (q, qb) if one else (qb, q)
    return high >= (1 - HOLD_FRACTION) * vdd and low <= HOLD_FRACTION * vdd


@dataclasses.dataclass(frozen=True)
class TimingResult:
    timing: Timing
    pulse_ns: float
    first_pulse_ns: float
    overlap_ns: float
    rbl_lag_ns: float
    wlen_ns: float
    wlen_rise_ns: float
    delays: dict


def driver_delays(wave, inputs, edges, half):
    """Delay in ns of each edge of a line after the edge at the input of its output inverter."""
    delays = {}
    for node, times in edges.items():
        delays[node] = []
        for time, rising in times:
            before = wave.crossings(inputs[node], half, "fall" if rising else "rise", before=time * NS)
            if not before:
                raise MeasureError(f"{inputs[node]} shows no edge before {node} at {time:.4g} ns")
            delays[node].append(time - before[-1] / NS)
    return delays


def timing_figures(wave, plan, period, inputs):
    """P, the DR7 overlap, the DR10 lag of RBL behind the data bitline, and the edges of the second write and
    the read, from the timing slice."""
    vdd = supply(wave)
    half, tenth = vdd / 2, vdd / 10
    first, second, read = plan.edges
    ends = (second, read, plan.stop)

    pulses, overlaps = [], []
    for index, (start, one) in enumerate(((first, True), (second, False))):
        what = f"write {index + 1}"
        end = ends[index]
        if not holds(wave, start, not one, vdd):
            raise MeasureError(f"{what}: the far cell does not hold {int(not one)} at the clock edge")
        rises = wave.crossings("v(wl)", half, "rise", start * NS, end * NS)
        if len(rises) != 1:
            raise MeasureError(f"{what}: the far word line rises {len(rises)} times in the cycle, not once")
        rise = rises[0] / NS
        late = f"{what} (clock edge at {start:.4g} ns, next at {end:.4g} ns)"
        fall = edge_time(wave, "v(wl)", half, "fall", rise, end, late)
        closed = edge_time(wave, "v(wl)", tenth, "fall", fall, end, late)
        precharge = edge_time(wave, "v(pch_b)", half, "fall", rise, end, late)
        pulses.append(fall - rise)
        overlaps.append(precharge - closed)
        if not holds(wave, end, one, vdd):
            raise MeasureError(f"{what}: the far cell does not hold {int(one)} at the end of the cycle")

    def after(name, edge, start, end, what):
        return edge_time(wave, name, half, edge, start, end, what)

    what = "write 2"
    pch_rise = after("v(pch_b)", "rise", second, read, what)
    wden_rise = after("v(wden)", "rise", second, read, what)
    wlen_rise = after("v(wlen)", "rise", second, read, what)
    wlen_fall = after("v(wlen)", "fall", wlen_rise, read, what)
    wden_fall = after("v(wden)", "fall", wden_rise, read, what)
    pch_fall = after("v(pch_b)", "fall", pch_rise, read, what)

    # write 2 stores 0, so BL is the data bitline that falls
    lag = (edge_time(wave, "v(rbl)", tenth, "fall", second, read, what)
           - edge_time(wave, "v(bl)", tenth, "fall", second, read, what))

    what = "read"
    if wave.crossing("v(wden)", half, "rise", read * NS, plan.stop * NS) is not None:
        raise MeasureError("read: WDEN rises in a read")
    read_pch_rise = after("v(pch_b)", "rise", read, plan.stop, what)
    read_wlen_rise = after("v(wlen)", "rise", read, plan.stop, what)
    read_sae_rise = after("v(sae)", "rise", read, plan.stop, what)
    read_wlen_fall = after("v(wlen)", "fall", read_wlen_rise, plan.stop, what)
    start_rise = wave.crossing("v(wlen)", 0.1 * vdd, "rise", second * NS)
    end_rise = wave.crossing("v(wlen)", 0.9 * vdd, "rise", second * NS)
    if start_rise is None or end_rise is None:
        raise MeasureError("write 2: WLEN does not rise from 10% to 90% of VDD")

    timing = Timing(pch_rise - second, wden_rise - second, wlen_rise - second, wlen_fall - second,
                    wden_fall - second, pch_fall - second, read_pch_rise - read, read_wlen_rise - read,
                    read_sae_rise - read, read_wlen_fall - read)
    # in the order of the edges of a bisection trial
    edges = {"wlen": [(wlen_rise, True), (wlen_fall, False), (read_wlen_rise, True), (read_wlen_fall, False)],
             "pch_b": [(pch_rise, True), (pch_fall, False), (read_pch_rise, True)],
             "wden": [(wden_rise, True), (wden_fall, False)], "sae": [(read_sae_rise, True)]}
    delays = driver_delays(wave, inputs, edges, half)
    return TimingResult(timing, pulses[1], pulses[0], min(overlaps), lag, wlen_fall - wlen_rise,
                        (end_rise - start_rise) / NS, delays)


@dataclasses.dataclass(frozen=True)
class TrialResult:
    passed: bool
    wl_ns: float
    differential_mv: float
    flip_ns: float
    errors: dict


def edge_errors(wave, plan, half):
    """Measured minus wanted time in ns of every edge at the shared lines but the pulse under test."""
    errors = {}
    for node, targets in plan.targets.items():
        for index, (time, rising) in enumerate(targets):
            # a pulse too short to swing WLEN is a write that fails, not a bad drive
            if (node, index) in plan.free:
                continue
            found = wave.crossings(f"v({node})", half, "rise" if rising else "fall")
            if not found:
                raise MeasureError(f"{node} never {'rises' if rising else 'falls'} through {half:.3g} V, "
                                   f"wanted at {time:.4g} ns")
            nearest = min(found, key=lambda when: abs(when / NS - time)) / NS
            errors[(node, index)] = nearest - time
    return errors


def judge_trial(wave, plan, new):
    """Pass or fail of one bisection trial; raises if the trial cannot be judged."""
    vdd = supply(wave)
    half = vdd / 2
    errors = edge_errors(wave, plan, half)

    if wave.at("v(wl)", plan.pulse_start * NS) > HOLD_FRACTION * vdd:
        raise MeasureError(f"the far word line is already up at {plan.pulse_start:.4g} ns, before the pulse")
    if not holds(wave, plan.pulse_start, not new, vdd):
        raise MeasureError(f"the far cell does not hold the old data {int(not new)} just before its word line rises")

    width = wave.width("v(wl)", half, plan.write_edge * NS, plan.read_edge * NS) / NS
    rise = wave.crossing("v(wl)", half, "rise", plan.write_edge * NS, plan.read_edge * NS)
    flip = None
    if rise is not None:
        difference = wave["v(xfar.q)"] - wave["v(xfar.qb)"]
        later = (wave.time >= rise) & ((difference > 0) if new else (difference < 0))
        if later.any():
            flip = float(wave.time[numpy.argmax(later)] - rise) / NS

    if plan.settle:
        return TrialResult(holds(wave, wave.time[-1] / NS, new, vdd), width, None, flip, errors)

    strobe = edge_time(wave, "v(sae)", half, "rise", plan.read_edge, plan.stop, "read")
    differential = wave.at("v(bl)", strobe * NS) - wave.at("v(blb)", strobe * NS)
    signed = differential if new else -differential
    return TrialResult(signed >= DIFFERENTIAL_V, width, 1000 * signed, flip, errors)
