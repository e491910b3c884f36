import sys

import klayout.db as kdb

from ..kit import drc_rules
from ..model import CartsError
from . import command
from .command import count
from .layers import DEVICES, cell_summary, devices_below, layer_numbers, read_gds, regions_by_cell

# layout rules 5.16 to 5.25
RULES = (
    ("M1.e", ("metal1_drw",), "M1_e"),
    ("M1.f", ("metal1_drw",), "M1_f"),
    ("Mn.e", ("metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"), "Mn_e"),
    ("Mn.f", ("metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"), "Mn_f"),
    ("TM2.bR", ("topmetal2_drw",), "TM2_bR"),
)
LAYERS = ("metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw", "topmetal2_drw")

# The least space is searched up to five times the rule's space, so that a margin is printed where one exists.
SEARCH = 5


def layers():
    return layer_numbers(LAYERS)


def rule_values():
    keys = [f"{key}{suffix}" for _, _, key in RULES for suffix in ("", "_w", "_cr")]
    values = drc_rules(keys)

    # Refuse an odd width, since an opening by it would keep lines of exactly that width.
    odd = [key for key in keys if key.endswith("_w") and values[key] % 2]
    if odd:
        raise CartsError(f"kit: {odd[0]} = {values[odd[0]]} nm is odd, so lines wider than it cannot be found by an opening")
    return [{"rule": name, "layers": names, "space": values[key], "width": values[f"{key}_w"],
             "run": values[f"{key}_cr"]} for name, names, key in RULES]


def units(length, dbu):
    return round(length * 1e-3 / dbu)


def wide_edges(metal, width):
    """Edges of the metal that bound its parts wider than width, oriented as the metal's own edges."""
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal

    # Keep only the wide part's edges that are metal edges, since where the opening cuts off a narrow lip the
    # wide part's edge lies inside the metal.
    return metal.edges() & wide.edges()


def pairs(metal, rule, dbu):
    """Every facing pair between a wide edge and any metal edge over a run above the rule's, with its space."""
    reach = units(SEARCH * rule["space"], dbu)

    # The run must pass the rule's run by one database unit, as the deck's projection limit asks.
    found = wide_edges(metal, units(rule["width"], dbu)).separation_check(
        metal.edges(), reach, False, kdb.Metrics.Euclidian, None, units(rule["run"], dbu) + 1, None)
    return [(pair.distance(), pair) for pair in found.each()]


def micron(value, dbu):
    return round(value * dbu, 4)


def facing_middle(pair):
    """Middle of the stretch over which the pair's edges face each other, halfway across the gap."""
    first, second = pair.first, pair.second
    length = first.length()
    along_x, along_y = first.dx() / length, first.dy() / length

    # stretch facing the second edge
    ends = sorted((point.x - first.p1.x) * along_x + (point.y - first.p1.y) * along_y
                  for point in (second.p1, second.p2))
    low, high = max(0.0, ends[0]), min(length, ends[1])
    if high < low:
        raise CartsError(f"the edges {first} and {second} are paired but do not face each other")
    middle = (low + high) / 2
    x, y = first.p1.x + middle * along_x, first.p1.y + middle * along_y

    # foot on second edge
    share = ((x - second.p1.x) * second.dx() + (y - second.p1.y) * second.dy()) / second.sq_length()
    foot_x, foot_y = second.p1.x + share * second.dx(), second.p1.y + share * second.dy()
    return (x + foot_x) / 2, (y + foot_y) / 2


def judge_layer(metal, rule, dbu):
    found = pairs(metal, rule, dbu)
    entry = {"rule": rule["rule"], "space_um": rule["space"] * 1e-3, "width_um": rule["width"] * 1e-3,
             "run_um": rule["run"] * 1e-3, "least_um": None, "margin_um": None, "violations": []}
    if not found:
        return entry

    # least space first
    def key(item):
        distance, pair = item
        box = pair.bbox()
        return distance, box.left, box.bottom, box.right, box.top

    found.sort(key=key)

    # least space and violations
    limit = units(rule["space"], dbu)
    for distance, pair in found:
        x, y = facing_middle(pair)
        place = {"space_um": micron(distance, dbu), "x_um": micron(x, dbu), "y_um": micron(y, dbu)}
        if entry["least_um"] is None:
            entry.update({"least_um": place["space_um"], "x_um": place["x_um"], "y_um": place["y_um"],
                          "margin_um": micron(distance - limit, dbu)})
        if distance < limit and place not in entry["violations"]:
            entry["violations"].append(place)
    return entry


def judge_cell(layout, cell, numbers, rules):
    regions, counts = regions_by_cell(layout, cell, numbers)
    result = {"cell": cell.name, "layers": {}, "shapes": counts, "problems": []}

    # devices without Metal1
    devices = devices_below(layout, cell, DEVICES)
    if devices and regions["metal1_drw"].is_empty():
        result["problems"].append(f"{count(devices, 'device yields', 'devices yield')} no Metal1")

    # each rule on its layers
    for rule in rules:
        for name in rule["layers"]:
            entry = judge_layer(regions[name], rule, layout.dbu) if not regions[name].is_empty() else None
            result["layers"].setdefault(name, []).append(entry or {"rule": rule["rule"], "shapes": 0})
    result["pass"] = not result["problems"] and not any(
        entry.get("violations") for entries in result["layers"].values() for entry in entries)
    return result


def judge_file(path):
    layout = read_gds(path)
    numbers = layers()
    rules = rule_values()
    judged = [judge_cell(layout, cell, numbers, rules) for cell in layout.top_cells()]
    return command.file_result(path, layout, judged)


def describe(name, entry):
    rule = entry["rule"]
    if "shapes" in entry:
        return f"{name} {rule}: no shapes"
    limit = f"{entry['space_um']:g} um beside lines wider than {entry['width_um']:g} um over runs above " \
            f"{entry['run_um']:g} um"
    if entry["least_um"] is None:
        return f"{name} {rule}: no pair closer than {SEARCH * entry['space_um']:g} um, limit {limit}"
    return (f"{name} {rule}: least space {entry['least_um']:.3f} um at ({entry['x_um']:.3f}, {entry['y_um']:.3f}) um, "
            f"margin {entry['margin_um']:.3f} um to {limit}")


def report(result):
    lines = []
    for cell in result["cells"]:
        name = cell["cell"]
        lines.append(f"wide-metal spacing: {name}")
        for layer, entries in cell["layers"].items():
            lines += [f"  {describe(layer, entry)}" for entry in entries]
        lines.append(f"  {name} shapes judged: {cell_summary(cell['shapes'])}")
        lines += [f"{name}: {problem}" for problem in cell["problems"]]
        for layer, entries in cell["layers"].items():
            for entry in entries:
                lines += [f"{name}: {layer} space {miss['space_um']:.3f} um at ({miss['x_um']:.3f}, "
                          f"{miss['y_um']:.3f}) um is below {entry['rule']}'s {entry['space_um']:g} um"
                          for miss in entry.get("violations", [])]
    return lines


def main(argv=None):
    return command.main("wide-metal spacing", "carts.checks.wide_metal_spacing", judge_file, report, argv)


if __name__ == "__main__":
    sys.exit(main())
