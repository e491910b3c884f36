import math
import re
from dataclasses import dataclass, field
from fractions import Fraction


class CartsError(Exception):
    """An input that the tool refuses, reported in one line with exit status 2."""


class NoBalancedUnit(CartsError):
    """A type whose body and ends drift the same way, for which the sizer offers a composite."""


def is_cell_name(name):
    """Whether name can name a cell in SPICE, CDL, GDS and LEF alike."""
    return isinstance(name, str) and name.isascii() and name.isidentifier()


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


def flattened(tree):
    """The tree with series parts of a series and parallel parts of a parallel group spliced into their parent."""
    if isinstance(tree, Unit):
        return tree
    if not isinstance(tree, (Series, Parallel)) or not tree.parts:
        raise CartsError(f"cannot place {tree!r}")
    parts = []
    for part in (flattened(part) for part in tree.parts):
        parts.extend(part.parts if type(part) is type(tree) else (part,))
    return parts[0] if len(parts) == 1 else type(tree)(tuple(parts))


@dataclass(frozen=True, slots=True)
class Placed:
    """A unit of a tree with its two nets, a and b, and the nets on its bottom and top heads in the layout."""

    unit: Unit
    a: str
    b: str
    bottom: str
    top: str


def arranged(tree, first="A", last="B"):
    """The units of a tree in order from first to last, each with its nets.

    Internal nets are n1, n2 and so on in the order in which their series strings are met. A series string turns
    at each part, so that neighbouring parts share a net on the same side of the row: the first part has the
    string's first net below, the second has its shared net above, and so on. The parts of a parallel group keep
    the group's orientation.
    """
    placed = []
    count = 0

    def visit(node, a, b, below):
        nonlocal count
        if isinstance(node, Unit):
            placed.append(Placed(node, a, b, below, b if below == a else a))
            return
        if isinstance(node, Parallel):
            for part in node.parts:
                visit(part, a, b, below)
            return

        # series string, turning at each part
        nets = [a] + [f"n{count + index}" for index in range(1, len(node.parts))] + [b]
        count += len(node.parts) - 1
        forward = below == a
        for index, part in enumerate(node.parts):
            low, high = nets[index], nets[index + 1]
            if forward == (index % 2 == 0):
                visit(part, low, high, low)
            else:
                visit(part, low, high, high)

    visit(flattened(tree), first, last, first)
    return placed


def runs(tree):
    """The runs of neighbouring placed units of one type and size, each as the unit and its placed units."""
    every = []
    for placed in arranged(tree):
        if not every or every[-1][0] != placed.unit:
            every.append((placed.unit, []))
        every[-1][1].append(placed)
    return every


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

# Every walk over a tree recurses once a level and Python stops near 1000 frames, so refuse deeper
# nesting while reading. A tree that the sizer writes nests no deeper than its residual holds units.
MAX_DEPTH = 100


def parse_tree(text, unit, max_units=None):
    """Reads the tree grammar of a design file: u, s(...), p(...) and N*x for N copies of x."""
    position = 0

    def node(depth):
        nonlocal position
        match = _TOKEN.match(text, position)
        if not match:
            raise CartsError(f"tree: cannot read {text[position:position + 20]!r}")
        repeat = int(match.group(1) or 1)
        if repeat < 1:
            raise CartsError(f"tree: a count must be at least 1, not {repeat}")
        kind = match.group(2)
        position = match.end()
        if kind == "u":
            if match.group(3):
                raise CartsError("tree: a unit 'u' takes no parts")
            return counted([unit], 1, repeat)

        # parts to the bracket
        if not match.group(3):
            raise CartsError(f"tree: '{kind}' needs a list of parts in brackets")
        if depth == MAX_DEPTH:
            raise CartsError(f"tree: nested deeper than {MAX_DEPTH} brackets")
        parts = []
        count = 0
        while True:
            nodes, each = node(depth + 1)
            parts.extend(nodes)
            count += each * len(nodes)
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
        return counted([group], count, repeat)

    # Count the units before repeating a part, since a count such as 10**12 would fill the memory.
    def counted(nodes, each, repeat):
        if max_units is not None and each * repeat > max_units:
            raise CartsError(f"tree: more than {max_units} units")
        return nodes * repeat, each

    # whole text as one tree
    if not text.strip():
        raise CartsError("tree: empty")
    nodes, _ = node(0)
    if text[position:].strip():
        raise CartsError(f"tree: unexpected {text[position:].strip()[:20]!r} after the tree")
    if len(nodes) != 1:
        return Series(tuple(nodes))
    return nodes[0]
