#!/usr/bin/env python3
"""Production trim search of GAVSA at one process corner (signoff command bench `trim`).

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP set, or by `make trim CORNER=...` through `signoff sim`. Prints the figures of the
trim rows and writes trim.json beside them.
"""
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import batch  # noqa: E402
import gavsa_model as gm  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
VDDS = (1.08, 1.2, 1.32)
TEMPS = (-40, 27, 105)
CODES = range(8)
NEED_SPLIT = 0.120     # bitline split at SAE, V
NEED_CPK = 2.0
SEED_SPLIT = 1101
SEED_OFFSET = 2203
READ_STOP = {1.08: 1.8e-9, 1.2: 1.5e-9, 1.32: 1.3e-9}    # past SAE at code 7 and the fit's 250 mV
CHAIN_MATCH = 0.05e-12  # the table's bits must time like the copy wired to the table's code


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run it through signoff")
    return {n[8:].lower(): os.environ[n] for n in names}


def edges(w, vdd, suffix, start):
    """ISO and SAE 50 % times of one chain copy, from its replica row's 50 % rise."""
    t = w["time"]
    t_in = gm.crossing(t, w[f"v({start})"], vdd / 2)
    return (gm.crossing(t, w[f"v(iso{suffix})"], vdd / 2) - t_in,
            gm.crossing(t, w[f"v(sae{suffix})"], vdd / 2) - t_in)


def read_point(head, netlist, folder, vdd, temp, code=None):
    """One slice read with the row held open: the ramp, the latch lag and the chain at every code."""
    text = spice.deck(ROOT / "benches/trim_read.sp", head, netlist)
    if code is not None:
        text = spice.set_line(text, ".param code_read = {trim_code}\n", f".param code_read = {code}\n")
    text = spice.set_line(text, "t_stop = 1.5n", f"t_stop = {READ_STOP[vdd]:g}")
    name = f"read_{vdd:g}_{temp:g}" + ("" if code is None else f"_code{code}")
    log = spice.run(text, folder, name)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in log.splitlines()
               if line.startswith("trim_read_") and " = " in line}
    for key in ("trim_read_code", "trim_read_table"):
        if key not in figures:
            raise RuntimeError(f"{folder}/{name}: no {key}")
    path = Path(folder) / "trim_read.txt"
    w = spice.waves(path)
    path.rename(Path(folder) / f"{name}.txt")

    t = w["time"]
    half = vdd / 2
    for node in ("xs.bl3", "xs.blb3", "xs.sat", "xs.sac"):
        if abs(w[f"v({node})"][0] - vdd) > 0.1 * vdd:
            raise RuntimeError(f"{name}: {node} starts {w[f'v({node})'][0]:.3f} V, off its rail")
    bitline = w["v(xs.bl3)"] - w["v(xs.blb3)"]
    latch = w["v(xs.sat)"] - w["v(xs.sac)"]
    slope, t0 = gm.fit_ramp(t, bitline)
    t_rwl = gm.crossing(t, w["v(rwl)"], half)
    t_iso = gm.crossing(t, w["v(iso)"], half)
    slope_iso = gm.fit_after(t, bitline, t_iso)
    t_sae = gm.crossing(t, w["v(sae)"], half)
    split_iso = abs(float(np.interp(t_iso, t, latch)))
    split_sae = abs(float(np.interp(t_sae, t, bitline)))
    if float(np.interp(t_iso, t, latch)) <= 0 or float(np.interp(t_sae, t, bitline)) <= 0:
        raise RuntimeError(f"{name}: a read of 1 split the wrong way")

    copies = [edges(w, vdd, k, f"in{k}") for k in CODES]
    table_copy = edges(w, vdd, "tc", "intc")
    read_code = int(figures["trim_read_code"])
    table_code = int(figures["trim_read_table"])
    # the copies' replica rows are lumped, so their edges are moved onto the slice's own path
    shift_iso = (t_iso - t_rwl) - copies[read_code][0]
    shift_sae = (t_sae - t_rwl) - copies[read_code][1]
    return {"vdd": vdd, "temp": temp, "slope": slope, "slope_iso": slope_iso, "t0": t0, "t_rwl": t_rwl,
            "tau": gm.latch_lag(slope, t0, t_iso, split_iso),
            "t_iso": [t_rwl + c[0] + shift_iso for c in copies],
            "t_sae": [t_rwl + c[1] + shift_sae for c in copies],
            "split_iso_tran": split_iso, "split_sae_tran": split_sae, "read_code": read_code,
            "table_code": table_code,
            "table_bits_ok": abs(table_copy[1] - copies[table_code][1]) < CHAIN_MATCH}


def noise(head_text, netlist, folder, vdd, temp):
    """Rms noise on the latch nodes as ISO opens, integrated by .noise (an estimate, run without KLU)."""
    head = spice.header(head_text, vdd, temp, klu=False)
    log = spice.run(spice.deck(ROOT / "benches/trim_noise.sp", head, netlist), folder, "noise")
    for line in log.splitlines():
        if line.startswith("noise_rms_v = "):
            value = float(line.split(" = ")[1])
            if not (math.isfinite(value) and value > 0):
                raise RuntimeError(f"noise: integrated noise {value!r} is not a positive number")
            return value
    raise RuntimeError(f"{folder}/noise: no integrated noise printed")


def model(points, mean_o, sigma_o, sigma_n, split_low, split_high):
    """Split, latch split, its spread and Cpk of every code at every point."""
    low, high = batch.SPLIT_CODES
    for p in points:
        p["split_bl_model"] = [gm.split_bl(p["slope"], p["t0"], t_sae, t_iso, p["slope_iso"])
                               for t_sae, t_iso in zip(p["t_sae"], p["t_iso"])]
        p["split_sa_model"] = [gm.split_sa(p["slope"], p["t0"], t, p["tau"]) for t in p["t_iso"]]
        span = p["t_iso"][high] - p["t_iso"][low]
        p["reach"] = [(t - p["t_iso"][low]) / span for t in p["t_iso"]]
        p["sigma_s"] = [gm.spread_along(split_low, split_high, r) * max(s, 0.0)
                        for r, s in zip(p["reach"], p["split_sa_model"])]
        p["cpk"] = [gm.cpk(s, mean_o, gm.sigma_margin(sigma_o, sigma_n, spread))
                    for s, spread in zip(p["split_sa_model"], p["sigma_s"])]
    return points


def choose(points):
    """Lowest code that holds the split and the Cpk at every point; else the code of best Cpk."""
    for code in CODES:
        if all(p["split_bl_model"][code] >= NEED_SPLIT and p["cpk"][code] >= NEED_CPK for p in points):
            return code, True
    splits_ok = [c for c in CODES if all(p["split_bl_model"][c] >= NEED_SPLIT for p in points)]
    pool = splits_ok or list(CODES)
    return max(pool, key=lambda c: min(p["cpk"][c] for p in points)), False


def main():
    env = environment()
    folder = Path(env["dir"])
    head_text = Path(env["header"]).read_text()
    netlist = env["netlist"]
    vdd0, temp0 = float(env["vdd"]), float(env["temp"])
    sys.stdout.reconfigure(line_buffering=True)

    # mismatch of the sense path at the corner's own V and T: the column's split, then the offset
    split_head = spice.header(head_text, vdd0, temp0, mismatch=True, seed=SEED_SPLIT)
    low_code, high_code = batch.SPLIT_CODES
    split_low, delays_low, last_sae, misread_low = batch.column_split(
        split_head, netlist, folder / "seeds", vdd0, low_code)
    if len({round(x, 7) for x in split_low}) < 2:
        print("seeds_distinct = 1")
        print("trim: every sample gave one split: the mismatch sections are not in force")
        return 0
    # code 7's SAE comes 0.1 to 0.2 ns after code 3's, and its latch decides within 0.3 ns
    split_high, delays_high, _, misread_high = batch.column_split(
        split_head, netlist, folder / "seeds", vdd0, high_code, last_sae + 0.6e-9)
    # the offset samples run at code 4, a step or so behind code 3's last SAE; the probe is 80 ps on
    offset_head = spice.header(head_text, vdd0, temp0, mismatch=True, seed=SEED_OFFSET)
    offsets = batch.offsets(offset_head, netlist, folder / "seeds", vdd0, last_sae + 160e-12)
    distinct = min(len({round(x, 7) for x in split_low}), len({round(x, 7) for x in offsets}))
    print(f"seeds_distinct = {distinct}")
    if distinct < 2:
        print("trim: every sample gave one offset: the mismatch sections are not in force")
        return 0
    mean_o, sigma_o = gm.offset_stats(offsets)
    sigma_n = noise(head_text, netlist, folder, vdd0, temp0)

    # nominal slice reads at every V and T, at the table's code
    def reads(code=None):
        out = []
        for vdd, temp in [(v, t) for v in VDDS for t in TEMPS]:
            head = spice.header(head_text, vdd, temp)
            out.append(read_point(head, netlist, folder / "reads", vdd, temp, code=code))
        return model(out, mean_o, sigma_o, sigma_n, split_low, split_high)

    points = reads()
    table = points[0]["table_code"]
    bits_ok = all(p["table_bits_ok"] for p in points)
    code, met = choose(points)

    # tau is fitted at the read's code, so a code away from it is read again at that code; where
    # the two reads disagree, the higher code is the one that holds at its own read
    if code != table:
        other = reads(code)
        second, second_met = choose(other)
        if second == code:
            points, met = other, second_met
        else:
            code = max(code, second)
            points = points if code == table else other if code == other[0]["read_code"] else reads(code)
            met = all(p["split_bl_model"][code] >= NEED_SPLIT and p["cpk"][code] >= NEED_CPK
                      for p in points)
    table_ok = int(code == table and bits_ok)
    errors = [100.0 * abs(p["split_bl_model"][code] - p["split_sae_tran"]) / p["split_sae_tran"]
              for p in points]

    cpks = [p["cpk"][code] for p in points]
    worst = int(np.argmin(cpks))
    split = min(p["split_bl_model"][code] for p in points)
    margin = min(p["split_sa_model"][code] - abs(mean_o) for p in points)
    out = {"corner": os.environ.get("SIGNOFF_CORNER"), "process": os.environ.get("SIGNOFF_PROCESS"),
           "table_code": table, "code": code, "met": met, "table_ok": table_ok,
           "table_bits_ok": bits_ok, "codes": list(CODES),
           "sigma_o_mv": 1e3 * sigma_o, "mean_o_mv": 1e3 * mean_o, "sigma_n_mv": 1e3 * sigma_n,
           "sigma_s_rel": gm.spread_along(split_low, split_high, 1.0),
           "split_codes": list(batch.SPLIT_CODES), "offset_code": batch.CODE_REF, "offsets_mv": [1e3 * x for x in offsets],
           "split_misreads": [misread_low, misread_high],
           "split_low_seeds_mv": [1e3 * x for x in split_low],
           "split_high_seeds_mv": [1e3 * x for x in split_high],
           "delay_low_seeds_ps": [1e12 * x for x in delays_low],
           "delay_high_seeds_ps": [1e12 * x for x in delays_high],
           "cpk": cpks[worst], "fail_ppm": 1e6 * gm.fail_die(cpks[worst]),
           "margin_mv": 1e3 * margin, "split_mv": 1e3 * split, "split_error_pct": max(errors),
           "points": []}
    for p, err in zip(points, errors):
        out["points"].append({
            "vdd": p["vdd"], "temp": p["temp"], "S_mv_per_ps": p["slope"] * 1e-9,
            "t0_ps": 1e12 * p["t0"], "tau_ps": 1e12 * p["tau"],
            "t_iso_ps": [1e12 * x for x in p["t_iso"]], "t_sae_ps": [1e12 * x for x in p["t_sae"]],
            "split_bl_model_mv": [1e3 * x for x in p["split_bl_model"]],
            "split_sa_model_mv": [1e3 * x for x in p["split_sa_model"]],
            "sigma_s_mv": [1e3 * x for x in p["sigma_s"]], "cpk": p["cpk"],
            "split_bl_tran_mv": 1e3 * p["split_sae_tran"], "split_sa_tran_mv": 1e3 * p["split_iso_tran"],
            "read_code": p["read_code"], "split_error_pct": err})
    (folder / "trim.json").write_text(json.dumps(out, indent=1) + "\n")

    for p in out["points"]:
        print(f"point {p['vdd']:g} V {p['temp']:g} C: model {p['split_bl_model_mv'][code]:.1f} mV, "
              f"transistors {p['split_bl_tran_mv']:.1f} mV at code {p['read_code']}, "
              f"latch {p['split_sa_model_mv'][code]:.1f} mV, cpk {p['cpk'][code]:.2f}")
    print(f"code = {code}")
    print(f"table_code = {table}")
    print(f"table_ok = {table_ok}")
    print(f"split_mv = {out['split_mv']:.2f}")
    print(f"margin_mv = {out['margin_mv']:.2f}")
    print(f"sigma_o_mv = {out['sigma_o_mv']:.3f}")
    print(f"mean_o_mv = {out['mean_o_mv']:.3f}")
    print(f"sigma_s_low_pct = {100 * gm.spread_along(split_low, split_high, 0.0):.2f}")
    print(f"sigma_s_high_pct = {100 * gm.spread_along(split_low, split_high, 1.0):.2f}")
    print(f"sigma_n_mv = {out['sigma_n_mv']:.3f}")
    print(f"split_misreads_low = {misread_low}")
    print(f"split_misreads_high = {misread_high}")
    print(f"cpk = {out['cpk']:.3f}")
    print(f"fail_ppm = {out['fail_ppm']:.4g}")
    print(f"split_error_pct = {out['split_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
