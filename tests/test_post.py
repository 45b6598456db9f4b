"""Tests of the hold and start-up post steps"""

import importlib.util
import os

import numpy as np
import pytest

from mimic import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")
_spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)

VDD = 1.2


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# largest drift from the first value
def test_largest_drift_of_each_sign():
    assert measure.largest_drift([0.30, 0.3004, 0.3010, 0.3007]) == pytest.approx(1.0e-3)
    assert measure.largest_drift([0.50, 0.4995, 0.4988]) == pytest.approx(1.2e-3)
    with pytest.raises(measure.MeasureError):
        measure.largest_drift([0.4])


# hold: worst start, absolute value
def test_hold_prints_worst_start(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.linspace(0, 10e-6, 51)
    for point, slope in (("0.30", 0.04e3), ("0.50", -0.15e3)):
        v = float(point) + slope * t
        make_cases.write_ascii(str(tmp_path / f"hold_{point}.raw"), ["time", "v(vctrl)"], [t, v])
    post.hold()
    assert figures(capsys.readouterr().out)["drift_mv"] == pytest.approx(1.5, rel=1e-3)


# start-up: REP before the release edge, settling after it
def write_startup(path, release, rep_offset, settle, asserted=None):
    """A start-up run released at a time; where asserted is given, RESET_B is high before it."""
    t = np.concatenate((np.linspace(0, release, 201), release + np.array([3e-12, 10e-12, 30e-12]),
                        np.linspace(release + 1e-9, release + 6e-6, 601)))
    reset = np.where(t <= release, 0.0, VDD * np.clip((t - release) / 30e-12, 0, 1))
    if asserted is not None:
        reset = np.where(t < asserted, VDD, reset)
    vctrl = np.full_like(t, 0.4)
    # a 30 mV kick at the edge that has decayed by the settling time
    kick = np.where(t > release, 30e-3, 0.0) * (t < release + settle)
    rep = vctrl + rep_offset + kick
    good = t >= release + settle
    vgp = np.where(good, 0.6, 0.2)
    names = ["time", "v(vctrl)", "v(xdut.rep)", "v(xdut.x)", "v(xdut.vgp)", "v(xdut.vbp)", "v(reset_b)"]
    make_cases.write_ascii(str(path), names, [t, vctrl, rep, vctrl, vgp, np.full_like(t, 0.6), reset])


def test_startup_worst_settling_and_release_offset(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for k, run in enumerate(post.STARTUP_RUNS):
        offset = -2.5e-3 if k == 3 else 0.5e-3
        settle = 2.0e-6 if k == 4 else 1.0e-6
        write_startup(tmp_path / f"startup_{'_'.join(run)}.raw", 1.5e-6 + k * 1e-6, offset, settle)
    post.startup()
    values = figures(capsys.readouterr().out)
    assert values["settle_us"] == pytest.approx(2.0, abs=0.02)
    assert values["rep_release_mv"] == pytest.approx(2.5, rel=1e-3)


def test_startup_unsettled_run_prints_its_length(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for run in post.STARTUP_RUNS:
        write_startup(tmp_path / f"startup_{'_'.join(run)}.raw", 1.5e-6, 0.0, 9e-6)
    post.startup()
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_startup_release_after_a_reset_during_operation(tmp_path, monkeypatch, capsys):
    # RESET_B high, then low from 0.1 us: the release is the last rising edge, not the first sample
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for k, run in enumerate(post.STARTUP_RUNS):
        write_startup(tmp_path / f"startup_{'_'.join(run)}.raw", 1.1e-6 + k * 1e-6, 1.5e-3 if k == 2 else 0.0,
                      1.2e-6, asserted=0.1e-6)
    post.startup()
    values = figures(capsys.readouterr().out)
    assert values["settle_us"] == pytest.approx(1.2, abs=0.02)
    assert values["rep_release_mv"] == pytest.approx(1.5, rel=1e-3)
