import tomllib
from fractions import Fraction

import pytest

from carts.balance import balance_factor, br_length
from carts.model import ResistorType, Series, Parallel, Unit, value_in_units

with open("tests/fixtures/paper_table1.toml", "rb") as stream:
    TABLE = tomllib.load(stream)
FIGURES = TABLE["acceptance"]

# The paper gives no drawing grid. Its trimmed width of 0.49 um implies a 10 nm one.
PAPER = ResistorType(
    name="paper_table1",
    rsh=TABLE["core_sheet_ohm_sq"],
    rend=TABLE["contact_ohm_um"],
    tc_body=TABLE["core_tc_ppm"] * 1e-6,
    tc_end=TABLE["contact_tc_ppm"] * 1e-6,
    tc2_body=0.0,
    dw=0.0,
    w_min=TABLE["minimum_width_um"],
    l_min=TABLE["minimum_length_um"],
    w_grid=0.01,
)
W_MIN = PAPER.w_min
TARGET = FIGURES["target_ohm"]


def br(w=W_MIN):
    return PAPER.unit_resistance(w, br_length(PAPER, w, on_grid=False))


def test_unit_resistances_match_the_table():
    assert PAPER.rsh * PAPER.l_min == pytest.approx(TABLE["unit_core_ohm_um"])
    assert 2 * PAPER.rend == pytest.approx(TABLE["unit_contact_ohm_um"])


def test_balance_factor_and_count():
    assert round(balance_factor(PAPER, W_MIN), 2) == FIGURES["balance_factor"]
    assert round(TARGET / br(), 2) == FIGURES["count"]
    assert round(TARGET / (FIGURES["rounded_br_kohm"] * 1e3), 2) == 4.11
    assert round(br() * W_MIN / 1e3, 2) == FIGURES["rounded_unit_kohm_um"]
    # the paper rounds the unit figure first and divides it by W_min for its 3.65 kOhm
    assert round(round(br() * W_MIN / 1e3, 2) / W_MIN, 2) == FIGURES["rounded_br_kohm"]


def test_width_trim_from_the_rounded_br():
    units = FIGURES["trimmed_units"]
    w = round(units * FIGURES["rounded_unit_kohm_um"] * 1e3 / TARGET, 2)
    assert w == FIGURES["trimmed_width_um"]
    assert round(units * FIGURES["rounded_unit_kohm_um"] / w, 2) == FIGURES["trimmed_kohm"]


# grid width nearest the target
def test_width_trim_from_unrounded_inputs():
    units = FIGURES["trimmed_units"]
    widths = [round(0.40 + 0.01 * step, 2) for step in range(41)]
    w = min(widths, key=lambda width: abs(units * br(width) - TARGET))
    assert w == pytest.approx(FIGURES["trimmed_width_um"])
    assert round(units * br(w) / 1e3, 2) == 14.85


def test_residual_from_the_rounded_br():
    series, parallel = FIGURES["series_units"], FIGURES["parallel_units"]
    value = series + Fraction(1, parallel)
    assert round(float(value) * FIGURES["rounded_br_kohm"], 2) == FIGURES["residual_kohm"]


def test_residual_from_unrounded_inputs():
    unit = Unit(PAPER, W_MIN, br_length(PAPER, W_MIN, on_grid=False))
    tree = Series((unit,) * FIGURES["series_units"] + (Parallel((unit,) * FIGURES["parallel_units"]),))
    assert value_in_units(tree) == Fraction(45, 11)
    assert round(float(value_in_units(tree)) * br() / 1e3, 2) == 14.88


# section 3.1 of the paper picks the residual for 15 kOhm from its Table 2 at a precision of 5 % of a BR
def test_residual_search_picks_eleven_in_parallel():
    from carts.residual import intervals

    rest = Fraction(TARGET) / Fraction(str(FIGURES["rounded_br_kohm"] * 1e3)) - FIGURES["series_units"]
    table = [row for row in intervals(Fraction(1, 20)) if row.value is not None]
    nearest = min(table, key=lambda row: abs(row.value - rest))
    assert nearest.value == Fraction(1, FIGURES["parallel_units"])
    assert nearest.count == FIGURES["parallel_units"]
