"""Measurements on simulated waveforms"""

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _window(t, y, start, stop):
    """Samples of y on [start, stop], with interpolated end points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.size != y.size:
        raise MeasureError("waveform has fewer than two points or unequal lengths")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] - 1e-18 or stop > t[-1] + 1e-18:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def charge(t, i, start, stop):
    """Charge of a current over a window (trapezoidal)."""
    times, values = _window(t, i, start, stop)
    return float(np.trapezoid(values, times))


def charge_per_cycle(t, i, start, period, cycles):
    """Net charge per cycle over whole cycles from start."""
    if cycles < 1 or period <= 0:
        raise MeasureError("need at least one whole cycle of positive period")
    return charge(t, i, start, start + cycles * period) / cycles


def zero_crossing(skews, charges):
    """Skew at which net charge per cycle is zero, from a straight-line fit."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.size != charges.size:
        raise MeasureError("need two or more skews with one charge each")
    if np.unique(skews).size < 2:
        raise MeasureError("skews must differ")
    slope, intercept = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise MeasureError(f"charge does not rise with skew (slope {slope:g} C/s)")
    return float(-intercept / slope), float(slope)


def _rising_pairs(skews, charges):
    """Indices of neighbouring points, in skew order, across which charge rises through zero."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.size != charges.size:
        raise MeasureError("need two or more skews with one charge each")
    if np.unique(skews).size != skews.size:
        raise MeasureError("skews must differ")
    order = np.argsort(skews)
    return [(int(a), int(b)) for a, b in zip(order[:-1], order[1:])
            if charges[a] <= 0.0 <= charges[b] and charges[a] < charges[b]]


def brackets(skews, charges):
    """Whether two neighbouring points straddle zero charge with the charge rising."""
    return bool(_rising_pairs(skews, charges))


def bracketed_crossing(skews, charges):
    """Zero crossing interpolated between the two neighbouring points that straddle it.

    Returns the skew and the indices (low, high) of that pair in the order given. Fails where no
    pair straddles zero with the charge rising, or where more than one does.
    """
    pairs = _rising_pairs(skews, charges)
    if not pairs:
        raise MeasureError("no two points straddle zero charge with the charge rising")
    if len(pairs) > 1:
        raise MeasureError(f"{len(pairs)} pairs of points straddle zero charge: the charge is not monotonic")
    low, high = pairs[0]
    s0, s1 = float(skews[low]), float(skews[high])
    q0, q1 = float(charges[low]), float(charges[high])
    return s0 - q0 * (s1 - s0) / (q1 - q0), (low, high)


def gain_error_pct(charge_plus, charge_minus, skew, current):
    """Error of charge per unit skew against the range current, from skews +s and -s."""
    if skew <= 0 or current <= 0:
        raise MeasureError("skew and current must be positive")
    gain = (charge_plus - charge_minus) / (2.0 * skew)
    return 100.0 * (gain / current - 1.0)


def slope_error_pct(skew_low, charge_low, skew_high, charge_high, current):
    """Error of the charge slope between two skews against the range current."""
    if skew_high <= skew_low or current <= 0:
        raise MeasureError("need skew_high > skew_low and a positive current")
    slope = (charge_high - charge_low) / (skew_high - skew_low)
    return 100.0 * (slope / current - 1.0)


def mismatch_pct(iup, idn):
    """Signed up/down mismatch against the mean, in percent."""
    iup = np.asarray(iup, dtype=float)
    idn = np.asarray(idn, dtype=float)
    mean = 0.5 * (iup + idn)
    if np.any(mean <= 0):
        raise MeasureError("up and down currents must be positive magnitudes")
    return 100.0 * (iup - idn) / mean


def worst_mismatch(v, iup, idn, low, high):
    """Worst |mismatch| over a control-voltage window: (percent, voltage)."""
    v = np.asarray(v, dtype=float)
    order = np.argsort(v)
    v = v[order]
    if v[0] > low + 1e-9 or v[-1] < high - 1e-9:
        raise MeasureError(f"sweep {v[0]:g} to {v[-1]:g} V does not cover {low:g} to {high:g} V")
    values = mismatch_pct(np.asarray(iup, dtype=float)[order], np.asarray(idn, dtype=float)[order])
    points = np.concatenate(([low], v[(v > low) & (v < high)], [high]))
    along = np.interp(points, v, values)
    worst = int(np.argmax(np.abs(along)))
    return float(abs(along[worst])), float(points[worst])


def mismatch_at(v, iup, idn, point):
    """Signed mismatch at one control voltage, interpolated."""
    v = np.asarray(v, dtype=float)
    order = np.argsort(v)
    if not v[order][0] <= point <= v[order][-1]:
        raise MeasureError(f"{point:g} V lies outside the sweep")
    values = mismatch_pct(np.asarray(iup, dtype=float)[order], np.asarray(idn, dtype=float)[order])
    return float(np.interp(point, v[order], values))


def phase_margin(frequency, loop):
    """Phase margin and crossover of a loop gain T (negative feedback: T = -return/injected)."""
    frequency = np.real(np.asarray(frequency))
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasureError(f"loop gain starts at {np.degrees(phase[0]):.0f} deg: not negative feedback")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = int(below[0])
    # interpolate the crossing on log scales
    f0, f1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = m0 / (m0 - m1)
    crossover = 10 ** (f0 + share * (f1 - f0))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + np.degrees(at)), float(crossover)


def lowest_margin(points):
    """The (point, margin, crossover) with the lowest margin; the first of equal ones."""
    points = list(points)
    if not points:
        raise MeasureError("no loop gain to judge")
    return min(points, key=lambda entry: entry[1])


def reference_spur(values, cycles, period, kvco):
    """Reference spur in dBc of a VCO of gain kvco (Hz/V) driven by a ripple sampled evenly over
    whole cycles of the reference (narrow-band FM); returns the spur and the ripple's amplitude
    at the reference frequency."""
    values = np.asarray(values, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(values - values.mean())[cycles]) / values.size
    return float(20 * np.log10(kvco * amplitude * period / 2)), float(amplitude)


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak value over a window."""
    _, values = _window(t, v, start, stop)
    return float(values.max() - values.min())


def largest_drift(v):
    """Largest distance of a waveform from its first value."""
    v = np.asarray(v, dtype=float)
    if v.size < 2:
        raise MeasureError("waveform has fewer than two points")
    return float(np.abs(v - v[0]).max())


def first_crossing(t, v, level, after=None):
    """First time at which v rises through level, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = 0 if after is None else int(np.searchsorted(t, after))
    above = np.nonzero(v[start:] >= level)[0]
    if above.size == 0:
        raise MeasureError(f"never reaches {level:g}")
    k = start + int(above[0])
    if k == 0:
        return float(t[0])
    share = (level - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + share * (t[k] - t[k - 1]))


def settle_time(t, good, after):
    """Time from 'after' until a condition holds for good; None if it fails at the end."""
    t = np.asarray(t, dtype=float)
    good = np.asarray(good, dtype=bool)
    tail = t >= after
    if not np.any(tail):
        raise MeasureError("no samples after the start time")
    if not good[-1]:
        return None
    bad = np.nonzero(tail & ~good)[0]
    if bad.size == 0:
        return 0.0
    last = int(bad[-1])
    return float(t[last + 1] - after)
