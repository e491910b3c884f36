import json
from pathlib import Path

import klayout.db as kdb
import pytest

import layout_cases
from carts import design, layout
from carts.checks import wide_metal_spacing

ROOT = Path(__file__).resolve().parents[1]
LAYOUT_CASES = "wide_metal_spacing"

# each metal with its layer, its wide-line rule and that rule's space in um
METALS = {
    "metal1": ("metal1_drw", "M1.e", 0.22),
    "metal2": ("metal2_drw", "Mn.e", 0.24),
    "topmetal2": ("topmetal2_drw", "TM2.bR", 5.0),
}


def check(capsys, tmp_path, *layouts):
    return layout_cases.check(wide_metal_spacing, capsys, tmp_path, *layouts)


def entry(result, layer, rule):
    entries = result["files"][0]["cells"][0]["layers"][layer]
    return next(item for item in entries if item["rule"] == rule)


def test_rule_values_are_the_kits():
    values = {rule["rule"]: (rule["space"], rule["width"], rule["run"]) for rule in wide_metal_spacing.rule_values()}
    assert values == {"M1.e": (220, 300, 1000), "M1.f": (600, 10000, 10000), "Mn.e": (240, 390, 1000),
                      "Mn.f": (600, 10000, 10000), "TM2.bR": (5000, 5000, 50000)}


# space, run and width each on the limit and one grid step past it, on each metal
@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("case, status, offset", [
    ("space_on_limit", 0, 0.0),
    ("space_below", 1, -0.005),
    ("run_on_limit", 0, None),
    ("run_above", 1, -0.005),
    ("width_on_limit", 0, None),
    ("width_above", 1, -0.005),
    ("both_wide", 1, -0.005),
    ("notch", 1, -0.005),
])
def test_limits(cases, tmp_path, capsys, metal, case, status, offset):
    layer, rule, space = METALS[metal]
    found, printed, result = check(capsys, tmp_path, cases / f"{metal}_{case}.gds")
    assert found == status
    judged = entry(result, layer, rule)
    if offset is None:
        assert judged["least_um"] is None
        assert f"{layer} {rule}: no pair closer than {5 * space:g} um" in printed.out
    else:
        assert judged["least_um"] == pytest.approx(space + offset, abs=1e-4)
        assert judged["margin_um"] == pytest.approx(offset, abs=1e-4)
    assert len(judged["violations"]) == status
    assert printed.out.count(f"is below {rule}'s {space:g} um") == status


# two pairs at unequal spaces, the smaller first or second in the file
@pytest.mark.parametrize("metal", METALS)
@pytest.mark.parametrize("case, least, violations", [
    ("least_first_pass", 0.02, []),
    ("least_second_pass", 0.02, []),
    ("least_first_fail", -0.02, [-0.02, -0.01]),
    ("least_second_fail", -0.02, [-0.02, -0.01]),
])
def test_least_space_in_either_order(cases, drawing, tmp_path, capsys, metal, case, least, violations):
    layer, rule, space = METALS[metal]
    found, _, result = check(capsys, tmp_path, cases / f"{metal}_{case}.gds")
    assert found == (1 if violations else 0)
    judged = entry(result, layer, rule)
    assert judged["margin_um"] == pytest.approx(least, abs=1e-4)

    # the least pair's place is the middle of its gap, on the pair that holds it
    key = drawing.METALS[metal][1]
    pitch = (drawing.RULES[f"{key}_cr"] + drawing.STEP + 10 * drawing.RULES[key] + 10000) * 1e-3
    row = 0 if case.startswith("least_first") else 1
    assert judged["x_um"] == pytest.approx((space + least) / 2, abs=1e-3)
    assert row * pitch < judged["y_um"] < (row + 1) * pitch
    assert [miss["space_um"] - space for miss in judged["violations"]] == pytest.approx(violations, abs=1e-4)


# the 0.6 um rule beside lines wider than 10 um, whose 0.22 or 0.24 um rule is met by far
@pytest.mark.parametrize("metal, layer, rule", [("metal1", "metal1_drw", "M1.f"), ("metal2", "metal2_drw", "Mn.f")])
@pytest.mark.parametrize("space, status", [(590, 1), (610, 0)])
def test_ten_micron_rule(cases, tmp_path, capsys, metal, layer, rule, space, status):
    found, _, result = check(capsys, tmp_path, cases / f"{metal}_ten_{space}.gds")
    assert found == status
    assert entry(result, layer, rule)["least_um"] == pytest.approx(space / 1000, abs=1e-4)
    assert entry(result, layer, rule)["margin_um"] == pytest.approx(space / 1000 - 0.6, abs=1e-4)
    assert not entry(result, layer, "M1.e" if metal == "metal1" else "Mn.e")["violations"]


# the pair inside a turned subcell is reported where it lies in the top cell
@pytest.mark.parametrize("case, status", [("subcell_on_limit", 0), ("subcell_below", 1)])
def test_subcell_pair_follows_the_placement(cases, drawing, tmp_path, capsys, case, status):
    found, _, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == status
    judged = entry(result, "metal1_drw", "M1.e")
    space = 220 if status == 0 else 215
    run = drawing.RULES["M1_e_cr"] + drawing.STEP
    middle = drawing.PLACEMENT * kdb.DPoint(space / 2, 2 * space + run / 2)
    assert (judged["x_um"], judged["y_um"]) == pytest.approx((middle.x / 1000, middle.y / 1000), abs=1e-3)
    assert judged["least_um"] == pytest.approx(space / 1000, abs=1e-4)


# The lip is narrower than the rule's width, so the line's own edge faces the neighbour 0.21 um away on either
# side of it, each stretch a run of its own, and no space is measured from inside the metal.
def test_lip_splits_the_run_of_the_lines_own_edge(cases, tmp_path, capsys):
    found, printed, result = check(capsys, tmp_path, cases / "metal1_lip.gds")
    assert found == 1
    misses = entry(result, "metal1_drw", "M1.e")["violations"]
    places = [(miss["space_um"], miss["x_um"], miss["y_um"]) for miss in misses]
    assert len(places) == 2
    assert [*places[0], *places[1]] == pytest.approx([0.21, 0.105, 1.2, 0.21, 0.105, 3.8], abs=1e-4)
    assert "top: metal1_drw space 0.210 um at (0.105, 1.200) um is below M1.e's 0.22 um" in printed.out.splitlines()


# the place of a violation is the middle of the stretch where the lines face each other
def test_place_is_the_middle_of_the_facing_run(cases, tmp_path, capsys):
    found, printed, result = check(capsys, tmp_path, cases / "topmetal2_short_neighbour.gds")
    assert found == 1
    judged = entry(result, "topmetal2_drw", "TM2.bR")
    assert (judged["least_um"], judged["x_um"], judged["y_um"]) == pytest.approx((4.9, 2.45, 54.5), abs=1e-3)
    assert [(miss["x_um"], miss["y_um"]) for miss in judged["violations"]] == [(2.45, 54.5)]
    assert "top: topmetal2_drw space 4.900 um at (2.450, 54.500) um is below TM2.bR's 5 um" in printed.out.splitlines()


@pytest.mark.parametrize("case, problem", [
    ("device_without_metal1", "1 device yields no Metal1"),
    ("bank_without_metal1", "6 devices yield no Metal1"),
])
def test_device_without_metal1_fails(cases, tmp_path, capsys, case, problem):
    found, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == 1
    assert f"top: {problem}" in printed.out.splitlines()
    assert not result["pass"]


def test_absent_layers_are_no_shapes(cases, tmp_path, capsys):
    found, printed, result = check(capsys, tmp_path, cases / "metal1_space_on_limit.gds")
    assert found == 0
    assert "  topmetal2_drw TM2.bR: no shapes" in printed.out.splitlines()
    assert entry(result, "topmetal2_drw", "TM2.bR") == {"rule": "TM2.bR", "shapes": 0}


@pytest.mark.parametrize("case, words", [("missing", "no such layout"), ("garbled", "unreadable layout")])
def test_unreadable_layout_exits_2_with_one_line(cases, tmp_path, capsys, case, words):
    out = tmp_path / "wide_metal_spacing.json"
    error = layout_cases.refused(wide_metal_spacing, capsys, cases / "metal1_space_on_limit.gds",
                                 cases / f"{case}.gds", "--out", out)
    assert words in error
    assert not json.loads(out.read_text())["pass"]


def test_check_without_the_kit_exits_2(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout_cases.refused(wide_metal_spacing, capsys, cases / "metal1_space_on_limit.gds", "--out", tmp_path / "w.json")


def test_odd_rule_width_is_refused(monkeypatch):
    monkeypatch.setattr(wide_metal_spacing, "drc_rules",
                        lambda keys: {key: 301 if key == "M1_e_w" else 1000 for key in keys})
    with pytest.raises(Exception, match="M1_e_w = 301 nm is odd"):
        wide_metal_spacing.rule_values()


# the resistor array, drawn as make views draws it
def test_carts_rzt_is_read_through_its_pcells(tmp_path, capsys):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        path = tmp_path / layout.build_gds(design.read(ROOT / "designs" / "carts_rzt.toml"))
    found, printed, result = check(capsys, tmp_path, path)
    assert found == 0
    assert result["files"][0]["cells"][0]["shapes"]["metal1_drw"]["rppd"] > 0
    assert "  carts_rzt shapes judged: metal1_drw 47 (carts_rzt 17, rppd 30); no shapes on metal2_drw, " \
           "metal3_drw, metal4_drw, metal5_drw, topmetal2_drw" in printed.out.splitlines()
