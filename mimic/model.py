"""Model bench: the real-number model's static phase offset against the transistors'"""

import os
import re
import subprocess

import numpy as np
from scipy.optimize import least_squares

from . import measure, raw, sim
from .bench import (FIRST_EDGE, PERIOD, BenchError, env, fail, figure, progress, range_100u,
                    run_dir)
from .skew import START, charges, plot_cycles, zero_skew

POINTS = 25
ZERO_SKEW = 0.0
MODEL_SOURCES = ("model/mimic_pump.sv", "benches/model/spo_tb.sv")
MODEL_CYCLES = 10
SETTLED = 0.02e-15

# static pump: bias, core and buffer, with the steering pins held
STATIC_FRAME = """.param rsel={range_100u}
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb out x vgp vgp rep mp_core
xbuf vdd 0 vbp out x x mp_ubuf
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold out 0 0.4
"""


def supply():
    return float(env("SIGNOFF_VDD"))


def grid():
    return np.linspace(0.0, supply(), POINTS)


def current_tables():
    """Net current into VCTRL over 0 V to VDD: up pair on, down pair on, both on X."""
    vdd = supply()
    step = vdd / (POINTS - 1)
    sweep = f"dc vhold 0 {vdd + step / 2:.6f} {step:.6f}"
    body = STATIC_FRAME + f""".control
alter vup dc = {vdd}
alter vupb dc = 0
{sweep}
let up = i(vhold)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
{sweep}
let dn = i(vhold)
alter vdn dc = 0
alter vdnb dc = {vdd}
{sweep}
let idle = i(vhold)
let up = dc1.up
let dn = dc2.dn
settype notype up dn idle
write tables.raw up dn idle
.endc"""
    sim.run("tables", sim.deck("mimic-pump model: static currents over the control node", body))
    plot = raw.plot(os.path.join(run_dir(), "tables.raw"))
    volts = np.real(plot.scale)
    if volts.size < POINTS or volts[-1] < vdd - 1e-6:
        raise BenchError(f"current sweep stops at {volts[-1]:.3f} V with {volts.size} points")
    return {name: np.interp(grid(), volts, np.real(plot[name])) for name in ("up", "dn", "idle")}


def filter_values():
    """Zero resistor, series and shunt capacitance of mp_lpf from its admittance."""
    body = """vin vctrl 0 dc 0 ac 1
xlpf vctrl 0 mp_lpf
.control
ac dec 20 1e4 1e9
let y = -i(vin)
settype notype y
write lpf.raw y
.endc"""
    sim.run("lpf", sim.deck("mimic-pump model: loop filter admittance", body))
    plot = raw.plot(os.path.join(run_dir(), "lpf.raw"))
    omega = 2 * np.pi * np.real(plot.scale)
    admittance = np.asarray(plot["y"])

    def residual(log_values):
        r, c_series, c_shunt = np.exp(log_values)
        model = 1j * omega * c_shunt + 1j * omega * c_series / (1 + 1j * omega * r * c_series)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([2e3, 20e-12, 2e-12]))
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.05:
        raise BenchError(f"loop filter admittance does not fit R + C in series with a shunt C "
                         f"(worst error {worst * 100:.1f} %)")
    return tuple(np.exp(fit.x))


def servo_time():
    """First-order time of the replica servo, 1 / (2 pi f_c) of its loop gain."""
    with open("benches/pm_replica.sp") as handle:
        lines = handle.read().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body = body.replace("write pm_replica.raw", "write servo.raw")
    sim.run("servo", sim.deck("mimic-pump model: replica loop gain", body))
    plot = raw.plot(os.path.join(run_dir(), "servo.raw"))
    margin, crossover = measure.phase_margin(np.real(plot.scale), plot["loop"])
    progress(f"replica loop crosses at {crossover * 1e-6:.3f} MHz with {margin:.1f} deg")
    return 1.0 / (2 * np.pi * crossover)


def gate_probes():
    """Steering-gate nodes of slice 1, on in both ranges, in the schematic or extracted core."""
    with open(env("SIGNOFF_NETLIST")) as handle:
        text = handle.read().lower()
    if "xslice1_gup" in text:
        prefix = "xdut.xcore.xslice1_"
    elif ".subckt mp_slice" in text:
        prefix = "xdut.xcore.xslice1."
    else:
        raise BenchError("the netlist has neither the extracted nor the schematic slice 1")
    names = {name: f"v({prefix}{name})" for name in ("gup", "gub", "gdn", "gdb")}
    names.update(ref="v(ref)", fb="v(fb)")
    return names


def edges(plot, probes):
    """Input edges and pair switching times over the last two whole cycles.

    A pair steers into OUT while its OUT gate is above its X gate, so it switches where the
    two gates cross.
    """
    t = plot.scale
    cycles = plot_cycles(plot)
    vdd = float(np.max(plot[probes["ref"]]))
    up = plot[probes["gup"]] - plot[probes["gub"]]
    dn = plot[probes["gdn"]] - plot[probes["gdb"]]
    found = []
    for k in (cycles - 2, cycles - 1):
        after = FIRST_EDGE + k * PERIOD - PERIOD / 4
        ref = measure.first_crossing(t, plot[probes["ref"]], vdd / 2, after=after)
        fb = measure.first_crossing(t, plot[probes["fb"]], vdd / 2, after=after)
        first = min(ref, fb) - 5e-12
        up_on = measure.first_crossing(t, up, 0.0, after=first)
        up_off = measure.first_crossing(t, -up, 0.0, after=up_on + 1e-12)
        dn_on = measure.first_crossing(t, dn, 0.0, after=first)
        dn_off = measure.first_crossing(t, -dn, 0.0, after=dn_on + 1e-12)
        found.append((ref, fb, up_on, up_off, dn_on, dn_off))
    return np.mean(np.array(found), axis=0)


def edge_charges(plot, times):
    """Charge into the filter around the turn-on and around the turn-off of the zero-skew
    pulses, split at the middle of the overlap, over the last two whole cycles."""
    _, _, up_on, up_off, dn_on, dn_off = times
    middle = (up_on + dn_on + up_off + dn_off) / 4
    t = plot.scale
    current = plot["ipump"]
    cycles = plot_cycles(plot)
    turn_on, turn_off = [], []
    for k in (cycles - 2, cycles - 1):
        centre = middle - (cycles - 1 - k) * PERIOD
        start = FIRST_EDGE + (k - 0.5) * PERIOD
        turn_on.append(measure.charge(t, current, start, centre))
        turn_off.append(measure.charge(t, current, centre, start + PERIOD))
    return float(np.mean(turn_on)), float(np.mean(turn_off))


def timing(runs):
    """On delays at zero skew, and off delays from the later input edge at each skew.

    The off delays also carry each run's change of on delay, so each pair's pulse width is
    exact at every extracted skew.
    """
    ordered = sorted(runs, key=lambda run: run[0])
    zero = [times for skew, times in ordered if skew == ZERO_SKEW]
    if len(zero) != 1:
        raise BenchError("timing needs exactly one run at zero skew")
    ref0, fb0, up_on0, _, dn_on0, _ = zero[0]
    up_on_delay, dn_on_delay = up_on0 - ref0, dn_on0 - fb0
    table = []
    for skew, (ref, fb, up_on, up_off, dn_on, dn_off) in ordered:
        last = max(ref, fb)
        up_width, dn_width = up_off - up_on, dn_off - dn_on
        table.append((fb - ref, up_width + up_on_delay - (last - ref),
                      dn_width + dn_on_delay - (last - fb)))
        progress(f"skew {(fb - ref) * 1e12:+.2f} ps: up pair {(up_on - ref) * 1e12:.2f} ps on, "
                 f"{up_width * 1e12:.2f} ps wide; down pair {(dn_on - fb) * 1e12:.2f} ps on, "
                 f"{dn_width * 1e12:.2f} ps wide")
    return up_on_delay, dn_on_delay, table


def write_params(path, sel, tables, lpf, tau, timing_values, injected=(0.0, 0.0)):
    up_on_delay, dn_on_delay, table = timing_values
    r_zero, c_series, c_shunt = lpf
    lines = [f"# model parameters, corner {os.environ.get('SIGNOFF_CORNER', '?')}, range {sel}, "
             f"written by mimic/model.py from block simulations",
             f"vdd {supply():.6g}", f"r_zero {r_zero:.6e}", f"c_series {c_series:.6e}",
             f"c_shunt {c_shunt:.6e}"]
    for name in ("up", "dn", "idle"):
        lines += [f"{name} {sel} {k} {value:.6e}" for k, value in enumerate(tables[name])]
    lines += [f"up_on_delay {sel} {up_on_delay * 1e12:.4f}", f"dn_on_delay {sel} {dn_on_delay * 1e12:.4f}",
              f"skew_points {sel} {len(table)}"]
    for k, (skew, up_off, dn_off) in enumerate(table):
        lines.append(f"off {sel} {k} {skew * 1e12:.4f} {up_off * 1e12:.4f} {dn_off * 1e12:.4f}")
    turn_on, turn_off = injected
    lines += [f"up_on_charge {sel} {turn_on / 2:.6e}", f"dn_on_charge {sel} {turn_on / 2:.6e}",
              f"up_off_charge {sel} {turn_off / 2:.6e}", f"dn_off_charge {sel} {turn_off / 2:.6e}",
              f"servo_tau {sel} {tau:.6e}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_model(folder=None, testbench=MODEL_SOURCES[1]):
    """The model and one of its testbenches, compiled into the run folder."""
    name = os.path.basename(testbench).replace(".sv", ".vvp")
    image = os.path.join(folder or run_dir(), name)
    sources = [os.path.abspath(path) for path in (MODEL_SOURCES[0], testbench)]
    result = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def parse_cycles(text):
    """Charge of each cycle from the model testbench's output."""
    values = []
    for line in text.splitlines():
        match = re.match(r"cycle (\d+) charge (\S+) vctrl (\S+)$", line.strip())
        if match:
            if int(match.group(1)) != len(values):
                raise BenchError(f"model output skips to cycle {match.group(1)}")
            values.append(float(match.group(2)))
    if "done" not in [line.strip() for line in text.splitlines()]:
        raise BenchError("model run did not reach its end")
    if len(values) < 2:
        raise BenchError("model run printed fewer than two cycles")
    return np.array(values)


def model_charge(image, params, skew, sel, start=START, cycles=MODEL_CYCLES, settled=True):
    """Net charge per cycle of the model at one skew, over its last two cycles."""
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params)}", f"+skew={skew * 1e12:.6f}",
               f"+cycles={cycles}", f"+range={sel}", f"+vstart={start}"]
    result = subprocess.run(command, capture_output=True, text=True, check=False, cwd=run_dir())
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"model run at {skew * 1e12:+.2f} ps failed:\n{result.stdout[-2000:]}{result.stderr}")
    values = parse_cycles(result.stdout)
    if settled and abs(values[-1] - values[-2]) > SETTLED:
        raise BenchError(f"model at {skew * 1e12:+.2f} ps not settled: last two cycles "
                         f"{values[-2] * 1e15:+.4f} and {values[-1] * 1e15:+.4f} fC")
    return float(values[-2:].mean())


def model_offset(image, params, sel, span, start=START):
    """The model's zero-charge skew, found as the spo bench finds the transistors'."""
    first = [-span, span]
    values = [model_charge(image, params, skew, sel, start) for skew in first]
    guess, _ = measure.zero_crossing(first, values)
    second = [guess - span, guess + span]
    values = [model_charge(image, params, skew, sel, start) for skew in second]
    crossing, _ = measure.zero_crossing(second, values)
    return crossing


def build_params(sel, timing_values, zero_charge, split):
    """Block simulations for the rest of the parameters, then the injection; returns the
    compiled model, its parameter file and a dict of the main values.

    split holds the zero-skew charge around turn-on and around turn-off; the injection keeps
    that split and takes the model's own charge out of each half.
    """
    tables = current_tables()
    up, down = np.interp(START, grid(), tables["up"]), -np.interp(START, grid(), tables["dn"])
    values = {"mismatch_pct": 200 * (up - down) / (up + down)}
    progress(f"at {START:.2f} V: up {up * 1e6:.4f} uA, down {down * 1e6:.4f} uA, "
             f"mismatch {values['mismatch_pct']:+.3f} %, "
             f"idle {np.interp(START, grid(), tables['idle']) * 1e12:+.2f} pA")
    lpf = filter_values()
    progress(f"loop filter: {lpf[0]:.1f} ohm, {lpf[1] * 1e12:.3f} pF series, "
             f"{lpf[2] * 1e12:.3f} pF shunt")
    values["servo_tau_ns"] = servo_time() * 1e9

    # injection: the zero-skew charge that the model's currents and widths leave out
    image = compile_model()
    params = os.path.join(run_dir(), "model_params.txt")
    write_params(params, sel, tables, lpf, values["servo_tau_ns"] * 1e-9, timing_values)
    bare = model_charge(image, params, ZERO_SKEW, sel)
    injected = zero_charge - bare
    turn_on = split[0] - bare / 2
    turn_off = injected - turn_on
    progress(f"zero skew: transistors {zero_charge * 1e15:+.4f} fC ({split[0] * 1e15:+.3f} fC around "
             f"turn-on, {split[1] * 1e15:+.3f} fC around turn-off), model without injection "
             f"{bare * 1e15:+.4f} fC, injected {injected * 1e15:+.4f} fC per cycle")
    write_params(params, sel, tables, lpf, values["servo_tau_ns"] * 1e-9, timing_values,
                 (turn_on, turn_off))
    values["injected_fc"] = injected * 1e15
    return image, params, values


def main():
    try:
        sel = range_100u()
        probes = gate_probes()
        saved = tuple(probes.values())

        # transistors: the spo bench's search, with the steering gates saved
        passes = {}
        transistor, _, _ = zero_skew(probes=saved, passes=passes)
        progress(f"transistors: zero-charge skew {transistor * 1e12:+.3f} ps")

        # timing at -10, 0 and +10 ps, and the charge at zero skew
        zero_charge, zero_plots = charges([ZERO_SKEW], "model_zero", probes=saved)
        coarse_skews, _, coarse_plots = passes["coarse"]
        zero_edges = edges(zero_plots[0], probes)
        runs = [(ZERO_SKEW, zero_edges)]
        runs += [(skew, edges(plot, probes)) for skew, plot in zip(coarse_skews, coarse_plots)]
        image, params, values = build_params(sel, timing(runs), float(zero_charge[0]),
                                             edge_charges(zero_plots[0], zero_edges))

        offset = model_offset(image, params, sel, 10e-12)
        progress(f"model: zero-charge skew {offset * 1e12:+.3f} ps")
    except (raw.RawError, measure.MeasureError, BenchError, OSError) as error:
        fail(str(error))
    figure("spo_error_ps", (offset - transistor) * 1e12)
    figure("offset_ps", offset * 1e12)
    figure("transistor_offset_ps", transistor * 1e12)
    for name, value in values.items():
        figure(name, value)


if __name__ == "__main__":
    main()
