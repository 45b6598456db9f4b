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


def releases(t, reset):
    """(release, end of its window) for every rising edge of RESET_B, each window ending where
    RESET_B starts to fall again or at the end of the run."""
    high = reset > reset.max() / 2
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    if not high[-1] or rises.size == 0:
        raise BenchError(f"RESET_B ends at {reset[-1]:.3f} V or never rises: never released")
    found = []
    for rise in rises:
        full = rise + int(np.argmax(reset[rise:] >= 0.99 * reset.max()))
        leaving = np.nonzero(reset[full:] < 0.99 * reset.max())[0]
        found.append((int(rise), full + int(leaving[0]) if leaving.size else t.size))
    return found


def startup():
    """Settling of REP and X to VCTRL after each release of RESET_B, with VGP in its range, and
    REP at each release."""
    worst = 0.0
    worst_release = 0.0
    for point in ("0.30", "0.50"):
        plot = raw.plot(_path(f"startup_{point}.raw"))
        t = plot.scale
        vctrl, rep, reset = plot["v(vctrl)"], plot["v(xdut.rep)"], plot["v(reset_b)"]
        good = ((np.abs(rep - vctrl) <= STARTUP_TOLERANCE)
                & (np.abs(plot["v(xdut.x)"] - vctrl) <= STARTUP_TOLERANCE)
                & (np.abs(plot["v(xdut.vgp)"] - plot["v(xdut.vbp)"]) <= VGP_SPAN))
        for number, (rise, end) in enumerate(releases(t, reset), 1):
            release = measure.first_crossing(t, reset, reset.max() / 2, after=t[rise - 1])
            title = f"VCTRL from {point} V, release {number} at {release * 1e6:.2f} us"

            # Read REP at the last point before RESET_B rises, as the reset leaves it, since
            # the gate edges kick REP by several mV within the first picoseconds of the edge.
            low = int(np.nonzero(reset[:rise] < reset.max() / 100)[0][-1])
            offset = float(rep[low] - vctrl[low])
            progress(f"{title}: VCTRL {vctrl[low]:.4f} V, REP - VCTRL {offset * 1e3:+.3f} mV")
            worst_release = max(worst_release, abs(offset))

            window = slice(rise - 1, end)
            slope = np.abs(np.gradient(plot["v(xdut.vgp)"][window], t[window])).max()
            progress(f"{title}: VGP slews at most {slope * 1e-6:.3f} V/us")
            settle = measure.settle_time(t[window], good[window], release)
            if settle is None:
                settle = t[end - 1] - release
                progress(f"{title}: not settled before the next event; printing its window, "
                         f"{settle * 1e6:.2f} us, as a lower bound")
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


def _window_margin(name, title=""):
    """(point, margin, crossover) of the lowest margin over the window, from one loop gain a
    point in NAME_<point>.raw; title, if any, leads each line that it prints."""
    lead = f"{title}, " if title else ""
    points = []
    for point in WINDOW:
        plot = raw.plot(_path(f"{name}_{point:.2f}.raw"))
        margin, crossover = measure.phase_margin(plot.scale, plot["loop"])
        progress(f"{lead}VCTRL {point:.2f} V: margin {margin:.2f} deg, crossover {crossover * 1e-6:.2f} MHz")
        points.append((point, margin, crossover))
    point, margin, crossover = measure.lowest_margin(points)
    progress(f"{title + ': ' if title else ''}lowest margin at VCTRL {point:.2f} V")
    return point, margin, crossover


def _loop(bench, crossover_name):
    """Lowest phase margin over the window and its crossover, from one loop gain per point."""
    _, margin, crossover = _window_margin(bench)
    figure("pm_deg", margin)
    figure(crossover_name, crossover * 1e-6)


def pm_replica():
    """Replica loop: lowest margin over the window and its crossover."""
    _loop("pm_replica", "fc_mhz")


# pump states of the pm_buffer deck: figure name, the deck's UP and DN levels, words
PUMP_STATES = (("idle", "up0_dn0", "both main sources on X"), ("up", "up1_dn0", "UP alone on"),
               ("dn", "up0_dn1", "DN alone on"), ("both", "up1_dn1", "UP and DN on"))


def pm_buffer():
    """Buffer loop in the macro in each pump state: the lowest margin of each state over the
    window, the lowest of all states and its crossover."""
    lowest = []
    for state, levels, words in PUMP_STATES:
        _, margin, crossover = _window_margin(f"pm_buffer_{levels}", words)
        figure(f"pm_{state}_deg", margin)
        lowest.append((words, margin, crossover))
    words, margin, crossover = measure.lowest_margin(lowest)
    progress(f"lowest margin of all states: {words}")
    figure("pm_deg", margin)
    figure("gbw_mhz", crossover * 1e-6)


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
