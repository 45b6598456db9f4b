"""Tests of the core layout's matching checks"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "mp_core.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def draw(folder, replacements=()):
    """Run a copy of the core script in its own folder, with text replacements, and return the result."""
    text = SCRIPT.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} is not in the script exactly once"
        text = text.replace(old, new)
    (folder / "layout").mkdir()
    (folder / "layout" / "mp_core.py").write_text(text)
    print(f"drawing a copy in {folder}")
    return subprocess.run([PYTHON, "layout/mp_core.py"], cwd=folder, capture_output=True, text=True)


def swap(first, second):
    """Wire the drains of two units' columns the other way round, leaving the placement list alone."""
    old = 'def drain_of(name, side):\n'
    new = old + f'    name = {{"{first}": "{second}", "{second}": "{first}"}}.get(name, name)\n'
    return [(old, new)]


pytestmark = pytest.mark.skipif(shutil.which(PYTHON) is None, reason="no Python with KLayout")


# the script as committed
def test_drawn_core_passes_its_checks(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "25 uA" in result.stdout and "100 uA" in result.stdout
    assert "input pair" in result.stdout


# two main units exchanged: the order check names the row
def test_swapped_main_units_fail(tmp_path):
    result = draw(tmp_path, swap("M1", "M3"))
    assert result.returncode != 0
    assert "row" in result.stderr and "drawn" in result.stderr
    assert "M3 M1" in result.stderr


# a main unit exchanged with a replica unit
def test_swapped_main_and_replica_fail(tmp_path):
    result = draw(tmp_path, swap("M1", "R2"))
    assert result.returncode != 0
    assert "row" in result.stderr


# one outer device of the pair with its gate on the other input
def test_pair_gate_on_the_wrong_input_fails(tmp_path):
    old = '("pmos", 20, 2, 4, "INP", "S1", "D1", {"well": "S1", "own": True}),'
    result = draw(tmp_path, [(old, old.replace('"INP"', '"INM"'))])
    assert result.returncode != 0
    assert "input pair" in result.stderr
