#!/usr/bin/env python3
"""Writes the slice's LVS netlist: the leaf cells and gavsa_slice, less any estimated wire loads."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["gavsa_bitcell", "gavsa_pre", "gavsa_colmux", "gavsa_wdrv", "gavsa_sa", "gavsa_dout"]


def without_wire_loads(text):
    if ".subckt gavsa_slice" not in text:
        raise SystemExit("no gavsa_slice subcircuit in gavsa_slice.sp")
    kept = [line for line in text.splitlines() if not line.upper().startswith("C")]
    return "\n".join(kept) + "\n"


def main(out):
    parts = ["* LVS netlist of gavsa_slice, written by layout/schematic.py\n"]
    for leaf in LEAVES:
        parts.append((ROOT / "cells" / f"{leaf}.sp").read_text())
    parts.append(without_wire_loads((ROOT / "cells" / "gavsa_slice.sp").read_text()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "gavsa_slice.sp")
