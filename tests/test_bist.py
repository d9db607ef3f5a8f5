import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def figure(root, script, name, **env):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env)
    result = subprocess.run(["sh", str(root / script)], cwd=root, capture_output=True, text=True,
                            timeout=120, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return int(values[0])


def patched(tmp_path, source, patch):
    copy = tmp_path / source
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / source, copy)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / patch)], check=True)
    return copy


def test_march_passes_on_the_model_in_both_modes():
    assert figure(ROOT, "tb/bist.sh", "failures") == 0


def test_stuck_bit_in_the_model_fails_the_bench(tmp_path):
    model = patched(tmp_path, "model/welltimed_sram.sv", "tests/cases/model_stuck_bit.patch")
    assert figure(ROOT, "tb/bist.sh", "failures", MODEL=str(model)) > 0


def test_skipped_march_element_fails_the_bench(tmp_path):
    patched(tmp_path, "rtl/march_bist.sv", "tests/faults/march_element_skipped.patch")
    shutil.copytree(ROOT / "tb", tmp_path / "tb")
    (tmp_path / "model").symlink_to(ROOT / "model")
    assert figure(tmp_path, "tb/bist.sh", "failures") > 0


def test_reset_leaves_no_output_unknown():
    assert figure(ROOT, "tb/bist_reset.sh", "unknown_outputs") == 0
