"""Mismatch samples of the sense path as separate instances of one column in one deck."""
from pathlib import Path

import numpy as np

import gavsa_model as gm
import spice

ROOT = spice.ROOT
SAMPLES = 30
CODE_REF = 4           # the offset samples' code; the split samples run at SPLIT_CODES
SPLIT_CODES = (3, 7)   # the same samples read at two codes, so the spread is known at every code
T_STOP = 4.0e-9        # cap of the first split samples' transient, at the lower code
DV_START = 0.02        # second bitline split of the offset search, V
DV_LIMIT = 0.8          # largest bitline split the search applies, V
BRACKET = 5e-3         # widest pair of runs around the trip, bitline split, V
MAX_RUNS = 5           # offset search runs at most; it stops once every sample has closed in
CLOSE = 2e-3          # probe differential of a run that landed on the trip, V
PROBE = 80e-12         # latch differential this long after SAE 50 %


def body(samples, dv, read, t_stop, code=None, keep_op=False):
    """The batch deck after its header and cells."""
    lines = ["GAVSA trim batch: one column a sample",
             f".include {ROOT}/benches/chain_copy.sp",
             f".include {ROOT}/benches/trim_column.sp",
             "VDD vdd 0 {vdd}",
             "VPRE pre_in 0 PWL(0 0 0.1n 0 0.15n {vdd})",
             "VCLKB clkb_in 0 PWL(0 {vdd} 0.1n {vdd} 0.15n 0)",
             "VRD rd_in 0 {vdd}",
             "VRSEL rsel_in 0 PWL(0 {vdd} 0.15n {vdd} 0.2n 0)",
             "VREP rep_in 0 PWL(0 {vdd} 0.25n {vdd} 0.3n 0)",
             "VROW row_in 0 PWL(0 {vdd} 0.25n {vdd} 0.3n 0)" if read else "VROW row_in 0 {vdd}",
             f".param code_ref = {CODE_REF if code is None else code}",
             "VT0 trim0_in 0 {vdd * (code_ref - 2 * floor(code_ref / 2))}",
             "VT1 trim1_in 0 {vdd * (floor(code_ref / 2) - 2 * floor(code_ref / 4))}",
             "VT2 trim2_in 0 {vdd * floor(code_ref / 4)}",
             "VOFF off_in 0 {vdd}",
             "VWS ws_in 0 0",
             "XDT0 trim0_in trim0 vdd 0 bench_driver",
             "XDT1 trim1_in trim1 vdd 0 bench_driver",
             "XDT2 trim2_in trim2 vdd 0 bench_driver",
             "XDOFF off_in rsel_off vdd 0 bench_driver",
             "XDWS ws_in wsel vdd 0 bench_driver",
             ".csparam code_c = {code_ref}"]
    ics = []
    for k in range(1, samples + 1):
        lines.append(f"X{k} vdd 0 pre_in clkb_in rd_in rsel_in row_in rep_in trim0 trim1 trim2 "
                     f"rsel_off wsel trim_column dv={dv[k - 1]:.6g}")
        ics.append(f"v(x{k}.xc4.q)=0")
        ics.append(f"v(x{k}.xdo.x)=0")
    for start in range(0, len(ics), 6):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(ics[start:start + 6]))
    vectors = []
    for k in range(1, samples + 1):
        vectors += [f"v(x{k}.sat)", f"v(x{k}.sac)", f"v(x{k}.iso)", f"v(x{k}.sae)", f"v(x{k}.rwl)"]
    saved = " ".join(vectors)
    lines += [".csparam half_c = {vdd / 2}", ".control", "set num_threads=1",
              "save all" if keep_op else f"save {saved}"]
    if read:
        # the read pauses once every SAE is up and ends once every SAE is down again, so the
        # decisions are in; t_stop only caps it
        rising = " ".join(f"when v(x{k}.sae) > $&half_c" for k in range(1, samples + 1))
        falling = " ".join(f"when v(x{k}.sae) < $&half_c" for k in range(1, samples + 1))
        lines += [f"stop {rising}", f"tran 10p {t_stop:.4g}", "delete all", f"stop {falling}", "resume"]
    else:
        lines.append(f"tran 10p {t_stop:.4g}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata batch.txt {saved}"]
    if keep_op:
        lines.append("write batch.raw")
    lines += ['echo "batch_code = $&code_c"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_figures(w, k, vdd):
    """Times and latch split of sample k from a batch's waveforms."""
    t = w["time"]
    sat, sac = w[f"v(x{k}.sat)"], w[f"v(x{k}.sac)"]
    diff = sat - sac
    t_iso = gm.crossing(t, w[f"v(x{k}.iso)"], vdd / 2)
    t_sae = gm.crossing(t, w[f"v(x{k}.sae)"], vdd / 2)
    # the latch resets once SAE is down: the decision is its last sample with SAE high
    high = np.flatnonzero(w[f"v(x{k}.sae)"] > vdd / 2)
    out = {"t_iso": t_iso, "t_sae": t_sae, "t_rwl": gm.crossing(t, w[f"v(x{k}.rwl)"], vdd / 2),
           "split_iso": float(np.interp(t_iso, t, diff)),
           "decision": float(diff[high[-1]]),
           "start_ok": abs(sat[0] - vdd) <= 0.1 * vdd and abs(sac[0] - vdd) <= 0.1 * vdd}
    return out


def early(w, k, t_at):
    """Latch differential of sample k at time t_at, before it has fully regenerated."""
    return float(np.interp(t_at, w["time"], w[f"v(x{k}.sat)"] - w[f"v(x{k}.sac)"]))


def run_batch(head, netlist, folder, name, dv, read, vdd, t_stop, code=None, guess=None, keep_op=False):
    """Waveforms and figures of one batch, and its operating point where keep_op asks for it."""
    text = spice.assemble(body(len(dv), dv, read, t_stop, code, keep_op), head, netlist)
    log = spice.run(spice.with_guess(text, guess), folder, name)
    if "batch_code" not in log:
        raise RuntimeError(f"{folder}/{name}: the batch deck did not finish")
    w = spice.waves(Path(folder) / "batch.txt")
    (Path(folder) / "batch.txt").rename(Path(folder) / f"{name}.txt")
    op = None
    if keep_op:
        raw = Path(folder) / "batch.raw"
        op = spice.operating_point(raw)
        raw.unlink()
    return w, [sample_figures(w, k, vdd) for k in range(1, len(dv) + 1)], op


def column_split(head, netlist, folder, vdd, code, t_stop=T_STOP, samples=SAMPLES, guess=None):
    """Latch split at ISO and RWL-to-ISO delay of every sample reading row 4 (a 0) at one code,
    the last SAE, how many samples misread, and the batch's operating point."""
    _, figures, op = run_batch(head, netlist, folder, f"split{code}", [0.0] * samples, True, vdd,
                               t_stop, code, guess, keep_op=guess is None)
    bad = [k + 1 for k, f in enumerate(figures) if not f["start_ok"]]
    if bad:
        raise RuntimeError(f"column split: samples {bad} started off their rails")
    # a sample whose offset beats its split reads 1 or stays undecided; its split still counts
    misread = sum(f["decision"] > -0.5 * vdd for f in figures)
    last_sae = max(f["t_sae"] for f in figures)
    return ([-f["split_iso"] for f in figures], [f["t_iso"] - f["t_rwl"] for f in figures],
            last_sae, misread, op)


def offsets(head, netlist, folder, vdd, t_stop, samples=SAMPLES, guess=None):
    """Trip of every sample's amplifier, referred to the latch split at ISO (V).

    The latch differential PROBE after SAE is still linear in the split that the latch holds, so
    its zero is the trip. One run at no split, one against each latch's lean, then secant steps
    from the two points nearest the zero until every sample has closed in; all samples step
    together, one run a step.
    """
    dv = np.zeros(samples)
    records = [[] for _ in range(samples)]   # (dv, early, split_iso, t_iso)
    for step in range(MAX_RUNS):
        # the later runs differ from the first in the splits alone: they start from its operating point
        w, figures, op = run_batch(head, netlist, folder, f"offset{step}", list(dv), False, vdd, t_stop,
                                   guess=guess, keep_op=step == 0)
        guess = op or guess
        if step == 0 and not all(f["start_ok"] for f in figures):
            raise RuntimeError("offset search: a latch started off its rail")
        for k, f in enumerate(figures):
            records[k].append((dv[k], early(w, k + 1, f["t_sae"] + PROBE), f["split_iso"], f["t_iso"]))
            dv[k] = next_split(records[k])
        if step >= 2 and all(closed(record) for record in records):
            break
    trips = []
    for k, record in enumerate(records):
        times = [r[3] for r in record]
        if max(times) - min(times) > 0.2e-12:
            raise RuntimeError(f"offset search: sample {k + 1} changed its draw between runs "
                               f"(ISO moved {1e12 * (max(times) - min(times)):.3f} ps)")
        try:
            trips.append(trip(record))
        except RuntimeError as err:
            steps = ", ".join(f"({1e3 * r[0]:.2f}, {1e3 * r[1]:.2f})" for r in record)
            raise RuntimeError(f"sample {k + 1}: {err}; runs (split mV, probe mV): {steps}") from None
    return trips


def nearest_pair(record):
    """The two points nearest the zero, one each side when the record holds both signs."""
    ranked = sorted(record, key=lambda r: abs(r[1]))
    first = ranked[0]
    other = [r for r in ranked[1:] if (r[1] > 0) != (first[1] > 0)]
    second = other[0] if other else ranked[1]
    return first, second


def secant(a, b, column):
    """Value of column where the probe differential is zero, on the line through a and b."""
    if b[1] == a[1]:
        raise RuntimeError("offset search: two runs gave the same latch differential")
    return a[column] - a[1] * (b[column] - a[column]) / (b[1] - a[1])


def next_split(record):
    if len(record) == 1:
        return -DV_START if record[0][1] > 0 else DV_START
    guess = secant(*nearest_pair(record), 0)
    return max(min(guess, DV_LIMIT), -DV_LIMIT)


def closed(record):
    try:
        trip(record)
    except RuntimeError:
        return False
    return True


def trip(record):
    """Latch split at ISO at the trip; the search must have closed in on it."""
    a, b = nearest_pair(record)
    if abs(a[1]) > CLOSE and (a[1] > 0) == (b[1] > 0):
        raise RuntimeError("offset search: no run on each side of the trip, nor one at it")
    if abs(a[1]) > CLOSE and abs(a[0] - b[0]) > BRACKET:
        raise RuntimeError(f"offset search did not close in: {1e3 * abs(a[0] - b[0]):.2f} mV apart")
    return secant(a, b, 2)
