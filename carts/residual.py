import math
from bisect import bisect_left
from collections import namedtuple
from collections.abc import Mapping
from fractions import Fraction

from .model import CartsError, Parallel, Series, Unit, format_tree, units

MODES = ("restricted", "free")
LIMITS = {"restricted": 22, "free": 12}

Candidate = namedtuple("Candidate", "value count tree")
Interval = namedtuple("Interval", "low high value count tree")

# The text of a tree names no unit size, so any Unit stands in for the leaves.
_ANY_UNIT = Unit(None, 0.0, 0.0)

_TABLES = {}


class Table(Mapping):
    """{value: (count, construction)} for every value reachable with at most max_units units.

    A construction is None for the unit, or (operator, left, right) with operator "s" or "p".
    """

    def __init__(self, mode, max_units, levels):
        self.mode = mode
        self.max_units = max_units
        self._entries = {}
        self._by_count = []

        # integer pairs to fractions
        exact = {pair: Fraction(*pair) for level in levels for pair in level}
        for size, level in enumerate(levels):
            for pair, construction in level.items():
                if construction is not None:
                    operator, left, right = construction
                    construction = (operator, exact[left], exact[right])
                self._entries[exact[pair]] = (size, construction)

        # Sort on the float first and break equal floats exactly, because correctly rounded division
        # never reverses the order of two values.
        for level in levels:
            values = [exact[pair] for pair in level]
            self._by_count.append(sorted(values, key=lambda value: (value.numerator / value.denominator, value)))

    def __getitem__(self, value):
        return self._entries[value]

    def __iter__(self):
        return iter(self._entries)

    def __len__(self):
        return len(self._entries)

    def units_for(self, value):
        return self._lookup(value)[0]

    def values_with(self, count):
        """The values first reached with exactly count units, in increasing order."""
        if not 1 <= count <= self.max_units:
            return []
        return list(self._by_count[count])

    def tree(self, value, unit):
        self._lookup(value)
        return self._build(Fraction(value), unit)

    def text(self, value):
        return format_tree(self.tree(value, _ANY_UNIT))

    def nearest(self, target, count):
        """The value with exactly count units nearest target, the lower one of two at equal distance."""
        values = self._by_count[count]
        position = bisect_left(values, target)
        best = None
        for index in (position - 1, position):
            if 0 <= index < len(values):
                value = values[index]
                if best is None or abs(value - target) < abs(best - target):
                    best = value
        return best

    def within(self, low, high, count):
        values = self._by_count[count]
        return values[bisect_left(values, low):bisect_left(values, high)]

    def _lookup(self, value):
        try:
            return self._entries[Fraction(value)]
        except (KeyError, TypeError, ValueError):
            raise CartsError(f"{value!s} BR is not reachable with at most {self.max_units} units "
                             f"in {self.mode} mode") from None

    def _build(self, value, unit):
        construction = self._entries[value][1]
        if construction is None:
            return unit
        operator, left, right = construction
        kind = Series if operator == "s" else Parallel

        # flatten nested like nodes
        parts = []
        for part in (self._build(left, unit), self._build(right, unit)):
            if isinstance(part, kind):
                parts.extend(part.parts)
            else:
                parts.append(part)

        parts.sort(key=lambda part: (len(units(part)), format_tree(part)))
        return kind(tuple(parts))


def check_mode(mode):
    if mode not in MODES:
        raise CartsError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    return mode


def check_units(max_units, mode):
    check_mode(mode)
    if max_units is None:
        return LIMITS[mode]
    if isinstance(max_units, str):
        text = max_units.strip()
        if not text.isdigit():
            raise CartsError(f"unit count {max_units!r} is not a whole number")
        max_units = int(text)
    if isinstance(max_units, bool) or not isinstance(max_units, int):
        raise CartsError(f"unit count {max_units!r} is not a whole number")
    if max_units < 1:
        raise CartsError(f"unit count must be at least 1, not {max_units}")
    if max_units > LIMITS[mode]:
        raise CartsError(f"{mode} mode is limited to {LIMITS[mode]} units, not {max_units}")
    return max_units


def fraction(value, what="target"):
    if isinstance(value, bool):
        raise CartsError(f"{what} {value!r} is not a number")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CartsError(f"{what} {value!r} is not a finite number")
        value = repr(value)
    if isinstance(value, str):
        try:
            return Fraction(value.strip())
        except (ValueError, ZeroDivisionError):
            raise CartsError(f"{what} {value!r} is not a number") from None
    if isinstance(value, (int, Fraction)):
        return Fraction(value)
    raise CartsError(f"{what} {value!r} is not a number")


def check_target(target):
    target = fraction(target)
    if not 0 < target <= 1:
        raise CartsError(f"target {float(target):g} BR lies outside (0, 1]")
    return target


def _levels(mode, max_units):
    """Level k maps each value first reached with exactly k units to how it was reached."""
    restricted = mode == "restricted"
    levels = [{}, {(1, 1): None}]
    first = {(1, 1): 1}

    # Values are reduced integer pairs here, which is several times faster than Fraction.
    for size in range(2, max_units + 1):
        found = {}
        for smaller in range(1, size // 2 + 1):
            larger = levels[size - smaller]
            for left in levels[smaller]:
                a, b = left
                for right in larger:
                    c, d = right

                    # series join
                    numerator = a * d + c * b
                    denominator = b * d
                    if not restricted or numerator < denominator:
                        divisor = math.gcd(numerator, denominator)
                        key = (numerator // divisor, denominator // divisor)
                        if key not in first and key not in found:
                            found[key] = ("s", left, right)

                    # parallel join
                    product = a * c
                    divisor = math.gcd(product, numerator)
                    key = (product // divisor, numerator // divisor)
                    if key not in first and key not in found:
                        found[key] = ("p", left, right)

        # values first reached here
        for key in found:
            first[key] = size
        levels.append(found)
    return levels


def build(max_units, mode="restricted"):
    """Runs the search without the cache."""
    max_units = check_units(max_units, mode)
    return Table(mode, max_units, _levels(mode, max_units))


def search(max_units=None, mode="restricted"):
    max_units = check_units(max_units, mode)
    key = (mode, max_units)
    if key not in _TABLES:
        _TABLES[key] = build(max_units, mode)
    return _TABLES[key]


def pareto_front(target, max_units=None, mode="restricted", tolerance=None):
    """A row for each unit count that brings a value nearer the target.

    The last row is the nearest value, with the fewest units among equally near ones. With a tolerance
    the rows stop at the fewest units that reach it, at the nearest value of that count.
    """
    target = check_target(target)
    if tolerance is not None:
        tolerance = fraction(tolerance, "tolerance")
        if tolerance < 0:
            raise CartsError(f"tolerance {float(tolerance):g} BR is negative")
    table = search(max_units, mode)

    # nearer values by unit count
    rows = []
    best = None
    for count in range(1, table.max_units + 1):
        value = table.nearest(target, count)
        if value is None:
            continue
        if best is None or abs(value - target) < abs(best - target):
            best = value
            rows.append(Candidate(value, count, table.text(value)))
            if tolerance is not None and abs(value - target) <= tolerance:
                return rows

    # tolerance never reached
    if tolerance is not None:
        raise CartsError(f"no value lies within {float(tolerance):g} BR of {float(target):g} BR with at most "
                         f"{table.max_units} units in {mode} mode")
    return rows


def least(target, max_units=None, mode="restricted", tolerance=None):
    return pareto_front(target, max_units, mode, tolerance)[-1]


def intervals(precision=Fraction(1, 20), max_units=None, mode="restricted"):
    """For each interval [p e, (p + 1) e) below one BR, the value inside it with the fewest units.

    Of values with that count the one nearest the middle wins, the lower of two at equal distance.
    An interval not reached within max_units has value, count and tree None.
    """
    precision = fraction(precision, "precision")
    if not 0 < precision <= 1 or (1 / precision).denominator != 1:
        raise CartsError(f"precision {float(precision):g} is not one over a whole number")
    table = search(max_units, mode)

    # The intervals are half open, as in Table 2 of the paper, which lists 0.45 although 0.50 closes [0.45, 0.50].
    rows = []
    for step in range(int(1 / precision)):
        low = step * precision
        high = low + precision
        middle = (low + high) / 2
        row = Interval(low, high, None, None, None)
        for count in range(1, table.max_units + 1):
            inside = table.within(low, high, count)
            if inside:
                value = min(inside, key=lambda value: (abs(value - middle), value))
                row = Interval(low, high, value, count, table.text(value))
                break
        rows.append(row)
    return rows


def tree(value, unit, mode="restricted", max_units=None):
    return search(max_units, mode).tree(value, unit)
