import math
import re
from dataclasses import dataclass, field
from fractions import Fraction


class CartsError(Exception):
    """An input that the tool refuses, reported in one line with exit status 2."""


class NoBalancedUnit(CartsError):
    """A type whose body and ends drift the same way, for which the sizer offers a composite."""


def number(value, what, positive=False):
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or (positive and value <= 0)):
        raise CartsError(f"{what} must be a {'positive ' if positive else ''}finite number, not {value!r}")
    return float(value)


@dataclass(frozen=True, slots=True)
class ResistorType:
    """A kit resistor as fitted, with lengths in um, resistances in ohm and TCs in 1/C and 1/C^2."""

    name: str
    rsh: float
    rend: float
    tc_body: float
    tc_end: float
    tc2_body: float
    dw: float
    w_min: float
    l_min: float
    w_grid: float
    t_ref: float = 27.0
    tc2_end: float = 0.0

    def body(self, w, l):
        return self.rsh * l / (w + self.dw)

    def ends(self, w):
        return 2.0 * self.rend / w

    def unit_resistance(self, w, l, temp=None):
        if temp is None:
            return self.body(w, l) + self.ends(w)
        dt = temp - self.t_ref
        body = self.body(w, l) * (1.0 + self.tc_body * dt + self.tc2_body * dt * dt)
        return body + self.ends(w) * (1.0 + self.tc_end * dt + self.tc2_end * dt * dt)


@dataclass(frozen=True, slots=True)
class Unit:
    type: ResistorType
    w: float
    l: float


@dataclass(frozen=True, slots=True)
class Series:
    parts: tuple


@dataclass(frozen=True, slots=True)
class Parallel:
    parts: tuple


@dataclass(frozen=True, slots=True)
class Design:
    name: str
    tree: object
    target_r: float
    target_tc: float
    notes: tuple = field(default=())


def units(tree):
    if isinstance(tree, Unit):
        return [tree]
    return [unit for part in tree.parts for unit in units(part)]


def value_in_units(tree):
    """Resistance of a tree in units of one unit's resistance, exact."""
    if isinstance(tree, Unit):
        return Fraction(1)
    values = [value_in_units(part) for part in tree.parts]
    if isinstance(tree, Series):
        return sum(values, Fraction(0))
    return 1 / sum((1 / value for value in values), Fraction(0))


def series_groups(tree):
    """The groups of a tree in series from one end to the other, each a count of units in parallel."""
    if isinstance(tree, Unit):
        return [1]
    if isinstance(tree, Parallel):
        if tree.parts and all(isinstance(part, Unit) for part in tree.parts):
            return [len(tree.parts)]
        raise CartsError(f"a parallel group must hold units only, not {format_tree(tree)}")
    if isinstance(tree, Series) and tree.parts:
        return [size for part in tree.parts for size in series_groups(part)]
    raise CartsError(f"cannot place {tree!r}")


def format_tree(tree):
    if isinstance(tree, Unit):
        return "u"
    words = []
    parts = list(tree.parts)
    while parts:
        part = parts.pop(0)
        repeat = 1
        while parts and parts[0] == part:
            parts.pop(0)
            repeat += 1
        text = format_tree(part)
        words.append(text if repeat == 1 else f"{repeat}*{text}")
    return ("s" if isinstance(tree, Series) else "p") + "(" + ", ".join(words) + ")"


_TOKEN = re.compile(r"\s*(?:(\d+)\s*\*\s*)?([usp])\s*(\(?)")


def parse_tree(text, unit):
    """Reads the tree grammar of a design file: u, s(...), p(...) and N*x for N copies of x."""
    position = 0

    def node():
        nonlocal position
        match = _TOKEN.match(text, position)
        if not match:
            raise CartsError(f"tree: cannot read {text[position:position + 20]!r}")
        repeat = int(match.group(1) or 1)
        kind = match.group(2)
        position = match.end()
        if kind == "u":
            if match.group(3):
                raise CartsError("tree: a unit 'u' takes no parts")
            return [unit] * repeat

        # parts to the bracket
        if not match.group(3):
            raise CartsError(f"tree: '{kind}' needs a list of parts in brackets")
        parts = []
        while True:
            parts.extend(node())
            rest = text[position:].lstrip()
            position = len(text) - len(rest)
            if rest.startswith(","):
                position += 1
                continue
            if rest.startswith(")"):
                position += 1
                break
            raise CartsError(f"tree: expected ',' or ')' at {rest[:20]!r}")
        group = (Series if kind == "s" else Parallel)(tuple(parts))
        return [group] * repeat

    # whole text as one tree
    if not text.strip():
        raise CartsError("tree: empty")
    nodes = node()
    if text[position:].strip():
        raise CartsError(f"tree: unexpected {text[position:].strip()[:20]!r} after the tree")
    if len(nodes) != 1:
        return Series(tuple(nodes))
    return nodes[0]

