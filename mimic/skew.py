"""Net charge per cycle over input skew, VCTRL loaded by the filter and the VCO input"""

import numpy as np

from . import measure, raw, sim
from .bench import FIRST_EDGE, PERIOD, BenchError, progress, range_current, run_dir

START = 0.40
TAIL = 0.3e-9
CYCLES = (6, 10)
SPAN = 10e-12
SETTLED = 0.02e-15

# Charge reaches VCTRL's capacitance through mp_lpf (C1 behind the zero resistor, the shunt C2
# and its wiring) and through the VCO input of the bench frame.
CHARGE_PATHS = ("@r.xdut.xlpf.xc1.r1[i]", "@r.xdut.xlpf.xc2.r1[i]", "@c.xdut.xlpf.xc3.c1[i]",
                "@cvco[i]")
SAVES = " ".join(CHARGE_PATHS) + " v(vctrl) v(xdut.x) v(xdut.dn) v(xdut.xcore.iup1)"
PROBES = "ipump v(vctrl) v(xdut.x) v(xdut.dn) v(xdut.xcore.iup1)"


def frame(extra=""):
    return f"""* bench frame
.param rsel={{range_100u}}
.param vstart={{vdd}} istart=10u tramp=10p
.param tper={PERIOD} tref={FIRST_EDGE} trst=1n rst0={{vdd}} skew=0 v0={START}
.include benches/frame.inc
.ic v(vctrl)={START} v(xdut.xlpf.nz)={START}
{extra}"""


def loaded_deck(skews, tag, cycles, probes=()):
    """One transient per skew with VCTRL free on its loads, started at 0.40 V."""
    stop = FIRST_EDGE + PERIOD / 2 + cycles * PERIOD + TAIL
    extra = "".join(f" {probe}" for probe in probes)
    runs = []
    for index, skew in enumerate(skews):
        runs.append(f"alterparam skew={skew:.6e}\nreset\ntran 5p {stop:.4e} 0 5p\n"
                    f"let ipump = {' + '.join(CHARGE_PATHS)}\nsettype notype ipump\n"
                    f"write {tag}_{index}.raw {PROBES}{extra}")
    body = frame(f".save {SAVES}{extra}\n.control\n" + "\n".join(runs) + "\n.endc")
    return sim.deck(f"mimic-pump {tag}: charge per cycle over skew", body)


def plot_cycles(plot):
    """Whole cycles of a run written by loaded_deck, from its length."""
    return int(round((plot.scale[-1] - FIRST_EDGE - PERIOD / 2 - TAIL) / PERIOD))


def cycle_charges(plot, cycles):
    """Net charge of each whole cycle from mid-cycle, after the first half cycle."""
    start = FIRST_EDGE + PERIOD / 2
    current = plot["ipump"]
    return np.array([measure.charge(plot.scale, current, start + k * PERIOD, start + (k + 1) * PERIOD)
                     for k in range(cycles)])


def charges(skews, tag, settled=True, probes=()):
    """Net charge per cycle into VCTRL for each skew, and the plots.

    The replica loop lags a moving VCTRL, so the charge per cycle settles over several cycles
    away from the zero-charge skew. Where settled is asked for, the last two cycles must agree
    within SETTLED, and a run that does not is repeated once with more cycles.
    """
    for cycles in CYCLES if settled else CYCLES[:1]:
        name = f"{tag}_{cycles}c"
        sim.run(name, loaded_deck(skews, name, cycles, probes))
        plots = [raw.plot(f"{run_dir()}/{name}_{index}.raw") for index in range(len(skews))]
        per_cycle = [cycle_charges(plot, cycles) for plot in plots]
        drifts = [abs(values[-1] - values[-2]) for values in per_cycle]
        for skew, values, drift in zip(skews, per_cycle, drifts):
            listed = ", ".join(f"{value * 1e15:+.4f}" for value in values)
            progress(f"{tag}: skew {skew * 1e12:+.2f} ps, charge per cycle {listed} fC, "
                     f"last two differ by {drift * 1e15:.4f} fC")
        if max(drifts) <= SETTLED or not settled:
            return np.array([values[-2:].mean() for values in per_cycle]), plots
        progress(f"{tag}: not in periodic steady state after {cycles} cycles")
    raise BenchError(f"{tag}: the last two of {CYCLES[-1]} cycles differ by {max(drifts) * 1e15:.4f} fC, "
                     f"more than {SETTLED * 1e15:.2f} fC: not in periodic steady state")


def zero_skew(probes=(), passes=None):
    """Zero-charge skew in two passes; returns (skew, slope error %, plots of the second pass).

    Where passes is a dict, it receives each pass as (skews, charges, plots).
    """
    current = range_current()
    first = [-SPAN, SPAN]
    # the first pass only places the second, so it need not be settled
    values, coarse = charges(first, "skew_coarse", settled=False, probes=probes)
    if passes is not None:
        passes["coarse"] = (first, values, coarse)
    guess, _ = measure.zero_crossing(first, values)
    progress(f"first estimate {guess * 1e12:+.2f} ps")
    second = [guess - SPAN, guess + SPAN]
    values, plots = charges(second, "skew_fine", probes=probes)
    if passes is not None:
        passes["fine"] = (second, values, plots)
    crossing, _ = measure.zero_crossing(second, values)
    slope = measure.slope_error_pct(second[0], values[0], second[1], values[1], current)
    return crossing, slope, plots
