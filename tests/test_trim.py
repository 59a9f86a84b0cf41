import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import batch  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=trap reltol=1e-4 noopiter klu
.temp 105
.param vdd=1.08
.param corner_index=1
"""


def test_header_swaps_every_mos_section():
    text = spice.header(HEADER, 1.2, -40, mismatch=True, seed=7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".temp -40\n" in text and ".param vdd=1.2\n" in text
    assert "seed=7" in text and "seed=1" not in text
    assert ".param corner_index=1" in text


def test_header_nominal_and_without_klu():
    text = spice.header(HEADER, 1.08, 105, klu=False)
    assert "mos_ss_mismatch" not in text
    assert " klu" not in text and "reltol=1e-4" in text


def test_header_without_mos_section_fails():
    with pytest.raises(RuntimeError):
        spice.header(HEADER.replace("cornerMOS", "cornerXYZ"), 1.2, 27, mismatch=True)


# offset search records: (bitline split, probe differential, latch split, ISO time)

def line(trip_dv, gain=3.0, latch=0.35):
    return lambda dv: (dv, gain * (dv - trip_dv), latch * dv, 1e-9)


def test_search_finds_a_known_trip_either_sign():
    for trip_dv in (0.031, -0.047):
        probe = line(trip_dv)
        record = [probe(0.0)]
        for _ in range(2):
            record.append(probe(batch.next_split(record)))
        assert batch.trip(record) == pytest.approx(0.35 * trip_dv, abs=1e-6)


def test_search_steps_against_the_lean():
    assert batch.next_split([line(0.02)(0.0)]) == pytest.approx(batch.DV_START)
    assert batch.next_split([line(-0.02)(0.0)]) == pytest.approx(-batch.DV_START)


def test_trip_needs_a_run_near_it():
    probe = line(0.2)
    with pytest.raises(RuntimeError):
        batch.trip([probe(0.0), probe(0.02)])


def test_secant_of_equal_probes_fails():
    with pytest.raises(RuntimeError):
        batch.secant((0.0, 0.01, 0.0, 0.0), (0.02, 0.01, 0.007, 0.0), 0)


# operating point of one run as the next run's start

DECK = """GAVSA test deck
.option method=trap reltol=1e-4 noopiter klu seed=3
V1 a 0 1
.control
tran 10p 1n
.endc
.end
"""


def test_guess_sets_nodeset_and_drops_noopiter():
    text = spice.with_guess(DECK, {"v(a)": 1.0, "v(x1.q)": 0.25})
    lines = text.splitlines()
    assert lines[1] == ".option method=trap reltol=1e-4 klu seed=3"
    assert lines.index(".nodeset v(a)=1 v(x1.q)=0.25") == lines.index(".control") - 1


def test_no_guess_leaves_the_deck():
    assert spice.with_guess(DECK, None) == DECK


def test_guess_without_control_fails():
    with pytest.raises(RuntimeError):
        spice.with_guess(DECK.replace(".control", "*"), {"v(a)": 1.0})


def write_raw(path, names, points, binary=True):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:" if binary else "Values:")
    data = np.array(points, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_operating_point_is_the_first_point(tmp_path):
    names = ["time", "v(a)", "v(x1.q)", "v(n.x1.xm1.nsg13_lv_nmos#gp)", "i(v1)"]
    write_raw(tmp_path / "run.raw", names, [[0.0, 1.2, 0.3, 0.5, -1e-6], [1e-12, 1.1, 0.4, 0.6, -2e-6]])
    assert spice.operating_point(tmp_path / "run.raw") == {"v(a)": 1.2, "v(x1.q)": 0.3}


def test_operating_point_garbled_fails(tmp_path):
    names = ["time", "v(a)", "v(b)"]
    write_raw(tmp_path / "short.raw", names, [[0.0, 1.2]])
    write_raw(tmp_path / "ascii.raw", names, [[0.0, 1.2, 0.3]], binary=False)
    (tmp_path / "empty.raw").write_bytes(b"")
    for name in ("short.raw", "ascii.raw", "empty.raw", "missing.raw"):
        with pytest.raises((RuntimeError, OSError)):
            spice.operating_point(tmp_path / name)


def test_failure_lets_only_the_deck_stop_through():
    stopped = ("2 : condition met: stop  when v(sae7) > 1.08 when v(q) > 1.08\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    assert spice.failure(stopped) is None
    assert spice.failure("doAnalyses: Too many iterations without convergence\n") == "doAnalyses:"
    assert spice.failure(stopped + "doAnalyses: Timestep too small\n") is not None
    assert spice.failure("Error: no such vector v(q)\n") == "Error:"


def test_read_batch_ends_after_every_sae():
    read = batch.body(3, [0.0] * 3, True, 2e-9)
    assert "stop when v(x1.sae) > $&half_c when v(x2.sae) > $&half_c when v(x3.sae) > $&half_c" in read
    assert "stop when v(x1.sae) < $&half_c when v(x2.sae) < $&half_c when v(x3.sae) < $&half_c" in read
    assert read.index("tran 10p") < read.index("delete all") < read.index("resume")
    assert "write batch.raw" not in read and "save all" not in read
    offset = batch.body(3, [0.0] * 3, False, 2e-9)
    assert "stop " not in offset and "resume" not in offset
    assert "save all" in batch.body(3, [0.0] * 3, True, 2e-9, keep_op=True)


def point(split, cpk):
    return {"split_bl_model": [split, split + 0.02], "cpk": [cpk, cpk + 1.0]}


def test_setting_point_either_order():
    short_split, low_cpk = point(0.100, 3.0), point(0.130, 2.1)
    assert trim.setting_point([short_split, low_cpk], 1) == 0
    assert trim.setting_point([low_cpk, short_split], 1) == 1
    # at code 0 there is no code below: the least headroom at code 0 itself
    assert trim.setting_point([point(0.2, 2.2), point(0.2, 4.0)], 0) == 0
    assert trim.setting_point([point(0.2, 4.0), point(0.2, 2.2)], 0) == 1


# the search's reads, on synthetic slice reads

def synthetic_read(calls, table):
    def read_point(head, netlist, folder, vdd, temp, code=None, guess=None):
        read_code = table if code is None else code
        calls.append((vdd, temp, read_code, guess is not None))
        slope = 1e9 * vdd / 1.2 * (1.0 - 1e-3 * temp)
        t_close = [100e-12 + 20e-12 * c for c in trim.CODES]
        point = {"vdd": vdd, "temp": temp, "slope": slope, "t0": 0.0, "tau": 50e-12, "ratio": 0.5,
                 "tail": 0.0, "settled_fit": 0.1, "t_wl_fall": t_close[read_code], "t_close": t_close,
                 "t_iso": [t + 100e-12 for t in t_close], "t_sae": [t + 200e-12 for t in t_close],
                 "read_code": read_code, "table_code": table, "table_bits_ok": True,
                 "op": {"v(a)": vdd}}
        modelled = trim.model([dict(point)], 0.0, 5e-3, 1e-3, *SPREAD)[0]
        point.update(split_close_tran=0.1, split_sae_tran=1.01 * modelled["split_bl_model"][read_code],
                     split_iso_tran=0.98 * modelled["split_sa_model"][read_code])
        return point
    return read_point


SPREAD = (list(np.linspace(0.10, 0.12, 30)), list(np.linspace(0.20, 0.22, 30)))


def run_search(monkeypatch, tmp_path, table):
    (tmp_path / "header.spice").write_text(HEADER)
    for name, value in (("HEADER", str(tmp_path / "header.spice")), ("NETLIST", "cells.spice"),
                        ("DIR", str(tmp_path)), ("CORNER", "ss"), ("VDD", "1.08"), ("TEMP", "105")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    offsets = list(np.linspace(-0.01, 0.012, 30))
    monkeypatch.setattr(batch, "column_split", lambda *a, **k: (SPREAD[0] if a[4] == 3 else SPREAD[1],
                                                                [1e-10] * 30, 1e-9, 0, {"v(a)": 1.0}))
    monkeypatch.setattr(batch, "offsets", lambda *a, **k: offsets)
    monkeypatch.setattr(trim, "noise", lambda *a: 1e-3)
    calls = []
    monkeypatch.setattr(trim, "read_point", synthetic_read(calls, table))
    assert trim.main() == 0
    return calls, json.loads((tmp_path / "trim.json").read_text())


def test_table_code_is_checked_once_below_at_the_setting_point(monkeypatch, tmp_path, capsys):
    calls, out = run_search(monkeypatch, tmp_path, table=4)
    assert out["code"] == 4 and out["table_ok"] == 1 and out["check_code"] == 3
    # the slowest ramp, at 1.08 V and 105 C, is the point that sets the code
    assert [c for c in calls if c[2] != 4] == [(1.08, 105, 3, True)]
    assert len([c for c in calls if c[2] == 4]) == 9
    assert out["split_error_pct"] == pytest.approx(100 / 101)
    assert out["latch_error_pct"] == pytest.approx(200 / 98)
    assert "split_error_pct = 0.99" in capsys.readouterr().out


def test_code_away_from_the_table_is_read_at_every_point(monkeypatch, tmp_path):
    calls, out = run_search(monkeypatch, tmp_path, table=0)
    assert out["code"] == 4 and out["table_ok"] == 0 and out["check_code"] == 4
    assert sorted(c[:2] for c in calls if c[2] == 4) == sorted(c[:2] for c in calls if c[2] == 0)
    assert len(calls) == 18 and all(c[3] for c in calls if c[2] == 4)
