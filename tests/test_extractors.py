"""Extractor tests on the synthetic cases in tests/cases"""

import os

import numpy as np
import pytest
from scipy.optimize import brentq

from mimic import measure, raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 6.25e-9
START = 3e-9 + PERIOD / 2
CYCLES = 3


def case(name):
    return raw.plot(os.path.join(CASES, name))


def spo_charges(tag):
    charges = []
    for label in ("m15", "p15"):
        plot = case(f"spo_{tag}_{label}.raw")
        charges.append(measure.charge_per_cycle(plot.scale, plot["i(vhold)"], START, PERIOD, CYCLES))
    return [-15e-12, 15e-12], charges


# net charge per cycle
def test_charge_per_cycle_known_value():
    skews, charges = spo_charges("plus")
    # I (skew - 5 ps) at 25 uA
    assert charges[0] == pytest.approx(25e-6 * (-20e-12), rel=1e-3)
    assert charges[1] == pytest.approx(25e-6 * (10e-12), rel=1e-3)


def test_charge_window_outside_data_fails():
    plot = case("spo_plus_p15.raw")
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(plot.scale, plot["i(vhold)"], START, PERIOD, 10)


# zero crossing of net charge over skew
@pytest.mark.parametrize("tag, offset", [("plus", 5e-12), ("minus", -5e-12)])
def test_zero_crossing_offset_of_each_sign(tag, offset):
    skews, charges = spo_charges(tag)
    crossing, slope = measure.zero_crossing(skews, charges)
    assert crossing == pytest.approx(offset, abs=0.05e-12)
    assert slope == pytest.approx(25e-6, rel=1e-3)


def test_zero_crossing_swapped_edges_fail():
    skews, charges = spo_charges("swapped")
    assert charges[0] > 0 > charges[1]
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing(skews, charges)


def test_zero_crossing_order_of_points():
    # three points off a straight line: the fit through all of them crosses at -3.33 ps in
    # either order, where a line through the first two given would not
    skews = [-30e-12, -10e-12, 10e-12]
    charges = [-500e-18, -50e-18, 200e-18]
    for order in (slice(None), slice(None, None, -1)):
        crossing, slope = measure.zero_crossing(skews[order], charges[order])
        assert crossing == pytest.approx(-10e-12 / 3, abs=1e-16)
        assert slope == pytest.approx(17.5e-6, rel=1e-9)


# gain from opposite skews (the function bench)
@pytest.mark.parametrize("label", ["c090", "c110"])
def test_gain_error_ignores_capacitance_and_offset(label):
    charges = {}
    for name in ("p", "m"):
        plot = case(f"function_{label}_{name}.raw")
        charges[name] = measure.charge_per_cycle(plot.scale, plot["ilpf"], START, PERIOD, CYCLES)
    error = measure.gain_error_pct(charges["p"], charges["m"], 1e-9, 100e-6)
    assert error == pytest.approx(-8.0, abs=0.05)
    # one skew alone carries the 10 ps offset: 1 % off at 1 ns
    alone = 100 * (charges["p"] / (1e-9 * 100e-6) - 1)
    assert alone == pytest.approx(100 * (0.92 * 0.99 - 1), abs=0.05)


def test_gain_error_factor_two_and_sign():
    assert measure.gain_error_pct(200e-15, -200e-15, 1e-9, 100e-6) == pytest.approx(100.0)
    assert measure.gain_error_pct(-100e-15, 100e-15, 1e-9, 100e-6) == pytest.approx(-200.0)


def test_slope_error_dead_zone():
    # no charge between -10 and +10 ps around the crossing: slope error -100 %
    assert measure.slope_error_pct(-10e-12, 0.0, 10e-12, 0.0, 25e-6) == pytest.approx(-100.0)
    assert measure.slope_error_pct(-10e-12, -250e-18, 10e-12, 250e-18, 25e-6) == pytest.approx(0.0)


# worst mismatch over the window
def test_worst_mismatch_at_low_end():
    plot = case("mismatch_low_end.raw")
    worst, where = measure.worst_mismatch(plot.scale, plot["iup"], plot["idn"], 0.30, 0.50)
    assert worst == pytest.approx(100 * 0.025 / 1.0125, rel=1e-4)
    assert where == pytest.approx(0.30)


def test_worst_mismatch_at_high_end_descending_sweep():
    plot = case("mismatch_high_end.raw")
    worst, where = measure.worst_mismatch(plot.scale, plot["iup"], plot["idn"], 0.30, 0.50)
    assert worst == pytest.approx(100 * 0.020 / 0.990, rel=1e-4)
    assert where == pytest.approx(0.50)


def test_mismatch_at_point_is_signed():
    plot = case("mismatch_high_end.raw")
    value = measure.mismatch_at(plot.scale, plot["iup"], plot["idn"], 0.40)
    assert value == pytest.approx(100 * -0.012 / 0.994, rel=1e-4)


def test_worst_mismatch_needs_whole_window():
    v = np.linspace(0.32, 0.50, 10)
    with pytest.raises(measure.MeasureError):
        measure.worst_mismatch(v, np.ones(10), np.ones(10), 0.30, 0.50)


# phase margin from loop gain
def test_phase_margin_two_pole_loop():
    plot = case("loop.raw")
    margin, crossover = measure.phase_margin(plot.scale, plot["loop"])

    def magnitude(f):
        s = 2j * np.pi * f
        return abs(1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))) - 1

    expected_f = brentq(magnitude, 1e5, 1e7)
    expected_pm = 180 - np.degrees(np.arctan(expected_f / 1e3) + np.arctan(expected_f / 2e6))
    assert crossover == pytest.approx(expected_f, rel=0.01)
    assert margin == pytest.approx(expected_pm, abs=0.5)


def test_phase_margin_positive_feedback_fails():
    plot = case("loop.raw")
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(plot.scale, -plot["loop"])


def test_phase_margin_no_crossing_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, 100 * np.ones_like(f, dtype=complex))


@pytest.mark.parametrize("margins", [(71.5, 64.2, 68.0), (68.0, 64.2, 71.5)])
def test_lowest_margin_in_either_order(margins):
    points = [(point, margin, 1e6 * margin) for point, margin in zip((0.30, 0.40, 0.50), margins)]
    assert measure.lowest_margin(points) == (0.40, 64.2, 64.2e6)
    assert measure.lowest_margin(reversed(points)) == (0.40, 64.2, 64.2e6)


@pytest.mark.parametrize("margins", [(58.0, 73.0), (73.0, 58.0)])
def test_lowest_margin_of_two_points_keeps_its_crossover(margins):
    points = [(0.30, margins[0], 20e6), (0.50, margins[1], 30e6)]
    point, margin, crossover = measure.lowest_margin(points)
    assert margin == 58.0
    assert (point, crossover) == ((0.30, 20e6) if margins[0] < margins[1] else (0.50, 30e6))


def test_lowest_margin_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.lowest_margin([])


# ripple, start-up and acquisition
def test_peak_to_peak_of_sine():
    t = np.linspace(0, 20e-9, 2001)
    v = 0.4 + 1.5e-3 * np.sin(2 * np.pi * t / PERIOD)
    assert measure.peak_to_peak(t, v, 5e-9, 5e-9 + PERIOD) == pytest.approx(3e-3, rel=1e-3)


def test_settle_time_and_unsettled():
    t = np.linspace(0, 10e-6, 1001)
    good = t > 3.5e-6
    assert measure.settle_time(t, good, 1e-6) == pytest.approx(2.5e-6, abs=0.02e-6)
    assert measure.settle_time(t, t < 3e-6, 1e-6) is None


def test_first_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 0.4])
    assert measure.first_crossing(t, v, 0.3) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, v, 0.5)


# raw files that must fail
@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw", "garbled_header.raw"])
def test_truncated_raw_fails(name):
    with pytest.raises(raw.RawError):
        raw.read(os.path.join(CASES, name))


def test_missing_raw_and_vector_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(str(tmp_path / "absent.raw"))
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(str(empty))
    with pytest.raises(raw.RawError):
        case("spo_plus_p15.raw")["v(nothere)"]
