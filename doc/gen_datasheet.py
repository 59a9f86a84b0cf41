#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/gen_datasheet.py"
CONFIG = ROOT / "signoff" / "gavsa.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
SLICE_PNG = ROOT / "doc" / "slice.png"
PINCAP_RUN = ROOT / "build" / "pincap"
INPUT_PINS = ["clk", "ce", "we", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3",
              "trim0", "trim1", "trim2"]
PIN_BUSES = {"CLK": ["clk"], "CE": ["ce"], "WE": ["we"], "A[5:0]": [f"a{bit}" for bit in range(6)],
             "D[3:0]": [f"d{bit}" for bit in range(4)], "TRIM[2:0]": [f"trim{bit}" for bit in range(3)]}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
# values.csv says schematic for every macro bench, since the macro itself has no layout, so the
# extracted slice is recognised in each run's cells.spice instead
EXTRACTED = re.compile(r"(?m)^\* gavsa_slice, extracted by ")

# command benches that simulate no transistors
COMMAND_SOURCES = {"trim": "model", "bist": "logic", "flow": "logic"}

# conditions that a figure holds under, printed beside it in the results table
FIGURE_NOTES = {
    "read.split_mv": "on BL0 and BLB3, which the read bench pulls down (the six inner bitlines "
                     "couple to the next column's lines and split less)",
    "read.e_read_pj": "with D and WE held and A changing on every read (a D input that moves in a "
                      "read adds the energy of the input latches that it toggles)",
    "trim.split_error_pct": "against the read of word 63 (BLB3), and the inner bitlines split less "
                            "than the model",
}

# offset bench sigma where the trim bench's 80 ps probe reads well below it (make mc on commit
# ea0f0a2, runs build/mc/offset_ss and build/mc/offset_sf, schematic)
PROBE_LOW_MV = {"ss": 8.07, "sf": 8.00}
PROBE_LOW_RUN = "make mc on commit ea0f0a2, runs build/mc/offset_ss and build/mc/offset_sf, schematic"

VT_SUPPLIES = (1.08, 1.2, 1.32)
VT_TEMPERATURES = (-40.0, 27.0, 105.0)
CODES = list(range(8))
TRIM_POINTS = 9

TRIM_KEYS = {
    "corner": str, "process": str, "table_code": int, "code": int, "codes": list,
    "sigma_o_mv": float, "mean_o_mv": float, "sigma_n_mv": float, "sigma_s_rel": float,
    "cpk": float, "fail_ppm": float, "margin_mv": float, "split_mv": float,
    "split_error_pct": float, "points": list,
}
POINT_KEYS = {
    "vdd": float, "temp": float, "S_mv_per_ps": float, "t0_ps": float, "tau_ps": float,
    "split_bl_model_mv": list, "split_sa_model_mv": list, "cpk": list,
    "split_bl_tran_mv": float, "split_sa_tran_mv": float, "read_code": int,
}


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path, what):
    if not Path(path).is_file():
        raise DatasheetError(f"{what}: {shown(path)} does not exist")
    return Path(path)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


# signoff configuration

def load_config(path):
    path = need(path, "sign-off configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    included = config.get("include", [])
    spec, corners = [], []
    for other in [included] if isinstance(included, str) else included:
        part = load_config(ROOT / other)
        spec += part["spec"]
        corners += part["corner"]
    return {"name": config.get("name", path.stem), "spec": spec + config.get("spec", []),
            "corner": corners + config.get("corner", [])}


def corner_table(config):
    merged = {}
    for entry in config["corner"]:
        merged[entry["name"]] = merged.get(entry["name"], {}) | entry
    if not merged:
        raise DatasheetError("the sign-off configuration has no [[corner]] entries")
    corners = {}
    for name, entry in merged.items():
        if "vdd" not in entry or "temp" not in entry:
            raise DatasheetError(f"corner {name} has no vdd or temp in the sign-off configuration")
        corners[name] = {"process": entry.get("process", name), "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    return corners


def pending_keys(path):
    keys = []
    for line in need(path, "pending list").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


# spec/table.md and spec/values.csv

def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    path = need(path, "specification table")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{shown(path)}: the first two lines are not the table's header")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{shown(path)}, line {index}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        if not STATUS.fullmatch(row["Status"]):
            raise DatasheetError(f"{shown(path)}, line {index}: unknown status {row['Status']!r}")
        row["line"] = index
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{shown(path)}: the table has no rows")
    return rows


def read_values(path):
    path = need(path, "specification values")
    with open(path, newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)}, line {index}: {len(record)} fields, expected {len(VALUES_HEADER)}: {record}")
        row, where, value, unit, netlist = record
        if not re.fullmatch(r"\w[\w.+-]*", row) or not where or netlist not in NETLISTS:
            raise DatasheetError(f"{shown(path)}, line {index}: unreadable line {record}")
        values.append({"row": row, "where": where, "unit": unit, "netlist": netlist,
                       "value": number(value, f"{shown(path)}, line {index}")})
    return values


def parse_limit(text, where):
    if text == "no limit":
        return None, None
    low = high = None
    for part in text.split(", "):
        found = re.fullmatch(r"at (least|most) (\S+)", part)
        if not found:
            raise DatasheetError(f"{where}: unreadable limit {text!r}")
        bar = number(found[2], where)
        if found[1] == "least":
            low = bar
        else:
            high = bar
    return low, high


def margin(value, low, high):
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides, default=0)


def match_rows(table, config):
    """Table rows carry a row's about text, or its name; values.csv carries names."""
    entries, position, matched = config["spec"], 0, []
    for row in table:
        while position < len(entries) and row["Row"] not in (entries[position].get("about"), entries[position]["name"]):
            position += 1
        if position == len(entries):
            raise DatasheetError(f"spec/table.md, line {row['line']}: no row of the sign-off configuration reads {row['Row']!r}")
        matched.append(entries[position])
        position += 1
    return matched


def netlist_kind(folders, what):
    kinds = set()
    for folder in folders:
        cells = need(Path(folder) / "cells.spice", f"netlist of {what}")
        kinds.add("extracted slice" if EXTRACTED.search(cells.read_text()) else "schematic")
    if len(kinds) != 1:
        raise DatasheetError(f"{what}: " + ("no run folders" if not kinds else "runs with and without the extracted slice"))
    return kinds.pop()


def run_source(run, bench):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    folders = sorted(path.parent for path in (Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        return "transistors"
    return f"transistors, {netlist_kind(folders, f'bench {bench}')}"


def spec_rows(run, config=CONFIG, pending=PENDING):
    """Every row of RUN/spec/table.md, checked against RUN/spec/values.csv."""
    config = load_config(config) if not isinstance(config, dict) else config
    table = read_table(Path(run) / "spec" / "table.md")
    values = read_values(Path(run) / "spec" / "values.csv")
    keys = pending_keys(pending)
    entries = match_rows(table, config)
    names = [entry["name"] for entry in entries]
    if stray := sorted({value["row"] for value in values} - set(names)):
        raise DatasheetError(f"spec/values.csv holds rows that spec/table.md lacks: {', '.join(stray)}")
    rows = []
    for row, entry in zip(table, entries):
        name, where = entry["name"], f"spec/table.md, line {row['line']}"
        low, high = parse_limit(row["Limit"], where)
        own = [value for value in values if value["row"] == name]
        word, _, stretch = STATUS.fullmatch(row["Status"]).groups()
        if (word == "not measured") != (not own) or (not own) != (not row["Worst"]):
            raise DatasheetError(f"{where}: row {name} is {word!r} with {len(own)} values in spec/values.csv")
        if own:
            worst = min(own, key=lambda value: margin(value["value"], low, high))
            numbers = [value["value"] for value in own]
            shown_values = [f"{worst['value']:.5g}", worst["where"], f"{min(numbers):.5g}", f"{max(numbers):.5g}"]
            if shown_values != [row["Worst"], row["Where"], row["Least"], row["Greatest"]]:
                raise DatasheetError(f"{where}: row {name} does not agree with spec/values.csv "
                                     f"(worst, where, least, greatest {shown_values})")
            if {value["unit"] for value in own} != {row["Unit"]}:
                raise DatasheetError(f"{where}: row {name} has unit {row['Unit']!r} in the table and other units in spec/values.csv")
        bench = entry.get("figure", "").rpartition(".")[0]
        held = any(fnmatch.fnmatchcase(f"{config['name']}:spec:{name}", key) for key in keys)
        rows.append({"name": name, "low": low, "high": high, "unit": row["Unit"], "stretch": bool(stretch),
                     "word": word, "worst": row["Worst"], "where": row["Where"], "values": own,
                     "figure": entry.get("figure", ""),
                     "source": run_source(run, bench) if bench else "no figure", "pending": held})
    return rows


def limit_text(row):
    bars = [f"{sign} {row[side]:g}" for sign, side in ((">=", "low"), ("<=", "high")) if row[side] is not None]
    text = (", ".join(bars) or "none") + f" {row['unit']}" * bool(row["unit"])
    return text + " (stretch)" * row["stretch"]


def status_text(row):
    word = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "not measured"}[row["word"]]
    if row["word"] == "not measured" and row["pending"]:
        return "pending"
    if row["word"] == "missed":
        return word + ", stretch" * row["stretch"] + ", pending" * (row["pending"] and not row["stretch"])
    return word


def results_table(run, config=CONFIG, pending=PENDING):
    return results_markdown(spec_rows(run, config, pending))


def figure_text(row):
    if not row["worst"]:
        return "not measured"
    note = FIGURE_NOTES.get(row["figure"])
    return f"{row['worst']}, {note}" if note else row["worst"]


def results_markdown(rows):
    lines = ["| row | limit | figure (worst) | where | source | status |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = [row["name"], limit_text(row), figure_text(row), row["where"], row["source"], status_text(row)]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines) + "\n"


# run folders

def run_label(run):
    label = shown(run)
    commit = Path(run) / "commit.txt"
    if commit.is_file():
        text = commit.read_text().split()
        if not text:
            raise DatasheetError(f"{shown(commit)} is empty")
        label += f", commit {text[0]}"
    return label


def printed(path, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", need(path, "run log").read_text())
    if len(found) != 1:
        raise DatasheetError(f"{shown(path)}: expected one line '{name} = number', found {len(found)}")
    return number(found[0], f"{shown(path)}, {name}")


def where_conditions(where, corners):
    words = where.split(" ")
    if words[0] not in corners or any("=" not in word for word in words[1:]):
        raise DatasheetError(f"unreadable condition {where!r}")
    conditions = {key: number(value, where) for key, value in (word.split("=", 1) for word in words[1:])}
    conditions.setdefault("vdd", corners[words[0]]["vdd"])
    conditions.setdefault("temp", corners[words[0]]["temp"])
    return words[0], conditions


def corner_reads(run, corners):
    reads = []
    for name, corner in corners.items():
        folder = Path(run) / "spec" / "read" / name
        if not folder.is_dir():
            raise DatasheetError(f"the read bench's run at {name} is missing: {shown(folder)}")
        post = folder / "post.log"
        reads.append({"corner": name, **corner, "source": netlist_kind([folder], f"read bench at {name}"),
                      "code": int(printed(folder / "run.log", "trim_code")),
                      "access": printed(post, "t_access_ns"), "split": printed(post, "split_mv"),
                      "split_sa": printed(post, "split_sa_mv"), "energy": printed(post, "e_read_pj")})
    return reads


def bench_folder(run, bench, corner):
    base = Path(run) / "spec" / bench
    # a run with its own clock high phase (thigh) judges a short-phase row; the datasheet reads
    # the corner's run at the nominal clock
    folders = [path for path in sorted(base.glob(f"{corner}*"))
               if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))
               and "_thigh_" not in path.name]
    if len(folders) != 1:
        raise DatasheetError(f"the {bench} bench has {len(folders)} runs at {corner} in {shown(base)}, expected one")
    return folders[0]


def corner_writes(run, corners):
    writes = {}
    for name in corners:
        folder = bench_folder(run, "write", name)
        writes[name] = {"vdd": printed(folder / "run.log", "vdd_v"), "source": netlist_kind([folder], f"write bench at {name}"),
                        "energy": printed(folder / "post.log", "e_write_pj")}
    return writes


def corner_holds(run, corners):
    holds = []
    for name, corner in corners.items():
        folder = bench_folder(run, "hold", name)
        post = folder / "post.log"
        holds.append({"corner": name, "vdd": printed(folder / "run.log", "vdd_v"), "temp": corner["temp"],
                      "source": netlist_kind([folder], f"hold bench at {name}"),
                      "standby": printed(post, "i_standby_ua"), "idle": printed(post, "e_idle_pj")})
    return holds


def pin_capacitance(pincap_run, corners):
    folder = Path(pincap_run) / "spec" / "pincap" / "tt"
    if not folder.is_dir():
        raise DatasheetError(f"the pincap bench's run at tt is missing: {shown(folder)}")
    vdd = printed(folder / "run.log", "vdd_v")
    if not math.isclose(vdd, corners["tt"]["vdd"], abs_tol=1e-9):
        raise DatasheetError(f"{shown(folder)}: run at {vdd:g} V, not at tt's {corners['tt']['vdd']:g} V")
    farads = {pin: printed(folder / "post.log", f"cin_{pin}_ff") for pin in INPUT_PINS}
    if small := [pin for pin, value in farads.items() if value <= 0]:
        raise DatasheetError(f"{shown(folder)}: no positive capacitance on {', '.join(small)}")
    return farads, netlist_kind([folder], "pincap bench at tt")


def load_trim(run, corners):
    trims = {}
    for name in corners:
        path = need(Path(run) / "spec" / "trim" / name / "trim.json", f"trim model output of corner {name}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None
        check_fields(data, TRIM_KEYS, shown(path))
        if data["corner"] != name or data["codes"] != CODES or data["code"] not in CODES:
            raise DatasheetError(f"{shown(path)}: corner, codes or code do not fit corner {name} and codes 0 to 7")
        if len(data["points"]) != TRIM_POINTS:
            raise DatasheetError(f"{shown(path)}: {len(data['points'])} points, expected {TRIM_POINTS}")
        for index, point in enumerate(data["points"]):
            check_fields(point, POINT_KEYS, f"{shown(path)}, point {index}")
            for key in ("split_bl_model_mv", "split_sa_model_mv", "cpk"):
                if len(point[key]) != len(CODES):
                    raise DatasheetError(f"{shown(path)}, point {index}: {key} holds {len(point[key])} values, expected {len(CODES)}")
                point[key] = [number(value, f"{shown(path)}, point {index}, {key}") for value in point[key]]
            if point["read_code"] not in CODES:
                raise DatasheetError(f"{shown(path)}, point {index}: read_code {point['read_code']} is not a code")
        pairs = {(point["vdd"], point["temp"]) for point in data["points"]}
        if len(pairs) != TRIM_POINTS or len(pairs) != len({vdd for vdd, _ in pairs}) * len({temp for _, temp in pairs}):
            raise DatasheetError(f"{shown(path)}: the points are not {TRIM_POINTS} distinct pairs of a supply and temperature grid")
        data["source"] = netlist_kind([path.parent], f"trim run at {name}")
        trims[name] = data
    return trims


def check_fields(data, fields, where):
    if not isinstance(data, dict):
        raise DatasheetError(f"{where}: not a JSON object")
    if missing := [key for key in fields if key not in data]:
        raise DatasheetError(f"{where}: missing {', '.join(missing)}")
    for key, kind in fields.items():
        value, allowed = data[key], (int, float) if kind is float else kind
        if isinstance(value, bool) or not isinstance(value, allowed):
            raise DatasheetError(f"{where}: {key} is not {'a number' if kind is float else 'a ' + kind.__name__}")
        if kind is float:
            data[key] = number(value, f"{where}, {key}")


def access_grid(vt_run, corners):
    values = read_values(Path(vt_run) / "spec" / "values.csv")
    grid = {}
    for value in values:
        if value["row"] != "access":
            continue
        corner, conditions = where_conditions(value["where"], corners)
        key = (conditions["vdd"], conditions["temp"])
        if corner != "ss" or key in grid:
            raise DatasheetError(f"{shown(vt_run)}: unexpected access value at {value['where']}")
        grid[key] = value["value"]
    wanted = {(vdd, temp) for vdd in VT_SUPPLIES for temp in VT_TEMPERATURES}
    if missing := sorted(wanted - set(grid)):
        raise DatasheetError(f"{shown(vt_run)}: no access value at ss for (V, C) {missing}")
    if extra := sorted(set(grid) - wanted):
        raise DatasheetError(f"{shown(vt_run)}: access values outside the sweep at {extra}")
    folders = sorted((Path(vt_run) / "spec" / "read").glob("ss_*"))
    return grid, netlist_kind(folders, f"read bench of {shown(vt_run)}")


def pin_table():
    text = need(README, "project README").read_text()
    section = re.search(r"(?ms)^## Pins\n.*?^(\|.*?)(?=^[^|]|\Z)", text)
    lines = section[1].splitlines() if section else []
    if len(lines) < 3 or split_cells(lines[0]) != ["pin", "dir", "meaning", "setup before CLK rise", "hold after CLK rise"]:
        raise DatasheetError("the README has no pin table under '## Pins' with setup and hold columns")
    return "\n".join(lines) + "\n"


def slice_commit():
    need(SLICE_PNG, "slice picture")
    found = subprocess.run(["git", "log", "-1", "--format=%h", "--", shown(SLICE_PNG)], cwd=ROOT,
                           capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", shown(SLICE_PNG)], cwd=ROOT,
                             capture_output=True, text=True)
    if found.returncode or changed.returncode or not found.stdout.strip() or changed.stdout.strip():
        raise DatasheetError(f"{shown(SLICE_PNG)} is not committed as it stands")
    return found.stdout.strip()


# plots

TEMPERATURE_COLORS = {-40.0: "tab:blue", 27.0: "tab:green", 105.0: "tab:red"}
SUPPLY_STYLES = {1.08: ":", 1.2: "--", 1.32: "-"}


def save(figure, path, note):
    figure.text(0.995, 0.005, note, ha="right", va="bottom", fontsize=7, color="dimgrey")
    figure.savefig(path, dpi=120, metadata={"Comment": f"generated by {GENERATOR}; {note}", "Software": GENERATOR})
    plt.close(figure)


def plot_access(grid, limits, path, note):
    figure, axes = plt.subplots(figsize=(6, 4))
    for temp in VT_TEMPERATURES:
        axes.plot(VT_SUPPLIES, [grid[(vdd, temp)] for vdd in VT_SUPPLIES], "o-",
                  color=TEMPERATURE_COLORS[temp], label=f"{temp:g} C")
    for bar, style, label in limits:
        axes.axhline(bar, color="grey", linestyle=style, linewidth=1, label=label)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("access, CLK to Q (ns)")
    axes.set_title("read access at ss", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


def plot_split(trims, least, path, note):
    figure, grid = plt.subplots(2, 3, figsize=(10, 6.5), sharex=True, sharey=True)
    panels = grid.flatten()
    for axes, (name, trim) in zip(panels, trims.items()):
        axes.axvspan(trim["code"] - 0.3, trim["code"] + 0.3, color="gold", alpha=0.3, linewidth=0)
        if least is not None:
            axes.axhline(least, color="grey", linewidth=2.5)
        for point in trim["points"]:
            color = TEMPERATURE_COLORS.get(point["temp"], "black")
            axes.plot(CODES, point["split_bl_model_mv"], color=color, linewidth=1,
                      linestyle=SUPPLY_STYLES.get(point["vdd"], "-"))
            axes.plot(point["read_code"], point["split_bl_tran_mv"], "x", color=color)
        axes.set_title(f"{name}, code {trim['code']}", fontsize=10)
        axes.set_xticks(CODES)
        axes.tick_params(labelbottom=True)
        axes.set_xlabel("code")
        axes.grid(alpha=0.3)
    for axes in grid[:, 0]:
        axes.set_ylabel("bitline split at SAE (mV)")
    handles = [plt.Line2D([], [], color=color, label=f"{temp:g} C") for temp, color in TEMPERATURE_COLORS.items()]
    handles += [plt.Line2D([], [], color="black", linestyle=style, label=f"{vdd:g} V") for vdd, style in SUPPLY_STYLES.items()]
    handles += [plt.Line2D([], [], color="black", marker="x", linestyle="", label="transistors at the read code"),
                matplotlib.patches.Patch(color="gold", alpha=0.3, label="the model's code")]
    if least is not None:
        handles.append(plt.Line2D([], [], color="grey", linewidth=2.5, label=f"limit {least:g} mV"))
    for axes in panels[len(trims):]:
        axes.axis("off")
    panels[-1].legend(handles=handles, loc="center", fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


WAVE_GROUPS = [
    ("clock and rows", ["v(clk)", "v(xdut.wl0)", "v(xdut.wl15)"], ["CLK", "WL0", "WL15"]),
    ("sense timing", ["v(xdut.iso)", "v(xdut.sae)"], ["ISO", "SAE"]),
    ("slice 0 bitlines", ["v(xdut.xs0.bl0)", "v(xdut.xs0.blb0)", "v(xdut.xs0.bl3)", "v(xdut.xs0.blb3)"],
     ["BL0", "BLB0", "BL3", "BLB3"]),
    ("outputs", ["v(q0)", "v(q1)", "v(q2)", "v(q3)"], ["Q0", "Q1", "Q2", "Q3"]),
]


def load_wave(path):
    spec = importlib.util.spec_from_file_location("gavsa_wave", ROOT / "benches" / "gavsa_wave.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        wave = module.read_wrdata(need(path, "read waveform"))
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if missing := [name for _, names, _ in WAVE_GROUPS for name in names if name not in wave]:
        raise DatasheetError(f"{shown(path)} lacks {', '.join(missing)}")
    return wave


def plot_wave(wave, path, note):
    time = wave["time"] * 1e9
    figure, panels = plt.subplots(len(WAVE_GROUPS), 1, figsize=(9, 8), sharex=True)
    for axes, (title, names, labels) in zip(panels, WAVE_GROUPS):
        for name, label in zip(names, labels):
            axes.plot(time, wave[name], linewidth=1, label=label)
        axes.set_ylabel("V")
        axes.set_title(title, fontsize=9, loc="left")
        axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
        axes.grid(alpha=0.3)
    panels[-1].set_xlabel("time (ns)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, note)


# the datasheet

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def by_name(rows, name):
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1 or not found[0]["values"]:
        raise DatasheetError(f"row {name} has no figure in the named run")
    return found[0]


def kind_of(source):
    return source.rpartition(", ")[2]


def met(row, value):
    return "met" if margin(value, row["low"], row["high"]) >= 0 else "unmet"


def timing_section(rows, corners, grid, vt_kind, label, vt_label):
    access, pattern, write = (by_name(rows, name) for name in ("access", "pattern", "write"))
    stretch = [row for row in rows if row["name"] == "access_stretch" and row["high"] is not None]

    access_rows = []
    for value in access["values"]:
        corner, conditions = where_conditions(value["where"], corners)
        if corner != "ss":
            raise DatasheetError(f"row access has a value at {value['where']}, outside the ss corner")
        access_rows.append((conditions["temp"], [f"{conditions['vdd']:g} V", f"{conditions['temp']:g} C",
                                                 f"{value['value']:.3f} ns", met(access, value["value"])]))
    access_rows = [cells for _, cells in sorted(access_rows, key=lambda pair: pair[0])]

    periods, pattern_rows = set(), []
    for value in pattern["values"]:
        corner, conditions = where_conditions(value["where"], corners)
        periods.add(conditions.get("period_ns"))
        pattern_rows.append([corner, f"{conditions['vdd']:g} V", f"{conditions['temp']:g} C", f"{value['value']:g} of {pattern['low']:g}"])
    if len(periods) != 1 or None in periods:
        raise DatasheetError(f"row pattern ran at periods {sorted(map(str, periods))}, expected one period_ns")
    if missing := sorted(set(corners) - {row[0] for row in pattern_rows}):
        raise DatasheetError(f"row pattern has no figure at {', '.join(missing)}")
    period = periods.pop()

    write_rows = []
    for value in write["values"]:
        corner, conditions = where_conditions(value["where"], corners)
        write_rows.append([corner, f"{conditions['vdd']:g} V", f"{conditions['temp']:g} C", f"{value['value']:.3f} ns"])

    vt_rows = [[f"{temp:g} C"] + [f"{grid[(vdd, temp)]:.3f} ns" for vdd in VT_SUPPLIES] for temp in VT_TEMPERATURES]
    limits = [(access["high"], "--", f"limit {access['high']:g} ns")]
    limits += [(row["high"], ":", f"stretch {row['high']:g} ns") for row in stretch]
    goal = f" and the dotted line the {stretch[0]['high']:g} ns stretch goal" if stretch else ""

    text = f"""## Timing

A read or write starts at the rising edge of CLK while CE is high. Q of a read is valid one access
time after that edge and is held until the next read. Read access at the slow corner with its trim
code, limit {access['high']:g} ns ({kind_of(access['source'])}, run {label}):

{markdown_table(["supply", "temperature", "access", "status"], access_rows)}
The cycle time is {period:g} ns ({1e3 / period:g} MHz). At that cycle the pattern bench writes a
checkerboard to all 64 words and its inverse to one row, then reads all 64 words back
({kind_of(pattern['source'])}, run {label}):

{markdown_table(["corner", "supply", "temperature", "bits correct"], pattern_rows)}
A write flips the addressed cell in the following time after its wordline rises, limit
{write['high']:g} ns ({kind_of(write['source'])}, run {label}):

{markdown_table(["corner", "supply", "temperature", "cell flip"], write_rows)}
Access over the supply and temperature range was simulated at ss only, with the corner's trim code
({vt_kind}, run {vt_label}):

{markdown_table(["temperature"] + [f"{vdd:g} V" for vdd in VT_SUPPLIES], vt_rows)}
![access against supply and temperature at ss](access_vt.png)

*Read access at ss against VDD at three temperatures, {vt_kind}, run {vt_label}. The dashed line is
the {access['high']:g} ns limit{goal}.*
"""
    return text, limits


def listed(words):
    return ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]


def probe_words(trims, label):
    low = [name for name in trims if name in PROBE_LOW_MV]
    if not low:
        return ""
    trim_sigmas = listed([f"{trims[name]['sigma_o_mv']:.2f}" for name in low])
    bench_sigmas = listed([f"{PROBE_LOW_MV[name]:.2f}" for name in low])
    return f"""
The trim bench takes each sample's offset where the latch differential 80 ps after SAE crosses
zero, which stands in for the trip only where the latch has begun to regenerate by then. At
{listed(low)} the trim bench's offset sigma ({trim_sigmas} mV, run {label}) lies well below
the offset bench's ({bench_sigmas} mV, {PROBE_LOW_RUN}),
so the Cpk and failing dies there are optimistic.
"""


def points_words(trims):
    points = [point for trim in trims.values() for point in trim["points"]]
    supplies = sorted({point["vdd"] for point in points})
    temperatures = sorted({point["temp"] for point in points})
    return f"{listed([f'{vdd:g}' for vdd in supplies])} V at {listed([f'{temp:g}' for temp in temperatures])} C"


def write_datasheet(run, vt_run, out, config_path=CONFIG, pending=PENDING, pincap_run=PINCAP_RUN):
    run, vt_run, out, pincap_run = Path(run), Path(vt_run), Path(out), Path(pincap_run)
    for folder, what in ((run, "run folder"), (vt_run, "access_vt run folder"), (pincap_run, "pincap run folder")):
        if not folder.is_dir():
            raise DatasheetError(f"{what} {shown(folder)} does not exist")
    config = load_config(config_path)
    corners = corner_table(config)
    if "ss" not in corners or "tt" not in corners:
        raise DatasheetError("the sign-off configuration lacks corner ss or tt")
    label, vt_label, pincap_label = run_label(run), run_label(vt_run), run_label(pincap_run)
    rows = spec_rows(run, config, pending)
    results = results_markdown(rows)
    reads = corner_reads(run, corners)
    writes = corner_writes(run, corners)
    holds = corner_holds(run, corners)
    farads, pincap_kind = pin_capacitance(pincap_run, corners)
    trims = load_trim(run, corners)
    grid, vt_kind = access_grid(vt_run, corners)
    wave_folder = run / "spec" / "read" / "ss"
    wave = load_wave(wave_folder / "read_wave.txt")
    wave_kind = netlist_kind([wave_folder], "read bench at ss")
    wave_code = int(printed(wave_folder / "run.log", "trim_code"))
    read_kind = netlist_kind([run / "spec" / "read" / name for name in corners], "read bench at the corners")
    write_kind = netlist_kind([bench_folder(run, "write", name) for name in corners], "write bench at the corners")
    hold_kind = netlist_kind([bench_folder(run, "hold", name) for name in corners], "hold bench at the corners")
    write_supplies = {write["vdd"] for write in writes.values()}
    if len(write_supplies) != 1:
        raise DatasheetError(f"the write bench ran at {sorted(write_supplies)} V, expected one supply at every corner")
    write_vdd = write_supplies.pop()
    tran_kind = netlist_kind([run / "spec" / "trim" / name for name in corners], "trim runs")
    pins = pin_table()
    slice_made = slice_commit()
    energy, split = by_name(rows, "energy"), by_name(rows, "split")
    timing, limits = timing_section(rows, corners, grid, vt_kind, label, vt_label)

    out.mkdir(parents=True, exist_ok=True)
    plot_access(grid, limits, out / "access_vt.png", f"{vt_kind}, run {vt_label}")
    plot_split(trims, split["low"], out / "split_code.png", f"model, crosses from transistors ({tran_kind}), run {label}")
    plot_wave(wave, out / "read_wave.png", f"read bench at ss, code {wave_code}, {wave_kind}, run {label}")

    ss = corners["ss"]
    read_rows = [[read["corner"], f"{read['vdd']:g} V", f"{read['temp']:g} C", read["code"], f"{read['access']:.3f} ns",
                  f"{read['split']:.0f} mV", f"{read['split_sa']:.1f} mV", f"{read['energy']:.3f} pJ",
                  f"{writes[read['corner']]['energy']:.3f} pJ"] for read in reads]
    hold_rows = [[hold["corner"], f"{hold['vdd']:g} V", f"{hold['temp']:g} C", f"{hold['standby']:.2f} uA",
                  f"{hold['idle']:.3f} pJ"] for hold in holds]
    pincap_rows = [[bus, f"{max(farads[pin] for pin in pins):.2f} fF"] for bus, pins in PIN_BUSES.items()]
    tt = corners["tt"]
    optimistic = {name: " (optimistic)" * (name in PROBE_LOW_MV) for name in trims}
    trim_rows = [[name, trim["code"], trim["table_code"], f"{trim['split_mv']:.0f} mV", f"{trim['margin_mv']:.1f} mV",
                  f"{trim['cpk']:.2f}{optimistic[name]}", f"{trim['fail_ppm']:.3g}{optimistic[name]}",
                  f"{trim['split_error_pct']:.1f} %"]
                 for name, trim in trims.items()]
    probe_text = probe_words(trims, label)
    model_rows = [[name, f"{trim['mean_o_mv']:.2f} mV", f"{trim['sigma_o_mv']:.2f} mV", f"{trim['sigma_n_mv']:.2f} mV",
                   f"{trim['sigma_s_rel'] * 100:.1f} %"] for name, trim in trims.items()]
    slice_path = Path(os.path.relpath(SLICE_PNG, out.resolve())).as_posix()

    text = f"""<!-- generated by {GENERATOR} from run {label}; edit the generator, not this file -->
# GAVSA datasheet

GAVSA is a synchronous SRAM macro of 64 words by 4 bits on IHP SG13G2, with its periphery at
transistor level in sg13_lv devices around a logic-rule 6T cell. It runs from 1.08 to 1.32 V and
from -40 to 105 C and makes one access a clock. The high phase of CLK reads or writes, and the low
phase precharges. The replica row's predecode line starts a current-starved delay chain whose
binary-weighted starving devices are set by TRIM[2:0], so the code sets the wordline pulse. The
chain's DONE closes the row first, freezing the bitline split; ISO rises through a rise-only delay
once the latch sense amplifier has caught up with it and cuts the latch off the read lines, and
then SAE fires the latch for a self-timed pulse. An output latch holds Q through writes and
through cycles with CE low.

Figures come from the sign-off run {label} unless a caption names another run. Each figure names
its source. Schematic means every block as its SPICE netlist. Extracted slice means the drawn column
slice's extraction (capacitance only) inside the schematic periphery, with estimated wires between
the blocks. Model means the Python error-budget model.

## Pins

{pins}
Setup and hold are the window in which the pattern bench holds each input valid, at every corner.

The input capacitance is the larger charge into the pin over one rising and one falling edge,
divided by VDD, and the largest over the bits of a bus. Each pin is toggled alone from its bench
driver with the other inputs still, CLK and CE low but for their own turns, at tt,
{tt['vdd']:g} V, {tt['temp']:g} C ({pincap_kind}, run {pincap_label}):

{markdown_table(["pin", "input capacitance"], pincap_rows)}
{timing}
## Read cycle

The read bench reads word 0 (0000), word 63 (1111) and word 0 again, so every Q toggles and the
row changes on every read. WL0 and WL15 are the rows read, and BL0/BLB0 and BL3/BLB3 the two
columns of slice 0 that they use.

![read waveform at ss](read_wave.png)

*Read bench at ss, {ss['vdd']:g} V, {ss['temp']:g} C, code {wave_code}, {wave_kind}, run {label}.*

## Read access, split and energy at each corner

Each corner was simulated at its own supply and temperature with its trim code ({read_kind}, run
{label}). The bitline split is taken at SAE and the latch split at ISO, both the least over the
four slices and the reads of BL0 and BLB3, the two bitlines that the read bench pulls down. The six
inner bitlines couple to the next column's lines, so their bitline and latch splits are smaller,
and no bench here measures them. The energy is drawn from VDD over one whole read cycle, the worst
of three reads. The read bench holds D and WE low while every A bit changes on each read, so the
energy per read is taken with D and WE held. A D input that moves during a read adds the energy
of the input latches that it toggles. The energy per write is the worse of two whole write cycles
on the write bench, which runs every corner at {write_vdd:g} V and the corner's temperature ({write_kind}, run
{label}).

{markdown_table(["corner", "supply", "temperature", "code", "access", "bitline split", "latch split", "energy per read", f"energy per write at {write_vdd:g} V"], read_rows)}
The specification's limit on the energy per read is {energy['high']:g} pJ. The worst read of the
energy row takes {energy['worst']} pJ at {energy['where']} with D and WE held ({status_text(energy)}).

## Standby and idle cycles

With CE low the clock gate holds GCLK low, so no wordline rises, the bitlines stay precharged and
Q holds. The standby current is the mean current from VDD over two cycles with CE low, CLK running
at 200 MHz and every other input still. The input latches stay open while CE is low, so an address
or data input that moves still toggles its latch and the lines it drives. The idle-cycle energy is
drawn from VDD over one cycle with CE low in which every A and D input flips, the worse of the two
directions. Both come from the hold bench at each corner's supply and temperature ({hold_kind},
run {label}):

{markdown_table(["corner", "supply", "temperature", "standby current", "idle-cycle energy"], hold_rows)}
## Trim

The model is evaluated at nine points of the range ({points_words(trims)}).
Split, sense margin and Cpk are the worst of them at the model's code. The sense margin is the
split less the offset, and failures are counted per die of 256 cells. The trim table code is
the code that trim/codes.sp holds, which the benches apply. Every figure in the table is from the
model (run {label}).

{markdown_table(["corner", "model's code", "trim table code", "least split", "least margin", "Cpk", "failing dies (ppm)", "model against the read of word 63 (BLB3)"], trim_rows)}
The model is fitted to a slice read of word 63 and held against it, so its agreement with the
transistors is that of BLB3's read. The six inner bitlines split less than the model.
{probe_text}
The model's inputs at each corner (model, run {label}):

{markdown_table(["corner", "offset mean", "offset sigma", "noise sigma", "split spread at code 7"], model_rows)}
The split spread is the relative spread of 30 column samples' latch split at code 7, simulated
at the corner's own supply and temperature and scaled with the split to the other eight points.
The model moves each sample along its own ramp to the code in question. The relative spread falls
as the code rises, so at a table code below 7 it is larger than this column shows. The Cpk has not
been held against the whole macro's own mismatch reads.

![bitline split against code](split_code.png)

*Bitline split at SAE against the trim code at each corner. Lines are the model at each point,
crosses the transistor read of word 63 (BLB3) at its read code ({tran_kind}). The shaded code is the
model's, and the solid black line is the {split['low']:g} mV limit. Model, run {label}.*

## Results

Every row of the specification table of run {label}. The figure is the worst over the row's
corners and conditions, and "where" is the point at which it occurs. Rows on the project's pending
list are marked pending.

{results}
## Layout

![column slice]({slice_path})

*The drawn column slice (committed in {slice_made}), whose extraction every macro bench simulates.
This is a picture of the layout, not a simulation result.*
"""
    (out / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run.")
    parser.add_argument("run", help="run folder holding spec/table.md and spec/values.csv")
    parser.add_argument("--access-vt", default=str(ROOT / "build" / "access_vt"), help="run folder of make access_vt")
    parser.add_argument("--pincap", default=str(PINCAP_RUN), help="run folder of make pincap")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--results-only", action="store_true", help="print the results table and stop")
    args = parser.parse_args(argv)
    try:
        if args.results_only:
            print(results_table(args.run, args.config, args.pending), end="")
        else:
            write_datasheet(args.run, args.access_vt, args.out, args.config, args.pending, args.pincap)
            print(f"wrote {shown(Path(args.out) / 'datasheet.md')} from run {run_label(Path(args.run))}")
    except DatasheetError as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
