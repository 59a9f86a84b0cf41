"""Decks and ngspice runs of the trim command, through signoff's header and netlist."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 900
MOS_LIB = re.compile(r"^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+)(mos_\w+?)\s*$", re.IGNORECASE)


def header(text, vdd, temp, mismatch=False, seed=None, klu=True):
    """signoff's corner header at another V and T; with mismatch, every MOS section's _mismatch twin."""
    out, swapped, options = [], 0, 0
    for line in text.splitlines():
        stripped = line.strip()
        low = stripped.lower()
        match = MOS_LIB.match(stripped)
        if match and mismatch:
            section = match.group(2)
            if not section.lower().endswith("_mismatch"):
                section += "_mismatch"
            line = match.group(1) + section
            swapped += 1
        elif low.startswith(".temp"):
            line = f".temp {temp:g}"
        elif re.match(r"^\.param\s+vdd\s*=", low):
            line = f".param vdd={vdd:g}"
        elif low.startswith(".option"):
            options += 1
            words = stripped.split()[1:]
            if seed is not None:
                words = [w for w in words if not w.lower().startswith("seed=")] + [f"seed={seed}"]
            if not klu:
                words = [w for w in words if w.lower() != "klu"]
            line = ".option " + " ".join(words)
        out.append(line)
    if mismatch and swapped == 0:
        raise RuntimeError("the corner header has no MOS section to swap for its mismatch twin")
    if seed is not None and options == 0:
        out.append(f".option seed={seed}")
    return "\n".join(out) + "\n"


def assemble(body, head, netlist):
    """A deck: the body's title line, the header, the cells, then the rest of the body."""
    title, _, rest = body.partition("\n")
    return f"{title}\n{head}.include {netlist}\n{rest}"


def deck(body_path, head, netlist):
    """A deck from a body file in benches/, with $ROOT resolved."""
    return assemble(Path(body_path).read_text().replace("$ROOT", str(ROOT)), head, netlist)


def set_line(text, old, new):
    """The deck with its one line old replaced; a deck without that line is an error, not a no-op."""
    if text.count(old) != 1:
        raise RuntimeError(f"the deck holds {text.count(old)} copies of {old!r}, expected one")
    return text.replace(old, new)


def run(text, folder, name):
    """Runs one deck in folder; returns its log. Any ngspice error stops the trim command."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S, env=os.environ.copy())
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {path} (exit {result.returncode}); see {log}")
    bad = failure(text)
    if bad:
        raise RuntimeError(f"ngspice reported '{bad}' on {path}; see {log}")
    return text


def failure(log):
    """The first sign of a failed run in an ngspice log, or None."""
    # a stop condition of the deck's own ends the transient through a pause, whose doAnalyses
    # line may name another reason; only the line right after "condition met" is let through
    checked = re.sub(r"(condition met:[^\n]*\n)doAnalyses: [^\n]*\n", r"\1", log)
    for bad in ("Error:", "ERROR", "Timestep too small", "simulation(s) aborted", "doAnalyses:"):
        if bad in checked:
            return bad
    return None


def operating_point(path):
    """Node voltages of a binary rawfile's first point, the transient's operating point."""
    path = Path(path)
    names, count = [], None
    with open(path, "rb") as raw:
        while True:
            line = raw.readline()
            if not line:
                raise RuntimeError(f"{path}: no binary data")
            text = line.decode(errors="replace").strip()
            if text.startswith("Flags:") and "real" not in text:
                raise RuntimeError(f"{path}: {text}, expected real data")
            if text.startswith("No. Variables:"):
                count = int(text.split(":")[1])
            elif text == "Variables:":
                names = [raw.readline().decode(errors="replace").split()[1] for _ in range(count or 0)]
            elif text == "Binary:":
                break
        values = np.fromfile(raw, dtype="<f8", count=len(names))
    if not names or values.size != len(names) or names[0] != "time":
        raise RuntimeError(f"{path}: no operating point in it")
    op = {name: float(value) for name, value in zip(names, values)
          if name.startswith("v(") and "#" not in name}
    if not op or not all(np.isfinite(list(op.values()))):
        raise RuntimeError(f"{path}: the operating point holds no finite node voltage")
    return op


def with_guess(text, op):
    """The deck with op as its .nodeset and the header's noopiter dropped.

    noopiter sends the solve straight to gmin stepping, hundreds of Newton iterations on these
    decks; from a neighbouring run's operating point a plain Newton solve converges in a few.
    """
    if not op:
        return text
    lines = [("+ " if k else ".nodeset ") + " ".join(f"{name}={value:.9g}" for name, value in chunk)
             for k, chunk in enumerate(_chunks(sorted(op.items()), 8))]
    out, placed = [], False
    for line in text.splitlines():
        if line.strip().lower().startswith(".option"):
            line = " ".join(word for word in line.split() if word.lower() != "noopiter")
        if not placed and line.strip().lower() == ".control":
            out += lines
            placed = True
        out.append(line)
    if not placed:
        raise RuntimeError("the deck has no .control line to put its .nodeset before")
    return "\n".join(out) + "\n"


def _chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def waves(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path}: no waveform written")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}
