"""Static phase offset bench: the skew of zero net charge at VCTRL = 0.40 V"""

import numpy as np

from . import measure, raw
from .bench import BenchError, FIRST_EDGE, PERIOD, env, fail, figure, progress
from .skew import zero_skew


def main():
    try:
        # A mismatch sample is judged on its offset alone, so one settled pass either side of
        # zero skew serves; the nominal run centres its settled pass on the crossing for the slope.
        sample = bool(env("SIGNOFF_SEED", ""))
        crossing, slope, plots = zero_skew(centred=not sample)
        plot = plots[1]
        t = plot.scale
        start = FIRST_EDGE + PERIOD / 2
        vdd = float(np.max(plot["v(xdut.dn)"]))
        edge = measure.first_crossing(t, plot["v(xdut.dn)"], vdd / 2, after=start)
        x_error = np.interp(edge, t, plot["v(xdut.x)"] - plot["v(vctrl)"])
        idle = FIRST_EDGE + (int((t[-1] - FIRST_EDGE) / PERIOD) - 0.1) * PERIOD
        x_idle = np.interp(idle, t, plot["v(xdut.x)"] - plot["v(vctrl)"])
        source = plot["v(xdut.xcore.iup1)"][t >= start]
    except (raw.RawError, measure.MeasureError, BenchError) as error:
        fail(str(error))
    progress(f"V(X) - V(VCTRL) at the DN edge {x_error * 1e3:+.3f} mV, between pulses {x_idle * 1e3:+.3f} mV; "
             f"up switch source node {source.min():.3f} to {source.max():.3f} V")
    figure("offset_ps", crossing * 1e12)
    figure("slope_err_pct", slope)
    figure("x_dn_mv", x_error * 1e3)
    figure("x_idle_mv", x_idle * 1e3)
    figure("up_source_v", float(source.min()))


if __name__ == "__main__":
    main()
