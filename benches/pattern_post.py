#!/usr/bin/env python3
"""Figures of the GAVSA pattern bench (benches/pattern.sp), from pattern_wave.txt in $SIGNOFF_DIR.

Each read of cycle k is sampled 50 ps before clock edge k + 1 (the output latch holds the word read
until the next read's sense enable) and compared, bit by bit, with benches/pattern_expected.txt.
A bit is correct when it lies within 20 % of VDD of the expected rail. Prints:
  start_ok       1 when every Q starts within 10 % of VDD of its rail (review R3 + O5)
  reads_measured reads sampled (64 expected)
  bits_measured  bits sampled (256 expected)
  bits_correct   bits read as written
and the addresses of the wrong words on stderr. A missing edge or file stops it with an error.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import gavsa_wave as wv  # noqa: E402


def expected():
    rows = []
    for line in (HERE / "pattern_expected.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        k, a, w = line.split()
        rows.append((int(k), int(a), int(w, 16)))
    return rows


def main():
    d, t, vdd, edges = wv.load_run("pattern_wave.txt")
    exp = expected()
    last = max(k for k, _, _ in exp)
    if edges.size < last + 1:
        raise ValueError(f"found {edges.size} rising CLK edges, need at least {last + 1}")
    per = float(np.median(np.diff(edges)))
    start_ok = 1
    first = exp[0][2]
    for b in range(4):
        # the output latch starts opposite to the first word read
        want = (1 - ((first >> b) & 1)) * vdd
        if abs(d[f"v(q{b})"][0] - want) > 0.1 * vdd:
            start_ok = 0
    measured = correct = reads = 0
    for k, a, w in exp:
        ts = edges[k] + per - 50e-12
        if ts > t[-1]:
            raise ValueError(f"read of cycle {k} can't be sampled: the run ends at {t[-1]:g} s")
        reads += 1
        bad = []
        for b in range(4):
            v = wv.value_at(t, d[f"v(q{b})"], ts)
            measured += 1
            if abs(v - ((w >> b) & 1) * vdd) <= 0.2 * vdd:
                correct += 1
            else:
                bad.append(b)
        if bad:
            print(f"pattern: word {a} (cycle {k}) wrong in bits {bad}", file=sys.stderr)
    print(f"start_ok = {start_ok}")
    print(f"reads_measured = {reads}")
    print(f"bits_measured = {measured}")
    print(f"bits_correct = {correct}")


if __name__ == "__main__":
    wv.run_post(main, "pattern_post")
