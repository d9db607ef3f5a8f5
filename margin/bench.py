"""The write-margin command bench: the timing slice, then a search in each polarity on the bisection slice."""

import dataclasses
import json
import os
import resource
from pathlib import Path

from . import MarginError, decks, measure, netlist, ngspice, search, waveform, worst

# the shortest pulse that a source with 50 ps edges makes at full swing, with a little room
SHORTEST_NS = 1.2 * decks.EDGE_NS
# The shortest WLEN pulse that writes, as a multiple of the 10% to 90% rise time of WLEN, because the
# word-line driver passes no shorter pulse: passing ends of two samples a corner with the strips' wire in the
# slice (runs of write_margin at ss and sf, and of write_margin and model at tt). The guess only sets where the
# first search starts; a corner not measured starts from tt's.
FIRST_GUESS = {"1v2": {"tt": 1.32, "ss": 1.58, "sf": 1.43},
               "0v9": {"tt": 1.62, "ss": 1.99, "sf": 1.78}}
FIRST_STEP = search.RELATIVE
RERUNS = 2


def first_guess(mode_name):
    """The first guess of the critical WLEN pulse over the rise time of WLEN, at the corner that signoff gives."""
    guesses = FIRST_GUESS[mode_name]
    return guesses.get(os.environ.get("SIGNOFF_CORNER", "tt"), guesses["tt"])


def environment():
    """The folder, header and netlist that signoff gives a command bench."""
    paths = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MarginError(f"{name} is not set; the bench runs under signoff")
        paths[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise MarginError(f"{name} names {paths[name]}, which is not a file")
    return paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]


def note(text):
    print(text, flush=True)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Trials:
    """Bisection trials of one polarity, each a fresh ngspice run, remembered by pulse width."""

    def __init__(self, mode, timing, cells, delays, paths, new, settle):
        self.mode, self.timing, self.cells, self.delays = mode, timing, cells, delays
        self.folder, self.header, self.netlist = paths
        self.new, self.settle = new, settle
        self.results = {}
        self.runs = 0
        self.cpu = 0.0

    def __call__(self, pulse):
        if pulse not in self.results:
            self.results[pulse] = self.run(pulse)
        return self.results[pulse].passed

    def run(self, pulse):
        tag = ("settle" if self.settle else "read") + f"_write{int(self.new)}"
        tolerance = self.mode.tolerance_ns
        for _ in range(RERUNS + 1):
            self.runs += 1
            name = f"{tag}_{self.runs:02d}"
            output = f"{name}.txt"
            plan, text = decks.bisection(self.mode, self.timing, self.new, pulse, self.cells, self.delays,
                                         self.header, self.netlist, output, self.settle)
            before = cpu_seconds()
            started, _ = ngspice.run(self.folder, name, text, [output])
            self.cpu = cpu_seconds() - before
            wave = waveform.read(self.folder / output, decks.BISECTION_SAVED, started, plan.stop * measure.NS)
            result = measure.judge_trial(wave, plan, self.new)
            (self.folder / output).unlink()

            miss = max(abs(error) for error in result.errors.values())
            if miss <= tolerance:
                outcome = "passes" if result.passed else "fails"
                note(f"{name}: WLEN pulse {pulse:.4f} ns, far WL {result.wl_ns:.4f} ns, {outcome}, "
                     f"{self.cpu:.1f} s of CPU")
                return result
            if miss > 20 * tolerance:
                raise measure.MeasureError(f"{name}: a line edge lands {miss:.3g} ns from its wanted time, "
                                           "so an edge is missing")
            note(f"{name}: a line edge lands {miss:.4f} ns from its time, so the run is repeated")
            # the source leads are learned from the run, and kept for later trials
            learn(self.delays, result.errors)
        raise measure.MeasureError(f"{tag}: the line edges still miss their times by {miss:.3g} ns "
                                   f"after {RERUNS + 1} runs")


def calibrate(mode, timing_result, cells, delays, paths, settle):
    """Set the source leads on the line drives alone, which are cheap to run, before the first trial.

    One run is enough, because a lead corrected once has landed within 2 ps, and every trial checks its own
    edges again.
    """
    folder, header, netlist_path = paths
    name = "drives"
    plan, text = decks.drives(mode, timing_result.timing, timing_result.wlen_ns, cells, delays, header,
                              netlist_path, f"{name}.txt", settle)
    started, _ = ngspice.run(folder, name, text, [f"{name}.txt"])
    wave = waveform.read(folder / f"{name}.txt", decks.DRIVES_SAVED, started, plan.stop * measure.NS)
    errors = measure.edge_errors(wave, plan, measure.supply(wave) / 2)
    (folder / f"{name}.txt").unlink()
    learn(delays, errors)
    note(f"line drives: edges within {max(abs(error) for error in errors.values()):.4f} ns before the correction")


def learn(delays, errors):
    """Move each source lead by the error of its edge. The rise of the pulse under test is not judged, so it
    follows the read's WLEN rise, which sees the same driver."""
    for key, error in errors.items():
        delays[key] += error
    if ("wlen", 2) in errors:
        delays[("wlen", 0)] += errors[("wlen", 2)]


class NoWrite(search.SearchError):
    """A search whose longest pulse does not write either."""


def critical_widths(mode, timing_result, cells, paths, settle, hint, longest=None):
    """The far WL width of the critical pulse in each polarity, bracketed between the shortest pulse and the
    generated WLEN pulse (or longest, in ns).

    Returns the widths by polarity, the passing end of the last bracket and the number of runs.
    """
    first = decks.bisection_plan(mode, timing_result.timing, timing_result.wlen_ns, settle)
    delays = {(node, index): timing_result.delays[node][index]
              for node, targets in first.targets.items() for index in range(len(targets))}
    calibrate(mode, timing_result, cells, delays, paths, settle)
    upper = longest or timing_result.wlen_ns
    critical, runs, step = {}, 1, FIRST_STEP
    for new in (False, True):
        trials = Trials(mode, timing_result.timing, cells, delays, paths, new, settle)
        try:
            bracket = search.critical_pulse(trials, SHORTEST_NS, upper, hint, step)
        except search.SearchError as error:
            if upper in trials.results and not trials.results[upper].passed:
                raise NoWrite(f"writing {int(new)}: no WLEN pulse up to {upper:.4g} ns writes") from None
            raise search.SearchError(f"writing {int(new)}: {error}") from None
        width = trials.results[bracket.passing].wl_ns
        critical[f"write{int(new)}"] = width
        runs += trials.runs
        note(f"writing {int(new)}: WLEN bracket {bracket.failing:.4f} to {bracket.passing:.4f} ns "
             f"in {bracket.trials} trials, far WL {width:.4f} ns")
        # the second polarity starts from the first one's answer, which it seldom misses by much
        hint, step = bracket.passing, search.RELATIVE
    return critical, hint, runs


def run_timing(mode, cells, paths, extra=()):
    """One run of the timing slice: its plan and waveform."""
    folder, header, netlist_path = paths
    plan, saved, text = decks.timing(mode, cells, header, netlist_path, "timing.txt", extra)
    before = cpu_seconds()
    started, _ = ngspice.run(folder, "timing", text, ["timing.txt"])
    note(f"timing slice: {cpu_seconds() - before:.1f} s of CPU")
    return plan, waveform.read(folder / "timing.txt", saved, started, plan.stop * measure.NS)


def timing_result(mode, cells, plan, wave):
    """The timing slice's figures, which must leave a release order for the bisection slice."""
    result = measure.timing_figures(wave, plan, mode.period_ns, decks.driver_inputs(cells))
    note(f"timing slice: P {result.pulse_ns:.4f} ns (first write {result.first_pulse_ns:.4f} ns), "
         f"overlap {result.overlap_ns:.4f} ns, RBL lag {result.rbl_lag_ns:.4f} ns, WLEN {result.wlen_ns:.4f} ns, "
         f"rising in {result.wlen_rise_ns:.4f} ns")
    note("timing slice edges after the clock, in ns: " + ", ".join(
        f"{field.name} {getattr(result.timing, field.name):.4f}" for field in dataclasses.fields(result.timing)))

    timing = result.timing
    if min(timing.write_pch_fall, timing.write_wden_fall) < timing.write_wlen_fall:
        raise MarginError(f"write 2: precharge resumes {timing.write_pch_fall:.4g} ns and WDEN falls "
                          f"{timing.write_wden_fall:.4g} ns after the clock, before WLEN falls at "
                          f"{timing.write_wlen_fall:.4g} ns, so there is no release order for the bisection "
                          f"slice to follow (overlap {result.overlap_ns:.4g} ns)")
    return result


def timing_slice(mode, cells, paths, extra=()):
    """The timing slice's plan, waveform and figures."""
    plan, wave = run_timing(mode, cells, paths, extra)
    return plan, wave, timing_result(mode, cells, plan, wave)


def write_margin(mode_name, settle=False):
    """Run the bench and return its figures by name."""
    if mode_name not in decks.MODES:
        raise MarginError(f"the mode is one of {', '.join(decks.MODES)}, not {mode_name}")
    mode = decks.MODES[mode_name]
    folder, header, netlist_path = environment()
    cells = netlist.parse(netlist_path.read_text())
    paths = (folder, header, netlist_path)

    _, _, result = timing_slice(mode, cells, paths)
    hint = first_guess(mode.name) * result.wlen_rise_ns
    critical, _, runs = critical_widths(mode, result, cells, paths, settle, hint)

    name = "tcrit" if settle else "tcrit_raw"
    _, longest = worst.worst_polarity(critical)
    figures = {"pulse_ns": result.pulse_ns, "pulse_first_ns": result.first_pulse_ns,
               "overlap_ns": result.overlap_ns, "rbl_lag_ns": result.rbl_lag_ns, f"{name}_ns": longest,
               f"{name}_write0_ns": critical["write0"], f"{name}_write1_ns": critical["write1"]}
    note(f"{runs + 1} ngspice runs, {cpu_seconds():.1f} s of CPU")
    return figures


def report(figures, result_path=None, error=None):
    """Print the figures for signoff, and keep them, or the error, where MARGIN_RESULT asks."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if result_path:
        Path(result_path).write_text(json.dumps({"error": error} if error else figures, indent=1) + "\n")
