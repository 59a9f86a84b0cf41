"""Tests of the read bench's waveform measurements (benches/gavsa_wave.py).

Every waveform is built here from piecewise-linear corners, so each known
answer follows from the ramp arithmetic written beside the case.
"""

import importlib.util
import os

import numpy as np
import pytest

# Loaded by path under its own name: 'wave' is also a standard library
# module, which a plain import could pick up instead.
_spec = importlib.util.spec_from_file_location(
    "gavsa_wave",
    os.path.join(os.path.dirname(__file__), "..", "benches", "gavsa_wave.py"))
wave = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wave)

VDD = 1.2
NS = 1e-9
PS = 1e-12
T = np.arange(0, 5001) * PS          # 0 .. 5 ns, 1 ps step


def pwl(corners, t=T):
    """Piecewise-linear waveform through (time, volts) corners."""
    ts, vs = zip(*corners)
    return np.interp(t, ts, vs)


# CLK: 0 -> VDD from 1.000 to 1.050 ns; 50 % at 1.025 ns.
CLK = pwl([(0, 0), (1.0 * NS, 0), (1.05 * NS, VDD), (5 * NS, VDD)])
T_CLK = 1.025 * NS


def q_ramp(t0, t1, v0=0.0, v1=VDD):
    return pwl([(0, v0), (t0, v0), (t1, v1), (5 * NS, v1)])


# ---------------------------------------------------------------- crossings

def test_crossings_coarse_ramp():
    # 0 -> 1.2 V over 1 ns sampled at 0, 0.4, 1.0 ns: 0.6 V lies between
    # samples at 0.5 ns, 0.3 V at 0.25 ns (line through the two samples).
    t = np.array([0.0, 0.4, 1.0]) * NS
    v = VDD * t / NS
    assert wave.crossings(t, v, 0.6, True) == pytest.approx([0.5 * NS],
                                                           abs=1e-18)
    assert wave.crossings(t, v, 0.3, True) == pytest.approx([0.25 * NS],
                                                           abs=1e-18)
    assert wave.crossings(t, v, 0.6, False).size == 0


def test_crossings_falling_nonuniform():
    # 1.2 -> 0 V over 2 ns, samples at 0, 0.1, 1.7, 2.0 ns: 0.6 V at 1.0 ns.
    t = np.array([0.0, 0.1, 1.7, 2.0]) * NS
    v = VDD * (1 - t / (2 * NS))
    assert wave.crossings(t, v, 0.6, False) == pytest.approx([1.0 * NS],
                                                            abs=1e-18)
    assert wave.crossings(t, v, 0.6, True).size == 0


def test_crossings_sample_on_level():
    # A sample exactly at the level counts once, at that sample's time.
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, 0.6, 1.2, 1.2])
    assert wave.crossings(t, v, 0.6, True) == pytest.approx([1.0 * NS])


# ------------------------------------------------------------- access_time

def test_clean_edge():
    # Q 0 -> VDD from 2.00 to 2.10 ns: 50 % at 2.05 ns; 2.05 - 1.025 ns.
    q = q_ramp(2.0 * NS, 2.1 * NS)
    ta = wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.025 * NS, abs=1e-15)


def test_slow_edge():
    # Q ramp of 1 ns, 2.0 to 3.0 ns: midpoint 2.5 ns; 2.5 - 1.025 ns.
    q = q_ramp(2.0 * NS, 3.0 * NS)
    ta = wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.475 * NS, abs=1e-15)


def test_q_falls():
    # Q VDD -> 0 from 2.00 to 2.10 ns: 50 % at 2.05 ns; 2.05 - 1.025 ns.
    q = q_ramp(2.0 * NS, 2.1 * NS, v0=VDD, v1=0.0)
    ta = wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.025 * NS, abs=1e-15)


def test_glitch_before_real_edge():
    # Glitch to 0.9 V (above 0.6 V) peaking at 1.6 ns, back at 0 by 1.7 ns,
    # then the real edge of test_clean_edge: answer is the real one,
    # 2.05 - 1.025 ns, not the glitch's 1.55 - 1.025 ns.
    q = pwl([(0, 0), (1.5 * NS, 0), (1.6 * NS, 0.9), (1.7 * NS, 0),
             (2.0 * NS, 0), (2.1 * NS, VDD), (5 * NS, VDD)])
    assert wave.crossings(T, q, VDD / 2, True).size == 2   # glitch crosses
    ta = wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.025 * NS, abs=1e-15)


def test_never_moves_raises():
    # Q held at 0: no transition, must not return a number.
    q = np.zeros_like(T)
    with pytest.raises(ValueError, match="never moved"):
        wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)


def test_glitch_only_raises():
    # Q crosses 50 % and comes back to 0 for good: no read took place.
    q = pwl([(0, 0), (1.5 * NS, 0), (1.6 * NS, 0.9), (1.7 * NS, 0),
             (5 * NS, 0)])
    with pytest.raises(ValueError, match="glitch came back"):
        wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)


def test_starts_mid_rail_raises():
    # Q at 0.6 V (50 %) at the CLK edge: start state undefined.
    q = pwl([(0, 0.6), (2.0 * NS, 0.6), (2.1 * NS, VDD), (5 * NS, VDD)])
    with pytest.raises(ValueError, match="start state undefined"):
        wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)


def test_ends_mid_rail_raises():
    # Q stops at 0.9 V (75 %), outside 10 % of VDD: read incomplete.
    q = q_ramp(2.0 * NS, 2.1 * NS, v1=0.9)
    with pytest.raises(ValueError, match="between the rails"):
        wave.access_time(T, CLK, q, VDD, 0.5 * NS, 4.5 * NS)


def test_noise_on_rails():
    # Clean edge plus seeded uniform noise of +-4 mV on Q and CLK. The noise
    # moves a crossing by at most 4 mV / slope: Q (12 mV/ps) 0.33 ps,
    # CLK (24 mV/ps) 0.17 ps; so within 0.5 ps of 1.025 ns, stated 1 ps.
    rng = np.random.default_rng(20240611)
    a = 4e-3
    q = q_ramp(2.0 * NS, 2.1 * NS) + rng.uniform(-a, a, T.size)
    clk = CLK + rng.uniform(-a, a, T.size)
    # Rail noise never reaches 50 %: every Q crossing lies on the ramp,
    # within 0.33 ps of 2.05 ns.
    for rising in (True, False):
        tq = wave.crossings(T, q, VDD / 2, rising)
        assert np.all(np.abs(tq - 2.05 * NS) < 0.34 * PS)
    ta = wave.access_time(T, clk, q, VDD, 0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.025 * NS, abs=1 * PS)


def test_two_reads_windowed():
    # Two cycles: CLK edges at 1.025 and 3.025 ns; Q rises at 2.05 ns and
    # falls at 3.55 ns (ramp 3.50-3.60 ns). Each window sees its own edge:
    # 2.05 - 1.025 = 1.025 ns, 3.55 - 3.025 = 0.525 ns.
    clk = pwl([(0, 0), (1.0 * NS, 0), (1.05 * NS, VDD), (2.0 * NS, VDD),
               (2.05 * NS, 0), (3.0 * NS, 0), (3.05 * NS, VDD),
               (5 * NS, VDD)])
    q = pwl([(0, 0), (2.0 * NS, 0), (2.1 * NS, VDD), (3.5 * NS, VDD),
             (3.6 * NS, 0), (5 * NS, 0)])
    assert wave.access_time(T, clk, q, VDD, 0.5 * NS, 2.9 * NS) == \
        pytest.approx(1.025 * NS, abs=1e-15)
    assert wave.access_time(T, clk, q, VDD, 2.9 * NS, 4.9 * NS) == \
        pytest.approx(0.525 * NS, abs=1e-15)


def test_first_clock_edge_in_window():
    # Window [0.5, 4.5) ns holds CLK edges at 1.025 and 3.025 ns; Q rises
    # at 2.05 ns. The first edge times the read: 2.05 - 1.025 ns.
    clk = pwl([(0, 0), (1.0 * NS, 0), (1.05 * NS, VDD), (2.0 * NS, VDD),
               (2.05 * NS, 0), (3.0 * NS, 0), (3.05 * NS, VDD),
               (5 * NS, VDD)])
    q = q_ramp(2.0 * NS, 2.1 * NS)
    assert wave.access_time(T, clk, q, VDD, 0.5 * NS, 4.5 * NS) == \
        pytest.approx(1.025 * NS, abs=1e-15)


def test_no_clock_edge_raises():
    # Window [2.5, 4.5) ns holds no rising CLK crossing.
    q = q_ramp(2.0 * NS, 2.1 * NS)
    with pytest.raises(ValueError, match="no rising CLK edge"):
        wave.access_time(T, CLK, q, VDD, 2.5 * NS, 4.5 * NS)


def test_window_outside_data_raises():
    # t_to beyond the last sample (5 ns): Q's end state cannot be read.
    q = q_ramp(2.0 * NS, 2.1 * NS)
    with pytest.raises(ValueError, match="not inside"):
        wave.access_time(T, CLK, q, VDD, 0.5 * NS, 6 * NS)


# ------------------------------------------------------ value_at, split_at

def test_split_at():
    # BL held at 1.2 V; BLB falls 1.2 -> 1.0 V over 0..1 ns: at 0.5 ns it
    # is 1.1 V, split 0.1 V; at 1.0 ns, 0.2 V.
    t = np.array([0.0, 1.0, 2.0]) * NS
    bl = np.full(3, VDD)
    blb = np.array([VDD, 1.0, 1.0])
    assert wave.split_at(t, bl, blb, 0.5 * NS) == pytest.approx(0.1)
    assert wave.split_at(t, blb, bl, 1.0 * NS) == pytest.approx(0.2)
    assert wave.value_at(t, blb, 0.25 * NS) == pytest.approx(1.15)
    with pytest.raises(ValueError, match="outside"):
        wave.split_at(t, bl, blb, 3.0 * NS)


# --------------------------------------------------------------- read_wrdata

def write_wrdata(path, names, rows):
    # Layout as ngspice writes it with wr_singlescale and wr_vecnames:
    # a name line, then one row of %e values per time point.
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<20}" for n in names) + " \n")
        for r in rows:
            f.write(" " + " ".join(f"{x:.12e}" for x in r) + " \n")


def test_wrdata_round_trip(tmp_path):
    p = tmp_path / "read.data"
    q = q_ramp(2.0 * NS, 2.1 * NS)
    write_wrdata(p, ["time", "v(CLK)", "v(q0)"], np.column_stack([T, CLK, q]))
    d = wave.read_wrdata(str(p))
    assert set(d) == {"time", "v(clk)", "v(q0)"}
    assert np.allclose(d["time"], T, rtol=1e-11, atol=0)
    assert np.allclose(d["v(clk)"], CLK, rtol=1e-11, atol=1e-15)
    ta = wave.access_time(d["time"], d["v(clk)"], d["v(q0)"], VDD,
                          0.5 * NS, 4.5 * NS)
    assert ta == pytest.approx(1.025 * NS, abs=1e-15)


def test_wrdata_truncated_row_raises(tmp_path):
    p = tmp_path / "read.data"
    write_wrdata(p, ["time", "v(clk)", "v(q0)"],
                 [[0.0, 0.0, 0.0], [1e-12, 0.1, 0.0]])
    with open(p, "a") as f:
        f.write(" 2.0e-12 0.2\n")          # one value short
    with pytest.raises(ValueError, match="line 4 has 2 values"):
        wave.read_wrdata(str(p))


def test_wrdata_bad_value_raises(tmp_path):
    p = tmp_path / "read.data"
    p.write_text("time v(clk)\n0.0 0.0\n1e-12 0.1x\n")
    with pytest.raises(ValueError, match="does not parse"):
        wave.read_wrdata(str(p))


def test_wrdata_missing_and_empty_raise(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wave.read_wrdata(str(tmp_path / "absent.data"))
    p = tmp_path / "empty.data"
    p.write_text("")
    with pytest.raises(ValueError, match="empty file"):
        wave.read_wrdata(str(p))
    p.write_text("time v(clk)\n")
    with pytest.raises(ValueError, match="no data rows"):
        wave.read_wrdata(str(p))


def test_wrdata_header_checks(tmp_path):
    # No name line (wr_vecnames unset), and repeated scale columns
    # (wr_singlescale unset) both raise.
    p = tmp_path / "read.data"
    p.write_text("0.0 0.0\n1e-12 0.1\n")
    with pytest.raises(ValueError, match="wr_vecnames"):
        wave.read_wrdata(str(p))
    p.write_text("time v(a) time v(b)\n0 0 0 0\n")
    with pytest.raises(ValueError, match="wr_singlescale"):
        wave.read_wrdata(str(p))


def test_load_run_edges(tmp_path, monkeypatch):
    # Two clock edges: 50 % at 1.025 ns (as CLK above) and at 4.9995 ns, 0.5 ps before the 5 ns
    # stop time; the second lies within 0.5 ns of the stop and is dropped, as a run that stops on
    # an edge needs.
    clk = pwl([(0, 0), (1.0 * NS, 0), (1.05 * NS, VDD), (2.5 * NS, VDD), (2.55 * NS, 0),
               (4.999 * NS, 0), (5.0 * NS, VDD)])
    write_wrdata(tmp_path / "x_wave.txt", ["time", "v(clk)"], np.column_stack([T, clk]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    d, t, vdd, edges = wave.load_run("x_wave.txt", 1)
    assert vdd == VDD
    assert edges == pytest.approx([1.025 * NS], abs=1e-15)
    with pytest.raises(ValueError):
        wave.load_run("x_wave.txt", 2)


# --------------------------------------------------------------- energy

def test_energy_known_charge():
    # 1 mA for 2 ns inside the window, 0 outside: 2 pC, times 1.2 V = 2.4 pJ
    i = pwl([(0, 0), (1.0 * NS, 0), (1.0 * NS + PS, 1e-3), (3.0 * NS, 1e-3),
             (3.0 * NS + PS, 0), (5 * NS, 0)])
    e = wave.energy(T, i, VDD, 0.5 * NS, 4.5 * NS)
    assert e == pytest.approx(2.4e-12, rel=1e-3)
    # half the window holds half the charge, and a negative current gives a negative energy
    assert wave.energy(T, i, VDD, 0.5 * NS, 2.0 * NS) == pytest.approx(1.2e-12, rel=1e-2)
    assert wave.energy(T, -i, VDD, 0.5 * NS, 4.5 * NS) == pytest.approx(-2.4e-12, rel=1e-3)


def test_energy_too_few_samples_fails():
    with pytest.raises(ValueError):
        wave.energy(T, np.zeros_like(T), VDD, 1.0 * NS, 1.005 * NS)


# ---------------------------------------------------- charge and mean current

def test_charge_known_answer():
    # 1 mA from 1.0 to 3.0 ns: 2 pC in all, 1 pC up to 2.0 ns, with the window's ends interpolated
    i = pwl([(0, 0), (1.0 * NS, 0), (1.0 * NS + PS, 1e-3), (3.0 * NS, 1e-3),
             (3.0 * NS + PS, 0), (5 * NS, 0)])
    assert wave.charge(T, i, 0.5 * NS, 4.5 * NS) == pytest.approx(2e-12, rel=1e-3)
    assert wave.charge(T, i, 0.5 * NS, 2.0005 * NS) == pytest.approx(1.0005e-12, rel=1e-4)
    assert wave.charge(T, -i, 0.5 * NS, 4.5 * NS) == pytest.approx(-2e-12, rel=1e-3)


def test_mean_current_known_answer():
    # 3 uA of leakage and a 1 pC pulse over 4 ns: 3 + 250 uA
    i = 3e-6 + pwl([(0, 0), (1.0 * NS, 0), (1.5 * NS, 2e-3), (2.0 * NS, 0), (5 * NS, 0)])
    assert wave.mean_current(T, i, 0.5 * NS, 4.5 * NS) == pytest.approx(253e-6, rel=1e-4)
    assert wave.mean_current(T, i, 2.5 * NS, 4.5 * NS) == pytest.approx(3e-6, rel=1e-6)
    assert wave.mean_current(T, -i, 2.5 * NS, 4.5 * NS) == pytest.approx(-3e-6, rel=1e-6)


@pytest.mark.parametrize("window", [(2.0 * NS, 2.0 * NS), (3.0 * NS, 2.0 * NS), (-1 * NS, 2 * NS),
                                    (1 * NS, 6 * NS), (1.0 * NS, 1.005 * NS)])
def test_charge_bad_window_fails(window):
    with pytest.raises(ValueError):
        wave.charge(T, np.ones_like(T), *window)


def test_charge_garbled_current_fails():
    i = np.ones_like(T)
    i[100] = np.nan
    with pytest.raises(ValueError):
        wave.charge(T, i, 0.5 * NS, 4.5 * NS)
    with pytest.raises(ValueError):
        wave.mean_current(T, i[:-1], 0.5 * NS, 4.5 * NS)
