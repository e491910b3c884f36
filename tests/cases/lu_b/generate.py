import klayout.db as kdb

from carts.checks.layers import layer_numbers

LAYERS = layer_numbers(("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "cont_drw", "metal1_drw", "gatpoly_drw"))

# A tie is a 1 um square of P+ Activ whose right edge lies at x = 0 and which spans y from -500 to 500 nm, so an
# N+ box between those heights lies at its right-hand x from the tie.
TIE = kdb.Box(-1000, -500, 0, 500)
SQUARE = 300


def draw(cell, name, *shapes):
    target = cell.shapes(cell.layout().layer(*LAYERS[name]))
    for shape in shapes:
        target.insert(shape)


def tie(cell, box=TIE, contact=True, metal1=True):
    draw(cell, "activ_drw", box)
    draw(cell, "psd_drw", box.enlarged(100, 100))
    middle = box.center()
    if contact:
        draw(cell, "cont_drw", kdb.Box(middle.x - 80, middle.y - 80, middle.x + 80, middle.y + 80))
    if metal1:
        draw(cell, "metal1_drw", box)


def n_plus(cell, far, low=-150, high=150, width=SQUARE):
    """An N+ box whose far edge lies at x = far nm."""
    draw(cell, "activ_drw", kdb.Box(far - width, low, far, high))


def new_layout(name="top"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def square(far):
    layout, top = new_layout()
    tie(top)
    n_plus(top, far)
    return layout


def stripe(start, stop):
    layout, top = new_layout()
    tie(top)
    n_plus(top, stop, width=stop - start)
    return layout


def two_squares(first, second):
    layout, top = new_layout()
    tie(top, kdb.Box(-1000, -3000, 0, 3000))
    n_plus(top, first, 2000, 2300)
    n_plus(top, second, -2300, -2000)
    return layout


# an N+ square between two ties, the nearer one given first or second
def two_ties(near_first):
    layout, top = new_layout()
    near = kdb.Box(-1000, -500, 0, 500)
    far = kdb.Box(14000, -500, 15000, 500)
    for box in ((near, far) if near_first else (far, near)):
        tie(top, box)
    n_plus(top, 5000)
    return layout


# N+ stripe between two ties
def between(gap):
    layout, top = new_layout()
    tie(top)
    tie(top, kdb.Box(gap, -500, gap + 1000, 500))
    draw(top, "activ_drw", kdb.Box(200, -150, gap - 200, 150))
    return layout


# N+ from 0.2 to 30 um between ties 39.8 um apart
def short_of_second_tie():
    layout, top = new_layout()
    tie(top)
    tie(top, kdb.Box(39800, -500, 40800, 500))

    # Start the N+ at 0.2 um, since the tie's pSD over N+ Activ that butts the tie would widen the tie.
    n_plus(top, 30000, width=29800)
    return layout


# N+ square off the tie's corner
def diagonal(offset):
    layout, top = new_layout()
    tie(top, kdb.Box(-1000, -1000, 0, 0))
    draw(top, "activ_drw", kdb.Box(offset - SQUARE, offset - SQUARE, offset, offset))
    return layout


def in_nwell():
    layout, top = new_layout()
    tie(top)
    n_plus(top, 10000)
    n_plus(top, 30000)
    draw(top, "nwell_drw", kdb.Box(29000, -1500, 31000, 1500))
    return layout


# Activ under the nSD block
def under_block():
    layout, top = new_layout()
    tie(top)
    n_plus(top, 10000)
    n_plus(top, 30000)
    draw(top, "nsd_block", kdb.Box(29000, -1500, 31000, 1500))
    return layout


def without_tie(**options):
    layout, top = new_layout()
    tie(top, **options)
    n_plus(top, 5000)
    return layout


def no_p_plus():
    layout, top = new_layout()
    n_plus(top, 5000)
    draw(top, "metal1_drw", TIE)
    return layout


def no_n_plus():
    layout, top = new_layout()
    tie(top)
    return layout


# the N+ box inside a subcell, turned by 90 degrees and moved, beside a tie in the top cell
PLACEMENT = kdb.Trans(1, False, 0, 0)


def in_subcell(far):
    layout, top = new_layout()
    tie(top)
    device = layout.create_cell("nmos")
    n_plus(device, 150, -far, -far + SQUARE)
    top.insert(kdb.CellInstArray(device.cell_index(), PLACEMENT))
    return layout


def device_without_activ(arrayed=False):
    layout, top = new_layout()
    tie(top)
    device = layout.create_cell("nmos")
    draw(device, "gatpoly_drw", kdb.Box(0, 0, 130, 1000))
    if not arrayed:
        top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(5000, 0)))
        return layout

    # a bank of 3 by 2 devices as one array instance, in a subcell of its own
    bank = layout.create_cell("bank")
    bank.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(), kdb.Vector(1000, 0), kdb.Vector(0, 2000), 3, 2))
    top.insert(kdb.CellInstArray(bank.cell_index(), kdb.Trans(5000, 0)))
    return layout


def slanted():
    layout, top = new_layout()
    tie(top)
    draw(top, "activ_drw", kdb.Polygon([kdb.Point(2000, -150), kdb.Point(2600, -150), kdb.Point(2300, 150)]))
    return layout


CASES = {
    "square_19500": lambda: square(19500),
    "square_19900": lambda: square(19900),
    "square_20000": lambda: square(20000),
    "square_20100": lambda: square(20100),
    "square_20500": lambda: square(20500),
    "stripe_5000_25000": lambda: stripe(5000, 25000),
    "worse_first_pass": lambda: two_squares(19900, 19500),
    "worse_second_pass": lambda: two_squares(19500, 19900),
    "worse_first_fail": lambda: two_squares(20300, 20100),
    "worse_second_fail": lambda: two_squares(20100, 20300),
    "near_tie_first": lambda: two_ties(True),
    "near_tie_second": lambda: two_ties(False),
    "between_39800": lambda: between(39800),
    "between_40400": lambda: between(40400),
    "short_of_second_tie": short_of_second_tie,
    "diagonal_14000": lambda: diagonal(14000),
    "diagonal_15000": lambda: diagonal(15000),
    "in_nwell": in_nwell,
    "under_block": under_block,
    "no_tie": no_p_plus,
    "uncontacted_tie": lambda: without_tie(contact=False),
    "tie_without_metal1": lambda: without_tie(metal1=False),
    "no_n_plus": no_n_plus,
    "subcell_19900": lambda: in_subcell(19900),
    "subcell_20100": lambda: in_subcell(20100),
    "device_without_activ": device_without_activ,
    "bank_without_activ": lambda: device_without_activ(arrayed=True),
    "slanted": slanted,
}
