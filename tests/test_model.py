"""Tests of the model bench, its block benches and the model records"""

import shutil

import numpy as np
import pytest

from mimic import blocks, model, model_records, raw, record
from mimic.bench import BenchError, FIRST_EDGE, PERIOD

VDD = 1.2
UNIT = 25e-6
POLES = (-4.8e8, -4.9e6)


def write_params(path, monkeypatch, up=UNIT, down=UNIT, up_off=(600.0, 600.0, 610.0),
                 dn_off=(610.0, 600.0, 600.0), excess=None, share=None, offset=0.0):
    """A parameter file with flat currents, off delays at -10, 0 and +10 ps, a buffer of
    155 mS at DC, and no switching currents beyond the steady ones unless given."""
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    points = blocks.WAVE_POINTS
    tables = {"up": np.full(blocks.POINTS, up), "dn": np.full(blocks.POINTS, -down),
              "idle": np.zeros(blocks.POINTS)}
    network = {"r_spike": 200.0, "c_spike": 4e-12, "c_sn": 0.15e-12, "c_out": 0.1e-12, "c_x_core": 0.5e-12,
               "source_lag": 11e-12}
    buffer = {"c_buffer": 6e-12, "poles": np.array(POLES), "out": (1e-3, np.array([2.5e6, 7.3e5])),
              "drive": (1e-3, np.array([2.5e6, 7.3e5])), "c_feed": 0.0, "offset": offset}
    table = [(skew * 1e-12, a * 1e-12, b * 1e-12) for skew, a, b in zip((-10, 0, 10), up_off, dn_off)]
    zeros = np.zeros(points)
    held = {"timing": (300e-12, 300e-12, table), "skews": [-10e-12, 0.0, 10e-12],
            "excess_sn": [zeros if excess is None else excess] * 3, "excess_x": [zeros] * 3,
            "share_sn": zeros if share is None else share, "share_x": zeros, "held_apart": [zeros] * 3}
    blocks.write_params(str(path), 0, tables, (2000.0, 20e-12, 2e-12), network, buffer, 150e-9, held)
    return str(path)


def conductance():
    return 1e-3 - sum(r / p for r, p in zip((2.5e6, 7.3e5), POLES))


@pytest.fixture
def image(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RANGE_100U", "0")
    return model.compile_model()


# the model in Icarus
def test_model_charge_is_current_times_width(tmp_path, monkeypatch, image):
    params = write_params(tmp_path / "flat.txt", monkeypatch)
    # at +10 ps the up pulse is 10 ps plus 10 ps of off delay wider than the down pulse
    assert model.model_charge(image, params, 10e-12, 0) == pytest.approx(UNIT * 20e-12, rel=2e-3)
    assert model.model_charge(image, params, -10e-12, 0) == pytest.approx(-UNIT * 20e-12, rel=2e-3)
    assert model.model_charge(image, params, 0.0, 0) == pytest.approx(0.0, abs=1e-20)


def test_held_model_charge_is_current_times_width(tmp_path, monkeypatch, image):
    params = write_params(tmp_path / "flat.txt", monkeypatch)
    held = model.compile_model(hold=True)
    assert model.model_charge(held, params, 10e-12, 0) == pytest.approx(UNIT * 20e-12, rel=2e-3)


def test_one_event_charge_moves_the_offset(tmp_path, monkeypatch, image):
    # 0.1 fC more into SN at each turn-on, equal delays so the slope is the unit current:
    # the crossing moves by -4 ps
    flat = dict(up_off=(600.0,) * 3, dn_off=(600.0,) * 3)
    base = model.model_offset(image, write_params(tmp_path / "base.txt", monkeypatch, **flat), 0)
    excess = np.zeros(blocks.WAVE_POINTS)
    turn_on = int(round((300e-12 - blocks.WAVE_START) / blocks.WAVE_STEP))
    excess[turn_on:turn_on + 10] = 0.1e-15 / (10 * blocks.WAVE_STEP)
    moved = model.model_offset(image, write_params(tmp_path / "event.txt", monkeypatch, excess=excess, **flat), 0)
    assert base == pytest.approx(0.0, abs=0.01e-12)
    assert moved - base == pytest.approx(-4e-12, abs=0.02e-12)


def test_charge_shared_with_x_above_sn(tmp_path, monkeypatch, image):
    # the buffer's offset current holds X 1 mV above VCTRL and SN; 0.1 mA/V over 200 ps into SN
    share = np.zeros(blocks.WAVE_POINTS)
    share[200:300] = 1e-4
    params = write_params(tmp_path / "share.txt", monkeypatch, up_off=(600.0,) * 3, dn_off=(600.0,) * 3,
                          share=share, offset=conductance() * 1e-3)
    assert model.model_charge(image, params, 0.0, 0) == pytest.approx(1e-4 * 1e-3 * 200e-12, rel=0.05)


def test_model_offset_of_a_mismatch(tmp_path, monkeypatch, image):
    # 2 % more up current over a 300 ps overlap: -6 ps, where the slope is the down current;
    # the pass spans -10 to +10 ps, and above zero the slope is the up current
    params = write_params(tmp_path / "mismatch.txt", monkeypatch, up=1.02 * UNIT, up_off=(600.0,) * 3,
                          dn_off=(600.0,) * 3)
    low, high = (1.02 * 300 - 310) * UNIT * 1e-12, (1.02 * 310 - 300) * UNIT * 1e-12
    expected = -10e-12 + 20e-12 * (-low) / (high - low)
    assert model.model_offset(image, params, 0) == pytest.approx(expected, abs=0.01e-12)


def test_model_stops_on_a_missing_range(tmp_path, monkeypatch, image):
    params = write_params(tmp_path / "flat.txt", monkeypatch)
    with pytest.raises(BenchError):
        model.model_charge(image, params, 0.0, 1)


def test_model_stops_on_a_garbled_file(tmp_path, image):
    path = tmp_path / "garbled.txt"
    path.write_text(f"vdd {VDD}\nr_zero 2000\nc_series 20e-12\nc_shunt 2e-12\nup_on_delay zero 300\n")
    with pytest.raises(BenchError):
        model.model_charge(image, str(path), 0.0, 0)


def test_model_stops_without_switching_currents(tmp_path, monkeypatch, image):
    params = write_params(tmp_path / "flat.txt", monkeypatch)
    with open(params) as handle:
        lines = [line for line in handle if not line.startswith("share_x")]
    path = tmp_path / "short.txt"
    path.write_text("".join(lines))
    with pytest.raises(BenchError):
        model.model_charge(image, str(path), 0.0, 0)


# the model testbench's output
def test_parse_cycles():
    text = ("cycle 0 charge 1.0e-16 vctrl 0.4 ripple 2e-3\ncycle 1 charge -2.0e-16 vctrl 0.4 ripple 3e-3\n"
            "done\n")
    assert model.parse_cycles(text).ravel() == pytest.approx([1e-16, 2e-3, -2e-16, 3e-3])


@pytest.mark.parametrize("text", ["cycle 0 charge 1.0e-16 vctrl 0.4 ripple 0\ncycle 1 charge 1e-16 vctrl 0.4 ripple 0\n",
                                  "cycle 0 charge 1e-16 vctrl 0.4 ripple 0\ncycle 2 charge 1e-16 vctrl 0.4 ripple 0\ndone\n",
                                  "done\n"])
def test_parse_cycles_of_a_broken_run_fail(text):
    with pytest.raises(BenchError):
        model.parse_cycles(text)


# block benches: the held run's timing and switching currents
GATES = {name: f"xslice1_{name}" for name in ("gup", "gub", "gdn", "gdb")}


def held_waves(skews, up_width, dn_width, on=0.65e-9):
    """Clock and gate waves of a held run, one cycle each skew."""
    t = np.arange(0, FIRST_EDGE + len(skews) * PERIOD, 1e-12)
    ref, fb = np.zeros_like(t), np.zeros_like(t)
    up, dn = -np.ones_like(t), -np.ones_like(t)
    for k, skew in enumerate(skews):
        edge = FIRST_EDGE + k * PERIOD
        ref += VDD * ((t >= edge) & (t < edge + PERIOD / 2))
        fb += VDD * ((t >= edge + skew) & (t < edge + skew + PERIOD / 2))
        up = np.where((t >= edge + on) & (t < edge + on + up_width[k]), 1.0, up)
        dn = np.where((t >= edge + skew + on) & (t < edge + skew + on + dn_width[k]), 1.0, dn)
    zero = np.zeros_like(t)
    names = ["time", "v(ref)", "v(fb)"] + [f"v(xcore.{GATES[n]})" for n in ("gup", "gub", "gdn", "gdb")]
    return raw.Plot("test", names, [t, ref, fb, up, zero, dn, zero])


def test_timing_keeps_each_width():
    skews = (0.0, -10e-12, 10e-12)
    plot = held_waves(skews, (305e-12, 300e-12, 318e-12), (304e-12, 315e-12, 300e-12))
    zero, early, late = (blocks.cycle_times(plot, GATES, k) for k in range(3))
    up_on, dn_on, table = blocks.timing(zero, [early, late])
    assert up_on == pytest.approx(0.65e-9, abs=1.5e-12)
    assert dn_on == pytest.approx(0.65e-9, abs=1.5e-12)
    assert [row[0] for row in table] == pytest.approx([-10e-12, 0.0, 10e-12], abs=1.5e-12)
    # each pulse runs from its own edge plus its on delay to the later edge plus its off delay
    widths = [row[1] - up_on + max(row[0], 0.0) for row in table]
    assert widths == pytest.approx([300e-12, 305e-12, 318e-12], abs=1.5e-12)
    widths = [row[2] - dn_on + max(-row[0], 0.0) for row in table]
    assert widths == pytest.approx([315e-12, 304e-12, 300e-12], abs=1.5e-12)


def test_bins_keep_the_charge():
    t = np.linspace(0, 1e-9, 1001)
    current = 1e-3 * np.sin(2 * np.pi * t / 0.3e-9) ** 2
    sampled = blocks.bins(t, current, 0.1e-9, 300, 2e-12)
    charge = np.trapezoid(current[(t >= 0.099e-9) & (t <= 0.699e-9)], t[(t >= 0.099e-9) & (t <= 0.699e-9)])
    assert np.sum(sampled) * 2e-12 == pytest.approx(charge, rel=2e-3)
    with pytest.raises(BenchError):
        blocks.bins(t, current, 0.9e-9, 300, 2e-12)


def test_pulse_bins_share_each_bin():
    shares = blocks.pulse_bins(0.0, 5, 2e-12, 1e-12, 6e-12)
    assert shares == pytest.approx([0.0, 1.0, 1.0, 0.5, 0.0])


def test_switch_currents_from_the_held_sources():
    # SN moves while a known switch current flows: the OUT source takes R1's part
    t = np.linspace(0, 2e-9, 2001)
    network = {"c_spike": 4e-12, "c_sn": 0.2e-12, "c_x_core": 0.5e-12}
    sn = 0.4 + 1e-3 * np.exp(-((t - 1e-9) / 0.2e-9) ** 2)
    x = np.full_like(t, 0.4)
    injected = 4.2e-12 * np.gradient(sn, t) + (sn - 0.4) / 200.0
    plot = raw.Plot("test", ["time", "i(vhold)", "i(vx)", "v(xcore.sn)", "v(x)"],
                    [t, (sn - 0.4) / 200.0, 4e-12 * np.gradient(sn, t), sn, x])
    into_sn, into_x = blocks.switch_currents(plot, network)
    assert into_sn == pytest.approx(injected, abs=1e-9)
    assert into_x == pytest.approx(np.zeros_like(t), abs=1e-9)


# records
def test_spur_of_a_known_ripple():
    t = np.arange(0, 20 * PERIOD, 10e-12)
    amplitude = 1e-3
    trace = np.column_stack([t, 0.4 + amplitude * np.sin(2 * np.pi * t / PERIOD)])
    spur, found, vpp = model_records.spur_dbc(trace)
    assert found == pytest.approx(amplitude, rel=1e-3)
    beta = 500e6 * amplitude * PERIOD
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.01)


def test_lock_skews_of_each_sign():
    refs = FIRST_EDGE + PERIOD * np.arange(10)
    for skew in (-3e-12, 2e-12):
        assert record.edge_skews(refs, refs + skew) == pytest.approx(skew, abs=1e-18)


def test_lock_skews_of_a_slipped_loop_fail():
    refs = FIRST_EDGE + PERIOD * np.arange(10)
    with pytest.raises(BenchError):
        record.edge_skews(refs, refs[::2] + PERIOD / 2)


