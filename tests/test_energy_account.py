import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import energy_account as ea  # noqa: E402


def test_value_scales_and_params():
    assert ea.value("1.5u", {}) == pytest.approx(1.5e-6)
    assert ea.value("{k*0.8e-6}", {"k": 0.5}) == pytest.approx(0.4e-6)
    assert ea.value("{wp*0.34e-6}", {"wp": 2.0}) == pytest.approx(0.68e-6)
    assert ea.value("3meg", {}) == pytest.approx(3e6)


def test_value_unknown_name_fails():
    with pytest.raises(KeyError):
        ea.value("{w*2}", {})


def test_rising_swing_counts_each_rise_once():
    # 0 -> 1.2 -> 0.2 -> 1.0: rises of 1.2 and 0.8
    v = np.concatenate([np.linspace(0, 1.2, 20), np.linspace(1.2, 0.2, 20), np.linspace(0.2, 1.0, 20)])
    assert ea.rising_swing(v, 0.01) == pytest.approx(2.0, abs=1e-9)


def test_rising_swing_ignores_ripple_inside_band():
    v = 0.6 + 0.004 * np.sin(np.linspace(0, 20, 200))
    assert ea.rising_swing(v, 0.01) == 0.0


def test_rising_swing_falling_only():
    assert ea.rising_swing(np.linspace(1.2, 0.0, 50), 0.01) == 0.0
