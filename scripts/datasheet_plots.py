#!/usr/bin/env python3
"""Datasheet curves from a sign-off run"""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from mimic import measure, raw, skew  # noqa: E402
from mimic.bench import FIRST_EDGE, PERIOD  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RANGES = {0: "25 uA", 1: "100 uA"}
SIZE = (7.0, 3.2)
DPI = 90
LOOP_POINT = 0.40


def folder(run, bench, corner, sel):
    found = sorted(glob.glob(os.path.join(run, "spec", bench, f"{corner}_range_100u_{sel}*")))
    found = [path for path in found if os.path.isdir(path)]
    if not found:
        sys.exit(f"datasheet_plots: no run of {bench} at {corner}, range_100u={sel} under {run}")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}: {os.path.getsize(path) / 1000:.0f} kB")


def mismatch(run, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for sel, axis in zip(RANGES, axes):
        for corner in CORNERS:
            plot = raw.plot(os.path.join(folder(run, "mismatch", corner, sel), "mismatch.raw"))
            iup, idn = np.real(plot["iup"]), np.real(plot["idn"])
            axis.plot(np.real(plot.scale), 200 * (iup - idn) / (iup + idn), label=corner)
        axis.set_title(f"{RANGES[sel]} range")
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("(Iup - Idn) / mean (%)")
    axes[0].legend(fontsize=8)
    save(figure, os.path.join(out, "datasheet_mismatch.png"))


def pass_charges(path, tag):
    """Skews and settled charges of one pass of the spo search, from its deck and raw files."""
    deck = os.path.join(path, f"{tag}.sp")
    if not os.path.exists(deck):
        return [], []
    with open(deck) as handle:
        skews = [float(value) for value in re.findall(r"alterparam skew=(\S+)", handle.read())]
    values = []
    for index in range(len(skews)):
        plot = raw.plot(os.path.join(path, f"{tag}_{index}.raw"))
        values.append(skew.cycle_charges(plot, skew.plot_cycles(plot))[-2:].mean())
    return skews, values


def charge(run, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for sel, axis in zip(RANGES, axes):
        for corner in CORNERS:
            path = folder(run, "spo", corner, sel)
            points = {}
            for tag in ("skew_coarse", "skew_fine", "skew_fine_third"):
                for value_skew, value in zip(*pass_charges(path, tag)):
                    points[value_skew] = value
            ordered = sorted(points)
            axis.plot([s * 1e12 for s in ordered], [points[s] * 1e15 for s in ordered], "o-", label=corner)
        current = 25e-6 * (4 if sel else 1)
        line = np.array([-15e-12, 15e-12])
        axis.plot(line * 1e12, current * line * 1e15, "k--", lw=0.8, label="range current")
        axis.axhline(0, color="grey", lw=0.5)
        axis.axvline(0, color="grey", lw=0.5)
        axis.set_title(f"{RANGES[sel]} range, VCTRL 0.40 V")
        axis.set_xlabel("skew t(FB) - t(REF) (ps)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("net charge per cycle (fC)")
    axes[0].legend(fontsize=7)
    save(figure, os.path.join(out, "datasheet_charge.png"))


def loops(run, out):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 4.6), sharex="col")
    # the buffer's loop with UP alone on, its lowest-margin pump state
    files = {"pm_replica": "pm_replica", "pm_buffer": "pm_buffer_up1_dn0"}
    for column, bench in enumerate(files):
        for corner in CORNERS:
            for sel in RANGES:
                path = os.path.join(folder(run, bench, corner, sel), f"{files[bench]}_{LOOP_POINT:.2f}.raw")
                plot = raw.plot(path)
                frequency, loop = np.real(plot.scale), np.asarray(plot["loop"])
                style = "-" if sel else ":"
                label = f"{corner}, {RANGES[sel]}"
                axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(loop)), style, label=label)
                axes[1, column].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style)
        title = "replica loop" if bench == "pm_replica" else "buffer, UP alone on"
        axes[0, column].set_title(f"{title}, VCTRL {LOOP_POINT:.2f} V")
        axes[0, column].axhline(0, color="grey", lw=0.5)
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row, column].grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(fontsize=6)
    save(figure, os.path.join(out, "datasheet_loops.png"))


def ripple(run, out):
    figure, axis = plt.subplots(figsize=(4.6, 3.2))
    for corner in CORNERS:
        plot = raw.plot(os.path.join(folder(run, "ripple", corner, 1), "ripple.raw"))
        t, v = plot.scale, np.real(plot["v(vctrl)"])
        start = FIRST_EDGE + 3 * PERIOD - PERIOD / 4
        inside = (t >= start) & (t <= start + PERIOD)
        grid = np.linspace(FIRST_EDGE + 3.4 * PERIOD, FIRST_EDGE + 5.4 * PERIOD, 2048, endpoint=False)
        level, amplitude = measure.reference_spur(np.interp(grid, t, v), 2, PERIOD, 500e6)
        print(f"{corner}: ripple {np.ptp(v[inside]) * 1e3:.2f} mV peak to peak, {amplitude * 1e6:.1f} uV "
              f"at 160 MHz, reference spur {level:.1f} dBc at 500 MHz/V")
        axis.plot((t[inside] - start) * 1e9, (v[inside] - v[inside].mean()) * 1e3, label=corner)
    axis.set_title("VCTRL ripple, 100 uA range, at lock skew")
    axis.set_xlabel("time in the cycle (ns)")
    axis.set_ylabel("VCTRL - mean (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, os.path.join(out, "datasheet_ripple.png"))


def main():
    parser = argparse.ArgumentParser(prog="scripts/datasheet_plots.py")
    parser.add_argument("--run", default="build/signoff/mimic_pump")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    for draw in (mismatch, charge, loops, ripple):
        draw(args.run, args.out)


if __name__ == "__main__":
    main()
