#!/usr/bin/env python3
"""Read energy by block from benches/energy.sp: for the read cycle with the largest total energy,
the energy drawn through each block's zero-volt branch, e_<block>_pj, and their sum e_read_pj."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

READ_CYCLES = (0, 1, 2)
CLASSES = ["ctl_clock", "ctl_precharge", "ctl_latches", "ctl_enables", "ctl_decode", "ctl_selects",
           "ctl_sense", "row_path", "replica_path", "slices"]


def main():
    d, t, vdd, edges = wv.load_run("energy_wave.txt", 3)
    per = float(np.median(np.diff(edges)))
    best = None
    for cyc in READ_CYCLES:
        te = edges[cyc]
        parts = {c: wv.energy(t, d[f"i(v.xdut.ve_{c})"], vdd, te, te + per) for c in CLASSES}
        total = -wv.energy(t, d["i(vdd)"], vdd, te, te + per)
        if best is None or total > best[0]:
            best = (total, cyc, parts)
    total, cyc, parts = best
    if abs(sum(parts.values()) - total) > 0.02 * abs(total):
        raise ValueError(f"branches sum to {sum(parts.values()) * 1e12:.4f} pJ, the supply "
                         f"gave {total * 1e12:.4f} pJ")
    print(f"read_cycle = {cyc}")
    for c in CLASSES:
        print(f"e_{c}_pj = {parts[c] * 1e12:.4f}")
    print(f"e_read_pj = {total * 1e12:.4f}")


if __name__ == "__main__":
    wv.run_post(main, "energy_post")
