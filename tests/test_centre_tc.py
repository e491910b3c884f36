import math
from pathlib import Path

import pytest

import layout_cases
from carts.model import CartsError, Parallel, Series, Unit, format_tree, parse_tree, units

ROOT = Path(__file__).resolve().parents[1]


# The study imports the corner script as scripts.corner_tc, which needs the project's folder on the path.
@pytest.fixture(scope="module")
def centre():
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(ROOT))
        return layout_cases.load(ROOT / "scripts" / "centre_tc.py", "centre_tc_under_test")


def line(root, slope=1.0):
    """A made-up monotone function of the step that is zero at root, with its calls counted."""
    calls = []

    def function(step):
        calls.append(step)
        return slope * (step - root)

    function.calls = calls
    return function


# roots inside the bracket

@pytest.mark.parametrize("root, expected", [(123.4, 123), (123.6, 124)])
@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_the_nearest_step_to_a_root_is_found_rising_or_falling(centre, root, expected, slope):
    assert centre.grid_root(line(root, slope), 0, 1000) == expected


def test_a_root_on_a_step_is_returned(centre):
    assert centre.grid_root(line(456), 0, 1000) == 456


def test_a_root_at_either_end_of_the_bracket_is_returned(centre):
    assert centre.grid_root(line(100), 100, 200) == 100
    assert centre.grid_root(line(200), 100, 200) == 200


def test_the_search_halves_the_bracket(centre):
    function = line(700.3)
    centre.grid_root(function, 0, 1024)
    assert len(function.calls) <= 2 + math.ceil(math.log2(1024))


# no root

@pytest.mark.parametrize("root", [99.6, 200.4, -5000.0, 5000.0])
@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_a_bracket_without_a_root_fails_and_returns_no_end(centre, root, slope):
    with pytest.raises(CartsError, match="no root between steps 100 and 200"):
        centre.grid_root(line(root, slope), 100, 200)


def test_a_root_just_inside_an_end_is_found(centre):
    assert centre.grid_root(line(100.4), 100, 200) == 100
    assert centre.grid_root(line(199.6), 100, 200) == 200


def test_an_empty_bracket_fails(centre):
    with pytest.raises(CartsError, match="empty"):
        centre.grid_root(line(150), 200, 200)


def test_a_function_that_is_not_a_number_fails(centre):
    with pytest.raises(CartsError, match="nan"):
        centre.grid_root(lambda step: math.nan if step == 150 else step - 170.2, 100, 200)


# study inputs

def test_the_length_changes_and_the_tree_keeps_its_shape(centre):
    tree = parse_tree("s(3*u, p(u, s(2*u)))", Unit("rppd", 0.5, 1.0))
    changed = centre.with_length(tree, 2.5)
    assert format_tree(changed) == format_tree(tree)
    assert isinstance(changed, Series) and isinstance(changed.parts[3], Parallel)
    assert {(unit.w, unit.l) for unit in units(changed)} == {(0.5, 2.5)}


def test_the_typical_and_stretch_rows_are_read_from_the_locked_file(centre):
    typical, stretch = centre.bands("carts_rntc", ROOT / "signoff" / "carts_var.limits.toml")
    assert (typical.low, typical.high) == (-105, -95)
    assert (stretch.low, stretch.high) == (-110, -90)


def test_a_missing_limits_file_fails(centre, tmp_path):
    with pytest.raises(CartsError, match="cannot read"):
        centre.bands("carts_rntc", tmp_path / "absent.toml")


def test_a_garbled_limits_file_fails(centre, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[spec]]\nname = "rntc_tc"\ncell = "carts_rntc"\nfigure = "tc_rntc.tc_ppm"\nmin = \n')
    with pytest.raises(CartsError, match="cannot read"):
        centre.bands("carts_rntc", path)


def test_a_cell_without_both_rows_fails(centre, tmp_path):
    path = tmp_path / "typical_only.toml"
    path.write_text('[[spec]]\nname = "rntc_tc"\ncell = "carts_rntc"\nfigure = "tc_rntc.tc_ppm"\n'
                    'min = -105\nmax = -95\ncorners = ["tt"]\n')
    with pytest.raises(CartsError, match="1 typical and 0 stretch"):
        centre.bands("carts_rntc", path)
