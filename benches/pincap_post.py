#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gavsa_wave as wv  # noqa: E402

PINS = ["clk", "ce", "we", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3",
        "trim0", "trim1", "trim2"]
# charge window around each 50 % crossing of the pin
BEFORE = 0.2e-9
AFTER = 0.75e-9


def edge_charges(t, v, i, vdd, others=()):
    """Charge into a pin over its one rising and its one falling edge, (rising, falling).

    v is the pin, i the current into it and others the waveforms of the pins that must stay still
    while it moves.
    """
    up = wv.crossings(t, v, wv.MID * vdd, True)
    down = wv.crossings(t, v, wv.MID * vdd, False)
    if up.size != 1 or down.size != 1:
        raise ValueError(f"{up.size} rising and {down.size} falling edges, expected one of each")
    windows = [(edge - BEFORE, edge + AFTER) for edge in (up[0], down[0])]
    if windows[0][1] > windows[1][0] and windows[1][1] > windows[0][0]:
        raise ValueError("the rising and falling edges are too close to part their charge")
    for other in others:
        for rising in (True, False):
            moved = wv.crossings(t, other, wv.MID * vdd, rising)
            if any(start <= edge <= end for start, end in windows for edge in moved):
                raise ValueError("another pin moves while this one is measured")
    rise, fall = (wv.charge(t, i, start, end) for start, end in windows)
    if rise <= 0 or fall >= 0:
        raise ValueError(f"charge {rise:.3g} C on the rising edge and {fall:.3g} C on the falling "
                         "edge: the pin current has the wrong sign")
    return rise, fall


def pin_capacitance(t, v, i, vdd, others=()):
    """The larger of the rising and falling edge's charge, over vdd."""
    rise, fall = edge_charges(t, v, i, vdd, others)
    return max(rise, -fall) / vdd


def main():
    d, t, vdd, _ = wv.load_run("pincap_wave.txt", 1)
    cin = {}
    for pin in PINS:
        others = [d[f"v({other})"] for other in PINS if other != pin]
        try:
            cin[pin] = pin_capacitance(t, d[f"v({pin})"], d[f"i(vm_{pin})"], vdd, others)
        except ValueError as error:
            raise ValueError(f"pin {pin}: {error}") from None
    for pin in PINS:
        print(f"cin_{pin}_ff = {cin[pin] * 1e15:.3f}")


if __name__ == "__main__":
    wv.run_post(main, "pincap_post")
