"""Model bench: the real-number model's static phase offset against the transistors'"""

import os
import re
import subprocess

import numpy as np

from . import blocks, measure, raw
from .bench import BenchError, fail, figure, progress, range_100u, run_dir
from .skew import START, zero_skew

MODEL_SOURCES = ("model/mimic_pump.sv", "benches/model/spo_tb.sv")
MODEL_CYCLES = 10
SETTLED = 0.02e-15


def compile_model(folder=None, testbench=MODEL_SOURCES[1], hold=False):
    """The model and one of its testbenches, compiled into the run folder; hold compiles the
    testbench with VCTRL and X held, as the held block bench has them."""
    name = os.path.basename(testbench).replace(".sv", "_held.vvp" if hold else ".vvp")
    image = os.path.join(folder or run_dir(), name)
    sources = [os.path.abspath(path) for path in (MODEL_SOURCES[0], testbench)]
    top = os.path.basename(testbench).replace(".sv", "")
    options = [f"-P{top}.HOLD=1"] if hold else []
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", image, *sources],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def parse_cycles(text):
    """Charge and VCTRL's peak-to-peak of each cycle from the model testbench's output."""
    values = []
    for line in text.splitlines():
        match = re.match(r"cycle (\d+) charge (\S+) vctrl (\S+) ripple (\S+)$", line.strip())
        if match:
            if int(match.group(1)) != len(values):
                raise BenchError(f"model output skips to cycle {match.group(1)}")
            values.append((float(match.group(2)), float(match.group(4))))
    if "done" not in [line.strip() for line in text.splitlines()]:
        raise BenchError("model run did not reach its end")
    if len(values) < 2:
        raise BenchError("model run printed fewer than two cycles")
    return np.array(values)


def model_cycles(image, params, skew, sel, start=START, cycles=MODEL_CYCLES):
    """Charge and ripple of each cycle of one model run at one skew."""
    command = ["vvp", "-n", image, f"+params={os.path.abspath(params)}", f"+skew={skew * 1e12:.6f}",
               f"+cycles={cycles}", f"+range={sel}", f"+vstart={start}"]
    result = subprocess.run(command, capture_output=True, text=True, check=False, cwd=run_dir())
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"model run at {skew * 1e12:+.2f} ps failed:\n{result.stdout[-2000:]}{result.stderr}")
    return parse_cycles(result.stdout)


def model_charge(image, params, skew, sel, start=START, cycles=MODEL_CYCLES, settled=True):
    """Net charge per cycle of the model at one skew, over its last two cycles."""
    values = model_cycles(image, params, skew, sel, start, cycles)[:, 0]
    if settled and abs(values[-1] - values[-2]) > SETTLED:
        raise BenchError(f"model at {skew * 1e12:+.2f} ps not settled: last two cycles "
                         f"{values[-2] * 1e15:+.4f} and {values[-1] * 1e15:+.4f} fC")
    return float(values[-2:].mean())


def model_runs(image, params, sel, start=START):
    """The model in place of the transistor runs of the offset search."""
    def run(skews, tag, settled=True, probes=()):
        values = [model_charge(image, params, skew, sel, start, settled=settled) for skew in skews]
        for skew, value in zip(skews, values):
            progress(f"model {tag}: skew {skew * 1e12:+.2f} ps, charge per cycle {value * 1e15:+.4f} fC")
        return np.array(values), [None] * len(skews)
    return run


def model_offset(image, params, sel, start=START):
    """The model's zero-charge skew, found as the transistors' is."""
    crossing, _, _ = zero_skew(centred=False, run=model_runs(image, params, sel, start))
    return crossing


def held_errors(params, held, sel):
    """The model with VCTRL and X held against the held bench's charge at each of its skews."""
    image = compile_model(hold=True)
    errors = []
    for skew, charge in zip(held["skews"], held["charges"]):
        modelled = model_charge(image, params, skew, sel, settled=False)
        errors.append(modelled - charge)
        progress(f"held at {skew * 1e12:+.2f} ps: block bench {charge * 1e15:+.4f} fC, model "
                 f"{modelled * 1e15:+.4f} fC per cycle")
    return errors


def main():
    try:
        sel = range_100u()

        # transistors: the whole macro on its filter, the figure the model is compared with
        transistor, _, _ = zero_skew(centred=False)
        progress(f"transistors: zero-charge skew {transistor * 1e12:+.3f} ps")

        # model: every parameter from a block bench at this corner and range
        params, held = blocks.build(sel)
        image = compile_model()
        offset = model_offset(image, params, sel)
        progress(f"model: zero-charge skew {offset * 1e12:+.3f} ps")
        ripple = model_cycles(image, params, offset, sel)[-1, 1]
        errors = held_errors(params, held, sel)
    except (raw.RawError, measure.MeasureError, BenchError, OSError) as error:
        fail(str(error))
    figure("spo_error_ps", (offset - transistor) * 1e12)
    figure("offset_ps", offset * 1e12)
    figure("transistor_offset_ps", transistor * 1e12)
    figure("held_error_fc", max(errors, key=abs) * 1e15)
    figure("ripple_mv", ripple * 1e3)


if __name__ == "__main__":
    main()
