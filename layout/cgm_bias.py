import importlib.util
import json
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from carts.kit import layout_rules
from carts.klayout import resistor_array
from carts.klayout.resistor_array import snap

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL5 = (67, 0)
VIA4 = (66, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# rule values read from the kit's PCell technology file, sg13g2_tech.json, in nm
RULES = ("grid", "Cnt_a", "Cnt_b", "V1_a", "Vn_a", "Sal_b", "Sal_c", "EXTB_c")

# The layout's own pitches and widths, chosen wider than the kit's minimum so that the wide-metal rules
# (0.24 um beside Metal2 to Metal4 wider than 0.39 um) hold without a case of their own.
PAD = 390
WIRE = 400
BUS_SPACE = 600
TRACK = 300
SUPPLY = 1000
DROP_SPACE = 1500
LABEL_SIZE = 200

# space from a tab to the inside of a resistor array's ring, above the Metal1 space
RING_CLEARANCE = 180

# cut arrays of at most two rows, at the via space of the kit's smaller arrays
CUT_SPACE = 220
PAD_ENCLOSURE = 50

# shortest Metal2 stub that meets the Metal2 area rule at its height of 0.22 um
STUB = 700

# Metal1 over the npn13G2 rings, and the Metal2 stubs' distance from the emitter pad, which the
# wide-metal space of 0.24 um sets
MESH = 320
PAD_SPACE = 20

# M3 tracks over each array column, by net, as x offsets from the column's centre
TRACKS = {"IN": -2000, "base": -1000, "emitter": 0, "gate": 1000, "OUT": 2000}

# buses by net with their widths, wider where the reference current runs in series with carts_rzt
BUSES = {"VSS": 1500, "emitter": 1500, "base": 600, "IN": 600, "gate": 600, "OUT": 600}


def load_schematic():
    spec = importlib.util.spec_from_file_location("cgm_bias_schematic", os.path.join(ROOT, "cells", "cgm_bias.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameters(text):
    values = {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if match is None:
        raise ValueError(f"size {text!r} is not in um")
    return round(float(match.group(1)) * 1000)


def box(left, bottom, right, top):
    return pya.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top)))


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def add(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def rect(self, layer, left, bottom, right, top):
        self.add(layer, box(left, bottom, right, top))

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width // 2
        if y1 == y2:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run straight")

    def via(self, x, y, bottom, top, size, rows=1, columns=1):
        """Stacked vias from metal index bottom to top (0 is Metal1), rows by columns of cuts on each level,
        with a pad on every metal between."""
        space = CUT_SPACE
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for index in range(bottom, top):
            for row in range(rows):
                for column in range(columns):
                    left = x - width // 2 + column * (size + space)
                    low = y - height // 2 + row * (size + space)
                    self.rect(VIAS[index], left, low, left + size, low + size)
        pad_x = max(PAD, width + 2 * PAD_ENCLOSURE)
        pad_y = max(PAD, height + 2 * PAD_ENCLOSURE)
        for index in range(bottom, top + 1):
            self.rect(METALS[index], x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2)

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y):
        half = LABEL_SIZE // 2
        self.rect(PIN[metal], x - half, y - half, x + half, y + half)
        for layer in (PIN[metal], TEXT[metal]):
            label = pya.Text(text, pya.Trans(int(x), int(y)))
            label.size = LABEL_SIZE
            self.add(layer, label)


def shapes_of(layout, cell, layer):
    return [shape.bbox() for shape in cell.shapes(layout.layer(*layer)).each() if not shape.is_text()]


def npn_geometry(layout, npn):
    """Ring, collector and base bars and emitter pad of the npn13G2 PCell, read from its shapes."""
    ring = pya.Region(npn.shapes(layout.layer(*ACTIV))).merged()
    polygons = [polygon for polygon in ring.each() if polygon.holes() == 1]
    if len(polygons) != 1:
        raise RuntimeError("npn13G2 PCell: expected one Activ ring with a hole")
    outer = polygons[0].bbox()
    inner = pya.Box()
    for point in polygons[0].each_point_hole(0):
        inner += point
    width = inner.left - outer.left
    if outer.right - inner.right != width or outer.top - inner.top != width or inner.bottom - outer.bottom != width:
        raise RuntimeError("npn13G2 PCell: the ring is not of even width")
    metal1 = sorted(shapes_of(layout, npn, METAL1), key=lambda shape: shape.center().y)
    emitter = shapes_of(layout, npn, METAL2)
    if len(metal1) != 3 or len(emitter) != 1:
        raise RuntimeError("npn13G2 PCell: expected three Metal1 shapes and one Metal2 pad")
    return {
        "outer": outer, "ring": width,
        "pitch_x": outer.width() - width, "pitch_y": outer.height() - width,
        "base": metal1[0], "collector": metal1[2], "emitter": emitter[0],
    }


def centroid_plan(units, ratio):
    """Common-centroid map of the active array: each row holds two Q1, two Q3 and 2 ratio Q2, mirrored about the
    vertical axis, with Q1 and Q3 moved along from row to row."""
    if units % 2:
        raise ValueError("the layout needs an even number of Q1 and Q3 units")
    half = ratio + 2
    rows = units // 2
    plan = []
    for row in range(rows):
        left = ["Q2"] * half
        first = (row * 3) % half
        second = (first + half // 2) % half if half > 1 else first
        left[first] = "Q1"
        left[second] = "Q3"
        plan.append(left + left[::-1])
    return plan


def draw_array(sheet, layout, npn, geometry, plan, rules, origin_x, origin_y):
    """npn array with a ring of dummies, ring mesh on Metal1 and stubs on Metal2. Return the heights of the
    track vias by column and net, the outline of the array and the kind of each place."""
    pitch_x, pitch_y = geometry["pitch_x"], geometry["pitch_y"]
    outer, ring = geometry["outer"], geometry["ring"]
    rows, columns = len(plan) + 2, len(plan[0]) + 2
    kinds = [["D"] * columns for _ in range(rows)]
    for row, line in enumerate(plan):
        for column, kind in enumerate(line):
            kinds[row + 1][column + 1] = kind

    # instances
    for row in range(rows):
        for column in range(columns):
            x = origin_x + column * pitch_x
            y = origin_y + row * pitch_y
            sheet.cell.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(x, y)))

    # ring mesh, contacted all along
    margin = (ring - MESH) // 2
    left = origin_x + outer.left
    bottom = origin_y + outer.bottom
    right = left + (columns - 1) * pitch_x + outer.width()
    top = bottom + (rows - 1) * pitch_y + outer.height()
    # contacts clear of the crossings, at four times the contact space
    contact, space = rules["Cnt_a"], 4 * rules["Cnt_b"]
    for index in range(columns + 1):
        x = left + index * pitch_x
        sheet.rect(METAL1, x + margin, bottom + margin, x + ring - margin, top - margin)
        for segment in range(rows):
            low = bottom + segment * pitch_y + ring + 200
            high = low + pitch_y - ring - 400
            y = low
            while y + contact <= high:
                sheet.rect(CONT, x + (ring - contact) // 2, y, x + (ring + contact) // 2, y + contact)
                y += contact + space
    for index in range(rows + 1):
        y = bottom + index * pitch_y
        sheet.rect(METAL1, left + margin, y + margin, right - margin, y + ring - margin)
        for segment in range(columns):
            low = left + segment * pitch_x + ring + 200
            high = low + pitch_x - ring - 400
            x = low
            while x + contact <= high:
                sheet.rect(CONT, x, y + (ring - contact) // 2, x + contact, y + (ring + contact) // 2)
                x += contact + space

    # terminals of each kind, as nets of collector, base and emitter
    nets = {
        "Q1": ("base", "base", "VSS"),
        "Q2": ("gate", "base", "emitter"),
        "Q3": ("OUT", "IN", "VSS"),
        "D": ("VSS", "VSS", "VSS"),
    }
    collector, base_bar, emitter = geometry["collector"], geometry["base"], geometry["emitter"]
    via1, via2 = rules["V1_a"], rules["Vn_a"]
    endcap = via2 // 2 + 60
    ring_left = outer.left + ring // 2
    ring_right = outer.right - ring // 2
    tracks = {}
    for row in range(rows):
        for column in range(columns):
            kind = kinds[row][column]
            cx = origin_x + column * pitch_x
            cy = origin_y + row * pitch_y
            for bar, net, stub_low, stub_high in (
                    (collector, nets[kind][0], collector.bottom + PAD_SPACE, collector.top),
                    (base_bar, nets[kind][1], base_bar.bottom, base_bar.top - PAD_SPACE)):
                target = ring_left if net == "VSS" else TRACKS[net]
                limit = bar.width() // 2 - via1 // 2 - 80
                at = max(-limit, min(limit, target))
                middle = (bar.bottom + bar.top) // 2
                sheet.cut(VIA1, cx + at, cy + middle, via1)
                low = min(at, target) - endcap
                high = max(at, target) + endcap
                if high - low < STUB:
                    if target > at:
                        low = high - STUB
                    else:
                        high = low + STUB
                sheet.rect(METAL2, cx + low, cy + stub_low, cx + high, cy + stub_high)
                if net == "VSS":
                    sheet.cut(VIA1, cx + target, cy + middle, via1)
                else:
                    sheet.cut(VIA2, cx + target, cy + middle, via2)
                    tracks.setdefault((column, net), []).append(cy + middle)

            # emitter to the mesh or to its track
            net = nets[kind][2]
            if net == "VSS":
                sheet.rect(METAL2, cx + emitter.right - 100, cy - 300, cx + ring_right + ring // 2 - margin, cy + 300)
                sheet.cut(VIA1, cx + ring_right, cy, via1)
            else:
                sheet.cut(VIA2, cx + TRACKS[net], cy, via2)
                tracks.setdefault((column, net), []).append(cy)

    outline = box(left, bottom, right, top)
    return tracks, outline, kinds


def resistor_design(name, unit, count, rules):
    values = parameters(unit)
    return {
        "name": name, "device": unit.split()[0],
        "w_um": nanometres(values["w"]) / 1000, "l_um": nanometres(values["l"]) / 1000,
        "bends": int(values["b"]), "ps_um": nanometres(values["ps"]) / 1000,
        "groups": [1] * count,
        "rules_nm": {key: rules[key] for key in resistor_array.RULES},
    }


def place(sheet, cell, x, y):
    sheet.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(int(x), int(y))))


def mos(layout, kind, text):
    values = parameters(text)
    cell = layout.create_cell(kind, "SG13_dev", {"w": values["w"], "l": values["l"], "ng": int(values["ng"])})
    if cell is None:
        raise RuntimeError(f"SG13_dev {kind} PCell not found")
    strips = sorted(shapes_of(layout, cell, METAL1), key=lambda shape: shape.left)
    gate = pya.Region(cell.shapes(layout.layer(*GATPOLY))).merged().bbox()
    activ = pya.Region(cell.shapes(layout.layer(*ACTIV))).merged().bbox()
    return cell, {"left": strips[0], "right": strips[-1], "gate": gate, "activ": activ}


def contacts_along(sheet, rules, left, right, y, step=1000):
    """A row of contacts centred on y, from left to right."""
    size = rules["Cnt_a"]
    count = max(1, (right - left - size) // step + 1)
    start = (left + right - (count - 1) * step - size) // 2
    for index in range(count):
        x = start + index * step
        sheet.rect(CONT, x, y - size // 2, x + size, y + size // 2)


def strip_nets(pattern, drains):
    """Nets of the diffusion strips of a row of single fingers that share their diffusion."""
    nets = ["VDD"]
    for kind in pattern:
        if kind == "D":
            if nets[-1] != "VDD":
                raise ValueError("a dummy must sit between supply strips")
            nets.append("VDD")
        else:
            nets.append(drains[kind] if nets[-1] == "VDD" else "VDD")
    if nets[-1] != "VDD":
        raise ValueError("the row must end on a supply strip")
    return nets


def mirror_pattern(fingers):
    if fingers % 2:
        raise ValueError("the mirror needs an even number of fingers for each device")
    half = ["A"] * (fingers // 2)
    return ["D"] + half + ["B"] * fingers + half + ["D"]


def main():
    schematic = load_schematic()
    rules = layout_rules(RULES)
    via = rules["V1_a"]
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cgm_bias")
    sheet = Sheet(layout, top)

    # npn array
    npn = layout.create_cell("npn13G2", "SG13_dev", {})
    if npn is None:
        raise RuntimeError("SG13_dev npn13G2 PCell not found, so KLAYOUT_PATH must name the kit's libs.tech/klayout")
    geometry = npn_geometry(layout, npn)
    plan = centroid_plan(schematic.UNITS, schematic.RATIO)
    tracks, outline, kinds = draw_array(sheet, layout, npn, geometry, plan, rules, 0, 0)
    pitch_x = geometry["pitch_x"]

    # buses below the array
    bus_y = {}
    edge = outline.bottom - 1400
    for net, width in BUSES.items():
        bus_y[net] = edge - width // 2
        edge -= width + BUS_SPACE
    bus_x = {net: [] for net in BUSES}
    for (column, net), places in tracks.items():
        x = column * pitch_x + TRACKS[net]
        sheet.wire(METAL3, x, bus_y[net], x, max(places), TRACK)
        sheet.via(x, bus_y[net], 2, 3, rules["Vn_a"])
        bus_x[net].append(x)

    # array ring to the VSS bus, between the columns
    ring_y = outline.bottom + geometry["ring"] // 2
    for column in range(0, len(kinds[0]) - 1, 3):
        x = column * pitch_x + geometry["outer"].right - geometry["ring"] // 2
        sheet.via(x, ring_y, 0, 2, via)
        sheet.wire(METAL3, x, bus_y["VSS"], x, ring_y, WIRE)
        sheet.via(x, bus_y["VSS"], 2, 3, via)
        bus_x["VSS"].append(x)

    # resistor arrays under the buses
    with open(rzt) as stream:
        rzt_design = json.load(stream)
    rzt_cell, rzt_ports, inner = resistor_array.draw(layout, rzt_design, labels=False)
    rb_design = resistor_design("cgm_bias_rb", schematic.RESISTOR_UNIT, schematic.RB_UNITS, rules)
    rb_cell, rb_ports, _ = resistor_array.draw(layout, rb_design, labels=False)
    arrays_top = edge - 1500
    rzt_box = rzt_cell.bbox()
    rb_box = rb_cell.bbox()
    rb_x = outline.left - rb_box.left
    rb_y = arrays_top - rb_box.top
    place(sheet, rb_cell, rb_x, rb_y)

    # carts_rzt's first end under the middle of the array, so that the emitter bus feeds it from both sides
    rzt_x = snap(outline.center().x - rzt_ports["A"].center().x, rules["grid"])
    rzt_x = max(rzt_x, rb_x + rb_box.right + 2000 - rzt_box.left)
    rzt_y = arrays_top - rzt_box.top
    place(sheet, rzt_cell, rzt_x, rzt_y)
    arrays_bottom = min(rzt_y + rzt_box.bottom, rb_y + rb_box.bottom)

    # drops on Metal5 from the buses
    drops = []

    def drop(net, x, y, bottom, columns=1):
        if any(abs(x - other) < DROP_SPACE for other in drops):
            raise RuntimeError(f"a drop of {net} at x {x / 1000:g} um comes too close to another drop")
        sheet.via(x, y, bottom, 4, via, 2 if columns > 1 else 1, columns)
        sheet.wire(METAL5, x, y, x, bus_y[net], WIRE)
        sheet.via(x, bus_y[net], 3, 4, via, 2 if columns > 1 else 1, columns)
        bus_x[net].append(x)
        drops.append(x)

    def clear(x):
        while any(abs(x - other) < DROP_SPACE for other in drops):
            x += 500
        return x

    def centre(port, x, y):
        middle = port.center()
        return snap(middle.x + x, rules["grid"]), snap(middle.y + y, rules["grid"])

    # The reference current runs through carts_rzt, so its ends get a tab for two Via1 cuts and arrays of cuts
    # above. With single cuts the extracted netlist held 103 ohm between the emitter net and carts_rzt.
    for net, name, side in (("emitter", "A", -1), ("VSS", "B", 1)):
        head = rzt_ports[name]
        limit = inner.bottom + RING_CLEARANCE if side < 0 else inner.top - RING_CLEARANCE
        tab = box(head.left, limit, head.right, head.top if side < 0 else head.bottom)
        sheet.rect(METAL1, tab.left + rzt_x, tab.bottom + rzt_y, tab.right + rzt_x, tab.top + rzt_y)
        x, y = centre(tab, rzt_x, rzt_y)
        sheet.via(x, y, 0, 1, via, 2, 1)
        drop(net, x, y, 1, 3)

    for net, port, x, y in (("VSS", rzt_ports["SUB"], rzt_x, rzt_y), ("base", rb_ports["A"], rb_x, rb_y),
                            ("IN", rb_ports["B"], rb_x, rb_y), ("VSS", rb_ports["SUB"], rb_x, rb_y)):
        drop(net, *centre(port, x, y), 0)

    # start-up NMOS beside the array, tied along its length by the array's ring and a ptap stripe
    nmos, nmos_shape = mos(layout, "nmos", schematic.PULL_DOWN)
    length = nmos_shape["activ"].width()
    nmos_x = outline.right + 1500
    nmos_y = outline.top - 1000 - length
    sheet.cell.insert(pya.CellInstArray(nmos.cell_index(), pya.Trans(pya.Trans.R90, nmos_x, nmos_y)))
    drain = pya.Trans(pya.Trans.R90, nmos_x, nmos_y) * nmos_shape["left"]
    source = pya.Trans(pya.Trans.R90, nmos_x, nmos_y) * nmos_shape["right"]
    gate = pya.Trans(pya.Trans.R90, nmos_x, nmos_y) * nmos_shape["gate"]
    sheet.rect(METAL1, drain.center().x - PAD // 2, drain.center().y - PAD // 2, drain.center().x + PAD // 2, drain.center().y + PAD // 2)
    sense_x, sense_top = snap(drain.center().x, rules["grid"]), snap(drain.center().y, rules["grid"])
    sheet.via(sense_x, sense_top, 0, 2, via)

    # source to the array's ring and the ptap stripe
    sheet.rect(METAL1, outline.right - geometry["ring"] + 90, source.bottom, nmos_x + 3000, source.top)

    # gate pad and contact near the drain end
    pad_y = nmos_y + 1300
    sheet.rect(GATPOLY, gate.right - 100, pad_y - 300, gate.right + 600, pad_y + 300)
    contacts_along(sheet, rules, gate.right + 300, gate.right + 460, pad_y)
    sheet.rect(METAL1, gate.right + 250, pad_y - 130, nmos_x + 1500, pad_y + 130)
    gate_vdd_x = nmos_x + 1300
    sheet.via(gate_vdd_x, pad_y, 0, 2, via)

    # ptap stripe
    stripe_left = nmos_x + 2500
    stripe = box(stripe_left, nmos_y, stripe_left + 500, source.top)
    sheet.add(ACTIV, stripe)
    sheet.add(PSD, stripe.enlarged(200, 200))
    sheet.rect(METAL1, stripe_left + 90, nmos_y + 90, stripe_left + 410, source.top)
    y = nmos_y + 300
    while y + rules["Cnt_a"] < source.top - 300:
        sheet.rect(CONT, stripe_left + 170, y, stripe_left + 330, y + rules["Cnt_a"])
        y += 1000

    # PMOS mirror row, sense PMOS and injector in one NWell
    finger, finger_shape = mos(layout, "pmos", schematic.MIRROR)
    pattern = mirror_pattern(schematic.MIRROR_FINGERS)
    nets = strip_nets(pattern, {"A": "base", "B": "gate"})
    pitch = finger_shape["right"].left - finger_shape["left"].left
    width = finger_shape["activ"].height()
    sense, sense_shape = mos(layout, "pmos", schematic.SENSE)
    injector, injector_shape = mos(layout, "pmos", schematic.INJECTOR)
    row_length = len(pattern) * pitch + finger_shape["activ"].width() - pitch
    sense_width = sense_shape["activ"].width()
    injector_width = injector_shape["activ"].width()
    total = row_length + 2000 + sense_width + 1500 + injector_width
    row_x = nmos_x - 2500 - total
    row_y = arrays_bottom - 2500 - width - 1700
    line_y = {net: row_y + offset for net, offset in (("VDD", -1500), ("base", -2800), ("gate", -4000))}
    sense_x0 = row_x + row_length + 2000
    injector_x0 = sense_x0 + sense_width + 1500

    for index in range(len(pattern)):
        place(sheet, finger, row_x + index * pitch, row_y)

    # strips down to their lines, the first strip up to the ntap stripe
    strip_x = [row_x + index * pitch + finger_shape["left"].center().x for index in range(len(nets))]
    for x, net in zip(strip_x, nets):
        sheet.rect(METAL1, x - 150, line_y[net] - 350, x + 150, row_y + 100)
        sheet.via(x, line_y[net], 0, 1, via, 2, 1)

    # gate bar over the mirror fingers
    gate_left = row_x + pitch + finger_shape["gate"].left
    gate_right = row_x + (len(pattern) - 2) * pitch + finger_shape["gate"].right
    bar_y = row_y + width + 450
    sheet.rect(GATPOLY, gate_left, row_y + width + 180, gate_right, row_y + width + 720)
    contacts_along(sheet, rules, gate_left + 200, gate_right - 200, bar_y)
    sense_gate_x = sense_x0 + sense_shape["gate"].center().x
    sheet.rect(METAL1, gate_left, bar_y - 130, sense_gate_x + 400, bar_y + 130)

    # dummy gates to the supply
    for index in (0, len(pattern) - 1):
        x = row_x + index * pitch + finger_shape["gate"].center().x
        sheet.rect(GATPOLY, x - 500, row_y - 680, x + 500, row_y - 100)
        contacts_along(sheet, rules, x - 80, x + 80, row_y - 430)
        strip = strip_x[index] if index == 0 else strip_x[index + 1]
        sheet.rect(METAL1, min(strip, x) - 150, row_y - 560, max(strip, x) + 150, row_y - 300)

    # sense PMOS, gate on the bar, drain up to the sense line
    place(sheet, sense, sense_x0, row_y)
    sheet.rect(GATPOLY, sense_gate_x - 1000, row_y + sense_shape["activ"].height(), sense_gate_x + 1000, row_y + width + 720)
    contacts_along(sheet, rules, sense_gate_x - 300, sense_gate_x + 300, bar_y)
    sense_line = row_y + width - 400
    left = sense_x0 + sense_shape["left"].center().x
    right = sense_x0 + sense_shape["right"].center().x
    sheet.rect(METAL1, left - 150, line_y["VDD"], left + 150, row_y + 100)
    sheet.via(left, line_y["VDD"], 0, 1, via)
    sheet.rect(METAL1, right - 80, row_y + 100, right + 80, sense_line + 130)

    # injector, gate from the sense line, drain to base
    place(sheet, injector, injector_x0, row_y)
    injector_gate_x = injector_x0 + injector_shape["gate"].center().x
    injector_top = row_y + injector_shape["activ"].height()
    sheet.rect(GATPOLY, injector_x0 + injector_shape["gate"].left, injector_top, injector_x0 + injector_shape["gate"].right, injector_top + 800)
    contacts_along(sheet, rules, injector_gate_x - 80, injector_gate_x + 80, injector_top + 500)
    sheet.rect(METAL1, injector_gate_x - 130, injector_top + 370, injector_gate_x + 130, sense_line + 130)
    sheet.rect(METAL1, right - 80, sense_line - 130, sense_x + PAD // 2, sense_line + 130)
    for strip, net in ((injector_shape["left"], "VDD"), (injector_shape["right"], "base")):
        x = injector_x0 + strip.center().x
        sheet.rect(METAL1, x - 150, line_y[net], x + 150, row_y + 100)
        sheet.via(x, line_y[net], 0, 1, via)

    # sense node up to the NMOS drain, supply up to its gate
    sheet.via(sense_x, sense_line, 0, 2, via)
    sheet.wire(METAL3, sense_x, sense_line, sense_x, sense_top, WIRE)
    sheet.via(gate_vdd_x, line_y["VDD"], 1, 2, via)
    sheet.wire(METAL3, gate_vdd_x, line_y["VDD"], gate_vdd_x, pad_y, WIRE)

    # gate bar down to the gate line
    joint_x = row_x + row_length + 1000
    sheet.via(joint_x, bar_y, 0, 2, via)
    sheet.wire(METAL3, joint_x, bar_y, joint_x, line_y["gate"], WIRE)
    sheet.via(joint_x, line_y["gate"], 1, 2, via)

    # lines
    line_left = row_x - 1000
    sheet.wire(METAL2, line_left, line_y["VDD"], gate_vdd_x, line_y["VDD"], SUPPLY)
    sheet.wire(METAL2, line_left, line_y["base"], injector_x0 + injector_shape["right"].center().x, line_y["base"], WIRE)
    sheet.wire(METAL2, line_left, line_y["gate"], joint_x, line_y["gate"], WIRE)

    # ntap stripe and NWell
    ntap_bottom = row_y + width + 1200
    ntap = box(row_x, ntap_bottom, injector_x0 + injector_width, ntap_bottom + 500)
    sheet.add(ACTIV, ntap)
    sheet.rect(METAL1, ntap.left + 50, ntap.bottom + 50, ntap.right - 50, ntap.top - 50)
    contacts_along(sheet, rules, ntap.left + 200, ntap.right - 200, ntap.center().y)
    sheet.rect(METAL1, strip_x[0] - 80, row_y + width - 100, strip_x[0] + 80, ntap.top - 50)
    well = box(row_x - 500, row_y - 500, ntap.right + 500, ntap.top + 500)
    sheet.add(NWELL, well)

    # base and gate from their buses
    drop("base", clear(row_x + pitch // 2), line_y["base"], 1)
    drop("gate", clear(row_x + 3 * pitch // 2), line_y["gate"], 1)

    # buses
    for net in BUSES:
        low, high = min(bus_x[net]), max(bus_x[net])
        sheet.wire(METAL4, low, bus_y[net], high, bus_y[net], BUSES[net])

    # ports
    for net in ("VSS", "IN", "OUT"):
        sheet.label(METAL4, net, min(bus_x[net]), bus_y[net])
    # The supply enters at the middle of the common-centroid row, so that both devices see the same line.
    sheet.label(METAL2, "VDD", snap(row_x + row_length // 2, rules["grid"]), line_y["VDD"])

    resistor_array.write_gds(layout, out)


# The tests import this file, so draw only when KLayout runs it.
if __name__ == "__main__":
    main()
