"""GAVSA error-budget model: bitline ramp, the row's close and the charge sharing after it, latch
split at ISO, sense margin and its Cpk.

Times in seconds and voltages in volts inside; the trim command prints ps and mV.
"""
import math

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

CELLS = 256          # cells a die, each read through its own column's amplifier
FIT_LO = 0.05        # bitline differential window of the ramp fit, V
FIT_HI = 0.25


def crossing(t, v, level, rising=True, after=0.0):
    """First time after `after` that v crosses level, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("crossing needs two equal 1-d arrays of at least two samples")
    above = v >= level if rising else v <= level
    for k in range(1, t.size):
        if t[k] <= after:
            continue
        if above[k] and not above[k - 1]:
            return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def fit_ramp(t, diff, lo=FIT_LO, hi=FIT_HI, until=math.inf):
    """Slope S (V/s) and intercept t0 (s) of the bitline differential's ramp.

    A straight line through the samples where |diff| first climbs from lo to hi, or from lo to
    until where the row starts to close first; the ramp's intercept with zero, not the
    wordline's edge, is where the split starts.
    """
    t = np.asarray(t, float)
    mag = np.abs(np.asarray(diff, float))
    start = crossing(t, mag, lo)
    try:
        stop = min(crossing(t, mag, hi, after=start), until)
    except ValueError:
        stop = until
    window = (t >= start) & (t <= stop)
    if window.sum() < 3:
        raise ValueError(f"{int(window.sum())} samples in the fit window, need 3")
    slope, intercept = np.polyfit(t[window], mag[window], 1)
    if not slope > 0:
        raise ValueError(f"bitline differential does not grow (slope {slope:g} V/s)")
    return float(slope), float(-intercept / slope)


def window(t, start, stop):
    """Sample mask of start <= t <= stop; fewer than three samples is an error."""
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ValueError(f"window {start!r} to {stop!r} is not usable")
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 3:
        raise ValueError(f"{int(mask.sum())} samples from {start:g} to {stop:g} s, need 3")
    return mask


def fit_sharing(t, bitline, latch, start, stop):
    """Latch side's share r = C_L / (C_B + C_L) and settled split s_inf after the row's close.

    With the row closed the charge C_B s_B + C_L s_L holds, so (1 - r) s_B + r s_L = s_inf:
    a line s_B = a + b s_L through the samples gives r = b / (b - 1) and s_inf = a / (1 - b).
    """
    t = np.asarray(t, float)
    bitline = np.abs(np.asarray(bitline, float))
    latch = np.abs(np.asarray(latch, float))
    if t.ndim != 1 or t.shape != bitline.shape or t.shape != latch.shape:
        raise ValueError("fit_sharing needs three equal 1-d arrays")
    mask = window(t, start, stop)
    if np.ptp(latch[mask]) <= 1e-4:
        raise ValueError("the latch side does not move after the close: no charge sharing to fit")
    b, a = np.polyfit(latch[mask], bitline[mask], 1)
    ratio = b / (b - 1.0)
    if not 0.0 < ratio < 1.0:
        raise ValueError(f"latch share {ratio:g} is outside 0 to 1: the two sides do not share charge")
    return float(ratio), float(a / (1.0 - b))


def fit_decay(t, gap, start, stop, floor=1e-3):
    """Time constant (s) of the bitline-to-latch gap's exponential decay after the close."""
    t = np.asarray(t, float)
    gap = np.abs(np.asarray(gap, float))
    if t.ndim != 1 or t.shape != gap.shape:
        raise ValueError("fit_decay needs two equal 1-d arrays")
    mask = window(t, start, stop) & (gap > floor)
    if mask.sum() < 3:
        raise ValueError(f"{int(mask.sum())} samples of the gap above {floor:g} V, need 3")
    rate = np.polyfit(t[mask], np.log(gap[mask]), 1)[0]
    if not rate < 0:
        raise ValueError(f"the gap does not decay after the close (rate {rate:g} 1/s)")
    return float(-1.0 / rate)


def lag_tau(sharing_tau, ratio):
    """tau, the read path's lag, from the sharing time constant tau C_B / (C_B + C_L)."""
    return sharing_tau / (1.0 - ratio)


def split_at_close(slope, t0, t_close):
    """s_BL: the bitline split when the row closes."""
    return slope * (t_close - t0)


def lag_at_close(slope, tau, ramp_time):
    """L: how far the latch side trails the bitline at the close, ramp_time = t_close - t0."""
    return slope * tau * (1.0 - math.exp(-ramp_time / tau))


def settled_split(split_close, lag, ratio):
    """s_inf: where bitline and latch side settle once they have shared their charge."""
    return split_close - lag * ratio


def sharing_tau(tau, ratio):
    """Time constant of the charge sharing after the close, tau C_B / (C_B + C_L)."""
    return tau * (1.0 - ratio)


def latch_split_at_iso(settled, lag, ratio, tau, t_close, t_iso):
    """s_SA: the latch split when ISO cuts the latch off, t_iso - t_close after the close."""
    if t_iso < t_close:
        raise ValueError("ISO before the row's close: the model holds only after the close")
    return settled - lag * (1.0 - ratio) * math.exp(-(t_iso - t_close) / sharing_tau(tau, ratio))


def ramp_time_for(settled, slope, tau, ratio):
    """t_close - t0 at which the ramp, its lag and the sharing settle at the given split."""
    def excess(ramp_time):
        return settled_split(slope * ramp_time, lag_at_close(slope, tau, ramp_time), ratio) - settled

    if not settled > 0:
        raise ValueError(f"settled split {settled!r} is not positive")
    high = settled / (slope * (1.0 - ratio)) + 10.0 * tau
    return float(brentq(excess, 0.0, high))


def spread_along(low, high, reach):
    """Relative spread of the latch split at a code between two measured codes, or past them.

    low and high are the same mismatch samples' latch splits at two codes; each sample's split
    grows along its own ramp, so at a code whose ISO lies a fraction reach of the way from the low
    code's ISO to the high code's, each sample sits at low + reach (high - low).
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 3:
        raise ValueError("the spread needs at least three samples at both codes")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and math.isfinite(reach)):
        raise ValueError("a split sample or the reach is not a finite number")
    splits = low + reach * (high - low)
    if not splits.mean() > 0:
        raise ValueError("the samples' mean split is not positive at this code")
    return float(splits.std(ddof=1) / splits.mean())


def sigma_margin(sigma_o, sigma_n, sigma_s):
    """Spread of the margin: offset, noise and the split's own spread, independent."""
    for name, value in (("sigma_o", sigma_o), ("sigma_n", sigma_n), ("sigma_s", sigma_s)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is not a finite non-negative number")
    return math.sqrt(sigma_o ** 2 + sigma_n ** 2 + sigma_s ** 2)


def offset_stats(offsets):
    """Mean and sample sigma of the signed offsets; every entry must be a finite number."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("offset statistics need at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset sample is not a finite number")
    return float(values.mean()), float(values.std(ddof=1))


def cpk(split, mean_offset, sigma):
    """Cpk of the margin split - o, both data values: the worse side sees |mean o|."""
    for name, value in (("split", split), ("mean_offset", mean_offset), ("sigma", sigma)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    if not sigma > 0:
        raise ValueError(f"sigma = {sigma!r}: a margin with no spread has no Cpk")
    return (split - abs(mean_offset)) / (3.0 * sigma)


def cpk_from_samples(split, offsets, sigma_n, sigma_s):
    """Cpk of one point from the signed offset samples and the other two spreads."""
    mean, sigma_o = offset_stats(offsets)
    return cpk(split, mean, sigma_margin(sigma_o, sigma_n, sigma_s))


def worst_cpk(points):
    """(Cpk, index) of the worst of several points, each (split, mean_offset, sigma)."""
    if not points:
        raise ValueError("no points")
    values = [cpk(*point) for point in points]
    worst = int(np.argmin(values))
    return values[worst], worst


def fail_pair(cpk_value):
    """Probability that one cell and its amplifier misread, either data value."""
    return 2.0 * norm.sf(3.0 * cpk_value)


def fail_die(cpk_value, cells=CELLS):
    return cells * fail_pair(cpk_value)
