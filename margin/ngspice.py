"""One ngspice batch run of a deck that writes its own waveform file."""

import re
import subprocess
import time
from pathlib import Path

from . import MarginError


class SimulationError(MarginError):
    """An ngspice run whose results are worthless."""


# a failed operating point falls back to a transient one, which leaves the latches undefined. A
# singular matrix in the first operating-point attempt is not fatal when a stepping then converges,
# and when every stepping fails the last one says so.
FATAL = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|condition met: stop|IC on non-existent node|no such vector|cannot open|unable to open"
                   r"|is not a valid|undefined parameter|too (few|many) parameters"
                   r"|source stepping failed|transient op started).*$")


def control(saved, output, stop_ns, step_ns, limit):
    """The .control block: save only the named vectors, run the transient, write them all to output.

    A run that crawls is ended after limit time points, and its log then says so.
    """
    vectors = " ".join(saved)
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"stop after {limit}",
        f"tran {step_ns:.6g}n {stop_ns:.10g}n 0 {step_ns:.6g}n",
        f"wrdata {output} {vectors}",
        "quit 0",
        ".endc",
    ])


def run(folder, name, text, outputs):
    """Write folder/name.sp afresh, run it, and return the start time and the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    for path in (deck, log, *(folder / output for output in outputs)):
        path.unlink(missing_ok=True)

    # file times come from the kernel's coarse clock, which can lag time.time() by a tick
    started = time.time() - 0.05
    deck.write_text(text)
    with open(log, "wb") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    check(report, done.returncode, log)
    return started, report


def check(report, code, log):
    """Raise on a non-zero exit, a step limit reached, or any line of the log that voids the run."""
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}; see {log}")
    if found := FATAL.search(report):
        line = found.group(0).strip()
        if "stop" in line.lower() or "interrupted" in line.lower():
            raise SimulationError(f"ngspice reached its limit of time points, taken as a time-out; see {log}")
        raise SimulationError(f"ngspice: {line[:160]}; see {log}")
