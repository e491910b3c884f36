import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import characterise, netlist, spice
from .balance import VALUE_GOAL, VALUE_LIMIT, unit_width
from .balance import end_point_tc as unit_tc
from .design import drawn_type
from .files import write_atomic
from .kit import KIT, RESISTOR_CORNERS, kit_root, resistor, resistor_corner, resistor_limits
from .model import CartsError, Design, Series, Unit, is_cell_name, number
from .tc import T_REF, end_point_tc, value_at

POSITIVE = "rsil"
NEGATIVE = "rhigh"
CORNERS = tuple(RESISTOR_CORNERS)
MAX_LENGTH = 100.0
MAX_UNITS = 64
MAX_WORKERS = 3
SPLIT_ROUNDS = 50
SEARCH_ROUNDS = 40


@dataclass(frozen=True, slots=True)
class Part:
    type: str
    w: float
    l: float
    n: int
    r: float
    tc: float


@dataclass(frozen=True, slots=True)
class Corner:
    name: str
    r: float
    tc: float


@dataclass(frozen=True, slots=True)
class CompositeDesign:
    """An rsil/rhigh series composite. R in ohm at 27 C, TCs end-point over the sweep in ppm/C, sizes in um."""

    name: str
    target_r: float
    parts: tuple
    predicted_r: float
    predicted_tc: float
    corners: tuple = ()
    netlist: str = ""


def _target(value):
    return number(value, "composite: the target resistance", positive=True)


def _width(resistor_type, w):
    return resistor_type.w_min if w is None else round(unit_width(resistor_type, w, "composite", grid=True), 9)


def _corners(corners):
    if isinstance(corners, str) or not isinstance(corners, (tuple, list)) or not corners:
        raise CartsError(f"composite: corners must be a list of corner names, not {corners!r}")
    for corner in corners:
        resistor_corner(corner)
    if len(set(corners)) != len(corners):
        raise CartsError("composite: a corner appears twice")
    return tuple(corners)


def unit_length(resistor_type, w, unit_r):
    """Exact length in um of one unit of this resistance at W, off the drawing grid."""
    return (unit_r - resistor_type.ends(w)) * (w + resistor_type.dw) / resistor_type.rsh


def unit_count(resistor_type, w, part_r):
    """The fewest units no longer than MAX_LENGTH that make part_r in series, and their exact length.

    The length may lie below the kit's minimum, or below zero where part_r is less than the ends alone.
    """
    for count in range(1, MAX_UNITS + 1):
        length = unit_length(resistor_type, w, part_r / count)
        if length <= MAX_LENGTH + 1e-9:
            return count, length
    raise CartsError(
        f"composite: the {resistor_type.name} part of {part_r:.1f} ohm needs more than {MAX_UNITS} units"
        f" of at most {MAX_LENGTH:g} um"
    )


def split(target_r, tc_positive, tc_negative):
    if not tc_positive > 0 > tc_negative:
        raise CartsError(
            f"composite: the parts need TCs of opposite sign, not {tc_positive:+.0f} and {tc_negative:+.0f} ppm/C"
        )
    negative = target_r * tc_positive / (tc_positive - tc_negative)
    return target_r - negative, negative


def _shapes(target_r, types, widths):
    """The settled exact split, each part's resistance, unit count and exact unit length."""
    tcs = tuple(unit_tc(kind, width, kind.l_min) for kind, width in zip(types, widths))
    for _ in range(SPLIT_ROUNDS):
        resistances = split(target_r, *tcs)
        shapes = [(part_r, *unit_count(kind, width, part_r))
                  for kind, width, part_r in zip(types, widths, resistances)]

        # Take the TC of a unit below the minimum length at the minimum, so that a split that cannot be
        # drawn still settles and the searches for a drawable target and width see the same split.
        settled = tuple(unit_tc(kind, width, max(length, kind.l_min))
                        for kind, width, (_, _, length) in zip(types, widths, shapes))
        if max(abs(new - old) for new, old in zip(settled, tcs)) < 1e-9:
            return shapes
        tcs = settled
    raise CartsError(f"composite: the split of {target_r:g} ohm did not settle in {SPLIT_ROUNDS} rounds")


def _short(types, widths, shapes):
    """The first part whose exact unit length lies below its type's minimum, or None."""
    for kind, width, (part_r, count, length) in zip(types, widths, shapes):
        if length < kind.l_min - 1e-9:
            return kind, width, part_r, count, length
    return None


def _drawable(target_r, types, widths):
    try:
        return _short(types, widths, _shapes(target_r, types, widths)) is None
    except CartsError:
        return False


def _least(first, last, passes):
    """The least whole number from first to last that passes, where every larger one passes too, or None."""
    if first > last:
        return None
    if passes(first):
        return first
    low, high = first, first
    for _ in range(SEARCH_ROUNDS):
        high = min(2 * high, last)
        if passes(high):
            break
        if high == last:
            return None
        low = high
    else:
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def nearest_target(target_r, types, widths):
    """The least whole number of ohms from target_r up whose split can be drawn at these widths, or None."""
    first = max(1, math.ceil(target_r))
    return _least(first, first * 2 ** SEARCH_ROUNDS, lambda target: _drawable(target, types, widths))


def nearest_width(target_r, types, widths):
    """The least grid width from the present ones up at which both parts of target_r can be drawn, or None."""
    grid = max(kind.w_grid for kind in types)
    widest = min(resistor_limits(resistor(kind.name).pcell)["w_max"] for kind in types)
    first = math.ceil(max(widths) / grid - 1e-9)
    steps = _least(first, math.floor(widest / grid + 1e-9),
                   lambda step: _drawable(target_r, types, (round(step * grid, 9),) * len(types)))
    return None if steps is None else round(steps * grid, 9)


def _refusal(target_r, types, widths, short):
    kind, width, part_r, count, length = short
    ends = count * kind.ends(width)
    if part_r < ends:
        reason = (f"the {kind.name} part of {part_r:.1f} ohm is below the {ends:.1f} ohm of its ends alone"
                  f" at W {width:g} um, so it would need a negative length")
    else:
        # Give more places where three would round the length up to the minimum itself.
        shown = f"{length:.3f}" if round(length, 3) < kind.l_min else f"{length:.9f}".rstrip("0")
        reason = (f"the {kind.name} part of {part_r:.1f} ohm needs a unit {shown} um long at W {width:g} um,"
                  f" below the minimum {kind.l_min:g} um")

    # suggestions from the same split
    target = nearest_target(target_r, types, widths)
    width_text = " and ".join(sorted({f"{each:g}" for each in widths}))
    if target is None:
        by_target = f"No target draws at W {width_text} um"
    else:
        by_target = f"The nearest target that can be drawn at W {width_text} um is {target} ohm"
    wider = nearest_width(target_r, types, widths)
    if wider is None:
        by_width = f"no W up to the kit's largest draws {target_r:g} ohm"
    else:
        by_width = f"the nearest W at which {target_r:g} ohm can be drawn is {wider:g} um"
    return f"composite: {reason}. {by_target}, and {by_width}."


def _grid_lengths(resistor_type, exact):
    grid = resistor_type.w_grid
    steps = exact / grid
    lengths = {round(math.floor(steps + 1e-9) * grid, 9), round(math.ceil(steps - 1e-9) * grid, 9)}
    return sorted(length for length in lengths if length >= resistor_type.l_min - 1e-9)


def _part(resistor_type, w, l, n):
    return Part(resistor_type.name, w, l, n, n * resistor_type.unit_resistance(w, l), unit_tc(resistor_type, w, l))


def _whole(parts):
    value = sum(part.r for part in parts)
    return value, sum(part.r * part.tc for part in parts) / value


def rank(target_r, parts):
    """Sort key of a candidate pair, the least TC inside VALUE_GOAL first, else the least value error."""
    value, tc = _whole(parts)
    error = abs(value - target_r) / target_r
    if error <= VALUE_GOAL:
        return (0, abs(tc), error)
    return (1, error, abs(tc))


def size(target_r, positive, negative, w=None, name="carts_composite"):
    target_r = _target(target_r)
    if not is_cell_name(name):
        raise CartsError(f"composite: name {name!r} is not a cell name")

    # unit widths
    types = (positive, negative)
    widths = tuple(_width(resistor_type, w) for resistor_type in types)

    # exact split
    shapes = _shapes(target_r, types, widths)
    short = _short(types, widths, shapes)
    if short is not None:
        raise CartsError(_refusal(target_r, types, widths, short))
    (_, positive_count, _), (_, negative_count, negative_length) = shapes
    positive_width, negative_width = widths

    # Snap the rhigh length first and solve rsil for zero TC around it, because one grid step of rhigh
    # moves the TC by a few ppm/C while one step of rsil moves it by far less.
    candidates = []
    for length in _grid_lengths(negative, negative_length):
        negative_part = _part(negative, negative_width, length, negative_count)
        tc_positive = unit_tc(positive, positive_width, MAX_LENGTH)
        for _ in range(SPLIT_ROUNDS):
            positive_r = -negative_part.r * negative_part.tc / tc_positive
            exact = unit_length(positive, positive_width, positive_r / positive_count)
            tc_positive, previous = unit_tc(positive, positive_width, exact), tc_positive
            if abs(tc_positive - previous) < 1e-9:
                break
        for positive_length in _grid_lengths(positive, exact):
            candidates.append((_part(positive, positive_width, positive_length, positive_count), negative_part))
    if not candidates:
        raise CartsError(f"composite: no pair of grid lengths makes {target_r:g} ohm")

    # best pair and value gate
    parts = min(candidates, key=lambda pair: rank(target_r, pair))
    value, tc = _whole(parts)
    error = (value - target_r) / target_r
    if abs(error) > VALUE_LIMIT:
        raise CartsError(
            f"composite: the nearest value is {value:.1f} ohm, {100 * error:+.2f} % from {target_r:g} ohm,"
            f" more than {100 * VALUE_LIMIT:g} %"
        )
    return CompositeDesign(name, target_r, tuple(parts), value, tc)


def as_design(result):
    """The composite as a design of two parts in series, each a string of its units."""
    parts = []
    for part in result.parts:
        unit = Unit(drawn_type(part.type), part.w, part.l)
        parts.append(unit if part.n == 1 else Series((unit,) * part.n))
    return Design(result.name, Series(tuple(parts)), result.target_r, 0.0)


def _simulate_corner(result, path, corner, root, kit):
    name = f"{result.name}_{corner}"
    temperatures, (values,) = spice.resistance_sweep(
        spice.corner_deck(result.name, path, corner), Path(root) / corner, name, kit, ["a"], "composite"
    )
    return Corner(corner, value_at(temperatures, values, T_REF), end_point_tc(temperatures, values))


def simulate(result, kit=KIT, root="build/composite", corners=CORNERS):
    corners = _corners(corners)
    kit_root(kit)
    path = Path(root) / f"{result.name}.spice"
    write_atomic(str(path), netlist.spice(as_design(result), generator="carts composite"))

    # one worker for each corner
    with spice.kit_environment(kit):
        with ThreadPoolExecutor(max_workers=min(MAX_WORKERS, len(corners))) as pool:
            jobs = [pool.submit(_simulate_corner, result, path, corner, root, kit) for corner in corners]
            measured = tuple(job.result() for job in jobs)
    return replace(result, corners=measured, netlist=str(path))


def offer(target_r, kit=KIT, root="build/composite", corners=CORNERS, w=None, name="carts_composite"):
    target_r = _target(target_r)
    corners = _corners(corners)
    kit_root(kit)

    # fits at typical
    fits = [characterise.characterise(kind, "typ", root=Path(root) / "characterise", kit=kit)[0]
            for kind in (POSITIVE, NEGATIVE)]
    result = simulate(size(target_r, *fits, w=w, name=name), kit, root, corners)
    write_atomic(str(Path(root) / f"{result.name}.json"), json.dumps(asdict(result), indent=2) + "\n")
    return result


def report(result):
    if not isinstance(result, CompositeDesign):
        raise CartsError(f"composite: cannot report {type(result).__name__}, only a composite design")
    if len(result.parts) != 2 or not result.corners:
        raise CartsError(f"composite: {result.name} has no two parts or no simulated corner to report")

    # parts table
    error = 100 * (result.predicted_r - result.target_r) / result.target_r
    lines = [
        f"{result.name}, rsil/rhigh composite for {result.target_r:g} ohm, balanced at typ",
        "",
        f"{'part':<6} {'units':>5} {'W um':>7} {'L um':>9} {'R ohm':>10} {'TC ppm/C':>9}",
    ]
    for part in result.parts:
        lines.append(f"{part.type:<6} {part.n:>5} {part.w:>7g} {part.l:>9g} {part.r:>10.1f} {part.tc:>+9.1f}")
    lines += [
        "",
        f"predicted at typ {result.predicted_r:.1f} ohm ({error:+.3f} % from the target)"
        f" and {result.predicted_tc:+.2f} ppm/C",
        "",
        f"{'res corner':<10} {'R(27 C) ohm':>12} {'from predicted':>15} {'TC ppm/C':>9} {'predicted TC':>13}",
    ]

    # corners, predicted at typ only
    for corner in result.corners:
        shift = 100 * (corner.r - result.predicted_r) / result.predicted_r
        predicted = f"{result.predicted_tc:>+13.2f}" if corner.name == "typ" else f"{'-':>13}"
        lines.append(f"{corner.name:<10} {corner.r:>12.1f} {shift:>+14.2f}% {corner.tc:>+9.1f} {predicted}")
    if len(result.corners) > 1:
        low = min(result.corners, key=lambda corner: corner.tc)
        high = max(result.corners, key=lambda corner: corner.tc)
        lines += [
            "",
            f"The TC drifts from {low.tc:+.1f} ppm/C at {low.name} to {high.tc:+.1f} ppm/C at {high.name},"
            " because rsil and rhigh do not track over the corners.",
        ]
    return lines
