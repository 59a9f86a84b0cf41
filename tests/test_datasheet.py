import importlib.util
import json
import os
import shutil

import pytest

_spec = importlib.util.spec_from_file_location(
    "gen_datasheet", os.path.join(os.path.dirname(__file__), "..", "doc", "gen_datasheet.py"))
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "access"
figure = "read.t_access_ns"
max = 3.5
unit = "ns"
about = "read access, clock edge to data out"

[[spec]]
name = "cpk"
figure = "trim.cpk"
min = 2.0
about = "Cpk of sense margin (model)"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 15
unit = "mV"

[[spec]]
name = "access_stretch"
figure = "read.t_access_ns"
max = 2.5
unit = "ns"
stretch = true

[[spec]]
name = "split_ratio"
figure = "read.split_ratio"
min = 0.8
about = "latch split against bitline split | at ISO"
"""

TABLE = r"""| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read access, clock edge to data out | at most 3.5 | 2.5346 | ns | ss temp=-40 | 2.5311 | 2.5346 | met on the schematic |
| Cpk of sense margin (model) | at least 2 |  |  |  |  |  | not measured |
| offset | at most 15 | 8.6841 | mV | tt, sigma of 30 samples | 8.6841 | 8.6841 | met on the schematic |
| access_stretch | at most 2.5 | 2.5346 | ns | ss temp=-40 | 2.5311 | 2.5346 | missed on the schematic (stretch) |
| latch split against bitline split \| at ISO | at least 0.8 | 0.3899 |  | ss | 0.3899 | 0.4512 | missed on the schematic |
"""

VALUES = """row,where,value,unit,netlist
access,ss temp=-40,2.5346,ns,schematic
access,ss temp=105,2.5311,ns,schematic
offset,"tt, sigma of 30 samples",8.684088366268558,mV,schematic
access_stretch,ss temp=-40,2.5346,ns,schematic
access_stretch,ss temp=105,2.5311,ns,schematic
split_ratio,tt,0.4512,,schematic
split_ratio,ss,0.3899,,schematic
"""

PENDING = """gavsa:spec:cpk          the model is not built yet
gavsa:spec:split_ratio  unmet at every corner
model                   the model is not built
"""

EXPECTED = r"""| row | limit | figure (worst) | where | source | status |
|---|---|---|---|---|---|
| access | <= 3.5 ns | 2.5346 | ss temp=-40 | transistors, extracted slice | met |
| cpk | >= 2 | not measured |  | model | pending |
| offset | <= 15 mV | 8.6841 | tt, sigma of 30 samples | transistors, schematic | met |
| access_stretch | <= 2.5 ns (stretch) | 2.5346 | ss temp=-40 | transistors, extracted slice | unmet, stretch |
| split_ratio | >= 0.8 | 0.3899 | ss | transistors, extracted slice | unmet, pending |
"""


def make_run(root, values=VALUES, table=TABLE):
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "table.md").write_text(table)
    (root / "spec" / "values.csv").write_text(values)
    for bench, folder, text in (("read", "ss_temp_-40", "* The cells of bench read\n* gavsa_slice, extracted by Magic\n"),
                                ("read", "ss", "* The cells of bench read\n* gavsa_slice, extracted by Magic\n"),
                                ("offset", "tt_sample_1", "* The cells of bench offset\n* gavsa_sa\n")):
        (root / "spec" / bench / folder).mkdir(parents=True)
        (root / "spec" / bench / folder / "cells.spice").write_text(text)
    (root / "gavsa.toml").write_text(CONFIG)
    (root / "pending").write_text(PENDING)
    return root


def table_of(run):
    return datasheet.results_table(run, run / "gavsa.toml", run / "pending")


def test_results_table_reproduces_run(tmp_path):
    assert table_of(make_run(tmp_path)) == EXPECTED


def test_results_only_prints_table(tmp_path, capsys):
    run = make_run(tmp_path)
    code = datasheet.main([str(run), "--results-only", "--config", str(run / "gavsa.toml"), "--pending", str(run / "pending")])
    assert code == 0
    assert capsys.readouterr().out == EXPECTED


def test_missing_values_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv does not exist"):
        table_of(run)
    assert datasheet.main([str(run), "--results-only", "--config", str(run / "gavsa.toml"), "--pending", str(run / "pending")]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="table.md does not exist"):
        table_of(run)


@pytest.mark.parametrize("line", [
    "access,ss temp=-40,2.53x,ns,schematic",
    "access,ss temp=-40,2.5346,ns",
    "access,ss temp=-40,nan,ns,schematic",
    "access,,2.5346,ns,schematic",
    "access,ss temp=-40,2.5346,ns,schematic,extra",
])
def test_garbled_values_line_fails(tmp_path, line):
    run = make_run(tmp_path, values=VALUES.replace("access,ss temp=-40,2.5346,ns,schematic", line, 1))
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        table_of(run)


def test_table_disagreeing_with_values_fails(tmp_path):
    run = make_run(tmp_path, values=VALUES.replace("2.5346,ns,schematic\naccess,ss temp=105", "2.6,ns,schematic\naccess,ss temp=105", 1))
    with pytest.raises(datasheet.DatasheetError, match="does not agree"):
        table_of(run)


def test_unknown_table_row_fails(tmp_path):
    run = make_run(tmp_path, table=TABLE.replace("| offset |", "| offset sigma |"))
    with pytest.raises(datasheet.DatasheetError, match="offset sigma"):
        table_of(run)


def test_garbled_table_line_fails(tmp_path):
    run = make_run(tmp_path, table=TABLE + "| access | at most 3.5 |\n")
    with pytest.raises(datasheet.DatasheetError, match="line 8"):
        table_of(run)


def trim_example(corner, code=5):
    point = {"vdd": 1.08, "temp": -40, "S_mv_per_ps": 1.1, "t0_ps": 812.0, "tau_ps": 60.0,
             "split_bl_model_mv": [100.0 + 20 * step for step in range(8)],
             "split_sa_model_mv": [25.0 + 5 * step for step in range(8)],
             "cpk": [0.5 + 0.2 * step for step in range(8)],
             "split_bl_tran_mv": 200.0, "split_sa_tran_mv": 50.0, "read_code": code}
    return {"corner": corner, "process": corner, "table_code": code, "code": code, "codes": list(range(8)),
            "sigma_o_mv": 8.7, "mean_o_mv": -0.4, "sigma_n_mv": 0.5, "sigma_s_rel": 0.12,
            "cpk": 1.6, "fail_ppm": 123.0, "margin_mv": 40.1, "split_mv": 190.0, "split_error_pct": 6.5,
            "points": [dict(json.loads(json.dumps(point)), vdd=vdd, temp=temp) for vdd in (1.08, 1.2, 1.32) for temp in (-40, 27, 105)]}


def write_trim(run, data):
    folder = run / "spec" / "trim" / data["corner"]
    folder.mkdir(parents=True)
    (folder / "trim.json").write_text(json.dumps(data))
    (folder / "cells.spice").write_text("* The cells of bench trim\n* gavsa_slice, extracted by Magic\n")


CORNERS = {"tt": {"process": "tt", "vdd": 1.2, "temp": 27.0}, "ss": {"process": "ss", "vdd": 1.08, "temp": 105.0}}


def test_trim_reads_every_corner(tmp_path):
    write_trim(tmp_path, trim_example("tt", 5))
    write_trim(tmp_path, trim_example("ss", 6))
    trims = datasheet.load_trim(tmp_path, CORNERS)
    assert [trims[name]["code"] for name in CORNERS] == [5, 6]
    assert trims["ss"]["source"] == "extracted slice"


def test_missing_trim_fails(tmp_path):
    write_trim(tmp_path, trim_example("tt"))
    with pytest.raises(datasheet.DatasheetError, match="corner ss.*trim.json does not exist"):
        datasheet.load_trim(tmp_path, CORNERS)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("cpk"),
    lambda data: data.update(fail_ppm="123"),
    lambda data: data.update(code=8),
    lambda data: data["points"].pop(),
    lambda data: data["points"][1].update(temp=-40),
    lambda data: data["points"][3]["split_bl_model_mv"].pop(),
    lambda data: data["points"][0].pop("read_code"),
])
def test_malformed_trim_fails(tmp_path, change):
    data = trim_example("tt")
    change(data)
    write_trim(tmp_path, data)
    write_trim(tmp_path, trim_example("ss"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_trim(tmp_path, CORNERS)


def test_missing_run_fails_whole_datasheet(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.write_datasheet(tmp_path / "none", tmp_path / "none", tmp_path / "out")


def test_access_sweep_needs_every_point(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    for vdd in (1.08, 1.2, 1.32):
        for temp in (-40.0, 27.0, 105.0):
            lines.append(f"access,ss temp={temp} vdd={vdd},2.0,ns,schematic")
            folder = tmp_path / "spec" / "read" / f"ss_temp_{temp}_vdd_{vdd}"
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* gavsa_slice, extracted by Magic\n")
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    grid, kind = datasheet.access_grid(tmp_path, CORNERS)
    assert len(grid) == 9 and kind == "extracted slice"
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no access value"):
        datasheet.access_grid(tmp_path, CORNERS)


def bench_run(root, bench, folder, run_log, post_log, cells="* gavsa_slice, extracted by Magic\n"):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(run_log)
    (path / "post.log").write_text(post_log)
    (path / "cells.spice").write_text(cells)
    return path


def test_writes_and_holds_read_every_corner(tmp_path):
    for name, energy, standby, idle in (("tt", 1.41, 5.12, 0.231), ("ss", 1.02, 3.9, 0.17)):
        bench_run(tmp_path, "write", f"{name}_vdd_1.08", "vdd_v = 1.08\ntrim_code = 6\n", f"e_write_pj = {energy}\n")
        bench_run(tmp_path, "hold", name, f"vdd_v = {CORNERS[name]['vdd']}\n",
                  f"t_wl_sae_ps = 400.0\ni_standby_ua = {standby}\ne_idle_pj = {idle}\n")
    writes = datasheet.corner_writes(tmp_path, CORNERS)
    assert {name: (write["vdd"], write["energy"]) for name, write in writes.items()} == \
        {"tt": (1.08, 1.41), "ss": (1.08, 1.02)}
    holds = datasheet.corner_holds(tmp_path, CORNERS)
    assert [(hold["corner"], hold["vdd"], hold["standby"], hold["idle"]) for hold in holds] == \
        [("tt", 1.2, 5.12, 0.231), ("ss", 1.08, 3.9, 0.17)]
    assert holds[1]["source"] == "extracted slice"


def test_missing_hold_figure_fails(tmp_path):
    bench_run(tmp_path, "hold", "tt", "vdd_v = 1.2\n", "i_standby_ua = 5.1\ne_idle_pj = 0.2\n")
    bench_run(tmp_path, "hold", "ss", "vdd_v = 1.08\n", "i_standby_ua = 3.9\n")
    with pytest.raises(datasheet.DatasheetError, match="e_idle_pj"):
        datasheet.corner_holds(tmp_path, CORNERS)


@pytest.mark.parametrize("post", ["i_standby_ua = 5.1x\ne_idle_pj = 0.2\n",
                                  "i_standby_ua = 5.1\ni_standby_ua = 5.2\ne_idle_pj = 0.2\n"])
def test_garbled_hold_figure_fails(tmp_path, post):
    bench_run(tmp_path, "hold", "tt", "vdd_v = 1.2\n", post)
    bench_run(tmp_path, "hold", "ss", "vdd_v = 1.08\n", "i_standby_ua = 3.9\ne_idle_pj = 0.2\n")
    with pytest.raises(datasheet.DatasheetError, match="i_standby_ua"):
        datasheet.corner_holds(tmp_path, CORNERS)


def test_write_runs_must_be_one_a_corner(tmp_path):
    bench_run(tmp_path, "write", "tt_vdd_1.08", "vdd_v = 1.08\n", "e_write_pj = 1.4\n")
    bench_run(tmp_path, "write", "ss_vdd_1.08", "vdd_v = 1.08\n", "e_write_pj = 1.0\n")
    bench_run(tmp_path, "write", "ss_vdd_1.32", "vdd_v = 1.32\n", "e_write_pj = 1.6\n")
    with pytest.raises(datasheet.DatasheetError, match="2 runs at ss"):
        datasheet.corner_writes(tmp_path, CORNERS)
    shutil.rmtree(tmp_path / "spec" / "write" / "ss_vdd_1.32")
    (tmp_path / "spec" / "write" / "ss_vdd_1.08" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="post.log does not exist"):
        datasheet.corner_writes(tmp_path, CORNERS)


PINCAP_POST = "".join(f"cin_{pin}_ff = {1.5 + index / 10:.3f}\n" for index, pin in enumerate(datasheet.INPUT_PINS))


def test_pin_capacitance_reads_every_pin(tmp_path):
    bench_run(tmp_path, "pincap", "tt", "vdd_v = 1.2\n", PINCAP_POST)
    farads, kind = datasheet.pin_capacitance(tmp_path, CORNERS)
    assert farads["clk"] == 1.5 and farads["a0"] == 1.8 and farads["trim2"] == 3.0
    assert len(farads) == 16 and kind == "extracted slice"


@pytest.mark.parametrize("post", [PINCAP_POST.replace("cin_d2_ff", "cin_d2"),
                                  PINCAP_POST.replace("cin_we_ff = 1.700", "cin_we_ff = -1.700"),
                                  PINCAP_POST.replace("cin_ce_ff = 1.600", "cin_ce_ff = nan")])
def test_pin_capacitance_missing_or_garbled_fails(tmp_path, post):
    bench_run(tmp_path, "pincap", "tt", "vdd_v = 1.2\n", post)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_capacitance(tmp_path, CORNERS)


def test_pin_capacitance_needs_the_tt_run(tmp_path):
    bench_run(tmp_path, "pincap", "ss", "vdd_v = 1.08\n", PINCAP_POST)
    with pytest.raises(datasheet.DatasheetError, match="run at tt is missing"):
        datasheet.pin_capacitance(tmp_path, CORNERS)
    bench_run(tmp_path, "pincap", "tt", "vdd_v = 1.08\n", PINCAP_POST)
    with pytest.raises(datasheet.DatasheetError, match="not at tt"):
        datasheet.pin_capacitance(tmp_path, CORNERS)


def test_pin_buses_hold_every_pin_once():
    assert sorted(pin for pins in datasheet.PIN_BUSES.values() for pin in pins) == sorted(datasheet.INPUT_PINS)


def test_split_and_energy_figures_carry_their_conditions():
    split = {"worst": "139.02", "figure": "read.split_mv"}
    energy = {"worst": "1.9527", "figure": "read.e_read_pj"}
    access = {"worst": "2.46", "figure": "read.t_access_ns"}
    assert datasheet.figure_text(split).startswith("139.02, on BL0 and BLB3")
    assert "D and WE held" in datasheet.figure_text(energy)
    assert datasheet.figure_text(access) == "2.46"
    assert datasheet.figure_text({"worst": "", "figure": "read.split_mv"}) == "not measured"


def test_probe_note_names_only_the_low_corners():
    trims = {name: trim_example(name) for name in ("tt", "ss", "ff", "sf", "fs")}
    trims["ss"]["sigma_o_mv"], trims["sf"]["sigma_o_mv"] = 2.23, 4.56
    text = datasheet.probe_words(trims, "build/run")
    assert "At\nss and sf the trim bench's offset sigma (2.23 and 4.56 mV, run build/run)" in text
    assert "(8.07 and 8.00 mV," in text
    assert datasheet.probe_words({"tt": trims["tt"], "ff": trims["ff"]}, "build/run") == ""
