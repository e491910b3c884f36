import klayout.db as kdb
import pytest

from carts.checks import guard_ring, layers


def hierarchy():
    """A top cell holding a bank twice as one array instance and one rppd of its own. The bank holds rppd units
    as an array instance of 3 by 2, one nmos and one cell named like rppd."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    leaves = {}
    for name in ("rppd", "nmos$1", "rppd_x"):
        leaves[name] = layout.create_cell(name)
        leaves[name].shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 500, 1000))
    bank = layout.create_cell("bank")
    bank.insert(kdb.CellInstArray(leaves["rppd"].cell_index(), kdb.Trans(), kdb.Vector(1000, 0),
                                  kdb.Vector(0, 2000), 3, 2))
    bank.insert(kdb.CellInstArray(leaves["nmos$1"].cell_index(), kdb.Trans(4000, 0)))
    bank.insert(kdb.CellInstArray(leaves["rppd_x"].cell_index(), kdb.Trans(6000, 0)))
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(bank.cell_index(), kdb.Trans(), kdb.Vector(10000, 0), kdb.Vector(0, 10000), 2, 1))
    top.insert(kdb.CellInstArray(leaves["rppd"].cell_index(), kdb.Trans(0, -5000)))
    return layout


@pytest.mark.parametrize("pattern, bank, top", [
    pytest.param(guard_ring.DEVICE, 6, 13, id="rppd"),
    pytest.param(layers.N_PLUS_DEVICES, 1, 2, id="n_plus"),
    pytest.param(layers.DEVICES, 7, 15, id="any"),
])
def test_devices_below_count_array_members_through_subcells(pattern, bank, top):
    layout = hierarchy()
    assert layers.devices_below(layout, layout.cell("bank"), pattern) == bank
    assert layers.devices_below(layout, layout.cell("top"), pattern) == top


def test_device_cells_hold_no_devices():
    layout = hierarchy()
    counts = layers.device_counts(layout, guard_ring.is_device)
    assert {layout.cell(index).name: number for index, number in counts.items()} == {
        "rppd": 0, "nmos$1": 0, "rppd_x": 0, "bank": 6, "top": 13}


# cell names that the kit's PCells take, and names that only begin or end like them
@pytest.mark.parametrize("pattern, taken, refused", [
    pytest.param(guard_ring.DEVICE, ["rppd", "rppd$1", "rppd$12"],
                 ["rppd_x", "rppd$1x", "rppd$", "xrppd", "rppdx", "rsil"], id="rppd"),
    pytest.param(layers.N_PLUS_DEVICES, ["nmos", "rfnmosHV$3", "npn13G2", "npn13G2L$1", "npn13G2V"],
                 ["nmos_x", "nmosHV$2_b", "pmos", "npn13G2X", "xnmos"], id="n_plus"),
    pytest.param(layers.DEVICES, ["pmosHV", "rppd$2", "rsil", "rhigh", "rfcmim", "ptap1", "ntap1$4"],
                 ["rppd_x", "cmim2", "ptap", "ptap1_ring", "via_stack"], id="any"),
])
def test_device_names_are_whole_names(pattern, taken, refused):
    assert [name for name in taken if not pattern.match(name)] == []
    assert [name for name in refused if pattern.match(name)] == []


def nested():
    """A top cell holding a bank twice and a shape of its own. The bank holds a unit as an array instance of
    3 by 1 and a shape of its own, and the unit holds two shapes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    unit = layout.create_cell("unit")
    unit.shapes(layer).insert(kdb.Box(0, 0, 500, 1000))
    unit.shapes(layer).insert(kdb.Box(600, 0, 700, 1000))
    bank = layout.create_cell("bank")
    bank.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(1000, 0), kdb.Vector(0, 2000), 3, 1))
    bank.shapes(layer).insert(kdb.Box(0, -3000, 5000, -2000))
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(bank.cell_index(), kdb.Trans(), kdb.Vector(10000, 0), kdb.Vector(0, 10000), 2, 1))
    top.shapes(layer).insert(kdb.Box(0, -9000, 500, -8000))
    return layout


# each judged cell counts the shapes below itself, also when it is placed inside another judged cell
@pytest.mark.parametrize("cell, shapes, sources", [
    ("top", 15, {"top": 1, "bank": 2, "unit": 12}),
    ("bank", 7, {"bank": 1, "unit": 6}),
    ("unit", 2, {"unit": 2}),
])
def test_shapes_judged_are_counted_for_each_cell(cell, shapes, sources):
    layout = nested()
    numbers = {"metal1_drw": (1, 0), "metal2_drw": (2, 0)}
    assert layers.flatten(layout, layout.cell(cell), numbers)[1] == {"metal1_drw": shapes, "metal2_drw": 0}
    assert layers.regions_by_cell(layout, layout.cell(cell), numbers)[1] == {"metal1_drw": sources, "metal2_drw": {}}
