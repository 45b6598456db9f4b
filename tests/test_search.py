"""Tests of the zero-charge search: brackets, third runs, dead zones and settled runs"""

import os
import sys

import numpy as np
import pytest

from mimic import measure, skew
from mimic.bench import FIRST_EDGE, PERIOD, BenchError

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import make_cases  # noqa: E402

CURRENT = 25e-6


# crossing between the two points that straddle it
def test_bracketed_crossing_order_of_points():
    # a curved charge: a straight line through all three points would cross at -3.33 ps
    skews = [-30e-12, -10e-12, 10e-12]
    charges = [-500e-18, -50e-18, 200e-18]
    forward, pair = measure.bracketed_crossing(skews, charges)
    assert forward == pytest.approx(-6e-12, abs=1e-16)
    assert sorted(pair) == [1, 2]
    backward, pair = measure.bracketed_crossing(skews[::-1], charges[::-1])
    assert backward == pytest.approx(-6e-12, abs=1e-16)
    assert sorted(pair) == [0, 1]


def test_unbracketed_crossing_fails():
    assert not measure.brackets([-10e-12, 10e-12], [-300e-18, -100e-18])
    with pytest.raises(measure.MeasureError):
        measure.bracketed_crossing([-10e-12, 10e-12], [-300e-18, -100e-18])


def test_falling_or_folded_charge_fails():
    with pytest.raises(measure.MeasureError):
        measure.bracketed_crossing([-10e-12, 10e-12], [250e-18, -250e-18])
    with pytest.raises(measure.MeasureError):
        measure.bracketed_crossing([-20e-12, -10e-12, 0.0, 10e-12], [-1e-16, 1e-16, -1e-16, 1e-16])


def test_zero_charge_point_brackets():
    crossing, _ = measure.bracketed_crossing([-10e-12, 10e-12], [0.0, 500e-18])
    assert crossing == pytest.approx(-10e-12)


# the search on a pump with a known charge curve
def pump(offset, dead=0.0, gain=1.0, saturate=None):
    """Net charge per cycle of a pump with an offset, a dead zone of the given width around it
    and a gain error, optionally clipped at a saturating charge."""
    def charge(at):
        shifted = at - offset
        value = gain * CURRENT * np.sign(shifted) * max(abs(shifted) - dead / 2, 0.0)
        if saturate is not None:
            value = min(value, saturate)
        return value
    return charge


@pytest.fixture
def runs(monkeypatch):
    """Replace the transistor runs by a charge curve; record the skews run."""
    done = []

    def install(curve):
        def fake(skews, tag, settled=True, probes=()):
            done.append((tag, list(skews), settled))
            return np.array([curve(at) for at in skews]), [tag] * len(skews)
        monkeypatch.setattr(skew, "charges", fake)
        monkeypatch.setenv("SIGNOFF_RANGE_100U", "0")
        return done
    return install


@pytest.mark.parametrize("offset", [-4e-12, 7e-12])
def test_centred_search_of_each_sign(runs, offset):
    done = runs(pump(offset, gain=1.2))
    crossing, slope, _ = skew.zero_skew()
    assert crossing == pytest.approx(offset, abs=1e-16)
    assert slope == pytest.approx(20.0, abs=1e-6)
    assert [tag for tag, _, _ in done] == ["skew_coarse", "skew_fine"]
    assert done[1][1] == pytest.approx([offset - 10e-12, offset + 10e-12])
    assert done[0][2] is False and done[1][2] is True


def test_partial_dead_zone_reads_a_low_slope(runs):
    # 8 ps without charge inside +-10 ps: 12 ps of charge over 20 ps, a slope 40 % low
    runs(pump(0.0, dead=8e-12))
    crossing, slope, _ = skew.zero_skew()
    assert crossing == pytest.approx(0.0, abs=1e-16)
    assert slope == pytest.approx(-40.0, abs=1e-6)


def test_steep_slope_reads_high(runs):
    runs(pump(2e-12, gain=1.35))
    _, slope, _ = skew.zero_skew()
    assert slope == pytest.approx(35.0, abs=1e-6)


def test_unbracketed_pass_makes_a_third_run(runs):
    # one settled pass either side of zero skew; the crossing lies beyond it
    done = runs(pump(16e-12))
    crossing, slope, _ = skew.zero_skew(centred=False)
    assert crossing == pytest.approx(16e-12, abs=1e-16)
    assert [tag for tag, _, _ in done] == ["skew_fine", "skew_fine_third"]
    assert done[1][1][0] == pytest.approx(26e-12)
    assert slope == pytest.approx(0.0, abs=1e-6)


def test_third_run_that_does_not_bracket_fails(runs):
    # the charge bends over below zero, so the third run stays short of the crossing
    done = runs(pump(16e-12, saturate=-30e-18))
    with pytest.raises(BenchError):
        skew.zero_skew(centred=False)
    assert len(done) == 2


def test_charge_that_falls_with_skew_fails(runs):
    runs(pump(0.0, gain=-1.0))
    with pytest.raises(measure.MeasureError):
        skew.zero_skew(centred=False)


# settled runs: ngspice goes on past six cycles where the last two differ
def write_run(path, values):
    """A raw file of a loaded run holding one charge per whole cycle, as a pulse mid-cycle."""
    cycles = len(values)
    start = FIRST_EDGE + PERIOD / 2
    times, current = [0.0], [0.0]
    for k, value in enumerate(values):
        middle = start + (k + 0.5) * PERIOD
        width = 100e-12
        times += [middle - width / 2, middle - width / 2 + 1e-12, middle + width / 2 - 1e-12,
                  middle + width / 2]
        level = value / (width - 1e-12)
        current += [0.0, level, level, 0.0]
    times.append(skew.stop_time(cycles))
    current.append(0.0)
    names = ["time", "ipump", "v(vctrl)", "v(xdut.x)", "v(xdut.dn)", "v(xdut.xcore.iup1)"]
    flat = np.full(len(times), 0.4)
    make_cases.write_binary(str(path), names, [np.array(times), np.array(current), flat, flat, flat, flat],
                            plotname="Transient Analysis")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Replace ngspice by files of given per-cycle charges, one list per skew."""
    decks = []

    def install(per_skew):
        def fake(name, text):
            decks.append(text)
            for index, values in enumerate(per_skew):
                write_run(tmp_path / f"{name}_{index}.raw", values)
        monkeypatch.setattr(skew.sim, "run", fake)
        for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                            ("NETLIST", tmp_path / "cells.spice")):
            monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
        return decks
    return install


def test_settled_runs_of_six_and_ten_cycles(fake_ngspice):
    settled = [-0.40e-15, -0.33e-15, -0.31e-15, -0.300e-15, -0.298e-15, -0.297e-15]
    extended = [0.10e-15, 0.30e-15, 0.36e-15, 0.37e-15, 0.345e-15, 0.33e-15, 0.321e-15, 0.317e-15,
                0.315e-15, 0.3148e-15]
    decks = fake_ngspice([settled, extended])
    means, _ = skew.charges([-10e-12, 10e-12], "pass")
    assert means == pytest.approx([-0.2975e-15, 0.3149e-15], abs=1e-21)
    assert "stop when time >" in decks[0] and "resume" in decks[0]


def test_unsettled_ten_cycle_run_fails(fake_ngspice):
    drifting = [0.1e-15 * k for k in range(10)]
    fake_ngspice([drifting])
    with pytest.raises(BenchError, match="not in periodic steady state"):
        skew.charges([10e-12], "pass")


def test_unsettled_six_cycle_run_fails(fake_ngspice):
    # a run that stopped at six cycles although its last two differ
    fake_ngspice([[0.1e-15, 0.2e-15, 0.25e-15, 0.28e-15, 0.30e-15, 0.33e-15]])
    with pytest.raises(BenchError, match="not in periodic steady state"):
        skew.charges([10e-12], "pass")


def test_run_of_another_length_fails(fake_ngspice):
    fake_ngspice([[0.3e-15] * 8])
    with pytest.raises(BenchError, match="holds 8 cycles"):
        skew.charges([10e-12], "pass")


def test_unsettled_pass_takes_six_cycles_without_a_check(fake_ngspice):
    decks = fake_ngspice([[0.1e-15, 0.2e-15, 0.3e-15, 0.4e-15, 0.5e-15, 0.6e-15]])
    means, _ = skew.charges([10e-12], "coarse", settled=False)
    assert means[0] == pytest.approx(0.55e-15, abs=1e-21)
    assert "resume" not in decks[0]
