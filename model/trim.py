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
READ_STOP = {1.08: 4.0e-9, 1.2: 3.2e-9, 1.32: 2.8e-9}    # caps: the deck stops past SAE at code 7
CHAIN_MATCH = 0.05e-12  # the table's bits must time like the copy wired to the table's code
CLOSE_START = 0.9      # wordline level, of VDD, where the row starts to close: the ramp fit ends
CELLS_OFF = 0.1        # wordline level where the cells have stopped: the sharing fit starts
ISO_START = 0.2        # ISO level where the isolation starts to turn off: the sharing fit ends


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set; run it through signoff")
    return {n[8:].lower(): os.environ[n] for n in names}


def edges(w, vdd, suffix):
    """DONE, ISO and SAE 50 % times of one chain copy, from its replica predecode line's fall."""
    t = w["time"]
    t_start = gm.crossing(t, w[f"v(in{suffix})"], vdd / 2, rising=False)
    return tuple(gm.crossing(t, w[f"v({node}{suffix})"], vdd / 2, after=t_start) - t_start
                 for node in ("done", "iso", "sae"))


def read_point(head, netlist, folder, vdd, temp, code=None, guess=None):
    """One slice read closed by the chain: the ramp, the sharing after the close and the chain at
    every code; guess is another read's operating point."""
    text = spice.deck(ROOT / "benches/trim_read.sp", head, netlist)
    if code is not None:
        text = spice.set_line(text, ".param code_read = {trim_code}\n", f".param code_read = {code}\n")
    text = spice.set_line(text, "t_stop = 1.5n", f"t_stop = {READ_STOP[vdd]:g}")
    name = f"read_{vdd:g}_{temp:g}" + ("" if code is None else f"_code{code}")
    log = spice.run(spice.with_guess(text, guess), folder, name)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in log.splitlines()
               if line.startswith("trim_read_") and " = " in line}
    for key in ("trim_read_code", "trim_read_table"):
        if key not in figures:
            raise RuntimeError(f"{folder}/{name}: no {key}")
    path = Path(folder) / "trim_read.txt"
    w = spice.waves(path)
    path.rename(Path(folder) / f"{name}.txt")
    raw = Path(folder) / "trim_read.raw"
    op = spice.operating_point(raw)
    raw.unlink()

    t = w["time"]
    half = vdd / 2
    for node in ("xs.bl3", "xs.blb3", "xs.sat", "xs.sac"):
        if abs(w[f"v({node})"][0] - vdd) > 0.1 * vdd:
            raise RuntimeError(f"{name}: {node} starts {w[f'v({node})'][0]:.3f} V, off its rail")
    bitline = w["v(xs.bl3)"] - w["v(xs.blb3)"]
    latch = w["v(xs.sat)"] - w["v(xs.sac)"]
    wordline = w["v(wl15)"]

    # the row: up, then closed by DONE; the cells stop once the wordline is near VSS
    t_wl_up = gm.crossing(t, wordline, half)
    t_close_start = gm.crossing(t, wordline, CLOSE_START * vdd, rising=False, after=t_wl_up)
    t_wl_fall = gm.crossing(t, wordline, half, rising=False, after=t_wl_up)
    t_cells_off = gm.crossing(t, wordline, CELLS_OFF * vdd, rising=False, after=t_wl_up)
    t_iso = gm.crossing(t, w["v(iso)"], half)
    t_iso_start = gm.crossing(t, w["v(iso)"], ISO_START * vdd)
    t_sae = gm.crossing(t, w["v(sae)"], half)
    if float(np.interp(t_iso, t, latch)) <= 0 or float(np.interp(t_sae, t, bitline)) <= 0:
        raise RuntimeError(f"{name}: a read of 1 split the wrong way")

    # ramp before the close, then the sharing between the close and ISO
    slope, t0 = gm.fit_ramp(t, bitline, until=t_close_start)
    ratio, settled = gm.fit_sharing(t, bitline, latch, t_cells_off, t_iso_start)
    tau = gm.lag_tau(gm.fit_decay(t, bitline - latch, t_cells_off, t_iso_start), ratio)
    tail = t0 + gm.ramp_time_for(settled, slope, tau, ratio) - t_wl_fall

    copies = [edges(w, vdd, k) for k in CODES]
    table_copy = edges(w, vdd, "tc")
    read_code = int(figures["trim_read_code"])
    table_code = int(figures["trim_read_table"])
    # the copies' rows are lumped, so each code's edges are the slice's own moved by the copies'
    # difference from the read's code
    done_read, iso_read, sae_read = copies[read_code]
    return {"vdd": vdd, "temp": temp, "slope": slope, "t0": t0, "tau": tau, "ratio": ratio,
            "tail": tail, "settled_fit": settled, "t_wl_fall": t_wl_fall,
            "t_close": [t_wl_fall + tail + c[0] - done_read for c in copies],
            "t_iso": [t_iso + c[1] - iso_read for c in copies],
            "t_sae": [t_sae + c[2] - sae_read for c in copies],
            "split_close_tran": float(np.interp(t_wl_fall, t, bitline)),
            "split_iso_tran": float(np.interp(t_iso, t, latch)),
            "split_sae_tran": float(np.interp(t_sae, t, bitline)),
            "read_code": read_code, "table_code": table_code,
            "table_bits_ok": abs(table_copy[2] - copies[table_code][2]) < CHAIN_MATCH, "op": op}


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
    """Settled split, latch split at ISO, its spread and Cpk of every code at every point."""
    low, high = batch.SPLIT_CODES
    for p in points:
        p["split_bl_model"], p["split_sa_model"] = [], []
        for t_close, t_iso in zip(p["t_close"], p["t_iso"]):
            ramp_time = t_close - p["t0"]
            lag = gm.lag_at_close(p["slope"], p["tau"], ramp_time)
            settled = gm.settled_split(gm.split_at_close(p["slope"], p["t0"], t_close), lag, p["ratio"])
            p["split_bl_model"].append(settled)
            p["split_sa_model"].append(gm.latch_split_at_iso(settled, lag, p["ratio"], p["tau"], t_close, t_iso))
        span = p["t_iso"][high] - p["t_iso"][low]
        p["reach"] = [(t - p["t_iso"][low]) / span for t in p["t_iso"]]
        p["sigma_s"] = [gm.spread_along(split_low, split_high, r) * max(s, 0.0)
                        for r, s in zip(p["reach"], p["split_sa_model"])]
        p["cpk"] = [gm.cpk(s, mean_o, gm.sigma_margin(sigma_o, sigma_n, spread))
                    for s, spread in zip(p["split_sa_model"], p["sigma_s"])]
    return points


def error_pct(model_value, tran_value):
    return 100.0 * abs(model_value - tran_value) / abs(tran_value)


def errors(fitted, checked, code):
    """Worst split and latch split error of the model fitted on one read against another read at code."""
    split = max(error_pct(f["split_bl_model"][code], c["split_sae_tran"]) for f, c in zip(fitted, checked))
    latch = max(error_pct(f["split_sa_model"][code], c["split_iso_tran"]) for f, c in zip(fitted, checked))
    return split, latch


def setting_point(points, code):
    """Index of the point that sets the code: least headroom at the code below, or at code 0."""
    below = max(code - 1, 0)
    return min(range(len(points)), key=lambda k: min(points[k]["split_bl_model"][below] / NEED_SPLIT,
                                                    points[k]["cpk"][below] / NEED_CPK))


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
    split_low, delays_low, last_sae, misread_low, column_op = batch.column_split(
        split_head, netlist, folder / "seeds", vdd0, low_code)
    if len({round(x, 7) for x in split_low}) < 2:
        print("seeds_distinct = 1")
        print("trim: every sample gave one split: the mismatch sections are not in force")
        return 0
    # code 7's SAE comes up to 0.7 ns after code 3's, and its latch decides within 0.3 ns
    split_high, delays_high, _, misread_high, _ = batch.column_split(
        split_head, netlist, folder / "seeds", vdd0, high_code, last_sae + 1.0e-9, guess=column_op)
    # the offset samples run at code 4, a step or so behind code 3's last SAE; the probe is 80 ps on
    offset_head = spice.header(head_text, vdd0, temp0, mismatch=True, seed=SEED_OFFSET)
    offsets = batch.offsets(offset_head, netlist, folder / "seeds", vdd0, last_sae + 160e-12,
                            guess=column_op)
    distinct = min(len({round(x, 7) for x in split_low}), len({round(x, 7) for x in offsets}))
    print(f"seeds_distinct = {distinct}")
    if distinct < 2:
        print("trim: every sample gave one offset: the mismatch sections are not in force")
        return 0
    mean_o, sigma_o = gm.offset_stats(offsets)
    sigma_n = noise(head_text, netlist, folder, vdd0, temp0)

    # nominal slice reads at every V and T; each read starts from the last one's operating
    # point at its supply
    def reads(code=None, guesses=None):
        out, last = [], {}
        for k, (vdd, temp) in enumerate([(v, t) for v in VDDS for t in TEMPS]):
            head = spice.header(head_text, vdd, temp)
            guess = guesses[k] if guesses else last.get(vdd)
            out.append(read_point(head, netlist, folder / "reads", vdd, temp, code, guess))
            last[vdd] = out[-1]["op"]
        return model(out, mean_o, sigma_o, sigma_n, split_low, split_high)

    points = reads()
    table = points[0]["table_code"]
    bits_ok = all(p["table_bits_ok"] for p in points)
    code, met = choose(points)
    self_split, self_latch = errors(points, points, table)

    # the model is checked on a read at another code than its fit: a code away from the table is
    # read at all nine points anyway, the table's own code at the point that sets it, one code
    # below (above at code 0)
    if code != table:
        check_code = code
        check = reads(code, [p["op"] for p in points])
        cross_split, cross_latch = errors(points, check, check_code)
    else:
        check_code = code - 1 if code > 0 else code + 1
        setting = setting_point(points, code)
        p = points[setting]
        head = spice.header(head_text, p["vdd"], p["temp"])
        check = [None] * len(points)
        check[setting] = model([read_point(head, netlist, folder / "reads", p["vdd"], p["temp"],
                                           check_code, p["op"])],
                               mean_o, sigma_o, sigma_n, split_low, split_high)[0]
        cross_split, cross_latch = errors([p], [check[setting]], check_code)
    split_error, latch_error = max(self_split, cross_split), max(self_latch, cross_latch)

    # a code away from the table is taken from its own read's fit; where the two fits disagree,
    # the higher code is kept
    if code != table:
        second, _ = choose(check)
        code = max(code, second)
        points = check
        met = all(p["split_bl_model"][code] >= NEED_SPLIT and p["cpk"][code] >= NEED_CPK
                  for p in points)
    table_ok = int(code == table and bits_ok)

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
           "margin_mv": 1e3 * margin, "split_mv": 1e3 * split, "split_error_pct": split_error,
           "split_error_self_pct": self_split, "split_error_cross_pct": cross_split,
           "latch_error_pct": latch_error, "check_code": check_code, "points": []}
    for p, c in zip(points, check):
        checked = {} if c is None else {
            "check_split_bl_tran_mv": 1e3 * c["split_sae_tran"],
            "check_split_sa_tran_mv": 1e3 * c["split_iso_tran"], "check_code": c["read_code"]}
        out["points"].append({
            "vdd": p["vdd"], "temp": p["temp"], "S_mv_per_ps": p["slope"] * 1e-9,
            "t0_ps": 1e12 * p["t0"], "tau_ps": 1e12 * p["tau"], "ratio": p["ratio"],
            "tail_ps": 1e12 * p["tail"], "settled_fit_mv": 1e3 * p["settled_fit"],
            "t_close_ps": [1e12 * x for x in p["t_close"]],
            "t_iso_ps": [1e12 * x for x in p["t_iso"]], "t_sae_ps": [1e12 * x for x in p["t_sae"]],
            "split_bl_model_mv": [1e3 * x for x in p["split_bl_model"]],
            "split_sa_model_mv": [1e3 * x for x in p["split_sa_model"]],
            "sigma_s_mv": [1e3 * x for x in p["sigma_s"]], "cpk": p["cpk"],
            "split_close_tran_mv": 1e3 * p["split_close_tran"],
            "split_bl_tran_mv": 1e3 * p["split_sae_tran"], "split_sa_tran_mv": 1e3 * p["split_iso_tran"],
            "read_code": p["read_code"], **checked})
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
    print(f"split_error_self_pct = {self_split:.2f}")
    print(f"split_error_cross_pct = {cross_split:.2f}")
    print(f"latch_error_pct = {latch_error:.2f}")
    print(f"split_error_pct = {out['split_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
