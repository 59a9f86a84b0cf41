#!/usr/bin/env python3
"""Figures of the GAVSA read bench (benches/read.sp), from the waveform that the deck writes.

The deck reads words 0 (0000), 63 (1111) and 0, so every Q toggles and the row address changes on
each read. For each read this prints, from read_wave.txt in $SIGNOFF_DIR:
  t_access_ns   CLK rising 50 % to Q's 50 % crossing, worst bit and read (access-time extractor)
  split_mv      |BL - BLB| of the read column at SAE rising 50 %, least over slices and reads; the
                row has closed by then and the split has settled
  split_close_mv  |BL - BLB| of the read column at the read row's WL 50 % fall, least
  split_sa_mv   |SAT - SAC| of the latch at ISO rising 50 %, where isolation cuts it off the read lines
  split_ratio   least split_sa / bitline split, both at ISO, of one slice and read
  t_wl_sae_ps   WL 50 % rise to SAE 50 % rise, least over the reads; a read whose row never opens
                counts as SAE less the end of its window (negative), and then only the counts
                and this figure are printed
  t_wl_iso_ps   WL 50 % rise to ISO 50 % rise, least over the reads
  t_iso_first_ps  ISO rising through VDD - 0.4 V to SAE rising through 0.4 V, least (isolation off
                before the tail conducts)
  t_close_ps    SAE 50 % rise to the read row's WL 50 % fall, worst read
  t_iso_close_ps  ISO 50 % rise to the read row's WL 50 % fall, worst read
  t_row_first_ps  the read row's WL 50 % fall to ISO 50 % rise, least over the reads
  wl_peak_pct   the read row's highest WL level in its read, in % of VDD, least over the reads
  t_clk_wl_ps   CLK 50 % rise to the read row's WL 50 % rise, worst read
  t_sae_q_ps    SAE 50 % rise to the last Q 50 % crossing, worst read
  rest_mv       largest distance from VDD of a latch node or read line of any slice at the clock
                edge of a read that follows a read
  e_read_pj     energy from the macro's supply over one whole read cycle (access and precharge), worst read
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

READS = [(0, 0, 0, 0), (1, 3, 1, 15), (2, 0, 0, 0)]  # (cycle, column, value read, row)


def one_edge(t, v, level, rising, lo, hi, what):
    x = wv.crossings(t, v, level, rising)
    x = x[(x > lo) & (x < hi)]
    if x.size != 1:
        raise ValueError(f"{what}: {x.size} crossings of {level:.3f} V between {lo:g} and {hi:g} s, "
                         "expected one")
    return float(x[0])


def main():
    d, t, vdd, edges = wv.load_run("read_wave.txt", 3)
    per = float(np.median(np.diff(edges)))
    i_vdd = d["i(vdd)"]
    acc, spl, spl_sa, ratio, wlsae, wliso, isofirst, close, energy = ([] for _ in range(9))
    iso_close, clk_wl, sae_q, rest, spl_close, row_first, wl_peak = [], [], [], [], [], [], []
    correct = 0
    broken = False
    start_ok = sum(abs(d[f"v(q{b})"][0] - (1 - READS[0][2]) * vdd) <= 0.1 * vdd for b in range(4))
    for cyc, col, val, row in READS:
        te = edges[cyc]
        lo, hi = te - 0.1 * per, te + 0.98 * per
        q_done = []
        for b in range(4):
            q = d[f"v(q{b})"]
            try:
                acc.append(wv.access_time(t, d["v(clk)"], q, vdd, lo, hi))
                q_done.append(te + acc[-1])
            except ValueError as e:
                print(f"read of cycle {cyc}, Q{b}: not timed: {e}", file=sys.stderr)
            if abs(wv.value_at(t, q, hi) - val * vdd) <= 0.1 * vdd:
                correct += 1
        sae, iso, wl = d["v(xdut.sae)"], d["v(xdut.iso)"], d[f"v(xdut.wl{row})"]
        t_sae = one_edge(t, sae, 0.5 * vdd, True, te, hi, f"SAE of cycle {cyc}")
        t_sae_on = one_edge(t, sae, 0.4, True, te, hi, f"SAE at 0.4 V, cycle {cyc}")
        t_iso = one_edge(t, iso, 0.5 * vdd, True, te, hi, f"ISO of cycle {cyc}")
        t_iso_off = one_edge(t, iso, vdd - 0.4, True, te, hi, f"ISO at VDD - 0.4 V, cycle {cyc}")
        window = (t > te) & (t < hi)
        wl_peak.append(float(np.max(wl[window])) / vdd if window.any() else 0.0)
        rises = wv.crossings(t, wl, 0.5 * vdd, True)
        rises = rises[(rises > te) & (rises < hi)]
        if rises.size == 0:
            # the row never opened in this read: SAE came before any wordline, so t_wl_sae_ps is
            # bounded by SAE less the end of the read's window, a negative figure; the rest of
            # the read is not measured
            wlsae.append(t_sae - hi)
            print(f"read of cycle {cyc}: WL{row} never rose; figures other than t_wl_sae_ps "
                  "are not printed", file=sys.stderr)
            broken = True
            continue
        t_wl = one_edge(t, wl, 0.5 * vdd, True, te, hi, f"WL{row} rise, cycle {cyc}")
        t_wl_fall = one_edge(t, wl, 0.5 * vdd, False, t_wl, hi, f"WL{row} fall, cycle {cyc}")
        wlsae.append(t_sae - t_wl)
        wliso.append(t_iso - t_wl)
        isofirst.append(t_sae_on - t_iso_off)
        close.append(t_wl_fall - t_sae)
        iso_close.append(t_wl_fall - t_iso)
        row_first.append(t_iso - t_wl_fall)
        clk_wl.append(t_wl - te)
        if len(q_done) == 4:
            sae_q.append(max(q_done) - t_sae)
        if cyc > 0:
            for b in range(4):
                for node in ("sat", "sac", "rdl", "rdlb"):
                    rest.append(abs(vdd - wv.value_at(t, d[f"v(xdut.xs{b}.{node})"], te)))
        for b in range(4):
            s = wv.split_at(t, d[f"v(xdut.xs{b}.bl{col})"], d[f"v(xdut.xs{b}.blb{col})"], t_sae)
            s_iso = wv.split_at(t, d[f"v(xdut.xs{b}.bl{col})"], d[f"v(xdut.xs{b}.blb{col})"], t_iso)
            ssa = wv.split_at(t, d[f"v(xdut.xs{b}.sat)"], d[f"v(xdut.xs{b}.sac)"], t_iso)
            spl.append(s)
            spl_close.append(wv.split_at(t, d[f"v(xdut.xs{b}.bl{col})"], d[f"v(xdut.xs{b}.blb{col})"],
                                         t_wl_fall))
            spl_sa.append(ssa)
            ratio.append(ssa / s_iso if s_iso > 0 else 0.0)
        energy.append(-wv.energy(t, i_vdd, vdd, te, te + per))
    print(f"n_start_ok = {start_ok}")
    print(f"reads_timed = {len(acc)}")
    print(f"reads_correct = {correct}")
    print(f"t_wl_sae_ps = {min(wlsae) * 1e12:.2f}")
    print(f"wl_peak_pct = {min(wl_peak) * 100:.1f}")
    if broken:
        return
    if len(acc) == 4 * len(READS):
        print(f"t_access_ns = {max(acc) * 1e9:.4f}")
    print(f"split_mv = {min(spl) * 1e3:.2f}")
    print(f"split_close_mv = {min(spl_close) * 1e3:.2f}")
    print(f"split_sa_mv = {min(spl_sa) * 1e3:.2f}")
    print(f"split_ratio = {min(ratio):.4f}")
    print(f"t_wl_iso_ps = {min(wliso) * 1e12:.2f}")
    print(f"t_iso_first_ps = {min(isofirst) * 1e12:.2f}")
    print(f"t_close_ps = {max(close) * 1e12:.2f}")
    print(f"t_iso_close_ps = {max(iso_close) * 1e12:.2f}")
    print(f"t_row_first_ps = {min(row_first) * 1e12:.2f}")
    print(f"t_clk_wl_ps = {max(clk_wl) * 1e12:.2f}")
    if len(sae_q) == len(READS):
        print(f"t_sae_q_ps = {max(sae_q) * 1e12:.2f}")
    print(f"rest_mv = {max(rest) * 1e3:.2f}")
    print(f"e_read_pj = {max(energy) * 1e12:.4f}")


if __name__ == "__main__":
    wv.run_post(main, "read_post")
