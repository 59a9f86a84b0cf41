#!/usr/bin/env python3
"""Offset of the GAVSA sense amplifier from the bisection records of benches/offset.sp.

Each transient of the deck prints ``offset_step K DV D SPLIT``: the bitline split, the decision
V(SAT) - V(SAC) at the last sample with SAE above half VDD (before the latch's reset) and the
latch split at ISO 50 %. The first run also prints
``offset_start SAT SAC BL_SPLIT``. The read lines and the latch start at VDD and share charge with
the bitlines, so the latch sees about a third of the bitline split. The trip is given as the latch
split at ISO (offset_mv), where the read's margin is taken, and as a bitline split (offset_bl_mv).
Neither is printed unless the search converged.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

RESOLUTION = 1.3e-3   # widest final bracket of dv, V: 0.32 V halved eight times
MIN_GAIN = 0.1        # least latch split per bitline split; less means the column never reached the latch
FLOAT = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
STEP = re.compile(rf"^offset_step\s+(\d+)\s+{FLOAT}\s+{FLOAT}\s+{FLOAT}\s*$")
START = re.compile(rf"^offset_start\s+{FLOAT}\s+{FLOAT}\s+{FLOAT}\s*$")


def parse(text):
    """(start, steps) from a log: start as (sat, sac, bl_split), steps as [(dv, d, split)] in order."""
    starts, steps = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("offset_start"):
            match = START.match(line)
            if not match:
                raise ValueError(f"garbled start record: {line!r}")
            starts.append(tuple(float(x) for x in match.groups()))
        elif line.startswith("offset_step"):
            match = STEP.match(line)
            if not match:
                raise ValueError(f"garbled step record: {line!r}")
            if int(match[1]) != len(steps):
                raise ValueError(f"step record {match[1]} out of order, expected {len(steps)}")
            steps.append(tuple(float(x) for x in match.groups()[1:]))
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} start records, expected 1")
    if len(steps) < 3:
        raise ValueError(f"{len(steps)} step records, expected the two bracket ends and a bisection")
    return starts[0], steps


def figures(start, steps, vdd):
    """The bench's figures as an ordered dict."""
    if not vdd > 0:
        raise ValueError(f"vdd = {vdd!r} is not a positive number")
    sat0, sac0, bl_split0 = start
    dv0 = steps[0][0]
    start_ok = (abs(sat0 - vdd) <= wv.RAIL * vdd and abs(sac0 - vdd) <= wv.RAIL * vdd
                and abs(bl_split0 - dv0) <= 0.1 * abs(dv0) + 1e-3)

    (dv_lo, d_lo, s_lo), (dv_hi, d_hi, s_hi) = steps[0], steps[1]
    decided = 0.5 * vdd
    bracket_ok = dv_lo < dv_hi and d_lo <= -decided and d_hi >= decided
    gain = (s_hi - s_lo) / (dv_hi - dv_lo) if dv_hi != dv_lo else 0.0

    ones = [step for step in steps if step[1] > 0]
    zeros = [step for step in steps if step[1] <= 0]
    below = max(zeros, key=lambda step: step[0]) if zeros else None
    above = min(ones, key=lambda step: step[0]) if ones else None
    consistent = below is not None and above is not None and below[0] < above[0]
    width = above[0] - below[0] if consistent else float("inf")
    undecided = sum(abs(step[1]) < decided for step in steps)

    converged = bracket_ok and consistent and width <= RESOLUTION and gain >= MIN_GAIN and start_ok
    out = {"offset_start_ok": int(start_ok), "offset_steps": len(steps), "offset_undecided": undecided,
           "offset_gain": gain, "offset_converged": int(converged)}
    if converged:
        trip = (below[0] + above[0]) / 2
        split = below[2] + (above[2] - below[2]) * (trip - below[0]) / (above[0] - below[0])
        out["offset_bl_mv"] = 1e3 * trip
        out["offset_mv"] = 1e3 * split
    return out


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    start, steps = parse(log.read_text(errors="replace"))
    for name, value in figures(start, steps, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    wv.run_post(main, "offset_post")
