import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from carts.checks.layers import layer_numbers, text_layers
from carts.layout import RULES

# layers from the LVS definitions
LAYERS = layer_numbers(["activ_drw", "cont_drw", "metal1_drw", "metal1_pin", "psd_drw", "polyres_drw", "via1_drw",
                        "metal2_drw", "via2_drw", "metal3_drw"])
ACTIV = LAYERS["activ_drw"]
CONT = LAYERS["cont_drw"]
METAL1 = LAYERS["metal1_drw"]
METAL1_PIN = LAYERS["metal1_pin"]
METAL1_TEXT = text_layers(["metal1_text"])["metal1_text"]
PSD = LAYERS["psd_drw"]
POLYRES = LAYERS["polyres_drw"]
VIA1 = LAYERS["via1_drw"]
METAL2 = LAYERS["metal2_drw"]
VIA2 = LAYERS["via2_drw"]
METAL3 = LAYERS["metal3_drw"]

# The ring's margins are this layout's own choice, wider than the kit's Cnt.c, M1.c1 and pSD.c1.
CONT_ENCLOSURE = 100
PSD_ENCLOSURE = 100

# head label text size
HEAD_LABEL_SIZE = 100

# Tracks, stubs and feedthroughs are 0.3 um wide, so that they enclose a cut by more than the endcap enclosures
# V1.c1 and Vn.c1 on every side and stay no wider than the wide-metal width of any metal.
ROUTE_WIDTH = 300
TRACK_PITCH = 600
TRACK_OFFSET = 450


def box(left, bottom, right, top):
    return pya.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top)))


def floor_to_grid(value, grid):
    return value - value % grid


DEVICES = ("rppd", "rsil", "rhigh")


def read_design(path):
    with open(path) as handle:
        design = json.load(handle)
    parts = design["parts"]
    if not parts:
        raise ValueError(f"design {path}: no part to draw")
    for part in parts:
        slots = part["slots"]
        if not slots or any(len(nets) != 2 or "SUB" in nets or nets[0] == nets[1] for nets in slots):
            raise ValueError(f"design {path}: slots must be a list of two different nets other than SUB")
        if part["device"] not in DEVICES:
            raise ValueError(f"design {path}: device {part['device']} has no layout here")
    ends = {net for part in parts for nets in part["slots"] for net in nets}
    if not {"A", "B"} <= ends:
        raise ValueError(f"design {path}: the slots do not reach both ports A and B")
    missing = [key for key in RULES if key not in design["rules_nm"]]
    if missing:
        raise ValueError(f"design {path}: the kit rule {missing[0]} is missing from rules_nm")
    return design


def unit_cell(layout, device, width, length, bends, ps):
    cell = layout.create_cell(
        device, "SG13_dev",
        {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": bends, "ps": f"{ps:g}u"})
    if cell is None:
        raise RuntimeError(f"SG13_dev {device} PCell not found, so KLAYOUT_PATH must name the kit's libs.tech/klayout")

    # body at the origin
    body = cell.bbox_per_layer(layout.layer(*POLYRES))
    if body != box(0, 0, width, length):
        raise RuntimeError(f"{device} PCell body is {body}, expected {box(0, 0, width, length)}")

    heads = sorted((shape.bbox() for shape in cell.shapes(layout.layer(*METAL1)).each()),
                   key=lambda head: head.bottom)
    if len(heads) != 2 or heads[0].top > 0 or heads[1].bottom < length:
        raise RuntimeError(f"{device} PCell heads are {heads}, expected one below and one above the body")
    return cell, heads[0], heads[1]


def head_nets(parts):
    """Nets on the bottom and top heads of each slot, with a dummy at each end of each part."""
    bottom, top = [], []
    for slots in parts:
        bottom += ["SUB"] + [nets[0] for nets in slots] + ["SUB"]
        top += ["SUB"] + [nets[1] for nets in slots] + ["SUB"]
    return bottom, top


def runs(nets):
    start = 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[start]:
            yield nets[start], start, index - 1
            start = index


def routes(bottom, top):
    """Tracks of the nets that Metal1 straps alone cannot join, and the feedthroughs between the two sides.

    A net gets a track on a side where it has more than one run of heads, or where it also has heads on the other
    side. Places along the row are in half slots, 2 s for the head of slot s and 2 g + 1 for the gap after slot g.
    Each track is a dict of net, side, level, the slots of its stubs and its span. Tracks of one side share a level
    only when their spans keep one half slot apart.
    """
    sides = {"bottom": bottom, "top": top}
    found = {side: {} for side in sides}
    for side, nets in sides.items():
        for net, first, _ in runs(nets):
            if net != "SUB":
                found[side].setdefault(net, []).append(first)
    crossing = sorted(set(found["bottom"]) & set(found["top"]),
                      key=lambda net: (min(found["bottom"][net] + found["top"][net]), net))

    # one free gap for each feedthrough, nearest the net's heads
    feedthroughs = {}
    for net in crossing:
        heads = found["bottom"][net] + found["top"][net]
        middle = sum(heads) / len(heads)
        free = [gap for gap in range(len(bottom) - 1) if gap not in feedthroughs.values()]
        feedthroughs[net] = min(free, key=lambda gap: (abs(gap + 0.5 - middle), gap))

    # tracks packed into levels from the left
    tracks = []
    for side in sides:
        wanted = [(net, stubs) for net, stubs in found[side].items() if len(stubs) > 1 or net in feedthroughs]
        spans = []
        for net, stubs in wanted:
            places = [2 * slot for slot in stubs] + ([2 * feedthroughs[net] + 1] if net in feedthroughs else [])
            spans.append((min(places), max(places), net, stubs))
        ends = []
        for low, high, net, stubs in sorted(spans):
            level = next((index for index, end in enumerate(ends) if end < low), len(ends))
            if level == len(ends):
                ends.append(high)
            else:
                ends[level] = high
            tracks.append({"net": net, "side": side, "level": level, "stubs": stubs, "span": (low, high)})
    return tracks, feedthroughs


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


def draw_routes(top, layout, tracks, feedthroughs, centers, edges, rules):
    """Stubs, tracks and feedthroughs of the nets that the straps leave apart, and their outline.

    centers holds the x of each slot's heads, and edges the y of the outer edge of the heads on each side.
    """
    for name in ("V1", "Vn"):
        if ROUTE_WIDTH < rules[f"{name}_a"] + 2 * rules[f"{name}_c1"]:
            raise RuntimeError(f"a route of {ROUTE_WIDTH} nm cannot enclose a cut of {name}_a by {name}_c1")
    grid = rules["grid"]
    half = ROUTE_WIDTH // 2

    def place(position):
        slot = position // 2
        if position % 2:
            return floor_to_grid((centers[slot] + centers[slot + 1]) // 2, grid)
        return centers[slot]

    def track_y(side, level):
        if side == "top":
            return edges["top"] + TRACK_OFFSET + level * TRACK_PITCH
        return edges["bottom"] - TRACK_OFFSET - level * TRACK_PITCH

    def cut(layer, x, y, size):
        top.shapes(layout.layer(*layer)).insert(box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    outline = pya.Box()
    ends = {}
    for track in tracks:
        y = track_y(track["side"], track["level"])
        low, high = track["span"]
        shape = box(place(low) - half, y - half, place(high) + half, y + half)
        top.shapes(layout.layer(*METAL2)).insert(shape)
        outline += shape

        # stub and cut on each run
        for slot, start in track["stubs"]:
            x = place(2 * slot)
            reach = y + half if track["side"] == "top" else y - half
            top.shapes(layout.layer(*METAL1)).insert(box(x - half, start, x + half, reach))
            cut(VIA1, x, y, rules["V1_a"])
        if track["net"] in feedthroughs:
            ends.setdefault(track["net"], []).append(y)

    # feedthroughs on Metal3
    for net, gap_slot in feedthroughs.items():
        x = place(2 * gap_slot + 1)
        low, high = min(ends[net]), max(ends[net])
        top.shapes(layout.layer(*METAL3)).insert(box(x - half, low - half, x + half, high + half))
        for y in (low, high):
            cut(VIA2, x, y, rules["Vn_a"])
    return outline


def draw(layout, design, labels=True):
    """Draw the array as a new cell of layout. Return it with the boxes of its ports A, B and SUB and the inside
    edge of its ring."""
    rules = {key: int(design["rules_nm"][key]) for key in RULES}
    top = layout.create_cell(design["name"])

    # one unit cell per part
    row = []
    for part in design["parts"]:
        width = round(part["w_um"] * 1000)
        length = round(part["l_um"] * 1000)
        cell, bottom_head, top_head = unit_cell(layout, part["device"], width, length, int(part["bends"]),
                                                part["ps_um"])
        row += [(cell, bottom_head, top_head, width)] * (len(part["slots"]) + 2)

    # slots at the Sal.b spacing of their bodies
    places = [0]
    for _, _, _, width in row[:-1]:
        places.append(places[-1] + width + 2 * rules["Sal_c"] + rules["Sal_b"])
    for (cell, _, _, _), x in zip(row, places):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))
    bottom_nets, top_nets = head_nets([part["slots"] for part in design["parts"]])
    slots = len(row)

    def head(slot, side):
        cell, bottom_head, top_head, _ = row[slot]
        return (bottom_head if side == "bottom" else top_head).moved(places[slot], 0)

    # straps over neighbouring heads
    metal1 = top.shapes(layout.layer(*METAL1))
    for side, nets in (("bottom", bottom_nets), ("top", top_nets)):
        for net, first, last in runs(nets):
            if net != "SUB" and last > first:
                metal1.insert(head(first, side) + head(last, side))

    # tracks for the rest
    tracks, feedthroughs = routes(bottom_nets, top_nets)
    for track in tracks:
        track["stubs"] = [(slot, head(slot, track["side"]).center().y) for slot in track["stubs"]]
    centers = [floor_to_grid(head(slot, "top").center().x, rules["grid"]) for slot in range(slots)]
    edges = {"top": max(head(slot, "top").top for slot in range(slots)),
             "bottom": min(head(slot, "bottom").bottom for slot in range(slots))}
    core = draw_routes(top, layout, tracks, feedthroughs, centers, edges, rules)
    for (cell, _, _, _), x in zip(row, places):
        core += cell.bbox().moved(x, 0)
    inner, outer = draw_ring(top, layout, rules, core)

    # dummy heads to ring
    for slot in range(slots):
        if bottom_nets[slot] == "SUB":
            low = head(slot, "bottom")
            metal1.insert(box(low.left, outer.bottom, low.right, low.top))
            high = head(slot, "top")
            metal1.insert(box(high.left, high.bottom, high.right, outer.top))

    # ports at the string's ends
    grid = rules["grid"]
    center = floor_to_grid((inner.left + inner.right) // 2, grid)
    half = ring_width(rules) // 2
    first = min(slot for slot in range(slots) if "A" in (bottom_nets[slot], top_nets[slot]))
    last = max(slot for slot in range(slots) if "B" in (bottom_nets[slot], top_nets[slot]))
    ports = {
        "A": head(first, "bottom" if bottom_nets[first] == "A" else "top"),
        "B": head(last, "bottom" if bottom_nets[last] == "B" else "top"),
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
