import pytest

from carts.balance import br_length, end_point_tc
from carts.characterise import characterise
from carts.model import CartsError


@pytest.fixture(scope="module")
def rppd(tmp_path_factory):
    resistor_type, _ = characterise("rppd", "typ", root=str(tmp_path_factory.mktemp("fit")))
    return resistor_type


# Hand calculation at W 0.5 um for +50 ppm/C. The body's end-point TC is
# 170 + 0.4 (-40 + 125 - 54) = 182.4 ppm/C and the ends are 2 x 35 / 0.5 = 140 ohm at -950 ppm/C,
# so the body must be 140 (50 + 950) / (182.4 - 50) = 1057.4 ohm, which is
# L = 1057.4 x (0.5 + 0.012) / 260 = 2.0822 um, or 2.080 um on the 5 nm grid.
def test_ptc_unit_length_against_hand_calculation(rppd):
    assert br_length(rppd, 0.5, 50.0, on_grid=False) == pytest.approx(2.0822, abs=5e-4)
    assert br_length(rppd, 0.5, 50.0) == pytest.approx(2.080, abs=1e-9)
    assert end_point_tc(rppd, 0.5, br_length(rppd, 0.5, 50.0, on_grid=False)) == pytest.approx(50.0, abs=1e-6)


# The same for -100 ppm/C gives 140 x 850 / 282.4 = 421.4 ohm, L = 0.8298 um, 0.830 um on the grid.
def test_ntc_unit_length_against_hand_calculation(rppd):
    assert br_length(rppd, 0.5, -100.0, on_grid=False) == pytest.approx(0.8298, abs=5e-4)
    assert br_length(rppd, 0.5, -100.0) == pytest.approx(0.830, abs=1e-9)


def test_ordering_of_units(rppd):
    zero = br_length(rppd, 0.5, 0.0)
    assert br_length(rppd, 0.5, -100.0) < zero < br_length(rppd, 0.5, 50.0)


def test_target_outside_the_reach_fails(rppd):
    with pytest.raises(CartsError, match="outside the reach"):
        br_length(rppd, 0.5, 183.0)
    with pytest.raises(CartsError, match="outside the reach"):
        br_length(rppd, 0.5, -951.0)
