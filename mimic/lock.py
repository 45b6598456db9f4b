"""Locked-loop record: the macro with a linear VCO"""

import argparse
import math
import os
import sys

import numpy as np

from . import raw, record
from .bench import FIRST_EDGE, PERIOD, BenchError, fail

KVCO = 500e6
CENTER = 0.40
START_SKEW = 100e-12
EDGE = 30e-12
STEP = 5e-12
SEGMENT = 20
LOCKED_PS = 1.0


def deck(point, cycles):
    vdd = point["vdd"]
    frequency = 1 / PERIOD
    start = FIRST_EDGE + EDGE / 2 + START_SKEW
    # tanh of the sine: 10 to 90 % in 0.8 EDGE, as a linear ramp of EDGE
    width = 0.8 * EDGE * 2 * math.pi * frequency / (2 * math.atanh(0.8))
    stops = [FIRST_EDGE + (n + 0.25) * PERIOD for n in range(SEGMENT, cycles, SEGMENT)]
    stop = FIRST_EDGE + (cycles + 0.5) * PERIOD

    def report(index):
        cycle = min((index + 1) * SEGMENT, cycles)
        return [f"meas tran tref when v(ref)={vdd / 2} rise=last",
                f"meas tran tfb when v(fb)={vdd / 2} rise=last",
                "let skew = (tfb - tref) * 1e12",
                "let vc = v(vctrl)[length(time) - 1]",
                f"echo \"{record.MARK} {cycle} $&skew $&vc\""]

    control = record.segments(f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}", stops, report)
    return f"""mimic-pump locked loop with a linear VCO
.include header.spice
.include cells.spice

* supply, reference current and static pins
vsupply vdd 0 {{vdd}}
ibias vdd ibias 10u
vrange range_src 0 {{range_100u*vdd}}
rrange range_src range 1k
vreset reset_src 0 {{vdd}}
rreset reset_src reset_b 1k

* REF at 160 MHz through 50 ohm
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref ref_src ref 50

* linear VCO outside the IP: excess phase in cycles on LEAD, FB through 50 ohm
bvco 0 lead i = {KVCO:.6e} * (v(vctrl) - {CENTER})
clead lead 0 1
bfb fb_src 0 v = {{vdd}} * (0.5 + 0.5 * tanh(sin(2 * pi * ({frequency:.6e} * (time - {start:.6e}) + v(lead))) / {width:.6e}))
rfb fb_src fb 50

xdut vdd 0 ibias ref fb reset_b range vctrl mimic_pump
cvco vctrl 0 {record.VCO_INPUT}

* start at the VCO's centre with both phase flip-flops clear
.ic v(vctrl)={CENTER} v(xdut.xlpf.nz)={CENTER} v(lead)=0
.ic v(xdut.xpfd.xflop_up.net5)=0 v(xdut.xpfd.xflop_dn.net5)=0

.save v(ref) v(fb) v(vctrl)
.control
{chr(10).join(control)}
write lock.raw v(ref) v(fb) v(vctrl)
.endc
.end
"""


def skews(plot, vdd):
    """Skew t(FB) - t(REF) at each REF edge that has an FB edge within half a period."""
    t = plot.scale
    ref = record.rising_edges(t, plot["v(ref)"], vdd / 2)
    fb = record.rising_edges(t, plot["v(fb)"], vdd / 2)
    if ref.size < 2 or fb.size < 2:
        raise BenchError(f"{ref.size} REF and {fb.size} FB edges: the clocks did not run")
    return record.edge_skews(ref, fb)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mimic.lock")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--range-100u", type=int, choices=(0, 1), default=0)
    parser.add_argument("--cycles", type=int, default=320)
    parser.add_argument("--average", type=int, default=64)
    args = parser.parse_args(argv)
    if args.cycles < 3 * args.average:
        fail("--cycles must be at least three times --average")

    try:
        point = record.corner(args.corner)
        name = f"lock_{args.corner}_r{args.range_100u}"
        path = record.folder(name, point, args.range_100u)
        record.say(f"# {name}: {args.cycles} cycles from a skew of {START_SKEW * 1e12:+.0f} ps, "
                   f"VCO gain {KVCO * 1e-6:.0f} MHz/V; folder {path}")

        # run the loop, one progress line per segment
        def progress(fields):
            cycle, skew, vctrl = int(fields[0]), float(fields[1]), float(fields[2])
            skew -= round(skew * 1e-12 / PERIOD) * PERIOD * 1e12
            record.say(f"# cycle {cycle} of {args.cycles}: skew {skew:+.1f} ps, VCTRL {vctrl:.4f} V")

        record.run(path, "lock", deck(point, args.cycles), progress)

        # measure the settled skew
        plot = raw.plot(os.path.join(path, "lock.raw"))
        skew = skews(plot, point["vdd"])
        last = skew[-args.average:]
        before = skew[-2 * args.average:-args.average]
        settled = float(last.mean())
        away = np.nonzero(np.abs(skew - settled) > LOCKED_PS * 1e-12)[0]
        locked = int(away[-1]) + 1 if away.size else 0
        vctrl = record.cycle_means(plot.scale, plot["v(vctrl)"],
                                   FIRST_EDGE + (args.cycles - args.average) * PERIOD, PERIOD, args.average)
    except (raw.RawError, BenchError, OSError) as error:
        fail(str(error))

    record.write_result(os.path.join(path, "result.txt"), [
        f"lock record, {args.corner}, range_100u={args.range_100u} ({record.netlists()}, ngspice)",
        f"linear VCO outside the IP: {KVCO * 1e-6:.0f} MHz/V, {1e-6 / PERIOD:.0f} MHz at VCTRL = {CENTER:.2f} V",
        f"{args.cycles} cycles from a skew of {START_SKEW * 1e12:+.1f} ps, time step at most {STEP * 1e12:.0f} ps",
        f"within {LOCKED_PS:.0f} ps of the settled skew from cycle {locked} on",
        f"settled skew t(FB) - t(REF), mean of the last {args.average} cycles: {settled * 1e12:+.3f} ps "
        f"(the {args.average} before: {before.mean() * 1e12:+.3f} ps, "
        f"spread over the last: {np.ptp(last) * 1e12:.3f} ps)",
        f"VCTRL, mean of the last {args.average} cycles: {vctrl.mean():.4f} V",
    ])


if __name__ == "__main__":
    main(sys.argv[1:])
