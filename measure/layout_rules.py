"""Latch-up tie distance and wide-metal spacing, measured on a GDS file."""

import argparse
import math
import sys

import numpy as np
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)

TIE_DISTANCE_UM = 20.0
SAMPLE_UM = 0.1

# layer, width above which a line is wide, run above which the space applies, space
WIDE_RULES = {
    "Metal1": [((8, 0), 0.30, 1.0, 0.22), ((8, 0), 10.0, 10.0, 0.60)],
    "Metal2": [((10, 0), 0.39, 1.0, 0.24), ((10, 0), 10.0, 10.0, 0.60)],
    "Metal3": [((30, 0), 0.39, 1.0, 0.24), ((30, 0), 10.0, 10.0, 0.60)],
    "Metal4": [((50, 0), 0.39, 1.0, 0.24), ((50, 0), 10.0, 10.0, 0.60)],
    "Metal5": [((67, 0), 0.39, 1.0, 0.24), ((67, 0), 10.0, 10.0, 0.60)],
    "TopMetal2": [((134, 0), 5.0, 50.0, 5.0)],
}


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: cannot read ({error})") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def rectangles(reg):
    boxes = []
    for polygon in reg.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LayoutError("non-Manhattan shape")
            boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float).reshape(-1, 4)


def sample_points(boxes, step):
    points = []
    for left, bottom, right, top in boxes:
        xs = np.append(np.arange(left, right, step), right)
        ys = np.append(np.arange(bottom, top, step), top)
        grid_x, grid_y = np.meshgrid(xs, ys)
        points.append(np.column_stack([grid_x.ravel(), grid_y.ravel()]))
    if not points:
        return np.zeros((0, 2))
    return np.vstack(points)


def distance_to_boxes(points, boxes):
    best = np.full(len(points), np.inf)
    for left, bottom, right, top in boxes:
        dx = np.maximum(np.maximum(left - points[:, 0], 0), points[:, 0] - right)
        dy = np.maximum(np.maximum(bottom - points[:, 1], 0), points[:, 1] - top)
        best = np.minimum(best, np.hypot(dx, dy))
    return best


def tie_distance(layout, cell):
    """Largest distance from N+ active outside NWell to a contacted p+ tie outside NWell (um),
    and the number of N+ areas with a part beyond the limit."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = activ - psd - nwell
    ties = rectangles(((activ & psd) - nwell).interacting(cont))
    worst, far = 0.0, 0
    for polygon in nplus.each_merged():
        if len(ties) == 0:
            return math.inf, nplus.count()
        points = sample_points(rectangles(db.Region(polygon)), SAMPLE_UM / layout.dbu)
        distance = distance_to_boxes(points, ties).max() * layout.dbu
        worst = max(worst, float(distance))
        far += distance > TIE_DISTANCE_UM
    return worst, far


def edge_array(reg):
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in reg.edges() if e.dx() == 0 or e.dy() == 0]
    return np.array(rows, dtype=np.int64).reshape(-1, 4)


def facing_spaces(reg, wide, space, run):
    """Gaps under `space` between an edge of the wide part and a facing edge of the layer.

    Edges run with the inside on their right, so two edges face each other across a gap when
    they are antiparallel and each lies on the other's outer side.
    """
    found = []
    edges = edge_array(reg)
    for x1, y1, x2, y2 in edge_array(wide):
        dx, dy = x2 - x1, y2 - y1
        anti = edges[:, 2] - edges[:, 0] == 0 if dx == 0 else edges[:, 3] - edges[:, 1] == 0
        anti &= (edges[:, 2] - edges[:, 0]) * dx + (edges[:, 3] - edges[:, 1]) * dy < 0
        if dy == 0:
            gap = (edges[:, 1] - y1) * np.sign(dx)
            low = np.maximum(min(x1, x2), np.minimum(edges[:, 0], edges[:, 2]))
            high = np.minimum(max(x1, x2), np.maximum(edges[:, 0], edges[:, 2]))
        else:
            gap = (edges[:, 0] - x1) * -np.sign(dy)
            low = np.maximum(min(y1, y2), np.minimum(edges[:, 1], edges[:, 3]))
            high = np.minimum(max(y1, y2), np.maximum(edges[:, 1], edges[:, 3]))
        hits = np.nonzero(anti & (gap > 0) & (gap < space) & (high - low > run))[0]
        for index in hits:
            if dy == 0:
                y_low, y_high = sorted((y1, edges[index, 1]))
                between = db.Box(int(low[index]), int(y_low), int(high[index]), int(y_high))
            else:
                x_low, x_high = sorted((x1, edges[index, 0]))
                between = db.Box(int(x_low), int(low[index]), int(x_high), int(high[index]))
            if (db.Region(between) & reg).area() == 0:
                found.append((int(gap[index]), int(high[index] - low[index])))
    return found


def wide_spacing(layout, cell):
    """Count of wide-line spacing violations and the smallest such space, per layer."""
    dbu = layout.dbu
    report = {}
    for name, rules in WIDE_RULES.items():
        count, smallest = 0, math.inf
        for layer, width, run, space in rules:
            reg = region(layout, cell, layer)
            if reg.is_empty():
                continue
            half = int(round(width / 2 / dbu))
            wide = reg.sized(-half).sized(half) & reg
            if wide.is_empty():
                continue
            spaces = facing_spaces(reg, wide, int(round(space / dbu)), int(round(run / dbu)))
            count += len(spaces)
            for gap, _ in spaces:
                smallest = min(smallest, gap * dbu)
        report[name] = (count, smallest)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        worst, far = tie_distance(layout, cell)
        spacing = wide_spacing(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_violations = {far}")
    total = 0
    for name, (count, smallest) in spacing.items():
        total += count
        if count:
            print(f"wide_space_{name}: {count} below the rule, smallest {smallest:.3f} um")
    print(f"wide_space_violations = {total}")
    return 1 if far or total else 0


if __name__ == "__main__":
    sys.exit(main())
