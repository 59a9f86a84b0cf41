#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/energy_account.py"
PAGE = ROOT / "doc" / "energy_account.md"
sys.path.insert(0, str(ROOT / "benches"))
import gavsa_wave as wave  # noqa: E402
import gen_energy  # noqa: E402

BLOCKS = gen_energy.CLASSES
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpf])?[a-z]*"
DEVICE_PARAMS = ("w", "l", "as", "ad", "ps", "pd", "ng", "m")
# the cells' own storage nodes: their charge comes from the bitlines, not from VDD
CELL_NODE = re.compile(r"(^|\.)xc\d+_\d+_qb?$")
# swings smaller than this are taken as coupling or solver noise
DEAD_BAND_V = 0.01
# nets below this energy are summed into one row of their block
LIST_FJ = 1.0
CHUNK = 100
# the read path's own nets, as the account names them: the run must have every one
NAMED = ["CLK", "XCTL.GCLK", "XCTL.GCLKB", "WLEN", "REN", "XCTL.PRE", "PRE_B", "XCTL.LOPEN",
         "XCTL.LOPENB", "XCTL.LEN", "AL2", "AL2B", "AL5", "AL5B", "DL0", "XRD.PA0B", "XRD.PB0B",
         "XRD.SEL0", "XRD.XW0.SELB", "WL0", "WL15", "RPB", "XRD.RSEL", "XRD.XWR.SELB", "RWL",
         "XCH.INS", "XCH.X", "XCH.S", "DONE", "XCH.Y", "XCH.ISOB", "ISO", "XCTL.XSNS.SAEB", "SAE",
         "XCTL.XSNS.END", "XCTL.XSNS.ENDB", "RST_B", "XCTL.XSNS.HY", "XCTL.RDENB", "RSEL_B0",
         "RSEL_B3", "XS0.BL0", "XS0.BLB0", "XS0.BL3", "XS0.BLB3", "XS0.RDL", "XS0.RDLB", "XS0.SAT",
         "XS0.SAC", "XS0.XDO_X", "XS0.XDO_XB", "Q0"]


def fail(message):
    raise SystemExit(f"energy_account: error: {message}")


def value(text, scope):
    text = text.strip().strip("{}'\"").lower()
    pieces = []
    for token in re.findall(rf"{NUMBER}|[a-z_]\w*|\S", text):
        if re.fullmatch(NUMBER, token) and token[0] in "0123456789.":
            number = re.match(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", token).group(0)
            rest = token[len(number):]
            scale = SUFFIX["meg"] if rest.startswith("meg") else SUFFIX.get(rest[:1], 1.0)
            pieces.append(repr(float(number) * scale))
        elif re.fullmatch(r"[a-z_]\w*", token):
            if token not in scope:
                raise KeyError(token)
            pieces.append(repr(scope[token]))
        elif token in "+-*/()":
            pieces.append(token)
        else:
            raise KeyError(token)
    return float(eval("".join(pieces), {"__builtins__": {}}))


def read_deck(path):
    lines = []
    for raw in path.read_text().splitlines():
        stripped = raw.strip()
        low = stripped.lower()
        if low.startswith(".include") and not Path(stripped.split()[1]).is_absolute():
            included = path.parent / stripped.split()[1]
            if not included.is_file():
                fail(f"{path} includes {included}, which is missing")
            lines += included.read_text().splitlines()
        else:
            lines.append(raw)
    return join_lines(lines)


def join_lines(raw):
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    in_control = False
    for line in lines:
        low = line.strip().lower()
        if not low or low.startswith("*"):
            continue
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif not in_control:
            out.append(line.strip())
    return out


def parse(lines):
    subckts, top, scope = {}, [], {}
    current = None
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t]
            defaults = dict(t.split("=", 1) for t in tokens[2:] if "=" in t)
            current = (tokens[1].lower(), ports, {k.lower(): v for k, v in defaults.items()}, [])
        elif key == ".ends":
            subckts[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(tokens)
        elif key == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                try:
                    scope[name.lower()] = value(text, scope)
                except (KeyError, SyntaxError, ZeroDivisionError):
                    pass
        elif not key.startswith("."):
            top.append(tokens)
    return subckts, top, scope


class Netlist:
    def __init__(self, subckts, top, scope):
        self.subckts = subckts
        self.globals = scope
        self.devices = []
        self.capacitors = []
        self.sources = []
        self.shown = {}
        self.cell_nets = set()
        self.walk(top, "", {}, scope, [])

    def net(self, node, prefix, ports, owner):
        key = node.lower()
        if key == "0":
            return "0"
        if key in ports:
            return ports[key]
        full = prefix + key
        shown = ".".join(p.upper() for p in prefix.split(".")[1:-1]) + "." + node if prefix else node.upper()
        self.shown.setdefault(full, shown.lstrip("."))
        if owner == "gavsa_bitcell" or CELL_NODE.search(full):
            self.cell_nets.add(full)
        return full

    def walk(self, body, prefix, ports, scope, path):
        owner = path[-1][1] if path else ""
        for tokens in body:
            name = tokens[0]
            kind = name[0].lower()
            if kind == "x":
                nodes = [t for t in tokens[1:] if "=" not in t]
                given = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
                given = {k.lower(): v for k, v in given.items()}
                sub = nodes.pop().lower()
                conn = [self.net(n, prefix, ports, owner) for n in nodes]
                here = path + [(name, sub)]
                if sub in self.subckts:
                    sub_ports, defaults, sub_body = self.subckts[sub]
                    if len(sub_ports) != len(conn):
                        fail(f"{prefix}{name}: {len(conn)} nodes for {len(sub_ports)} ports of {sub}")
                    local = dict(self.globals)
                    for k, text in defaults.items():
                        local[k] = value(text, local)
                    for k, text in given.items():
                        local[k] = value(text, scope)
                    mapping = {p.lower(): c for p, c in zip(sub_ports, conn)}
                    self.walk(sub_body, prefix + name.lower() + ".", mapping, local, here)
                elif sub.startswith("sg13_lv_"):
                    if len(conn) != 4:
                        fail(f"{prefix}{name}: a device needs four nodes")
                    geometry = []
                    for k in DEVICE_PARAMS:
                        if k in given:
                            geometry.append((k, float(f"{value(given[k], scope):.6g}")))
                    if not any(k == "w" for k, _ in geometry):
                        fail(f"{prefix}{name}: no width")
                    self.devices.append((here, sub, conn, tuple(geometry)))
                else:
                    fail(f"{prefix}{name}: unknown subcircuit {sub}")
            elif kind == "c":
                a, b = (self.net(n, prefix, ports, owner) for n in tokens[1:3])
                self.capacitors.append((path + [(name, "")], a, b, value(tokens[3], scope)))
            elif kind == "v":
                a, b = (self.net(n, prefix, ports, owner) for n in tokens[1:3])
                self.sources.append((a, b, " ".join(tokens[3:]).lower()))
            else:
                fail(f"{prefix}{name}: element kind {kind} is not handled")


def block_of(path, dut):
    if not path or path[0][0].lower() != dut:
        return "bench"
    if len(path) < 3:
        fail(f"no block for {'.'.join(p for p, _ in path)}")
    instance, sub = path[1]
    if sub == "gavsa_ctrl":
        return gen_energy.cls(path[2][0], gen_energy.CTRL_CLASS)
    if sub == "gavsa_rowdec":
        return gen_energy.cls(path[2][0], gen_energy.ROWDEC_CLASS)
    return gen_energy.cls(instance, gen_energy.MACRO_CLASS)


def measure_caps(folder, deck_lines, devices, vdd):
    # every distinct device once for its gate, once for its drain and once for its source, each
    # ramped 0 to VDD with the other terminals at the device's own rail (nmos 0, pmos VDD)
    shapes = sorted({(model, geometry) for _, model, _, geometry in devices})
    body = [f"* sg13_lv terminal charge, 0 to {vdd} V"]
    body += [ln for ln in deck_lines if ln.lower().startswith((".lib", ".temp"))]
    body += [ln for ln in deck_lines if ln.lower().startswith(".include") and
             Path(ln.split()[1]).is_absolute()]
    body.append(f"VDD vdd 0 {vdd}")
    ramp = f"PWL(0 0 0.5n 0 1.5n {vdd} 2n {vdd})"
    names = []
    for index, (model, geometry) in enumerate(shapes):
        params = " ".join(f"{k}={v:.6g}" for k, v in geometry)
        rail = "0" if "nmos" in model else "vdd"
        off = "0" if "nmos" in model else "vdd"
        body.append(f"XG{index} {rail} g{index} {rail} {rail} {model} {params}")
        body.append(f"VG{index} g{index} 0 {ramp}")
        body.append(f"XD{index} d{index} {off} {rail} {rail} {model} {params}")
        body.append(f"VD{index} d{index} 0 {ramp}")
        body.append(f"XS{index} {rail} {off} s{index} {rail} {model} {params}")
        body.append(f"VS{index} s{index} 0 {ramp}")
        names += [f"i(vg{index})", f"i(vd{index})", f"i(vs{index})"]
    body += [".tran 5p 2n", ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7"]
    files = []
    for start in range(0, len(names), CHUNK):
        files.append(f"account_caps_{start // CHUNK}.txt")
        body.append(f"wrdata {files[-1]} " + " ".join(names[start:start + CHUNK]))
    body += [".endc", ".end"]
    (folder / "account_caps.sp").write_text("\n".join(body) + "\n")
    ngspice(folder, "account_caps.sp", "account_caps.log")
    waves = load_chunks(folder, files)
    t = waves["time"]
    caps = {}
    for index, shape in enumerate(shapes):
        charge = [abs(np.trapezoid(waves[f"i(v{k}{index})"], t)) for k in "gds"]
        caps[shape] = [q / vdd for q in charge]
    return caps


def ngspice(folder, deck, log):
    init = folder.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        fail(f"{init} is missing: the run folder has no ngspice start-up file")
    env = dict(os.environ, HOME=str(init.parent))
    with open(folder / log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"ngspice {folder / deck} ended with code {done.returncode}, see {folder / log}")


def load_chunks(folder, files):
    waves = {}
    for name in files:
        part = wave.read_wrdata(folder / name)
        if "time" in waves and not np.array_equal(waves["time"], part["time"]):
            fail(f"{name}: its time points differ from the other chunks")
        waves.update(part)
    return waves


def rerun_read(folder, run_text, nets):
    # the read deck with its probes replaced by every net of the account
    vectors = ["i(vdd)"] + [f"v({n})" for n in nets if n != "clk"]
    chunks = [vectors[k:k + CHUNK] for k in range(0, len(vectors), CHUNK)]
    files = [f"account_wave_{k}.txt" for k in range(len(chunks))]
    control = ["set num_threads=1", "save v(clk)"] + [f"save {' '.join(c)}" for c in chunks]
    control += ["run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    control += [f"wrdata {f} v(clk) {' '.join(c)}" for f, c in zip(files, chunks)]
    text, count = re.subn(r"(?ms)^\.control\n.*?^\.endc$", ".control\n" + "\n".join(control) + "\n.endc",
                          run_text)
    if count != 1:
        fail(f"{folder / 'run.sp'} has no single .control block")
    deck = folder / "account.sp"
    stale = not deck.is_file() or deck.read_text() != text or \
        any(not (folder / f).is_file() or (folder / f).stat().st_mtime < deck.stat().st_mtime
            for f in files)
    if stale:
        deck.write_text(text)
        ngspice(folder, "account.sp", "account.log")
    return load_chunks(folder, files)


def rising_swing(v, band):
    total = 0.0
    high = low = v[0]
    state = 0
    start = extreme = v[0]
    for x in v:
        if state == 0:
            high, low = max(high, x), min(low, x)
            if high - low > band:
                if x == high:
                    state, start, extreme = 1, low, high
                else:
                    state, extreme = -1, low
        elif state == 1:
            if x > extreme:
                extreme = x
            elif extreme - x > band:
                total += extreme - start
                state, extreme = -1, x
        else:
            if x < extreme:
                extreme = x
            elif x - extreme > band:
                state, start, extreme = 1, extreme, x
    if state == 1:
        total += extreme - start
    return total


def post_figures(folder):
    # the bench's own printed figures, from the post script's log
    log = folder / "post.log"
    if not log.is_file():
        fail(f"{log} is missing: the bench's post script did not run")
    figures = {}
    for line in log.read_text().splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def deck_param(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([^\s]+)", text)
    if not found:
        fail(f"no .param {name} in the deck")
    return value(found[-1], {})


def point(run, bench):
    folder = run / "spec" / bench / "tt"
    if not (folder / "run.sp").is_file():
        fail(f"{folder / 'run.sp'} is missing: not a {bench} run at tt")
    return folder


def fold(name):
    parts = name.split(".")
    return ".".join([re.sub(r"\d+$", "*", p) for p in parts[:-1]] + parts[-1:])


def account(read_run, energy_run):
    read_dir, energy_dir = point(read_run, "read"), point(energy_run, "energy")
    run_text = (read_dir / "run.sp").read_text()
    vdd = deck_param(run_text, "vdd")
    energy_text = (energy_dir / "run.sp").read_text()
    if deck_param(energy_text, "vdd") != vdd:
        fail("the read and energy runs differ in supply")
    temps = [re.findall(r"(?im)^\.temp\s+(\S+)", t) for t in (run_text, energy_text)]
    if not temps[0] or temps[0][-1:] != temps[1][-1:]:
        fail("the read and energy runs differ in temperature, or one has none")
    measured = post_figures(energy_dir)
    read_figures = post_figures(read_dir)
    for key in [f"e_{b}_pj" for b in BLOCKS] + ["e_read_pj", "read_cycle"]:
        if key not in measured:
            fail(f"{energy_dir / 'post.log'} gives no {key}")
    if "e_read_pj" not in read_figures:
        fail(f"{read_dir / 'post.log'} gives no e_read_pj")

    deck_lines = read_deck(read_dir / "run.sp")
    netlist = Netlist(*parse(deck_lines))
    duts = [t for t in parse(deck_lines)[1] if t[0][0].lower() == "x" and
            [x for x in t[1:] if "=" not in x][-1].lower() == "gavsa"]
    if len(duts) != 1:
        fail("the read deck has no single instance of gavsa")
    dut = duts[0][0].lower()

    supplies = {"0"} | {a for a, b, text in netlist.sources
                        if b == "0" and not re.search(r"pulse|pwl|sin", text)}
    caps = measure_caps(read_dir, deck_lines, netlist.devices, vdd)
    load, drawn, drivers, pullups = {}, {}, {}, {}
    for path, model, (d, g, s, b), geometry in netlist.devices:
        gate, drain, source = caps[(model, geometry)]
        block = block_of(path, dut)
        for node, c in ((g, gate), (d, drain), (s, source)):
            load[node] = load.get(node, 0.0) + c
            if any(sub == "gavsa_slice" for _, sub in path):
                drawn[node] = drawn.get(node, 0.0) + c
        for node, other in ((d, s), (s, d)):
            drivers.setdefault(node, set()).add(block)
            if "pmos" in model and other in supplies:
                pullups.setdefault(node, set()).add(block)
    for path, a, b, c in netlist.capacitors:
        for node in (a, b):
            load[node] = load.get(node, 0.0) + c
            if any(sub == "gavsa_slice" for _, sub in path):
                drawn[node] = drawn.get(node, 0.0) + c

    owner = {}
    for node in load:
        if node in supplies or node in netlist.cell_nets or node not in drivers:
            continue
        blocks = drivers[node]
        if len(blocks) == 1:
            owner[node] = next(iter(blocks))
        elif len(pullups.get(node, set())) == 1:
            owner[node] = next(iter(pullups[node]))
        else:
            fail(f"net {node} is driven from blocks {sorted(blocks)} and no one pull-up decides")
    inside_dut = {n for path, _, conn, _ in netlist.devices if path[0][0].lower() == dut for n in conn}
    nets = sorted(n for n in owner if n in inside_dut)

    waves = rerun_read(read_dir, run_text, nets)
    t = waves["time"]
    edges = wave.crossings(t, waves["v(clk)"], wave.MID * vdd, True)
    edges = edges[edges < t[-1] - 0.5e-9]
    cycle = int(measured["read_cycle"])
    if edges.size != 3 or cycle not in (0, 1, 2):
        fail(f"expected three clock edges and a read cycle of 0 to 2, found {edges.size} and {cycle}")
    period = float(np.median(np.diff(edges)))
    start, stop = edges[cycle], edges[cycle] + period
    inside = (t >= start) & (t <= stop)
    supply_pj = -wave.energy(t, waves["i(vdd)"], vdd, start, stop) * 1e12

    shown = {netlist.shown.get(n, n).upper() for n in nets}
    missing = [n for n in NAMED if n not in shown]
    if missing:
        fail(f"the read deck has no switching net {', '.join(missing)}")
    rows = []
    for node in nets:
        key = f"v({node})"
        if key not in waves:
            fail(f"the waveform has no {key}")
        v = waves[key][inside]
        # overshoot past a rail is coupled in from the neighbours, not drawn by the net's driver
        swing = rising_swing(np.clip(v, 0.0, vdd), DEAD_BAND_V)
        toggles = wave.crossings(t[inside], v, wave.MID * vdd, True).size + \
            wave.crossings(t[inside], v, wave.MID * vdd, False).size
        rows.append(dict(net=node, shown=netlist.shown.get(node, node.upper()), block=owner[node],
                         c=load[node], extracted=drawn.get(node, 0.0) / load[node], swing=swing,
                         toggles=toggles,
                         energy=load[node] * vdd * swing))

    # coupling between two probed nets: as counted above (grounded on both) and by the swing of
    # the voltage across it, half to each side, which is exact where one side holds still and
    # gives nothing where both move together
    pairs = {}
    for _, a, b, c in netlist.capacitors:
        if a in owner and b in owner and a in inside_dut and b in inside_dut and a != b:
            key = (a, b) if a < b else (b, a)
            pairs[key] = pairs.get(key, 0.0) + c
    swing_of = {r["net"]: r["swing"] for r in rows}
    coupling = {b: [0.0, 0.0] for b in BLOCKS + ["bench"]}
    for (a, b), c in pairs.items():
        across = np.clip(waves[f"v({a})"][inside], 0.0, vdd) - np.clip(waves[f"v({b})"][inside], 0.0, vdd)
        for node, sign in ((a, 1.0), (b, -1.0)):
            coupling[owner[node]][0] += c * vdd * swing_of[node] * 1e12
            coupling[owner[node]][1] += 0.5 * c * vdd * rising_swing(sign * across, DEAD_BAND_V) * 1e12
    return dict(rows=rows, coupling=coupling, measured=measured, read_figures=read_figures, vdd=vdd, cycle=cycle,
                window=(start, stop), supply_pj=supply_pj, devices=len(netlist.devices),
                shapes=len(caps), temp=temps[0][-1])


def table(rows):
    groups = {}
    for row in rows:
        groups.setdefault(fold(row["shown"]), []).append(row)
    lines = ["| net | nets | capacitance per net (fF) | source | toggles | rising swing (V) | energy (fJ) |",
             "|---|---:|---:|---|---:|---:|---:|"]
    small = []
    for name, members in sorted(groups.items(), key=lambda kv: -sum(r["energy"] for r in kv[1])):
        energy = sum(r["energy"] for r in members) * 1e15
        if energy < LIST_FJ:
            small += members
            continue
        c = [r["c"] * 1e15 for r in members]
        c_text = f"{c[0]:.1f}" if max(c) - min(c) < 0.05 else f"{min(c):.1f} to {max(c):.1f}"
        share = [r["extracted"] for r in members]
        source = "extracted" if min(share) > 0.999 else "schematic" if max(share) < 0.001 else "both"
        lines.append(f"| {name} | {len(members)} | {c_text} | {source} | {sum(r['toggles'] for r in members)} "
                     f"| {sum(r['swing'] for r in members):.2f} | {energy:.1f} |")
    if small:
        moving = sum(1 for r in small if r["swing"] > 0)
        lines.append(f"| other nets | {len(small)} | | | {sum(r['toggles'] for r in small)} "
                     f"| {sum(r['swing'] for r in small):.2f} | "
                     f"{sum(r['energy'] for r in small) * 1e15:.1f} |")
        lines[-1] = lines[-1].replace("| other nets |", f"| other nets ({moving} moving) |")
    return lines


def page(result, read_run, energy_run):
    rows, measured, vdd = result["rows"], result["measured"], result["vdd"]
    by_block = {b: [r for r in rows if r["block"] == b] for b in BLOCKS + ["bench"]}
    cv2 = {b: sum(r["energy"] for r in by_block[b]) * 1e12 for b in BLOCKS}
    meas = {b: measured[f"e_{b}_pj"] for b in BLOCKS}
    start, stop = result["window"]
    out = [f"<!-- generated by {GENERATOR} from runs {read_run} (read) and {energy_run} (energy); "
           "edit the generator, not this file -->",
           "# Read energy by net",
           "",
           f"This account splits the energy of one read at tt ({vdd:g} V, {result['temp']} C) by net. "
           f"The read is the energy bench's worst of three (read cycle {result['cycle']}, "
           f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns), with every address bit toggling at "
           f"{1e-6 / (stop - start):.0f} MHz.",
           f"The energy bench run {energy_run} measured {measured['e_read_pj']:.4f} pJ from VDD, "
           f"and the read bench run {read_run} measured {result['read_figures']['e_read_pj']:.4f} pJ. "
           f"The read bench's deck, rerun with every net probed, drew {result['supply_pj']:.4f} pJ "
           "in the same cycle.",
           "",
           "Each net's capacitance is the sum of its device terminals and its wire capacitors. "
           f"The terminal charge of every distinct sg13_lv device ({result['shapes']} shapes, "
           f"{result['devices']} devices) was simulated on the kit's tt models, with the terminal "
           "ramped from 0 to VDD and the device's other terminals at its own rail. "
           "Wire capacitors come from the schematic levels (gavsa, gavsa_rowdec) and, inside the "
           "column slices, from the extracted slice, where a coupling capacitor is counted on both "
           "of its nets as if grounded. The periphery outside the slices is schematic. "
           "A net's energy is its capacitance times VDD times the sum of its rising swings in the "
           f"cycle, taken between the rails, with swings under {DEAD_BAND_V * 1e3:.0f} mV left out. "
           "It is booked to the block "
           "whose devices drive the net. The cells' storage nodes are left out, since their charge "
           "comes from the bitlines.",
           "",
           "## Blocks",
           "",
           "The coupling columns give the part of each block's C V^2 that lies on capacitors "
           "between two switching nets, as counted here, and the same capacitors counted by the "
           "rising swing of the voltage across them, half to each side. The second count is exact "
           "where one side holds still and gives nothing where both sides move together.",
           "",
           "| block | measured (pJ) | C V^2 of its nets (pJ) | difference (pJ) | measured / C V^2 "
           "| coupling in C V^2 (pJ) | coupling by swing across (pJ) |",
           "|---|---:|---:|---:|---:|---:|---:|"]
    coupling = result["coupling"]
    for b in BLOCKS:
        ratio = f"{meas[b] / cv2[b]:.2f}" if cv2[b] > 0 else "no switching net"
        out.append(f"| {b} | {meas[b]:.4f} | {cv2[b]:.4f} | {meas[b] - cv2[b]:.4f} | {ratio} "
                   f"| {coupling[b][0]:.4f} | {coupling[b][1]:.4f} |")
    total_m, total_c = sum(meas.values()), sum(cv2.values())
    grounded = sum(coupling[b][0] for b in BLOCKS)
    across = sum(coupling[b][1] for b in BLOCKS)
    out.append(f"| total | {total_m:.4f} | {total_c:.4f} | {total_m - total_c:.4f} | "
               f"{total_m / total_c:.2f} | {grounded:.4f} | {across:.4f} |")
    out.append("")

    nets = sorted((r for r in rows if r["block"] != "bench"), key=lambda r: -r["energy"])
    top = nets[:5]
    above = sorted((b for b in BLOCKS if meas[b] > cv2[b]), key=lambda b: cv2[b] - meas[b])
    below = sorted((b for b in BLOCKS if meas[b] < cv2[b]), key=lambda b: meas[b] - cv2[b])
    out.append(f"The blocks drew {total_m:.3f} pJ from VDD, against {total_c:.3f} pJ of C V^2 in "
               "their nets. The five largest nets are " +
               ", ".join(f"{r['shown']} ({r['energy'] * 1e15:.1f} fJ)" for r in top[:-1]) +
               f" and {top[-1]['shown']} ({top[-1]['energy'] * 1e15:.1f} fJ).")
    if above:
        listed = [f"{b} ({meas[b] - cv2[b]:.3f} pJ, {meas[b] / cv2[b]:.2f} times)" for b in above[:3]]
        joined = listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]
        out.append(f"The blocks that draw more than their nets' C V^2 are led by {joined}. Such a "
                   "remainder is short-circuit current and nodes that the account leaves out.")
    else:
        out.append("No block draws more than its nets' C V^2.")
    if below:
        worst = below[0]
        out.append(f"The C V^2 exceeds the measured energy most in {worst} "
                   f"({cv2[worst] - meas[worst]:.3f} pJ). Its coupling capacitors carry "
                   f"{coupling[worst][0]:.3f} pJ of its C V^2 and would carry {coupling[worst][1]:.3f} pJ "
                   "by the swing across them. A capacitor to a supply rail also draws its charge "
                   "through the block that owns the rail, not through the net's driver.")
    if above:
        names = " and ".join(above[:2])
        out.append(f"The remainders of {names} are where short-circuit current is to be looked for "
                   "first.")
    out.append("")
    for b in BLOCKS:
        where = "extracted slice" if b == "slices" else "schematic"
        out += [f"## {b}", "",
                f"Measured {meas[b]:.4f} pJ, C V^2 of its nets {cv2[b]:.4f} pJ ({where}).", ""]
        out += table(by_block[b]) + [""]
    bench = by_block["bench"]
    out += ["## Inputs", "",
            "The bench's drivers charge the pins, so this energy is outside VDD and outside the "
            "measured blocks.", ""]
    out += table(bench) + [""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("read_run", type=Path)
    parser.add_argument("energy_run", type=Path)
    parser.add_argument("--out", type=Path, default=PAGE)
    args = parser.parse_args()
    try:
        result = account(args.read_run.resolve(), args.energy_run.resolve())
    except (ValueError, KeyError) as error:
        fail(str(error))
    args.out.write_text(page(result, args.read_run, args.energy_run))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
