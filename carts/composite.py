import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import characterise, netlist, spice
from .balance import VALUE_GOAL, VALUE_LIMIT, unit_width
from .balance import end_point_tc as unit_tc
from .files import write_atomic
from .kit import KIT, RESISTOR_CORNERS, kit_root, resistor_corner
from .model import CartsError, is_cell_name, number
from .tc import T_REF, end_point_tc, value_at

POSITIVE = "rsil"
NEGATIVE = "rhigh"
CORNERS = tuple(RESISTOR_CORNERS)
MAX_LENGTH = 100.0
MAX_UNITS = 64
MAX_WORKERS = 3
SPLIT_ROUNDS = 50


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
    """The fewest units no longer than MAX_LENGTH that make part_r in series, and their exact length."""
    for count in range(1, MAX_UNITS + 1):
        length = unit_length(resistor_type, w, part_r / count)
        if length <= MAX_LENGTH + 1e-9:
            break
    else:
        raise CartsError(
            f"composite: the {resistor_type.name} part of {part_r:.1f} ohm needs more than {MAX_UNITS} units"
            f" of at most {MAX_LENGTH:g} um"
        )
    if length < resistor_type.l_min - 1e-9:
        raise CartsError(
            f"composite: the {resistor_type.name} part of {part_r:.1f} ohm needs a unit {length:.3f} um long "
            f"at W {w:g} um,"
            f" below the minimum {resistor_type.l_min:g} um, so give a larger target or a wider W"
        )
    return count, length


def split(target_r, tc_positive, tc_negative):
    if not tc_positive > 0 > tc_negative:
        raise CartsError(
            f"composite: the parts need TCs of opposite sign, not {tc_positive:+.0f} and {tc_negative:+.0f} ppm/C"
        )
    negative = target_r * tc_positive / (tc_positive - tc_negative)
    return target_r - negative, negative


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

    # Repeat the exact split until the TCs settle, because a unit's TC moves a little with its length.
    tcs = tuple(unit_tc(resistor_type, width, resistor_type.l_min) for resistor_type, width in zip(types, widths))
    for _ in range(SPLIT_ROUNDS):
        resistances = split(target_r, *tcs)
        shapes = [unit_count(kind, width, part_r) for kind, width, part_r in zip(types, widths, resistances)]
        settled = tuple(unit_tc(kind, width, length) for kind, width, (_, length) in zip(types, widths, shapes))
        if max(abs(new - old) for new, old in zip(settled, tcs)) < 1e-9:
            break
        tcs = settled
    else:
        raise CartsError(f"composite: the split of {target_r:g} ohm did not settle in {SPLIT_ROUNDS} rounds")
    (positive_count, _), (negative_count, negative_length) = shapes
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


def _deck(result, path, corner):
    lines = [
        f"* {result.name} at {corner}",
        f".lib cornerRES.lib {resistor_corner(corner)}",
        f'.include "{Path(path).resolve()}"',
        f"I1 0 a {spice.TEST_CURRENT:g}",
        f"X1 a 0 0 {result.name}",
        ".save v(a)",
    ]
    return "\n".join(lines + spice.temperature_sweep())


def _simulate_corner(result, path, corner, root, kit):
    name = f"{result.name}_{corner}"
    temperatures, (values,) = spice.resistance_sweep(
        _deck(result, path, corner), Path(root) / corner, name, kit, ["a"], "composite"
    )
    return Corner(corner, value_at(temperatures, values, T_REF), end_point_tc(temperatures, values))


def simulate(result, kit=KIT, root="build/composite", corners=CORNERS):
    corners = _corners(corners)
    kit_root(kit)
    path = Path(root) / f"{result.name}.spice"
    write_atomic(str(path), netlist.composite_spice(result, kit))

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
        f"{'corner':<6} {'R(27 C) ohm':>12} {'from predicted':>15} {'TC ppm/C':>9} {'predicted':>10}",
    ]

    # corners, predicted at typ only
    for corner in result.corners:
        shift = 100 * (corner.r - result.predicted_r) / result.predicted_r
        predicted = f"{result.predicted_tc:>+10.2f}" if corner.name == "typ" else f"{'-':>10}"
        lines.append(f"{corner.name:<6} {corner.r:>12.1f} {shift:>+14.2f}% {corner.tc:>+9.1f} {predicted}")
    if len(result.corners) > 1:
        low = min(result.corners, key=lambda corner: corner.tc)
        high = max(result.corners, key=lambda corner: corner.tc)
        lines += [
            "",
            f"The TC drifts from {low.tc:+.1f} ppm/C at {low.name} to {high.tc:+.1f} ppm/C at {high.name},"
            " because rsil and rhigh do not track over the corners.",
        ]
    return lines
