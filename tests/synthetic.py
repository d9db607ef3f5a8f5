"""Synthetic waveforms in the wrdata layout of the write-margin slices, with known answers."""

import numpy

from margin import decks

VDD = 1.08
EDGE = decks.EDGE_NS
# made-up edges, in ns after the clock, in the order of the macro
TIMING = decks.Timing(write_pch_rise=0.40, write_wden_rise=0.45, write_wlen_rise=0.90, write_wlen_fall=1.90,
                      write_wden_fall=2.35, write_pch_fall=2.30, read_pch_rise=0.40, read_wlen_rise=0.60,
                      read_sae_rise=1.50, read_wlen_fall=1.60)


def square(time, edges, start_high=False, edge=EDGE):
    """A signal toggling at each 50% time in ns with linear edges of the given time."""
    level = numpy.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for when in edges:
        ramp = numpy.clip((time - when) / edge + 0.5, 0.0, 1.0)
        level = level + (-ramp if high else ramp) * VDD
        high = not high
    return level


def write(path, time_ns, signals):
    names = list(signals)
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for i, when in enumerate(time_ns):
            stream.write(" ".join(f"{value:.10e}" for value in [when * 1e-9] + [signals[n][i] for n in names]) + "\n")


def trial(path, mode, pulse, new, critical, wl_delay=0.1, settle=False, already_new=False):
    """A bisection trial that writes when the far WL pulse is at least critical ns wide.

    The WL pulse is the WLEN pulse delayed by wl_delay, so its 50% width equals the pulse.
    """
    plan = decks.bisection_plan(mode, TIMING, pulse, settle)
    time = numpy.arange(0.0, plan.stop + 0.01, 0.002)
    signals = {"v(vdd)": numpy.full_like(time, VDD)}
    for node in decks.LINES:
        signals[f"v({node})"] = square(time, [when for when, _ in plan.targets[node]])
    rise, fall = plan.pulse_start + wl_delay, plan.pulse_start + wl_delay + pulse
    signals["v(wl)"] = square(time, [rise, fall])

    flips = pulse >= critical
    flip_time = rise + 0.6 * critical
    one = numpy.where((time >= flip_time) & flips, float(new), float(not new))
    if already_new:
        one = numpy.full_like(time, float(new))
    signals["v(xfar.q)"] = one * VDD
    signals["v(xfar.qb)"] = (1 - one) * VDD

    # the read discharges the bitline on the side of the stored 0 by 0.3 V
    discharge = numpy.clip((time - (plan.read_edge + TIMING.read_wlen_rise)) / 0.9, 0.0, 1.0) * 0.3
    signals["v(bl)"] = VDD - discharge * (1 - one)
    signals["v(blb)"] = VDD - discharge * one
    names = decks.BISECTION_SAVED
    write(path, time, {name: signals[name] for name in names})
    return plan


def timing(path, mode, first_ns=1.0, second_ns=1.2, gap_ns=0.3, inputs=None, rbl_lag_ns=0.05, rbl_second=True):
    """A timing slice with WL pulses of first_ns and second_ns, and precharge gap_ns after WL is at 10%.

    RBL falls in both writes, in the second rbl_lag_ns after BL, or only in the first if not rbl_second.
    """
    plan = decks.timing_plan(mode)
    time = numpy.arange(0.0, plan.stop + 0.01, 0.002)
    write1, write2, read = plan.edges
    tm = TIMING
    # WL follows WLEN by 0.1 ns, and its 50% to 10% fall takes 0.4 of an edge
    tail = 0.4 * EDGE
    wlen = [write1 + tm.write_wlen_rise, write1 + tm.write_wlen_rise + first_ns,
            write2 + tm.write_wlen_rise, write2 + tm.write_wlen_rise + second_ns,
            read + tm.read_wlen_rise, read + tm.read_wlen_fall]
    wl = [edge + 0.1 for edge in wlen]
    pch = [write1 + tm.write_pch_rise, wl[1] + tail + gap_ns, write2 + tm.write_pch_rise, wl[3] + tail + gap_ns,
           read + tm.read_pch_rise, read + 2.4]
    wden = [write1 + tm.write_wden_rise, pch[1] + 0.05, write2 + tm.write_wden_rise, pch[3] + 0.05]
    sae = [read + tm.read_sae_rise, read + tm.read_sae_rise + 0.8]
    # the second write stores 0, so BL falls; both bitlines are restored with precharge
    bl_fall = write2 + tm.write_wden_rise + 0.05
    rbl = [write1 + tm.write_wden_rise + 0.05, pch[1]]
    if rbl_second:
        rbl += [bl_fall + rbl_lag_ns, pch[3]]
    signals = {"v(vdd)": numpy.full_like(time, VDD), "v(pch_b)": square(time, pch), "v(wden)": square(time, wden),
               "v(wlen)": square(time, wlen), "v(sae)": square(time, sae), "v(wl)": square(time, wl),
               "v(bl)": square(time, [bl_fall, pch[3]], start_high=True),
               "v(rbl)": square(time, rbl, start_high=True)}
    one = numpy.where((time >= wl[0] + 0.05) & (time < wl[2] + 0.05), 1.0, 0.0)
    signals["v(xfar.q)"] = one * VDD
    signals["v(xfar.qb)"] = (1 - one) * VDD
    edges = {"pch_b": pch, "wden": wden, "wlen": wlen, "sae": sae}
    # each driver input is the inverse of its line, 30 ps earlier
    for node, vector in (inputs or {}).items():
        signals[vector] = square(time, [when - 0.03 for when in edges[node]], start_high=True)
    write(path, time, signals)
    return plan, list(signals)
