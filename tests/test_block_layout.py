import json
from pathlib import Path

import pytest

import layout_cases
from carts import kit, layout
from carts.model import CartsError

ROOT = Path(__file__).resolve().parent.parent

block = layout_cases.load(ROOT / "layout" / "cgm_bias.py")
schematic = layout_cases.load(ROOT / "cells" / "cgm_bias.py")


def places(plan, kind):
    return [(row, column) for row, line in enumerate(plan) for column, entry in enumerate(line) if entry == kind]


def centroid(points):
    return (sum(row for row, _ in points) / len(points), sum(column for _, column in points) / len(points))


def test_plan_holds_the_schematic_counts():
    plan = block.centroid_plan(schematic.UNITS, schematic.RATIO)
    assert len(places(plan, "Q1")) == schematic.UNITS
    assert len(places(plan, "Q3")) == schematic.UNITS
    assert len(places(plan, "Q2")) == schematic.RATIO * schematic.UNITS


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
    assert layout.main(["layout/cgm_bias.py"]) == 2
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


def test_a_script_that_writes_nothing_fails(tmp_path):
    script = tmp_path / "silent.py"
    script.write_text("pass\n")
    resistor = tmp_path / "resistor.json"
    resistor.write_text("{}\n")
    with pytest.raises(CartsError, match="wrote no GDS"):
        layout.build_block(script, tmp_path / "out.gds", resistor)
