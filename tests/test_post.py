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


# start-up: REP before each release edge, settling after it until the next event
def write_startup(path, events):
    """A start-up run: events are (release, REP offset before it, settling time, next assertion
    or None); RESET_B is low from the start until the first release."""
    pieces, reset, rep, vgp = [], [], [], []
    start = 0.0
    for release, offset, settle, asserted in events:
        before = np.linspace(start, release, 101)
        after = np.linspace(release + 1e-9, asserted if asserted else release + 6e-6, 301)
        edge = release + np.array([3e-12, 10e-12, 30e-12])
        for part in (before, edge, after):
            pieces.append(part)
        reset += [np.zeros_like(before), VDD * edge / edge.max() * 0 + VDD * np.array([0.1, 0.33, 1.0]),
                  np.full_like(after, VDD)]
        kick = lambda times: 0.4 + np.where(times < release + settle, 30e-3, 0.0)
        rep += [0.4 + offset + 0 * before, kick(edge), kick(after)]
        vgp += [np.full_like(before, 0.2), np.full_like(edge, 0.2), np.where(after >= release + settle, 0.6, 0.2)]
        start = (asserted or 0) + 1e-9
    t = np.concatenate(pieces)
    reset, rep, vgp = (np.concatenate(values) for values in (reset, rep, vgp))
    vctrl = np.full_like(t, 0.4)
    names = ["time", "v(vctrl)", "v(xdut.rep)", "v(xdut.x)", "v(xdut.vgp)", "v(xdut.vbp)", "v(reset_b)"]
    make_cases.write_ascii(str(path), names, [t, vctrl, rep, vctrl, vgp, np.full_like(t, 0.6), reset])


def test_startup_worst_settling_and_release_offset(tmp_path, monkeypatch, capsys):
    # three releases a file, the second file's second release the slowest and its third the
    # furthest from VCTRL
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for point, slow, far in (("0.30", 1.0e-6, 0.5e-3), ("0.50", 2.0e-6, -2.5e-3)):
        write_startup(tmp_path / f"startup_{point}.raw",
                      [(1.5e-6, 0.5e-3, 1.0e-6, 7.6e-6), (8.6e-6, 0.2e-3, slow, 14.7e-6),
                       (24.7e-6, far, 1.2e-6, None)])
    post.startup()
    values = figures(capsys.readouterr().out)
    assert values["settle_us"] == pytest.approx(2.0, abs=0.02)
    assert values["rep_release_mv"] == pytest.approx(2.5, rel=1e-3)


def test_startup_unsettled_release_prints_its_window(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for point in ("0.30", "0.50"):
        write_startup(tmp_path / f"startup_{point}.raw", [(1.5e-6, 0.0, 9e-6, 7.6e-6), (8.6e-6, 0.0, 1e-6, None)])
    post.startup()
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(6.1, abs=0.01)


def test_startup_never_released_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.linspace(0, 5e-6, 50)
    zero = np.zeros_like(t)
    for point in ("0.30", "0.50"):
        make_cases.write_ascii(str(tmp_path / f"startup_{point}.raw"),
                               ["time", "v(vctrl)", "v(xdut.rep)", "v(xdut.x)", "v(xdut.vgp)", "v(xdut.vbp)",
                                "v(reset_b)"], [t, zero + 0.4, zero + 0.4, zero + 0.4, zero, zero, zero])
    with pytest.raises(post.BenchError):
        post.startup()
