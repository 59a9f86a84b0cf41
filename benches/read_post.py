#!/usr/bin/env python3
"""Figures of the GAVSA read bench (benches/read.sp), from the waveform that the deck writes.

The deck writes words 63 (1111) and 60 (0000) of the farthest row, then reads 60, 63, 60, so every
Q toggles on each read. For each read this prints, from read_wave.txt in $SIGNOFF_DIR:
  t_access_ns   CLK rising 50 % to Q's 50 % crossing, worst bit and read (access-time extractor)
  split_mv      |BL - BLB| of the read column at SAE rising 50 %, least over slices and reads
  split_sa_mv   |SAT - SAC| of the latch at SAE rising 30 % of VDD, the instant just before the tail
                conducts and the latch starts to regenerate on what the read path has passed to it
  split_ratio   least split_sa / split of one slice and read (review O4 + B3)
  t_wl_sae_ps   WL 50 % rise to SAE 50 % rise, least over the reads (review O3 + B1, R5)
  e_read_pj     energy from the supply over one whole read cycle (access and precharge), worst read
with counts beside them: n_start_ok (of 4: each Q within 10 % of VDD of the rail opposite to the
first read at t = 0, review R3 + O5), reads_timed (of 12: reads whose Q moved rail to rail) and
reads_correct (of 12). A read whose Q does not move (a preset output, a dead read path) is counted
out of reads_timed and its reason goes to stderr; t_access_ns is printed only when all 12 reads are
timed, so the row has no figure otherwise. A missing edge or an unreadable file stops the script
with an error: never a number.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

READS = [(2, 0, 0), (3, 3, 1), (4, 0, 0)]  # (cycle, column, value read) of the deck's cycles


def main():
    d, t, vdd, edges = wv.load_run("read_wave.txt", 5)
    per = float(np.median(np.diff(edges)))
    i_vdd = d["i(vdd)"]
    acc, spl, spl_sa, ratio, wlsae, energy = [], [], [], [], [], []
    correct = 0
    start_ok = sum(abs(d[f"v(q{b})"][0] - (1 - READS[0][2]) * vdd) <= 0.1 * vdd for b in range(4))
    for cyc, col, val in READS:
        te = edges[cyc]
        lo, hi = te - 0.1 * per, te + 0.98 * per
        for b in range(4):
            q = d[f"v(q{b})"]
            try:
                acc.append(wv.access_time(t, d["v(clk)"], q, vdd, lo, hi))
            except ValueError as e:
                print(f"read of cycle {cyc}, Q{b}: not timed: {e}", file=sys.stderr)
            if abs(wv.value_at(t, q, hi) - val * vdd) <= 0.1 * vdd:
                correct += 1
        sae = wv.crossings(t, d["v(xdut.sae)"], 0.5 * vdd, True)
        sae = sae[(sae > te) & (sae < hi)]
        sae30 = wv.crossings(t, d["v(xdut.sae)"], 0.3 * vdd, True)
        sae30 = sae30[(sae30 > te) & (sae30 < hi)]
        wl = wv.crossings(t, d["v(xdut.wl15)"], 0.5 * vdd, True)
        wl = wl[(wl > te) & (wl < hi)]
        if sae.size != 1 or sae30.size != 1 or wl.size != 1:
            raise ValueError(f"read at {te:g} s: {sae.size} SAE and {wl.size} WL rising edges, "
                             "expected one each")
        wlsae.append(sae[0] - wl[0])
        for b in range(4):
            s = wv.split_at(t, d[f"v(xdut.xs{b}.bl{col})"], d[f"v(xdut.xs{b}.blb{col})"], sae[0])
            ssa = wv.split_at(t, d[f"v(xdut.xs{b}.sat)"], d[f"v(xdut.xs{b}.sac)"], sae30[0])
            spl.append(s)
            spl_sa.append(ssa)
            ratio.append(ssa / s if s > 0 else 0.0)
        m = (t >= te) & (t <= te + per)
        if m.sum() < 10:
            raise ValueError("too few samples in the read cycle for the energy")
        tm, im = t[m], i_vdd[m]
        energy.append(-vdd * float(np.sum(0.5 * (im[1:] + im[:-1]) * np.diff(tm))))
    print(f"n_start_ok = {start_ok}")
    print(f"reads_timed = {len(acc)}")
    print(f"reads_correct = {correct}")
    if len(acc) == 4 * len(READS):
        print(f"t_access_ns = {max(acc) * 1e9:.4f}")
    print(f"split_mv = {min(spl) * 1e3:.2f}")
    print(f"split_sa_mv = {min(spl_sa) * 1e3:.2f}")
    print(f"split_ratio = {min(ratio):.4f}")
    print(f"t_wl_sae_ps = {min(wlsae) * 1e12:.2f}")
    print(f"e_read_pj = {max(energy) * 1e12:.4f}")


if __name__ == "__main__":
    wv.run_post(main, "read_post")
