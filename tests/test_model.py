import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import gavsa_model as gm  # noqa: E402


def samples(mean, sigma, n=30):
    """n offsets whose sample mean and sigma are exactly mean and sigma."""
    z = np.linspace(-1.0, 1.0, n) ** 3
    z = (z - z.mean()) / z.std(ddof=1)
    return mean + sigma * z


# cpk extractor on synthetic margins

def test_cpk_known_mean_offset():
    # (60 - 6) / (3 * sqrt(8^2 + 1^2 + 4^2)) = 54 / 27
    value = gm.cpk_from_samples(60.0, samples(6.0, 8.0), 1.0, 4.0)
    assert value == pytest.approx(54.0 / (3.0 * 9.0), rel=1e-9)


def test_cpk_both_polarities_same():
    positive = gm.cpk_from_samples(60.0, samples(6.0, 8.0), 1.0, 4.0)
    negative = gm.cpk_from_samples(60.0, samples(-6.0, 8.0), 1.0, 4.0)
    assert positive == pytest.approx(negative, rel=1e-12)


def test_cpk_swapped_sign_caught():
    # a mean offset helping the margin must not raise Cpk above the zero-mean case
    zero = gm.cpk(60.0, 0.0, 9.0)
    assert gm.cpk(60.0, -6.0, 9.0) < zero
    assert gm.cpk(60.0, -6.0, 9.0) == pytest.approx(54.0 / 27.0)


def test_cpk_factor_two_caught():
    assert gm.cpk(54.0, 0.0, 9.0) == pytest.approx(2.0)
    assert gm.cpk(54.0, 0.0, 18.0) == pytest.approx(1.0)
    assert gm.cpk(108.0, 0.0, 9.0) == pytest.approx(4.0)


def test_worst_cpk_both_orders():
    low, high = (50.0, 0.0, 10.0), (90.0, 0.0, 10.0)
    assert gm.worst_cpk([low, high]) == (pytest.approx(50.0 / 30.0), 0)
    assert gm.worst_cpk([high, low]) == (pytest.approx(50.0 / 30.0), 1)


def test_sigma_margin_adds_in_quadrature():
    assert gm.sigma_margin(8.0, 1.0, 4.0) == pytest.approx(9.0)
    assert gm.sigma_margin(3.0, 0.0, 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("offsets", [[], [5.0], [1.0, float("nan"), 2.0], ["a", "b"], None])
def test_cpk_garbled_offsets_fail(offsets):
    with pytest.raises((ValueError, TypeError)):
        gm.cpk_from_samples(60.0, offsets, 1.0, 4.0)


@pytest.mark.parametrize("args", [(float("nan"), 0.0, 9.0), (60.0, None, 9.0), (60.0, 0.0, 0.0),
                                  (60.0, 0.0, -1.0), ("60", 0.0, 9.0)])
def test_cpk_missing_input_fails(args):
    with pytest.raises((ValueError, TypeError)):
        gm.cpk(*args)


def test_worst_cpk_empty_fails():
    with pytest.raises(ValueError):
        gm.worst_cpk([])


def test_fail_rates():
    # Cpk 2: 6 sigma each side, 2 Phi(-6) = 1.973e-9 a pair, 256 cells a die
    assert gm.fail_pair(2.0) == pytest.approx(1.973175e-9, rel=1e-5)
    assert gm.fail_die(2.0) == pytest.approx(256 * 1.973175e-9, rel=1e-5)
    assert gm.fail_pair(1.0) == pytest.approx(2.699796e-3, rel=1e-5)


# ramp fit and the split equations

def ramp(slope=1.5e9, t0=0.8e-9, step=5e-12, stop=1.2e-9, sign=-1.0):
    t = np.arange(0.0, stop, step)
    return t, sign * np.clip(slope * (t - t0), 0.0, None)


def test_fit_ramp_known_line():
    t, diff = ramp()
    slope, t0 = gm.fit_ramp(t, diff)
    assert slope == pytest.approx(1.5e9, rel=1e-6)
    assert t0 == pytest.approx(0.8e-9, abs=1e-15)


def test_fit_ramp_either_sign():
    t, diff = ramp(sign=+1.0)
    assert gm.fit_ramp(t, diff)[0] == pytest.approx(1.5e9, rel=1e-6)


def test_fit_ramp_no_ramp_fails():
    t = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(ValueError):
        gm.fit_ramp(t, np.full_like(t, 0.01))
    with pytest.raises(ValueError):
        gm.fit_ramp(t[:1], t[:1])


def test_split_and_lag_round_trip():
    slope, t0 = 1.5e9, 0.8e-9
    assert gm.split_bl(slope, t0, 0.9e-9) == pytest.approx(0.15)
    tau = gm.latch_lag(slope, t0, 0.95e-9, 0.06)
    assert tau == pytest.approx(0.95e-9 - 0.8e-9 - 0.04e-9)
    assert gm.split_sa(slope, t0, 0.95e-9, tau) == pytest.approx(0.06)


def bent_ramp(slope=1.5e9, t0=0.8e-9, t_iso=1.0e-9, slope_iso=2.5e9, sign=-1.0):
    t = np.arange(0.0, 1.4e-9, 1e-12)
    mag = np.where(t < t_iso, slope * (t - t0), slope * (t_iso - t0) + slope_iso * (t - t_iso))
    return t, sign * np.clip(mag, 0.0, None)


def test_fit_after_iso_known_slope():
    t, diff = bent_ramp()
    assert gm.fit_after(t, diff, 1.0e-9) == pytest.approx(2.5e9, rel=1e-6)
    # before ISO the slope is the ramp's own, so a window there does not read the steeper part
    assert gm.fit_after(t, diff, 0.9e-9, 50e-12) == pytest.approx(1.5e9, rel=1e-6)


def test_fit_after_iso_bad_input_fails():
    t, diff = bent_ramp()
    with pytest.raises(ValueError):
        gm.fit_after(t, diff, 1.0e-9, 1e-13)
    with pytest.raises(ValueError):
        gm.fit_after(t, np.full_like(t, 0.3), 1.0e-9)
    with pytest.raises(ValueError):
        gm.fit_after(t, diff[:10], 1.0e-9)
    with pytest.raises(ValueError):
        gm.fit_after(t, diff, float("nan"))


def test_split_bl_bends_at_iso():
    slope, t0, t_iso, slope_iso = 1.5e9, 0.8e-9, 1.0e-9, 2.5e9
    # 0.3 V at ISO, then 2.5 mV/ps for 100 ps
    assert gm.split_bl(slope, t0, 1.1e-9, t_iso, slope_iso) == pytest.approx(0.55)
    # the two slopes swapped give a different answer, so an exchange is caught
    assert gm.split_bl(slope_iso, t0, 1.1e-9, t_iso, slope) == pytest.approx(0.65)
    # SAE before ISO stays on the first ramp
    assert gm.split_bl(slope, t0, 0.9e-9, t_iso, slope_iso) == pytest.approx(0.15)
    assert gm.split_bl(slope, t0, 1.1e-9) == pytest.approx(0.45)


def test_crossing_direction_and_missing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert gm.crossing(t, v, 0.5) == pytest.approx(0.5)
    assert gm.crossing(t, v, 0.5, rising=False) == pytest.approx(1.5)
    assert gm.crossing(t, v, 0.5, after=1.0) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        gm.crossing(t, v, 2.0)
    assert math.isfinite(gm.crossing(t, v, 0.25))


# spread of the latch split along the codes

def test_spread_along_known_answers():
    low = np.array([0.04, 0.05, 0.06])
    high = low * 2.0 + np.array([0.0, 0.01, -0.01])
    # at the low code: sigma 0.01 on 0.05
    assert gm.spread_along(low, high, 0.0) == pytest.approx(0.2)
    # at the high code: 0.08, 0.11, 0.11
    expected = np.std([0.08, 0.11, 0.11], ddof=1) / 0.1
    assert gm.spread_along(low, high, 1.0) == pytest.approx(expected)
    # halfway, each sample halfway along its own ramp
    mid = (low + high) / 2
    assert gm.spread_along(low, high, 0.5) == pytest.approx(np.std(mid, ddof=1) / mid.mean())


def test_spread_along_order_matters():
    low = np.array([0.04, 0.05, 0.06])
    high = np.array([0.10, 0.10, 0.10])
    assert gm.spread_along(low, high, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert gm.spread_along(high, low, 1.0) == pytest.approx(0.2)


def test_spread_along_garbled_fails():
    with pytest.raises(ValueError):
        gm.spread_along([0.1, 0.1], [0.2, 0.2], 0.5)
    with pytest.raises(ValueError):
        gm.spread_along([0.1, float("nan"), 0.1], [0.2, 0.2, 0.2], 0.5)
    with pytest.raises(ValueError):
        gm.spread_along([-0.1, -0.1, -0.1], [-0.2, -0.2, -0.2], 0.5)
