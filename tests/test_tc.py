import math

import pytest

from carts.model import CartsError
from carts.tc import end_point_tc, end_point_tc_abs, value_at

TEMPERATURES = [-40, 27, 125]


# 2 ohm over 165 C on 101 ohm at 27 C is 120.012 ppm/C
def test_signed_ptc_on_a_rising_curve_in_both_orders():
    values = [100.0, 101.0, 102.0]
    assert end_point_tc(TEMPERATURES, values) == pytest.approx(120.012, abs=1e-3)
    assert end_point_tc(TEMPERATURES[::-1], values[::-1]) == pytest.approx(120.012, abs=1e-3)


def test_signed_ntc_on_a_falling_curve_in_both_orders():
    values = [102.0, 101.0, 100.0]
    assert end_point_tc(TEMPERATURES, values) == pytest.approx(-120.012, abs=1e-3)
    assert end_point_tc(TEMPERATURES[::-1], values[::-1]) == pytest.approx(-120.012, abs=1e-3)
    assert end_point_tc_abs(TEMPERATURES, values) == pytest.approx(120.012, abs=1e-3)


def test_reference_is_interpolated():
    assert value_at([-40, 125], [100.0, 102.0], 27) == pytest.approx(100.0 + 2.0 * 67 / 165)


def test_reference_at_either_end_of_the_sweep():
    assert value_at([-40, 125], [100.0, 102.0], -40) == 100.0
    assert value_at([-40, 125], [100.0, 102.0], 125) == 102.0


def test_reference_outside_sweep_fails():
    with pytest.raises(CartsError, match="outside"):
        end_point_tc([30, 125], [100.0, 102.0])


@pytest.mark.parametrize("temperatures, values, message", [
    ([-40, 125], [100.0, math.nan], "not a finite number"),
    ([-40, 125], [100.0, math.inf], "not a finite number"),
    ([-40, 125], [-math.inf, 100.0], "not a finite number"),
    ([-40, 27, math.inf], [100.0, 101.0, 102.0], "not a finite number"),
    ([-40, math.nan, 125], [100.0, 101.0, 102.0], "not a finite number"),
    ([-40, "hot"], [100.0, 101.0], "cannot read"),
    ([27], [100.0], "two points"),
    ([-40, -40, 125], [100.0, 100.0, 101.0], "twice"),
    ([-40, 125], [-67.0, 98.0], "the value at the reference temperature is zero"),
])
def test_garbled_curve_fails(temperatures, values, message):
    with pytest.raises(CartsError, match=message):
        end_point_tc(temperatures, values)


def test_unequal_lengths_fail():
    with pytest.raises(CartsError, match="3 temperatures for 2 values"):
        end_point_tc([-40, 27, 125], [100.0, 101.0])
