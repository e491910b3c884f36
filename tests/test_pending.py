import ast
import json
import shutil
from pathlib import Path

import pytest

from blocks.cgm_bias import crossings
from carts.model import CartsError
from blocks.pending import PARTS
from carts.pending import problems

PROJECT = Path(__file__).resolve().parents[1]
LVS_CELLS = ("carts_rzt", "carts_nested", "carts_rsil", "carts_rhigh", "carts_composite", "cgm_bias")


@pytest.fixture
def project(tmp_path):
    # Copy the project without its build folder and plant the kit LVS results the list needs, so no test depends on build order.
    root = tmp_path / "project"
    shutil.copytree(PROJECT, root, ignore=shutil.ignore_patterns(
        "build", ".venv", ".git", "__pycache__", ".pytest_cache", "*.egg-info"))
    for cell in LVS_CELLS:
        write_result(root, cell, {"cell": cell, "match": True, "detail": "planted by a test"})
    return root


def write_result(root, cell, result):
    path = Path(root) / "build" / "checks" / f"lvs_klayout_{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(result if isinstance(result, str) else json.dumps(result))
    return path


def copy_list(root, change=None):
    path = root / "signoff" / "pending"
    lines = path.read_text().splitlines()
    if change:
        lines = change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_copy_holds_no_build_but_the_planted_results(project):
    assert sorted(str(path.relative_to(project)) for path in (project / "build").rglob("*")) == sorted(
        ["build/checks"] + [f"build/checks/lvs_klayout_{cell}.json" for cell in LVS_CELLS])


def test_project_list_matches_parts(project):
    assert problems(copy_list(project), PARTS, root=project) == []


def test_stale_row_is_found(project):
    path = copy_list(project, lambda lines: lines + ["carts:view:netlist  the netlist writer is not built yet"])
    assert problems(path, PARTS, root=project) == ["carts:view:netlist: the part that delivers it exists, so the row must go"]


def test_dropped_row_without_its_part_is_found(project):
    path = copy_list(project, lambda lines: [line for line in lines if not line.startswith("carts:next:mc_yield")])
    assert problems(path, PARTS, root=project) == ["carts:next:mc_yield: the row is gone but its part is not delivered"]


def test_unknown_row_is_found(project):
    path = copy_list(project, lambda lines: lines + ["carts:view:schematic  not built yet"])
    assert problems(path, PARTS, root=project) == ["carts:view:schematic: no part is known to deliver this row"]


def test_tool_row_may_stand(project):
    path = copy_list(project, lambda lines: lines + ["carts:view:netlist  tool: seen in a test copy"])
    assert problems(path, PARTS, root=project) == []


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_failed_lvs_with_its_row_gone_is_found(project, cell):
    write_result(project, cell, {"cell": cell, "match": False, "detail": "planted by a test"})
    assert problems(copy_list(project), PARTS, root=project) == [
        f"carts:lvs-klayout:{cell}: the row is gone but its part is not delivered"]


def test_failed_lvs_with_its_row_standing_is_left_to_the_row(project):
    write_result(project, "cgm_bias", {"cell": "cgm_bias", "match": False, "detail": "planted by a test"})
    path = copy_list(project, lambda lines: lines + ["carts:lvs-klayout:cgm_bias  seen in a test copy"])
    assert problems(path, PARTS, root=project) == []


def test_row_without_reason_fails(project):
    path = copy_list(project, lambda lines: lines + ["carts:view:lef"])
    with pytest.raises(CartsError, match="a key and a reason"):
        problems(path, PARTS, root=project)


def test_missing_list_fails(tmp_path):
    with pytest.raises(CartsError, match="cannot read"):
        problems(tmp_path / "pending", PARTS)


def test_garbled_configuration_fails(project):
    (project / "signoff" / "cgm_bias.toml").write_text("[[cell]\nname = 1\n")
    with pytest.raises(CartsError, match="cannot read"):
        problems(copy_list(project), PARTS, root=project)


def test_every_project_row_has_a_part(project):
    keys = [line.split()[0] for line in copy_list(project).read_text().splitlines() if line.startswith("carts:")]
    assert keys and all(key in PARTS for key in keys)


# kit LVS result

def test_lvs_without_result_is_not_delivered(tmp_path):
    assert not PARTS["carts:lvs-klayout:cgm_bias"](tmp_path)


def test_lvs_mismatch_is_not_delivered(tmp_path):
    write_result(tmp_path, "cgm_bias", {"cell": "cgm_bias", "match": False, "detail": "planted by a test"})
    assert not PARTS["carts:lvs-klayout:cgm_bias"](tmp_path)


def test_lvs_match_is_delivered(tmp_path):
    write_result(tmp_path, "cgm_bias", {"cell": "cgm_bias", "match": True, "detail": "planted by a test"})
    assert PARTS["carts:lvs-klayout:cgm_bias"](tmp_path)


def test_lvs_match_of_another_cell_is_not_delivered(tmp_path):
    write_result(tmp_path, "carts_rzt", {"cell": "carts_rzt", "match": True, "detail": "planted by a test"})
    assert not PARTS["carts:lvs-klayout:cgm_bias"](tmp_path)


@pytest.mark.parametrize("text", [
    '{"cell": "cgm_bias", "match": tru',
    "",
    '["match", true]',
    '{"cell": "cgm_bias", "detail": "no match key"}',
    '{"cell": "cgm_bias", "match": "true"}',
    '{"cell": "cgm_bias", "match": 1}',
], ids=["truncated", "empty", "list", "no match", "match as text", "match as number"])
def test_lvs_garbled_result_fails(tmp_path, text):
    write_result(tmp_path, "cgm_bias", text)
    with pytest.raises(CartsError, match="lvs_klayout_cgm_bias.json"):
        PARTS["carts:lvs-klayout:cgm_bias"](tmp_path)


# cell rows

def cell_copy(root, cells, files, config="cgm_bias"):
    rows = "".join(f'[[cell]]\nname = "{name}"\nlayout = "{layout}"\n\n' for name, layout in cells)
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / f"{config}.toml").write_text(rows)
    for name in files:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* planted by a test\n")
    return root


def test_cell_with_empty_layout_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias", "")], ["cells/cgm_bias.spice", "blocks/cgm_bias/layout.py"])
    assert not PARTS["carts:cell:cgm_bias"](root)


def test_cell_with_layout_is_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias", "build/gds/cgm_bias.gds")], ["cells/cgm_bias.spice", "blocks/cgm_bias/layout.py"])
    assert PARTS["carts:cell:cgm_bias"](root)


def test_cell_short_of_a_file_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias", "build/gds/cgm_bias.gds")], ["cells/cgm_bias.spice"])
    assert not PARTS["carts:cell:cgm_bias"](root)


def test_cell_without_a_row_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("carts_rzt", "build/gds/carts_rzt.gds")], ["cells/cgm_bias.spice", "blocks/cgm_bias/layout.py"])
    assert not PARTS["carts:cell:cgm_bias"](root)


# fault rows

def fault_copy(root, names):
    rows = "".join(f'[[fault]]\nname = "{name}"\nbuild = "make views"\nfails = "lvs"\n\n' for name in names)
    (root / "signoff").mkdir()
    (root / "signoff" / "cgm_bias.toml").write_text(rows)
    return root


def test_fault_present_is_delivered(tmp_path):
    root = fault_copy(tmp_path, ["strap_opened", "guard_ring_missing"])
    assert PARTS["carts:fault:guard_ring_missing"](root)


def test_fault_absent_is_not_delivered(tmp_path):
    root = fault_copy(tmp_path, ["strap_opened"])
    assert not PARTS["carts:fault:guard_ring_missing"](root)


# next release

def variants_copy(root, leave_out=None, config="carts_var"):
    rows = ""
    for name in ("carts_rptc", "carts_rntc"):
        if leave_out != ("[[cell]]", name):
            rows += f'[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n\n'
        if leave_out != ("[[bench]]", name):
            rows += f'[[bench]]\nname = "tc_{name}"\ncell = "{name}"\n\n'
        if leave_out != ("design", name):
            (root / "designs").mkdir(exist_ok=True)
            (root / "designs" / f"{name}.toml").write_text("# planted by a test\n")
    (root / "signoff").mkdir()
    (root / "signoff" / f"{config}.toml").write_text(rows)
    return root


def test_variants_with_every_part_are_delivered(tmp_path):
    assert PARTS["carts:next:ptc_ntc_variants"](variants_copy(tmp_path))


def test_variants_in_the_block_configuration_are_not_delivered(tmp_path):
    assert not PARTS["carts:next:ptc_ntc_variants"](variants_copy(tmp_path, config="cgm_bias"))


@pytest.mark.parametrize("leave_out", [
    ("[[cell]]", "carts_rptc"), ("[[cell]]", "carts_rntc"),
    ("[[bench]]", "carts_rptc"), ("[[bench]]", "carts_rntc"),
    ("design", "carts_rptc"), ("design", "carts_rntc"),
], ids=lambda part: f"{part[0]} {part[1]}")
def test_variants_short_of_a_part_are_not_delivered(tmp_path, leave_out):
    assert not PARTS["carts:next:ptc_ntc_variants"](variants_copy(tmp_path, leave_out))


def test_trimmed_reference_is_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias_trim", "build/gds/cgm_bias_trim.gds")], ["cells/cgm_bias_trim.spice"], config="cgm_bias_trim")
    assert PARTS["carts:next:trimmed_reference"](root)


def test_trimmed_reference_without_layout_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias_trim", "")], ["cells/cgm_bias_trim.spice"], config="cgm_bias_trim")
    assert not PARTS["carts:next:trimmed_reference"](root)


def test_trimmed_reference_in_the_block_configuration_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias_trim", "build/gds/cgm_bias_trim.gds")], ["cells/cgm_bias_trim.spice"])
    assert not PARTS["carts:next:trimmed_reference"](root)


def test_trimmed_reference_without_schematic_is_not_delivered(tmp_path):
    root = cell_copy(tmp_path, [("cgm_bias_trim", "build/gds/cgm_bias_trim.gds")], [], config="cgm_bias_trim")
    assert not PARTS["carts:next:trimmed_reference"](root)


def makefile_copy(root, text):
    (root / "Makefile").write_text(text)
    return root


@pytest.mark.parametrize("text", [
    "mc-yield: venv\n\t$(VENV)/bin/python -m carts.mc_yield\n",
    "mc-yield:\n\ttrue\n",
    "mc-yield pending: venv\n\ttrue\n",
], ids=["with prerequisite", "alone", "with another target"])
def test_mc_yield_rule_is_delivered(tmp_path, text):
    assert PARTS["carts:next:mc_yield"](makefile_copy(tmp_path, text))


@pytest.mark.parametrize("text", [
    "",
    ".PHONY: views mc-yield\n\nviews:\n\ttrue\n",
    "test:\n\tmc-yield: true\n",
    "# mc-yield: later\n",
    "mc-yield := 1\n",
    "MC = mc-yield: 1\n",
    "mc-yields:\n\ttrue\n",
], ids=["empty", "phony only", "recipe line", "comment", "variable", "variable value", "longer name"])
def test_mc_yield_without_rule_is_not_delivered(tmp_path, text):
    assert not PARTS["carts:next:mc_yield"](makefile_copy(tmp_path, text))


def test_mc_yield_without_makefile_fails(tmp_path):
    with pytest.raises(CartsError, match="Makefile: cannot read"):
        PARTS["carts:next:mc_yield"](tmp_path)


# design review

def review_copy(tmp_path, states):
    rows = "".join(f"   * - DR{index}\n     - a fault\n     - a guard\n     - {state}\n" for index, state in enumerate(states, 1))
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "design_review.rst").write_text(".. list-table::\n   :header-rows: 1\n\n" + rows)
    return tmp_path


def test_review_with_every_finding_built_is_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 16)
    assert PARTS["carts:doc:design_review"](root)


def test_review_with_a_later_round_built_is_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 17)
    assert PARTS["carts:doc:design_review"](root)


def test_review_with_one_open_finding_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 15 + ["open, with the block"])
    assert not PARTS["carts:doc:design_review"](root)


def test_review_short_of_a_finding_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 15)
    assert not PARTS["carts:doc:design_review"](root)


def test_review_of_the_first_round_only_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 8)
    assert not PARTS["carts:doc:design_review"](root)


def test_review_with_a_gap_or_a_repeat_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 17)
    path = root / "doc" / "design_review.rst"
    text = path.read_text()
    path.write_text(text.replace("* - DR5\n", "* - DR17\n"))
    assert not PARTS["carts:doc:design_review"](root)
    path.write_text(text.replace("* - DR17\n", "* - DR16\n"))
    assert not PARTS["carts:doc:design_review"](root)


# crossing study

CROSSINGS = "carts:corners:crossings"


def crossing_record(root, verdicts=None, keep=None):
    """A record of every case of the study with figures inside the limits, the verdict given for some cases."""
    rows = []
    for index, (name, corner) in enumerate(crossings.cases()):
        row = {"bench": name, "process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
               "vdd": corner.vdd, "temp": corner.temp, "ibias_ua": 5.0, crossings.FIGURES[name][0]: 10.0,
               "verdict": "met", "message": ""}
        rows.append(row | (verdicts or {}).get(index, {}))
    path = Path(root) / crossings.RECORD
    path.write_text(crossings.record_text(rows if keep is None else keep(rows)))
    return path


def crossings_standing(lines):
    return [line for line in lines if not line.startswith(CROSSINGS)] + [f"{CROSSINGS}  a crossing misses"]


def crossings_gone(lines):
    return [line for line in lines if not line.startswith(CROSSINGS)]


def test_crossings_all_met_are_delivered_so_a_standing_row_is_found(project):
    crossing_record(project)
    assert PARTS[CROSSINGS](project)
    assert problems(copy_list(project, crossings_standing), PARTS, root=project) == [
        f"{CROSSINGS}: the part that delivers it exists, so the row must go"]
    assert problems(copy_list(project, crossings_gone), PARTS, root=project) == []


def test_crossings_with_one_missed_are_not_delivered_so_the_row_may_stand(project):
    crossing_record(project, {150: {"verdict": "missed", "t95_us": 40.0}})
    assert not PARTS[CROSSINGS](project)
    assert problems(copy_list(project, crossings_standing), PARTS, root=project) == []
    assert problems(copy_list(project, crossings_gone), PARTS, root=project) == [
        f"{CROSSINGS}: the row is gone but its part is not delivered"]


def test_crossings_short_of_a_case_are_not_delivered(project):
    crossing_record(project, keep=lambda rows: rows[:40] + rows[41:])
    assert not PARTS[CROSSINGS](project)


def test_crossings_without_a_record_are_not_delivered(project):
    (project / crossings.RECORD).unlink(missing_ok=True)
    assert not PARTS[CROSSINGS](project)
    assert problems(copy_list(project, crossings_standing), PARTS, root=project) == []


@pytest.mark.parametrize("verdicts, keep, message", [
    ({}, lambda rows: rows[:80] + [rows[80]] + rows[80:159], "recorded twice"),
    ({3: {"verdict": "waived"}}, None, "unknown verdict 'waived'"),
], ids=["duplicate case", "unknown verdict"])
def test_crossings_garbled_record_fails(project, verdicts, keep, message):
    crossing_record(project, verdicts, keep)
    with pytest.raises(CartsError, match=message):
        PARTS[CROSSINGS](project)
    with pytest.raises(CartsError, match=message):
        problems(copy_list(project, crossings_standing), PARTS, root=project)


# rows of the next release, read from their own configurations

def config_copy(root, name, text):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / f"{name}.toml").write_text(text)
    return root


@pytest.mark.parametrize("key, config, fault", [
    ("carts:fault:tc_sign_dropped", "carts_var", "tc_sign_dropped"),
    ("carts:fault:trim_bit_stuck", "cgm_bias_trim", "trim_bit_stuck"),
])
def test_next_release_fault_counts_in_its_own_configuration(tmp_path, key, config, fault):
    assert not PARTS[key](tmp_path)
    config_copy(tmp_path, "cgm_bias", f'[[fault]]\nname = "{fault}"\n')
    assert not PARTS[key](tmp_path)
    config_copy(tmp_path, config, f'[[fault]]\nname = "{fault}"\n')
    assert PARTS[key](tmp_path)


def test_garbled_next_release_configuration_fails(tmp_path):
    config_copy(tmp_path, "carts_var", "[[fault]\n")
    with pytest.raises(CartsError, match="cannot read"):
        PARTS["carts:fault:tc_sign_dropped"](tmp_path)


@pytest.mark.parametrize("leave_out", [None, "carts_nested", "carts_rsil", "carts_rhigh", "carts_composite"])
def test_every_tree_needs_each_kind_drawn(tmp_path, leave_out):
    names = [name for name in ("carts_nested", "carts_rsil", "carts_rhigh", "carts_composite") if name != leave_out]
    config_copy(tmp_path, "carts_var", "".join(
        f'[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n\n' for name in names))
    assert PARTS["carts:next:every_tree"](tmp_path) == (leave_out is None)


def test_generator_imports_nothing_from_the_blocks():
    found = []
    for path in sorted((PROJECT / "carts").rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            names = [alias.name for alias in node.names] if isinstance(node, ast.Import) else []
            if isinstance(node, ast.ImportFrom) and node.level == 0:
                names = [node.module or ""]
            found += [f"{path.relative_to(PROJECT)}: {name}" for name in names if name.split(".")[0] == "blocks"]
    assert found == []


def test_import_scan_sees_a_block_import(tmp_path):
    source = "import os\nfrom blocks.cgm_bias import crossings\nimport blocks.pending as parts\n"
    nodes = ast.walk(ast.parse(source))
    modules = [node.module for node in nodes if isinstance(node, ast.ImportFrom)]
    assert modules == ["blocks.cgm_bias"]
