import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import layout_cases
from carts import bruteforce, characterise, layout, lvs_klayout, netlist
from carts.design import drawn_type
from carts.model import Design, Parallel, Series, Unit, arranged, format_tree, parse_tree, value_in_units

ROOT = Path(__file__).resolve().parents[1]
TREE_LVS = layout_cases.load(ROOT / "scripts" / "tree_lvs.py", "tree_lvs_under_test")
ARRAY = layout_cases.load(ROOT / "carts" / "klayout" / "resistor_array.py", "resistor_array_routes")
UNIT = Unit(drawn_type("rppd"), 0.5, 1.435)

# the nested residual that carts size writes for 1234 ohm in the free search at W 0.5 um
NESTED = "s(u, p(2*u, s(2*u, p(u, s(2*u)))))"


def nets(text):
    return [(unit.a, unit.b, unit.bottom, unit.top) for unit in arranged(parse_tree(text, UNIT))]


# trees of the brute force

@pytest.mark.parametrize("leaves", range(1, 7))
def test_shapes_are_the_trees_of_the_brute_force_in_order(leaves):
    shapes = bruteforce.shapes(leaves, UNIT)
    assert [value_in_units(shape) for shape in shapes] == [value for value, _ in bruteforce.trees(leaves)]


def test_distinct_trees_by_unit_count():
    assert [len(TREE_LVS.distinct_trees(leaves)) for leaves in range(1, 6)] == [1, 2, 6, 22, 90]


# nets and orientation

def test_series_string_turns_at_each_unit():
    assert nets("s(3*u)") == [("A", "n1", "A", "n1"), ("n1", "n2", "n2", "n1"), ("n2", "B", "n2", "B")]


def test_series_of_parallel_groups_keeps_the_groups_orientation():
    assert nets("s(u, p(2*u), u)") == [
        ("A", "n1", "A", "n1"),
        ("n1", "n2", "n2", "n1"), ("n1", "n2", "n2", "n1"),
        ("n2", "B", "n2", "B"),
    ]


def test_nested_residual_by_hand():
    assert nets(NESTED) == [
        ("A", "n1", "A", "n1"),
        ("n1", "B", "B", "n1"), ("n1", "B", "B", "n1"),
        ("n1", "n2", "n2", "n1"), ("n2", "n3", "n2", "n3"),
        ("n3", "B", "B", "n3"),
        ("n3", "n4", "n4", "n3"), ("n4", "B", "n4", "B"),
    ]


def test_nested_series_and_parallel_groups_are_spliced():
    single = Series((UNIT, Series((UNIT, Parallel((UNIT, Parallel((UNIT, UNIT))))))))
    assert [(unit.a, unit.b) for unit in arranged(single)] == [("A", "n1"), ("n1", "n2"), ("n2", "B"), ("n2", "B"),
                                                               ("n2", "B")]


def test_netlist_of_a_series_of_groups_names_nets_along_the_string():
    design = Design("string", parse_tree("s(u, p(3*u), u)", UNIT), 1000.0, 0.0)
    lines = [line.split()[:3] for line in netlist.spice(design).splitlines() if line.startswith("XR")]
    assert lines == [["XR1", "A", "n1"], ["XR2", "n1", "n2"], ["XR3", "n1", "n2"], ["XR4", "n1", "n2"],
                     ["XR5", "n2", "B"]]


# routes between the straps

def heads(text):
    return ARRAY.head_nets([[[unit.bottom, unit.top] for unit in arranged(parse_tree(text, UNIT))]])


def test_a_string_needs_no_track():
    assert ARRAY.routes(*heads("s(u, p(3*u), 2*u)")) == ([], {})


def test_nested_residual_joins_b_over_both_sides():
    tracks, feedthroughs = ARRAY.routes(*heads(NESTED))

    # B has heads below at slots 2, 3 and 6 and above at 8, whose middle 5.33 is nearest the gap after slot 5
    assert feedthroughs == {"B": 5}
    assert tracks == [
        {"net": "B", "side": "bottom", "level": 0, "stubs": [2, 6], "span": (4, 12)},
        {"net": "B", "side": "top", "level": 0, "stubs": [8], "span": (11, 16)},
    ]


# x reaches its feedthrough below, in the gap after slot 1 or slot 2, beside the track of z from slot 2 to slot 4
@pytest.mark.parametrize("top, x_span, levels", [
    (["SUB", "t", "x", "t", "w", "SUB"], (2, 3), [0, 0]),
    (["SUB", "t", "u", "v", "x", "SUB"], (2, 5), [0, 1]),
], ids=["one half slot apart", "overlapping"])
def test_tracks_share_a_level_only_when_their_spans_keep_apart(top, x_span, levels):
    tracks, _ = ARRAY.routes(["SUB", "x", "z", "m", "z", "SUB"], top)
    below = [track for track in tracks if track["side"] == "bottom"]
    assert [(track["net"], track["span"]) for track in below] == [("x", x_span), ("z", (4, 8))]
    assert [track["level"] for track in below] == levels


# Both nets have their middle on the gap after slot 1. The first by place, then by name, takes it, and the other
# takes the nearer free gap, the lower one on a tie.
@pytest.mark.parametrize("first, second", [("p", "q"), ("q", "p")])
def test_two_feedthroughs_wanting_one_gap(first, second):
    _, feedthroughs = ARRAY.routes(["SUB", first, second, "SUB"], ["SUB", second, first, "SUB"])
    assert feedthroughs == {"p": 1, "q": 0}


# drawn trees in the kit's LVS

def test_every_tree_of_up_to_four_units_matches_in_the_kit_lvs(tmp_path):
    trees = [tree for leaves in range(1, 5) for tree in TREE_LVS.distinct_trees(leaves)]
    start = time.monotonic()
    verdicts = TREE_LVS.check_all(trees, tmp_path, workers=2)
    print(f"{len(trees)} trees in {time.monotonic() - start:.0f} s on 2 workers")
    assert len(verdicts) == 31
    assert [(text, detail) for text, match, detail in verdicts if not match] == []


def test_a_tree_drawn_with_a_wrong_net_fails_the_kit_lvs(tmp_path):
    design = Design("wrong", parse_tree(NESTED, UNIT), 1234.0, 0.0)
    cdl = tmp_path / "wrong.cdl"
    cdl.write_text(netlist.cdl(design))

    # the last unit's top head moved from B to n3
    data = layout.layout_data(design)
    data["parts"][0]["slots"][-1] = ["n4", "n3"]
    design_file = tmp_path / "wrong.json"
    design_file.write_text(json.dumps(data))
    gds = layout.run_script(layout.SCRIPT, tmp_path / "wrong.gds", {"design": design_file})

    result = lvs_klayout.run(gds, cdl, "wrong", tmp_path / "checks")
    assert result["match"] is False


# the sizer's trees built whole

def carts(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "carts.cli", *arguments], capture_output=True, text=True, cwd=cwd)


@pytest.fixture(scope="module")
def fit(tmp_path_factory):
    root = tmp_path_factory.mktemp("fit")
    characterise.characterise("rppd", "typ", root=root)
    return root / "rppd_typ.json"


# The two targets at which the sizer first wrote trees that the layout could not draw.
@pytest.mark.parametrize("target, tree", [
    (1234, NESTED),
    (5678, "s(6*u, p(u, s(p(2*u), p(u, s(2*u)))))"),
])
def test_free_search_at_a_fixed_width_builds_every_view(tmp_path, fit, target, tree):
    design = tmp_path / f"r{target}.toml"
    sized = carts("size", "--type", "rppd", "--r", str(target), "--mode", "free", "--w", "0.5", "--name",
                  f"r{target}", "--fit", str(fit), "--out", str(design), cwd=tmp_path)
    assert sized.returncode == 0, sized.stderr
    assert f'tree = "{tree}"' in design.read_text()

    built = carts("build", str(design), "--build", str(tmp_path / "build"), cwd=tmp_path)
    assert built.returncode == 0, built.stderr
    views = [tmp_path / "build" / folder / f"r{target}.{suffix}"
             for folder, suffix in (("spice", "spice"), ("spice", "cdl"), ("gds", "gds"), ("xschem", "sym"))]
    assert all(view.is_file() for view in views)
    result = lvs_klayout.run(views[2], views[1], f"r{target}", tmp_path / "checks")
    assert result["match"] is True, result["detail"]


# A GDS that cannot be drawn, here for want of KLayout, leaves no view at all.
def test_a_design_that_cannot_be_drawn_writes_no_view(tmp_path):
    design = tmp_path / "carts_rzt.toml"
    design.write_text((ROOT / "designs" / "carts_rzt.toml").read_text())
    bare = {**os.environ, "PATH": os.path.dirname(sys.executable)}
    built = subprocess.run([sys.executable, "-m", "carts.cli", "build", str(design), "--build", str(tmp_path / "build")],
                           capture_output=True, text=True, cwd=tmp_path, env=bare)
    assert built.returncode == 2
    assert built.stderr.strip() == f"carts: error: {design}: layout: klayout not found on PATH"
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == ["carts_rzt.toml"]
