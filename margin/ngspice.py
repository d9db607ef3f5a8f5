"""One ngspice batch run of a deck that writes its own waveform file."""

import re
import subprocess
import time
from pathlib import Path

from . import MarginError


class SimulationError(MarginError):
    """An ngspice run whose results are worthless."""


# stop after N counts accepted time points, so a run that crawls ends by count
STEP_LIMIT = 40000

FATAL = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|simulation interrupted"
                   r"|condition met: stop|IC on non-existent node|no such vector|cannot open|"
                   r"unable to open|is not a valid|undefined parameter|too (few|many) parameters).*$")


def control(saved, output, stop_ns, step_ns):
    """The .control block: save only the named vectors, run the transient, write them all to output."""
    vectors = " ".join(saved)
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"stop after {STEP_LIMIT}",
        f"tran {step_ns:.6g}n {stop_ns:.6g}n",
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
            raise SimulationError(f"ngspice reached the limit of {STEP_LIMIT} time points, taken as a time-out; see {log}")
        raise SimulationError(f"ngspice: {line[:160]}; see {log}")
