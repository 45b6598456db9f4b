"""Figures from the raw files that the plain decks write"""

import os
import sys

import numpy as np

from . import measure, raw
from .bench import (FIRST_EDGE, PERIOD, WINDOW, BenchError, fail, figure, progress,
                    range_current, run_dir)

SKEW = 1e-9
CYCLES = 3
STARTUP_TOLERANCE = 5e-3
VGP_SPAN = 0.2
ACQUIRE_LEVEL = 0.30
# startup runs: VCTRL held or on its filter, start voltage, reset time after the supply ramp
STARTUP_RUNS = [("held", "0.30"), ("held", "0.50"), ("filter", "0.30", "1u"), ("filter", "0.30", "10u"),
                ("filter", "0.50", "1u"), ("filter", "0.50", "10u")]


def _path(name):
    return os.path.join(run_dir(), name)


def function():
    """Worst gain error over the window, from opposite skews."""
    current = range_current()
    start = FIRST_EDGE + PERIOD / 2
    worst = 0.0
    for point in WINDOW:
        charges = {}
        for sign, label in ((1, "1n"), (-1, "-1n")):
            plot = raw.plot(_path(f"function_{point:.2f}_{label}.raw"))
            charges[sign] = measure.charge_per_cycle(plot.scale, plot["ilpf"], start, PERIOD, CYCLES)
        error = measure.gain_error_pct(charges[1], charges[-1], SKEW, current)
        offset = -(charges[1] + charges[-1]) / 2 / current
        progress(f"VCTRL {point:.2f} V: gain error {error:+.2f} %, offset {offset * 1e12:+.1f} ps")
        worst = max(worst, abs(error))
    figure("gain_err_pct", worst)


def mismatch():
    """Worst |mismatch| over the window and the signed mismatch at 0.40 V."""
    plot = raw.plot(_path("mismatch.raw"))
    v, iup, idn = plot.scale, plot["iup"], plot["idn"]
    worst, where = measure.worst_mismatch(v, iup, idn, WINDOW[0], WINDOW[-1])
    progress(f"worst {worst:.3f} % at {where:.2f} V")
    figure("worst_pct", worst)
    figure("at040_pct", measure.mismatch_at(v, iup, idn, 0.40))


def startup():
    """Settling of REP and X to VCTRL after RESET_B, with VGP in its range, and REP at the release."""
    worst = 0.0
    worst_release = 0.0
    for run in STARTUP_RUNS:
        name = "_".join(run)
        title = (f"VCTRL held at {run[1]} V after the supply ramp" if run[0] == "held" else
                 f"VCTRL on its filter from {run[1]} V, {run[2]}s of reset during operation")
        plot = raw.plot(_path(f"startup_{name}.raw"))
        t = plot.scale
        vctrl = plot["v(vctrl)"]

        # find the release on the RESET_B pin, its last rising edge (the deck sets the times)
        reset = plot["v(reset_b)"]
        low = np.nonzero(reset < reset[-1] / 1000)[0]
        if not (reset[-1] > 0.5 and low.size):
            raise BenchError(f"{title}: RESET_B ends at {reset[-1]:.3f} V and is never low before: never released")
        edge = int(low[-1])
        release = measure.first_crossing(t, reset, reset[-1] / 2, after=t[edge])

        # Read REP at the last point before RESET_B rises, as the reset leaves it, since
        # the gate edges kick REP by several mV within the first picoseconds of the edge.
        level = float(vctrl[edge])
        offset = float(plot["v(xdut.rep)"][edge]) - level
        progress(f"{title}: RESET_B released at {release * 1e6:.3f} us with VCTRL at {level:.4f} V, "
                 f"REP - VCTRL {offset * 1e3:+.3f} mV")
        worst_release = max(worst_release, abs(offset))

        good = ((np.abs(plot["v(xdut.rep)"] - vctrl) <= STARTUP_TOLERANCE)
                & (np.abs(plot["v(xdut.x)"] - vctrl) <= STARTUP_TOLERANCE)
                & (np.abs(plot["v(xdut.vgp)"] - plot["v(xdut.vbp)"]) <= VGP_SPAN))
        settle = measure.settle_time(t, good, release)
        after = t >= release
        slope = np.abs(np.gradient(plot["v(xdut.vgp)"][after], t[after])).max()
        progress(f"{title}: VGP slews at most {slope * 1e-6:.3f} V/us")
        if settle is None:
            settle = t[-1] - release
            progress(f"{title}: not settled by the end of the run; "
                     f"printing the run length after release, {settle * 1e6:.2f} us, as a lower bound")
        else:
            progress(f"{title}: settled {settle * 1e6:.3f} us after release")
        worst = max(worst, settle)
    figure("settle_us", worst * 1e6)
    figure("rep_release_mv", worst_release * 1e3)


def hold():
    """Largest move of VCTRL over the run with RESET_B low, worst of both starts."""
    worst = 0.0
    for point in ("0.30", "0.50"):
        plot = raw.plot(_path(f"hold_{point}.raw"))
        drift = measure.largest_drift(plot["v(vctrl)"])
        progress(f"VCTRL from {point} V: drift {drift * 1e3:.3f} mV over {plot.scale[-1] * 1e6:.1f} us")
        worst = max(worst, drift)
    figure("drift_mv", worst * 1e3)


def acquire():
    """Time for VCTRL to rise from 0 V to 0.30 V with REF leading."""
    plot = raw.plot(_path("acquire.raw"))
    reach = measure.first_crossing(plot.scale, plot["v(vctrl)"], ACQUIRE_LEVEL)
    figure("reach_us", (reach - FIRST_EDGE) * 1e6)


def noise():
    """Output current noise at 1 MHz, an estimate from .noise."""
    plot = raw.plot(_path("noise.raw"))
    frequency = np.real(plot.scale)
    density = np.abs(plot["onoise_spectrum"])
    value = float(np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(density))))
    progress("estimate from .noise of the static pump with both sources on; "
             "ngspice has no periodic noise analysis")
    figure("in_1mhz_pa", value * 1e12)


def _loop(bench, crossover_name):
    """Lowest phase margin over the window and its crossover, from one loop gain per point."""
    points = []
    for point in WINDOW:
        plot = raw.plot(_path(f"{bench}_{point:.2f}.raw"))
        margin, crossover = measure.phase_margin(plot.scale, plot["loop"])
        progress(f"VCTRL {point:.2f} V: margin {margin:.2f} deg, crossover {crossover * 1e-6:.2f} MHz")
        points.append((point, margin, crossover))
    point, margin, crossover = measure.lowest_margin(points)
    progress(f"lowest margin at VCTRL {point:.2f} V")
    figure("pm_deg", margin)
    figure(crossover_name, crossover * 1e-6)


def pm_replica():
    """Replica loop: lowest margin over the window and its crossover."""
    _loop("pm_replica", "fc_mhz")


def pm_buffer():
    """Buffer loop in the macro: lowest margin over the window and its crossover."""
    _loop("pm_buffer", "gbw_mhz")


BENCHES = {"function": function, "mismatch": mismatch, "pm_replica": pm_replica,
           "pm_buffer": pm_buffer, "startup": startup, "hold": hold, "acquire": acquire, "noise": noise}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        fail(f"usage: python3 -m mimic.post {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (raw.RawError, measure.MeasureError, BenchError) as error:
        fail(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
