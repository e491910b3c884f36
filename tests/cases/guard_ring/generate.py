import klayout.db as kdb

from carts.checks.layers import layer_numbers
from carts.kit import layout_rules
from carts.layout import RULES as ARRAY_RULES

LAYERS = layer_numbers(("activ_drw", "psd_drw", "nsd_drw", "nwell_drw", "cont_drw", "metal1_drw", "gatpoly_drw",
                        "salblock_drw", "extblock_drw", "polyres_drw", "res_drw"))
TYPES = ("rppd", "rsil", "rhigh")
RULES = layout_rules(ARRAY_RULES)

# The unit keeps the offsets of the kit's rppd PCell round its body, and the ring those of the project's
# resistor array, whose contact and pSD margins are 100 nm.
WIDTH = 500
LENGTH = 1440
MARGIN = 100
UNIT_PITCH = WIDTH + 2 * RULES["Sal_c"] + RULES["Sal_b"]
RING_WIDTH = RULES["Cnt_a"] + 2 * MARGIN
CONTACT_PITCH = RULES["Cnt_a"] + RULES["Cnt_b"]
SIDES = ("left", "right", "bottom", "top")


def draw(cell, name, *shapes):
    target = cell.shapes(cell.layout().layer(*LAYERS[name]))
    for shape in shapes:
        target.insert(shape)


def resistor(layout, name="rppd", kind="rppd", length=LENGTH, over=()):
    """A unit of the kind's layers, rppd, rsil, rhigh, rsil_without_res or no_body, with the layers named in
    over added across its body."""
    cell = layout.create_cell(name)
    middle = kdb.Box(-200, 0, WIDTH + 200, length)
    ends = (kdb.Box(-180, -610, WIDTH + 180, 0), kdb.Box(-180, length, WIDTH + 180, length + 610))
    if kind != "no_body":
        draw(cell, "polyres_drw", kdb.Box(0, 0, WIDTH, length))
    draw(cell, "extblock_drw", middle, *ends)
    draw(cell, "gatpoly_drw", kdb.Box(0, -430, WIDTH, 0), kdb.Box(0, length, WIDTH, length + 430))
    draw(cell, "cont_drw", kdb.Box(70, -360, WIDTH - 70, -200), kdb.Box(70, length + 200, WIDTH - 70, length + 360))
    draw(cell, "metal1_drw", kdb.Box(20, -430, WIDTH - 20, -130), kdb.Box(20, length + 130, WIDTH - 20, length + 430))

    # rsil carries RES without pSD or SalBlock, and rhigh is rppd with nSD over its body and ends
    if kind == "rsil":
        draw(cell, "res_drw", kdb.Box(0, 0, WIDTH, length))
    elif kind != "rsil_without_res":
        draw(cell, "psd_drw", middle, *ends)
        draw(cell, "salblock_drw", middle)
    if kind == "rhigh":
        draw(cell, "nsd_drw", middle, *ends)
    for layer in over:
        draw(cell, layer, middle)
    return cell


def contact_row(cell, start, stop, fixed, horizontal, cut):
    size = RULES["Cnt_a"]
    count = (stop - start + RULES["Cnt_b"]) // CONTACT_PITCH
    offset = start + (stop - start - (count * CONTACT_PITCH - RULES["Cnt_b"])) // 2
    offset -= offset % RULES["grid"]
    for index in range(count):
        low = offset + index * CONTACT_PITCH
        box = (kdb.Box(low, fixed, low + size, fixed + size) if horizontal
               else kdb.Box(fixed, low, fixed + size, low + size))
        if cut is None or not cut.overlaps(box):
            draw(cell, "cont_drw", box)


def ring(cell, core, sides=SIDES, psd=True, gap=False, metal1_gap=False, metal1_off_right=False, nwell=False,
         filled=False, inner_left=None):
    inner = core.enlarged(RULES["EXTB_c"] + MARGIN, RULES["EXTB_c"] + MARGIN)
    if inner_left is not None:
        inner = kdb.Box(inner_left, inner.bottom, inner.right, inner.top)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    shape = kdb.Region(outer) if filled else kdb.Region(outer) - kdb.Region(inner)

    # a cut of one contact pitch through the right side
    middle = (inner.bottom + inner.top) // 2
    middle -= middle % RULES["grid"]
    cut = kdb.Box(inner.right, middle, outer.right, middle + CONTACT_PITCH) if gap or metal1_gap else None
    draw(cell, "activ_drw", *(shape - kdb.Region(cut) if gap else shape).each())
    metal1 = shape - kdb.Region(cut) if cut else shape

    # the right side's Metal1 moved off its contacts, closed all the same
    if metal1_off_right:
        metal1 -= kdb.Region(kdb.Box(inner.right, inner.bottom, inner.right + MARGIN + RULES["Cnt_a"], inner.top))
    draw(cell, "metal1_drw", *metal1.each())
    if psd:
        plate = kdb.Region(outer.enlarged(MARGIN, MARGIN))
        draw(cell, "psd_drw", *(plate if filled else plate - kdb.Region(inner.enlarged(-MARGIN, -MARGIN))).each())
    if nwell:
        draw(cell, "nwell_drw", kdb.Box(outer.left - 500, middle, inner.left, middle + 1000))

    # contact rows clear of the corners, as the project's ring draws them
    clear = RING_WIDTH + RULES["Cnt_b"] - MARGIN
    rows = {
        "bottom": (outer.left + MARGIN, outer.right - MARGIN, outer.bottom + MARGIN, True),
        "top": (outer.left + MARGIN, outer.right - MARGIN, inner.top + MARGIN, True),
        "left": (outer.bottom + clear, outer.top - clear, outer.left + MARGIN, False),
        "right": (outer.bottom + clear, outer.top - clear, inner.right + MARGIN, False),
    }
    for side in sides:
        contact_row(cell, *rows[side], cut)
    return outer


def array(layout, name, units, ringed=True, **options):
    cell = layout.create_cell(name)
    core = kdb.Box()
    for slot, unit in enumerate(units):
        cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(slot * UNIT_PITCH, 0)))
        core += unit.bbox().moved(slot * UNIT_PITCH, 0)
    if ringed:
        ring(cell, core, **options)
    return cell


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def single(kind="rppd", **options):
    layout = new_layout()
    unit = resistor(layout, kind, kind)
    array(layout, "array", [unit] * 3, **options)
    return layout


def resistor_kinds():
    layout = new_layout()
    unit = resistor(layout)
    top = array(layout, "array", [unit] * 3)
    top.insert(kdb.CellInstArray(resistor(layout, "rsil", "rsil").cell_index(), kdb.Trans(-8000, 0)))
    top.insert(kdb.CellInstArray(resistor(layout, "rhigh", "rhigh").cell_index(), kdb.Trans(8000, 0)))
    return layout


def named(name, kind, over=()):
    """An array of units whose cells carry the PCell name of one type and the layers of another."""
    layout = new_layout()
    array(layout, "array", [resistor(layout, name, kind, over=over)] * 3)
    return layout


# one ringed array of each type, with unequal counts so that counts swapped between types show
def mixed():
    layout = new_layout()
    units = [resistor(layout, kind, kind) for kind in TYPES]
    array(layout, "array", [units[0]] + [units[1]] * 2 + [units[2]] * 3)
    return layout


def one_unit_without_body(kind="rppd"):
    layout = new_layout()
    unit = resistor(layout, kind, kind)
    array(layout, "array", [unit, resistor(layout, f"{kind}$1", "no_body"), unit])
    return layout


def pair_flat(bare_first):
    layout = new_layout()
    unit = resistor(layout)
    top = layout.create_cell("pair")
    for ringed in ((False, True) if bare_first else (True, False)):
        x = 0 if ringed != bare_first else 10000
        core = kdb.Box()
        for slot in range(3):
            top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x + slot * UNIT_PITCH, 0)))
            core += unit.bbox().moved(x + slot * UNIT_PITCH, 0)
        if ringed:
            ring(top, core)
    return layout


def pair_cells(bare_first, kind="rppd"):
    layout = new_layout()
    unit = resistor(layout, kind, kind)
    top = layout.create_cell("pair")
    for ringed in ((False, True) if bare_first else (True, False)):
        x = 0 if ringed != bare_first else 10000
        cell = array(layout, "ringed" if ringed else "bare", [unit] * 3, ringed=ringed)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
    return layout


# the array turned by 90 degrees inside the block, so that a wrong transformation moves every body
PLACEMENT = kdb.Trans(1, False, 20000, 5000)


def subcell(stray, kind="rppd"):
    layout = new_layout()
    unit = resistor(layout, kind, kind)
    cell = array(layout, "array", [unit] * 3)
    if stray:
        right = cell.bbox().right
        cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(right + 1000, 0)))
    block = layout.create_cell("block")
    block.insert(kdb.CellInstArray(cell.cell_index(), PLACEMENT))
    return layout


def block():
    layout = new_layout()
    resistor_array = array(layout, "carts_rzt", [resistor(layout)] * 5)
    base = array(layout, "rb", [resistor(layout, "rppd$1", length=2000)] * 4)

    # a transistor's substrate ring, Activ and pSD without contacts round no resistor
    transistor = layout.create_cell("npn13G2")
    ring(transistor, kdb.Box(0, 0, 2000, 2000), sides=())
    top = layout.create_cell("cgm_bias")
    for cell, x in ((resistor_array, 0), (base, 0), (transistor, 12000)):
        y = 6000 if cell is base else 0
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))
    return layout


def nested(outer_furthest):
    """Two rings round one array, each failing at its own step, with the one that gets further outside or inside."""
    layout = new_layout()
    unit = resistor(layout)
    cell = array(layout, "array", [unit] * 3, ringed=False)
    if outer_furthest:
        inner = ring(cell, cell.bbox(), inner_left=0)
        ring(cell, inner.enlarged(1000, 1000), sides=("right", "bottom", "top"))
    else:
        inner = ring(cell, cell.bbox(), sides=("left", "bottom", "top"))
        ring(cell, inner.enlarged(1000, 1000), metal1_gap=True)
    return layout


# The units are placed as one array instance of 3 by 2, with a bodiless unit beside them when short. Its rows
# lie a unit's length with both ends and a SalBlock space apart.
ROW_PITCH = LENGTH + 2 * 610 + RULES["Sal_b"]


def arrayed_cell(layout, short):
    unit = resistor(layout)
    cell = layout.create_cell("array")
    cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(UNIT_PITCH, 0),
                                  kdb.Vector(0, ROW_PITCH), 3, 2))
    if short:
        cell.insert(kdb.CellInstArray(resistor(layout, "rppd$1", "no_body").cell_index(),
                                      kdb.Trans(3 * UNIT_PITCH, 0)))
    ring(cell, cell.bbox())
    return cell


def arrayed(short):
    layout = new_layout()
    arrayed_cell(layout, short)
    return layout


# two of the arrays placed as one array instance in a block
def block_arrayed():
    layout = new_layout()
    cell = arrayed_cell(layout, short=False)
    top = layout.create_cell("block")
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(), kdb.Vector(20000, 0), kdb.Vector(0, 20000), 2, 1))
    return layout


def twin_holes(stray=False):
    """One ptap polygon with two holes, an array in each, the right ring's left side being the left ring's right
    side."""
    layout = new_layout()
    unit = resistor(layout)
    cell = layout.create_cell("twin")
    left = kdb.Box()
    for slot in range(3):
        cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(slot * UNIT_PITCH, 0)))
        left += unit.bbox().moved(slot * UNIT_PITCH, 0)
    shift = left.width() + 2 * (RULES["EXTB_c"] + MARGIN) + RING_WIDTH
    for slot in range(3):
        cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(shift + slot * UNIT_PITCH, 0)))
    ring(cell, left)
    outer = ring(cell, left.moved(shift, 0))
    if stray:
        cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(outer.right + 1000, 0)))
    return layout


def named_like_rppd(ringed=True):
    """A cell named rppd_x holding a bodiless resistor's shapes, which is no rppd device."""
    layout = new_layout()
    other = resistor(layout, "rppd_x", "no_body")
    if ringed:
        array(layout, "array", [resistor(layout)] * 3 + [other])
    else:
        array(layout, "array", [other] * 3, ringed=False)
    return layout


# a transistor's substrate ring alone
def no_resistor():
    layout = new_layout()
    ring(layout.create_cell("npn13G2"), kdb.Box(0, 0, 2000, 2000))
    return layout


CASES = {
    "closed": lambda: single(),
    "gap": lambda: single(gap=True),
    "no_psd": lambda: single(psd=False),
    "nwell_across": lambda: single(nwell=True),
    "metal1_gap": lambda: single(metal1_gap=True),
    "metal1_off_right": lambda: single(metal1_off_right=True),
    "filled_square": lambda: single(filled=True),
    "body_clear": lambda: single(inner_left=-RULES["grid"]),
    "body_touching": lambda: single(inner_left=0),
    "body_crossing": lambda: single(inner_left=RULES["grid"]),
    "resistor_kinds": resistor_kinds,
    "no_body": lambda: named("rppd", "no_body"),
    "rsil_named_rppd": lambda: named("rppd", "rsil"),
    "rhigh_named_rppd": lambda: named("rppd", "rhigh"),
    "rppd_named_rhigh": lambda: named("rhigh", "rppd"),
    "rsil_without_res": lambda: named("rsil", "rsil_without_res"),
    "rsil_under_psd": lambda: named("rsil", "rsil", over=("psd_drw",)),
    "rsil_under_salblock": lambda: named("rsil", "rsil", over=("salblock_drw",)),
    "rsil_under_nsd": lambda: named("rsil", "rsil", over=("nsd_drw",)),
    "mixed": mixed,
    "one_unit_without_body": one_unit_without_body,
    "pair_flat_bare_first": lambda: pair_flat(True),
    "pair_flat_bare_second": lambda: pair_flat(False),
    "pair_cells_bare_first": lambda: pair_cells(True),
    "pair_cells_bare_second": lambda: pair_cells(False),
    "subcell_ringed": lambda: subcell(False),
    "subcell_stray": lambda: subcell(True),
    "nested_outer_furthest": lambda: nested(True),
    "nested_inner_furthest": lambda: nested(False),
    "block": block,
    "arrayed": lambda: arrayed(short=False),
    "arrayed_short": lambda: arrayed(short=True),
    "block_arrayed": block_arrayed,
    "twin_holes": twin_holes,
    "twin_holes_stray": lambda: twin_holes(stray=True),
    "named_like_rppd": named_like_rppd,
    "no_resistor": no_resistor,
    "only_named_like_rppd": lambda: named_like_rppd(ringed=False),
    "no_top_cell": new_layout,
}
for side in SIDES:
    CASES[f"no_contacts_{side}"] = lambda side=side: single(sides=tuple(name for name in SIDES if name != side))

# the cases of each further type, named after the rppd case with the type appended
for kind in TYPES[1:]:
    CASES.update({
        f"closed_{kind}": lambda kind=kind: single(kind),
        f"gap_{kind}": lambda kind=kind: single(kind, gap=True),
        f"no_body_{kind}": lambda kind=kind: named(kind, "no_body"),
        f"one_unit_without_body_{kind}": lambda kind=kind: one_unit_without_body(kind),
        f"pair_cells_bare_first_{kind}": lambda kind=kind: pair_cells(True, kind),
        f"pair_cells_bare_second_{kind}": lambda kind=kind: pair_cells(False, kind),
        f"subcell_ringed_{kind}": lambda kind=kind: subcell(False, kind),
        f"subcell_stray_{kind}": lambda kind=kind: subcell(True, kind),
    })

# An rsil body is left without a touching case, since the ring's pSD reaches into its hole and takes the body's
# edge off the rsil body, as the deck derives it.
CASES["body_touching_rhigh"] = lambda: single("rhigh", inner_left=0)
