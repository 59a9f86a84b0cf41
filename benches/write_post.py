#!/usr/bin/env python3
"""Figures of the GAVSA write bench (benches/write.sp), from the waveform that the deck writes.

The deck writes word 63 <- 0101 (cycle 0) and word 60 <- 1010 (cycle 1), both in row 15, each cell
starting opposite to its data, then reads word 63 (cycle 2). From write_wave.txt in $SIGNOFF_DIR:
  t_flip_ns          worst flip: WL15 rising 50 % to the crossing of the cell's Q and QB (the last
                     crossing towards the written value in the cycle), over the 8 written cells
  n_flips_measured   flips expected (8)
  n_flips_ok         flips whose Q/QB crossing lies while WL15 is high and whose Q and QB end within
                     10 % of VDD of the written rails before the next clock edge
  n_start_ok         of 16: Q and QB of the written cells within 10 % of VDD of their start rails
                     0.1 ns before the first clock edge (review R3 + O5)
  n_row_ok           of 16: the cells of row 15 at their expected values at the end of cycle 1
  bl_at_wl_mv        worst (highest) level of the bitline that a write pulls low, at WL15's 50 % rise,
                     with n_bl_measured
  readback_bits_ok   of 4, and write_readback_ok (0/1): Q3..Q0 = 0101 at the end of the read cycle
  t_wl_sae_ps        WL15 rising 50 % to SAE rising 50 % in the read, with n_wl_sae (review R5)
  e_write_pj         energy from the macro's supply over a whole write cycle, the worse of the two
t_flip_ns is printed only when all 8 flips are ok and all 16 start nodes are on their rails: a flip
that does not happen gives no number, so the row has no figure and fails. A wave file that cannot be
read, or a clock that is not there, stops the script with an error (a voided run, never a pass).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

BITS = 4
# (cycle, column of row 15, value written to bit b): word 63 = column 3, word 60 = column 0
WRITES = [(0, 3, lambda b: 1 - b % 2), (1, 0, lambda b: b % 2)]
# the half-selected columns keep the checkerboard of row 15 (words 61 and 62): 0 and 1 in every bit
KEPT = {1: lambda b: 0, 2: lambda b: 1}
READ_CYCLE = 2


def cell(d, b, c):
    return d[f"v(xdut.xs{b}.xc15_{c}_q)"], d[f"v(xdut.xs{b}.xc15_{c}_qb)"]


def at_rails(t, q, qb, val, when, vdd):
    """Q within 10 % of VDD of val*VDD and QB of the other rail, at `when`."""
    tol = wv.RAIL * vdd
    return (abs(wv.value_at(t, q, when) - val * vdd) <= tol
            and abs(wv.value_at(t, qb, when) - (1 - val) * vdd) <= tol)


def main():
    d, t, vdd, edges = wv.load_run("write_wave.txt", 3)
    per = (edges[2] - edges[0]) / 2
    wl = d["v(xdut.wl15)"]
    wl_up = wv.crossings(t, wl, 0.5 * vdd, True)
    wl_dn = wv.crossings(t, wl, 0.5 * vdd, False)

    # start state just before the first edge
    t_pre = edges[0] - 0.1e-9
    n_start = n_start_ok = 0
    for cyc, col, val in WRITES:
        for b in range(BITS):
            q, qb = cell(d, b, col)
            start = 1 - val(b)
            for node, rail in ((q, start), (qb, 1 - start)):
                n_start += 1
                if abs(wv.value_at(t, node, t_pre) - rail * vdd) <= wv.RAIL * vdd:
                    n_start_ok += 1

    flips, n_flips, bl_lv = [], 0, []
    for cyc, col, val in WRITES:
        te = edges[cyc]
        t_end = edges[cyc + 1] - 0.05 * per
        up = wl_up[(wl_up >= te) & (wl_up < t_end)]
        for b in range(BITS):
            n_flips += 1
            if up.size != 1:
                continue  # no single wordline rise: nothing to time this flip from
            dn = wl_dn[(wl_dn > up[0]) & (wl_dn < t_end)]
            t_close = dn[0] if dn.size else t_end
            v = val(b)
            # the bitline that the write pulls low: BLB for a 1, BL for a 0
            bl = d[f"v(xdut.xs{b}.{'blb' if v else 'bl'}{col})"]
            bl_lv.append(wv.value_at(t, bl, up[0]))
            q, qb = cell(d, b, col)
            tc = wv.crossings(t, q - qb, 0.0, bool(v))
            tc = tc[(tc >= te) & (tc < t_end)]
            if tc.size == 0 or not (up[0] <= tc[-1] <= t_close):
                continue
            if not at_rails(t, q, qb, v, t_end, vdd):
                continue
            flips.append(tc[-1] - up[0])

    # row 15 after both writes
    t_row = edges[READ_CYCLE] - 0.05 * per
    expect = {col: val for _, col, val in WRITES}
    expect.update(KEPT)
    n_row = n_row_ok = 0
    for col, val in sorted(expect.items()):
        for b in range(BITS):
            n_row += 1
            q, qb = cell(d, b, col)
            if at_rails(t, q, qb, val(b), t_row, vdd):
                n_row_ok += 1

    # read-back of word 63 and the read's WL-to-SAE delay
    te = edges[READ_CYCLE]
    t_rd = min(te + 0.98 * per, t[-1])
    word63 = WRITES[0][2]
    rb_ok = sum(1 for b in range(BITS)
                if abs(wv.value_at(t, d[f"v(q{b})"], t_rd) - word63(b) * vdd) <= wv.RAIL * vdd)
    up = wl_up[(wl_up >= te) & (wl_up < t_rd)]
    sae = wv.crossings(t, d["v(xdut.sae)"], 0.5 * vdd, True)
    sae = sae[(sae >= te) & (sae < t_rd)]

    # energy of each write cycle, access and precharge, the worse of the two
    e_write = [-wv.energy(t, d["i(vdd)"], vdd, edges[c], edges[c + 1]) for c in (0, 1)]

    print(f"e_write_pj = {max(e_write) * 1e12:.4f}")
    print(f"n_flips_measured = {n_flips}")
    print(f"n_flips_ok = {len(flips)}")
    print(f"n_start_ok = {n_start_ok}")
    print(f"n_start = {n_start}")
    if len(flips) == n_flips and n_start_ok == n_start:
        print(f"t_flip_ns = {max(flips) * 1e9:.4f}")
        print(f"t_flip_min_ns = {min(flips) * 1e9:.4f}")
    print(f"n_row_ok = {n_row_ok}")
    print(f"n_row = {n_row}")
    print(f"n_bl_measured = {len(bl_lv)}")
    if bl_lv:
        print(f"bl_at_wl_mv = {max(bl_lv) * 1e3:.2f}")
    print(f"readback_bits_ok = {rb_ok}")
    print(f"write_readback_ok = {1 if rb_ok == BITS else 0}")
    n_wl_sae = 1 if (up.size == 1 and sae.size == 1) else 0
    print(f"n_wl_sae = {n_wl_sae}")
    if n_wl_sae:
        print(f"t_wl_sae_ps = {(sae[0] - up[0]) * 1e12:.2f}")


if __name__ == "__main__":
    wv.run_post(main, "write_post")
