import json
from pathlib import Path

import klayout.db as kdb
import pytest

import layout_cases
from carts import kit, layout
from carts.checks import layers
from carts.model import CartsError, Design, Parallel, ResistorType, Series, Unit

ROOT = Path(__file__).resolve().parent.parent

RPPD = ResistorType("rppd", 260.0, 35.0, 170e-6, -950e-6, 0.4e-6, 0.012, 0.5, 0.5, 0.005)
UNIT = Unit(RPPD, 0.51, 1.435)
SMALL = Series((UNIT, UNIT, UNIT, Parallel((UNIT, UNIT))))


def design(tree, name="small"):
    return Design(name, tree, 4300.0, 0.0)


# Each slot holds the nets of its bottom and top heads, and the string turns at each group.
def test_layout_data_lists_slots_in_tree_order():
    tree = Series((UNIT, UNIT, Parallel((UNIT, UNIT, UNIT)), UNIT, Parallel((UNIT, UNIT))))
    data = layout.layout_data(design(tree, "carts_rzt"))
    assert data["parts"][0]["slots"] == [["A", "n1"], ["n2", "n1"], ["n2", "n3"], ["n2", "n3"], ["n2", "n3"], ["n4", "n3"],
                             ["n4", "B"], ["n4", "B"]]
    part = data["parts"][0]
    assert (data["name"], len(data["parts"]), part["device"], part["w_um"], part["l_um"]) == (
        "carts_rzt", 1, "rppd", 0.51, 1.435)


# rule values from the kit
def test_layout_data_carries_the_kit_rules():
    data = layout.layout_data(design(UNIT))
    assert data["rules_nm"] == {"grid": 5, "Cnt_a": 160, "Cnt_b": 180, "Sal_b": 420, "Sal_c": 200, "EXTB_c": 310,
                                "V1_a": 190, "V1_c1": 50, "Vn_a": 190, "Vn_c1": 50}
    assert (data["parts"][0]["bends"], data["parts"][0]["ps_um"]) == (0, 0.18)


def test_layout_data_takes_one_unit():
    assert layout.layout_data(design(UNIT))["parts"][0]["slots"] == [["A", "B"]]


def test_array_data_takes_a_name_and_a_tree_without_a_design():
    data = layout.array_data("cgm_bias_rb", Series((UNIT,) * 16))
    single = layout.layout_data(design(UNIT, "cgm_bias_rb"))
    assert data["rules_nm"] == single["rules_nm"] and len(data["parts"]) == 1
    assert data["parts"][0] == {**single["parts"][0], "slots": data["parts"][0]["slots"]}
    assert len(data["parts"][0]["slots"]) == 16
    with pytest.raises(CartsError, match="cell name"):
        layout.array_data("cgm bias rb", Series((UNIT,) * 16))


@pytest.mark.parametrize("tree, slots", [
    (Parallel((Series((UNIT, UNIT)), UNIT)), [["A", "n1"], ["B", "n1"], ["A", "B"]]),
    (Series((UNIT, Parallel((UNIT, Parallel((UNIT, UNIT)))))), [["A", "n1"], ["B", "n1"], ["B", "n1"], ["B", "n1"]]),
], ids=["series in parallel", "nested parallel"])
def test_layout_data_takes_nested_trees(tree, slots):
    assert layout.layout_data(design(tree))["parts"][0]["slots"] == slots


def test_units_of_two_sizes_are_drawn_as_two_parts():
    tree = Series((UNIT, UNIT, Unit(RPPD, 0.51, 1.44)))
    parts = layout.layout_data(design(tree))["parts"]
    assert [(part["w_um"], part["l_um"], part["slots"]) for part in parts] == [
        (0.51, 1.435, [["A", "n1"], ["n2", "n1"]]), (0.51, 1.44, [["n2", "B"]])]


@pytest.mark.parametrize("tree", [
    Series((UNIT, Unit(RPPD, 0.512, 1.435))),
    Unit(RPPD, 0.51, 1.4351),
], ids=["width", "length"])
def test_layout_data_refuses_a_unit_off_the_grid(tree):
    with pytest.raises(CartsError, match="off the 5 nm grid"):
        layout.layout_data(design(tree))


@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        path = layout.build_gds(design(SMALL))
    return folder, path


def test_build_gds_writes_design_file_and_gds(small_gds):
    folder, path = small_gds
    assert path == Path("build/gds/small.gds")
    assert sorted(item.name for item in (folder / "build" / "gds").iterdir()) == ["small.gds"]
    data = json.loads((folder / "build" / "layout" / "small.json").read_text())
    assert data["parts"][0]["slots"] == [["A", "n1"], ["n2", "n1"], ["n2", "n3"], ["B", "n3"], ["B", "n3"]]


def test_gds_holds_units_dummies_labels_and_ring(small_gds):
    folder, path = small_gds
    gds = kdb.Layout()
    gds.read(str(folder / path))
    tops = gds.top_cells()
    assert [cell.name for cell in tops] == ["small"]
    top = tops[0]

    instances = [instance for instance in top.each_inst() if instance.cell.name.startswith("rppd")]
    assert sum(instance.size() for instance in instances) == 5 + 2

    labels = {shape.text_string for shape in top.shapes(gds.layer(8, 25)).each() if shape.is_text()}
    assert labels == {"A", "B", "SUB"}

    activ = kdb.Region(top.begin_shapes_rec(gds.layer(1, 0))).merged()
    rings = list(activ.each())
    assert len(rings) == 1
    assert rings[0].holes() == 1
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
    bodies = kdb.Region(top.begin_shapes_rec(gds.layer(128, 0)))
    assert bodies.count() == 7
    assert (bodies - hole).is_empty()


def failing_script(folder):
    script = folder / "failing.py"
    script.write_text('open(out, "w").write("half a GDS")\nraise RuntimeError("drawing failed")\n')
    return script


def test_failing_script_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(layout, "SCRIPT", failing_script(tmp_path))
    with pytest.raises(CartsError, match="drawing failed") as caught:
        layout.build_gds(design(SMALL))
    assert "\n" not in str(caught.value)
    assert list((tmp_path / "build" / "gds").iterdir()) == []


def test_missing_klayout_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CartsError, match="klayout not found"):
        layout.build_gds(design(SMALL))
    assert not list(tmp_path.glob("build/gds/*"))


def kit_copy(tmp_path, monkeypatch, edit):
    source = kit.kit_file(kit.TECH_FILE)
    data = json.loads(source.read_text())
    edit(data["techParams"])
    target = tmp_path / "pdk" / kit.KIT / kit.TECH_FILE
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(data))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_missing_kit_rule_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, lambda params: params.pop("Sal_c"))
    with pytest.raises(CartsError, match="Sal_c is missing"):
        layout.layout_data(design(SMALL))


def test_kit_rule_with_a_unit_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, lambda params: params.update(Sal_b="0.42u"))
    with pytest.raises(CartsError, match="Sal_b"):
        layout.layout_data(design(SMALL))


def test_script_refuses_a_design_file_without_a_rule(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    layout_data = layout.layout_data

    def short(*arguments):
        data = layout_data(*arguments)
        del data["rules_nm"]["EXTB_c"]
        return data

    monkeypatch.setattr(layout, "layout_data", short)
    with pytest.raises(CartsError, match="EXTB_c is missing"):
        layout.build_gds(design(SMALL))
    assert not list(tmp_path.glob("build/gds/*"))


def resistor_array_script(name):
    return layout_cases.load(ROOT / "carts" / "klayout" / "resistor_array.py", name)


def test_floor_to_grid_floors_where_the_kit_rounds():
    script = resistor_array_script("resistor_array_grid")
    assert [script.floor_to_grid(value, 5) for value in (10, 9, 8, -2)] == [10, 5, 5, -5]
    assert kit.round_to_grid(8, 5) == 10


def test_resistor_array_layers_come_from_the_kit_definitions(tmp_path, monkeypatch):
    source = kit.kit_file(layers.DEFINITIONS)
    target = tmp_path / kit.KIT / layers.DEFINITIONS
    target.parent.mkdir(parents=True)
    target.write_text(source.read_text().replace("(8, 25)", "(108, 25)").replace("(128, 0)", "(129, 0)"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    script = resistor_array_script("resistor_array_other_layers")
    assert (script.METAL1_TEXT, script.POLYRES, script.METAL1) == ((108, 25), (129, 0), (8, 0))

    target.write_text(source.read_text().replace("polyres_drw =", "polyres ="))
    with pytest.raises(CartsError, match="polyres_drw"):
        resistor_array_script("resistor_array_without_polyres")
