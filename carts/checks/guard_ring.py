import re
import sys

import klayout.db as kdb

from ..model import CartsError
from . import command
from .command import count
from .layers import device_counts, flatten, layer_numbers, read_gds, shape_summary

MISS = "not enclosed by a guard ring"
TYPES = ("rppd", "rsil", "rhigh")

BODY_LAYERS = ("polyres_drw", "extblock_drw", "gatpoly_drw", "gatpoly_filler", "psd_drw", "salblock_drw",
               "nsd_drw", "nsd_block", "res_drw")
EXCLUSION_LAYERS = ("activ_drw", "activ_filler", "pwell_block", "nsd_block", "nbulay_drw", "thickgateox_drw",
                    "trans_drw", "emwind_drw", "emwihv_drw", "activ_mask", "recog_diode", "recog_esd", "ind_drw",
                    "ind_pin", "substrate_drw")
RING_LAYERS = ("activ_drw", "psd_drw", "nwell_drw", "cont_drw", "metal1_drw")

# kit PCell names of each type
PCELLS = {kind: re.compile(rf"{kind}(\$\d+)?\Z") for kind in TYPES}
DEVICE = PCELLS["rppd"]


def is_device(name):
    return any(pattern.match(name) for pattern in PCELLS.values())


def layers():
    names = dict.fromkeys(BODY_LAYERS + EXCLUSION_LAYERS + RING_LAYERS)
    return layer_numbers(list(names))


def resistor_bodies(regions):
    """Bodies of each type, derived as the kit's KLayout LVS deck derives rppd_res, rsil_res and rhigh_res."""
    gatpoly = regions["gatpoly_drw"] + regions["gatpoly_filler"]
    exclusion = kdb.Region()
    for name in EXCLUSION_LAYERS:
        exclusion += regions[name]
    poly_resistor = (regions["polyres_drw"] & regions["extblock_drw"]).interacting(gatpoly) - exclusion
    psd, nsd, salblock = regions["psd_drw"], regions["nsd_drw"], regions["salblock_drw"]
    nsd_block = regions["nsd_block"]

    found = {
        "rppd": (poly_resistor & psd & salblock) - nsd - nsd_block,
        "rsil": (poly_resistor & regions["res_drw"]) - (psd + salblock + nsd + nsd_block),
        "rhigh": poly_resistor & psd & nsd & salblock,
    }
    return {kind: list(found[kind].merged().each()) for kind in TYPES}


def hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def sides(ring, hole):
    outer = ring.bbox()
    inner = hole.bbox()
    return {
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
    }


class Ring:
    """One hole of a ptap polygon, with the Metal1 over that polygon and the contacts under it."""

    def __init__(self, polygon, index, metal1, contacts):
        self.polygon = kdb.Region(polygon)
        self.hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
        self.sides = sides(polygon, self.hole)
        self.layers = (metal1, contacts)
        self.over = None

    def covering(self):
        # Cut Metal1 and contacts to the ring only when a body passes the ring's shape, since a block holds many
        # transistor rings that enclose no resistor.
        if self.over is None:
            metal1, contacts = self.layers
            self.over = (list((metal1 & self.polygon).merged().each()), contacts & self.polygon)
        return self.over

    def judge(self, body):
        """Returns how far the ring guards body, from 0 (not round it) to 4 (guarded), and the reason it stops."""
        if not body.bbox().inside(self.hole.bbox()) or body.inside(self.hole).is_empty():
            return 0, "no closed ptap ring round it"
        if not body.interacting(self.polygon).is_empty():
            return 1, "it touches the ptap ring"
        metal1, contacts = self.covering()
        closed = [metal for metal in metal1 if not body.inside(hull(metal)).is_empty()]
        if not closed:
            return 2, "the Metal1 over the ring does not close round it"
        joined = contacts.inside(kdb.Region(closed[0]))
        for side, strip in self.sides.items():
            if joined.overlapping(kdb.Region(strip)).is_empty():
                return 3, f"no contact joins the ring's {side} side to its Metal1"
        return 4, None


def judge_cell(layout, cell, devices, numbers):
    # bodies and rings
    regions, counts = flatten(layout, cell, numbers)
    bodies = resistor_bodies(regions)
    ptap = ((regions["activ_drw"] & regions["psd_drw"]) - regions["nwell_drw"]).merged()
    rings = [Ring(polygon, index, regions["metal1_drw"], regions["cont_drw"])
             for polygon in ptap.each() for index in range(polygon.holes())]

    # each body against the rings
    used = set()
    misses = []
    for kind in TYPES:
        for body in bodies[kind]:
            region = kdb.Region(body)
            best = (0, "no closed ptap ring round it")
            for number, ring in enumerate(rings):
                verdict = ring.judge(region)
                if verdict[0] == 4:
                    used.add(number)
                    break
                best = max(best, verdict, key=lambda item: item[0])
            else:
                box = body.bbox()
                misses.append({"type": kind, "x_um": round((box.left + box.right) / 2 * layout.dbu, 4),
                               "y_um": round((box.bottom + box.top) / 2 * layout.dbu, 4), "reason": best[1]})

    # devices without a body
    problems = []
    for kind in TYPES:
        placed, found = devices[kind], len(bodies[kind])
        if placed and not found:
            problems.append(f"{count(placed, f'{kind} device yields', f'{kind} devices yield')} no {kind} body")
        elif found < placed:
            problems.append(f"{placed} {kind} devices yield only {count(found, f'{kind} body', f'{kind} bodies')}")

    types = {kind: {"devices": devices[kind], "bodies": len(bodies[kind])} for kind in TYPES}
    return {"cell": cell.name, "devices": sum(devices.values()), "bodies": sum(map(len, bodies.values())),
            "types": types, "rings": len(used), "shapes": counts, "misses": misses, "problems": problems,
            "pass": not misses and not problems}


def judge_file(path):
    layout = read_gds(path)
    numbers = layers()
    counts = {kind: device_counts(layout, pattern.match) for kind, pattern in PCELLS.items()}
    cells = [layout.cell(index) for index in layout.each_cell_top_down()
             if any(counts[kind][index] for kind in TYPES) and not is_device(layout.cell(index).name)]
    if not cells:
        raise CartsError(f"{path}: no cell holds an rppd, rsil or rhigh device, so the guard-ring check has "
                         "nothing to judge")
    judged = [judge_cell(layout, cell, {kind: counts[kind][cell.cell_index()] for kind in TYPES}, numbers)
              for cell in cells]
    return command.file_result(path, layout, judged)


def report(result):
    lines = []
    for cell in result["cells"]:
        name = cell["cell"]
        bodies = [count(numbers["bodies"], f"{kind} body", f"{kind} bodies")
                  for kind, numbers in cell["types"].items() if numbers["devices"] or numbers["bodies"]]
        lines.append(f"guard ring: {name}, {', '.join(bodies)}, {count(cell['rings'], 'ring', 'rings')}")
        lines.append(f"  {name} shapes judged: {shape_summary(cell['shapes'])}")
        lines += [f"{name}: {problem}" for problem in cell["problems"]]
        lines += [f"{name}: {miss['type']} body at ({miss['x_um']:g}, {miss['y_um']:g}) um {MISS} ({miss['reason']})"
                  for miss in cell["misses"]]
    return lines


def main(argv=None):
    return command.main("guard ring", "carts.checks.guard_ring", judge_file, report, argv)


if __name__ == "__main__":
    sys.exit(main())
