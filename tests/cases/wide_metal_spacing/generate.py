import klayout.db as kdb

from carts.checks.layers import layer_numbers
from carts.kit import drc_rules

LAYERS = layer_numbers(("metal1_drw", "metal2_drw", "topmetal2_drw", "activ_drw"))
RULES = drc_rules(("M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr", "Mn_e", "Mn_e_w", "Mn_e_cr",
                   "Mn_f", "Mn_f_w", "Mn_f_cr", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", "TM2_a"))
STEP = 5

# each layer with the key of its wide-line rule and a narrow line's width
METALS = {
    "metal1": ("metal1_drw", "M1_e", 200),
    "metal2": ("metal2_drw", "Mn_e", 200),
    "topmetal2": ("topmetal2_drw", "TM2_bR", RULES["TM2_a"]),
}


def draw(cell, name, *shapes):
    target = cell.shapes(cell.layout().layer(*LAYERS[name]))
    for shape in shapes:
        target.insert(shape)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def pair(cell, layer, first, second, space, run, y=0):
    """Two lines side by side, the first ending at x = 0 and the second beginning at x = space."""
    length = run + 4 * space
    draw(cell, layer, kdb.Box(-first, y, 0, y + length), kdb.Box(space, y + 2 * space, space + second, y + 2 * space + run))


def case(metal, first=None, second=None, space=None, run=None):
    layer, key, narrow = METALS[metal]
    width = RULES[f"{key}_w"] + STEP
    layout, top = new_layout()
    pair(top, layer, width if first is None else first, narrow if second is None else second,
         RULES[key] - STEP if space is None else space, RULES[f"{key}_cr"] + STEP if run is None else run)
    return layout


# two pairs at unequal spaces, the smaller first or second
def two_pairs(metal, spaces):
    layer, key, narrow = METALS[metal]
    width = RULES[f"{key}_w"] + STEP
    run = RULES[f"{key}_cr"] + STEP
    layout, top = new_layout()
    for number, space in enumerate(spaces):
        pair(top, layer, width, narrow, space, run, y=number * (run + 10 * RULES[key] + 10000))
    return layout


# U with wide arms across its notch
def notch(metal):
    layer, key, _ = METALS[metal]
    width = RULES[f"{key}_w"] + STEP
    space = RULES[key] - STEP
    run = RULES[f"{key}_cr"] + STEP
    layout, top = new_layout()
    draw(top, layer, kdb.Box(0, 0, width, run + width), kdb.Box(width + space, 0, 2 * width + space, run + width),
         kdb.Box(0, 0, 2 * width + space, width))
    return layout


# Make the lip 0.2 um along the side, shorter than the rule's width, so that the opening leaves it out and
# the line's own edge stops at it.
LIP = kdb.Box(0, 2400, 50, 2600)


def lip():
    layer, key, narrow = METALS["metal1"]
    layout, top = new_layout()
    draw(top, layer, kdb.Box(-RULES[f"{key}_w"] - STEP, 0, 0, 5000), LIP, kdb.Box(210, 0, 210 + narrow, 5000))
    return layout


# a TopMetal2 neighbour from 29 to 80 um beside a wide line from 0 to 100 um
def short_neighbour():
    layer, key, narrow = METALS["topmetal2"]
    layout, top = new_layout()
    space = RULES[key] - 100
    draw(top, layer, kdb.Box(-RULES[f"{key}_w"] - STEP, 0, 0, 100000), kdb.Box(space, 29000, space + narrow, 80000))
    return layout


# the pair inside a subcell, turned by 90 degrees and moved
PLACEMENT = kdb.Trans(1, False, 3000, -2000)


def in_subcell(space):
    layer, key, narrow = METALS["metal1"]
    layout, top = new_layout()
    cell = layout.create_cell("strap")
    pair(cell, layer, RULES[f"{key}_w"] + STEP, narrow, space, RULES[f"{key}_cr"] + STEP)
    top.insert(kdb.CellInstArray(cell.cell_index(), PLACEMENT))
    return layout


def device_without_metal1(arrayed=False):
    layout, top = new_layout()
    device = layout.create_cell("rppd")
    draw(device, "activ_drw", kdb.Box(0, 0, 500, 1000))
    if not arrayed:
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(0, 0)))
        return layout

    # a bank of 3 by 2 devices as one array instance, in a subcell of its own
    bank = layout.create_cell("bank")
    bank.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(), kdb.Vector(1000, 0), kdb.Vector(0, 2000), 3, 2))
    top.insert(kdb.CellInstArray(bank.cell_index(), kdb.Trans(0, 0)))
    return layout


CASES = {}
for metal, (_, key, narrow) in METALS.items():
    space = RULES[key]
    width = RULES[f"{key}_w"]
    run = RULES[f"{key}_cr"]
    CASES.update({
        f"{metal}_space_on_limit": lambda metal=metal, space=space: case(metal, space=space),
        f"{metal}_space_below": lambda metal=metal, space=space: case(metal, space=space - STEP),
        f"{metal}_run_on_limit": lambda metal=metal, run=run: case(metal, run=run),
        f"{metal}_run_above": lambda metal=metal, run=run: case(metal, run=run + STEP),
        f"{metal}_width_on_limit": lambda metal=metal, width=width: case(metal, first=width, second=width),
        f"{metal}_width_above": lambda metal=metal, width=width: case(metal, first=width + STEP),
        f"{metal}_both_wide": lambda metal=metal, width=width: case(metal, first=width + STEP, second=width + STEP),
        f"{metal}_least_first_pass": lambda metal=metal, space=space: two_pairs(metal, (space + 20, space + 50)),
        f"{metal}_least_second_pass": lambda metal=metal, space=space: two_pairs(metal, (space + 50, space + 20)),
        f"{metal}_least_first_fail": lambda metal=metal, space=space: two_pairs(metal, (space - 20, space - 10)),
        f"{metal}_least_second_fail": lambda metal=metal, space=space: two_pairs(metal, (space - 10, space - 20)),
        f"{metal}_notch": lambda metal=metal: notch(metal),
    })

# the 0.6 um rule beside lines wider than 10 um over runs above 10 um
for metal, key in (("metal1", "M1_f"), ("metal2", "Mn_f")):
    wide = RULES[f"{key}_w"] + STEP
    for space in (RULES[key] - 10, RULES[key] + 10):
        CASES[f"{metal}_ten_{space}"] = lambda metal=metal, key=key, wide=wide, space=space: case(
            metal, first=wide, second=wide, space=space, run=RULES[f"{key}_cr"] + STEP)

CASES.update({
    "subcell_on_limit": lambda: in_subcell(RULES["M1_e"]),
    "subcell_below": lambda: in_subcell(RULES["M1_e"] - STEP),
    "device_without_metal1": device_without_metal1,
    "bank_without_metal1": lambda: device_without_metal1(arrayed=True),
    "metal1_lip": lip,
    "topmetal2_short_neighbour": short_neighbour,
})
