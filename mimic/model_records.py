"""Long records on the real-number model: lock and frequency step, reference spur, offset over the window"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import blocks, lock, measure, model, raw, record
from .bench import PERIOD, BenchError, fail
from .skew import charges

RECORD_SKEWS = (-100e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 100e-12)
LOCK_CYCLES = 320
STEP_PPM = 10000.0
STEP_CYCLES = 640
RANGE_CYCLES = 640
TRACE_CYCLES = 8
AVERAGE = 64
LOCKED_PS = 1.0
WINDOW_POINTS = (0.30, 0.35, 0.40, 0.45, 0.50)


def use_folder(path, point, corner, sel):
    """Point the model bench's functions at a record folder."""
    os.environ.update(SIGNOFF_DIR=os.path.abspath(path),
                      SIGNOFF_HEADER=os.path.abspath(os.path.join(path, "header.spice")),
                      SIGNOFF_NETLIST=os.path.abspath(os.path.join(path, "cells.spice")),
                      SIGNOFF_VDD=str(point["vdd"]), SIGNOFF_RANGE_100U=str(sel),
                      SIGNOFF_CORNER=corner)


def extract(corner, sel):
    """Parameters of one range from the block benches, with the charge over skew of the
    transistors and of the model."""
    point = record.corner(corner)
    path = record.folder(f"model_{corner}_r{sel}", point, sel)
    use_folder(path, point, corner, sel)

    # Far from zero skew VCTRL moves too fast for the charge per cycle to settle, so these runs
    # are compared after six cycles, not held to the settling test.
    values, _ = charges(list(RECORD_SKEWS), "timing", settled=False)
    params, _ = blocks.build(sel)
    image = model.compile_model()
    modelled = [model.model_charge(image, params, skew, sel, cycles=6, settled=False)
                for skew in RECORD_SKEWS]
    return params, list(values), modelled


def merged(corner, parts):
    path = os.path.join("build", "records", f"model_{corner}")
    os.makedirs(path, exist_ok=True)
    params = os.path.join(path, "model_params.txt")
    with open(params, "w") as handle:
        for part in parts:
            with open(part) as source:
                handle.write(source.read())
    return path, params


def run_lock(image, params, sel):
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params)}", f"+kvco={lock.KVCO}",
               f"+center={lock.CENTER}", f"+start_skew={lock.START_SKEW * 1e12}",
               f"+lock_cycles={LOCK_CYCLES}", f"+step_ppm={STEP_PPM}", f"+step_cycles={STEP_CYCLES}",
               f"+trace_cycles={TRACE_CYCLES}", f"+range_cycles={RANGE_CYCLES}", f"+range={sel}",
               f"+vstart={lock.CENTER}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "done" not in result.stdout.split():
        raise BenchError(f"lock run failed:\n{result.stdout[-2000:]}{result.stderr}")
    refs, fbs, trace = [], [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "ref":
            refs.append((float(words[2]) * 1e-12, float(words[3])))
        elif words and words[0] == "fb":
            fbs.append(float(words[1]) * 1e-12)
        elif words and words[0] == "trace":
            trace.append((float(words[1]) * 1e-12, float(words[2])))
    if len(refs) < LOCK_CYCLES + STEP_CYCLES + RANGE_CYCLES - 1 or len(fbs) < 10 or len(trace) < 100:
        raise BenchError("lock run printed too few edges or trace points")
    return np.array(refs), np.array(fbs), np.array(trace)


def settle(skew, first, last):
    """Mean of the last AVERAGE cycles before last, and the cycle from which it stays within 1 ps."""
    settled = float(skew[last - AVERAGE:last].mean())
    away = np.nonzero(np.abs(skew[first:last] - settled) > LOCKED_PS * 1e-12)[0]
    return settled, (int(away[-1]) + 1 if away.size else 0)


def spur_dbc(trace):
    """Reference spur, its ripple amplitude at 160 MHz and the ripple's peak to peak over the
    last TRACE_CYCLES of the trace."""
    t, v = trace[:, 0], trace[:, 1]
    grid = np.linspace(t[-1] - TRACE_CYCLES * PERIOD, t[-1], 4096, endpoint=False)
    values = np.interp(grid, t, v)
    spur, amplitude = measure.reference_spur(values, TRACE_CYCLES, PERIOD, lock.KVCO)
    return spur, amplitude, np.ptp(values)


def tables(params, sel):
    """Up and down currents over the control node from a parameter file."""
    values = {"vdd": None, "up": {}, "dn": {}}
    with open(params) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "vdd":
                values["vdd"] = float(words[1])
            elif words and words[0] in ("up", "dn") and int(words[1]) == sel:
                values[words[0]][int(words[2])] = float(words[3])
    count = len(values["up"])
    if values["vdd"] is None or count != blocks.POINTS or len(values["dn"]) != count:
        raise BenchError(f"{params} holds no whole current tables for range {sel}")
    volts = np.linspace(0, values["vdd"], count)
    up = np.array([values["up"][k] for k in range(count)])
    down = -np.array([values["dn"][k] for k in range(count)])
    return volts, up, down


def outside(params, sel):
    """Currents and mismatch over the whole control range, in 0.1 V steps."""
    volts, up, down = tables(params, sel)
    points = np.arange(0.0, volts[-1] + 1e-9, 0.1)
    parts = []
    for point in points:
        a, b = np.interp(point, volts, up), np.interp(point, volts, down)
        mismatch = f"{200 * (a - b) / (a + b):+.1f} %" if a + b > 1e-9 else "n/a"
        parts.append(f"{point:.1f} V {a * 1e6:.1f}/{b * 1e6:.1f} uA ({mismatch})")
    return f"range_100u={sel}: up/down current over VCTRL " + ", ".join(parts)


def records(corner, sel, params, path):
    image = model.compile_model(path, "benches/model/lock_tb.sv")
    refs, fbs, trace = run_lock(image, params, sel)
    # the run may stop between a REF edge and its FB edge
    refs = refs[refs[:, 0] <= fbs[-1] + PERIOD / 2]
    skew = record.edge_skews(refs[:, 0], fbs)
    locked, lock_cycle = settle(skew, 0, LOCK_CYCLES)
    changed = LOCK_CYCLES + STEP_CYCLES
    stepped, step_cycle = settle(skew, LOCK_CYCLES, changed)
    ranged, range_cycle = settle(skew, changed, len(skew))
    jump = np.max(np.abs(skew[changed:] - ranged))
    spur, amplitude, vpp = spur_dbc(trace)
    os.environ.update(SIGNOFF_DIR=os.path.abspath(path), SIGNOFF_RANGE_100U=str(sel))
    window_image = model.compile_model()
    offsets = [model.model_offset(window_image, params, sel, start=volts) for volts in WINDOW_POINTS]
    return [
        f"range_100u={sel}: locked at {locked * 1e12:+.3f} ps (within {LOCKED_PS:.0f} ps from cycle "
        f"{lock_cycle}), VCTRL {refs[LOCK_CYCLES - 1, 1]:.4f} V",
        f"range_100u={sel}: after a REF step of {STEP_PPM / 1e4:+.1f} % at cycle {LOCK_CYCLES}: "
        f"{stepped * 1e12:+.3f} ps (within {LOCKED_PS:.0f} ps {step_cycle} cycles after the step), "
        f"VCTRL {refs[changed - 1, 1]:.4f} V",
        f"range_100u={sel}: RANGE flipped at cycle {changed}: settles at {ranged * 1e12:+.3f} ps "
        f"(within {LOCKED_PS:.0f} ps {range_cycle} cycles after the change, at most {jump * 1e12:.1f} ps "
        f"away on the way), VCTRL {refs[-1, 1]:.4f} V",
        f"range_100u={sel}: ripple {vpp * 1e3:.3f} mV peak to peak, {amplitude * 1e6:.1f} uV at 160 MHz, "
        f"reference spur {spur:.1f} dBc at {lock.KVCO * 1e-6:.0f} MHz/V",
        f"range_100u={sel}: zero-charge skew over VCTRL "
        + ", ".join(f"{volts:.2f} V {offset * 1e12:+.2f} ps" for volts, offset in zip(WINDOW_POINTS, offsets)),
        outside(params, sel),
    ]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mimic.model_records")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    lines = [f"model records, {args.corner} (parameters from {record.netlists()}, ngspice; model in Icarus)",
             f"loop outside the IP: linear VCO of {lock.KVCO * 1e-6:.0f} MHz/V centred at {lock.CENTER:.2f} V, "
             f"{LOCK_CYCLES} cycles from a skew of {lock.START_SKEW * 1e12:+.0f} ps, {STEP_CYCLES} cycles "
             f"after the REF step, {RANGE_CYCLES} after RANGE flips; settled figures are means of "
             f"{AVERAGE} cycles"]
    path = os.path.join("build", "records", f"model_{args.corner}")
    status = 0
    try:
        with ProcessPoolExecutor(max_workers=2) as pool:
            parts = list(pool.map(extract, [args.corner] * 2, [0, 1]))
        path, params = merged(args.corner, [part[0] for part in parts])
        for sel, (_, transistor, modelled) in enumerate(parts):
            pairs = ", ".join(f"{skew * 1e12:+.0f} ps {a * 1e15:+.3f}/{b * 1e15:+.3f}"
                              for skew, a, b in zip(RECORD_SKEWS, transistor, modelled))
            lines.append(f"range_100u={sel}: charge per cycle after 6 cycles from 0.40 V, transistors/model "
                         f"in fC: {pairs}")
        for sel in (0, 1):
            lines += records(args.corner, sel, params, path)
    except (raw.RawError, measure.MeasureError, BenchError, OSError) as error:
        lines.append(f"FAILED: {error}")
        status = 1
    os.makedirs(path, exist_ok=True)
    record.write_result(os.path.join(path, "result.txt"), lines)
    if status:
        fail("a model record failed; see its result.txt")


if __name__ == "__main__":
    main(sys.argv[1:])
