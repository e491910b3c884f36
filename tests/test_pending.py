import shutil

import pytest

from carts.model import CartsError
from carts.pending import PARTS, problems


def copy_list(tmp_path, change=None):
    lines = open("signoff/pending").read().splitlines()
    if change:
        lines = change(lines)
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_project_list_matches_parts():
    assert problems("signoff/pending") == []


def test_stale_row_is_found(tmp_path):
    path = copy_list(tmp_path, lambda lines: lines + ["carts:view:netlist  the netlist writer is not built yet"])
    assert problems(path) == ["carts:view:netlist: the part that delivers it exists, so the row must go"]


def test_dropped_row_without_its_part_is_found(tmp_path):
    path = copy_list(tmp_path, lambda lines: [line for line in lines if not line.startswith("carts:next:mc_yield")])
    assert problems(path) == ["carts:next:mc_yield: the row is gone but its part is not delivered"]


def test_unknown_row_is_found(tmp_path):
    path = copy_list(tmp_path, lambda lines: lines + ["carts:view:schematic  not built yet"])
    assert problems(path) == ["carts:view:schematic: no part is known to deliver this row"]


def test_tool_row_may_stand(tmp_path):
    path = copy_list(tmp_path, lambda lines: lines + ["carts:view:netlist  tool: seen in a test copy"])
    assert problems(path) == []


def test_row_without_reason_fails(tmp_path):
    path = copy_list(tmp_path, lambda lines: lines + ["carts:view:lef"])
    with pytest.raises(CartsError, match="a key and a reason"):
        problems(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(CartsError, match="cannot read"):
        problems(tmp_path / "pending")


def test_garbled_configuration_fails(tmp_path):
    shutil.copytree("signoff", tmp_path / "signoff")
    (tmp_path / "signoff" / "cgm_bias.toml").write_text("[[cell]\nname = 1\n")
    with pytest.raises(CartsError, match="cannot read"):
        problems(tmp_path / "signoff" / "pending", root=tmp_path)


def test_every_locked_project_row_has_a_part():
    keys = [line.split()[0] for line in open("signoff/pending") if line.startswith("carts:")]
    assert all(key in PARTS for key in keys)


def review_copy(tmp_path, states):
    rows = "".join(f"   * - DR{index}\n     - a fault\n     - a guard\n     - {state}\n" for index, state in enumerate(states, 1))
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "design_review.rst").write_text(".. list-table::\n   :header-rows: 1\n\n" + rows)
    return tmp_path


def test_review_with_every_finding_built_is_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 8)
    assert PARTS["carts:doc:design_review"](root)


def test_review_with_one_open_finding_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 7 + ["open, with the block"])
    assert not PARTS["carts:doc:design_review"](root)


def test_review_short_of_a_finding_is_not_delivered(tmp_path):
    root = review_copy(tmp_path, ["built"] * 7)
    assert not PARTS["carts:doc:design_review"](root)
