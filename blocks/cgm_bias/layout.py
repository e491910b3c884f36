import json
import os
import re
import sys
from dataclasses import dataclass

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from carts.checks.layers import layer_numbers, text_layers
from carts.kit import layout_rules
from carts.klayout import resistor_array
from carts.klayout.resistor_array import floor_to_grid
from blocks.cgm_bias import schematic
from blocks.cgm_bias.block import PLAIN, RESISTOR_DESIGN

# layer numbers from the kit's LVS layer definitions, metals and cuts from Metal1 up
METAL_NAMES = ("metal1", "metal2", "metal3", "metal4", "metal5")
CUT_NAMES = ("via1", "via2", "via3", "via4")
LAYERS = layer_numbers(["activ_drw", "gatpoly_drw", "cont_drw", "psd_drw", "nwell_drw"]
                       + [f"{name}_{purpose}" for name in METAL_NAMES for purpose in ("drw", "pin")]
                       + [f"{name}_drw" for name in CUT_NAMES])
TEXTS = text_layers([f"{name}_text" for name in METAL_NAMES])
ACTIV = LAYERS["activ_drw"]
GATPOLY = LAYERS["gatpoly_drw"]
CONT = LAYERS["cont_drw"]
PSD = LAYERS["psd_drw"]
NWELL = LAYERS["nwell_drw"]
METALS = [LAYERS[f"{name}_drw"] for name in METAL_NAMES]
VIAS = [LAYERS[f"{name}_drw"] for name in CUT_NAMES]
METAL1, METAL2, METAL3, METAL4, METAL5 = METALS
VIA1, VIA2, VIA3, VIA4 = VIAS
PIN = {LAYERS[f"{name}_drw"]: LAYERS[f"{name}_pin"] for name in METAL_NAMES}
TEXT = {LAYERS[f"{name}_drw"]: TEXTS[f"{name}_text"] for name in METAL_NAMES}

# rule values read from the kit's PCell technology file, sg13g2_tech.json, in nm
RULES = ("grid", "Cnt_a", "Cnt_b", "M1_c1", "V1_a", "Vn_a", "Sal_b", "Sal_c", "EXTB_c")

# The layout's own pitches and widths, chosen wider than the kit's minimum so that the wide-metal rules
# (0.24 um beside Metal2 to Metal4 wider than 0.39 um) hold without a case of their own.
VIA_PAD = 390
WIRE_WIDTH = 400
BUS_SPACE = 600
TRACK_WIDTH = 300
SUPPLY_WIDTH = 1000
DROP_SPACE = 1500
LABEL_SIZE = 200

# cut arrays of at most two rows, at the via space of the kit's smaller arrays
CUT_SPACE = 220
PAD_ENCLOSURE = 50

# contacts along a row stand at this step
CONTACT_STEP = 1000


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


def via_pad(cuts, size):
    """Side of the metal pad over a row of cuts."""
    return max(VIA_PAD, cuts * size + (cuts - 1) * CUT_SPACE + 2 * PAD_ENCLOSURE)


def contact_line(rules):
    """Width of a Metal1 line over contacts, which encloses them by the endcap enclosure M1.c1 on both sides."""
    return rules["Cnt_a"] + 2 * rules["M1_c1"]


def box(left, bottom, right, top):
    return pya.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top)))


class CellDrawing:
    """A cell of a layout with the shapes and instances that the placements add to it."""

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
        pad_x = via_pad(columns, size)
        pad_y = via_pad(rows, size)
        for index in range(bottom, top + 1):
            self.rect(METALS[index], x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2)

    def place(self, cell, x, y, rotation=pya.Trans.R0):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, int(x), int(y))))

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


# shortest Metal2 stub that meets the Metal2 area rule at its height of 0.22 um
STUB_LENGTH = 700

# Metal1 over the npn13G2 rings, and the Metal2 stubs' distance from the emitter pad, which the
# wide-metal space of 0.24 um sets
MESH_WIDTH = 320
PAD_SPACE = 20

# The ring's contacts keep CROSSING_CLEARANCE from each crossing of two rings and stand at four contact spaces.
CROSSING_CLEARANCE = 200
RING_CONTACT_SPACES = 4

# Via1 on a collector or base bar stays BAR_END_CLEARANCE inside the bar's end, and a stub's Metal2 runs
# STUB_END_ENCLOSURE past the cuts at its ends.
BAR_END_CLEARANCE = 80
STUB_END_ENCLOSURE = 60

# Metal2 strap from a dummy's emitter pad, which it overlaps, to the mesh
EMITTER_STRAP_WIDTH = 600
EMITTER_STRAP_OVERLAP = 100

# M3 tracks over each array column, by net, as x offsets from the column's centre
TRACKS = {"IN": -2000, "base": -1000, "emitter": 0, "gate": 1000, "OUT": 2000}


@dataclass
class NpnArray:
    """The placed npn array: the outer edge of its ring, the geometry of its PCell, its column count and the
    heights of the track vias by column and net."""
    outline: pya.Box
    geometry: dict
    columns: int
    tracks: dict

    def column_x(self, column):
        return column * self.geometry["pitch_x"]

    @property
    def mesh_inset(self):
        return (self.geometry["ring"] - MESH_WIDTH) // 2


def place_npn_array(drawing, npn, plan, rules):
    """npn array with its first place at the origin and a ring of dummies, ring mesh on Metal1 and stubs on Metal2."""
    geometry = npn_geometry(drawing.layout, npn)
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
            drawing.place(npn, column * pitch_x, row * pitch_y)

    # ring mesh, contacted all along
    inset = (ring - MESH_WIDTH) // 2
    left = outer.left
    bottom = outer.bottom
    right = left + (columns - 1) * pitch_x + outer.width()
    top = bottom + (rows - 1) * pitch_y + outer.height()
    contact, space = rules["Cnt_a"], RING_CONTACT_SPACES * rules["Cnt_b"]
    for index in range(columns + 1):
        x = left + index * pitch_x
        drawing.rect(METAL1, x + inset, bottom + inset, x + ring - inset, top - inset)
        for segment in range(rows):
            low = bottom + segment * pitch_y + ring + CROSSING_CLEARANCE
            high = low + pitch_y - ring - 2 * CROSSING_CLEARANCE
            y = low
            while y + contact <= high:
                drawing.rect(CONT, x + (ring - contact) // 2, y, x + (ring + contact) // 2, y + contact)
                y += contact + space
    for index in range(rows + 1):
        y = bottom + index * pitch_y
        drawing.rect(METAL1, left + inset, y + inset, right - inset, y + ring - inset)
        for segment in range(columns):
            low = left + segment * pitch_x + ring + CROSSING_CLEARANCE
            high = low + pitch_x - ring - 2 * CROSSING_CLEARANCE
            x = low
            while x + contact <= high:
                drawing.rect(CONT, x, y + (ring - contact) // 2, x + contact, y + (ring + contact) // 2)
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
    stub_end = via2 // 2 + STUB_END_ENCLOSURE
    ring_left = outer.left + ring // 2
    ring_right = outer.right - ring // 2
    tracks = {}
    for row in range(rows):
        for column in range(columns):
            kind = kinds[row][column]
            place_x = column * pitch_x
            place_y = row * pitch_y
            for bar, net, stub_low, stub_high in (
                    (collector, nets[kind][0], collector.bottom + PAD_SPACE, collector.top),
                    (base_bar, nets[kind][1], base_bar.bottom, base_bar.top - PAD_SPACE)):
                target = ring_left if net == "VSS" else TRACKS[net]
                limit = bar.width() // 2 - via1 // 2 - BAR_END_CLEARANCE
                bar_via_x = max(-limit, min(limit, target))
                middle = (bar.bottom + bar.top) // 2
                drawing.cut(VIA1, place_x + bar_via_x, place_y + middle, via1)
                low = min(bar_via_x, target) - stub_end
                high = max(bar_via_x, target) + stub_end
                if high - low < STUB_LENGTH:
                    if target > bar_via_x:
                        low = high - STUB_LENGTH
                    else:
                        high = low + STUB_LENGTH
                drawing.rect(METAL2, place_x + low, place_y + stub_low, place_x + high, place_y + stub_high)
                if net == "VSS":
                    drawing.cut(VIA1, place_x + target, place_y + middle, via1)
                else:
                    drawing.cut(VIA2, place_x + target, place_y + middle, via2)
                    tracks.setdefault((column, net), []).append(place_y + middle)

            # emitter to the mesh or to its track
            net = nets[kind][2]
            if net == "VSS":
                strap = EMITTER_STRAP_WIDTH // 2
                drawing.rect(METAL2, place_x + emitter.right - EMITTER_STRAP_OVERLAP, place_y - strap,
                             place_x + outer.right - inset, place_y + strap)
                drawing.cut(VIA1, place_x + ring_right, place_y, via1)
            else:
                drawing.cut(VIA2, place_x + TRACKS[net], place_y, via2)
                tracks.setdefault((column, net), []).append(place_y)

    return NpnArray(box(left, bottom, right, top), geometry, columns, tracks)


# buses by net with their widths, wider where the reference current runs in series with carts_rzt, from the
# array's outline down, with the array's ring tied to the VSS bus at every third column
BUSES = {"VSS": 1500, "emitter": 1500, "base": 600, "IN": 600, "gate": 600, "OUT": 600}
ARRAY_TO_BUSES = 1400
RING_TIE_COLUMNS = 3

# a drop that comes too close to another moves along by this step
DROP_STEP = 500


class Buses:
    """Metal4 buses by net below a top edge, the x of every tap on each, and the drops on Metal5 that reach them."""

    def __init__(self, top, cut_size):
        self.cut_size = cut_size
        self.y = {}
        edge = top
        for net, width in BUSES.items():
            self.y[net] = edge - width // 2
            edge -= width + BUS_SPACE
        self.bottom = edge + BUS_SPACE
        self.taps = {net: [] for net in BUSES}
        self.drops = []

    def drop(self, drawing, net, x, y, bottom, columns=1):
        """A Metal5 drop from metal index bottom at (x, y) to the bus of net, with two rows of cuts where columns
        is more than one."""
        if any(abs(x - other) < DROP_SPACE for other in self.drops):
            raise RuntimeError(f"a drop of {net} at x {x / 1000:g} um comes too close to another drop")
        rows = 2 if columns > 1 else 1
        drawing.via(x, y, bottom, 4, self.cut_size, rows, columns)
        drawing.wire(METAL5, x, y, x, self.y[net], WIRE_WIDTH)
        drawing.via(x, self.y[net], 3, 4, self.cut_size, rows, columns)
        self.taps[net].append(x)
        self.drops.append(x)

    def clear(self, x):
        """The first x from x on that keeps the drop space from every drop."""
        while any(abs(x - other) < DROP_SPACE for other in self.drops):
            x += DROP_STEP
        return x

    def draw(self, drawing):
        for net, width in BUSES.items():
            drawing.wire(METAL4, min(self.taps[net]), self.y[net], max(self.taps[net]), self.y[net], width)


def place_buses(drawing, array, rules):
    """The buses below the array, reached by the array's tracks on Metal3 and tied to its ring on VSS."""
    buses = Buses(array.outline.bottom - ARRAY_TO_BUSES, rules["V1_a"])
    for (column, net), places in array.tracks.items():
        x = array.column_x(column) + TRACKS[net]
        drawing.wire(METAL3, x, buses.y[net], x, max(places), TRACK_WIDTH)
        drawing.via(x, buses.y[net], 2, 3, rules["Vn_a"])
        buses.taps[net].append(x)

    # array ring to the VSS bus, between the columns
    via = rules["V1_a"]
    ring = array.geometry["ring"]
    ring_y = array.outline.bottom + ring // 2
    for column in range(0, array.columns - 1, RING_TIE_COLUMNS):
        x = array.column_x(column) + array.geometry["outer"].right - ring // 2
        drawing.via(x, ring_y, 0, 2, via)
        drawing.wire(METAL3, x, buses.y["VSS"], x, ring_y, WIRE_WIDTH)
        drawing.via(x, buses.y["VSS"], 2, 3, via)
        buses.taps["VSS"].append(x)
    return buses


def series_design(name, unit, count, rules):
    values = parameters(unit)
    return {
        "name": name, "device": unit.split()[0],
        "w_um": nanometres(values["w"]) / 1000, "l_um": nanometres(values["l"]) / 1000,
        "bends": int(values["b"]), "ps_um": nanometres(values["ps"]) / 1000,
        "groups": [1] * count,
        "rules_nm": {key: rules[key] for key in resistor_array.RULES},
    }


# space from the lowest bus down to the resistor arrays, and the least space between RB and carts_rzt
BUSES_TO_RESISTORS = 2100
RESISTOR_SPACE = 2000

# space from a tab to the inside of a resistor array's ring, above the Metal1 space
RING_CLEARANCE = 180

# Via1 cuts on each tab of carts_rzt, and columns of the two rows of cuts of its drops
TAB_CUTS = 2
REFERENCE_CUT_COLUMNS = 3


def place_resistors(drawing, reference, base_feed, outline, buses, rules):
    """carts_rzt and RB below the buses, each given as its cell, ports and inside edge of its ring, with RB
    at the array's left edge, and their drops to the buses. Return the outline of the two."""
    grid, via = rules["grid"], rules["V1_a"]
    reference_cell, reference_ports, reference_inner = reference
    base_feed_cell, base_feed_ports, _ = base_feed
    top = buses.bottom - BUSES_TO_RESISTORS
    base_feed_box = base_feed_cell.bbox()
    base_feed_x = outline.left - base_feed_box.left
    base_feed_y = top - base_feed_box.top
    drawing.place(base_feed_cell, base_feed_x, base_feed_y)

    # carts_rzt's first end under the middle of the array, so that the emitter bus feeds it from both sides
    reference_box = reference_cell.bbox()
    reference_x = floor_to_grid(outline.center().x - reference_ports["A"].center().x, grid)
    reference_x = max(reference_x, base_feed_x + base_feed_box.right + RESISTOR_SPACE - reference_box.left)
    reference_y = top - reference_box.top
    drawing.place(reference_cell, reference_x, reference_y)

    def centre(port, x, y):
        middle = port.center()
        return floor_to_grid(middle.x + x, grid), floor_to_grid(middle.y + y, grid)

    # The reference current runs through carts_rzt, so its ends get a tab for two Via1 cuts and arrays of cuts
    # above. With single cuts the extracted netlist held 103 ohm between the emitter net and carts_rzt.
    for net, name, side in (("emitter", "A", -1), ("VSS", "B", 1)):
        head = reference_ports[name]
        limit = reference_inner.bottom + RING_CLEARANCE if side < 0 else reference_inner.top - RING_CLEARANCE
        tab = box(head.left, limit, head.right, head.top if side < 0 else head.bottom)
        drawing.add(METAL1, tab.moved(reference_x, reference_y))
        x, y = centre(tab, reference_x, reference_y)
        drawing.via(x, y, 0, 1, via, TAB_CUTS, 1)
        buses.drop(drawing, net, x, y, 1, REFERENCE_CUT_COLUMNS)

    for net, port, x, y in (("VSS", reference_ports["SUB"], reference_x, reference_y),
                            ("base", base_feed_ports["A"], base_feed_x, base_feed_y),
                            ("IN", base_feed_ports["B"], base_feed_x, base_feed_y),
                            ("VSS", base_feed_ports["SUB"], base_feed_x, base_feed_y)):
        buses.drop(drawing, net, *centre(port, x, y), 0)
    return reference_box.moved(reference_x, reference_y) + base_feed_box.moved(base_feed_x, base_feed_y)


class Device:
    """A MOS cell with the boxes of its outer Metal1 strips, its gate poly and its Activ in its own coordinates."""

    def __init__(self, layout, cell):
        strips = sorted(shapes_of(layout, cell, METAL1), key=lambda shape: shape.left)
        self.cell = cell
        self.left = strips[0]
        self.right = strips[-1]
        self.gate = pya.Region(cell.shapes(layout.layer(*GATPOLY))).merged().bbox()
        self.activ = pya.Region(cell.shapes(layout.layer(*ACTIV))).merged().bbox()


def mos(layout, kind, text):
    values = parameters(text)
    cell = layout.create_cell(kind, "SG13_dev", {"w": values["w"], "l": values["l"], "ng": int(values["ng"])})
    if cell is None:
        raise RuntimeError(f"SG13_dev {kind} PCell not found")
    return Device(layout, cell)


# The start-up NMOS runs along the right side of the npn array. Its Activ lies PULL_DOWN_GAP right of the array's
# outline and ends PULL_DOWN_TOP_INSET below the array's top, and its gate pad stands GATE_PAD_RISE above the
# drain end. The gate tie, the end of the gate's Metal1 and the ptap stripe lie at x offsets from the right edge
# of the NMOS's Activ.
PULL_DOWN_GAP = 1200
PULL_DOWN_TOP_INSET = 1000
GATE_PAD_RISE = 1300
GATE_TIE_OFFSET = 1300
GATE_LINE_END = 1500
TIE_STRIPE_OFFSET = 2500

# gate pad on poly, overlapping the gate and reaching past it, with its contact's distance from the gate
GATE_PAD_OVERLAP = 100
GATE_PAD_REACH = 600
GATE_PAD_WIDTH = 600
GATE_CONTACT_OFFSET = 300

# ptap stripe, with its pSD enclosure and its contacts' distance from its ends
TIE_STRIPE_WIDTH = 500
TIE_STRIPE_PSD = 200
TIE_CONTACT_INSET = 300


@dataclass
class PullDown:
    """The placed start-up NMOS: its Activ, and the tops on Metal3 of its drain's via and of its gate's supply
    via."""
    activ: pya.Box
    sense: pya.Point
    gate_tie: pya.Point


def place_pull_down(drawing, nmos, array, rules):
    """The start-up NMOS beside the array, tied along its length by the array's ring and a ptap stripe."""
    grid, via, contact = rules["grid"], rules["V1_a"], rules["Cnt_a"]
    line = contact_line(rules)
    outline = array.outline

    # Turned by 90 degrees, the NMOS has its drain at the bottom and its origin on the right edge of its Activ.
    x = outline.right + PULL_DOWN_GAP + nmos.activ.height()
    y = outline.top - PULL_DOWN_TOP_INSET - nmos.activ.width()
    transform = pya.Trans(pya.Trans.R90, x, y)
    drawing.place(nmos.cell, x, y, pya.Trans.R90)
    activ = transform * nmos.activ
    drain = transform * nmos.left
    source = transform * nmos.right
    gate = transform * nmos.gate

    # drain pad, up to Metal3
    middle = drain.center()
    half = VIA_PAD // 2
    drawing.rect(METAL1, middle.x - half, middle.y - half, middle.x + half, middle.y + half)
    sense = pya.Point(floor_to_grid(middle.x, grid), floor_to_grid(middle.y, grid))
    drawing.via(sense.x, sense.y, 0, 2, via)

    # source to the mesh over the array's right ring and to the ptap stripe
    stripe_left = activ.right + TIE_STRIPE_OFFSET
    stripe = box(stripe_left, activ.bottom, stripe_left + TIE_STRIPE_WIDTH, source.top)
    mesh_left = outline.right - array.geometry["ring"] + array.mesh_inset
    drawing.rect(METAL1, mesh_left, source.bottom, stripe.right, source.top)

    # gate pad and contact near the drain end, with Metal1 to the supply's via
    pad_y = activ.bottom + GATE_PAD_RISE
    drawing.rect(GATPOLY, gate.right - GATE_PAD_OVERLAP, pad_y - GATE_PAD_WIDTH // 2, gate.right + GATE_PAD_REACH,
                 pad_y + GATE_PAD_WIDTH // 2)
    contact_left = gate.right + GATE_CONTACT_OFFSET
    drawing.cut(CONT, contact_left + contact // 2, pad_y, contact)
    drawing.rect(METAL1, contact_left - rules["M1_c1"], pad_y - line // 2, activ.right + GATE_LINE_END,
                 pad_y + line // 2)
    gate_tie = pya.Point(activ.right + GATE_TIE_OFFSET, pad_y)
    drawing.via(gate_tie.x, gate_tie.y, 0, 2, via)

    # ptap stripe, its Metal1 as wide as the ring mesh
    drawing.add(ACTIV, stripe)
    drawing.add(PSD, stripe.enlarged(TIE_STRIPE_PSD, TIE_STRIPE_PSD))
    inset = (TIE_STRIPE_WIDTH - MESH_WIDTH) // 2
    drawing.rect(METAL1, stripe.left + inset, stripe.bottom + inset, stripe.right - inset, stripe.top)
    contact_x = stripe.center().x
    y = stripe.bottom + TIE_CONTACT_INSET
    while y + contact < stripe.top - TIE_CONTACT_INSET:
        drawing.rect(CONT, contact_x - contact // 2, y, contact_x + contact // 2, y + contact)
        y += CONTACT_STEP
    return PullDown(activ, sense, gate_tie)


def contacts_along(drawing, rules, left, right, y, step=CONTACT_STEP):
    """A row of contacts centred on y, from left to right."""
    size = rules["Cnt_a"]
    count = max(1, (right - left - size) // step + 1)
    start = (left + right - (count - 1) * step - size) // 2
    for index in range(count):
        x = start + index * step
        drawing.rect(CONT, x, y - size // 2, x + size, y + size // 2)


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


# The mirror row, the sense PMOS and the injector stand in this order at the given spaces. The group ends
# PMOS_TO_PULL_DOWN left of the NMOS's Activ, and its NWell ends RESISTORS_TO_WELL below the resistor arrays.
PMOS_TO_PULL_DOWN = 2200
RESISTORS_TO_WELL = 2000
ROW_TO_SENSE = 2000
SENSE_TO_INJECTOR = 1500

# NWell around the row's Activ and the ntap stripe above the row, with the stripe's Metal1 inset
WELL_ENCLOSURE = 500
ROW_TO_NTAP = 1200
NTAP_WIDTH = 500
NTAP_METAL_INSET = 50

# rows of contacts on a bar or stripe keep this far from its ends
CONTACT_ROW_INSET = 200

# Metal2 lines below the row, by net as depths of their centres below its Activ, from this far left of the row
LINE_DEPTHS = {"VDD": 1500, "base": 2800, "gate": 4000}
LINE_OVERHANG = 1000

# Metal1 strips from the PCells' strips down to the lines, overlapping them, each on two Via1 cuts
STRIP_WIDTH = 300
STRIP_OVERLAP = 100
STRIP_CUTS = 2

# gate bar on poly above the PCells' gates, and its Metal1 running past the sense PMOS's gate contact
GATE_BAR_HEIGHT = 540
BAR_LINE_OVERRUN = 400

# poly pads of the dummy gates below the row, as depths below its Activ, with their contacts
DUMMY_PAD_WIDTH = 1000
DUMMY_PAD_TOP = 100
DUMMY_PAD_BOTTOM = 680
DUMMY_CONTACT_DEPTH = 430

# The sense PMOS's gate reaches the bar on a poly neck. Its drain goes to the sense line on Metal1 below the top
# of the row's Activ, and the injector's gate reaches up with its contact towards the line.
SENSE_NECK_WIDTH = 2000
SENSE_LINE_DEPTH = 400
INJECTOR_GATE_RISE = 800
INJECTOR_CONTACT_RISE = 500


@dataclass
class MirrorRow:
    """The places of the mirror row's fingers and of the sense PMOS and injector beside them, from the lower left
    of the row's Activ."""
    finger: Device
    sense: Device
    injector: Device
    pattern: list
    nets: list
    x: int
    y: int
    pitch: int
    length: int
    sense_x: int
    injector_x: int

    @property
    def top(self):
        return self.y + self.finger.activ.height()

    @property
    def right(self):
        return self.injector_x + self.injector.activ.width()

    @property
    def strip_x(self):
        return [self.x + index * self.pitch + self.finger.left.center().x for index in range(len(self.nets))]

    @property
    def line_y(self):
        return {net: self.y - depth for net, depth in LINE_DEPTHS.items()}

    @property
    def gate_top(self):
        return self.y + self.finger.gate.top

    @property
    def bar_top(self):
        return self.gate_top + GATE_BAR_HEIGHT

    @property
    def bar_y(self):
        return (self.gate_top + self.bar_top) // 2

    @property
    def sense_gate_x(self):
        return self.sense_x + self.sense.gate.center().x

    @property
    def sense_line(self):
        return self.top - SENSE_LINE_DEPTH

    @property
    def joint_x(self):
        return self.x + self.length + ROW_TO_SENSE // 2


def plan_mirror_row(finger, sense, injector, right, well_top):
    """The row of mirror fingers with the sense PMOS and injector after it, ending at right, in an NWell whose top
    is well_top."""
    pattern = mirror_pattern(schematic.MIRROR_FINGERS)
    nets = strip_nets(pattern, {"A": "base", "B": "gate"})
    pitch = finger.right.left - finger.left.left
    length = (len(pattern) - 1) * pitch + finger.activ.width()
    x = right - (length + ROW_TO_SENSE + sense.activ.width() + SENSE_TO_INJECTOR + injector.activ.width())
    y = well_top - WELL_ENCLOSURE - NTAP_WIDTH - ROW_TO_NTAP - finger.activ.height()
    sense_x = x + length + ROW_TO_SENSE
    injector_x = sense_x + sense.activ.width() + SENSE_TO_INJECTOR
    return MirrorRow(finger, sense, injector, pattern, nets, x, y, pitch, length, sense_x, injector_x)


def place_mirror_row(drawing, finger, sense, injector, pull_down, resistors, rules):
    """The PMOS mirror row below the resistor arrays, with its gate bar, dummy gates, lines, ntap stripe and the
    NWell that it shares with the sense PMOS and injector. Return the row's places."""
    row = plan_mirror_row(finger, sense, injector, pull_down.activ.left - PMOS_TO_PULL_DOWN,
                          resistors.bottom - RESISTORS_TO_WELL)
    via, contact = rules["V1_a"], rules["Cnt_a"]
    line = contact_line(rules)
    line_y, strip_x = row.line_y, row.strip_x

    for index in range(len(row.pattern)):
        drawing.place(finger.cell, row.x + index * row.pitch, row.y)

    # strips down to their lines
    strip_pad = via_pad(STRIP_CUTS, via)
    for x, net in zip(strip_x, row.nets):
        drawing.rect(METAL1, x - STRIP_WIDTH // 2, line_y[net] - strip_pad // 2, x + STRIP_WIDTH // 2,
                     row.y + STRIP_OVERLAP)
        drawing.via(x, line_y[net], 0, 1, via, STRIP_CUTS, 1)

    # gate bar over the mirror fingers
    gate_left = row.x + row.pitch + finger.gate.left
    gate_right = row.x + (len(row.pattern) - 2) * row.pitch + finger.gate.right
    drawing.rect(GATPOLY, gate_left, row.gate_top, gate_right, row.bar_top)
    contacts_along(drawing, rules, gate_left + CONTACT_ROW_INSET, gate_right - CONTACT_ROW_INSET, row.bar_y)
    drawing.rect(METAL1, gate_left, row.bar_y - line // 2, row.sense_gate_x + BAR_LINE_OVERRUN,
                 row.bar_y + line // 2)

    # dummy gates to the supply
    for index in (0, len(row.pattern) - 1):
        x = row.x + index * row.pitch + finger.gate.center().x
        contact_y = row.y - DUMMY_CONTACT_DEPTH
        drawing.rect(GATPOLY, x - DUMMY_PAD_WIDTH // 2, row.y - DUMMY_PAD_BOTTOM, x + DUMMY_PAD_WIDTH // 2,
                     row.y - DUMMY_PAD_TOP)
        drawing.cut(CONT, x, contact_y, contact)
        strip = strip_x[index] if index == 0 else strip_x[index + 1]
        drawing.rect(METAL1, min(strip, x) - STRIP_WIDTH // 2, contact_y - line // 2,
                     max(strip, x) + STRIP_WIDTH // 2, contact_y + line // 2)

    # gate bar down to the gate line
    drawing.via(row.joint_x, row.bar_y, 0, 2, via)
    drawing.wire(METAL3, row.joint_x, row.bar_y, row.joint_x, line_y["gate"], WIRE_WIDTH)
    drawing.via(row.joint_x, line_y["gate"], 1, 2, via)

    # lines, the supply on to the NMOS's gate tie and base on to the injector's drain
    line_left = row.x - LINE_OVERHANG
    drawing.wire(METAL2, line_left, line_y["VDD"], pull_down.gate_tie.x, line_y["VDD"], SUPPLY_WIDTH)
    injector_drain_x = row.injector_x + injector.right.center().x
    drawing.wire(METAL2, line_left, line_y["base"], injector_drain_x, line_y["base"], WIRE_WIDTH)
    drawing.wire(METAL2, line_left, line_y["gate"], row.joint_x, line_y["gate"], WIRE_WIDTH)

    # ntap stripe, the first strip up to it, and NWell
    ntap_bottom = row.top + ROW_TO_NTAP
    ntap = box(row.x, ntap_bottom, row.right, ntap_bottom + NTAP_WIDTH)
    drawing.add(ACTIV, ntap)
    drawing.rect(METAL1, ntap.left + NTAP_METAL_INSET, ntap.bottom + NTAP_METAL_INSET, ntap.right - NTAP_METAL_INSET,
                 ntap.top - NTAP_METAL_INSET)
    contacts_along(drawing, rules, ntap.left + CONTACT_ROW_INSET, ntap.right - CONTACT_ROW_INSET, ntap.center().y)
    half = finger.left.width() // 2
    drawing.rect(METAL1, strip_x[0] - half, row.top - STRIP_OVERLAP, strip_x[0] + half, ntap.top - NTAP_METAL_INSET)
    drawing.add(NWELL, box(row.x - WELL_ENCLOSURE, row.y - WELL_ENCLOSURE, ntap.right + WELL_ENCLOSURE,
                           ntap.top + WELL_ENCLOSURE))
    return row


def place_start_up_pmos(drawing, row, pull_down, rules):
    """The sense PMOS and the injector in their places beside the mirror row, with the sense node and the supply
    up to the NMOS."""
    sense, injector = row.sense, row.injector
    via, contact = rules["V1_a"], rules["Cnt_a"]
    line = contact_line(rules)
    line_y = row.line_y

    # sense PMOS, gate on the bar, drain up to the sense line
    drawing.place(sense.cell, row.sense_x, row.y)
    drawing.rect(GATPOLY, row.sense_gate_x - SENSE_NECK_WIDTH // 2, row.y + sense.activ.height(),
                 row.sense_gate_x + SENSE_NECK_WIDTH // 2, row.bar_top)
    drawing.cut(CONT, row.sense_gate_x, row.bar_y, contact)
    source_x = row.sense_x + sense.left.center().x
    drain = sense.right.moved(row.sense_x, row.y)
    drawing.rect(METAL1, source_x - STRIP_WIDTH // 2, line_y["VDD"], source_x + STRIP_WIDTH // 2, row.y + STRIP_OVERLAP)
    drawing.via(source_x, line_y["VDD"], 0, 1, via)
    drawing.rect(METAL1, drain.left, row.y + STRIP_OVERLAP, drain.right, row.sense_line + line // 2)

    # injector, gate from the sense line, drain to base
    drawing.place(injector.cell, row.injector_x, row.y)
    gate_x = row.injector_x + injector.gate.center().x
    injector_top = row.y + injector.activ.height()
    drawing.rect(GATPOLY, row.injector_x + injector.gate.left, injector_top, row.injector_x + injector.gate.right,
                 injector_top + INJECTOR_GATE_RISE)
    contact_y = injector_top + INJECTOR_CONTACT_RISE
    drawing.cut(CONT, gate_x, contact_y, contact)
    drawing.rect(METAL1, gate_x - line // 2, contact_y - line // 2, gate_x + line // 2,
                 row.sense_line + line // 2)
    drawing.rect(METAL1, drain.left, row.sense_line - line // 2, pull_down.sense.x + VIA_PAD // 2,
                 row.sense_line + line // 2)
    for strip, net in ((injector.left, "VDD"), (injector.right, "base")):
        x = row.injector_x + strip.center().x
        drawing.rect(METAL1, x - STRIP_WIDTH // 2, line_y[net], x + STRIP_WIDTH // 2, row.y + STRIP_OVERLAP)
        drawing.via(x, line_y[net], 0, 1, via)

    # sense node up to the NMOS drain, supply up to its gate
    sense_node, gate_tie = pull_down.sense, pull_down.gate_tie
    drawing.via(sense_node.x, row.sense_line, 0, 2, via)
    drawing.wire(METAL3, sense_node.x, row.sense_line, sense_node.x, sense_node.y, WIRE_WIDTH)
    drawing.via(gate_tie.x, line_y["VDD"], 1, 2, via)
    drawing.wire(METAL3, gate_tie.x, line_y["VDD"], gate_tie.x, gate_tie.y, WIRE_WIDTH)


def place_ports(drawing, buses, row, rules):
    """The row's base and gate lines dropped to their buses, the buses drawn, and the block's ports labelled."""
    buses.drop(drawing, "base", buses.clear(row.x + row.pitch // 2), row.line_y["base"], 1)
    buses.drop(drawing, "gate", buses.clear(row.x + 3 * row.pitch // 2), row.line_y["gate"], 1)
    buses.draw(drawing)
    for net in ("VSS", "IN", "OUT"):
        drawing.label(METAL4, net, min(buses.taps[net]), buses.y[net])

    # The supply enters at the middle of the common-centroid row, so that both devices see the same line.
    drawing.label(METAL2, "VDD", floor_to_grid(row.x + row.length // 2, rules["grid"]), row.line_y["VDD"])


def draw_block(block, resistor_file):
    """The layout of a block of the parameters block, with carts_rzt drawn from the design file that carts build
    wrote."""
    rules = layout_rules(RULES)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawing = CellDrawing(layout, layout.create_cell(block.name))

    # npn array and the buses below it
    npn = layout.create_cell("npn13G2", "SG13_dev", {})
    if npn is None:
        raise RuntimeError("SG13_dev npn13G2 PCell not found, so KLAYOUT_PATH must name the kit's libs.tech/klayout")
    plan = centroid_plan(schematic.UNITS, schematic.reference_units(block) // schematic.UNITS)
    array = place_npn_array(drawing, npn, plan, rules)
    buses = place_buses(drawing, array, rules)

    # resistor arrays under the buses
    with open(resistor_file) as stream:
        reference = resistor_array.draw(layout, json.load(stream), labels=False)
    unit = schematic.resistor_unit(os.path.join(ROOT, RESISTOR_DESIGN))
    base_feed = resistor_array.draw(layout, series_design(f"{block.name}_rb", unit, schematic.RB_UNITS, rules),
                                    labels=False)
    resistors = place_resistors(drawing, reference, base_feed, array.outline, buses, rules)

    # start-up NMOS, mirror row and the start-up PMOS beside it
    pull_down = place_pull_down(drawing, mos(layout, "nmos", schematic.PULL_DOWN), array, rules)
    finger = mos(layout, "pmos", schematic.MIRROR)
    sense = mos(layout, "pmos", schematic.SENSE)
    injector = mos(layout, "pmos", schematic.INJECTOR)
    row = place_mirror_row(drawing, finger, sense, injector, pull_down, resistors, rules)
    place_start_up_pmos(drawing, row, pull_down, rules)

    place_ports(drawing, buses, row, rules)
    return layout


def main():
    resistor_array.write_gds(draw_block(PLAIN, resistor_design), out)


# The tests import this file, so draw only when KLayout runs it.
if __name__ == "__main__":
    main()
