"""Tests of layout/rules.py on small layouts drawn here, each with its answer worked out beside it."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("slice_rules", RULES)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

ACTIV, CONT, PSD, NWELL, METAL1, METAL2 = (1, 0), (6, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(tmp_path, shapes, name="case.gds"):
    """shapes: {(layer, datatype): [(x1, y1, x2, y2) in um]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


def tie(x, y):
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)],
            CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def test_lu_b_known_distance(tmp_path):
    # tie spans x 0..1; the N+ area's far corner (18, 0.5) lies 17 um from the tie's right edge
    case = merge(tie(0, 0), {ACTIV: [(16, 0, 18, 1)]})
    found = figures(write(tmp_path, case))
    assert found["lu_b_worst_um"] == pytest.approx(17.0, abs=0.03)
    assert found["lu_b_far_areas"] == 0


@pytest.mark.parametrize("near, far", [((5, 0, 6, 1), (30, 0, 31, 1)), ((30, 0, 31, 1), (5, 0, 6, 1))])
def test_lu_b_takes_the_farthest_area_in_either_order(tmp_path, near, far):
    # 31 - 1 = 30 um for the far area, 5 um for the near one, whichever is drawn first
    case = merge(tie(0, 0), {ACTIV: [near, far]})
    found = figures(write(tmp_path, case))
    assert found["lu_b_worst_um"] == pytest.approx(30.0, abs=0.03)
    assert found["lu_b_far_areas"] == 1


def test_lu_b_ignores_n_plus_in_a_well_and_uncontacted_ties(tmp_path):
    # the tie without a contact does not count, so the area is 40 um from the contacted one
    case = merge(tie(0, 0), {ACTIV: [(40, 0, 41, 1), (60, 0, 61, 1), (39, 3, 40, 4)],
                              NWELL: [(59, -1, 62, 2)], PSD: [(38.9, 2.9, 40.1, 4.1)]})
    found = figures(write(tmp_path, case))
    assert found["lu_b_worst_um"] == pytest.approx(40.0, abs=0.03)
    assert found["lu_b_ties"] == 1


def test_lu_b_measures_inside_a_large_area(tmp_path):
    # ties 0.5 um off the middle of each side of a 30 um square: the corners are 14.51 um from two
    # of them, the centre 15.5 um from all four, so only a point inside the area finds the worst
    case = merge(tie(-1.5, 14.5), tie(30.5, 14.5), tie(14.5, -1.5), tie(14.5, 30.5), {ACTIV: [(0, 0, 30, 30)]})
    found = figures(write(tmp_path, case))
    assert found["lu_b_worst_um"] == pytest.approx(15.5, abs=0.03)


@pytest.mark.parametrize("layer, wide, gap, expected", [
    (METAL1, 0.5, 0.20, 1),   # M1 beside a 0.5 um line: 0.20 < 0.22
    (METAL1, 0.5, 0.22, 0),
    (METAL1, 0.3, 0.20, 0),   # 0.3 um is not wider than 0.3 um
    (METAL2, 0.5, 0.22, 1),   # M2: 0.22 < 0.24 beside a line wider than 0.39 um
    (METAL2, 0.39, 0.22, 0),
])
def test_wide_line_space(tmp_path, layer, wide, gap, expected):
    # a wide line and a 0.2 um line side by side over a 3 um run
    case = {layer: [(0, 0, 3, wide), (0, wide + gap, 3, wide + gap + 0.2)]}
    found = figures(write(tmp_path, case))
    assert found["wide_space_violations"] == expected


def test_wide_line_space_needs_a_run_above_one_um(tmp_path):
    case = {METAL1: [(0, 0, 3, 0.5), (1, 0.7, 1.9, 0.9)]}
    assert figures(write(tmp_path, case))["wide_space_violations"] == 0
    case = {METAL1: [(0, 0, 3, 0.5), (1, 0.7, 2.2, 0.9)]}
    assert figures(write(tmp_path, case))["wide_space_violations"] == 1


def test_very_wide_lines_need_0_6_um(tmp_path):
    # 12 um wide lines 0.5 um apart over 12 um: only the 0.6 um rule is broken
    case = {METAL2: [(0, 0, 12, 12), (0, 12.5, 12, 24.5)]}
    assert figures(write(tmp_path, case))["wide_space_violations"] == 1


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(RULES), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
