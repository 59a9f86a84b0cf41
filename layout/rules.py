#!/usr/bin/env python3
"""Two SG13G2 layout rules measured on a GDS: substrate-tie distance (LU.b) and wide-line spaces.

Usage: rules.py LAYOUT.gds [TOP] [--netlist EXTRACTED.spice]. Prints `name = value` lines and exits
non-zero when an input can't be read. With a netlist it also counts that netlist's transistors beside
the layout's gates, to show that both are the same drawing.
"""
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
LU_B_UM = 20.0
STEP_UM = 0.05

# layer, line width above which the wide space applies, wide space, run, then the same for very wide lines
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 0.22, 1.0, 10.0, 0.60, 10.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0, 10.0, 0.60, 10.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0, 10.0, 0.60, 10.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0, 10.0, 0.60, 10.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0, 10.0, 0.60, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0, None, None, None),
]


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"can't read {path}: {problem}") from problem
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample_points(polygons, dbu):
    """Boundary points every STEP_UM and an interior grid of the same pitch, in um, with each point's polygon."""
    points, owners = [], []
    for number, polygon in enumerate(polygons.each()):
        for edge in polygon.each_edge():
            count = max(1, math.ceil(edge.length() * dbu / STEP_UM))
            for k in range(count + 1):
                points.append(((edge.p1.x + (edge.p2.x - edge.p1.x) * k / count) * dbu,
                               (edge.p1.y + (edge.p2.y - edge.p1.y) * k / count) * dbu))
                owners.append(number)
        box, step = polygon.bbox(), max(1, round(STEP_UM / dbu))
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x * dbu, y * dbu))
                    owners.append(number)
    return np.array(points, dtype=float).reshape(-1, 2), np.array(owners, dtype=int)


def distance_to(points, shapes, dbu):
    """Euclidean distance from each point to the nearest edge of shapes; the points lie outside them."""
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in shapes.edges().each()], dtype=float) * dbu
    best = np.full(len(points), np.inf)
    for start in range(0, len(edges), 256):
        chunk = edges[start:start + 256]
        a, span = chunk[:, :2], chunk[:, 2:] - chunk[:, :2]
        length2 = np.maximum((span ** 2).sum(axis=1), 1e-12)
        rel = points[:, None, :] - a[None]
        t = np.clip((rel * span[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        gap = rel - t[..., None] * span[None]
        best = np.minimum(best, np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return best


def lu_b(layout, cell):
    """Worst distance from any N+ area outside an n-well to a contacted substrate tie, in um."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    if nplus.is_empty():
        return figures | {"lu_b_worst_um": 0.0, "lu_b_far_areas": 0}
    if ties.is_empty():
        return figures | {"lu_b_worst_um": 1e6, "lu_b_far_areas": nplus.count()}
    points, owners = sample_points(nplus, dbu)
    distances = distance_to(points, ties, dbu)
    figures["lu_b_worst_um"] = round(float(distances.max()), 3)
    figures["lu_b_far_areas"] = len(set(owners[distances > LU_B_UM].tolist()))
    return figures


def wide_space(shapes, dbu, width, space, run):
    """Edge pairs closer than space, over a parallel run above run, where one side is a line wider than width."""
    if shapes.is_empty():
        return 0
    half = round(width / 2 / dbu) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    pairs = shapes.space_check(round(space / dbu), metrics=db.Region.Projection, min_projection=round(run / dbu) + 1)
    count = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() * dbu > run:
                count += 1
                break
    return count


def wide_lines(layout, cell):
    figures, total = {}, 0
    for name, layer, width, space, run, very_width, very_space, very_run in WIDE_RULES:
        shapes = region(layout, cell, layer)
        count = wide_space(shapes, layout.dbu, width, space, run)
        if very_width is not None:
            count += wide_space(shapes, layout.dbu, very_width, very_space, very_run)
        figures[f"wide_space_{name}"] = count
        total += count
    figures["wide_space_violations"] = total
    return figures


def transistors(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no netlist at {path}")
    return len(re.findall(r"(?im)^\s*[xm]\S*\s.*\bsg13_[lh]v_[np]mos\b", path.read_text()))


def main(argv):
    args = list(argv[1:])
    netlist = None
    if "--netlist" in args:
        at = args.index("--netlist")
        netlist = args[at + 1] if at + 1 < len(args) else ""
        del args[at:at + 2]
    if len(args) not in (1, 2):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        layout, cell = load(args[0], args[1] if len(args) == 2 else None)
        figures = {}
        if netlist is not None:
            gates = (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).count()
            found = transistors(netlist)
            figures = {"layout_gates": gates, "netlist_transistors": found, "netlist_agrees": int(found == gates)}
    except LayoutError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    figures |= lu_b(layout, cell) | wide_lines(layout, cell)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
