import math
from fractions import Fraction

from . import residual
from .kit import on_grid
from .model import CartsError, Design, NoBalancedUnit, Series, Unit, number, value_in_units
from .tc import T_MAX, T_MIN

VALUE_GOAL = 0.0025
VALUE_LIMIT = 0.01
MAX_UNITS = 2000


def unit_width(resistor_type, w, label="size", grid=False):
    w = number(w, f"{label}: the width", positive=True)
    if w < resistor_type.w_min - 1e-9:
        raise CartsError(f"{label}: width {w:g} um is below the minimum {resistor_type.w_min:g} um "
                         f"of {resistor_type.name}")
    if grid and not on_grid(w, resistor_type.w_grid):
        raise CartsError(f"{label}: width {w:g} um is off the {resistor_type.w_grid:g} um grid")
    return w


def sweep_tc(tc1, tc2, t_ref):
    """End-point TC over the sweep from T_MIN to T_MAX of a quadratic in temperature, in 1/C."""
    return tc1 + tc2 * (T_MIN + T_MAX - 2 * t_ref)


def tc_body_end_point(resistor_type):
    return sweep_tc(resistor_type.tc_body, resistor_type.tc2_body, resistor_type.t_ref)


def tc_end_end_point(resistor_type):
    return sweep_tc(resistor_type.tc_end, resistor_type.tc2_end, resistor_type.t_ref)


def _check_balanced(resistor_type):
    body, end = tc_body_end_point(resistor_type), tc_end_end_point(resistor_type)
    if body == 0 or end == 0 or (body > 0) == (end > 0):
        raise NoBalancedUnit(
            f"size: no balanced unit for {resistor_type.name}, because its body TC {1e6 * body:+.0f} ppm/C"
            f" and end TC {1e6 * end:+.0f} ppm/C do not have opposite signs,"
            " so use the rsil/rhigh composite instead"
        )
    return body, end


def balance_factor(resistor_type, w):
    w = unit_width(resistor_type, w)
    body, end = _check_balanced(resistor_type)
    return abs(end * resistor_type.ends(w) / (body * resistor_type.body(w, resistor_type.l_min)))


def br_length(resistor_type, w, target_tc_ppm=0.0, on_grid=True):
    """Unit length in um for an end-point TC of target_tc_ppm, on the drawing grid unless on_grid is false."""
    w = unit_width(resistor_type, w)
    target = number(target_tc_ppm, "size: the target TC") * 1e-6
    body, end = _check_balanced(resistor_type)
    low, high = sorted((body, end))
    if not low < target < high:
        raise CartsError(
            f"size: a TC of {target_tc_ppm:+g} ppm/C lies outside the reach of {resistor_type.name},"
            f" {1e6 * low:+.0f} to {1e6 * high:+.0f} ppm/C"
        )

    # body share for the target TC
    body_r = resistor_type.ends(w) * (target - end) / (body - target)
    exact = body_r * (w + resistor_type.dw) / resistor_type.rsh
    length = round(round(exact / resistor_type.w_grid) * resistor_type.w_grid, 9) if on_grid else exact
    if length < resistor_type.l_min - 1e-9:
        raise CartsError(
            f"size: the unit for {target_tc_ppm:+g} ppm/C at W {w:g} um would be {exact:.3f} um long,"
            f" below the minimum {resistor_type.l_min:g} um"
        )
    return length


def end_point_tc(resistor_type, w, l):
    """End-point TC of one unit over the sweep, in ppm/C."""
    body = resistor_type.body(w, l)
    ends = resistor_type.ends(w)
    return 1e6 * (body * tc_body_end_point(resistor_type) + ends * tc_end_end_point(resistor_type)) / (body + ends)


def _widths(resistor_type):
    steps = int(math.floor(resistor_type.w_min / resistor_type.w_grid + 1e-9))
    first = steps if abs(steps * resistor_type.w_grid - resistor_type.w_min) < 1e-9 else steps + 1
    last = int(math.floor(2 * resistor_type.w_min / resistor_type.w_grid + 1e-9))
    return [round(step * resistor_type.w_grid, 9) for step in range(first, last + 1)]


def _candidates(ratio, mode, max_units):
    series = math.floor(ratio)
    if series >= 1:
        yield series, None
    yield series + 1, None
    rest = Fraction(ratio) - series
    if rest > 0:
        for row in residual.pareto_front(rest, max_units, mode):
            yield series, row


def _tree(unit, series, row, mode, max_units):
    parts = [unit] * series
    if row is not None:
        part = residual.search(max_units, mode).tree(row.value, unit)
        parts.extend(part.parts if isinstance(part, Series) else [part])
    if len(parts) == 1:
        return parts[0]
    return Series(tuple(parts))


def _rank(units, error):
    """Sort key of a candidate, the fewest units inside VALUE_GOAL first, else the least error."""
    if abs(error) <= VALUE_GOAL:
        return (0, units, abs(error))
    return (1, abs(error), units)


def size(resistor_type, target_r, target_tc_ppm=0.0, name="design", w=None, mode="restricted", max_units=None):
    target_r = number(target_r, "size: the target resistance", positive=True)
    target_tc_ppm = number(target_tc_ppm, "size: the target TC")
    residual.check_mode(mode)
    max_units = residual.check_units(max_units, mode)
    widths = _widths(resistor_type) if w is None else [unit_width(resistor_type, w, grid=True)]

    # best candidate over the widths
    best = None
    for width in widths:
        length = br_length(resistor_type, width, target_tc_ppm)
        unit = Unit(resistor_type, width, length)
        unit_r = resistor_type.unit_resistance(width, length)
        if target_r / unit_r > MAX_UNITS:
            continue
        for series, row in _candidates(target_r / unit_r, mode, max_units):
            units = series + (row.count if row else 0)
            value = float(series + (row.value if row else 0)) * unit_r
            error = (value - target_r) / target_r
            key = (*_rank(units, error), width)
            if best is None or key < best[0]:
                best = (key, series, row, unit, units)

    if best is None:
        raise CartsError(f"size: {target_r:g} ohm needs more than {MAX_UNITS} units")

    # tree and value gate
    _, series, row, unit, units = best
    tree = _tree(unit, series, row, mode, max_units)
    value = float(value_in_units(tree)) * resistor_type.unit_resistance(unit.w, unit.l)
    error = (value - target_r) / target_r
    if abs(error) > VALUE_LIMIT:
        raise CartsError(
            f"size: the nearest value is {value:.1f} ohm, {100 * error:+.2f} % from {target_r:g} ohm,"
            f" more than {100 * VALUE_LIMIT:g} %"
        )

    # notes at the minimum width
    first = resistor_type.w_min
    first_length = br_length(resistor_type, first, target_tc_ppm)
    first_r = resistor_type.unit_resistance(first, first_length)
    unit_word = "BR" if target_tc_ppm == 0 else "unit"
    notes = (
        f"type {resistor_type.name}, target {target_r:g} ohm at {target_tc_ppm:+g} ppm/C",
        f"balance factor {balance_factor(resistor_type, first):.3f} at W {first:g} um",
        f"{unit_word} length {first_length:g} um at W {first:g} um, {first_r:.1f} ohm",
        f"N = target/R_{unit_word} = {target_r / first_r:.3f}",
        f"chosen W {unit.w:g} um, unit length {unit.l:g} um, "
        f"{resistor_type.unit_resistance(unit.w, unit.l):.1f} ohm per unit",
        f"units {units}, {series} in series" + (f" and {row.count} in the residual {row.tree} ({mode} search)" if row else ""),
        f"predicted R {value:.1f} ohm, error {100 * error:+.3f} %",
        f"predicted end-point TC {end_point_tc(resistor_type, unit.w, unit.l):+.1f} ppm/C",
    )
    return Design(name=name, tree=tree, target_r=target_r, target_tc=target_tc_ppm, notes=notes)
