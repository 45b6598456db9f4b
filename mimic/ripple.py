"""Ripple bench: VCTRL peak-to-peak with the loop filter at the zero-charge skew"""

from . import measure, raw, sim
from .bench import BenchError, FIRST_EDGE, PERIOD, fail, figure, progress, run_dir
from .skew import frame, zero_skew

CYCLES = 6


def main():
    try:
        crossing, _, _ = zero_skew(centred=False)
        progress(f"zero-charge skew {crossing * 1e12:+.2f} ps")
        stop = FIRST_EDGE + (CYCLES - 0.5) * PERIOD
        body = frame(f".save v(vctrl)\n.control\n"
                     f"alterparam skew={crossing:.6e}\nreset\ntran 5p {stop:.4e} 0 5p\n"
                     f"write ripple.raw v(vctrl)\n.endc")
        sim.run("ripple", sim.deck("mimic-pump ripple at the zero-charge skew", body))
        plot = raw.plot(f"{run_dir()}/ripple.raw")
        start = FIRST_EDGE + (CYCLES - 2.5) * PERIOD
        vpp = measure.peak_to_peak(plot.scale, plot["v(vctrl)"], start, start + 2 * PERIOD)
    except (raw.RawError, measure.MeasureError, BenchError) as error:
        fail(str(error))
    figure("vpp_mv", vpp * 1e3)
    figure("skew_ps", crossing * 1e12)


if __name__ == "__main__":
    main()
