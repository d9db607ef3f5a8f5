"""The model bench: block runs give the parameters, the model runs with them, and its read access is held
against the whole macro's read access on the same netlist, in each mode at the corner that signoff gives."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from margin import MarginError, bench, decks, netlist, worst

from . import blocks, macro

HERE = Path(__file__).resolve().parent
MODES = {"1v2": 0, "0v9": 1}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


def parameters(mode, cells, paths):
    """The model's parameters of one mode, by the names of its parameter file."""
    slice_figures, result = blocks.timing(mode, cells, paths)
    reads = [blocks.sense(mode, cells, result, slice_figures, one, paths) for one in (False, True)]
    development = slice_figures.sense_enable_ns - slice_figures.wordline_ns
    slowest = blocks.slowest(reads, development)
    bench.note(f"{mode.name}: reading {int(slowest.one)} resolves last, {slowest.resolve_ns(development):.4f} ns "
               f"after SAE")

    hint = bench.first_guess(mode.name) * result.wlen_rise_ns
    critical, _, _ = bench.critical_widths(mode, result, cells, paths, False, hint)
    _, tcrit_raw = worst.worst_polarity(critical)

    values = {"wlen_ns": slice_figures.wlen_ns, "wordline_ns": slice_figures.wordline_ns,
              "sense_enable_ns": slice_figures.sense_enable_ns, "bitline_slew_v_per_ns": slowest.slew_v_per_ns,
              "sense_ns": slowest.sense_ns, "regeneration_ns": slowest.regeneration_ns,
              "write_wordline_ns": slice_figures.write_wordline_ns,
              "replica_wordline_ns": slice_figures.replica_wordline_ns,
              "replica_flip_ns": slice_figures.replica_flip_ns, "loop_ns": slice_figures.loop_ns,
              "tcrit_raw_ns": tcrit_raw}
    return {f"{name}_{mode.name}": value for name, value in values.items()}


def write_parameters(path, values):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED")
    sample = f"seed {seed}" if seed else "the nominal sample"
    lines = [f"# written by python3 -m model at corner {corner}, {sample}, from its block runs"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(params, folder, mode):
    """The model read in Icarus, with the reads of the whole-macro run; its printed figures by name."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MarginError(f"{tool} is not installed")
    binary = folder / "access_tb.vvp"
    sources = [str(HERE / "access_tb.sv"), str(HERE / "welltimed_sram.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if built.returncode:
        raise MarginError(f"iverilog failed: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+mode={mode}"],
                          capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"model_{mode}.log").write_text(log)
    if done.returncode:
        raise MarginError(f"the model run in mode {mode} exited with {done.returncode}: {log.strip()[-400:]}")
    return figures_of(log, mode)


def figures_of(log, mode):
    if "FATAL" in log or "$finish called" not in log:
        raise MarginError(f"the model run in mode {mode} failed: {log.strip()[-400:]}")
    figures = {}
    for line in log.splitlines():
        if found := FIGURE.match(line.strip()):
            figures[found.group(1)] = float(found.group(2))
    for name in ("access_ns", "pulse_ns", "pulse_margin", "differential_mv"):
        if name not in figures:
            raise MarginError(f"the model run in mode {mode} printed no {name}")
    return figures


def run():
    folder, header, netlist_path = bench.environment()
    cells = netlist.parse(netlist_path.read_text())
    values = {}
    for name in MODES:
        values.update(parameters(decks.MODES[name], cells, (folder / name, header, netlist_path)))
    params = folder / "model.params"
    write_parameters(params, values)

    figures = {}
    for name, index in MODES.items():
        model = simulate(params, folder, index)
        before = bench.cpu_seconds()
        transistors, reads = macro.access(name, (folder / name, header, netlist_path), bench.note)
        bench.note(f"{name}: whole-macro read access {transistors:.4f} ns, {bench.cpu_seconds() - before:.1f} s of "
                   f"CPU; model {model['access_ns']:.4f} ns")
        figures[f"access_error_{name}_pct"] = 100 * abs(model["access_ns"] - transistors) / transistors
        figures[f"model_access_{name}_ns"] = model["access_ns"]
        figures[f"macro_access_{name}_ns"] = transistors
        for read, delay in reads.items():
            figures[f"macro_{read}_read_{name}_ns"] = delay
        figures[f"model_pulse_{name}_ns"] = model["pulse_ns"]
        figures[f"model_pulse_margin_{name}"] = model["pulse_margin"]
        figures[f"model_differential_{name}_mv"] = model["differential_mv"]
    bench.note(f"{bench.cpu_seconds():.1f} s of CPU in ngspice")
    return figures
