"""Net charge per cycle over input skew, VCTRL held by a source"""

import numpy as np

from . import measure, raw, sim
from .bench import FIRST_EDGE, PERIOD, progress, range_current, run_dir

HOLD = 0.40
CYCLES = 2
FIRST_SPAN = 15e-12
SECOND_SPAN = 10e-12
PROBES = "i(vhold) v(vctrl) v(xdut.x) v(xdut.dn) v(xdut.xcore.iup)"


def frame(extra=""):
    return f"""* bench frame
.param rsel={{range_100u}}
.param vstart={{vdd}} istart=10u tramp=10p
.param tper={PERIOD} tref={FIRST_EDGE} trst=1n rst0={{vdd}} skew=0 v0={HOLD}
.include benches/frame.inc
{extra}"""


def held_deck(skews, tag):
    """One transient per skew with VCTRL held at 0.40 V."""
    stop = FIRST_EDGE + PERIOD / 2 + CYCLES * PERIOD + 0.3e-9
    runs = []
    for index, skew in enumerate(skews):
        runs.append(f"alterparam skew={skew:.6e}\nreset\ntran 5p {stop:.4e} 0 5p\n"
                    f"write {tag}_{index}.raw {PROBES}")
    body = frame(f"vhold vctrl 0 {HOLD}\n.save {PROBES}\n.control\n" + "\n".join(runs) + "\n.endc")
    return sim.deck(f"mimic-pump {tag}: charge per cycle over skew", body)


def charges(skews, tag):
    """Net charge per cycle into VCTRL for each skew, and the plots."""
    sim.run(tag, held_deck(skews, tag))
    start = FIRST_EDGE + PERIOD / 2
    plots = [raw.plot(f"{run_dir()}/{tag}_{index}.raw") for index in range(len(skews))]
    values = [measure.charge_per_cycle(p.scale, p["i(vhold)"], start, PERIOD, CYCLES) for p in plots]
    for skew, value in zip(skews, values):
        progress(f"{tag}: skew {skew * 1e12:+.2f} ps, net charge {value * 1e15:+.4f} fC per cycle")
    return np.array(values), plots


def zero_skew():
    """Zero-charge skew in two passes; returns (skew, slope error %, plots of the second pass)."""
    current = range_current()
    first = [-FIRST_SPAN, FIRST_SPAN]
    values, _ = charges(first, "skew_coarse")
    guess, _ = measure.zero_crossing(first, values)
    progress(f"first estimate {guess * 1e12:+.2f} ps")
    second = [guess - SECOND_SPAN, guess + SECOND_SPAN]
    values, plots = charges(second, "skew_fine")
    crossing, _ = measure.zero_crossing(second, values)
    slope = measure.slope_error_pct(second[0], values[0], second[1], values[1], current)
    return crossing, slope, plots
