import os
import shutil
import time
from pathlib import Path

import pytest

from margin import waveform

CASES = Path(__file__).parent / "cases"
NAMES = ["v(vdd)", "v(wl)"]


def copy(name, folder):
    target = folder / name
    shutil.copy(CASES / name, target)
    return target


def test_a_good_waveform_reads(tmp_path):
    wave = waveform.read(copy("good.txt", tmp_path), NAMES, 0, 2e-9)
    assert wave.width("v(wl)", 0.6, 0) == pytest.approx(1.0e-9, rel=1e-3)


def test_a_garbled_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="not numbers"):
        waveform.read(copy("garbled.txt", tmp_path), NAMES, 0, 2e-9)


def test_a_truncated_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="truncated"):
        waveform.read(copy("truncated.txt", tmp_path), NAMES, 0, 2e-9)


def test_a_waveform_with_a_short_line_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="values"):
        waveform.read(copy("short_line.txt", tmp_path), NAMES, 0, 2e-9)


def test_a_stale_waveform_fails(tmp_path):
    path = copy("good.txt", tmp_path)
    old = time.time() - 3600
    os.utime(path, (old, old))
    with pytest.raises(waveform.WaveformError, match="stale"):
        waveform.read(path, NAMES, time.time(), 2e-9)


def test_a_missing_waveform_fails_beside_a_stale_one(tmp_path):
    copy("good.txt", tmp_path)
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read(tmp_path / "trial_02.txt", NAMES, time.time(), 2e-9)


def test_other_columns_fail(tmp_path):
    with pytest.raises(waveform.WaveformError, match="columns"):
        waveform.read(copy("good.txt", tmp_path), ["v(vdd)", "v(bl)"], 0, 2e-9)


def test_a_pulse_that_never_falls_fails(tmp_path):
    wave = waveform.read(copy("good.txt", tmp_path), NAMES, 0, 2e-9)
    with pytest.raises(waveform.WaveformError, match="never fell"):
        wave.width("v(wl)", 0.6, 0, before=1.2e-9)


def test_the_last_point_can_be_asked_for_in_ns(tmp_path):
    wave = waveform.read(copy("good.txt", tmp_path), NAMES, 0, 2e-9)
    last = wave.time[-1] / 1e-9
    assert wave.at("v(wl)", last * 1e-9) == pytest.approx(0.0)
    with pytest.raises(waveform.WaveformError, match="outside the run"):
        wave.at("v(wl)", 2.1e-9)
