"""Block benches that give the real-number model its parameters"""

import os

import numpy as np
from scipy.optimize import least_squares

from . import measure, raw, sim
from .bench import FIRST_EDGE, PERIOD, BenchError, env, progress, run_dir
from .skew import SPAN, START

POINTS = 25

# held bench: one cycle's skew and X offset each, the first two to settle
HELD_SKEWS = (0.0, 0.0, 0.0, -SPAN, SPAN, 0.0, 0.0)
HELD_OFFSETS = (0.0, 0.0, 0.0, 0.0, 0.0, 1e-3, -1e-3)
ZERO, EARLY, LATE, ABOVE, BELOW = 2, 3, 4, 5, 6
EDGE = 30e-12

# Each cycle's switching currents are kept from 250 ps before its REF edge to 3.3 ns after it,
# where SN has long settled; X steps between cycles at 3.6 ns, outside that window.
WAVE_START = -250e-12
WAVE_STEP = 2e-12
WAVE_POINTS = 1776
X_STEP_AT = 3.6e-9

# bias, core and buffer with the steering pins held
STATIC_FRAME = """.param rsel={range_100u}
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vrange range_src 0 {rsel*vdd}
rrange range_src range 1k
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb out x vgp vgp rep mp_core
xbuf vdd 0 vbp out x x mp_ubuf
vreset reset_b 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold out 0 0.4
"""


def supply():
    return float(env("SIGNOFF_VDD"))


def grid():
    return np.linspace(0.0, supply(), POINTS)


def _plot(name):
    return raw.plot(os.path.join(run_dir(), name))


# ---------------------------------------------------------------- static currents

def current_tables():
    """Net current into VCTRL over 0 V to VDD: up pair on, down pair on, both on X."""
    vdd = supply()
    step = vdd / (POINTS - 1)
    sweep = f"dc vhold 0 {vdd + step / 2:.6f} {step:.6f}"
    body = STATIC_FRAME + f""".control
alter vup dc = {vdd}
alter vupb dc = 0
{sweep}
let up = i(vhold)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
{sweep}
let dn = i(vhold)
alter vdn dc = 0
alter vdnb dc = {vdd}
{sweep}
let idle = i(vhold)
let up = dc1.up
let dn = dc2.dn
settype notype up dn idle
write tables.raw up dn idle
.endc"""
    sim.run("tables", sim.deck("mimic-pump model: static currents over the control node", body))
    plot = _plot("tables.raw")
    volts = np.real(plot.scale)
    if volts.size < POINTS or volts[-1] < vdd - 1e-6:
        raise BenchError(f"current sweep stops at {volts[-1]:.3f} V with {volts.size} points")
    return {name: np.interp(grid(), volts, np.real(plot[name])) for name in ("up", "dn", "idle")}


# ---------------------------------------------------------------- admittance fits

def fit(residual, start, what, worst_allowed=0.05):
    """Least-squares fit in log parameters; fails where the worst relative error is large."""
    solution = least_squares(residual, np.log(start))
    worst = float(np.max(np.abs(residual(solution.x))))
    if not solution.success or worst > worst_allowed:
        raise BenchError(f"{what} does not fit its network (worst error {worst * 100:.1f} %)")
    return tuple(np.exp(solution.x)), worst


def relative(model, measured, scale=None):
    """Error of a fitted admittance against the measured one, over the measured magnitude or
    over another scale."""
    error = (model - measured) / np.abs(measured if scale is None else scale)
    return np.concatenate([error.real, error.imag])


def filter_values():
    """Zero resistor, series and shunt capacitance of mp_lpf from its admittance."""
    body = """vin vctrl 0 dc 0 ac 1
xlpf vctrl 0 mp_lpf
.control
ac dec 20 1e4 1e9
let y = -i(vin)
settype notype y
write lpf.raw y
.endc"""
    sim.run("lpf", sim.deck("mimic-pump model: loop filter admittance", body))
    plot = _plot("lpf.raw")
    omega = 2 * np.pi * np.real(plot.scale)
    admittance = np.asarray(plot["y"])

    def residual(log_values):
        r, c_series, c_shunt = np.exp(log_values)
        return relative(1j * omega * c_shunt + 1j * omega * c_series / (1 + 1j * omega * r * c_series),
                        admittance)

    values, _ = fit(residual, [2e3, 20e-12, 2e-12], "the loop filter's admittance")
    return values


def network_values():
    """R1, C12 and the capacitances of SN, OUT and X inside the core, from its admittances
    with OUT and X driven in turn and the pump idle, up to 50 GHz.

    The source nodes of the pairs parked on X hang on X through the switches' on-resistance, a
    branch of R and C whose time constant is how far they lag X.
    """
    body = STATIC_FRAME.replace("xbuf vdd 0 vbp out x x mp_ubuf\n", "vx x 0 dc 0.4 ac 0\n").replace(
        "vhold out 0 0.4", "vhold out 0 dc 0.4 ac 0") + """.control
alter vx ac = 1
ac dec 20 1e6 5e10
alter vx ac = 0
alter vhold ac = 1
ac dec 20 1e6 5e10
let y_xx = -ac1.i(vx)
let y_ox = -ac1.i(vhold)
let y_oo = -i(vhold)
settype notype y_xx y_ox y_oo
write network.raw y_xx y_ox y_oo
.endc"""
    sim.run("network", sim.deck("mimic-pump model: spike filter and core capacitances", body))
    plot = _plot("network.raw")
    s = 2j * np.pi * np.real(plot.scale)
    measured = [np.asarray(plot[name]) for name in ("y_xx", "y_ox", "y_oo")]

    # The sources parked on X add their output conductance there.
    def admittances(values):
        r1, c12, c_sn, c_out, c_x, g_x, r_source, c_source = values
        node = 1 / r1 + s * (c12 + c_sn)
        y_xx = g_x + s * c_x + 1 / (r_source + 1 / (s * c_source)) + s * c12 * (1 - s * c12 / node)
        y_ox = -s * c12 / (r1 * node)
        y_oo = s * c_out + (1 / r1) * (1 - 1 / (r1 * node))
        return y_xx, y_ox, y_oo

    # The transfer admittance falls far below the driving-point ones at high frequency, where
    # R1's own capacitance bends it; its error counts against their geometric mean.
    scales = [measured[0], np.sqrt(np.abs(measured[0] * measured[2])), measured[2]]

    def residual(log_values):
        return np.concatenate([relative(model, data, scale) for model, data, scale in
                               zip(admittances(np.exp(log_values)), measured, scales)])

    values, worst = fit(residual, [220.0, 4e-12, 0.2e-12, 0.1e-12, 0.2e-12, 3e-6, 50.0, 0.25e-12],
                        "the core's admittance at OUT and X", worst_allowed=0.10)
    r1, c12, c_sn, c_out, c_x, g_x, r_source, c_source = values
    progress(f"spike filter: R1 {r1:.1f} ohm, C12 {c12 * 1e12:.3f} pF; SN {c_sn * 1e15:.1f} fF, "
             f"OUT {c_out * 1e15:.1f} fF and X {c_x * 1e15:.1f} fF to ground in the core, {g_x * 1e6:.2f} uS "
             f"at X, source nodes {c_source * 1e15:.1f} fF through {r_source:.1f} ohm "
             f"({r_source * c_source * 1e12:.1f} ps; worst error {worst * 100:.1f} %)")
    return {"r_spike": r1, "c_spike": c12, "c_sn": c_sn, "c_out": c_out, "c_x_core": c_x + c_source,
            "source_lag": r_source * c_source}


def rational_fit(s, values, numerator, denominator, iterations=20):
    """Sanathanan-Koerner fit of values at s (scaled) by a ratio of real polynomials, in relative
    error; returns both coefficient lists in rising powers."""
    weight = np.ones(s.size)
    for _ in range(iterations):
        columns = [s ** k for k in range(numerator + 1)] + [-values * s ** k for k in range(1, denominator + 1)]
        matrix = np.array(columns).T / (weight * np.abs(values))[:, None]
        target = values / (weight * np.abs(values))
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        top, bottom = solution[:numerator + 1], np.concatenate(([1.0], solution[numerator + 1:]))
        weight = np.abs(np.polyval(bottom[::-1], s))
    return top, bottom


def buffer_values(poles=2):
    """mp_ubuf in unity gain on X: its output admittance, a capacitance beside a rational part
    with two poles, and the current that it drives into a held X from its input, with the
    same poles."""
    body = """vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
vin inp 0 dc 0.4 ac 0
xbuf vdd 0 vbp inp x x mp_ubuf
vx x 0 dc 0.4 ac 1
.control
op
write buffer_op.raw i(vx)
ac dec 20 1e4 1e10
alter vx ac = 0
alter vin ac = 1
ac dec 20 1e4 1e10
let y_out = -ac1.i(vx)
let y_drive = ac2.i(vx)
settype notype y_out y_drive
write buffer.raw y_out y_drive
.endc"""
    sim.run("buffer", sim.deck("mimic-pump model: buffer admittance on X", body))
    offset = float(np.real(_plot("buffer_op.raw")["i(vx)"][0]))
    plot = _plot("buffer.raw")
    scale = 2 * np.pi * 1e7
    s = 2j * np.pi * np.real(plot.scale) / scale
    y_out, y_drive = np.asarray(plot["y_out"]), np.asarray(plot["y_drive"])

    # output admittance: one numerator power more than the denominator leaves s C at high frequency
    top, bottom = rational_fit(s, y_out, poles + 1, poles)
    roots = np.roots(bottom[::-1])
    if np.any(roots.real >= 0) or np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)):
        raise BenchError(f"the buffer's admittance has poles {roots * scale / (2 * np.pi * 1e6)} MHz, "
                         f"not {poles} real stable ones")
    roots = roots.real
    capacitance = top[-1] / bottom[-1] / scale

    # the rest of each admittance as a constant and one residue a pole, in error relative to
    # the whole admittance
    def residues(values, whole, band, extra=()):
        columns = [np.ones_like(s), *extra] + [1 / (s - pole) for pole in roots]
        matrix = np.array(columns).T[band] / np.abs(whole[band])[:, None]
        target = values[band] / np.abs(whole[band])
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        model = np.array(columns).T[band] @ solution
        return solution, float(np.max(np.abs(model - values[band]) / np.abs(whole[band])))

    # The drive also carries the input devices' capacitance from VCTRL to X.
    everywhere = np.ones(s.size, dtype=bool)
    active, out_error = residues(y_out - s * scale * capacitance, y_out, everywhere)
    drive, drive_error = residues(y_drive, y_drive, everywhere, (s,))
    if out_error > 0.05 or drive_error > 0.10:
        raise BenchError(f"the buffer's admittances do not fit two poles (worst errors "
                         f"{out_error * 100:.1f} % and {drive_error * 100:.1f} %)")
    progress(f"buffer: {capacitance * 1e12:.3f} pF on X, poles at "
             f"{', '.join(f'{-pole * scale / (2 * np.pi * 1e6):.2f}' for pole in roots)} MHz, "
             f"{active[0] * 1e3:.3f} mS and {drive[0] * 1e3:.3f} mS direct, {drive[1] / scale * 1e15:.1f} fF "
             f"from VCTRL, {offset * 1e9:+.2f} nA into X held at its input (worst errors "
             f"{out_error * 100:.1f} % and {drive_error * 100:.1f} %)")
    return {"c_buffer": capacitance, "poles": roots * scale,
            "out": (active[0], active[1:] * scale), "drive": (drive[0], drive[2:] * scale),
            "c_feed": drive[1] / scale, "offset": offset}


def servo_time():
    """First-order time of the replica servo, 1 / (2 pi f_c) of its loop gain at 0.40 V with VCTRL
    held, the loop broken at the gate bus."""
    body = STATIC_FRAME.replace("vgp vgp rep mp_core", "vgpa vgp rep mp_core").replace(
        "xbuf vdd 0 vbp out x x mp_ubuf", "xbuf vdd 0 vbp out x x mp_ubuf\nvinj vgp vgpa dc 0 ac 1\n"
        "iinj 0 vgp dc 0 ac 0") + """.control
ac dec 40 100 1e9
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100 1e9
let tv = -ac1.v(vgpa) / ac1.v(vgp)
let ti = i(vinj) / (1 - i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
write servo.raw loop
.endc"""
    sim.run("servo", sim.deck("mimic-pump model: replica loop gain", body))
    plot = _plot("servo.raw")
    margin, crossover = measure.phase_margin(np.real(plot.scale), plot["loop"])
    progress(f"replica loop crosses at {crossover * 1e-6:.3f} MHz with {margin:.1f} deg")
    return 1.0 / (2 * np.pi * crossover)


# ---------------------------------------------------------------- held bench

def gate_probes():
    """Steering-gate nodes of slice 1, on in both ranges, in the schematic or extracted core,
    under the core's instance name."""
    with open(env("SIGNOFF_NETLIST")) as handle:
        text = handle.read().lower()
    if "xslice1_gup" in text:
        separator = "_"
    elif ".subckt mp_slice" in text:
        separator = "."
    else:
        raise BenchError("the netlist has neither the extracted nor the schematic slice 1")
    return {name: f"xslice1{separator}{name}" for name in ("gup", "gub", "gdn", "gdb")}


def clock_pwl(skews):
    """Clock edges through 30 ps ramps, one cycle for each skew."""
    points = ["0 0"]
    for k, skew in enumerate(skews):
        rise = FIRST_EDGE + k * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def offset_pwl(offsets):
    """X's source: 0.40 V with each cycle's offset, stepped 3.6 ns after the cycle before."""
    points = [f"0 {START + offsets[0]:.6f}"]
    for k in range(1, len(offsets)):
        if offsets[k] != offsets[k - 1]:
            at = FIRST_EDGE + (k - 1) * PERIOD + X_STEP_AT
            points += [f"{at:.6e} {START + offsets[k - 1]:.6f}", f"{at + 100e-12:.6e} {START + offsets[k]:.6f}"]
    return " ".join(points)


def held_stop():
    return FIRST_EDGE + (len(HELD_SKEWS) - 1) * PERIOD + WAVE_START + (WAVE_POINTS + 50) * WAVE_STEP


def held_run(gates):
    """The routed PFD driving the core, OUT and X held by sources, one transient."""
    saves = " ".join(["i(vhold)", "i(vx)", "v(xcore.sn)", "v(ref)", "v(fb)", "v(x)"]
                     + [f"v(xcore.{node})" for node in gates.values()])
    body = f""".param rsel={{range_100u}}
.include build/spice/mp_pfd.spice
vsupply vdd 0 {{vdd}}
ibias vdd ibias 10u
vrange range_src 0 {{rsel*vdd}}
rrange range_src range 1k
vreset reset_src 0 {{vdd}}
rreset reset_src reset_b 1k
vref ref_src 0 pwl({clock_pwl([0.0] * len(HELD_SKEWS))})
rref ref_src ref 50
vfb fb_src 0 pwl({clock_pwl(HELD_SKEWS)})
rfb fb_src fb 50
xpfd vdd 0 ref fb reset_b up upb dn dnb mp_pfd
xbias vdd 0 ibias vbn vbnc vbp vbpc mp_bias
xcore vdd 0 vbn vbnc vbp vbpc range reset_b up upb dn dnb out x vgp vgp rep mp_core
vhold out 0 {START}
vx x 0 pwl({offset_pwl(HELD_OFFSETS)})

* start both phase flip-flops clear, as the bench frame does
.ic v(xpfd.xflop_up.net5)=0 v(xpfd.xflop_dn.net5)=0
.save {saves}
.control
tran 5p {held_stop():.6e} 0 5p
write held.raw {saves}
.endc"""
    sim.run("held", sim.deck("mimic-pump model: PFD and core with OUT and X held", body))
    return _plot("held.raw")


def bins(t, current, start, count, step):
    """Mean of a current over bins of a step centred on each sample, so charge is kept."""
    t = np.asarray(t, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    edges = start + (np.arange(count + 1) - 0.5) * step
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise BenchError("a cycle's window lies outside the held run")
    return np.diff(np.interp(edges, t, charge)) / step


def pulse_bins(start, count, step, on, off):
    """Share of each bin inside [on, off]."""
    low = start + (np.arange(count) - 0.5) * step
    return np.clip((np.minimum(low + step, off) - np.maximum(low, on)) / step, 0.0, 1.0)


def cycle_times(plot, gates, k):
    """REF and FB edges and the pair switching times of cycle k. A pair steers into SN while its
    SN gate is above its X gate, so it switches where the two gates cross."""
    t = plot.scale
    vdd = float(np.max(plot["v(ref)"]))
    after = FIRST_EDGE + k * PERIOD - PERIOD / 4
    up = plot[f"v(xcore.{gates['gup']})"] - plot[f"v(xcore.{gates['gub']})"]
    down = plot[f"v(xcore.{gates['gdn']})"] - plot[f"v(xcore.{gates['gdb']})"]
    ref = measure.first_crossing(t, plot["v(ref)"], vdd / 2, after=after)
    fb = measure.first_crossing(t, plot["v(fb)"], vdd / 2, after=after)
    first = min(ref, fb) - 5e-12
    up_on = measure.first_crossing(t, up, 0.0, after=first)
    up_off = measure.first_crossing(t, -up, 0.0, after=up_on + 1e-12)
    dn_on = measure.first_crossing(t, down, 0.0, after=first)
    dn_off = measure.first_crossing(t, -down, 0.0, after=dn_on + 1e-12)
    return ref, fb, up_on, up_off, dn_on, dn_off


def switch_currents(plot, network):
    """Currents from the switches into SN and into X, from the held sources' currents and the
    spike filter's charge: KCL at SN and at X with both sources fixed."""
    t = plot.scale
    sn = plot["v(xcore.sn)"]
    x = plot["v(x)"]
    apart = np.gradient(sn - x, t)
    into_sn = plot["i(vhold)"] + network["c_spike"] * apart + network["c_sn"] * np.gradient(sn, t)
    into_x = plot["i(vx)"] - network["c_spike"] * apart + network["c_x_core"] * np.gradient(x, t)
    return into_sn, into_x


def timing(zero, others):
    """On delays at zero skew, and off delays from the later input edge at each skew.

    The off delays also carry each run's change of on delay, so each pair's pulse width is
    exact at every measured skew.
    """
    ref0, fb0, up_on0, _, dn_on0, _ = zero
    up_on_delay, dn_on_delay = up_on0 - ref0, dn_on0 - fb0
    table = []
    for ref, fb, up_on, up_off, dn_on, dn_off in sorted([zero, *others], key=lambda run: run[1] - run[0]):
        last = max(ref, fb)
        up_width, dn_width = up_off - up_on, dn_off - dn_on
        table.append((fb - ref, up_width + up_on_delay - (last - ref), dn_width + dn_on_delay - (last - fb)))
        progress(f"skew {(fb - ref) * 1e12:+.2f} ps: up pair {(up_on - ref) * 1e12:.2f} ps on, "
                 f"{up_width * 1e12:.2f} ps wide; down pair {(dn_on - fb) * 1e12:.2f} ps on, "
                 f"{dn_width * 1e12:.2f} ps wide")
    return up_on_delay, dn_on_delay, table


def held_values(network, tables):
    """Pair timing, each cycle's switching currents into SN and X beyond the steady currents,
    and their change with X above OUT, from one held run; with the held run's charge per cycle
    at each skew."""
    gates = gate_probes()
    plot = held_run(gates)
    into_sn, into_x = switch_currents(plot, network)
    t = plot.scale
    up = float(np.interp(START, grid(), tables["up"] - tables["idle"]))
    down = float(np.interp(START, grid(), tables["dn"] - tables["idle"]))
    idle = float(np.interp(START, grid(), tables["idle"]))

    times, sampled, raw_sn, raw_x, charges, apart = {}, {}, {}, {}, {}, {}
    for k in (ZERO, EARLY, LATE, ABOVE, BELOW):
        times[k] = cycle_times(plot, gates, k)
        ref, fb, up_on, up_off, dn_on, dn_off = times[k]
        start = ref + WAVE_START
        raw_sn[k] = bins(t, into_sn, start, WAVE_POINTS, WAVE_STEP)
        raw_x[k] = bins(t, into_x, start, WAVE_POINTS, WAVE_STEP)
        up_share = pulse_bins(start, WAVE_POINTS, WAVE_STEP, up_on, up_off)
        dn_share = pulse_bins(start, WAVE_POINTS, WAVE_STEP, dn_on, dn_off)
        ideal_sn = idle + up * up_share + down * dn_share
        ideal_x = up * (1 - up_share) + down * (1 - dn_share)
        sampled[k] = (raw_sn[k] - ideal_sn, raw_x[k] - ideal_x)
        apart[k] = np.interp(start + np.arange(WAVE_POINTS) * WAVE_STEP, t, plot["v(x)"] - plot["v(xcore.sn)"])
        charges[k] = float(np.sum(raw_sn[k]) * WAVE_STEP)
        progress(f"held cycle {k}: skew {(fb - ref) * 1e12:+.2f} ps, X - OUT "
                 f"{(np.interp(ref, t, plot['v(x)']) - START) * 1e3:+.3f} mV, switch charge into SN "
                 f"{charges[k] * 1e15:+.4f} fC, beyond the steady currents "
                 f"{np.sum(sampled[k][0]) * WAVE_STEP * 1e15:+.4f} fC")

    # change of the switch currents per volt of X above SN, from the two offset cycles
    span = float(np.mean(apart[ABOVE] - apart[BELOW]))
    if abs(span) < 1e-3:
        raise BenchError(f"X's offsets span {span * 1e3:.3f} mV, not 2 mV")
    share_sn = (raw_sn[ABOVE] - raw_sn[BELOW]) / span
    share_x = (raw_x[ABOVE] - raw_x[BELOW]) / span
    middle = (charges[ABOVE] + charges[BELOW]) / 2
    progress(f"X above SN moves the switch charge into SN by {np.sum(share_sn) * WAVE_STEP * 1e15 * 1e-3:+.4f} fC "
             f"and into X by {np.sum(share_x) * WAVE_STEP * 1e15 * 1e-3:+.4f} fC per mV; the offset cycles' "
             f"mean differs from the zero cycle by {(middle - charges[ZERO]) * 1e15:+.4f} fC")

    skews = [times[k][1] - times[k][0] for k in (EARLY, ZERO, LATE)]
    return {"timing": timing(times[ZERO], [times[EARLY], times[LATE]]),
            "skews": skews,
            "excess_sn": [sampled[k][0] for k in (EARLY, ZERO, LATE)],
            "excess_x": [sampled[k][1] for k in (EARLY, ZERO, LATE)],
            "share_sn": share_sn, "share_x": share_x,
            "held_apart": [apart[k] for k in (EARLY, ZERO, LATE)],
            "charges": [charges[k] for k in (EARLY, ZERO, LATE)]}


# ---------------------------------------------------------------- parameter file

def write_params(path, sel, tables, lpf, network, buffer, tau, held):
    """Write one range's parameters, with the network values, in the model's text format."""
    up_on_delay, dn_on_delay, table = held["timing"]
    r_zero, c_series, c_shunt = lpf
    lines = [f"# model parameters, corner {os.environ.get('SIGNOFF_CORNER', '?')}, range {sel}, "
             f"written by mimic/model.py from block benches; each group names its bench",
             f"vdd {supply():.6g}",
             "# mp_lpf, AC, fitted (lpf.sp)",
             f"r_zero {r_zero:.6e}", f"c_series {c_series:.6e}", f"c_shunt {c_shunt:.6e}",
             "# mp_core idle, OUT and X held and driven in turn, AC to 50 GHz, fitted (network.sp);"
             " c_x adds mp_ubuf's own capacitance from buffer.sp",
             f"r_spike {network['r_spike']:.6e}",
             f"c_spike {network['c_spike']:.6e}", f"c_sn {network['c_sn']:.6e}",
             f"c_out {network['c_out']:.6e}", f"c_x {network['c_x_core'] + buffer['c_buffer']:.6e}",
             f"source_lag {network['source_lag']:.6e}",
             "# mp_ubuf with mp_bias, X and INP held and driven, AC and operating point, two poles fitted (buffer.sp)",
             f"c_feed {buffer['c_feed']:.6e}", f"buffer_offset {buffer['offset']:.6e}",
             f"direct_out {buffer['out'][0]:.6e}", f"direct_drive {buffer['drive'][0]:.6e}",
             f"buffer_poles {len(buffer['poles'])}"]
    lines += [f"pole {k} {pole:.6e} {out:.6e} {drive:.6e}" for k, (pole, out, drive)
              in enumerate(zip(buffer["poles"], buffer["out"][1], buffer["drive"][1]))]
    lines.append("# mp_bias, mp_core and mp_ubuf, UP and DN held, VCTRL swept 0 V to VDD, DC (tables.sp)")
    for name in ("up", "dn", "idle"):
        lines += [f"{name} {sel} {k} {value:.6e}" for k, value in enumerate(tables[name])]
    lines.append("# routed PFD driving mp_core, OUT and X held at 0.40 V, one transient (held.sp):"
                 " pair delays and widths at the steering gates")
    lines += [f"up_on_delay {sel} {up_on_delay * 1e12:.4f}", f"dn_on_delay {sel} {dn_on_delay * 1e12:.4f}",
              f"skew_points {sel} {len(table)}"]
    for k, (skew, up_off, dn_off) in enumerate(table):
        lines.append(f"off {sel} {k} {skew * 1e12:.4f} {up_off * 1e12:.4f} {dn_off * 1e12:.4f}")
    lines += ["# mp_bias, mp_core and mp_ubuf, VCTRL held at 0.40 V, loop broken at VGPA/VGP, AC (servo.sp)",
              f"servo_tau {sel} {tau:.6e}",
              "# the held transient (held.sp): switching currents beyond the steady ones into SN and X,"
              " and X - SN, at each skew; share_* from X's source 1 mV above and below OUT",
              f"wave_step {sel} {WAVE_STEP * 1e12:.4f}",
              f"wave_start {sel} {WAVE_START * 1e12:.4f}", f"wave_points {sel} {WAVE_POINTS}"]
    lines += [f"wave_skew {sel} {j} {skew * 1e12:.4f}" for j, skew in enumerate(held["skews"])]
    for name in ("excess_sn", "excess_x", "held_apart"):
        for j, wave in enumerate(held[name]):
            lines.append(f"{name} {sel} {j} " + " ".join(f"{value:.5e}" for value in wave))
    for name in ("share_sn", "share_x"):
        lines.append(f"{name} {sel} " + " ".join(f"{value:.5e}" for value in held[name]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def build(sel):
    """Every block bench at this corner and range; returns the parameter file's path and the
    held run's charge per cycle at each skew."""
    tables = current_tables()
    up = np.interp(START, grid(), tables["up"])
    down = -np.interp(START, grid(), tables["dn"])
    progress(f"at {START:.2f} V: up {up * 1e6:.4f} uA, down {down * 1e6:.4f} uA, "
             f"mismatch {200 * (up - down) / (up + down):+.3f} %, "
             f"idle {np.interp(START, grid(), tables['idle']) * 1e12:+.2f} pA")
    lpf = filter_values()
    progress(f"loop filter: {lpf[0]:.1f} ohm, {lpf[1] * 1e12:.3f} pF series, {lpf[2] * 1e12:.3f} pF shunt")
    network = network_values()
    buffer = buffer_values()
    tau = servo_time()
    held = held_values(network, tables)
    path = os.path.join(run_dir(), "model_params.txt")
    write_params(path, sel, tables, lpf, network, buffer, tau, held)
    return path, held

