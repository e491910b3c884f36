import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from carts.checks.layers import layer_numbers, text_layers
from carts.layout import RULES

# layers from the LVS definitions
LAYERS = layer_numbers(["activ_drw", "cont_drw", "metal1_drw", "metal1_pin", "psd_drw", "polyres_drw"])
ACTIV = LAYERS["activ_drw"]
CONT = LAYERS["cont_drw"]
METAL1 = LAYERS["metal1_drw"]
METAL1_PIN = LAYERS["metal1_pin"]
METAL1_TEXT = text_layers(["metal1_text"])["metal1_text"]
PSD = LAYERS["psd_drw"]
POLYRES = LAYERS["polyres_drw"]

# The ring's margins are this layout's own choice, wider than the kit's Cnt.c, M1.c1 and pSD.c1.
CONT_ENCLOSURE = 100
PSD_ENCLOSURE = 100

# head label text size
HEAD_LABEL_SIZE = 100


def box(left, bottom, right, top):
    return pya.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top)))


def floor_to_grid(value, grid):
    return value - value % grid


def read_design(path):
    with open(path) as handle:
        design = json.load(handle)
    groups = design["groups"]
    if not groups or any(int(size) < 1 for size in groups):
        raise ValueError(f"design {path}: groups must be a list of positive counts")
    if design["device"] != "rppd":
        raise ValueError(f"design {path}: device {design['device']} has no layout here")
    missing = [key for key in RULES if key not in design["rules_nm"]]
    if missing:
        raise ValueError(f"design {path}: the kit rule {missing[0]} is missing from rules_nm")
    return design


def unit_cell(layout, width, length, bends, ps):
    cell = layout.create_cell(
        "rppd", "SG13_dev",
        {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": bends, "ps": f"{ps:g}u"})
    if cell is None:
        raise RuntimeError("SG13_dev rppd PCell not found, so KLAYOUT_PATH must name the kit's libs.tech/klayout")

    # body at the origin
    body = cell.bbox_per_layer(layout.layer(*POLYRES))
    if body != box(0, 0, width, length):
        raise RuntimeError(f"rppd PCell body is {body}, expected {box(0, 0, width, length)}")

    heads = sorted((shape.bbox() for shape in cell.shapes(layout.layer(*METAL1)).each()),
                   key=lambda head: head.bottom)
    if len(heads) != 2 or heads[0].top > 0 or heads[1].bottom < length:
        raise RuntimeError(f"rppd PCell heads are {heads}, expected one below and one above the body")
    return cell, heads[0], heads[1]


def head_nets(groups):
    """Nets on the bottom and top heads of each slot, dummies included."""
    bottom = ["SUB"]
    top = ["SUB"]
    last = len(groups) - 1
    for index, size in enumerate(groups):
        entry = "A" if index == 0 else f"n{index}"
        outlet = "B" if index == last else f"n{index + 1}"

        # serpentine, even groups entering below
        if index % 2 == 0:
            bottom += [entry] * size
            top += [outlet] * size
        else:
            bottom += [outlet] * size
            top += [entry] * size
    bottom.append("SUB")
    top.append("SUB")
    return bottom, top


def runs(nets):
    start = 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[start]:
            yield nets[start], start, index - 1
            start = index


def add_label(top, layout, text, head, grid):
    x = floor_to_grid((head.left + head.right) // 2, grid)
    y = floor_to_grid((head.bottom + head.top) // 2, grid)
    half = floor_to_grid(min(head.width(), head.height()) // 2, grid)
    top.shapes(layout.layer(*METAL1_PIN)).insert(box(x - half, y - half, x + half, y + half))
    for layer in (METAL1_PIN, METAL1_TEXT):
        label = pya.Text(text, pya.Trans(x, y))
        label.size = HEAD_LABEL_SIZE
        top.shapes(layout.layer(*layer)).insert(label)


def ring_width(rules):
    return rules["Cnt_a"] + 2 * CONT_ENCLOSURE


def contact_row(top, layout, rules, start, stop, fixed, horizontal):
    size, space = rules["Cnt_a"], rules["Cnt_b"]
    step = size + space
    count = (stop - start + space) // step
    if count < 1:
        return
    offset = floor_to_grid(start + (stop - start - (count * step - space)) // 2, rules["grid"])
    shapes = top.shapes(layout.layer(*CONT))
    for index in range(count):
        low = offset + index * step
        if horizontal:
            shapes.insert(box(low, fixed, low + size, fixed + size))
        else:
            shapes.insert(box(fixed, low, fixed + size, low + size))


def draw_ring(top, layout, rules, core):
    # The ring's pSD keeps EXTB.c from the units' blocks, which also clears Sal.d and pSD.b.
    inner = core.enlarged(rules["EXTB_c"] + PSD_ENCLOSURE, rules["EXTB_c"] + PSD_ENCLOSURE)
    outer = inner.enlarged(ring_width(rules), ring_width(rules))
    activ = pya.Region(outer) - pya.Region(inner)
    top.shapes(layout.layer(*ACTIV)).insert(activ)
    top.shapes(layout.layer(*METAL1)).insert(activ)
    psd = (pya.Region(outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
           - pya.Region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE)))
    top.shapes(layout.layer(*PSD)).insert(psd)

    # contact rows clear of corners
    margin = CONT_ENCLOSURE
    contact_row(top, layout, rules, outer.left + margin, outer.right - margin, outer.bottom + margin, True)
    contact_row(top, layout, rules, outer.left + margin, outer.right - margin, inner.top + margin, True)
    gap = ring_width(rules) + rules["Cnt_b"] - margin
    contact_row(top, layout, rules, outer.bottom + gap, outer.top - gap, outer.left + margin, False)
    contact_row(top, layout, rules, outer.bottom + gap, outer.top - gap, inner.right + margin, False)
    return inner, outer


def draw(layout, design, labels=True):
    """Draw the array as a new cell of layout. Return it with the boxes of its ports A, B and SUB and the inside
    edge of its ring."""
    width = round(design["w_um"] * 1000)
    length = round(design["l_um"] * 1000)
    groups = [int(size) for size in design["groups"]]
    rules = {key: int(design["rules_nm"][key]) for key in RULES}

    top = layout.create_cell(design["name"])
    cell, bottom_head, top_head = unit_cell(layout, width, length, int(design["bends"]), design["ps_um"])

    # unit pitch at Sal.b
    unit_pitch = width + 2 * rules["Sal_c"] + rules["Sal_b"]

    # units with end dummies
    bottom_nets, top_nets = head_nets(groups)
    slots = len(bottom_nets)
    for slot in range(slots):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(slot * unit_pitch, 0)))

    def head(slot, side):
        return (bottom_head if side == "bottom" else top_head).moved(slot * unit_pitch, 0)

    # straps and group bars
    metal1 = top.shapes(layout.layer(*METAL1))
    for side, nets in (("bottom", bottom_nets), ("top", top_nets)):
        for net, first, last in runs(nets):
            if net != "SUB" and last > first:
                metal1.insert(head(first, side) + head(last, side))

    core = pya.Box()
    for slot in range(slots):
        core += cell.bbox().moved(slot * unit_pitch, 0)
    inner, outer = draw_ring(top, layout, rules, core)

    # dummy heads to ring
    for slot in (0, slots - 1):
        low = head(slot, "bottom")
        metal1.insert(box(low.left, outer.bottom, low.right, low.top))
        high = head(slot, "top")
        metal1.insert(box(high.left, high.bottom, high.right, outer.top))

    # port boxes
    grid = rules["grid"]
    last_side = "top" if len(groups) % 2 else "bottom"
    center = floor_to_grid((inner.left + inner.right) // 2, grid)
    half = ring_width(rules) // 2
    ports = {
        "A": head(bottom_nets.index("A"), "bottom"),
        "B": head(slots - 2, last_side),
        "SUB": box(center - half, outer.bottom, center + half, inner.bottom),
    }
    if labels:
        for name, place in ports.items():
            add_label(top, layout, name, place, grid)
    return top, ports, inner


def build(design):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout, design)
    return layout


def write_gds(layout, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(path, options)


def main():
    # KLayout's -rd puts design and out into this script's globals.
    write_gds(build(read_design(design)), out)


if __name__ == "__main__":
    main()
