"""Drift record: the replica loop and VCTRL over many loop time constants"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import raw, record
from .bench import FIRST_EDGE, PERIOD, UNIT_CURRENT, BenchError, fail

START = 0.40
EDGE = 30e-12
STEP = 20e-12
SEGMENT = 40


def deck(point, cycles):
    stops = [FIRST_EDGE + (n + 0.25) * PERIOD for n in range(SEGMENT, cycles, SEGMENT)]
    stop = FIRST_EDGE + (cycles + 0.25) * PERIOD

    def report(index):
        cycle = min((index + 1) * SEGMENT, cycles)
        return ["let last = length(time) - 1",
                "let vc = v(vctrl)[last]",
                "let vg = v(xdut.vgp)[last]",
                f"echo \"{record.MARK} {cycle} $&vc $&vg\""]

    control = record.segments(f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}", stops, report)
    return f"""mimic-pump drift at zero skew with the filter free
.include header.spice
.include cells.spice

* supply, reference current and static pins
vsupply vdd 0 {{vdd}}
ibias vdd ibias 10u
vrange range_src 0 {{range_100u*vdd}}
rrange range_src range 1k
vreset reset_src 0 {{vdd}}
rreset reset_src reset_b 1k

* REF and FB at 160 MHz and zero skew, 50 ohm, 30 ps edges
vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref ref_src ref 50
vfb fb_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rfb fb_src fb 50

xdut vdd 0 ibias ref fb reset_b range vctrl mimic_pump
cvco vctrl 0 {record.VCO_INPUT}

* start the filter at 0.40 V with both phase flip-flops clear
.ic v(vctrl)={START} v(xdut.xlpf.nz)={START}
.ic v(xdut.xpfd.xflop_up.net5)=0 v(xdut.xpfd.xflop_dn.net5)=0

.save v(vctrl) v(xdut.vgp)
.control
{chr(10).join(control)}
write drift.raw v(vctrl) v(xdut.vgp)
.endc
.end
"""


def slope_mv_per_us(times, values):
    return float(np.polyfit(times * 1e6, values * 1e3, 1)[0])


def one_range(point, range_100u, cycles):
    """Run one range; return its summary line."""
    label = f"{UNIT_CURRENT * 1e6 * (4 if range_100u else 1):.0f} uA"
    name = f"drift_{point['name']}_r{range_100u}"
    path = record.folder(name, point, range_100u)
    record.say(f"# {label}: {cycles} cycles in {path}")

    # run, one progress line per segment
    def progress(fields):
        record.say(f"# {label}: cycle {int(fields[0])} of {cycles}, "
                   f"VCTRL {float(fields[1]):.4f} V, VGP {float(fields[2]):.4f} V")

    record.run(path, "drift", deck(point, cycles), progress)

    # average each cycle, then fit the second half
    plot = raw.plot(os.path.join(path, "drift.raw"))
    t = plot.scale
    vctrl = record.cycle_means(t, plot["v(vctrl)"], FIRST_EDGE, PERIOD, cycles)
    vgp = record.cycle_means(t, plot["v(xdut.vgp)"], FIRST_EDGE, PERIOD, cycles)
    middle = FIRST_EDGE + (np.arange(cycles) + 0.5) * PERIOD
    with open(os.path.join(path, "cycles.csv"), "w") as handle:
        handle.write("cycle,time_us,vctrl_v,vgp_v\n")
        for row in zip(range(cycles), middle * 1e6, vctrl, vgp):
            handle.write("{},{:.5f},{:.6f},{:.6f}\n".format(*row))
    half = cycles // 2
    first = [slope_mv_per_us(middle[:half], v[:half]) for v in (vctrl, vgp)]
    second = [slope_mv_per_us(middle[half:], v[half:]) for v in (vctrl, vgp)]
    return (f"{label}: second half ({middle[half] * 1e6:.2f} to {middle[-1] * 1e6:.2f} us) "
            f"VCTRL {second[0]:+.3f} mV/us, VGP {second[1]:+.3f} mV/us "
            f"(first half {first[0]:+.3f} and {first[1]:+.3f} mV/us); "
            f"cycle means VCTRL {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, VGP {vgp[0]:.4f} to {vgp[-1]:.4f} V")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mimic.drift")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--cycles", type=int, default=480)
    parser.add_argument("--range-100u", type=int, choices=(0, 1), action="append",
                        help="one range (repeat for both, the default)")
    args = parser.parse_args(argv)
    ranges = args.range_100u or [0, 1]
    if args.cycles < 2 * SEGMENT:
        fail(f"--cycles must be at least {2 * SEGMENT}")

    try:
        point = record.corner(args.corner)
        with ThreadPoolExecutor(max_workers=2) as pool:
            lines = list(pool.map(lambda r: one_range(point, r, args.cycles), ranges))
    except (raw.RawError, BenchError, OSError) as error:
        fail(str(error))

    record.write_result(os.path.join("build", "records", f"drift_{args.corner}.txt"), [
        f"drift record, {args.corner} (process {point['process']}, {point['vdd']} V, {point['temp']} C, "
        f"res {point.get('res', 'typ')}, cap {point.get('cap', 'typ')}), {record.netlists()}, ngspice",
        f"filter started at {START:.2f} V, REF and FB at zero skew, {args.cycles} cycles "
        f"({args.cycles * PERIOD * 1e6:.2f} us), time step at most {STEP * 1e12:.0f} ps",
    ] + lines)


if __name__ == "__main__":
    main(sys.argv[1:])
