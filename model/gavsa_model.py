"""GAVSA error-budget model: bitline ramp, latch split at ISO, sense margin and its Cpk.

Times in seconds and voltages in volts inside; the trim command prints ps and mV.
"""
import math

import numpy as np
from scipy.stats import norm

CELLS = 256          # cells a die, each read through its own column's amplifier
FIT_LO = 0.05        # bitline differential window of the ramp fit, V
FIT_HI = 0.25
FIT_ISO = 50e-12     # span of the fit after ISO, s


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


def fit_ramp(t, diff, lo=FIT_LO, hi=FIT_HI):
    """Slope S (V/s) and intercept t0 (s) of the bitline differential's ramp.

    A straight line through the samples where |diff| first climbs from lo to hi; the ramp's
    intercept with zero, not the wordline's edge, is where the split starts.
    """
    t = np.asarray(t, float)
    mag = np.abs(np.asarray(diff, float))
    start = crossing(t, mag, lo)
    stop = crossing(t, mag, hi, after=start)
    window = (t >= start) & (t <= stop)
    if window.sum() < 3:
        raise ValueError(f"{int(window.sum())} samples in the fit window, need 3")
    slope, intercept = np.polyfit(t[window], mag[window], 1)
    if not slope > 0:
        raise ValueError(f"bitline differential does not grow (slope {slope:g} V/s)")
    return float(slope), float(-intercept / slope)


def fit_after(t, diff, t_from, span=FIT_ISO):
    """Slope (V/s) of the bitline differential over span from t_from.

    Once ISO takes the latch off the read lines, the selected bitline carries less load and its
    ramp steepens; SAE lands on that part.
    """
    t = np.asarray(t, float)
    mag = np.abs(np.asarray(diff, float))
    if t.ndim != 1 or t.shape != mag.shape:
        raise ValueError("fit_after needs two equal 1-d arrays")
    if not (math.isfinite(t_from) and span > 0):
        raise ValueError(f"fit_after: start {t_from!r} or span {span!r} is not usable")
    window = (t >= t_from) & (t <= t_from + span)
    if window.sum() < 3:
        raise ValueError(f"{int(window.sum())} samples in the fit after ISO, need 3")
    slope = np.polyfit(t[window], mag[window], 1)[0]
    if not slope > 1e6:
        raise ValueError(f"bitline differential does not grow after ISO (slope {slope:g} V/s)")
    return float(slope)


def split_bl(slope, t0, t_sae, t_iso=None, slope_iso=None):
    """Bitline split at sense enable: the ramp to ISO, then its steeper part after ISO."""
    if t_iso is None or slope_iso is None:
        return slope * (t_sae - t0)
    if t_sae <= t_iso:
        return slope * (t_sae - t0)
    return slope * (t_iso - t0) + slope_iso * (t_sae - t_iso)


def split_sa(slope, t0, t_iso, tau):
    """Split that the latch holds when ISO cuts it off the read lines."""
    return slope * (t_iso - t0 - tau)


def latch_lag(slope, t0, t_iso, latch_split):
    """tau: the read path's lag, from the latch split measured at ISO."""
    return t_iso - t0 - latch_split / slope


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
