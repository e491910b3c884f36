import json
from pathlib import Path

import klayout.db as kdb
import pytest

import layout_cases
from blocks.cgm_bias import schematic
from blocks.cgm_bias.block import PLAIN
from carts import kit, layout
from carts.checks import layers
from carts.model import CartsError

ROOT = Path(__file__).resolve().parent.parent

block = layout_cases.load(ROOT / "blocks" / "cgm_bias" / "layout.py")


def places(plan, kind):
    return [(row, column) for row, line in enumerate(plan) for column, entry in enumerate(line) if entry == kind]


def centroid(points):
    return (sum(row for row, _ in points) / len(points), sum(column for _, column in points) / len(points))


def test_plan_holds_the_schematic_counts():
    plan = block.centroid_plan(schematic.UNITS, PLAIN.ratio)
    assert len(places(plan, "Q1")) == schematic.UNITS
    assert len(places(plan, "Q3")) == schematic.UNITS
    assert len(places(plan, "Q2")) == schematic.reference_units(PLAIN)


def test_plan_shares_one_centroid_and_mirrors_each_row():
    plan = block.centroid_plan(20, 8)
    middle = ((len(plan) - 1) / 2, (len(plan[0]) - 1) / 2)
    for kind in ("Q1", "Q2", "Q3"):
        assert centroid(places(plan, kind)) == pytest.approx(middle)
    assert all(line == line[::-1] for line in plan)


def test_plan_spreads_q1_over_the_columns():
    plan = block.centroid_plan(20, 8)
    columns = {column for _, column in places(plan, "Q1")}
    assert len(columns) == 20


def test_plan_at_ratio_one_keeps_twenty_of_each():
    plan = block.centroid_plan(20, 1)
    assert [len(places(plan, kind)) for kind in ("Q1", "Q2", "Q3")] == [20, 20, 20]


def test_plan_refuses_an_odd_unit_count():
    with pytest.raises(ValueError, match="even"):
        block.centroid_plan(21, 8)


def test_mirror_pattern_is_common_centroid_with_dummies():
    pattern = block.mirror_pattern(4)
    assert pattern == ["D", "A", "A", "B", "B", "B", "B", "A", "A", "D"]
    first = [index for index, kind in enumerate(pattern) if kind == "A"]
    second = [index for index, kind in enumerate(pattern) if kind == "B"]
    assert sum(first) / len(first) == sum(second) / len(second)


def test_mirror_pattern_refuses_an_odd_finger_count():
    with pytest.raises(ValueError, match="even"):
        block.mirror_pattern(3)


def test_strip_nets_share_drains_and_sources():
    nets = block.strip_nets(block.mirror_pattern(4), {"A": "base", "B": "gate"})
    assert nets == ["VDD", "VDD", "base", "VDD", "gate", "VDD", "gate", "VDD", "base", "VDD", "VDD"]


def test_strip_nets_refuse_a_dummy_beside_a_drain():
    with pytest.raises(ValueError, match="dummy"):
        block.strip_nets(["D", "A", "D"], {"A": "base"})


def test_strip_nets_refuse_a_row_ending_on_a_drain():
    with pytest.raises(ValueError, match="end"):
        block.strip_nets(["D", "A"], {"A": "base"})


def test_sizes_are_read_in_nanometres():
    values = block.parameters(schematic.MIRROR)
    assert block.nanometres(values["w"]) == 5000
    assert block.nanometres(values["l"]) == 10000
    with pytest.raises(ValueError, match="um"):
        block.nanometres("5")


def test_the_mirror_holds_the_schematic_sizes():
    values = block.parameters(schematic.MIRROR)
    width = block.nanometres(values["w"]) * schematic.MIRROR_FINGERS
    assert (width, block.nanometres(values["l"])) == (20000, 10000)


def test_rules_come_from_the_technology_file(tmp_path, monkeypatch):
    rules = {key: 0.1 for key in block.RULES}
    rules["grid"] = 0.005
    path = tmp_path / "ihp-sg13g2" / kit.TECH_FILE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"techParams": rules}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.layout_rules(block.RULES)["grid"] == 5
    del rules["Cnt_a"]
    path.write_text(json.dumps({"techParams": rules}))
    with pytest.raises(CartsError, match="Cnt_a"):
        kit.layout_rules(block.RULES)


def test_block_build_refuses_a_missing_script(tmp_path):
    with pytest.raises(CartsError, match="not found"):
        layout.build_block(tmp_path / "nothing.py", tmp_path / "out.gds", tmp_path / "nothing.json")


def test_block_command_needs_three_arguments(capsys):
    assert layout.main(["blocks/cgm_bias/layout.py"]) == 2
    assert "usage" in capsys.readouterr().err


def test_a_script_that_fails_leaves_no_gds(tmp_path):
    script = tmp_path / "broken.py"
    script.write_text("raise RuntimeError('no room for the drop')\n")
    resistor = tmp_path / "resistor.json"
    resistor.write_text("{}\n")
    gds = tmp_path / "out.gds"
    with pytest.raises(CartsError, match="no room for the drop"):
        layout.build_block(script, gds, resistor)
    assert not gds.exists()
    assert list(tmp_path.glob(".out.*")) == []


def test_block_script_gets_the_resistor_design_file(tmp_path):
    script = tmp_path / "echo.py"
    script.write_text("import pya\n"
                      "layout = pya.Layout()\n"
                      "layout.create_cell(open(resistor_design).read().strip())\n"
                      "layout.write(out)\n")
    resistor = tmp_path / "resistor.json"
    resistor.write_text("carts_rzt_read\n")
    gds = layout.build_block(script, tmp_path / "out.gds", resistor)
    drawn = kdb.Layout()
    drawn.read(str(gds))
    assert [cell.name for cell in drawn.top_cells()] == ["carts_rzt_read"]


def test_a_script_that_writes_nothing_fails(tmp_path):
    script = tmp_path / "silent.py"
    script.write_text("pass\n")
    resistor = tmp_path / "resistor.json"
    resistor.write_text("{}\n")
    with pytest.raises(CartsError, match="wrote no GDS"):
        layout.build_block(script, tmp_path / "out.gds", resistor)


# stand-ins for the kit's PCells, which only KLayout with the kit's library creates
NPN_OUTER = (-3150, -3130, 3150, 3580)
NPN_RING = 500


@pytest.fixture(scope="module")
def rules():
    return kit.layout_rules(block.RULES)


def blank():
    layout = block.pya.Layout()
    layout.dbu = 0.001
    return layout, block.CellDrawing(layout, layout.create_cell("top"))


def stand_in(layout, name, shapes):
    cell = layout.create_cell(name)
    for layer, items in shapes.items():
        for item in items:
            cell.shapes(layout.layer(*layer)).insert(item)
    return cell


def npn(layout):
    outer = block.pya.Box(*NPN_OUTER)
    ring = block.pya.Region(outer) - block.pya.Region(outer.enlarged(-NPN_RING, -NPN_RING))
    metal1 = [block.pya.Box(-975, -1260, 975, -1020), block.pya.Box(-350, -785, 350, 770),
              block.pya.Box(-925, 1010, 925, 1250)]
    return stand_in(layout, "npn", {block.ACTIV: [ring], block.METAL1: metal1,
                                    block.METAL2: [block.pya.Box(-925, -785, 925, 770)]})


def mos(layout, name, width, length):
    """A finger drawn as the kit's PCell draws one, strips at both ends and the gate past the Activ."""
    Box = block.pya.Box
    return block.Device(layout, stand_in(layout, name, {
        block.ACTIV: [Box(0, 0, length + 680, width)],
        block.METAL1: [Box(70, 0, 230, width), Box(length + 450, 0, length + 610, width)],
        block.GATPOLY: [Box(340, -180, length + 340, width + 180)],
    }))


def instances(drawing, cell):
    return [instance for instance in drawing.cell.each_inst() if instance.cell_index == cell.cell_index()]


def boxes(drawing, layer):
    return [shape.bbox() for shape in drawing.cell.shapes(drawing.layout.layer(*layer)).each() if not shape.is_text()]


def test_npn_array_outline_and_tracks_follow_the_plan(rules):
    layout, drawing = blank()
    cell = npn(layout)
    plan = block.centroid_plan(2, 1)
    array = block.place_npn_array(drawing, cell, plan, rules)
    assert plan == [["Q1", "Q3", "Q2", "Q2", "Q3", "Q1"]]
    assert len(instances(drawing, cell)) == 3 * 8
    assert (array.geometry["pitch_x"], array.geometry["pitch_y"], array.columns) == (5800, 6210, 8)
    assert array.outline == block.pya.Box(-3150, -3130, -3150 + 7 * 5800 + 6300, -3130 + 2 * 6210 + 6710)
    assert array.mesh_inset == (NPN_RING - block.MESH_WIDTH) // 2

    nets = {}
    for (column, net), heights in array.tracks.items():
        nets.setdefault(column, set()).add(net)
    q1, q2, q3 = {"base"}, {"gate", "base", "emitter"}, {"OUT", "IN"}
    assert nets == {1: q1, 2: q3, 3: q2, 4: q2, 5: q3, 6: q1}
    assert len(array.tracks[1, "base"]) == 2


def test_buses_stack_from_their_top_at_the_bus_space():
    buses = block.Buses(-1000, 190)
    edges = [(buses.y[net] + width // 2, buses.y[net] - width // 2) for net, width in block.BUSES.items()]
    assert edges[0][0] == -1000
    assert [low - top for (_, low), (top, _) in zip(edges, edges[1:])] == [block.BUS_SPACE] * (len(edges) - 1)
    assert buses.bottom == edges[-1][1]


def test_a_drop_within_the_drop_space_is_refused(rules):
    _, drawing = blank()
    buses = block.Buses(0, rules["V1_a"])
    buses.drop(drawing, "VSS", 0, -20000, 0)
    with pytest.raises(RuntimeError, match="too close"):
        buses.drop(drawing, "IN", block.DROP_SPACE - rules["grid"], -20000, 0)
    assert buses.clear(-block.DROP_SPACE) == -block.DROP_SPACE
    cleared = buses.clear(-block.DROP_SPACE + rules["grid"])
    assert cleared - block.DROP_STEP < block.DROP_SPACE <= cleared
    buses.drop(drawing, "IN", block.DROP_SPACE, -20000, 0)
    assert buses.taps == {**{net: [] for net in block.BUSES}, "VSS": [0], "IN": [block.DROP_SPACE]}


def test_buses_take_every_track_and_a_ring_tie_every_third_column(rules):
    layout, drawing = blank()
    array = block.place_npn_array(drawing, npn(layout), block.centroid_plan(2, 2), rules)
    buses = block.place_buses(drawing, array, rules)
    assert buses.y["VSS"] + block.BUSES["VSS"] // 2 == array.outline.bottom - block.ARRAY_TO_BUSES
    for column, net in array.tracks:
        assert array.column_x(column) + block.TRACKS[net] in buses.taps[net]

    # ties between the columns, never on the array's outer ring
    ring_middle = NPN_OUTER[2] - NPN_RING // 2
    assert sorted(buses.taps["VSS"]) == [column * array.geometry["pitch_x"] + ring_middle for column in (0, 3, 6)]
    assert array.columns == 10


def resistor(layout, name, width):
    """A resistor array's cell with its ports A, B and SUB and the inside edge of its ring."""
    Box = block.pya.Box
    cell = stand_in(layout, name, {block.ACTIV: [Box(-700, -600, width + 700, 8600)]})
    ports = {"A": Box(1000, 500, 1500, 900), "B": Box(width - 1500, 7100, width - 1000, 7500),
             "SUB": Box(width // 2 - 200, 0, width // 2 + 200, 400)}
    return cell, ports, Box(400, 400, width - 400, 7600)


@pytest.mark.parametrize("array_right, spaced", [(43000, False), (12000, True)])
def test_resistors_hang_below_the_buses_with_rb_at_the_array_edge(rules, array_right, spaced):
    layout, drawing = blank()
    reference = resistor(layout, "reference", 12000)
    base_feed = resistor(layout, "base_feed", 12000)
    outline = block.pya.Box(-3150, -3130, array_right, 10000)
    buses = block.Buses(outline.bottom - block.ARRAY_TO_BUSES, rules["V1_a"])
    placed = block.place_resistors(drawing, reference, base_feed, outline, buses, rules)

    [rb] = instances(drawing, base_feed[0])
    [rzt] = instances(drawing, reference[0])
    assert placed.top == buses.bottom - block.BUSES_TO_RESISTORS
    assert rb.bbox().left == outline.left and rb.bbox().top == placed.top
    gap = rzt.bbox().left - rb.bbox().right
    if spaced:
        assert gap == block.RESISTOR_SPACE
    else:
        assert gap > block.RESISTOR_SPACE
        assert abs(rzt.trans.disp.x + reference[1]["A"].center().x - outline.center().x) < rules["grid"]
    assert sorted(len(buses.taps[net]) for net in ("emitter", "VSS", "base", "IN")) == [1, 1, 1, 3]


def array_at(right, top):
    return block.NpnArray(block.pya.Box(-3150, -3130, right, top), {"ring": NPN_RING}, 8, {})


def test_pull_down_lies_along_the_array_with_its_gate_tie(rules):
    layout, drawing = blank()
    nmos = mos(layout, "nmos", 300, 20000)
    array = array_at(40000, 30000)
    pull_down = block.place_pull_down(drawing, nmos, array, rules)

    [instance] = instances(drawing, nmos.cell)
    assert instance.trans.rot == 1
    assert pull_down.activ.left - array.outline.right == block.PULL_DOWN_GAP
    assert array.outline.top - pull_down.activ.top == block.PULL_DOWN_TOP_INSET
    assert pull_down.activ.height() == nmos.activ.width()
    assert pull_down.gate_tie == block.pya.Point(pull_down.activ.right + block.GATE_TIE_OFFSET,
                                                 pull_down.activ.bottom + block.GATE_PAD_RISE)
    drain = instance.trans * nmos.left
    assert drain.contains(pull_down.sense)
    assert pull_down.sense.x % rules["grid"] == 0 and pull_down.sense.y % rules["grid"] == 0

    # source strap from the mesh over the array's ring
    mesh_left = array.outline.right - NPN_RING + array.mesh_inset
    assert any(shape.left == mesh_left for shape in boxes(drawing, block.METAL1))


def row_devices(layout):
    return mos(layout, "finger", 5000, 10000), mos(layout, "sense", 4000, 10000), mos(layout, "injector", 500, 1000)


def test_mirror_row_ends_left_of_the_pull_down_and_under_the_resistors(rules):
    layout, drawing = blank()
    finger, sense, injector = row_devices(layout)
    pull_down = block.PullDown(block.pya.Box(60000, -90000, 60300, 0), block.pya.Point(60150, -89850),
                               block.pya.Point(61300, -88700))
    resistors = block.pya.Box(0, -20000, 40000, 0)
    row = block.place_mirror_row(drawing, finger, sense, injector, pull_down, resistors, rules)

    assert row.right == pull_down.activ.left - block.PMOS_TO_PULL_DOWN
    [well] = boxes(drawing, block.NWELL)
    assert well.top == resistors.bottom - block.RESISTORS_TO_WELL
    assert (well.left, well.bottom, well.right) == (row.x - block.WELL_ENCLOSURE, row.y - block.WELL_ENCLOSURE,
                                                    row.right + block.WELL_ENCLOSURE)
    fingers = sorted(instance.trans.disp.x for instance in instances(drawing, finger.cell))
    assert fingers == [row.x + index * row.pitch for index in range(2 * schematic.MIRROR_FINGERS + 2)]
    assert row.top > row.y > row.line_y["VDD"] > row.line_y["base"] > row.line_y["gate"]
    assert instances(drawing, sense.cell) == [] and instances(drawing, injector.cell) == []


def test_start_up_pmos_stand_one_instance_each_beside_the_row(rules):
    layout, drawing = blank()
    finger, sense, injector = row_devices(layout)
    row = block.plan_mirror_row(finger, sense, injector, 50000, -20000)
    pull_down = block.PullDown(block.pya.Box(52200, -90000, 52500, 0), block.pya.Point(52350, -89850),
                               block.pya.Point(53500, -88700))
    block.place_start_up_pmos(drawing, row, pull_down, rules)

    placed = [(item.cell.name, item.trans.disp.x, item.trans.disp.y) for item in drawing.cell.each_inst()]
    assert sorted(placed) == [("injector", row.injector_x, row.y), ("sense", row.sense_x, row.y)]
    assert row.sense_x - (row.x + row.length) == block.ROW_TO_SENSE
    assert row.injector_x - (row.sense_x + sense.activ.width()) == block.SENSE_TO_INJECTOR
    assert row.right == 50000


def test_ports_are_labelled_on_their_buses_and_the_supply_line(rules):
    layout, drawing = blank()
    finger, sense, injector = row_devices(layout)
    row = block.plan_mirror_row(finger, sense, injector, 150000, -30000)
    buses = block.Buses(-1000, rules["V1_a"])
    for index, net in enumerate(block.BUSES):
        buses.taps[net] += [index * 1000 - 200000, 200000]
    block.place_ports(drawing, buses, row, rules)

    texts = {}
    for metal in (block.METAL2, block.METAL4):
        for shape in drawing.cell.shapes(layout.layer(*block.TEXT[metal])).each():
            texts[shape.text_string] = (metal, shape.text_pos.x, shape.text_pos.y)
    middle = row.x + row.length // 2
    assert texts == {
        "VSS": (block.METAL4, min(buses.taps["VSS"]), buses.y["VSS"]),
        "IN": (block.METAL4, min(buses.taps["IN"]), buses.y["IN"]),
        "OUT": (block.METAL4, min(buses.taps["OUT"]), buses.y["OUT"]),
        "VDD": (block.METAL2, middle - middle % rules["grid"], row.line_y["VDD"]),
    }
    assert len(buses.drops) == 2 and len(boxes(drawing, block.METAL4)) >= len(block.BUSES)


def kit_with_layers(tmp_path, monkeypatch, edit):
    """A kit folder whose LVS layer definitions are the kit's, changed by edit."""
    source = kit.kit_file(layers.DEFINITIONS)
    target = tmp_path / kit.KIT / layers.DEFINITIONS
    target.parent.mkdir(parents=True)
    target.write_text(edit(source.read_text()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_layers_come_from_the_kit_definitions(tmp_path, monkeypatch):
    kit_with_layers(tmp_path, monkeypatch, lambda text: text.replace("get_polygons(8, 0)", "get_polygons(108, 0)")
                    .replace("labels(8, 25)", "labels(108, 25)"))
    script = layout_cases.load(ROOT / "blocks" / "cgm_bias" / "layout.py", "layout_with_other_layers")
    assert script.METAL1 == (108, 0) and script.TEXT[script.METAL1] == (108, 25)
    assert script.METALS[1:] == block.METALS[1:]


def test_a_kit_without_a_layer_refuses_the_script(tmp_path, monkeypatch):
    kit_with_layers(tmp_path, monkeypatch, lambda text: text.replace("nwell_drw =", "nwell ="))
    with pytest.raises(CartsError, match="nwell_drw"):
        layout_cases.load(ROOT / "blocks" / "cgm_bias" / "layout.py", "layout_without_nwell")
