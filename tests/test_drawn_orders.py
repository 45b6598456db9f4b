"""Matching checks of the filter and bias layout scripts on patched copies"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run_copy(tmp_path, script, old, new):
    folder = tmp_path / "layout"
    folder.mkdir()
    shutil.copy(LAYOUT / "mp_core.py", folder)
    text = (LAYOUT / script).read_text()
    if old:
        assert old in text, f"{old} is not in {script}"
        text = text.replace(old, new)
    (folder / script).write_text(text)
    result = subprocess.run([PYTHON, str(folder / script)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("script", ["mp_lpf.py", "mp_bias.py"])
def test_script_as_committed(tmp_path, script):
    assert run_copy(tmp_path, script, "", "").returncode == 0


def test_resistor_off_centre(tmp_path):
    result = run_copy(tmp_path, "mp_lpf.py", 'RESISTOR_ORDER = ["D", "R1", "D"]', 'RESISTOR_ORDER = ["R1", "D", "D"]')
    assert result.returncode != 0
    assert "not between two dummies" in result.stderr


def test_nmos_mirror_not_centroid(tmp_path):
    result = run_copy(tmp_path, "mp_bias.py", 'N_ORDER = ["D", "B", "A", "A", "B", "C", "D"]',
                      'N_ORDER = ["D", "A", "A", "B", "B", "C", "D"]')
    assert result.returncode != 0
    assert "not common-centroid" in result.stderr


def test_pmos_mirror_not_centroid(tmp_path):
    result = run_copy(tmp_path, "mp_bias.py", 'P_ORDER = ["D", "A", "A", "B", "B", "A", "A", "D"]',
                      'P_ORDER = ["D", "A", "B", "A", "B", "A", "A", "D"]')
    assert result.returncode != 0
    assert "not common-centroid" in result.stderr
