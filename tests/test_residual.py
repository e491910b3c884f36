import math
import re
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from carts import bruteforce, residual
from carts.cli import main
from carts.model import CartsError, Unit, parse_tree, units, value_in_units

# Table 2 of "Analysis and design of monolithic resistors with a desired temperature coefficient using contacts"
with open(Path(__file__).parent / "fixtures" / "paper_table2.toml", "rb") as stream:
    PAPER = tomllib.load(stream)
STEP = Fraction(str(PAPER["precision"]))
ENTRIES = {(entry["s"], entry["k"]): entry for entry in PAPER["entries"]}
UNIT = Unit(None, 0.5, 1.44)


def paper_value(s, k):
    """(exact value, unit count) of an entry, rebuilt from the constructions of the table."""
    text = ENTRIES[(s, k)]["construction"]
    if text == "BR":
        return Fraction(1), 1
    match = re.fullmatch(r"R_(\d+)\((\d+)\) (\+|\|\|) R_(\d+)\((\d+)\)", text)
    left, left_units = paper_value(int(match.group(1)), int(match.group(2)))
    right, right_units = paper_value(int(match.group(4)), int(match.group(5)))
    value = left + right if match.group(3) == "+" else left * right / (left + right)
    return value, left_units + right_units


def printed(entry):
    return Fraction(entry["value"]) * 100


def in_interval(step):
    low, high = step * STEP, (step + 1) * STEP
    [entry] = [entry for key, entry in ENTRIES.items() if low <= paper_value(*key)[0] < high]
    return entry


def rebuilt(text):
    tree = parse_tree(text, UNIT)
    return value_in_units(tree), len(units(tree))


@pytest.fixture(scope="module", params=["restricted", "free"])
def brute(request):
    return request.param, bruteforce.least_counts(8, request.param)


def test_paper_truncates_its_values():
    for (s, k), entry in ENTRIES.items():
        value, used = paper_value(s, k)
        assert used == s, entry
        assert math.floor(value * 100) == printed(entry), entry


SMALLEST = pytest.mark.xfail(strict=True, reason="listed miss: the paper prints 1/22 from 22 units for [0, 0.05), "
                             "but 21 units in parallel give 1/21 = 0.0476, which lies in the interval")


@pytest.mark.parametrize("step", [pytest.param(0, marks=SMALLEST), *range(1, 20)])
def test_table2_intervals(step):
    row = residual.intervals(STEP)[step]
    entry = in_interval(step)
    assert row.count == entry["s"]
    assert math.floor(row.value * 100) == printed(entry)
    assert rebuilt(row.tree) == (row.value, row.count)


def test_first_interval_is_reached_with_21_units():
    row = residual.intervals(STEP)[0]
    assert (row.low, row.high, row.value, row.count) == (0, STEP, Fraction(1, 21), 21)
    assert rebuilt(row.tree) == (Fraction(1, 21), 21)
    assert residual.intervals(STEP, max_units=20)[0].value is None


def test_042_first_reached_with_seven_units():
    assert residual.intervals(STEP, max_units=6)[8].value is None
    row = residual.intervals(STEP, max_units=7)[8]
    assert (row.value, row.count, row.tree) == (Fraction(3, 7), 7, "p(u, s(p(2*u), p(4*u)))")


def test_free_mode_reaches_040_with_four_units():
    assert value_in_units(parse_tree("p(s(u, u), u, u)", UNIT)) == Fraction(2, 5)
    assert Fraction(2, 5) not in residual.search(3, "free")
    table = residual.search(4, "free")
    assert table.units_for(Fraction(2, 5)) == 4
    assert rebuilt(table.text(Fraction(2, 5))) == (Fraction(2, 5), 4)
    assert residual.search(7).units_for(Fraction(2, 5)) == 7


CATALAN = [1, 1, 2, 5, 14, 42, 132, 429]


# each tree of n leaves is one of Catalan(n - 1) shapes with a series or parallel choice at each of its n - 1 nodes
@pytest.mark.parametrize("leaves", range(1, 9))
def test_bruteforce_tree_count(leaves):
    expected = [1, 2, 8, 40, 224, 1344, 8448, 54912][leaves - 1]
    assert len(bruteforce.trees(leaves)) == 2 ** (leaves - 1) * CATALAN[leaves - 1] == expected


# least counts of every value of up to three units, written out by hand
@pytest.mark.parametrize("mode, table", [
    ("free", {Fraction(1): 1, Fraction(2): 2, Fraction(1, 2): 2, Fraction(3): 3, Fraction(1, 3): 3,
              Fraction(3, 2): 3, Fraction(2, 3): 3}),
    ("restricted", {Fraction(1): 1, Fraction(1, 2): 2, Fraction(1, 3): 3}),
])
def test_bruteforce_small_tables_by_hand(mode, table):
    assert bruteforce.least_counts(3, mode) == table


# least counts come from the enumerated trees and from nothing else, so a planted tree shows up in them
def test_bruteforce_least_counts_read_the_trees(monkeypatch):
    planted = {1: [(Fraction(7, 3), False)], 2: [(Fraction(7, 3), True), (Fraction(1, 5), True)]}
    monkeypatch.setattr(bruteforce, "trees", lambda leaves: planted[leaves])
    assert bruteforce.least_counts(2, "free") == {Fraction(7, 3): 1, Fraction(1, 5): 2}
    assert bruteforce.least_counts(2, "restricted") == {Fraction(7, 3): 2, Fraction(1, 5): 2}


@pytest.mark.parametrize("leaves", [0, 9])
def test_bruteforce_refuses_past_its_limit(leaves):
    with pytest.raises(CartsError, match="1 to 8 units"):
        bruteforce.trees(leaves)


# distinct values of series-parallel networks of at most n equal resistors, a known sequence
def test_free_value_counts_follow_the_known_sequence():
    known = [1, 3, 7, 15, 35, 77, 179, 429, 1039, 2525, 6235, 15463]
    assert [len(residual.search(units, "free")) for units in range(1, 13)] == known


def test_against_bruteforce(brute):
    mode, expected = brute
    found = {value: entry[0] for value, entry in residual.search(8, mode).items()}
    assert sorted(set(expected) - set(found)) == []
    assert sorted(set(found) - set(expected)) == []
    assert found == expected


def test_interval_counts_against_bruteforce(brute):
    mode, expected = brute
    for row in residual.intervals(STEP, 8, mode):
        counts = [used for value, used in expected.items() if row.low <= value < row.high]
        assert row.count == min(counts, default=None), row


@pytest.mark.parametrize("mode, max_units", [("restricted", 16), ("free", 10)])
def test_every_tree_rebuilds(mode, max_units):
    table = residual.search(max_units, mode)
    for value, (used, _) in table.items():
        assert rebuilt(table.text(value)) == (value, used)
    tree = residual.tree(Fraction(3, 7), UNIT)
    assert value_in_units(tree) == Fraction(3, 7) and set(units(tree)) == {UNIT}


def test_bounds():
    assert len(residual.search(12, "free")) == 15463
    assert len(residual.search(22).values_with(22)) == 43350
    with pytest.raises(CartsError, match="limited to 12 units"):
        residual.search(13, "free")
    with pytest.raises(CartsError, match="limited to 22 units"):
        residual.search(23)


@pytest.mark.parametrize("max_units", [0, -3, "0", "abc", "", 2.5, True])
def test_garbled_unit_count(max_units):
    with pytest.raises(CartsError, match="unit count"):
        residual.search(max_units)


def test_unknown_mode():
    with pytest.raises(CartsError, match="nokit"):
        residual.search(7, "nokit")


@pytest.mark.parametrize("target, max_units, tolerance, value, used", [
    ("0.43", 7, None, Fraction(3, 7), 7),
    ("0.46", 7, None, Fraction(5, 11), 6),
    (Fraction(7, 24), 4, None, Fraction(1, 3), 3),
    (Fraction(2, 3), 5, None, Fraction(1, 2), 2),
    ("0.43", 7, "0.03", Fraction(5, 11), 6),
    ("0.43", 7, "0.02", Fraction(3, 7), 7),
    ("0.42", 6, Fraction(5, 11) - Fraction(21, 50), Fraction(5, 11), 6),
    (1, 22, None, Fraction(1), 1),
    (Fraction(1, 10**6), 22, None, Fraction(1, 22), 22),
])
def test_least(target, max_units, tolerance, value, used):
    found = residual.least(target, max_units, tolerance=tolerance)
    assert (found.value, found.count) == (value, used)
    assert rebuilt(found.tree) == (value, used)


@pytest.mark.parametrize("target, tolerance, message", [
    (Fraction(1) + Fraction(1, 10**6), None, "outside"),
    (0, None, "outside"),
    ("abc", None, "not a number"),
    ("nan", None, "not a number"),
    (float("inf"), None, "not a finite number"),
    (None, None, "not a number"),
    ("0.42", Fraction(5, 11) - Fraction(21, 50) - Fraction(1, 10**6), "no value lies within"),
    ("0.42", "-0.01", "negative"),
    ("0.42", "abc", "not a number"),
])
def test_least_refuses(target, tolerance, message):
    with pytest.raises(CartsError, match=message):
        residual.least(target, 6, tolerance=tolerance)


@pytest.mark.parametrize("precision", [Fraction(3, 100), 0, "abc"])
def test_intervals_refuse_precision(precision):
    with pytest.raises(CartsError, match="precision"):
        residual.intervals(precision)


def test_cli_table(capsys):
    assert main(["residual", "0.42", "--units", "7"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "target 0.420000 BR, restricted mode, at most 7 units"
    assert lines[1].split() == ["value", "exact", "error", "units", "tree"]
    value, exact, error, used, tree = lines[-1].split(maxsplit=4)
    assert (value, exact, error, used) == ("0.428571", "3/7", "+0.008571", "7")
    assert rebuilt(tree) == (Fraction(3, 7), 7)


@pytest.mark.parametrize("arguments", [
    ["1.5", "--units", "4"],
    ["abc", "--units", "4"],
    ["0.42", "--units", "0"],
    ["0.42", "--units", "13", "--mode", "free"],
    ["0.42", "--mode", "nokit"],
])
def test_cli_refuses(capsys, arguments):
    assert main(["residual", *arguments]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("carts: error: ")
