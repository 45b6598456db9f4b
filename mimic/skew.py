"""Net charge per cycle over input skew, VCTRL loaded by the filter and the VCO input"""

import numpy as np

from . import measure, raw, sim
from .bench import FIRST_EDGE, PERIOD, BenchError, progress, range_current, run_dir

START = 0.40
TAIL = 0.3e-9
CYCLES = (6, 10)
SPAN = 10e-12
SETTLED = 0.02e-15

# ngspice decides whether a run goes on past its first cycles with a slightly tighter bound than
# SETTLED, since its integral of the current differs from numpy's by a few aC.
EXTEND = 0.75 * SETTLED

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


def stop_time(cycles):
    return FIRST_EDGE + PERIOD / 2 + cycles * PERIOD + TAIL


def _run_text(skew, name, settled, extra):
    """One skew's transient; a settled run stops after CYCLES[0] and goes on to CYCLES[1] only
    where its last two cycles still differ."""
    current = " + ".join(CHARGE_PATHS)
    short, long = stop_time(CYCLES[0]), stop_time(CYCLES[1])
    lines = [f"alterparam skew={skew:.6e}", "reset"]
    if not settled:
        lines += [f"tran 5p {short:.4e} 0 5p", f"let ipump = {current}"]
    else:
        start = FIRST_EDGE + PERIOD / 2 + (CYCLES[0] - 2) * PERIOD
        lines += [f"stop when time > {short:.6e}", f"tran 5p {long:.4e} 0 5p", f"let ipump = {current}",
                  f"meas tran charge_a integ ipump from={start:.6e} to={start + PERIOD:.6e}",
                  f"meas tran charge_b integ ipump from={start + PERIOD:.6e} to={start + 2 * PERIOD:.6e}",
                  "delete all",
                  f"if abs(charge_b - charge_a) > {EXTEND:.3e}",
                  "  resume", f"  let ipump = {current}", "end"]
    lines += ["settype notype ipump", f"write {name}.raw {PROBES}{extra}"]
    return "\n".join(lines)


def loaded_deck(skews, tag, settled=True, probes=()):
    """One transient per skew with VCTRL free on its loads, started at 0.40 V."""
    extra = "".join(f" {probe}" for probe in probes)
    runs = [_run_text(skew, f"{tag}_{index}", settled, extra) for index, skew in enumerate(skews)]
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


def settled_charge(tag, skew, values):
    """Mean of the last two cycles; raises where a settled run is asked for and they differ."""
    drift = abs(values[-1] - values[-2])
    listed = ", ".join(f"{value * 1e15:+.4f}" for value in values)
    progress(f"{tag}: skew {skew * 1e12:+.2f} ps, charge per cycle {listed} fC, "
             f"last two differ by {drift * 1e15:.4f} fC")
    return float(values[-2:].mean()), drift


def charges(skews, tag, settled=True, probes=()):
    """Net charge per cycle into VCTRL for each skew, and the plots.

    The replica loop lags a moving VCTRL, so the charge per cycle settles over several cycles
    away from the zero-charge skew. Where settled is asked for, the last two cycles must agree
    within SETTLED; a run whose first CYCLES[0] cycles do not goes on to CYCLES[1].
    """
    sim.run(tag, loaded_deck(skews, tag, settled, probes))
    plots = [raw.plot(f"{run_dir()}/{tag}_{index}.raw") for index in range(len(skews))]
    means = []
    for skew, plot in zip(skews, plots):
        cycles = plot_cycles(plot)
        if cycles not in (CYCLES if settled else CYCLES[:1]):
            raise BenchError(f"{tag}: the run at {skew * 1e12:+.2f} ps holds {cycles} cycles, "
                             f"not one of {CYCLES}")
        mean, drift = settled_charge(tag, skew, cycle_charges(plot, cycles))
        if settled and drift > SETTLED:
            raise BenchError(f"{tag}: at {skew * 1e12:+.2f} ps the last two of {cycles} cycles differ by "
                             f"{drift * 1e15:.4f} fC, more than {SETTLED * 1e15:.2f} fC: not in periodic "
                             f"steady state")
        means.append(mean)
    return np.array(means), plots


def bracket(skews, values, tag, probes=(), run=None):
    """Make sure that a settled pass straddles zero charge, with a third run where it does not.

    Returns every point and plot; fails where the third run does not bracket the crossing either.
    """
    run = run or charges
    skews, values = list(skews), list(values)
    if measure.brackets(skews, values):
        return skews, values, []
    estimate, _ = measure.zero_crossing(skews, values)
    beyond = estimate + SPAN if estimate > max(skews) else estimate - SPAN
    progress(f"{tag}: no run brackets the crossing; a third run at {beyond * 1e12:+.2f} ps")
    extra, plots = run([beyond], f"{tag}_third", probes=probes)
    skews.append(beyond)
    values.append(float(extra[0]))
    if not measure.brackets(skews, values):
        raise BenchError(f"{tag}: the third run at {beyond * 1e12:+.2f} ps does not bracket the "
                         f"crossing either (charges {', '.join(f'{v * 1e15:+.4f}' for v in values)} fC)")
    return skews, values, plots


def zero_skew(probes=(), passes=None, centred=True, run=None):
    """Zero-charge skew; returns (skew, signed slope error %, plots of the settled pass).

    With centred, an unsettled first pass places the settled one 10 ps either side of the
    crossing; without it, one settled pass lies 10 ps either side of zero skew, which is enough
    where only the crossing is wanted. The slope is that of the two settled runs that bracket the
    crossing. Where passes is a dict, it receives each pass as (skews, charges, plots). run
    gives the charges of a list of skews in place of the transistor runs (the model's).
    """
    run = run or charges
    current = range_current()
    centre = 0.0
    if centred:
        first = [-SPAN, SPAN]
        values, coarse = run(first, "skew_coarse", settled=False, probes=probes)
        if passes is not None:
            passes["coarse"] = (first, values, coarse)
        centre, _ = measure.zero_crossing(first, values)
        progress(f"first estimate {centre * 1e12:+.2f} ps")
    second = [centre - SPAN, centre + SPAN]
    values, plots = run(second, "skew_fine", probes=probes)
    if passes is not None:
        passes["fine"] = (second, values, plots)
    skews, points, third = bracket(second, values, "skew_fine", probes, run)
    crossing, (low, high) = measure.bracketed_crossing(skews, points)
    slope = measure.slope_error_pct(skews[low], points[low], skews[high], points[high], current)
    return crossing, slope, plots + third
