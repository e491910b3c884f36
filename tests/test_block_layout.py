import json
from pathlib import Path

import klayout.db as kdb
import pytest

import layout_cases
from blocks.cgm_bias import schematic
from blocks.cgm_bias.block import PLAIN
from carts import design, kit, layout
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


def test_transistor_sizes_are_the_schematic_text():
    assert block.instance_parameters(schematic.MIRROR) == {"w": "5u", "l": "10u", "ng": "1"}


def kit_tables(tmp_path, monkeypatch, params, deck):
    for relative, key, table in ((kit.TECH_FILE, "techParams", params), (kit.DRC_RULES_FILE, "drc_rules", deck)):
        path = tmp_path / kit.KIT / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({key: table}))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_rules_are_read_by_name_from_the_kit_tables(tmp_path, monkeypatch):
    params = {key: 0.1 for key in block.LENGTH_RULES + block.AREA_RULES}
    params.update(grid=0.005, Mn_d=0.15, Mn_e=0.5, Mn_e_w=0.5)
    deck = {"Mn_e": 0.3, "Mn_e_w": 0.4}
    kit_tables(tmp_path, monkeypatch, params, deck)
    rules = block.kit_rules()
    assert (rules["grid"], rules["V1_b"], rules["Mn_d"], rules["Mn_e"], rules["Mn_e_w"]) == (5, 100, 150000, 300, 400)

    del deck["Mn_e_w"]
    kit_tables(tmp_path, monkeypatch, params, deck)
    with pytest.raises(CartsError, match="Mn_e_w"):
        block.kit_rules()
    for key in ("Vn_c1", "Mn_d"):
        kit_tables(tmp_path, monkeypatch, {name: value for name, value in params.items() if name != key},
                   {"Mn_e": 0.3, "Mn_e_w": 0.4})
        with pytest.raises(CartsError, match=key):
            block.kit_rules()

    # an area off the whole nm2 and one given with a unit
    for area in (0.1440005, "0.144u"):
        kit_tables(tmp_path, monkeypatch, {**params, "Mn_d": area}, {"Mn_e": 0.3, "Mn_e_w": 0.4})
        with pytest.raises(CartsError, match="Mn_d .* is not an area"):
            block.kit_rules()


def test_the_kit_gives_the_rules_that_the_layout_was_drawn_with():
    rules = block.kit_rules()
    assert {key: rules[key] for key in ("V1_a", "V1_b", "V1_c1", "Vn_a", "Vn_b", "Vn_c1", "M1_b", "Mn_e", "Mn_e_w",
                                        "Mn_d")} == {
        "V1_a": 190, "V1_b": 220, "V1_c1": 50, "Vn_a": 190, "Vn_b": 220, "Vn_c1": 50, "M1_b": 180, "Mn_e": 240,
        "Mn_e_w": 390, "Mn_d": 144000}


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
    return block.kit_rules()


def blank(rules):
    layout = block.pya.Layout()
    layout.dbu = 0.001
    return layout, block.CellDrawing(layout, layout.create_cell("top"), rules)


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


def finger_stand_in(layout, name, width, length):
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
    layout, drawing = blank(rules)
    cell = npn(layout)
    plan = block.centroid_plan(2, 1)
    array = block.place_npn_array(drawing, cell, plan)
    assert plan == [["Q1", "Q3", "Q2", "Q2", "Q3", "Q1"]]
    assert len(instances(drawing, cell)) == 3 * 8
    assert (array.geometry["pitch_x"], array.geometry["pitch_y"], array.rows, array.columns) == (5800, 6210, 3, 8)
    assert array.outline == block.pya.Box(-3150, -3130, -3150 + 7 * 5800 + 6300, -3130 + 2 * 6210 + 6710)
    assert array.mesh_inset == (NPN_RING - block.MESH_WIDTH) // 2

    nets = {}
    for (column, net), heights in array.tracks.items():
        nets.setdefault(column, set()).add(net)
    q1, q2, q3 = {"base"}, {"gate", "base", "emitter"}, {"OUT", "IN"}
    assert nets == {1: q1, 2: q3, 3: q2, 4: q2, 5: q3, 6: q1}
    assert len(array.tracks[1, "base"]) == 2


def track_nets(rules, monkeypatch, terminals):
    """The track vias of the first Q1 column by net, as heights within the Q1's place."""
    monkeypatch.setitem(schematic.NPN_TERMINALS, "Q1", terminals)
    layout, drawing = blank(rules)
    array = block.place_npn_array(drawing, npn(layout), block.centroid_plan(2, 1))
    pitch_y = array.geometry["pitch_y"]
    return {net: [height - pitch_y for height in heights] for (column, net), heights in array.tracks.items()
            if column == 1}


def test_npn_terminals_follow_the_schematic_map(rules, monkeypatch):
    collector, base = (1010 + 1250) // 2, (-1260 - 1020) // 2
    assert track_nets(rules, monkeypatch, ("gate", "base", "emitter", "VSS")) == {
        "gate": [collector], "base": [base], "emitter": [0]}
    assert track_nets(rules, monkeypatch, ("OUT", "VSS", "VSS", "VSS")) == {"OUT": [collector]}
    assert track_nets(rules, monkeypatch, ("VSS", "IN", "VSS", "VSS")) == {"IN": [base]}
    with pytest.raises(ValueError, match="substrate"):
        track_nets(rules, monkeypatch, ("base", "base", "VSS", "IN"))


def bars(collector_space, base_space):
    """Stub geometry with the stubs the given spaces from an emitter pad between y 0 and 1000."""
    Box = block.pya.Box
    collector_bottom = 1000 + collector_space - block.PAD_SPACE
    base_top = -base_space + block.PAD_SPACE
    return {"collector": Box(-900, collector_bottom, 900, collector_bottom + 240),
            "base": Box(-900, base_top - 240, 900, base_top), "emitter": Box(-900, 0, 900, 1000)}


@pytest.mark.parametrize("collector_side", [True, False])
def test_a_stub_closer_to_the_emitter_pad_than_mn_e_is_refused(rules, collector_side):
    space = rules["Mn_e"]
    spans = block.stub_spans(bars(space, space), rules)
    assert spans == {"collector": (1000 + space, 1000 + space - block.PAD_SPACE + 240),
                     "base": (-space - 240 + block.PAD_SPACE, -space)}
    near = (space - rules["grid"], space + 500) if collector_side else (space + 500, space - rules["grid"])
    with pytest.raises(RuntimeError, match="Mn_e"):
        block.stub_spans(bars(*near), rules)


def test_the_kit_pcell_keeps_its_stubs_clear_of_the_emitter_pad(rules):
    layout, _ = blank(rules)
    spans = block.stub_spans(block.npn_geometry(layout, npn(layout)), rules)
    assert spans == {"collector": (1030, 1250), "base": (-1260, -1040)}


def test_stubs_meet_the_area_rule_in_whole_steps(rules):
    area = rules["Mn_d"]
    assert block.stub_length(rules, 220) == 700
    assert block.stub_length({"Mn_d": 240 * 6 * block.STUB_STEP}, 240) == 6 * block.STUB_STEP
    assert block.stub_length({"Mn_d": 240 * 6 * block.STUB_STEP + 1}, 240) == 7 * block.STUB_STEP
    assert all(block.stub_length(rules, height) * height >= area for height in (180, 220, 240, 300))


def test_short_stubs_are_drawn_at_the_stub_length(rules):
    layout, drawing = blank(rules)
    block.place_npn_array(drawing, npn(layout), block.centroid_plan(2, 1))
    lengths = {stub.width() for stub in boxes(drawing, block.METAL2) if stub.height() == 220}
    assert min(lengths) == block.stub_length(rules, 220)


def distinct_rules(rules):
    return {**rules, "V1_a": 150, "V1_b": 250, "V1_c1": 60, "Vn_a": 200, "Vn_b": 300, "Vn_c1": 80, "Mn_e_w": 100}


def test_a_via_stack_takes_the_rules_of_each_level(rules):
    _, drawing = blank(distinct_rules(rules))
    drawing.via_stack(0, 0, 0, 3, 2, 3)
    for layer, size, space in ((block.VIA1, 150, 250), (block.VIA2, 200, 300), (block.VIA3, 200, 300)):
        cuts = sorted(boxes(drawing, layer), key=lambda cut: (cut.bottom, cut.left))
        assert len(cuts) == 6 and {(cut.width(), cut.height()) for cut in cuts} == {(size, size)}
        assert cuts[1].left - cuts[0].right == space and cuts[3].bottom - cuts[0].top == space
    assert [cut.width() for cut in boxes(drawing, block.VIA4)] == []

    # Metal1 encloses Via1 only, the other metals the larger Vn arrays
    pads = {metal: boxes(drawing, metal) for metal in block.METALS[:4]}
    assert [(pad.width(), pad.height()) for pad in pads[block.METAL1]] == [
        (3 * 150 + 2 * 250 + 120, 2 * 150 + 250 + 120)]
    for metal in block.METALS[1:4]:
        assert [(pad.width(), pad.height()) for pad in pads[metal]] == [(3 * 200 + 2 * 300 + 160, 2 * 200 + 300 + 160)]


def test_a_via_pad_is_never_narrower_than_the_wide_metal_width(rules):
    assert block.via_pad(rules, 0, 1) == rules["Mn_e_w"]
    assert block.via_pad(rules, 1, 3) == 3 * rules["Vn_a"] + 2 * rules["Vn_b"] + 2 * rules["Vn_c1"]
    _, drawing = blank(rules)
    with pytest.raises(ValueError, match="runs up"):
        drawing.via_stack(0, 0, 2, 2)


def test_cuts_take_their_size_from_their_layer(rules):
    _, drawing = blank(distinct_rules(rules))
    for layer in (block.CONT, block.VIA1, block.VIA2, block.VIA4):
        drawing.cut(layer, 1000, 1000)
    sizes = {layer: [cut.width() for cut in boxes(drawing, layer)] for layer in (block.CONT, block.VIA1, block.VIA2,
                                                                                 block.VIA4)}
    assert sizes == {block.CONT: [rules["Cnt_a"]], block.VIA1: [150], block.VIA2: [200], block.VIA4: [200]}


def test_buses_stack_from_their_top_at_the_bus_space():
    buses = block.Buses(-1000)
    edges = [(buses.y[net] + width // 2, buses.y[net] - width // 2) for net, width in block.BUSES.items()]
    assert edges[0][0] == -1000
    assert [low - top for (_, low), (top, _) in zip(edges, edges[1:])] == [block.BUS_SPACE] * (len(edges) - 1)
    assert buses.bottom == edges[-1][1]


def test_a_drop_within_the_drop_space_is_refused(rules):
    _, drawing = blank(rules)
    buses = block.Buses(0)
    buses.drop(drawing, "VSS", 0, -20000, 0)
    with pytest.raises(RuntimeError, match="too close"):
        buses.drop(drawing, "IN", block.DROP_SPACE - rules["grid"], -20000, 0)
    assert buses.clear(-block.DROP_SPACE) == -block.DROP_SPACE
    cleared = buses.clear(-block.DROP_SPACE + rules["grid"])
    assert cleared - block.DROP_STEP < block.DROP_SPACE <= cleared
    buses.drop(drawing, "IN", block.DROP_SPACE, -20000, 0)
    assert buses.taps == {**{net: [] for net in block.BUSES}, "VSS": [0], "IN": [block.DROP_SPACE]}


def test_buses_take_every_track(rules):
    layout, drawing = blank(rules)
    array = block.place_npn_array(drawing, npn(layout), block.centroid_plan(2, 2))
    buses = block.place_buses(drawing, array)
    assert buses.y["VSS"] + block.BUSES["VSS"] // 2 == array.outline.bottom - block.ARRAY_TO_BUSES
    assert sorted((x, net) for net, taps in buses.taps.items() for x in taps) == sorted(
        (array.column_x(column) + block.TRACKS[net], net) for column, net in array.tracks)


def test_buses_run_from_their_first_to_their_last_tap(rules):
    _, drawing = blank(rules)
    buses = block.Buses(-1000)
    for index, net in enumerate(block.BUSES):
        buses.taps[net] += [index * 1000 + 5000, index * 1000 - 7000, 0]
    buses.draw(drawing)
    drawn = sorted(boxes(drawing, block.METAL4), key=lambda bus: -bus.top)
    assert [(bus.left, bus.right, bus.center().y) for bus in drawn] == [
        (index * 1000 - 7000 - width // 2, index * 1000 + 5000 + width // 2, buses.y[net])
        for index, (net, width) in enumerate(block.BUSES.items())]


def resistor(layout, name, width):
    """A resistor array's cell with its ports A, B and SUB and the inside edge of its ring."""
    Box = block.pya.Box
    cell = stand_in(layout, name, {block.ACTIV: [Box(-700, -600, width + 700, 8600)]})
    ports = {"A": Box(1000, 500, 1500, 900), "B": Box(width - 1500, 7100, width - 1000, 7500),
             "SUB": Box(width // 2 - 200, 0, width // 2 + 200, 400)}
    return cell, ports, Box(400, 400, width - 400, 7600)


@pytest.mark.parametrize("array_right, spaced", [(43000, False), (12000, True)])
def test_resistors_hang_below_the_buses_with_rb_at_the_array_edge(rules, array_right, spaced):
    layout, drawing = blank(rules)
    reference = resistor(layout, "reference", 12000)
    base_feed = resistor(layout, "base_feed", 12000)
    outline = block.pya.Box(-3150, -3130, array_right, 10000)
    buses = block.Buses(outline.bottom - block.ARRAY_TO_BUSES)
    placed = block.place_resistors(drawing, reference, base_feed, outline, buses)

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

    # tabs of carts_rzt keep the Metal1 space from its ring
    inner = reference[2].moved(rzt.trans.disp.x, rzt.trans.disp.y)
    tabs = [shape for shape in boxes(drawing, block.METAL1) if shape.width() == 500]
    assert sorted(min(tab.bottom - inner.bottom, inner.top - tab.top) for tab in tabs) == [rules["M1_b"]] * 2


def test_rb_is_carts_rzt_unit_in_series():
    data = block.base_feed_data("cgm_bias_rb", schematic.RB_UNITS)
    unit = design.design_unit(design.read(str(ROOT / "designs" / "carts_rzt.toml")))
    single = layout.array_data("cgm_bias_rb", unit)
    assert len(data["parts"]) == 1 and data["parts"][0] == {**single["parts"][0], "slots": data["parts"][0]["slots"]}
    slots = data["parts"][0]["slots"]
    assert len(slots) == schematic.RB_UNITS and "B" in slots[-1]
    assert (data["parts"][0]["w_um"], data["parts"][0]["l_um"]) == (unit.w, unit.l)


def array_at(right, top):
    return block.NpnArray(block.pya.Box(-3150, -3130, right, top), {"ring": NPN_RING}, 3, 8, {})


def test_pull_down_lies_along_the_array_with_its_gate_tie(rules):
    layout, drawing = blank(rules)
    nmos = finger_stand_in(layout, "nmos", 300, 20000)
    array = array_at(40000, 30000)
    pull_down = block.place_pull_down(drawing, nmos, array)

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
    assert pull_down.source == instance.trans * nmos.right
    assert pull_down.tie_stripe.left - pull_down.activ.right == block.TIE_STRIPE_OFFSET


def test_substrate_ring_is_meshed_tied_to_vss_and_joined_to_the_nmos_source(rules):
    layout, drawing = blank(rules)
    array = block.place_npn_array(drawing, npn(layout), block.centroid_plan(2, 2))
    buses = block.place_buses(drawing, array)
    vss_tracks = list(buses.taps["VSS"])
    pull_down = block.place_pull_down(drawing, finger_stand_in(layout, "nmos", 300, 20000), array)
    block.draw_substrate_ring(drawing, array, buses, pull_down)

    # ties between the columns, never on the array's outer ring
    ring_middle = NPN_OUTER[2] - NPN_RING // 2
    assert array.columns == 10
    assert sorted(set(buses.taps["VSS"]) - set(vss_tracks)) == [
        column * array.geometry["pitch_x"] + ring_middle for column in (0, 3, 6)]

    # mesh lines over every ring, contacted between the crossings
    metal1 = boxes(drawing, block.METAL1)
    inset = array.mesh_inset
    columns = [shape for shape in metal1 if shape.bottom == array.outline.bottom + inset
               and shape.top == array.outline.top - inset]
    assert sorted(shape.left for shape in columns) == [
        array.outline.left + index * array.geometry["pitch_x"] + inset for index in range(array.columns + 1)]
    contacts = boxes(drawing, block.CONT)
    crossing = block.pya.Box(NPN_OUTER[0], NPN_OUTER[1], NPN_OUTER[0] + NPN_RING, NPN_OUTER[1] + NPN_RING)
    assert contacts and not any(contact.overlaps(crossing.enlarged(block.CROSSING_CLEARANCE - 1))
                                for contact in contacts)

    # source strap from the mesh over the array's right ring to the ptap stripe
    mesh_left = array.outline.right - NPN_RING + inset
    assert block.pya.Box(mesh_left, pull_down.source.bottom, pull_down.tie_stripe.right, pull_down.source.top) in metal1


def row_devices(layout):
    return (finger_stand_in(layout, "finger", 5000, 10000), finger_stand_in(layout, "sense", 4000, 10000),
            finger_stand_in(layout, "injector", 500, 1000))


def pull_down_at(left):
    Box, Point = block.pya.Box, block.pya.Point
    return block.PullDown(Box(left, -90000, left + 300, 0), Box(left, -400, left + 300, 0),
                          Box(left + 2800, -90000, left + 3300, 0), Point(left + 150, -89850),
                          Point(left + 1300, -88700))


def test_mirror_row_ends_left_of_the_pull_down_and_under_the_resistors(rules):
    layout, drawing = blank(rules)
    finger, sense, injector = row_devices(layout)
    pull_down = pull_down_at(60000)
    resistors = block.pya.Box(0, -20000, 40000, 0)
    row = block.plan_mirror_row(finger, sense, injector, pull_down.activ.left - block.PMOS_TO_PULL_DOWN,
                                resistors.bottom - block.RESISTORS_TO_WELL)
    start_up = block.StartUp(row.right - 3000, row.right - 200)
    block.place_mirror_row(drawing, row, start_up, pull_down)

    assert row.right == pull_down.activ.left - block.PMOS_TO_PULL_DOWN
    [well] = boxes(drawing, block.NWELL)
    assert well.top == resistors.bottom - block.RESISTORS_TO_WELL
    assert (well.left, well.bottom, well.right) == (row.x - block.WELL_ENCLOSURE, row.y - block.WELL_ENCLOSURE,
                                                    row.right + block.WELL_ENCLOSURE)
    fingers = sorted(instance.trans.disp.x for instance in instances(drawing, finger.cell))
    assert fingers == [row.x + index * row.pitch for index in range(2 * schematic.MIRROR_FINGERS + 2)]
    assert row.top > row.y > row.line_y["VDD"] > row.line_y["base"] > row.line_y["gate"]
    assert instances(drawing, sense.cell) == [] and instances(drawing, injector.cell) == []

    # bar line on to the sense gate, base line on to the injector's drain
    metal1 = boxes(drawing, block.METAL1)
    assert any(shape.right == start_up.sense_gate_x + block.BAR_LINE_OVERRUN and shape.center().y == row.bar_y
               for shape in metal1)
    metal2 = boxes(drawing, block.METAL2)
    assert any(shape.right == start_up.injector_drain_x + block.WIRE_WIDTH // 2
               and shape.center().y == row.line_y["base"] for shape in metal2)


def test_start_up_pmos_stand_one_instance_each_beside_the_row(rules):
    layout, drawing = blank(rules)
    finger, sense, injector = row_devices(layout)
    row = block.plan_mirror_row(finger, sense, injector, 50000, -20000)
    start_up = block.place_start_up_pmos(drawing, row, sense, injector, pull_down_at(52200))

    placed = {item.cell.name: (item.trans.disp.x, item.trans.disp.y) for item in drawing.cell.each_inst()}
    sense_x = row.x + row.length + block.ROW_TO_SENSE
    injector_x = 50000 - injector.activ.width()
    assert placed == {"sense": (sense_x, row.y), "injector": (injector_x, row.y)}
    assert injector_x - (sense_x + sense.activ.width()) == block.SENSE_TO_INJECTOR
    assert start_up == block.StartUp(sense_x + sense.gate.center().x, injector_x + injector.right.center().x)
    assert row.gate_drop_x == (row.x + row.length + sense_x) // 2


def test_ports_are_labelled_on_their_buses_and_the_supply_line(rules):
    layout, drawing = blank(rules)
    finger, sense, injector = row_devices(layout)
    row = block.plan_mirror_row(finger, sense, injector, 150000, -30000)
    buses = block.Buses(-1000)
    for index, net in enumerate(block.BUSES):
        buses.taps[net] += [index * 1000 - 200000, 200000]
    block.place_ports(drawing, buses, row)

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
    assert len(buses.drops) == 2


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
