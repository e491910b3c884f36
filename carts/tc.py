import math

from .model import CartsError

T_MIN = -40.0
T_MAX = 125.0
T_REF = 27.0


def _curve(temperatures, values):
    temperatures, values = list(temperatures), list(values)
    if len(temperatures) != len(values):
        raise CartsError(f"tc: {len(temperatures)} temperatures for {len(values)} values")
    points = []
    for temperature, value in zip(temperatures, values):
        try:
            points.append((float(temperature), float(value)))
        except (TypeError, ValueError):
            raise CartsError(f"tc: cannot read the point {temperature!r}, {value!r}") from None
    if len(points) < 2:
        raise CartsError("tc: a curve needs at least two points")
    if not all(math.isfinite(temperature) and math.isfinite(value) for temperature, value in points):
        raise CartsError("tc: the curve holds a temperature or value that is not a finite number")
    if len({temperature for temperature, _ in points}) != len(points):
        raise CartsError("tc: a temperature appears twice")
    return sorted(points)


def value_at(temperatures, values, temperature):
    points = _curve(temperatures, values)
    if not points[0][0] <= temperature <= points[-1][0]:
        raise CartsError(f"tc: {temperature} C lies outside the sweep {points[0][0]} to {points[-1][0]} C")
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= temperature <= t1:
            return v0 + (v1 - v0) * (temperature - t0) / (t1 - t0)


def end_point_tc(temperatures, values, t_ref=T_REF):
    """Signed end-point TC in ppm/C: the change from the coldest to the hottest point over the value at t_ref."""
    points = _curve(temperatures, values)
    coldest = min(points)
    hottest = max(points)
    reference = value_at(temperatures, values, t_ref)
    if reference == 0:
        raise CartsError("tc: the value at the reference temperature is zero")
    return 1e6 * (hottest[1] - coldest[1]) / (reference * (hottest[0] - coldest[0]))


def end_point_line(temperatures, values, t_ref=T_REF):
    """The straight line through the coldest and hottest points, as its value at t_ref and its TC in 1/C."""
    points = _curve(temperatures, values)
    (t_cold, cold), (t_hot, hot) = points[0], points[-1]
    slope = (hot - cold) / (t_hot - t_cold)
    value = cold + slope * (t_ref - t_cold)
    if value <= 0:
        raise CartsError(f"tc: the end-point line is {value:g} at {t_ref:g} C, not positive")
    return value, slope / value


def end_point_tc_abs(temperatures, values, t_ref=T_REF):
    return abs(end_point_tc(temperatures, values, t_ref))
