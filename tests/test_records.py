"""Tests of the record helpers"""

import numpy as np
import pytest

from mimic import lock, raw, record
from mimic.bench import BenchError, PERIOD


def clock(t, delay, vdd=1.2, edge=30e-12):
    phase = ((t - delay) % PERIOD) / edge
    rise = np.clip(phase, 0, 1)
    fall = np.clip((t - delay) % PERIOD - PERIOD / 2, 0, edge) / edge
    return vdd * (rise - fall)


# rising edges and skews
def test_rising_edges_interpolate():
    t = np.linspace(0, 4 * PERIOD, 40001)
    edges = record.rising_edges(t, clock(t, 1e-9), 0.6)
    assert edges == pytest.approx(1e-9 + 15e-12 + PERIOD * np.arange(4), abs=1e-15)


@pytest.mark.parametrize("skew", [-40e-12, 0.0, 25e-12])
def test_skews_of_each_sign(skew):
    t = np.linspace(0, 6 * PERIOD, 60001)
    plot = raw.Plot("test", ["time", "v(ref)", "v(fb)"], [t, clock(t, 1e-9), clock(t, 1e-9 + skew)])
    assert lock.skews(plot, 1.2) == pytest.approx(skew, abs=1e-15)


def test_skews_of_a_dead_clock_fail():
    t = np.linspace(0, 6 * PERIOD, 6001)
    plot = raw.Plot("test", ["time", "v(ref)", "v(fb)"], [t, clock(t, 1e-9), np.zeros_like(t)])
    with pytest.raises(BenchError):
        lock.skews(plot, 1.2)


# cycle means
def test_cycle_means_of_a_ramp_with_ripple():
    t = np.linspace(0, 10 * PERIOD, 100001)
    v = 0.4 + 1e3 * t + 0.05 * np.sin(2 * np.pi * t / PERIOD)
    means = record.cycle_means(t, v, 0.0, PERIOD, 10)
    assert means == pytest.approx(0.4 + 1e3 * PERIOD * (np.arange(10) + 0.5), abs=1e-9)


def test_cycle_means_past_the_data_fail():
    t = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(BenchError):
        record.cycle_means(t, np.ones_like(t), 0.0, PERIOD, 3)


def test_extracted_netlists_replace_the_drawn_schematics(monkeypatch):
    monkeypatch.delenv("CORE_NETLIST", raising=False)
    assert record.schematics()["mp_core"] == "build/lvs/mp_core.spice"
    assert record.schematics()["mp_ubuf"] == "build/xschem/mp_ubuf.spice"
    assert record.netlists() == "schematic netlists"
    monkeypatch.setenv("CORE_NETLIST", record.EXTRACTED)
    paths = record.schematics()
    assert paths["mp_core"] == record.EXTRACTED
    assert paths["mp_ubuf"] == record.DRAWN.format(cell="mp_ubuf")
    assert paths["mp_bias"] == record.DRAWN.format(cell="mp_bias")
    assert record.EXTRACTED in record.netlists()
