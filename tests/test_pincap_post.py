"""Tests of the pin-capacitance reader (benches/pincap_post.py) on pin edges built here."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
POST = os.path.join(HERE, "..", "benches", "pincap_post.py")
_spec = importlib.util.spec_from_file_location("pincap_post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.2
NS = 1e-9
PS = 1e-12
FF = 1e-15
T = np.arange(0, 4001) * PS          # 0 .. 4 ns, 1 ps step


def pin(rise_ff, fall_ff, t_rise=1.0 * NS, t_fall=2.5 * NS, edge=40 * PS):
    """A pin rising at t_rise and falling at t_fall over `edge`, and the current C dv/dt into it."""
    v = np.interp(T, [0, t_rise, t_rise + edge, t_fall, t_fall + edge, T[-1]], [0, 0, VDD, VDD, 0, 0])
    slope = np.gradient(v, T)
    c = np.where(T < (t_rise + t_fall) / 2, rise_ff, fall_ff) * FF
    return v, c * slope


def test_known_capacitance():
    # 5 fF at 1.2 V moves 6 fC on each edge
    v, i = pin(5, 5)
    rise, fall = post.edge_charges(T, v, i, VDD)
    assert rise == pytest.approx(6e-15, rel=1e-3)
    assert fall == pytest.approx(-6e-15, rel=1e-3)
    assert post.pin_capacitance(T, v, i, VDD) == pytest.approx(5 * FF, rel=1e-3)


@pytest.mark.parametrize("rise_ff, fall_ff", [(7, 3.5), (3.5, 7)])
def test_larger_edge_in_both_orders(rise_ff, fall_ff):
    v, i = pin(rise_ff, fall_ff)
    assert post.pin_capacitance(T, v, i, VDD) == pytest.approx(7 * FF, rel=1e-3)


def test_falling_first():
    # a TRIM pin at 1 goes low and back
    v, i = pin(4, 4)
    assert post.pin_capacitance(T, VDD - v, -i, VDD) == pytest.approx(4 * FF, rel=1e-3)


def test_reversed_current_fails():
    v, i = pin(5, 5)
    with pytest.raises(ValueError, match="wrong sign"):
        post.pin_capacitance(T, v, -i, VDD)


def test_still_pin_fails():
    with pytest.raises(ValueError, match="0 rising"):
        post.pin_capacitance(T, np.zeros_like(T), np.zeros_like(T), VDD)


def test_second_edge_fails():
    v, i = pin(5, 5)
    v2, i2 = pin(5, 5, t_rise=3.0 * NS, t_fall=3.5 * NS)
    with pytest.raises(ValueError, match="2 rising"):
        post.pin_capacitance(T, v + v2, i + i2, VDD)


def test_edges_too_close_fail():
    v, i = pin(5, 5, t_rise=1.0 * NS, t_fall=1.5 * NS)
    with pytest.raises(ValueError, match="too close"):
        post.pin_capacitance(T, v, i, VDD)


def test_other_pin_moving_fails():
    v, i = pin(5, 5)
    other, _ = pin(5, 5, t_rise=1.2 * NS, t_fall=3.8 * NS)
    still = np.full_like(T, VDD)
    assert post.pin_capacitance(T, v, i, VDD, [still]) == pytest.approx(5 * FF, rel=1e-3)
    with pytest.raises(ValueError, match="another pin"):
        post.pin_capacitance(T, v, i, VDD, [still, other])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def test_missing_wave_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr and "cin_" not in result.stdout


def test_missing_pin_fails(tmp_path):
    v, i = pin(5, 5)
    names = ["time", "v(clk)", "i(vm_clk)"]
    rows = np.column_stack([T, v, i])
    with open(tmp_path / "pincap_wave.txt", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "v(ce)" in result.stderr and "cin_" not in result.stdout
