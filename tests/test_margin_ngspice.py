import os
import time

import pytest

from margin import ngspice, waveform

NAMES = ["v(vdd)", "v(wl)"]
GOOD = "time v(vdd) v(wl)\n 0.0e+00 1.2 0.0\n 1.0e-09 1.2 1.2\n 2.0e-09 1.2 0.0\n"


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """A stand-in for ngspice that prints a log, writes out.txt or not, and exits with a code."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def make(log="ngspice-45 done", code=0, writes=True):
        script = bin_dir / "ngspice"
        body = f"cat <<'LOG'\n{log}\nLOG\n"
        if writes:
            body += f"cat > out.txt <<'WAVE'\n{GOOD}WAVE\n"
        script.write_text(f"#!/bin/sh\n{body}exit {code}\n")
        script.chmod(0o755)
    return make


def run(folder):
    started, _ = ngspice.run(folder, "trial_01", "title\n.end\n", ["out.txt"])
    return waveform.read(folder / "out.txt", NAMES, started, 2e-9)


def test_a_clean_run_reads(tmp_path, simulator):
    simulator()
    assert run(tmp_path / "run").time[-1] == pytest.approx(2e-9)


def test_a_stale_output_is_removed_so_a_silent_run_fails(tmp_path, simulator):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text(GOOD)
    old = time.time() - 3600
    os.utime(folder / "out.txt", (old, old))
    simulator(writes=False)
    with pytest.raises(waveform.WaveformError, match="missing"):
        run(folder)


@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node xfar.q",
    "Error on line 12 : vwlen wlen_src 0 pwl ( ... )",
    "2 : condition met: stop  after 5000\ntran simulation interrupted",
    "Warning : IC on non-existent node - xctl.act, ignored",
    "Warning: Transient op started",
    "Warning: singular matrix:  check node xctl.start_b\nWarning: source stepping failed",
])
def test_fatal_log_lines_fail(tmp_path, simulator, log):
    simulator(log=log)
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path / "run")


def test_a_nonzero_exit_fails(tmp_path, simulator):
    simulator(code=1)
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        run(tmp_path / "run")


def test_redefined_subcircuits_are_not_fatal(tmp_path, simulator):
    simulator(log="Warning: redefinition of .subckt inv, ignored\nngspice-45 done")
    run(tmp_path / "run")


def test_the_control_block_saves_limits_and_writes():
    text = ngspice.control(["v(wl)", "v(bl)"], "trial.txt", 7.5, 0.1, 5000)
    assert "save v(wl) v(bl)" in text
    assert "stop after 5000" in text
    assert "tran 0.1n 7.5n 0 0.1n" in text
    assert "wrdata trial.txt v(wl) v(bl)" in text


def test_a_singular_first_attempt_that_gmin_stepping_mends_reads(tmp_path, simulator):
    simulator(log="Warning: singular matrix:  check node xctl.start_b\nNote: Starting dynamic gmin stepping\n"
                  "Note: Dynamic gmin stepping completed\nngspice-45 done")
    assert run(tmp_path / "run").time[-1] == pytest.approx(2e-9)
