"""Tests of the model bench and the model records"""

import shutil

import numpy as np
import pytest

from mimic import model, model_records, raw, record
from mimic.bench import BenchError, FIRST_EDGE, PERIOD

VDD = 1.2
UNIT = 25e-6


def write_params(path, up=UNIT, down=UNIT, up_off=(600.0, 600.0, 610.0), dn_off=(610.0, 600.0, 600.0),
                 charge=0.0):
    """A parameter file with flat currents and off delays at -10, 0 and +10 ps."""
    lines = [f"vdd {VDD}", "r_zero 2000", "c_series 20e-12", "c_shunt 2e-12"]
    for k in range(model.POINTS):
        lines += [f"up 0 {k} {up:.6e}", f"dn 0 {k} {-down:.6e}", f"idle 0 {k} 0"]
    lines += ["up_on_delay 0 300", "dn_on_delay 0 300", "skew_points 0 3"]
    for k, skew in enumerate((-10, 0, 10)):
        lines.append(f"off 0 {k} {skew} {up_off[k]} {dn_off[k]}")
    lines += [f"up_on_charge 0 {charge / 4:.6e}", f"dn_on_charge 0 {charge / 4:.6e}",
              f"up_off_charge 0 {charge / 4:.6e}", f"dn_off_charge 0 {charge / 4:.6e}", "servo_tau 0 150e-9"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.fixture
def image(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return model.compile_model()


# the model in Icarus
def test_model_charge_is_current_times_width(tmp_path, image):
    params = write_params(tmp_path / "flat.txt")
    # at +10 ps the up pulse is 10 ps plus 10 ps of off delay wider than the down pulse
    assert model.model_charge(image, params, 10e-12, 0) == pytest.approx(UNIT * 20e-12, rel=1e-3)
    assert model.model_charge(image, params, -10e-12, 0) == pytest.approx(-UNIT * 20e-12, rel=1e-3)
    assert model.model_charge(image, params, 0.0, 0) == pytest.approx(0.0, abs=1e-20)


def test_model_offset_of_an_injected_charge(tmp_path, image):
    # equal delays, so the slope is the unit current: 0.1 fC moves the crossing by -4 ps
    params = write_params(tmp_path / "charged.txt", up_off=(600.0,) * 3, dn_off=(600.0,) * 3, charge=0.1e-15)
    assert model.model_offset(image, params, 0, 10e-12) == pytest.approx(-4e-12, abs=0.02e-12)


def test_model_offset_of_a_mismatch(tmp_path, image):
    # 2 % more up current over a 300 ps overlap: -6 ps, where the slope is the down current;
    # the second pass spans -16 to +4 ps, and above zero the slope is the up current
    params = write_params(tmp_path / "mismatch.txt", up=1.02 * UNIT, up_off=(600.0,) * 3, dn_off=(600.0,) * 3)
    low, high = (1.02 * 300 - 316) * UNIT * 1e-12, (1.02 * 304 - 300) * UNIT * 1e-12
    expected = -16e-12 + 20e-12 * (-low) / (high - low)
    assert model.model_offset(image, params, 0, 10e-12) == pytest.approx(expected, abs=0.01e-12)


def test_model_stops_on_a_missing_range(tmp_path, image):
    params = write_params(tmp_path / "flat.txt")
    with pytest.raises(BenchError):
        model.model_charge(image, params, 0.0, 1)


def test_model_stops_on_a_garbled_file(tmp_path, image):
    path = tmp_path / "garbled.txt"
    path.write_text(f"vdd {VDD}\nr_zero 2000\nc_series 20e-12\nc_shunt 2e-12\nup_on_delay zero 300\n")
    with pytest.raises(BenchError):
        model.model_charge(image, str(path), 0.0, 0)


# the model testbench's output
def test_parse_cycles():
    text = "cycle 0 charge 1.0e-16 vctrl 0.4\ncycle 1 charge -2.0e-16 vctrl 0.4\ndone\n"
    assert model.parse_cycles(text) == pytest.approx([1e-16, -2e-16])


@pytest.mark.parametrize("text", ["cycle 0 charge 1.0e-16 vctrl 0.4\ncycle 1 charge 1e-16 vctrl 0.4\n",
                                  "cycle 0 charge 1e-16 vctrl 0.4\ncycle 2 charge 1e-16 vctrl 0.4\ndone\n",
                                  "done\n"])
def test_parse_cycles_of_a_broken_run_fail(text):
    with pytest.raises(BenchError):
        model.parse_cycles(text)


# edges and timing
def waves(skew, up_width, dn_width, on=0.65e-9, cycles=6):
    t = np.arange(0, FIRST_EDGE + PERIOD / 2 + cycles * PERIOD + 0.3e-9, 1e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    up = -np.ones_like(t)
    dn = -np.ones_like(t)
    for k in range(cycles + 1):
        edge = FIRST_EDGE + k * PERIOD
        ref += VDD * ((t >= edge) & (t < edge + PERIOD / 2))
        fb += VDD * ((t >= edge + skew) & (t < edge + skew + PERIOD / 2))
        up = np.where((t >= edge + on) & (t < edge + on + up_width), 1.0, up)
        dn = np.where((t >= edge + skew + on) & (t < edge + skew + on + dn_width), 1.0, dn)
    zero = np.zeros_like(t)
    names = ["time", "v(ref)", "v(fb)", "v(gup)", "v(gub)", "v(gdn)", "v(gdb)"]
    return raw.Plot("test", names, [t, ref, fb, up, zero, dn, zero])


PROBES = {"ref": "v(ref)", "fb": "v(fb)", "gup": "v(gup)", "gub": "v(gub)", "gdn": "v(gdn)", "gdb": "v(gdb)"}


def test_timing_keeps_each_width():
    runs = []
    for skew, up_width, dn_width in ((-10e-12, 300e-12, 315e-12), (0.0, 305e-12, 304e-12),
                                     (10e-12, 318e-12, 300e-12)):
        runs.append((skew, model.edges(waves(skew, up_width, dn_width), PROBES)))
    up_on, dn_on, table = model.timing(runs)
    assert up_on == pytest.approx(0.65e-9, abs=1.5e-12)
    assert dn_on == pytest.approx(0.65e-9, abs=1.5e-12)
    skews = [row[0] for row in table]
    assert skews == pytest.approx([-10e-12, 0.0, 10e-12], abs=1.5e-12)
    # each pulse runs from its own edge plus its on delay to the later edge plus its off delay
    widths = [row[1] - up_on + max(row[0], 0.0) for row in table]
    assert widths == pytest.approx([300e-12, 305e-12, 318e-12], abs=1.5e-12)
    widths = [row[2] - dn_on + max(-row[0], 0.0) for row in table]
    assert widths == pytest.approx([315e-12, 304e-12, 300e-12], abs=1.5e-12)


def test_timing_needs_a_zero_skew_run():
    runs = [(10e-12, model.edges(waves(10e-12, 310e-12, 300e-12), PROBES))]
    with pytest.raises(BenchError):
        model.timing(runs)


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


def test_edge_charges_split_at_the_overlap():
    t = np.arange(0, FIRST_EDGE + PERIOD / 2 + 6 * PERIOD + 0.3e-9, 1e-12)
    current = np.zeros_like(t)
    for k in range(7):
        edge = FIRST_EDGE + k * PERIOD
        current += 1e-3 * ((t >= edge + 0.65e-9) & (t < edge + 0.66e-9))   # +10 fC at turn-on
        current -= 0.5e-3 * ((t >= edge + 0.95e-9) & (t < edge + 0.96e-9))  # -5 fC at turn-off
    plot = raw.Plot("test", ["time", "ipump"], [t, current])
    last = FIRST_EDGE + 5 * PERIOD
    times = (last, last, last + 0.65e-9, last + 0.95e-9, last + 0.65e-9, last + 0.95e-9)
    turn_on, turn_off = model.edge_charges(plot, times)
    assert turn_on == pytest.approx(10e-15, rel=1e-3)
    assert turn_off == pytest.approx(-5e-15, rel=1e-3)
