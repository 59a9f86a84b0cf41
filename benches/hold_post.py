#!/usr/bin/env python3
"""Figures of the GAVSA hold bench (benches/hold.sp), from hold_wave.txt in $SIGNOFF_DIR.

Cycles: 0 read word 21 (0000), 1 write word 17 <- 1111, 2 read word 21, 3 and 4 CE low, 5 read
word 17 (1111), 6 to 10 CE low, with every input still in 6 to 8 and A and D flipping in 9 and 10.
Prints q_hold_pct, rdl_hold_pct, wl_unaddr_pct (each % of VDD), reads_correct (of 12), n_start_ok
(of 20: four Q at 1 and sixteen wordlines at 0 at t = 0) and t_wl_sae_ps (least WL to SAE of the
three reads), all from cycles 0 to 5. i_standby_ua is the mean supply current over cycles 7 and 8,
and e_idle_pj the supply energy of cycle 9 or 10, the larger. A missing edge or file stops it with
an error, never a number.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

# (row addressed or None for CE low, read value or None for no read) of each cycle
CYCLES = [(5, 0), (4, None), (5, 0), (None, None), (None, None), (4, 1)]
# CE low from cycle 6 on: the inputs still over two cycles, then A and D moving
STANDBY = (7, 9)
MOVING = (9, 10)
EDGES = 11


def main():
    d, t, vdd, edges = wv.load_run("hold_wave.txt", EDGES)
    per = float(np.median(np.diff(edges)))
    ends = list(edges[1:]) + [edges[-1] + per]
    start = sum(abs(d[f"v(q{b})"][0] - vdd) <= 0.1 * vdd for b in range(4))
    start += sum(abs(d[f"v(xdut.wl{r})"][0]) <= 0.1 * vdd for r in range(16))
    # Q held at the 0 read in cycle 0, from edge 1 up to edge 5
    m = (t >= edges[1]) & (t < edges[5])
    q_hold = max(float(np.max(np.abs(d[f"v(q{b})"][m]))) for b in range(4))
    # read lines in the write and the CE-low cycles
    rdl = 0.0
    for k in (1, 3, 4):
        m = (t >= edges[k]) & (t < ends[k])
        for b in range(4):
            for n in ("rdl", "rdlb"):
                rdl = max(rdl, vdd - float(np.min(d[f"v(xdut.xs{b}.{n})"][m])))
    wl_un = 0.0
    correct = 0
    wlsae = []
    for k, (row, val) in enumerate(CYCLES):
        m = (t >= edges[k]) & (t < ends[k])
        for r in range(16):
            if r != row:
                wl_un = max(wl_un, float(np.max(d[f"v(xdut.wl{r})"][m])))
        if val is not None:
            for b in range(4):
                if abs(wv.value_at(t, d[f"v(q{b})"], ends[k] - 50e-12) - val * vdd) <= 0.1 * vdd:
                    correct += 1
            sae = wv.crossings(t, d["v(xdut.sae)"], 0.5 * vdd, True)
            sae = sae[(sae > edges[k]) & (sae < ends[k])]
            wl = wv.crossings(t, d[f"v(xdut.wl{row})"], 0.5 * vdd, True)
            wl = wl[(wl > edges[k]) & (wl < ends[k])]
            if sae.size != 1 or wl.size != 1:
                raise ValueError(f"read of cycle {k}: {sae.size} SAE and {wl.size} WL edges")
            wlsae.append(sae[0] - wl[0])

    # supply with CE low
    i_standby = -wv.mean_current(t, d["i(vdd)"], edges[STANDBY[0]], edges[STANDBY[1]])
    if i_standby <= 0:
        raise ValueError(f"standby current {i_standby:g} A is not positive")
    e_idle = max(-wv.energy(t, d["i(vdd)"], vdd, edges[k], ends[k]) for k in MOVING)
    print(f"n_start_ok = {start}")
    print(f"reads_correct = {correct}")
    print(f"q_hold_pct = {100 * q_hold / vdd:.3f}")
    print(f"rdl_hold_pct = {100 * rdl / vdd:.3f}")
    print(f"wl_unaddr_pct = {100 * wl_un / vdd:.3f}")
    print(f"t_wl_sae_ps = {min(wlsae) * 1e12:.2f}")
    print(f"i_standby_ua = {i_standby * 1e6:.4f}")
    print(f"e_idle_pj = {e_idle * 1e12:.4f}")


if __name__ == "__main__":
    wv.run_post(main, "hold_post")
