import klayout.db as kdb

from carts.checks.layers import layer_numbers
from carts.lef import text_layers

LAYERS = layer_numbers(("activ_drw", "metal1_drw", "metal1_pin", "via1_drw", "metal2_drw", "metal2_pin",
                        "metal3_drw", "metal3_pin", "metal4_drw", "topmetal2_drw"))
LAYERS.update(text_layers(("metal1_text", "metal2_text", "metal3_text")))

# The block spans -1.5 to 9 um across and -0.7 to 6.2 um up, a different width and height from a lower-left
# corner off the origin, so that swapped axes, a lost origin or a wrong unit each change what the LEF says.
OUTLINE = kdb.Box(-1500, -700, 9000, 6200)

# the ports' metal by net and layer, as the LEF must give it
IN = kdb.Box(0, 0, 3000, 400)
VSS_RAIL = kdb.Box(0, 3000, 8000, 3500)
VSS_STRAP = kdb.Box(7000, 1000, 7500, 3500)
VDD = kdb.Box(-1000, 5000, 6000, 5600)
OUT = kdb.Polygon([kdb.Point(4000, 0), kdb.Point(6000, 0), kdb.Point(6000, 600), kdb.Point(4600, 600),
                   kdb.Point(4600, 2400), kdb.Point(4000, 2400)])
PINS = {
    "IN": {"Metal1": [IN]},
    "OUT": {"Metal3": [OUT]},
    "VDD": {"Metal2": [VDD]},
    "VSS": {"Metal1": [VSS_RAIL], "Metal2": [VSS_STRAP]},
}

# inner metal, one Metal1 line 0.3 um above IN, closer than the obstructions' clearance round a pin
INNER_METAL1 = kdb.Box(0, 700, 3000, 900)

# The device cell is turned by 90 degrees and moved, so that it gives the block's lower-left corner through a
# transformation.
PLACEMENT = kdb.Trans(1, False, -600, -700)


def draw(cell, name, *shapes):
    target = cell.shapes(cell.layout().layer(*LAYERS[name]))
    for shape in shapes:
        target.insert(shape)


def label(cell, name, text, x, y):
    draw(cell, name, kdb.Text(text, kdb.Trans(x, y)))


def block(labels=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("device")
    draw(device, "activ_drw", kdb.Box(0, 0, 2000, 900))
    draw(device, "metal1_drw", kdb.Box(200, 100, 1800, 300))
    top = layout.create_cell("block")
    top.insert(kdb.CellInstArray(device.cell_index(), PLACEMENT))

    draw(top, "metal1_drw", IN, INNER_METAL1, VSS_RAIL)
    draw(top, "via1_drw", kdb.Box(7150, 3150, 7350, 3350))
    draw(top, "metal2_drw", VSS_STRAP, VDD)
    draw(top, "metal3_drw", OUT)
    draw(top, "metal4_drw", kdb.Box(1000, 1000, 3000, 2000))
    draw(top, "topmetal2_drw", kdb.Box(6000, 4000, 9000, 6200))
    if labels:
        label(top, "metal1_text", "IN", 500, 200)
        label(top, "metal1_pin", "VSS", 7500, 3250)
        label(top, "metal2_text", "VSS", 7250, 1500)
        label(top, "metal2_pin", "VDD", 0, 5300)
        label(top, "metal2_text", "VDD", 0, 5300)
        label(top, "metal3_pin", "OUT", 5800, 300)
    else:
        # a label inside a subcell is no port of the block
        label(device, "metal1_text", "X", 1000, 200)
    return layout, top


def split_port():
    layout, top = block()
    label(top, "metal1_text", "IN", 1500, 800)
    return layout


def floating_label():
    layout, top = block()
    label(top, "metal2_text", "OUT", 5000, 300)
    return layout


# a second port on the VSS strap, which Via1 joins to the VSS rail
def shared_net():
    layout, top = block()
    label(top, "metal2_text", "GND", 7250, 2500)
    return layout


def fine_grid():
    layout, _ = block()
    layout.dbu = 0.0005
    return layout


# The Metal2 piece fills out to the grid square from 2 to 4 um, and the clearance round the Metal1 pin cuts that
# square in two, so that the right part covers no metal.
def island():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("island")
    draw(top, "activ_drw", kdb.Box(0, 0, 6000, 2000))
    draw(top, "metal2_drw", kdb.Box(2000, 0, 2400, 400))
    draw(top, "metal1_drw", kdb.Box(3000, 0, 3200, 2000))
    label(top, "metal1_pin", "A", 3100, 1000)
    return layout


CASES = {
    "block": lambda: block()[0],
    "no_labels": lambda: block(labels=False)[0],
    "split_port": split_port,
    "floating_label": floating_label,
    "shared_net": shared_net,
    "fine_grid": fine_grid,
    "island": island,
}
