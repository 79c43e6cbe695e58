"""Every drawn block keeps its diffusion and tap under an implant; the planted short implant is caught."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", sys.executable)
BLOCKS = sorted(p.stem for p in (ROOT / "layout").glob("mixer_*.py"))


def draw_and_check(layout_dir, block, gds):
    subprocess.run([PYTHON_EXE, str(layout_dir / f"{block}.py"), str(gds)], check=True, cwd=layout_dir.parent)
    return subprocess.run([PYTHON_EXE, str(layout_dir / "implant_cover.py"), str(gds)],
                          capture_output=True, text=True, cwd=layout_dir.parent)


def test_four_blocks_are_drawn():
    assert BLOCKS == ["mixer_bank", "mixer_gm", "mixer_lo_driver", "mixer_vcm"]


@pytest.mark.parametrize("block", BLOCKS)
def test_block_has_no_bare_diffusion(block, tmp_path):
    result = draw_and_check(ROOT / "layout", block, tmp_path / f"{block}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{block}.gds: 0 uncovered" in result.stdout


def test_planted_short_tie_implant_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests/faults/gm_tie_implant_short.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], check=True, cwd=tmp_path)
    result = draw_and_check(tmp_path / "layout", "mixer_gm", tmp_path / "mixer_gm.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "mixer_gm.gds: 2 uncovered" in result.stdout
    assert "(86.080, 48.265)" in result.stdout and "(106.530, 48.265)" in result.stdout


def test_unreadable_gds_fails(tmp_path):
    result = subprocess.run([PYTHON_EXE, str(ROOT / "layout/implant_cover.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2


def test_no_file_fails():
    result = subprocess.run([PYTHON_EXE, str(ROOT / "layout/implant_cover.py")], capture_output=True, text=True)
    assert result.returncode == 2
