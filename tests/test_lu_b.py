import json
import math
import re
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

import layout_cases
from carts import design, layout
from carts.checks import lu_b

ROOT = Path(__file__).resolve().parents[1]
LAYOUT_CASES = "lu_b"
MISS_LINE = re.compile(r"^(\w+): N\+ Activ at \((-?[\d.]+), (-?[\d.]+)\) um in (\S+) lies ([\d.]+) um from the "
                       r"nearest substrate tie, beyond 20 um$")


def check(capsys, tmp_path, *layouts):
    return layout_cases.check(lu_b, capsys, tmp_path, *layouts)


def judged(result):
    return result["files"][0]["cells"][0]


def misses(output):
    return [(float(match.group(2)), float(match.group(3)), match.group(4), float(match.group(5)))
            for match in map(MISS_LINE.match, output.splitlines()) if match]


# the kit's limit
def test_limit_is_the_kits_20_um():
    assert lu_b.limit() == 20000


# greatest distance, place and margin by hand
@pytest.mark.parametrize("case, status, greatest, x, y", [
    ("square_19500", 0, 19.5, 19.5, -0.15),
    ("square_19900", 0, 19.9, 19.9, -0.15),
    ("square_20000", 0, 20.0, 20.0, -0.15),
    ("square_20100", 1, 20.1, 20.1, -0.15),
    ("square_20500", 1, 20.5, 20.5, -0.15),
    ("stripe_5000_25000", 1, 25.0, 25.0, -0.15),
    ("near_tie_first", 0, 5.0, 5.0, -0.15),
    ("near_tie_second", 0, 5.0, 5.0, -0.15),
    ("in_nwell", 0, 10.0, 10.0, -0.15),
    ("under_block", 0, 10.0, 10.0, -0.15),
    ("subcell_19900", 0, 19.9, 19.9, -0.15),
    ("subcell_20100", 1, 20.1, 20.1, -0.15),
])
def test_greatest_distance_and_place(cases, tmp_path, capsys, case, status, greatest, x, y):
    found, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == status
    cell = judged(result)
    assert (cell["greatest_um"], cell["x_um"], cell["y_um"]) == pytest.approx((greatest, x, y), abs=1e-3)
    assert cell["margin_um"] == pytest.approx(20.0 - greatest, abs=1e-3)
    assert (cell["tie_x_um"], cell["tie_y_um"]) == pytest.approx((0.0, y), abs=1e-3)
    assert result["pass"] == (status == 0)
    assert len(misses(printed.out)) == (status == 1)


# two N+ areas at unequal distances, the worse one first or second in the file
@pytest.mark.parametrize("case, status, distances", [
    ("worse_first_pass", 0, []),
    ("worse_second_pass", 0, []),
    ("worse_first_fail", 1, [20.3, 20.1]),
    ("worse_second_fail", 1, [20.3, 20.1]),
])
def test_worse_area_is_reported_in_either_order(cases, tmp_path, capsys, case, status, distances):
    found, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == status
    cell = judged(result)
    assert cell["greatest_um"] == pytest.approx(20.3 if distances else 19.9, abs=1e-3)
    assert [miss[3] for miss in misses(printed.out)] == pytest.approx(distances, abs=1e-3)
    assert [miss["distance_um"] for miss in cell["violations"]] == pytest.approx(distances, abs=1e-3)


# greatest distance off the corners and on the diagonal
@pytest.mark.parametrize("case, status, greatest", [
    ("between_39800", 0, 19.9),
    ("between_40400", 1, 20.2),
    ("short_of_second_tie", 0, 19.9),
    ("diagonal_14000", 0, 14.0 * math.sqrt(2)),
    ("diagonal_15000", 1, 15.0 * math.sqrt(2)),
])
def test_greatest_distance_off_the_corners_and_on_the_diagonal(cases, tmp_path, capsys, case, status, greatest):
    found, _, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == status
    assert judged(result)["greatest_um"] == pytest.approx(greatest, abs=1e-3)


# farthest point on no split corner
def test_greatest_distance_short_of_the_second_tie(cases, tmp_path, capsys):
    _, _, result = check(capsys, tmp_path, cases / "short_of_second_tie.gds")
    cell = judged(result)
    assert (cell["greatest_um"], cell["x_um"]) == pytest.approx((19.9, 19.9), abs=1e-3)
    assert -0.15 <= cell["y_um"] <= 0.15
    assert min(abs(cell["tie_x_um"]), abs(cell["tie_x_um"] - 39.8)) == pytest.approx(0.0, abs=1e-3)
    assert cell["tie_y_um"] == pytest.approx(cell["y_um"], abs=1e-3)


@pytest.mark.parametrize("case, offset", [("diagonal_14000", 14.0), ("diagonal_15000", 15.0)])
def test_diagonal_distance_runs_to_the_ties_corner(cases, tmp_path, capsys, case, offset):
    _, _, result = check(capsys, tmp_path, cases / f"{case}.gds")
    cell = judged(result)
    assert (cell["x_um"], cell["y_um"]) == pytest.approx((offset, offset), abs=1e-3)
    assert (cell["tie_x_um"], cell["tie_y_um"]) == pytest.approx((0.0, 0.0), abs=1e-3)


def test_violation_in_a_subcell_names_the_subcell(cases, tmp_path, capsys):
    _, printed, _ = check(capsys, tmp_path, cases / "subcell_20100.gds")
    assert misses(printed.out) == [(20.1, -0.15, "nmos", 20.1)]


def test_report_line_of_a_passing_layout(cases, tmp_path, capsys):
    _, printed, _ = check(capsys, tmp_path, cases / "square_19900.gds")
    assert ("LU.b: top, 1 N+ region, 1 tie, greatest distance 19.900 um at (19.900, -0.150) um in top, "
            "nearest tie at (0.000, -0.150) um, margin 0.100 um to 20 um") in printed.out.splitlines()


# a layout that the check cannot measure fails with the reason
@pytest.mark.parametrize("case, problem", [
    ("no_tie", "no contacted substrate tie, so no N+ Activ is within reach of one"),
    ("uncontacted_tie", "no contacted substrate tie, so no N+ Activ is within reach of one"),
    ("tie_without_metal1", "no contacted substrate tie, so no N+ Activ is within reach of one"),
    ("device_without_activ", "1 nMOS or npn device yields no N+ Activ outside NWell"),
    ("bank_without_activ", "6 nMOS or npn devices yield no N+ Activ outside NWell"),
    ("slanted", "N+ Activ at (2, -0.15) um is not Manhattan and is not measured"),
])
def test_unmeasurable_layouts_fail(cases, tmp_path, capsys, case, problem):
    found, printed, result = check(capsys, tmp_path, cases / f"{case}.gds")
    assert found == 1
    assert f"top: {problem}" in printed.out.splitlines()
    assert not result["pass"] and judged(result)["problems"] == [problem]

    # no figure
    assert (judged(result)["greatest_um"], judged(result)["violations"]) == (None, [])
    summary = [line for line in printed.out.splitlines() if line.startswith("LU.b: top,")]
    assert len(summary) == 1 and summary[0].endswith(", nothing measured")
    assert misses(printed.out) == []


def test_layout_without_n_plus_passes_with_nothing_measured(cases, tmp_path, capsys):
    found, printed, result = check(capsys, tmp_path, cases / "no_n_plus.gds")
    assert found == 0
    assert "LU.b: top, 0 N+ regions, 1 tie, nothing measured" in printed.out.splitlines()
    assert "no shapes on nsd_block, nwell_drw, pwell_block" in printed.out


# one failing layout among several fails the command, whether it is named first or second
@pytest.mark.parametrize("layouts", [("square_19900", "square_20100"), ("square_20100", "square_19900")])
def test_one_failing_layout_of_two_exits_1(cases, tmp_path, capsys, layouts):
    found, _, result = check(capsys, tmp_path, *(cases / f"{case}.gds" for case in layouts))
    assert found == 1
    assert [entry["pass"] for entry in result["files"]] == [case == "square_19900" for case in layouts]
    assert not result["pass"]


@pytest.mark.parametrize("case, words", [("missing", "no such layout"), ("garbled", "unreadable layout")])
def test_unreadable_layout_exits_2_with_one_line(cases, tmp_path, capsys, case, words):
    out = tmp_path / "lu_b.json"
    assert words in layout_cases.refused(lu_b, capsys, cases / "square_19900.gds", cases / f"{case}.gds", "--out", out)
    assert not json.loads(out.read_text())["pass"]


def test_check_without_the_kit_exits_2(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout_cases.refused(lu_b, capsys, cases / "square_19900.gds", "--out", tmp_path / "lu_b.json")


# A second calculation of the greatest distance: every point of a fine grid over fixed layouts, which can
# only fall short of the true greatest distance, and by no more than half a grid diagonal.
@pytest.mark.parametrize("seed", range(4))
def test_greatest_distance_against_a_grid(seed):
    generator = np.random.default_rng(seed)
    ties = kdb.Region()
    for _ in range(3):
        x, y = generator.integers(0, 30000, 2)
        ties.insert(kdb.Box(int(x), int(y), int(x) + int(generator.integers(500, 4000)),
                            int(y) + int(generator.integers(500, 4000))))
    n_plus = kdb.Region()
    for _ in range(3):
        x, y = generator.integers(0, 30000, 2)
        n_plus.insert(kdb.Box(int(x), int(y), int(x) + int(generator.integers(200, 8000)),
                              int(y) + int(generator.integers(200, 8000))))
    n_plus = (n_plus - ties).merged()
    polygons = list(n_plus.each())
    best, _ = lu_b.farthest(polygons, lu_b.edge_table(ties.merged()))

    pitch = 50
    box = n_plus.bbox()
    xs, ys = np.meshgrid(np.arange(box.left, box.right + 1, pitch), np.arange(box.bottom, box.top + 1, pitch))
    points = np.column_stack((xs.ravel(), ys.ravel())).astype(float)
    inside = np.array([any(polygon.inside(kdb.Point(int(x), int(y))) for polygon in polygons) for x, y in points])
    sampled = lu_b.nearest(points[inside], lu_b.edge_table(ties.merged()))[0].max()
    assert sampled - 1.0 <= best.max() <= sampled + pitch * math.sqrt(2) / 2


@pytest.mark.parametrize("limit", ["ROUNDS", "BOXES"])
def test_search_that_does_not_settle_exits_2(cases, tmp_path, monkeypatch, capsys, limit):
    monkeypatch.setattr(lu_b, limit, 1)
    assert lu_b.main([str(cases / "between_40400.gds"), "--out", str(tmp_path / "lu_b.json")]) == 2
    assert capsys.readouterr().err.startswith("LU.b: the LU.b search did not settle")


def test_nearest_edge_is_the_least_in_either_order():
    edges = np.array([[0.0, -100.0, 0.0, 100.0], [700.0, -100.0, 700.0, 100.0]])
    point = np.array([[200.0, 0.0]])
    assert lu_b.nearest(point, edges)[0][0] == 200.0
    assert lu_b.nearest(point, edges[::-1])[0][0] == 200.0


# the resistor array, drawn as make views draws it
def test_carts_rzt_has_no_n_plus_and_is_read_through_its_pcells(tmp_path, capsys):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(tmp_path)
        path = tmp_path / layout.build_gds(design.read(ROOT / "designs" / "carts_rzt.toml"))
    found, printed, result = check(capsys, tmp_path, path)
    assert found == 0
    assert "LU.b: carts_rzt, 0 N+ regions, 1 tie, nothing measured" in printed.out.splitlines()
    assert judged(result)["shapes"]["psd_drw"]["rppd"] > 0
