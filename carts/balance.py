import math
from fractions import Fraction

from .model import CartsError, Design, Parallel, Series, Unit, count

T_MIN = -40.0
T_MAX = 125.0
VALUE_GOAL = 0.0025
VALUE_LIMIT = 0.01
PARALLEL_COUNTS = range(2, 9)
MAX_UNITS = 2000


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CartsError(f"size: {label} must be a positive finite number, not {value!r}")
    return float(value)


def _finite(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CartsError(f"size: {label} must be a finite number, not {value!r}")
    return float(value)


def _width(rtype, w):
    w = _positive("width", w)
    if w < rtype.w_min - 1e-9:
        raise CartsError(f"size: width {w:g} um is below the minimum {rtype.w_min:g} um of {rtype.name}")
    return w


def tc_body_end_point(rtype):
    """Body TC over the sweep from T_MIN to T_MAX, in 1/C, with TC2 folded in."""
    return rtype.tc_body + rtype.tc2_body * (T_MIN + T_MAX - 2 * rtype.t_ref)


def _check_balanced(rtype):
    body = tc_body_end_point(rtype)
    if body == 0 or rtype.tc_end == 0 or (body > 0) == (rtype.tc_end > 0):
        raise CartsError(
            f"size: no balanced unit, {rtype.name} has body TC {1e6 * body:+.0f} and end TC"
            f" {1e6 * rtype.tc_end:+.0f} ppm/C of the same sign"
        )
    return body


def balance_factor(rtype, w):
    w = _width(rtype, w)
    body = _check_balanced(rtype)
    return abs(rtype.tc_end * rtype.ends(w) / (body * rtype.body(w, rtype.l_min)))


def br_length(rtype, w, target_tc_ppm=0.0):
    """Unit length in um whose end-point TC over the sweep is target_tc_ppm, on the drawing grid."""
    w = _width(rtype, w)
    target = _finite("target TC", target_tc_ppm) * 1e-6
    body = _check_balanced(rtype)
    low, high = sorted((body, rtype.tc_end))
    if not low < target < high:
        raise CartsError(
            f"size: a TC of {target_tc_ppm:+g} ppm/C lies outside the reach of {rtype.name},"
            f" {1e6 * low:+.0f} to {1e6 * high:+.0f} ppm/C"
        )

    # body and end resistance weighted so that their TCs average to the target
    body_r = rtype.ends(w) * (target - rtype.tc_end) / (body - target)
    exact = body_r * (w + rtype.dw) / rtype.rsh
    length = round(round(exact / rtype.w_grid) * rtype.w_grid, 9)
    if length < rtype.l_min - 1e-9:
        raise CartsError(
            f"size: the unit for {target_tc_ppm:+g} ppm/C at W {w:g} um would be {exact:.3f} um long,"
            f" below the minimum {rtype.l_min:g} um"
        )
    return length


def end_point_tc(rtype, w, l):
    """End-point TC of one unit over the sweep, in ppm/C."""
    body = rtype.body(w, l)
    ends = rtype.ends(w)
    return 1e6 * (body * tc_body_end_point(rtype) + ends * rtype.tc_end) / (body + ends)


def _widths(rtype):
    steps = int(math.floor(rtype.w_min / rtype.w_grid + 1e-9))
    first = steps if abs(steps * rtype.w_grid - rtype.w_min) < 1e-9 else steps + 1
    last = int(math.floor(2 * rtype.w_min / rtype.w_grid + 1e-9))
    return [round(step * rtype.w_grid, 9) for step in range(first, last + 1)]


def _shapes(ratio):
    """Series counts near ratio units, alone or with one parallel group of 2 to 8 units."""
    for parallel in (0, *PARALLEL_COUNTS):
        share = Fraction(1, parallel) if parallel else Fraction(0)
        centre = ratio - float(share)
        for series in range(max(0, math.floor(centre)), math.ceil(centre) + 1):
            if series or parallel:
                yield series, parallel, series + share


def _tree(unit, series, parallel):
    parts = [unit] * series
    if parallel:
        parts.append(Parallel(tuple([unit] * parallel)))
    return Series(tuple(parts))


def _rank(units, error):
    """Sort key of a candidate, the fewest units inside VALUE_GOAL first, else the least error."""
    if abs(error) <= VALUE_GOAL:
        return (0, units, abs(error))
    return (1, abs(error), units)


def size(rtype, target_r, target_tc_ppm=0.0, name="design"):
    target_r = _positive("target resistance", target_r)
    target_tc_ppm = _finite("target TC", target_tc_ppm)

    best = None
    for w in _widths(rtype):
        length = br_length(rtype, w, target_tc_ppm)
        unit = Unit(rtype, w, length)
        unit_r = rtype.unit_resistance(w, length)
        if target_r / unit_r > MAX_UNITS:
            continue
        for series, parallel, units_value in _shapes(target_r / unit_r):
            units = series + parallel
            value = float(units_value) * unit_r
            error = (value - target_r) / target_r
            key = (*_rank(units, error), w)
            if best is None or key < best[0]:
                best = (key, (series, parallel), unit, units)

    if best is None:
        raise CartsError(f"size: {target_r:g} ohm needs more than {MAX_UNITS} units")
    key, (series, parallel), unit, units = best
    tree = _tree(unit, series, parallel)
    value = float(count(tree)) * rtype.unit_resistance(unit.w, unit.l)
    error = (value - target_r) / target_r
    if abs(error) > VALUE_LIMIT:
        raise CartsError(
            f"size: the nearest value is {value:.1f} ohm, {100 * error:+.2f} % from {target_r:g} ohm,"
            f" more than {100 * VALUE_LIMIT:g} %"
        )

    first = rtype.w_min
    first_length = br_length(rtype, first, target_tc_ppm)
    first_r = rtype.unit_resistance(first, first_length)
    unit_word = "BR" if target_tc_ppm == 0 else "unit"
    notes = (
        f"type {rtype.name}, target {target_r:g} ohm at {target_tc_ppm:+g} ppm/C",
        f"balance factor {balance_factor(rtype, first):.3f} at W {first:g} um",
        f"{unit_word} length {first_length:g} um at W {first:g} um, {first_r:.1f} ohm",
        f"N = target/R_{unit_word} = {target_r / first_r:.3f}",
        f"chosen W {unit.w:g} um, unit length {unit.l:g} um, {rtype.unit_resistance(unit.w, unit.l):.1f} ohm a unit",
        f"units {units}, {series} in series and {parallel} in parallel",
        f"predicted R {value:.1f} ohm, error {100 * error:+.3f} %",
        f"predicted end-point TC {end_point_tc(rtype, unit.w, unit.l):+.1f} ppm/C",
    )
    return Design(name=name, tree=tree, target_r=target_r, target_tc=target_tc_ppm, notes=notes)
