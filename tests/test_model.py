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


def test_fit_ramp_stops_at_the_close():
    # the row closes at 0.9 ns with 0.15 V on the bitlines: a fit past it would flatten the slope
    t, diff = ramp()
    diff = np.where(t < 0.9e-9, diff, -0.15)
    slope, t0 = gm.fit_ramp(t, diff, until=0.9e-9)
    assert slope == pytest.approx(1.5e9, rel=1e-6)
    assert t0 == pytest.approx(0.8e-9, abs=1e-15)
    assert gm.fit_ramp(t, diff, until=1.1e-9)[0] < 1.2e9


# the row's close, the lag and the charge sharing after the close

def test_split_at_close_known():
    assert gm.split_at_close(1.5e9, 0.8e-9, 0.9e-9) == pytest.approx(0.15)
    assert gm.split_at_close(1.5e9, 0.8e-9, 0.8e-9) == pytest.approx(0.0)


def test_lag_at_close_known_and_limits():
    # 1.5 mV/ps x 40 ps x (1 - exp(-2.5)) = 60 mV x 0.917915
    assert gm.lag_at_close(1.5e9, 40e-12, 100e-12) == pytest.approx(0.0550749, rel=1e-5)
    # a long ramp lags by S tau, a short one by about S T
    assert gm.lag_at_close(1.5e9, 40e-12, 2e-9) == pytest.approx(0.06, rel=1e-9)
    assert gm.lag_at_close(1.5e9, 40e-12, 1e-12) == pytest.approx(1.5e-3, rel=0.02)
    # tau and T swapped give another answer: 1.5 mV/ps x 100 ps x (1 - exp(-0.4))
    assert gm.lag_at_close(1.5e9, 100e-12, 40e-12) == pytest.approx(0.0494520, rel=1e-5)


def test_settled_split_and_sharing_time_known():
    assert gm.settled_split(0.15, 0.05, 0.4) == pytest.approx(0.13)
    assert gm.settled_split(0.15, 0.05, 0.0) == pytest.approx(0.15)
    assert gm.sharing_tau(40e-12, 0.4) == pytest.approx(24e-12)
    assert gm.lag_tau(24e-12, 0.4) == pytest.approx(40e-12)


def test_latch_split_at_iso_known():
    # 0.13 - 0.05 x 0.6 x exp(-24 ps / 24 ps) = 0.13 - 0.03 x 0.367879
    value = gm.latch_split_at_iso(0.13, 0.05, 0.4, 40e-12, 1.0e-9, 1.024e-9)
    assert value == pytest.approx(0.1189636, rel=1e-6)
    # at the close the latch side holds s_BL - L = 0.15 - 0.05, long after it the settled split
    assert gm.latch_split_at_iso(0.13, 0.05, 0.4, 40e-12, 1.0e-9, 1.0e-9) == pytest.approx(0.10)
    assert gm.latch_split_at_iso(0.13, 0.05, 0.4, 40e-12, 1.0e-9, 2.0e-9) == pytest.approx(0.13)


def test_latch_split_before_the_close_fails():
    with pytest.raises(ValueError):
        gm.latch_split_at_iso(0.13, 0.05, 0.4, 40e-12, 1.0e-9, 0.99e-9)


def test_ramp_time_for_round_trip():
    # T = 100 ps: s_BL 0.15, L 0.0550749, s_inf = 0.15 - 0.4 x 0.0550749 = 0.1279700
    assert gm.ramp_time_for(0.1279700, 1.5e9, 40e-12, 0.4) == pytest.approx(100e-12, rel=1e-4)
    assert gm.ramp_time_for(0.06, 1.5e9, 40e-12, 0.0) == pytest.approx(40e-12, rel=1e-9)
    with pytest.raises(ValueError):
        gm.ramp_time_for(-0.01, 1.5e9, 40e-12, 0.4)


def shared(settled=0.13, lag=0.05, ratio=0.4, tau_share=24e-12, start=1.0e-9):
    """Bitline and latch splits of a read of 0 after a close at start, two capacitors sharing."""
    t = np.arange(0.0, 1.3e-9, 2e-12)
    decay = np.exp(-np.clip(t - start, 0.0, None) / tau_share)
    return t, -(settled + lag * ratio * decay), -(settled - lag * (1 - ratio) * decay)


def test_fit_sharing_known_ratio_and_split():
    t, bitline, latch = shared()
    ratio, settled = gm.fit_sharing(t, bitline, latch, 1.0e-9, 1.06e-9)
    assert ratio == pytest.approx(0.4, rel=1e-6)
    assert settled == pytest.approx(0.13, rel=1e-6)
    # the two sides swapped read the bitline's share instead
    assert gm.fit_sharing(t, latch, bitline, 1.0e-9, 1.06e-9)[0] == pytest.approx(0.6, rel=1e-6)


def test_fit_sharing_without_sharing_fails():
    t, bitline, _ = shared()
    with pytest.raises(ValueError):
        gm.fit_sharing(t, bitline, np.full_like(t, -0.1), 1.0e-9, 1.06e-9)
    with pytest.raises(ValueError):
        gm.fit_sharing(t, bitline, bitline[:10], 1.0e-9, 1.06e-9)
    with pytest.raises(ValueError):
        gm.fit_sharing(t, bitline, bitline - 0.01, 1.06e-9, 1.0e-9)


def test_fit_decay_known_time_constant():
    t, bitline, latch = shared()
    assert gm.fit_decay(t, bitline - latch, 1.0e-9, 1.06e-9) == pytest.approx(24e-12, rel=1e-6)
    # a gap that grows is no decay
    with pytest.raises(ValueError):
        gm.fit_decay(t, 1e-3 + 1e6 * t, 1.0e-9, 1.06e-9)
    # a gap already below the floor has nothing to fit
    with pytest.raises(ValueError):
        gm.fit_decay(t, bitline - latch, 1.2e-9, 1.25e-9)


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
