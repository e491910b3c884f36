import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import layout_cases
from carts import design
from carts.checks import guard_ring, layers
from carts.model import CartsError, units

ROOT = Path(__file__).resolve().parents[1]
LAYOUT_CASES = "guard_ring"
REMOVE = ROOT / "tests" / "faults" / "remove_guard_ring.py"
MISS = "not enclosed by a guard ring"
MISS_LINE = re.compile(
    r"^(\w+): (rppd|rsil|rhigh) body at \((-?[\d.]+), (-?[\d.]+)\) um not enclosed by a guard ring \((.+)\)$")
SUMMARY = re.compile(r"^guard ring: (\w+, .+, \d+ rings?)$")


def check(capsys, tmp_path, *layouts):
    return layout_cases.check(guard_ring, capsys, tmp_path, *layouts)


def misses(output):
    """The misses printed for each cell, each as its centre, reason and type."""
    found = {}
    for line in output.splitlines():
        match = MISS_LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(
                (float(match.group(3)), float(match.group(4)), match.group(5), match.group(2)))
    return found


def summaries(output):
    return [match.group(1) for match in map(SUMMARY.match, output.splitlines()) if match]


def case_type(case):
    return next((kind for kind in ("rsil", "rhigh") if case.endswith(f"_{kind}")), "rppd")


def cells(result):
    return {cell["cell"]: cell for cell in result["files"][0]["cells"]}


# kit layers
def test_deck_layers_are_the_kit_numbers():
    numbers = layers.layer_numbers(["polyres_drw", "extblock_drw", "salblock_drw", "psd_drw", "nsd_drw",
                                    "activ_drw", "nwell_drw", "cont_drw", "metal1_drw", "res_drw"])
    assert numbers == {"polyres_drw": (128, 0), "extblock_drw": (111, 0), "salblock_drw": (28, 0),
                       "psd_drw": (14, 0), "nsd_drw": (7, 0), "activ_drw": (1, 0), "nwell_drw": (31, 0),
                       "cont_drw": (6, 0), "metal1_drw": (8, 0), "res_drw": (24, 0)}


def fake_kit(folder, text):
    deck = folder / "ihp-sg13g2" / layers.DEFINITIONS
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    return folder


@pytest.mark.parametrize("text, words", [
    ("# no layers here\n", "defines no layer"),
    ("polyres_drw = get_polygons(128, 0)\n", "defines no layer activ_drw"),
    ("activ_drw = get_polygons(1, 0)\nactiv_drw = get_polygons(2, 0)\n", "defines the layer activ_drw twice"),
])
def test_garbled_layer_definitions_are_refused(tmp_path, monkeypatch, text, words):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(CartsError, match=words):
        layers.layer_numbers(["polyres_drw", "activ_drw"])


def test_check_without_the_kit_exits_2(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout_cases.refused(guard_ring, capsys, cases / "closed.gds", "--out", tmp_path / "guard_ring.json")


# passing layouts, with the resistor devices placed below each cell judged
@pytest.mark.parametrize("case, summary, devices", [
    ("closed", ["array, 3 rppd bodies, 1 ring"], {"array": 3}),
    ("body_clear", ["array, 3 rppd bodies, 1 ring"], {"array": 3}),
    ("subcell_ringed", ["block, 3 rppd bodies, 1 ring", "array, 3 rppd bodies, 1 ring"], {"block": 3, "array": 3}),
    ("block", ["cgm_bias, 9 rppd bodies, 2 rings", "rb, 4 rppd bodies, 1 ring", "carts_rzt, 5 rppd bodies, 1 ring"],
     {"cgm_bias": 9, "rb": 4, "carts_rzt": 5}),
    ("arrayed", ["array, 6 rppd bodies, 1 ring"], {"array": 6}),
    ("block_arrayed", ["block, 12 rppd bodies, 2 rings", "array, 6 rppd bodies, 1 ring"], {"block": 12, "array": 6}),
    ("twin_holes", ["twin, 6 rppd bodies, 2 rings"], {"twin": 6}),
    ("named_like_rppd", ["array, 3 rppd bodies, 1 ring"], {"array": 3}),
    ("closed_rsil", ["array, 3 rsil bodies, 1 ring"], {"array": 3}),
    ("closed_rhigh", ["array, 3 rhigh bodies, 1 ring"], {"array": 3}),
    ("subcell_ringed_rsil", ["block, 3 rsil bodies, 1 ring", "array, 3 rsil bodies, 1 ring"],
     {"block": 3, "array": 3}),
    ("subcell_ringed_rhigh", ["block, 3 rhigh bodies, 1 ring", "array, 3 rhigh bodies, 1 ring"],
     {"block": 3, "array": 3}),
    ("mixed", ["array, 1 rppd body, 2 rsil bodies, 3 rhigh bodies, 1 ring"], {"array": 6}),
])
def test_guarded_arrays_pass(cases, tmp_path, capsys, case, summary, devices):
    status, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 0
    assert summaries(printed.out) == summary
    assert MISS not in printed.out + printed.err
    assert result["pass"] and all(cell["pass"] and not cell["misses"] for cell in cells(result).values())
    assert {name: cell["devices"] for name, cell in cells(result).items()} == devices


# each type's devices and bodies recorded apart, so that a body taken as another type shows
@pytest.mark.parametrize("case, numbers", [
    ("closed", {"rppd": (3, 3), "rsil": (0, 0), "rhigh": (0, 0)}),
    ("closed_rsil", {"rppd": (0, 0), "rsil": (3, 3), "rhigh": (0, 0)}),
    ("closed_rhigh", {"rppd": (0, 0), "rsil": (0, 0), "rhigh": (3, 3)}),
    ("mixed", {"rppd": (1, 1), "rsil": (2, 2), "rhigh": (3, 3)}),
    ("resistor_kinds", {"rppd": (3, 3), "rsil": (1, 1), "rhigh": (1, 1)}),
])
def test_bodies_are_recorded_by_type(cases, tmp_path, capsys, case, numbers):
    _, _, result = check(capsys, tmp_path, cases / f"{case}.gds")
    judged = cells(result)["array"]
    assert {kind: (found["devices"], found["bodies"]) for kind, found in judged["types"].items()} == numbers
    assert judged["bodies"] == sum(bodies for _, bodies in numbers.values())


# rsil and rhigh units placed beside a ringed rppd array, each a miss of its own type at its own place
def test_bodies_outside_the_ring_are_named_by_type(cases, drawing, tmp_path, capsys):
    status, printed, result = check(capsys, tmp_path, cases / "resistor_kinds.gds")
    assert status == 1
    middle = drawing.LENGTH / 2 / 1000
    expected = [(-7.75, middle, "no closed ptap ring round it", "rsil"),
                (8.25, middle, "no closed ptap ring round it", "rhigh")]
    assert misses(printed.out) == {"array": expected}
    assert [(miss["type"], miss["x_um"]) for miss in cells(result)["array"]["misses"]] == [("rsil", -7.75),
                                                                                         ("rhigh", 8.25)]
    assert summaries(printed.out) == ["array, 3 rppd bodies, 1 rsil body, 1 rhigh body, 1 ring"]


# The two arrays of twin_holes share one ptap polygon, so a check that reads only its first hole misses an array.
def test_twin_rings_are_one_ptap_polygon_with_two_holes(cases, drawing):
    gds = kdb.Layout()
    gds.read(str(cases / "twin_holes.gds"))
    cell = gds.cell("twin")
    found = {}
    for name in ("activ_drw", "psd_drw", "nwell_drw"):
        index = gds.find_layer(*drawing.LAYERS[name])
        found[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    ptap = ((found["activ_drw"] & found["psd_drw"]) - found["nwell_drw"]).merged()
    assert [polygon.holes() for polygon in ptap.each()] == [2]


# failing layouts, the reason of each miss in brackets
@pytest.mark.parametrize("case, expected, reason", [
    ("gap", {"array": 3}, "no closed ptap ring round it"),
    ("no_psd", {"array": 3}, "no closed ptap ring round it"),
    ("nwell_across", {"array": 3}, "no closed ptap ring round it"),
    ("metal1_gap", {"array": 3}, "the Metal1 over the ring does not close round it"),
    ("metal1_off_right", {"array": 3}, "no contact joins the ring's right side to its Metal1"),
    ("no_contacts_left", {"array": 3}, "no contact joins the ring's left side to its Metal1"),
    ("no_contacts_right", {"array": 3}, "no contact joins the ring's right side to its Metal1"),
    ("no_contacts_bottom", {"array": 3}, "no contact joins the ring's bottom side to its Metal1"),
    ("no_contacts_top", {"array": 3}, "no contact joins the ring's top side to its Metal1"),
    ("body_touching", {"array": 1}, "it touches the ptap ring"),
    ("body_crossing", {"array": 1}, "it touches the ptap ring"),
    ("pair_flat_bare_first", {"pair": 3}, "no closed ptap ring round it"),
    ("pair_flat_bare_second", {"pair": 3}, "no closed ptap ring round it"),
    ("pair_cells_bare_first", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("pair_cells_bare_second", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("subcell_stray", {"block": 1, "array": 1}, "no closed ptap ring round it"),
    ("twin_holes_stray", {"twin": 1}, "no closed ptap ring round it"),
    ("gap_rsil", {"array": 3}, "no closed ptap ring round it"),
    ("gap_rhigh", {"array": 3}, "no closed ptap ring round it"),
    ("body_touching_rhigh", {"array": 1}, "it touches the ptap ring"),
    ("pair_cells_bare_first_rsil", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("pair_cells_bare_second_rsil", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("pair_cells_bare_first_rhigh", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("pair_cells_bare_second_rhigh", {"pair": 3, "bare": 3}, "no closed ptap ring round it"),
    ("subcell_stray_rsil", {"block": 1, "array": 1}, "no closed ptap ring round it"),
    ("subcell_stray_rhigh", {"block": 1, "array": 1}, "no closed ptap ring round it"),
])
def test_unguarded_bodies_fail_one_line_each(cases, tmp_path, capsys, case, expected, reason):
    status, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 1
    found = misses(printed.out)
    assert {cell: len(lines) for cell, lines in found.items()} == expected
    assert {line[2] for lines in found.values() for line in lines} == {reason}
    assert {line[3] for lines in found.values() for line in lines} == {case_type(case)}
    assert printed.out.count(MISS) == sum(expected.values())
    judged = cells(result)
    assert {name for name, cell in judged.items() if not cell["pass"]} == set(expected)
    assert {name: len(judged[name]["misses"]) for name in expected} == expected
    assert not result["pass"]


def test_body_one_grid_step_across_the_ring_is_the_first_unit(cases, drawing, tmp_path, capsys):
    grid = drawing.RULES["grid"]
    for case, left in (("body_touching", 0), ("body_crossing", grid), ("body_touching_rhigh", 0)):
        status, printed, _ = check(capsys, tmp_path, cases / f"{case}.gds")
        assert status == 1
        x = misses(printed.out)["array"][0][0]
        assert x == pytest.approx((left + drawing.WIDTH) / 2 / 1000)


# the bare array is found whether it comes first or second in the file
@pytest.mark.parametrize("case, start", [
    ("pair_flat_bare_first", 0.0),
    ("pair_flat_bare_second", 10.0),
    ("pair_cells_bare_first", 0.0),
    ("pair_cells_bare_second", 10.0),
    ("pair_cells_bare_first_rsil", 0.0),
    ("pair_cells_bare_second_rsil", 10.0),
    ("pair_cells_bare_first_rhigh", 0.0),
    ("pair_cells_bare_second_rhigh", 10.0),
])
def test_only_the_bare_array_misses(cases, drawing, tmp_path, capsys, case, start):
    status, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 1
    centres = [start + (slot * drawing.UNIT_PITCH + drawing.WIDTH / 2) / 1000 for slot in range(3)]
    assert sorted(miss[0] for miss in misses(printed.out)["pair"]) == pytest.approx(centres)
    assert cells(result)["pair"]["rings"] == 1


@pytest.mark.parametrize("case", ["subcell_stray", "subcell_stray_rsil", "subcell_stray_rhigh"])
def test_subcell_miss_follows_the_placement(cases, drawing, tmp_path, capsys, case):
    status, printed, _ = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 1
    found = misses(printed.out)
    x, y, _, _ = found["array"][0]
    placed = drawing.PLACEMENT * kdb.Point(round(x * 1000), round(y * 1000))
    assert found["block"][0][:2] == pytest.approx((placed.x / 1000, placed.y / 1000))


# the reason is that of the ring that gets furthest, the inner ring being read first
@pytest.mark.parametrize("case, reasons", [
    ("nested_outer_furthest", ["no contact joins the ring's left side to its Metal1"]),
    ("nested_inner_furthest", ["no contact joins the ring's right side to its Metal1"] * 3),
])
def test_miss_names_the_furthest_ring(cases, tmp_path, capsys, case, reasons):
    status, printed, _ = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 1
    assert [line[2] for line in misses(printed.out)["array"]] == reasons


# devices that yield no body
@pytest.mark.parametrize("case, problem", [
    ("no_body", "array: 3 rppd devices yield no rppd body"),
    ("rsil_named_rppd", "array: 3 rppd devices yield no rppd body"),
    ("filled_square", "array: 3 rppd devices yield no rppd body"),
    ("one_unit_without_body", "array: 3 rppd devices yield only 2 rppd bodies"),
    ("arrayed_short", "array: 7 rppd devices yield only 6 rppd bodies"),
    ("rhigh_named_rppd", "array: 3 rppd devices yield no rppd body"),
    ("no_body_rsil", "array: 3 rsil devices yield no rsil body"),
    ("no_body_rhigh", "array: 3 rhigh devices yield no rhigh body"),
    ("one_unit_without_body_rsil", "array: 3 rsil devices yield only 2 rsil bodies"),
    ("one_unit_without_body_rhigh", "array: 3 rhigh devices yield only 2 rhigh bodies"),
    ("rppd_named_rhigh", "array: 3 rhigh devices yield no rhigh body"),
    ("rsil_without_res", "array: 3 rsil devices yield no rsil body"),
    ("rsil_under_psd", "array: 3 rsil devices yield no rsil body"),
    ("rsil_under_salblock", "array: 3 rsil devices yield no rsil body"),
    ("rsil_under_nsd", "array: 3 rsil devices yield no rsil body"),
])
def test_devices_without_bodies_fail(cases, tmp_path, capsys, case, problem):
    status, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert status == 1
    assert problem in printed.out.splitlines()
    assert MISS not in printed.out
    assert not result["pass"] and cells(result)["array"]["problems"]


# a type is named when the cell holds its devices or its bodies
@pytest.mark.parametrize("case, summary", [
    ("rppd_named_rhigh", "array, 3 rppd bodies, 0 rhigh bodies, 1 ring"),
    ("rhigh_named_rppd", "array, 0 rppd bodies, 3 rhigh bodies, 1 ring"),
    ("rsil_named_rppd", "array, 0 rppd bodies, 3 rsil bodies, 1 ring"),
])
def test_summary_names_devices_and_bodies_of_each_type(cases, tmp_path, capsys, case, summary):
    _, printed, _ = check(capsys, tmp_path, cases / f"{case}.gds")
    assert summaries(printed.out) == [summary]


def test_absent_layers_are_reported_as_no_shapes(cases, tmp_path, capsys):
    status, printed, result = check(capsys, tmp_path, cases / "no_body.gds")
    assert status == 1
    line = next(line for line in printed.out.splitlines() if line.startswith("  array shapes judged: "))
    assert "no shapes on polyres_drw," in line
    assert cells(result)["array"]["shapes"]["polyres_drw"] == 0


# input that the check cannot judge
@pytest.mark.parametrize("case, words", [
    ("missing", "no such layout"),
    ("empty", "empty layout file"),
    ("garbled", "unreadable layout"),
    ("no_top_cell", "the layout has no top cell"),
    ("no_resistor", "no cell holds an rppd, rsil or rhigh device"),
    ("only_named_like_rppd", "no cell holds an rppd, rsil or rhigh device"),
])
def test_unjudgeable_layout_exits_2_with_one_line(cases, tmp_path, capsys, case, words):
    out = tmp_path / "guard_ring.json"
    assert words in layout_cases.refused(guard_ring, capsys, cases / "closed.gds", cases / f"{case}.gds", "--out", out)
    result = json.loads(out.read_text())
    assert not result["pass"] and words in result["error"]


@pytest.mark.parametrize("arguments", [[], ["--out", "guard_ring.json"], ["closed.gds"]])
def test_bad_command_line_exits_2_with_one_line(capsys, arguments):
    assert guard_ring.main(arguments) == 2
    printed = capsys.readouterr()
    assert printed.out == "" and len(printed.err.strip().splitlines()) == 1


def test_unwritable_result_exits_2(cases, tmp_path, capsys):
    blocked = tmp_path / "file"
    blocked.write_text("")
    layout_cases.refused(guard_ring, capsys, cases / "closed.gds", "--out", blocked / "guard_ring.json")


def test_crash_exits_2_with_one_line(cases, tmp_path, capsys, monkeypatch):
    def crash(regions):
        raise ZeroDivisionError("division by zero\nsecond line")

    monkeypatch.setattr(guard_ring, "resistor_bodies", crash)
    out = tmp_path / "guard_ring.json"
    out.write_text('{"pass": true}\n')
    assert guard_ring.main([str(cases / "closed.gds"), "--out", str(out)]) == 2
    assert capsys.readouterr().err == "guard ring: ZeroDivisionError: division by zero\n"
    assert not json.loads(out.read_text())["pass"]


# the array drawn from its design file
def test_built_carts_rzt_is_guarded(fresh_carts_rzt, tmp_path, capsys):
    count = len(units(design.read(ROOT / "designs" / "carts_rzt.toml").tree))
    assert count == 13
    status, printed, result = check(capsys, tmp_path, fresh_carts_rzt)
    assert status == 0
    assert f"guard ring: carts_rzt, {count + 2} rppd bodies, 1 ring" in printed.out.splitlines()
    assert MISS not in printed.out + printed.err
    judged = cells(result)["carts_rzt"]
    assert (judged["devices"], judged["bodies"], judged["rings"]) == (count + 2, count + 2, 1)


# the fault's build step
def remove(path, *cell):
    return subprocess.run([sys.executable, str(REMOVE), str(path), *cell], capture_output=True, text=True, cwd=ROOT)


def test_removed_ring_fails_the_check_on_carts_rzt(fresh_carts_rzt, tmp_path):
    damaged = tmp_path / "carts_rzt.gds"
    shutil.copy(fresh_carts_rzt, damaged)
    removal = remove(damaged)
    assert removal.returncode == 0, removal.stderr
    assert "of 1 ring in carts_rzt" in removal.stdout
    result = subprocess.run([sys.executable, "-m", "carts.checks.guard_ring", str(damaged),
                             "--out", str(tmp_path / "guard_ring.json")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    bodies = len(units(design.read(ROOT / "designs" / "carts_rzt.toml").tree)) + 2
    assert result.stdout.count(MISS) == bodies
    assert f"guard ring: carts_rzt, {bodies} rppd bodies, 0 rings" in result.stdout


def own_shapes(path, cell_name):
    gds = kdb.Layout()
    gds.read(str(path))
    cell = gds.cell(cell_name)
    numbers = layers.layer_numbers(["activ_drw", "psd_drw", "cont_drw", "metal1_drw"])
    found = {}
    for name, number in numbers.items():
        index = gds.find_layer(*number)
        found[name] = kdb.Region() if index is None else kdb.Region(cell.shapes(index))
    return found


def test_removal_deletes_every_ring_layer_and_keeps_the_straps(fresh_carts_rzt, tmp_path):
    before = own_shapes(fresh_carts_rzt, "carts_rzt")
    damaged = tmp_path / "carts_rzt.gds"
    shutil.copy(fresh_carts_rzt, damaged)
    assert remove(damaged).returncode == 0
    after = own_shapes(damaged, "carts_rzt")
    assert [after[name].count() for name in ("activ_drw", "psd_drw", "cont_drw")] == [0, 0, 0]
    straps = before["metal1_drw"].not_interacting(before["activ_drw"])
    assert straps.count() > 0
    assert (after["metal1_drw"] ^ straps).is_empty()


def test_removed_ring_in_a_block_fails_only_that_array(cases, tmp_path, capsys):
    damaged = tmp_path / "cgm_bias.gds"
    shutil.copy(cases / "block.gds", damaged)
    assert remove(damaged).returncode == 0
    status, printed, result = check(capsys, tmp_path, damaged)
    assert status == 1
    assert {cell: len(lines) for cell, lines in misses(printed.out).items()} == {"cgm_bias": 5, "carts_rzt": 5}
    assert cells(result)["rb"]["pass"]


@pytest.mark.parametrize("cell, words", [("array", "holds no guard ring to delete"), ("nocell", "has no cell nocell")])
def test_removal_without_a_ring_fails_loudly(cases, tmp_path, cell, words):
    damaged = tmp_path / "closed.gds"
    shutil.copy(cases / "closed.gds", damaged)
    if cell == "array":
        assert remove(damaged, cell).returncode == 0
    removal = remove(damaged, cell)
    assert removal.returncode != 0
    assert words in removal.stderr


# make check-layout in a copy, with the project's environment and no rebuild
def make_check_layout(folder):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    venv = ROOT / ".venv"
    # The copy holds carts_rzt alone, so the block is left out of the list of layouts.
    return subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "check-layout",
                           f"VENV={venv}", "LAYOUTS=carts_rzt", "-o", f"{venv}/.installed"],
                          cwd=folder, capture_output=True, text=True, env=environment)


def test_make_check_layout_fails_after_the_fault(fresh_carts_rzt, tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    damaged = tmp_path / "build" / "gds" / "carts_rzt.gds"
    shutil.copy(fresh_carts_rzt, damaged)
    clean = make_check_layout(tmp_path)
    assert clean.returncode == 0, clean.stderr
    assert MISS not in clean.stdout

    assert remove(damaged).returncode == 0
    result = make_check_layout(tmp_path)
    assert result.returncode != 0
    assert "Error 1" in result.stderr
    assert MISS in result.stdout
    assert not json.loads((tmp_path / "build" / "checks" / "guard_ring.json").read_text())["pass"]

    # the other checks still run after the guard ring fails
    for check in ("lu_b", "wide_metal_spacing"):
        assert json.loads((tmp_path / "build" / "checks" / f"{check}.json").read_text())["pass"]


def test_make_check_layout_fails_without_the_gds(tmp_path):
    result = make_check_layout(tmp_path)
    assert result.returncode != 0
    assert "build/gds/carts_rzt.gds: no such layout" in result.stderr
