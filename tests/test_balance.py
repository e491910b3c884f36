import math

import pytest

from carts import balance
from carts.balance import balance_factor, br_length, size, tc_body_end_point
from carts.characterise import characterise, simulate_unit
from carts.model import CartsError, Parallel, ResistorType, Series, Unit, format_tree, units, value_in_units
from carts.tc import end_point_tc, value_at

FIRST_CELL = math.log(8) / 200e-6


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("balance")


@pytest.fixture(scope="module")
def rppd(root):
    return characterise("rppd", "typ", root=root)[0]


# Body and ends are 100 ohm each at W 1 um, so the BR is 1 um long and halves in value at W 2 um.
SQUARE = ResistorType("square", 100.0, 50.0, 1000e-6, -1000e-6, 0.0, 0.0, 1.0, 0.1, 1.0)
SAME_SIGN = ResistorType("same", 7.0, 4.5, 3100e-6, 3100e-6, 0.3e-6, 0.02, 0.5, 0.5, 0.005)


def test_body_end_point_tc():
    kit_like = ResistorType("kit", 260.0, 35.0, 170e-6, -950e-6, 0.4e-6, 0.012, 0.5, 0.5, 0.005)
    assert 1e6 * tc_body_end_point(kit_like) == pytest.approx(182.4)


# rhigh's card gives the ends -2300 ppm/C and 2.1 ppm/C2, so -2300 + 2.1 (-40 + 125 - 54) = -2234.9 ppm/C
def test_end_end_point_tc():
    rhigh_like = ResistorType("kit", 1360.0, 80.0, -2300e-6, -2300e-6, 2.1e-6, -0.08, 0.5, 0.96, 0.005, tc2_end=2.1e-6)
    assert 1e6 * balance.tc_end_end_point(rhigh_like) == pytest.approx(-2234.9)
    assert balance.end_point_tc(rhigh_like, 0.5, 10.0) == pytest.approx(-2234.9)


def test_balance_factor_and_br_by_hand():
    assert balance_factor(SQUARE, 1.0) == pytest.approx(10.0)
    assert br_length(SQUARE, 1.0) == 1.0
    assert br_length(SQUARE, 2.0) == 1.0
    assert balance.end_point_tc(SQUARE, 1.0, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_br_of_kit_fit(rppd):
    length = br_length(rppd, 0.5)
    assert length == pytest.approx(1.435, abs=0.006)
    assert length == pytest.approx(balance_factor(rppd, 0.5) * rppd.l_min, abs=rppd.w_grid / 2)
    assert abs(balance.end_point_tc(rppd, 0.5, length)) < 2.0


def test_size_first_cell(rppd, root):
    design = size(rppd, FIRST_CELL, name="carts_rzt")
    every = units(design.tree)
    unit = every[0]
    predicted = float(value_in_units(design.tree)) * rppd.unit_resistance(unit.w, unit.l)
    assert predicted == pytest.approx(FIRST_CELL, rel=0.01)
    assert rppd.w_min <= unit.w <= 2 * rppd.w_min
    assert abs(unit.l - 1.435) < 0.02
    assert any(line.startswith("balance factor") for line in design.notes)
    assert any("error" in line for line in design.notes)

    temperatures, values = simulate_unit("rppd", unit.w, unit.l, root=root)
    simulated = float(value_in_units(design.tree)) * value_at(temperatures, values, 27.0)
    assert simulated == pytest.approx(FIRST_CELL, rel=0.01)
    assert abs(end_point_tc(temperatures, values)) < 5.0


def test_p_and_n_tc_targets(rppd):
    zero = units(size(rppd, FIRST_CELL).tree)[0]
    positive = units(size(rppd, FIRST_CELL, 50.0).tree)[0]
    negative = units(size(rppd, FIRST_CELL, -50.0).tree)[0]
    assert positive.l > zero.l > negative.l
    assert balance.end_point_tc(rppd, positive.w, positive.l) == pytest.approx(50.0, abs=2.0)
    assert balance.end_point_tc(rppd, negative.w, negative.l) == pytest.approx(-50.0, abs=2.0)


def test_fewest_units_inside_goal_beat_a_smaller_error():
    # 30 units at W 1 um are 0.23 % low, and 60 plus 8 in parallel at W 2 um are 0.02 % low.
    design = size(SQUARE, 30.07 * 200.0)
    assert format_tree(design.tree) == "s(30*u)"
    assert units(design.tree)[0].w == 1.0


def test_fewest_units_outside_goal_lose():
    # 30 units at W 1 um are 0.27 % low, so 30 plus 7 in parallel, 0.21 % high, win over 66 units 0.01 % high.
    design = size(SQUARE, 30.08 * 200.0)
    assert format_tree(design.tree) == "s(30*u, p(7*u))"
    assert units(design.tree)[0].w == 1.0


@pytest.mark.parametrize(
    "first, second, better",
    [
        ((12, 0.0030), (17, 0.0010), 1),
        ((17, 0.0010), (12, 0.0030), 0),
        ((12, -0.0020), (17, 0.0005), 0),
        ((17, 0.0005), (12, -0.0020), 1),
        ((12, 0.0050), (17, -0.0040), 1),
        ((17, -0.0040), (12, 0.0050), 0),
        ((12, 0.0040), (17, 0.0050), 0),
        ((17, 0.0050), (12, 0.0040), 1),
    ],
)
def test_rank_in_both_orders(first, second, better):
    ranked = sorted([first, second], key=lambda candidate: balance._rank(*candidate))
    assert ranked[0] == (first, second)[better]


# eight units in parallel are the least value that a search bounded at eight units reaches
def test_value_limit():
    smallest = 100.0 / 8
    design = size(SQUARE, smallest / 1.0099, max_units=8)
    assert design.tree == Parallel(tuple([Unit(SQUARE, 2.0, 1.0)] * 8))
    with pytest.raises(CartsError, match="more than 1 %"):
        size(SQUARE, smallest / 1.0101, max_units=8)


@pytest.mark.parametrize("target", [-10397.2, 0.0, math.nan, math.inf, "10k"])
def test_size_refuses_bad_target(target):
    with pytest.raises(CartsError):
        size(SQUARE, target)


@pytest.mark.parametrize("width", [-0.5, 0.0, math.nan, math.inf, 0.9])
def test_refuses_bad_width(width):
    with pytest.raises(CartsError):
        br_length(SQUARE, width)
    with pytest.raises(CartsError):
        balance_factor(SQUARE, width)


def test_no_balanced_unit():
    with pytest.raises(CartsError, match="no balanced unit"):
        br_length(SAME_SIGN, 0.5)
    with pytest.raises(CartsError, match="no balanced unit"):
        size(SAME_SIGN, 1000.0)


def test_unit_below_minimum_length(rppd):
    with pytest.raises(CartsError, match="below the minimum"):
        br_length(rppd, 0.5, -700.0)
    with pytest.raises(CartsError, match="outside the reach"):
        br_length(rppd, 0.5, -1000.0)
    with pytest.raises(CartsError, match="outside the reach"):
        br_length(rppd, 0.5, 200.0)
