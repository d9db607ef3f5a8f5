import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(script, *args, env=None):
    result = subprocess.run([sys.executable, str(LAYOUT / script), *map(str, args)],
                            capture_output=True, text=True, timeout=60, env=env)
    return result.returncode, result.stdout


def tie(x, y):
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.2, y - 0.2, x + 1.2, y + 1.2)],
            CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def with_nplus(shapes, *boxes):
    shapes[ACTIV] = shapes.get(ACTIV, []) + list(boxes)
    return shapes


def lines(layer, width, length, space):
    return {layer: [(0, 0, width, length), (width + space, 0, 2 * width + space, length)]}


# latch-up rule LU.b

@pytest.mark.parametrize("area", [(6, 0, 7, 1), (14, 14, 15, 15)])
def test_lub_passes_an_area_near_its_tie(tmp_path, area):
    code, out = run("lub.py", draw(tmp_path / "near.gds", with_nplus(tie(0, 0), area)))
    assert code == 0
    assert out.splitlines()[-1] == "LU.b: PASS cell=TOP n_areas=1 ties=1"


def test_lub_refuses_an_area_far_from_its_tie(tmp_path):
    code, out = run("lub.py", draw(tmp_path / "far.gds", with_nplus(tie(0, 0), (26, 0, 27, 1))))
    assert code == 1
    assert "box (26.000, 0.000) (27.000, 1.000) um" in out
    assert out.splitlines()[-1].startswith("LU.b: FAIL cell=TOP n_areas=1 ties=1")


def test_lub_measures_the_diagonal(tmp_path):
    code, out = run("lub.py", draw(tmp_path / "diagonal.gds", with_nplus(tie(0, 0), (16, 16, 17, 17))))
    assert code == 1, out


def test_lub_refuses_the_far_part_of_a_long_area(tmp_path):
    code, out = run("lub.py", draw(tmp_path / "strip.gds", with_nplus(tie(0, 0), (2, 0, 30, 1))))
    assert code == 1
    assert "(30.000, 1.000) um" in out


def test_lub_needs_a_contact_on_the_tie(tmp_path):
    shapes = with_nplus(tie(0, 0), (6, 0, 7, 1))
    del shapes[CONT]
    code, out = run("lub.py", draw(tmp_path / "bare.gds", shapes))
    assert code == 1
    assert "ties=0" in out


def test_lub_ignores_active_in_nwell(tmp_path):
    shapes = with_nplus(tie(0, 0), (6, 0, 7, 1), (46, 0, 47, 1))
    shapes[NWELL] = [(45, -1, 48, 2)]
    code, out = run("lub.py", draw(tmp_path / "nwell.gds", shapes))
    assert code == 0
    assert "n_areas=1" in out


@pytest.mark.parametrize("shapes", [{}, {METAL1: [(0, 0, 1, 1)]}, tie(0, 0)])
def test_lub_refuses_a_layout_without_nplus(tmp_path, shapes):
    code, out = run("lub.py", draw(tmp_path / "empty.gds", shapes))
    assert code == 2
    assert "nothing checked" in out


# wide-metal spacing

def test_wide_refuses_wide_metal2_lines_at_normal_space(tmp_path):
    code, out = run("wide_metal.py", draw(tmp_path / "m2.gds", lines(METAL2, 0.4, 2, 0.22)))
    assert code == 1
    assert "WIDE: M2.e Metal2 space 0.220 um" in out
    assert "box (0.400, 0.000) (0.620, 2.000) um" in out
    assert out.splitlines()[-1].startswith("WIDE: FAIL cell=TOP")


@pytest.mark.parametrize("name, shapes", [
    ("wide_spaced", lines(METAL2, 0.4, 2, 0.25)),
    ("narrow", lines(METAL2, 0.3, 2, 0.22)),
    ("exact_width", lines(METAL2, 0.39, 2, 0.22)),
    ("short_run", lines(METAL2, 0.4, 1, 0.22)),
    ("metal1_spaced", lines(METAL1, 0.4, 2, 0.22)),
    ("metal3_spaced", lines(METAL3, 10.5, 12, 0.6)),
    ("metal3_short", lines(METAL3, 10.5, 10, 0.5)),
    ("topmetal2_spaced", lines(TOPMETAL2, 6, 60, 5)),
    ("topmetal2_short", lines(TOPMETAL2, 6, 50, 4)),
    ("topmetal2_narrow", lines(TOPMETAL2, 5, 60, 4)),
])
def test_wide_passes(tmp_path, name, shapes):
    code, out = run("wide_metal.py", draw(tmp_path / f"{name}.gds", shapes))
    assert code == 0, out
    assert out.splitlines()[-1].startswith("WIDE: PASS cell=TOP")


@pytest.mark.parametrize("name, shapes, rule", [
    ("metal1", lines(METAL1, 0.4, 2, 0.2), "M1.e"),
    ("metal3", lines(METAL3, 10.5, 12, 0.5), "M3.f"),
    ("topmetal2", lines(TOPMETAL2, 6, 60, 4), "TM2.bR"),
    ("narrow_beside_wide", {METAL2: [(0, 0, 0.4, 10), (0.62, 0, 0.82, 1.2)]}, "M2.e"),
])
def test_wide_refuses(tmp_path, name, shapes, rule):
    code, out = run("wide_metal.py", draw(tmp_path / f"{name}.gds", shapes))
    assert code == 1
    assert f"WIDE: {rule} " in out


def test_wide_refuses_a_layout_without_metal(tmp_path):
    code, out = run("wide_metal.py", draw(tmp_path / "empty.gds", {ACTIV: [(0, 0, 1, 1)]}))
    assert code == 2
    assert "nothing checked" in out


# unreadable input

@pytest.mark.parametrize("script", ["lub.py", "wide_metal.py"])
def test_missing_and_garbage_files_are_errors(tmp_path, script):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    assert run(script, tmp_path / "missing.gds")[0] == 2
    assert run(script, garbage)[0] == 2


@pytest.mark.parametrize("script", ["lub.py", "wide_metal.py"])
def test_unknown_cell_is_an_error(tmp_path, script):
    path = draw(tmp_path / "cell.gds", with_nplus(tie(0, 0), (6, 0, 7, 1)) | lines(METAL2, 0.4, 2, 0.25))
    code, out = run(script, path, "--cell", "OTHER")
    assert code == 2
    assert "no cell OTHER" in out


@pytest.mark.parametrize("script", ["lub.py", "wide_metal.py"])
def test_missing_kit_is_an_error(tmp_path, script):
    path = draw(tmp_path / "kit.gds", with_nplus(tie(0, 0), (6, 0, 7, 1)) | lines(METAL2, 0.4, 2, 0.25))
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    code, out = run(script, path, env=env)
    assert code == 2
    assert "PDK_ROOT is not set" in out
