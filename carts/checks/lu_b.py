import sys

import klayout.db as kdb
import numpy as np

from ..kit import drc_rules
from ..model import CartsError
from . import command
from .command import count
from .layers import N_PLUS_DEVICES, cell_summary, devices_below, layer_numbers, read_gds, regions_by_cell

LAYERS = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "cont_drw", "metal1_drw")

# Stop the search once every part of the N+ Activ is known to within one database unit, so a distance within
# 1 nm above the limit counts as on it.
TOLERANCE = 1.0

# points and tie edges in one distance block
BLOCK = 4_000_000

# Each round halves a box on one side, so 80 rounds take a box of a metre down to a nanometre. Fail a search
# that needs more rounds or boxes, since it has gone wrong.
ROUNDS = 80
BOXES = 1_000_000


def layers():
    return layer_numbers(LAYERS)


def limit():
    return drc_rules(["LU_b"])["LU_b"]


def substrate(regions):
    """N+ Activ and the ties outside NWell, as the kit's DRC deck derives nactiv, pactiv and pwell. A tie is a
    P+ region that holds a contact under Metal1."""
    outside = regions["nwell_drw"] + regions["pwell_block"]
    n_plus = (regions["activ_drw"] - (regions["psd_drw"] + regions["nsd_block"]) - outside).merged()
    p_plus = ((regions["activ_drw"] & regions["psd_drw"]) - outside).merged()
    contacted = regions["cont_drw"] & regions["metal1_drw"] & p_plus
    return n_plus, p_plus.interacting(contacted)


def edge_table(region):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in region.edges().each()], dtype=float)


def gaps(x, y, edges):
    """Distance from each point (a column) to each edge (a row of the table)."""
    start_x, start_y = edges[:, 0], edges[:, 1]
    along_x, along_y = edges[:, 2] - start_x, edges[:, 3] - start_y
    length = along_x * along_x + along_y * along_y
    length[length == 0] = 1.0
    share = np.clip(((x - start_x) * along_x + (y - start_y) * along_y) / length, 0.0, 1.0)
    return np.hypot(start_x + share * along_x - x, start_y + share * along_y - y)


def nearest(points, edges):
    """Distance from each point to the nearest edge, and the index of that edge."""
    distance = np.empty(len(points))
    index = np.empty(len(points), dtype=int)
    step = max(1, BLOCK // len(edges))
    for first in range(0, len(points), step):
        gap = gaps(points[first:first + step, 0:1], points[first:first + step, 1:2], edges)
        index[first:first + step] = gap.argmin(axis=1)
        distance[first:first + step] = gap[np.arange(len(gap)), index[first:first + step]]
    return distance, index


def bounds(boxes, edges):
    """Distance of each box corner from the nearest edge, and an upper bound of it over the whole box.

    The distance to one edge is convex, so over a box it is greatest at a corner, and the least of these
    corner maxima over all edges bounds the distance to the nearest edge anywhere in the box."""
    corners = np.empty((len(boxes), 4))
    upper = np.empty(len(boxes))
    step = max(1, BLOCK // (4 * len(edges)))
    for first in range(0, len(boxes), step):
        part = boxes[first:first + step]
        each = [gaps(part[:, x:x + 1], part[:, y:y + 1], edges) for x, y in ((0, 1), (2, 1), (0, 3), (2, 3))]
        corners[first:first + step] = np.column_stack([gap.min(axis=1) for gap in each])
        upper[first:first + step] = np.maximum.reduce(each).min(axis=1)
    return corners, upper


def foot(point, edge):
    start = edge[:2]
    along = edge[2:] - start
    length = float(along @ along) or 1.0
    return start + np.clip(float((point - start) @ along) / length, 0.0, 1.0) * along


def raise_best(best, places, points, owners, values):
    # greatest value of each owner
    order = np.lexsort((values, owners))
    last = np.ones(len(order), dtype=bool)
    last[:-1] = owners[order][1:] != owners[order][:-1]
    top = order[last]
    better = top[values[top] > best[owners[top]]]
    best[owners[better]] = values[better]
    places[owners[better]] = points[better]


def farthest(polygons, edges):
    """Greatest distance of each polygon from the edges, and the point where it lies. Boxes of N+ Activ are
    split until none can hold a point farther from the nearest tie than the greatest distance found at a
    corner in its region."""

    # boxes of each polygon
    boxes = []
    owners = []
    for number, polygon in enumerate(polygons):
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
            owners.append(number)
    boxes = np.array(boxes, dtype=float).reshape(-1, 4)
    owners = np.array(owners, dtype=int)
    best = np.full(len(polygons), -1.0)
    places = np.zeros((len(polygons), 2))

    # split until settled
    for _ in range(ROUNDS):
        if not len(boxes):
            return best, places
        if len(boxes) > BOXES:
            break
        corners, upper = bounds(boxes, edges)
        for column, (x, y) in enumerate(((0, 1), (2, 1), (0, 3), (2, 3))):
            raise_best(best, places, boxes[:, [x, y]], owners, corners[:, column])
        keep = upper > best[owners] + TOLERANCE
        boxes, owners = split(boxes[keep]), np.tile(owners[keep], 2)
    raise CartsError(f"the LU.b search did not settle, {len(boxes)} boxes were still open")


def split(boxes):
    wide = boxes[:, 2] - boxes[:, 0] >= boxes[:, 3] - boxes[:, 1]
    middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
    middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
    low = boxes.copy()
    high = boxes.copy()
    low[wide, 2] = middle_x[wide]
    high[wide, 0] = middle_x[wide]
    low[~wide, 3] = middle_y[~wide]
    high[~wide, 1] = middle_y[~wide]
    return np.concatenate([low, high])


def owner_cell(layout, cell, layer, point):
    """Name of the cell whose Activ shape holds the point, for the report."""
    index = layout.find_layer(*layer)
    x, y = round(point[0]), round(point[1])
    probe = kdb.Box(x - 1, y - 1, x + 1, y + 1)
    shapes = kdb.RecursiveShapeIterator(layout, cell, index, probe)
    names = set()
    while not shapes.at_end():
        names.add(shapes.cell().name)
        shapes.next()
    return ", ".join(sorted(names)) or "?"


def micron(value, dbu):
    return round(float(value) * dbu, 4)


def judge_cell(layout, cell, numbers, rule):
    regions, counts = regions_by_cell(layout, cell, numbers)
    n_plus, ties = substrate(regions)
    polygons = list(n_plus.each())
    dbu = layout.dbu
    result = {"cell": cell.name, "limit_um": rule * 1e-3, "regions": len(polygons), "ties": ties.count(),
              "greatest_um": None, "margin_um": None, "violations": [], "shapes": counts, "problems": []}

    # devices without N+ Activ
    devices = devices_below(layout, cell, N_PLUS_DEVICES)
    if devices and not polygons:
        result["problems"].append(f"{count(devices, 'nMOS or npn device yields', 'nMOS or npn devices yield')} "
                                  "no N+ Activ outside NWell")

    # slanted N+ Activ
    crooked = [polygon for polygon in polygons if not polygon.is_rectilinear()]
    if crooked:
        box = crooked[0].bbox()
        result["problems"].append(f"N+ Activ at ({micron(box.left, dbu):g}, {micron(box.bottom, dbu):g}) um "
                                  "is not Manhattan and is not measured")

    # no tie
    if polygons and ties.is_empty():
        result["problems"].append("no contacted substrate tie, so no N+ Activ is within reach of one")
    if not polygons or ties.is_empty() or crooked:
        result["pass"] = not result["problems"]
        return result

    # farthest point and its tie
    edges = edge_table(ties)
    best, places = farthest(polygons, edges)
    worst = int(np.argmax(best))
    point = places[worst]
    _, index = nearest(point[None, :], edges)
    tie = foot(point, edges[index[0]])
    limit_dbu = rule * 1e-3 / dbu
    result.update({
        "greatest_um": micron(best[worst], dbu), "x_um": micron(point[0], dbu), "y_um": micron(point[1], dbu),
        "in": owner_cell(layout, cell, numbers["activ_drw"], point),
        "tie_x_um": micron(tie[0], dbu), "tie_y_um": micron(tie[1], dbu),
        "margin_um": micron(limit_dbu - best[worst], dbu)})

    # regions beyond the limit
    for number in np.argsort(-best, kind="stable"):
        if best[number] <= limit_dbu:
            break
        where = places[number]
        result["violations"].append({"distance_um": micron(best[number], dbu), "x_um": micron(where[0], dbu),
                                     "y_um": micron(where[1], dbu),
                                     "in": owner_cell(layout, cell, numbers["activ_drw"], where)})
    result["pass"] = not result["violations"] and not result["problems"]
    return result


def judge_file(path):
    layout = read_gds(path)
    numbers = layers()
    rule = limit()
    judged = [judge_cell(layout, cell, numbers, rule) for cell in layout.top_cells()]
    return command.file_result(path, layout, judged)


def report(result):
    lines = []
    for cell in result["cells"]:
        name = cell["cell"]
        limit_um = f"{cell['limit_um']:g} um"
        found = f"{count(cell['regions'], 'N+ region', 'N+ regions')}, {count(cell['ties'], 'tie', 'ties')}"

        # greatest distance
        if cell["greatest_um"] is None:
            lines.append(f"LU.b: {name}, {found}, nothing measured")
        else:
            lines.append(f"LU.b: {name}, {found}, greatest distance {cell['greatest_um']:.3f} um at "
                         f"({cell['x_um']:.3f}, {cell['y_um']:.3f}) um in {cell['in']}, nearest tie at "
                         f"({cell['tie_x_um']:.3f}, {cell['tie_y_um']:.3f}) um, margin {cell['margin_um']:.3f} um "
                         f"to {limit_um}")

        # shapes, problems and violations
        lines.append(f"  {name} shapes judged: {cell_summary(cell['shapes'])}")
        lines += [f"{name}: {problem}" for problem in cell["problems"]]
        lines += [f"{name}: N+ Activ at ({miss['x_um']:.3f}, {miss['y_um']:.3f}) um in {miss['in']} lies "
                  f"{miss['distance_um']:.3f} um from the nearest substrate tie, beyond {limit_um}"
                  for miss in cell["violations"]]
    return lines


def main(argv=None):
    return command.main("LU.b", "carts.checks.lu_b", judge_file, report, argv)


if __name__ == "__main__":
    sys.exit(main())
