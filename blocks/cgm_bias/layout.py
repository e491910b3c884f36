import json
import os
import sys
from dataclasses import dataclass

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from carts import design
from carts.checks.layers import layer_numbers, text_layers
from carts.kit import drc_rules, layout_areas, layout_rules
from carts.klayout import resistor_array
from carts.klayout.resistor_array import box, floor_to_grid
from carts.layout import array_data
from carts.model import Series
from blocks.cgm_bias import schematic
from blocks.cgm_bias.block import PLAIN, RESISTOR_DESIGN

# layers from the LVS definitions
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

# kit rules by name
LENGTH_RULES = ("grid", "Cnt_a", "Cnt_b", "M1_b", "M1_c1", "V1_a", "V1_b", "V1_c1", "Vn_a", "Vn_b", "Vn_c1")
WIDE_METAL_RULES = ("Mn_e", "Mn_e_w")
AREA_RULES = ("Mn_d",)

# The wiring is wider and further apart than the kit's minimum, so that the wide-metal space Mn_e holds
# without a case of its own.
WIRE_WIDTH = 400
BUS_SPACE = 600
TRACK_WIDTH = 300
SUPPLY_WIDTH = 1000
DROP_SPACE = 1500

# port label text size
PORT_LABEL_SIZE = 200

# contact pitch along a row
CONTACT_STEP = 1000


def kit_rules():
    """Lengths in nm and areas in nm2. The wide-metal rules come from the DRC deck's table, as the wide-metal check
    reads them."""
    return {**layout_rules(LENGTH_RULES), **drc_rules(WIDE_METAL_RULES), **layout_areas(AREA_RULES)}


def instance_parameters(text):
    values = {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def cut_rules(rules, level):
    """Size, space and pad enclosure of the cuts of a via level, 0 for Via1."""
    name = "V1" if level == 0 else "Vn"
    return rules[f"{name}_a"], rules[f"{name}_b"], rules[f"{name}_c1"]


def via_pad(rules, level, cuts):
    """Side of the metal pad over a row of cuts of a via level.

    A pad is never narrower than Mn_e_w, the widest metal that the wide-metal space leaves out."""
    size, space, enclosure = cut_rules(rules, level)
    return max(rules["Mn_e_w"], cuts * size + (cuts - 1) * space + 2 * enclosure)


def contact_line_width(rules):
    """Width of a Metal1 line over contacts, which encloses them by the endcap enclosure M1.c1 on both sides."""
    return rules["Cnt_a"] + 2 * rules["M1_c1"]


class CellDrawing:
    """A cell of a layout with the kit's rules, and the shapes and instances that the placements add to it."""

    def __init__(self, layout, cell, rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules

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

    def via_stack(self, x, y, bottom, top, rows=1, columns=1):
        """Vias from metal index bottom to top (0 is Metal1), rows by columns of cuts on each level, with a pad on
        every metal of the stack."""
        if top <= bottom:
            raise ValueError("a via stack runs up from its bottom metal")
        for level in range(bottom, top):
            size, space, _ = cut_rules(self.rules, level)
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for row in range(rows):
                for column in range(columns):
                    left = x - width // 2 + column * (size + space)
                    low = y - height // 2 + row * (size + space)
                    self.rect(VIAS[level], left, low, left + size, low + size)

        for metal in range(bottom, top + 1):
            levels = [level for level in (metal - 1, metal) if bottom <= level < top]
            pad_x = max(via_pad(self.rules, level, columns) for level in levels)
            pad_y = max(via_pad(self.rules, level, rows) for level in levels)
            self.rect(METALS[metal], x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2)

    def place(self, cell, x, y, rotation=pya.Trans.R0):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, int(x), int(y))))

    def cut(self, layer, x, y):
        size = self.rules["Cnt_a"] if layer == CONT else cut_rules(self.rules, VIAS.index(layer))[0]
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y):
        half = PORT_LABEL_SIZE // 2
        self.rect(PIN[metal], x - half, y - half, x + half, y + half)
        for layer in (PIN[metal], TEXT[metal]):
            label = pya.Text(text, pya.Trans(int(x), int(y)))
            label.size = PORT_LABEL_SIZE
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


def array_kinds(plan):
    """The kind of every place of the array, the plan inside a ring of dummies D."""
    columns = len(plan[0]) + 2
    return [["D"] * columns] + [["D"] + list(kinds) + ["D"] for kinds in plan] + [["D"] * columns]


# substrate mesh width
MESH_WIDTH = 320

# The Metal2 stubs stand back PAD_SPACE from the edge of their bar that faces the emitter pad, because the
# PCell's base bar lies closer to that wide pad than the wide-metal space Mn_e.
PAD_SPACE = 20

# stub lengths in whole steps
STUB_STEP = 100

# ring contacts clear of crossings
CROSSING_CLEARANCE = 200
RING_CONTACT_SPACES = 4

# stub cuts and ends
BAR_END_CLEARANCE = 80
STUB_END_ENCLOSURE = 60

# emitter strap to the mesh
EMITTER_STRAP_WIDTH = 600
EMITTER_STRAP_OVERLAP = 100

# Metal3 track offsets by net
TRACKS = {"IN": -2000, "base": -1000, "emitter": 0, "gate": 1000, "OUT": 2000}


def stub_spans(geometry, rules):
    """Bottom and top of the Metal2 stubs over the collector and the base bar, in the PCell's coordinates."""
    collector, base, emitter = geometry["collector"], geometry["base"], geometry["emitter"]
    spans = {"collector": (collector.bottom + PAD_SPACE, collector.top), "base": (base.bottom, base.top - PAD_SPACE)}
    space = min(spans["collector"][0] - emitter.top, emitter.bottom - spans["base"][1])
    if space < rules["Mn_e"]:
        raise RuntimeError(f"npn13G2 PCell: a Metal2 stub comes {space} nm from the emitter pad, closer than Mn_e")
    return spans


def stub_length(rules, height):
    """Shortest Metal2 stub of a height that meets the area rule Mn_d, rounded up to whole STUB_STEP."""
    steps = -(-rules["Mn_d"] // (height * STUB_STEP))
    return steps * STUB_STEP


@dataclass
class NpnArray:
    """The placed npn array: the outer edge of its ring, the geometry of its PCell, its row and column counts and
    the heights of the track vias by column and net."""
    outline: pya.Box
    geometry: dict
    rows: int
    columns: int
    tracks: dict

    def column_x(self, column):
        return column * self.geometry["pitch_x"]

    @property
    def mesh_inset(self):
        return (self.geometry["ring"] - MESH_WIDTH) // 2


def place_npn_array(drawing, npn, plan):
    """npn array with its first place at the origin inside a ring of dummies, with the terminals of every place
    taken to the tracks or to the substrate ring."""
    geometry = npn_geometry(drawing.layout, npn)
    kinds = array_kinds(plan)
    rows, columns = len(kinds), len(kinds[0])
    place_npn_instances(drawing, npn, geometry, rows, columns)
    tracks = connect_npn_terminals(drawing, geometry, kinds)

    outer = geometry["outer"]
    outline = box(outer.left, outer.bottom, outer.left + (columns - 1) * geometry["pitch_x"] + outer.width(),
                  outer.bottom + (rows - 1) * geometry["pitch_y"] + outer.height())
    return NpnArray(outline, geometry, rows, columns, tracks)


def place_npn_instances(drawing, npn, geometry, rows, columns):
    for row in range(rows):
        for column in range(columns):
            drawing.place(npn, column * geometry["pitch_x"], row * geometry["pitch_y"])


def connect_npn_terminals(drawing, geometry, kinds):
    """Metal2 stubs from the collector and base of each place, and its emitter, to the Metal3 track of their net
    over the column or down to the substrate ring on VSS. Return the heights of the track vias by column and net."""
    rules = drawing.rules
    for kind, nets in schematic.NPN_TERMINALS.items():
        if nets[3] != "VSS":
            raise ValueError(f"npn13G2 {kind}: the layout ties the substrate to the VSS ring, not to {nets[3]}")
    outer, ring = geometry["outer"], geometry["ring"]
    spans = stub_spans(geometry, rules)
    bar_cut = cut_rules(rules, 0)[0]
    track_cut = cut_rules(rules, 1)[0]
    ring_left = outer.left + ring // 2
    ring_right = outer.right - ring // 2
    mesh_inset = (ring - MESH_WIDTH) // 2
    tracks = {}

    def stub(column, place_y, bar, net, span):
        place_x = column * geometry["pitch_x"]
        target = ring_left if net == "VSS" else TRACKS[net]
        limit = bar.width() // 2 - bar_cut // 2 - BAR_END_CLEARANCE
        bar_via_x = max(-limit, min(limit, target))
        middle = (bar.bottom + bar.top) // 2
        drawing.cut(VIA1, place_x + bar_via_x, place_y + middle)

        # stub between the cuts
        bar_end = bar_cut // 2 + STUB_END_ENCLOSURE
        target_end = (bar_cut if net == "VSS" else track_cut) // 2 + STUB_END_ENCLOSURE
        if target >= bar_via_x:
            low, high = bar_via_x - bar_end, target + target_end
        else:
            low, high = target - target_end, bar_via_x + bar_end
        length = stub_length(rules, span[1] - span[0])
        if high - low < length:
            if target > bar_via_x:
                low = high - length
            else:
                high = low + length
        drawing.rect(METAL2, place_x + low, place_y + span[0], place_x + high, place_y + span[1])

        if net == "VSS":
            drawing.cut(VIA1, place_x + target, place_y + middle)
        else:
            drawing.cut(VIA2, place_x + target, place_y + middle)
            tracks.setdefault((column, net), []).append(place_y + middle)

    for row, kinds_in_row in enumerate(kinds):
        for column, kind in enumerate(kinds_in_row):
            collector, base, emitter, _ = schematic.NPN_TERMINALS[kind]
            place_x = column * geometry["pitch_x"]
            place_y = row * geometry["pitch_y"]
            stub(column, place_y, geometry["collector"], collector, spans["collector"])
            stub(column, place_y, geometry["base"], base, spans["base"])

            # emitter to ring or track
            if emitter == "VSS":
                strap = EMITTER_STRAP_WIDTH // 2
                drawing.rect(METAL2, place_x + geometry["emitter"].right - EMITTER_STRAP_OVERLAP, place_y - strap,
                             place_x + outer.right - mesh_inset, place_y + strap)
                drawing.cut(VIA1, place_x + ring_right, place_y)
            else:
                drawing.cut(VIA2, place_x + TRACKS[emitter], place_y)
                tracks.setdefault((column, emitter), []).append(place_y)
    return tracks


# The VSS and emitter buses are wider, because the reference current runs through them in series with carts_rzt.
BUSES = {"VSS": 1500, "emitter": 1500, "base": 600, "IN": 600, "gate": 600, "OUT": 600}
ARRAY_TO_BUSES = 1400

# ring ties to VSS
RING_TIE_COLUMNS = 3

# drop clearing step
DROP_STEP = 500


class Buses:
    """Metal4 buses by net below a top edge, the x of every tap on each, and the drops on Metal5 that reach them."""

    def __init__(self, top):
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
        is more than one.

        Arrays stay within two rows of cuts, so that the space V1_b or Vn_b holds and not the larger one of big
        arrays."""
        if any(abs(x - other) < DROP_SPACE for other in self.drops):
            raise RuntimeError(f"a drop of {net} at x {x / 1000:g} um comes too close to another drop")
        rows = 2 if columns > 1 else 1
        drawing.via_stack(x, y, bottom, 4, rows, columns)
        drawing.wire(METAL5, x, y, x, self.y[net], WIRE_WIDTH)
        drawing.via_stack(x, self.y[net], 3, 4, rows, columns)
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


def place_buses(drawing, array):
    """The buses below the array, reached by the array's tracks on Metal3."""
    buses = Buses(array.outline.bottom - ARRAY_TO_BUSES)
    for (column, net), places in array.tracks.items():
        x = array.column_x(column) + TRACKS[net]
        drawing.wire(METAL3, x, buses.y[net], x, max(places), TRACK_WIDTH)
        drawing.via_stack(x, buses.y[net], 2, 3)
        buses.taps[net].append(x)
    return buses


def base_feed_data(name, count):
    """The array data of RB, count units of carts_rzt's unit in series."""
    unit = design.design_unit(design.read(os.path.join(ROOT, RESISTOR_DESIGN)))
    return array_data(name, Series((unit,) * count))


# resistor arrays below the buses
BUSES_TO_RESISTORS = 2100
RESISTOR_SPACE = 2000

# carts_rzt tab and drop cuts
TAB_CUTS = 2
REFERENCE_CUT_COLUMNS = 3


def place_resistors(drawing, reference, base_feed, outline, buses):
    """carts_rzt and RB below the buses, each given as its cell, ports and inside edge of its ring, with RB
    at the array's left edge, and their drops to the buses. Return the outline of the two."""
    grid, ring_space = drawing.rules["grid"], drawing.rules["M1_b"]
    reference_cell, reference_ports, reference_inner = reference
    base_feed_cell, base_feed_ports, _ = base_feed
    top = buses.bottom - BUSES_TO_RESISTORS
    base_feed_box = base_feed_cell.bbox()
    base_feed_x = outline.left - base_feed_box.left
    base_feed_y = top - base_feed_box.top
    drawing.place(base_feed_cell, base_feed_x, base_feed_y)

    # carts_rzt under the array's middle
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
        limit = reference_inner.bottom + ring_space if side < 0 else reference_inner.top - ring_space
        tab = box(head.left, limit, head.right, head.top if side < 0 else head.bottom)
        drawing.add(METAL1, tab.moved(reference_x, reference_y))
        x, y = centre(tab, reference_x, reference_y)
        drawing.via_stack(x, y, 0, 1, TAB_CUTS, 1)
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


def transistor(layout, pcell, text):
    values = instance_parameters(text)
    cell = layout.create_cell(pcell, "SG13_dev", {"w": values["w"], "l": values["l"], "ng": int(values["ng"])})
    if cell is None:
        raise RuntimeError(f"SG13_dev {pcell} PCell not found")
    return Device(layout, cell)


# start-up NMOS beside the array
PULL_DOWN_GAP = 1200
PULL_DOWN_TOP_INSET = 1000
GATE_PAD_RISE = 1300
GATE_TIE_OFFSET = 1300
GATE_LINE_END = 1500
TIE_STRIPE_OFFSET = 2500

# gate pad on poly
GATE_PAD_OVERLAP = 100
GATE_PAD_REACH = 600
GATE_PAD_WIDTH = 600
GATE_CONTACT_OFFSET = 300

# ptap stripe
TIE_STRIPE_WIDTH = 500
TIE_STRIPE_PSD = 200
TIE_CONTACT_INSET = 300


@dataclass
class PullDown:
    """The placed start-up NMOS: its Activ, its source strip, its ptap stripe, and the tops on Metal3 of its
    drain's via and of its gate's supply via."""
    activ: pya.Box
    source: pya.Box
    tie_stripe: pya.Box
    sense: pya.Point
    gate_tie: pya.Point


def place_pull_down(drawing, nmos, array):
    """The start-up NMOS beside the array, with a ptap stripe along its length."""
    rules = drawing.rules
    grid, contact = rules["grid"], rules["Cnt_a"]
    line_width = contact_line_width(rules)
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

    # drain up to Metal3
    middle = drain.center()
    half = via_pad(rules, 0, 1) // 2
    drawing.rect(METAL1, middle.x - half, middle.y - half, middle.x + half, middle.y + half)
    sense = pya.Point(floor_to_grid(middle.x, grid), floor_to_grid(middle.y, grid))
    drawing.via_stack(sense.x, sense.y, 0, 2)

    # gate pad to supply
    pad_y = activ.bottom + GATE_PAD_RISE
    drawing.rect(GATPOLY, gate.right - GATE_PAD_OVERLAP, pad_y - GATE_PAD_WIDTH // 2, gate.right + GATE_PAD_REACH,
                 pad_y + GATE_PAD_WIDTH // 2)
    contact_left = gate.right + GATE_CONTACT_OFFSET
    drawing.cut(CONT, contact_left + contact // 2, pad_y)
    drawing.rect(METAL1, contact_left - rules["M1_c1"], pad_y - line_width // 2, activ.right + GATE_LINE_END,
                 pad_y + line_width // 2)
    gate_tie = pya.Point(activ.right + GATE_TIE_OFFSET, pad_y)
    drawing.via_stack(gate_tie.x, gate_tie.y, 0, 2)

    # ptap stripe
    stripe_left = activ.right + TIE_STRIPE_OFFSET
    stripe = box(stripe_left, activ.bottom, stripe_left + TIE_STRIPE_WIDTH, source.top)
    drawing.add(ACTIV, stripe)
    drawing.add(PSD, stripe.enlarged(TIE_STRIPE_PSD, TIE_STRIPE_PSD))
    inset = (TIE_STRIPE_WIDTH - MESH_WIDTH) // 2
    drawing.rect(METAL1, stripe.left + inset, stripe.bottom + inset, stripe.right - inset, stripe.top)
    contact_x = stripe.center().x
    y = stripe.bottom + TIE_CONTACT_INSET
    while y + contact < stripe.top - TIE_CONTACT_INSET:
        drawing.rect(CONT, contact_x - contact // 2, y, contact_x + contact // 2, y + contact)
        y += CONTACT_STEP
    return PullDown(activ, source, stripe, sense, gate_tie)


def draw_substrate_ring(drawing, array, buses, pull_down):
    """The contacted Metal1 mesh over the npn array's shared rings, its ties down to the VSS bus, and the start-up
    NMOS's source strap from the mesh to the ptap stripe."""
    geometry, outline = array.geometry, array.outline
    pitch_x, pitch_y, ring = geometry["pitch_x"], geometry["pitch_y"], geometry["ring"]
    inset = array.mesh_inset
    contact, space = drawing.rules["Cnt_a"], RING_CONTACT_SPACES * drawing.rules["Cnt_b"]

    # mesh with its contacts
    for index in range(array.columns + 1):
        x = outline.left + index * pitch_x
        drawing.rect(METAL1, x + inset, outline.bottom + inset, x + ring - inset, outline.top - inset)
        for segment in range(array.rows):
            low = outline.bottom + segment * pitch_y + ring + CROSSING_CLEARANCE
            high = low + pitch_y - ring - 2 * CROSSING_CLEARANCE
            y = low
            while y + contact <= high:
                drawing.rect(CONT, x + (ring - contact) // 2, y, x + (ring + contact) // 2, y + contact)
                y += contact + space
    for index in range(array.rows + 1):
        y = outline.bottom + index * pitch_y
        drawing.rect(METAL1, outline.left + inset, y + inset, outline.right - inset, y + ring - inset)
        for segment in range(array.columns):
            low = outline.left + segment * pitch_x + ring + CROSSING_CLEARANCE
            high = low + pitch_x - ring - 2 * CROSSING_CLEARANCE
            x = low
            while x + contact <= high:
                drawing.rect(CONT, x, y + (ring - contact) // 2, x + contact, y + (ring + contact) // 2)
                x += contact + space

    # ties to the VSS bus
    ring_y = outline.bottom + ring // 2
    for column in range(0, array.columns - 1, RING_TIE_COLUMNS):
        x = array.column_x(column) + geometry["outer"].right - ring // 2
        drawing.via_stack(x, ring_y, 0, 2)
        drawing.wire(METAL3, x, buses.y["VSS"], x, ring_y, WIRE_WIDTH)
        drawing.via_stack(x, buses.y["VSS"], 2, 3)
        buses.taps["VSS"].append(x)

    # NMOS source strap
    source, stripe = pull_down.source, pull_down.tie_stripe
    drawing.rect(METAL1, outline.right - ring + inset, source.bottom, stripe.right, source.top)


def contacts_along(drawing, left, right, y, step=CONTACT_STEP):
    """A row of contacts centred on y, from left to right."""
    size = drawing.rules["Cnt_a"]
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


# mirror group below the resistors
PMOS_TO_PULL_DOWN = 2200
RESISTORS_TO_WELL = 2000
ROW_TO_SENSE = 2000
SENSE_TO_INJECTOR = 1500

# NWell and ntap stripe
WELL_ENCLOSURE = 500
ROW_TO_NTAP = 1200
NTAP_WIDTH = 500
NTAP_METAL_INSET = 50

# contact row end inset
CONTACT_ROW_INSET = 200

# Metal2 lines below the row
LINE_DEPTHS = {"VDD": 1500, "base": 2800, "gate": 4000}
LINE_OVERHANG = 1000

# strips down to the lines
STRIP_WIDTH = 300
STRIP_OVERLAP = 100
STRIP_CUTS = 2

# gate bar over the gates
GATE_BAR_HEIGHT = 540
BAR_LINE_OVERRUN = 400

# dummy gate pads
DUMMY_PAD_WIDTH = 1000
DUMMY_PAD_TOP = 100
DUMMY_PAD_BOTTOM = 680
DUMMY_CONTACT_DEPTH = 430

# start-up PMOS wiring
SENSE_NECK_WIDTH = 2000
SENSE_LINE_DEPTH = 400
INJECTOR_GATE_RISE = 800
INJECTOR_CONTACT_RISE = 500


@dataclass
class MirrorRow:
    """The plan of the mirror row from the lower left of its Activ, with the right end of the group that the sense
    PMOS and the injector close."""
    finger: Device
    pattern: list
    nets: list
    x: int
    y: int
    pitch: int
    length: int
    right: int

    @property
    def top(self):
        return self.y + self.finger.activ.height()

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
    def gate_drop_x(self):
        return self.x + self.length + ROW_TO_SENSE // 2


@dataclass
class StartUp:
    """The x of the sense PMOS's gate and of the injector's drain, which the mirror row's lines reach."""
    sense_gate_x: int
    injector_drain_x: int


def plan_mirror_row(finger, sense, injector, right, well_top):
    """The row of mirror fingers, followed by the sense PMOS and the injector up to right, in an NWell whose top is
    well_top."""
    pattern = mirror_pattern(schematic.MIRROR_FINGERS)
    nets = strip_nets(pattern, {"A": "base", "B": "gate"})
    pitch = finger.right.left - finger.left.left
    length = (len(pattern) - 1) * pitch + finger.activ.width()
    x = right - (length + ROW_TO_SENSE + sense.activ.width() + SENSE_TO_INJECTOR + injector.activ.width())
    y = well_top - WELL_ENCLOSURE - NTAP_WIDTH - ROW_TO_NTAP - finger.activ.height()
    return MirrorRow(finger, pattern, nets, x, y, pitch, length, right)


def place_start_up_pmos(drawing, row, sense, injector, pull_down):
    """The sense PMOS and the injector beside the mirror row, with the sense node and the supply up to the NMOS.
    Return the places that the row's lines reach."""
    rules = drawing.rules
    line_width = contact_line_width(rules)
    line_y = row.line_y
    sense_x = row.x + row.length + ROW_TO_SENSE
    injector_x = sense_x + sense.activ.width() + SENSE_TO_INJECTOR
    sense_gate_x = sense_x + sense.gate.center().x
    sense_line = row.top - SENSE_LINE_DEPTH

    # sense PMOS
    drawing.place(sense.cell, sense_x, row.y)
    drawing.rect(GATPOLY, sense_gate_x - SENSE_NECK_WIDTH // 2, row.y + sense.activ.height(),
                 sense_gate_x + SENSE_NECK_WIDTH // 2, row.bar_top)
    drawing.cut(CONT, sense_gate_x, row.bar_y)
    source_x = sense_x + sense.left.center().x
    drain = sense.right.moved(sense_x, row.y)
    drawing.rect(METAL1, source_x - STRIP_WIDTH // 2, line_y["VDD"], source_x + STRIP_WIDTH // 2, row.y + STRIP_OVERLAP)
    drawing.via_stack(source_x, line_y["VDD"], 0, 1)
    drawing.rect(METAL1, drain.left, row.y + STRIP_OVERLAP, drain.right, sense_line + line_width // 2)

    # injector gate and drain
    drawing.place(injector.cell, injector_x, row.y)
    gate_x = injector_x + injector.gate.center().x
    injector_top = row.y + injector.activ.height()
    drawing.rect(GATPOLY, injector_x + injector.gate.left, injector_top, injector_x + injector.gate.right,
                 injector_top + INJECTOR_GATE_RISE)
    contact_y = injector_top + INJECTOR_CONTACT_RISE
    drawing.cut(CONT, gate_x, contact_y)
    drawing.rect(METAL1, gate_x - line_width // 2, contact_y - line_width // 2, gate_x + line_width // 2,
                 sense_line + line_width // 2)
    drawing.rect(METAL1, drain.left, sense_line - line_width // 2, pull_down.sense.x + via_pad(rules, 0, 1) // 2,
                 sense_line + line_width // 2)
    for strip, net in ((injector.left, "VDD"), (injector.right, "base")):
        x = injector_x + strip.center().x
        drawing.rect(METAL1, x - STRIP_WIDTH // 2, line_y[net], x + STRIP_WIDTH // 2, row.y + STRIP_OVERLAP)
        drawing.via_stack(x, line_y[net], 0, 1)

    # wiring up to the NMOS
    sense_node, gate_tie = pull_down.sense, pull_down.gate_tie
    drawing.via_stack(sense_node.x, sense_line, 0, 2)
    drawing.wire(METAL3, sense_node.x, sense_line, sense_node.x, sense_node.y, WIRE_WIDTH)
    drawing.via_stack(gate_tie.x, line_y["VDD"], 1, 2)
    drawing.wire(METAL3, gate_tie.x, line_y["VDD"], gate_tie.x, gate_tie.y, WIRE_WIDTH)
    return StartUp(sense_gate_x, injector_x + injector.right.center().x)


def place_mirror_row(drawing, row, start_up, pull_down):
    """The PMOS mirror row with its gate bar, dummy gates, lines, ntap stripe and the NWell that it shares with the
    sense PMOS and the injector."""
    rules = drawing.rules
    finger = row.finger
    line_width = contact_line_width(rules)
    line_y, strip_x = row.line_y, row.strip_x

    for index in range(len(row.pattern)):
        drawing.place(finger.cell, row.x + index * row.pitch, row.y)

    # strips down to their lines
    strip_pad = via_pad(rules, 0, STRIP_CUTS)
    for x, net in zip(strip_x, row.nets):
        drawing.rect(METAL1, x - STRIP_WIDTH // 2, line_y[net] - strip_pad // 2, x + STRIP_WIDTH // 2,
                     row.y + STRIP_OVERLAP)
        drawing.via_stack(x, line_y[net], 0, 1, STRIP_CUTS, 1)

    # gate bar and its line
    gate_left = row.x + row.pitch + finger.gate.left
    gate_right = row.x + (len(row.pattern) - 2) * row.pitch + finger.gate.right
    drawing.rect(GATPOLY, gate_left, row.gate_top, gate_right, row.bar_top)
    contacts_along(drawing, gate_left + CONTACT_ROW_INSET, gate_right - CONTACT_ROW_INSET, row.bar_y)
    drawing.rect(METAL1, gate_left, row.bar_y - line_width // 2, start_up.sense_gate_x + BAR_LINE_OVERRUN,
                 row.bar_y + line_width // 2)

    # dummy gates to the supply
    for index in (0, len(row.pattern) - 1):
        x = row.x + index * row.pitch + finger.gate.center().x
        contact_y = row.y - DUMMY_CONTACT_DEPTH
        drawing.rect(GATPOLY, x - DUMMY_PAD_WIDTH // 2, row.y - DUMMY_PAD_BOTTOM, x + DUMMY_PAD_WIDTH // 2,
                     row.y - DUMMY_PAD_TOP)
        drawing.cut(CONT, x, contact_y)
        strip = strip_x[index] if index == 0 else strip_x[index + 1]
        drawing.rect(METAL1, min(strip, x) - STRIP_WIDTH // 2, contact_y - line_width // 2,
                     max(strip, x) + STRIP_WIDTH // 2, contact_y + line_width // 2)

    # gate bar to gate line
    drawing.via_stack(row.gate_drop_x, row.bar_y, 0, 2)
    drawing.wire(METAL3, row.gate_drop_x, row.bar_y, row.gate_drop_x, line_y["gate"], WIRE_WIDTH)
    drawing.via_stack(row.gate_drop_x, line_y["gate"], 1, 2)

    # supply, base and gate lines
    line_left = row.x - LINE_OVERHANG
    drawing.wire(METAL2, line_left, line_y["VDD"], pull_down.gate_tie.x, line_y["VDD"], SUPPLY_WIDTH)
    drawing.wire(METAL2, line_left, line_y["base"], start_up.injector_drain_x, line_y["base"], WIRE_WIDTH)
    drawing.wire(METAL2, line_left, line_y["gate"], row.gate_drop_x, line_y["gate"], WIRE_WIDTH)

    # ntap stripe and NWell
    ntap_bottom = row.top + ROW_TO_NTAP
    ntap = box(row.x, ntap_bottom, row.right, ntap_bottom + NTAP_WIDTH)
    drawing.add(ACTIV, ntap)
    drawing.rect(METAL1, ntap.left + NTAP_METAL_INSET, ntap.bottom + NTAP_METAL_INSET, ntap.right - NTAP_METAL_INSET,
                 ntap.top - NTAP_METAL_INSET)
    contacts_along(drawing, ntap.left + CONTACT_ROW_INSET, ntap.right - CONTACT_ROW_INSET, ntap.center().y)
    half = finger.left.width() // 2
    drawing.rect(METAL1, strip_x[0] - half, row.top - STRIP_OVERLAP, strip_x[0] + half, ntap.top - NTAP_METAL_INSET)
    drawing.add(NWELL, box(row.x - WELL_ENCLOSURE, row.y - WELL_ENCLOSURE, ntap.right + WELL_ENCLOSURE,
                           ntap.top + WELL_ENCLOSURE))


def place_ports(drawing, buses, row):
    """The row's base and gate lines dropped to their buses, and the block's ports labelled."""
    buses.drop(drawing, "base", buses.clear(row.x + row.pitch // 2), row.line_y["base"], 1)
    buses.drop(drawing, "gate", buses.clear(row.x + 3 * row.pitch // 2), row.line_y["gate"], 1)
    for net in ("VSS", "IN", "OUT"):
        drawing.label(METAL4, net, min(buses.taps[net]), buses.y[net])

    # supply at the row's middle
    drawing.label(METAL2, "VDD", floor_to_grid(row.x + row.length // 2, drawing.rules["grid"]), row.line_y["VDD"])


def draw_block(block, resistor_file):
    """The layout of a block of the parameters block, with carts_rzt drawn from the design file that carts build
    wrote."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawing = CellDrawing(layout, layout.create_cell(block.name), kit_rules())

    # npn array and its buses
    npn = layout.create_cell("npn13G2", "SG13_dev", {})
    if npn is None:
        raise RuntimeError("SG13_dev npn13G2 PCell not found, so KLAYOUT_PATH must name the kit's libs.tech/klayout")
    plan = centroid_plan(block.units, schematic.reference_units(block) // block.units)
    array = place_npn_array(drawing, npn, plan)
    buses = place_buses(drawing, array)

    # resistor arrays under the buses
    with open(resistor_file) as stream:
        reference = resistor_array.draw(layout, json.load(stream), labels=False)
    base_feed = resistor_array.draw(layout, base_feed_data(f"{block.name}_rb", schematic.RB_UNITS), labels=False)
    resistors = place_resistors(drawing, reference, base_feed, array.outline, buses)

    # start-up NMOS and substrate ring
    pull_down = place_pull_down(drawing, transistor(layout, "nmos", schematic.PULL_DOWN), array)
    draw_substrate_ring(drawing, array, buses, pull_down)

    # mirror row and start-up PMOS
    finger = transistor(layout, "pmos", schematic.MIRROR)
    sense = transistor(layout, "pmos", schematic.SENSE)
    injector = transistor(layout, "pmos", schematic.INJECTOR)
    row = plan_mirror_row(finger, sense, injector, pull_down.activ.left - PMOS_TO_PULL_DOWN,
                          resistors.bottom - RESISTORS_TO_WELL)
    start_up = place_start_up_pmos(drawing, row, sense, injector, pull_down)
    place_mirror_row(drawing, row, start_up, pull_down)

    # Draw the buses last, because every drop and tie adds a tap that they must reach.
    place_ports(drawing, buses, row)
    buses.draw(drawing)
    return layout


def main():
    # KLayout's -rd puts resistor_design and out into this script's globals.
    resistor_array.write_gds(draw_block(PLAIN, resistor_design), out)


if __name__ == "__main__":
    main()
