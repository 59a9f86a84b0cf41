"""Waveform measurements for the GAVSA benches.

Reads the table that ngspice's `wrdata` writes (with `set wr_singlescale`
and `set wr_vecnames`) and extracts the read access time (CLK rising 50 %
to the final 50 % crossing of Q) and the bitline split at sense enable.

Every failing case raises ValueError: a measurement that cannot be made is
an error, never a number.
"""

import os

import numpy as np

MID = 0.5    # fraction of vdd at which edges are timed
RAIL = 0.1   # fraction of vdd within which a node counts as at a rail


def run_post(main, name):
    """Run a bench's post script: an unreadable file or a failed measurement prints one line on
    stderr and exits 1 (the run is void), never a number."""
    import sys
    try:
        main()
    except (ValueError, KeyError) as e:
        print(f"{name}: error: {e}", file=sys.stderr)
        sys.exit(1)


def load_run(name, n_edges=None):
    """The wave file NAME that a bench deck wrote in $SIGNOFF_DIR, with VDD and the CLK edges.

    Returns (waves, time, vdd, edges): waves as read_wrdata gives them, vdd from $SIGNOFF_VDD and
    the rising 50 % crossings of v(clk). An edge within 0.5 ns of the stop time is dropped (a run
    may stop on an edge). With n_edges, any other count of edges is an error.
    """
    from pathlib import Path
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = read_wrdata(run / name)
    t = d["time"]
    edges = crossings(t, d["v(clk)"], MID * vdd, True)
    edges = edges[edges < t[-1] - 0.5e-9]
    if n_edges is not None and edges.size != n_edges:
        raise ValueError(f"{name}: expected {n_edges} rising CLK edges, found {edges.size}")
    return d, t, vdd, edges


def read_wrdata(path):
    """Read an ngspice wrdata file; return {name: array}, names lower-cased.

    The first column (the scale) is returned under its own name and also
    under 'time'.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if all(_is_number(n) for n in names):
        raise ValueError(f"{path}: first line is data, not vector names "
                         "(was `set wr_vecnames` given?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} "
                         "(was `set wr_singlescale` given?)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {k} has {len(fields)} values, "
                             f"header has {len(names)} names")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}: line {k} does not parse: {ln!r}")
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}: line {k} holds a non-finite value: "
                             f"{ln!r}")
        rows.append(row)
    data = np.array(rows, dtype=float)
    out = {n: data[:, i].copy() for i, n in enumerate(names)}
    out["time"] = data[:, 0].copy()
    return out


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def _check(t, *vs):
    """Return t and vs as float arrays after checking they can be measured."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of at least 2 samples")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not non-decreasing")
    out = []
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise ValueError(f"waveform has shape {v.shape}, time has "
                             f"{t.shape}")
        if not np.all(np.isfinite(v)):
            raise ValueError("waveform holds a non-finite value")
        out.append(v)
    return (t, *out)


def crossings(t, v, level, rising):
    """Times where v crosses level, rising (True) or falling (False).

    A sample counts as above when v >= level; a crossing is a change of
    that state between two samples, timed by linear interpolation.
    """
    t, v = _check(t, v)
    above = v >= level
    if rising:
        i = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        i = np.nonzero(above[:-1] & ~above[1:])[0]
    # v[i] != v[i+1] at every state change, so the division is safe.
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def value_at(t, v, t0):
    """v at t0 by linear interpolation; t0 must lie within t."""
    t, v = _check(t, v)
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 = {t0:g} s lies outside the waveform "
                         f"[{t[0]:g}, {t[-1]:g}] s")
    return float(np.interp(t0, t, v))


def energy(t, i, vdd, t_from, t_to):
    """vdd times the charge that current i carries from t_from to t_to (trapezoids)."""
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 10:
        raise ValueError(f"too few samples between {t_from:g} and {t_to:g} s for the energy")
    tm, im = t[m], i[m]
    return vdd * float(np.sum(0.5 * (im[1:] + im[:-1]) * np.diff(tm)))


def charge(t, i, t_from, t_to):
    """The charge that current i carries from t_from to t_to, with i interpolated at both ends."""
    t, i = _check(t, i)
    if not t_from < t_to:
        raise ValueError(f"empty window [{t_from:g}, {t_to:g}] s")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window [{t_from:g}, {t_to:g}] s is not inside the waveform "
                         f"[{t[0]:g}, {t[-1]:g}] s")
    inside = (t > t_from) & (t < t_to)
    if inside.sum() < 10:
        raise ValueError(f"too few samples between {t_from:g} and {t_to:g} s for the charge")
    tm = np.concatenate(([t_from], t[inside], [t_to]))
    im = np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]))
    return float(np.sum(0.5 * (im[1:] + im[:-1]) * np.diff(tm)))


def mean_current(t, i, t_from, t_to):
    """The mean of current i from t_from to t_to."""
    return charge(t, i, t_from, t_to) / (t_to - t_from)


def split_at(t, a, b, t0):
    """|a - b| at t0 (the bitline split at sense enable)."""
    return abs(value_at(t, a, t0) - value_at(t, b, t0))


def access_time(t, clk, q, vdd, t_from, t_to):
    """Access time of one read in the window [t_from, t_to), in seconds.

    From CLK's first rising crossing of vdd/2 in the window to Q's last
    crossing of vdd/2 in the window. Q must sit within 10 % of vdd of one
    rail at the CLK edge and within 10 % of vdd of the other rail at t_to.
    """
    t, clk, q = _check(t, clk, q)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd = {vdd!r} is not a positive number")
    if not t_from < t_to:
        raise ValueError(f"empty window [{t_from:g}, {t_to:g})")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window [{t_from:g}, {t_to:g}) s is not inside "
                         f"the waveform [{t[0]:g}, {t[-1]:g}] s")
    mid, tol = MID * vdd, RAIL * vdd

    tc = crossings(t, clk, mid, rising=True)
    tc = tc[(tc >= t_from) & (tc < t_to)]
    if tc.size == 0:
        raise ValueError(f"no rising CLK edge in [{t_from:g}, {t_to:g}) s")
    tc = tc[0]

    q0 = value_at(t, q, tc)
    if abs(q0) <= tol:
        rising = True
    elif abs(q0 - vdd) <= tol:
        rising = False
    else:
        raise ValueError(f"Q = {q0:.4g} V at the CLK edge ({tc:g} s) is not "
                         f"within {tol:.3g} V of a rail: start state "
                         "undefined")

    q1 = value_at(t, q, t_to)
    end_rail = vdd if rising else 0.0
    if abs(q1 - end_rail) > tol:
        if abs(q1 - (vdd - end_rail)) <= tol:
            why = "Q is back at its starting rail (never moved, or a " \
                  "glitch came back)"
        else:
            why = "Q ends between the rails"
        raise ValueError(f"Q = {q1:.4g} V at the window end ({t_to:g} s), "
                         f"expected within {tol:.3g} V of {end_rail:g} V: "
                         f"{why}")

    tq = crossings(t, q, mid, rising)
    tq = tq[(tq >= tc) & (tq < t_to)]
    if tq.size == 0:
        # Unreachable while the rail checks hold; kept so no path returns
        # a number without a crossing.
        raise ValueError("Q reached the other rail without a timed crossing")
    return float(tq[-1] - tc)
