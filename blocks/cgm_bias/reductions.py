import math
import re
from fractions import Fraction

import numpy as np

from carts.model import CartsError, value_in_units
from carts.results import KELVIN, data_lines, finite
from carts.spice import Corner
from carts.tc import T_MAX, T_MIN, T_REF

from .block import PLAIN

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# start-up window and band
WINDOW = 0.20
BAND = 0.05

# Monte Carlo gm limit
GM_LIMIT = 0.10

# mc bench step and end
STEP_TIME = 25e-6
STEP_END = 25.2e-6

_TYPICAL = re.compile(r"^\.param\s+gm_typical_us\s*=\s*(\S+)\s*$")
_CORNER = re.compile(r"^\*\s*at\s+(\w+), (\S+) V, (\S+) C, res (\w+), cap (\w+), hbt (\w+), "
                     r"without mismatch\s*$")


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)


def hand_current(temperature, resistance, ratio=PLAIN.ratio):
    """The reference current VT ln(ratio) / R in A, for a temperature in C and a resistance in ohm."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise CartsError(f"hand current: the resistance {resistance!r} ohm is not a positive number")
    if not math.isfinite(temperature) or temperature <= -KELVIN:
        raise CartsError(f"hand current: the temperature {temperature!r} C is not a temperature")
    if not ratio > 1:
        raise CartsError(f"hand current: the emitter ratio {ratio!r} is not above 1")
    return thermal_voltage(temperature) * math.log(ratio) / resistance


def started(current, hand, window=WINDOW):
    """Whether a bias current lies within window of the hand value."""
    return hand > 0 and abs(current / hand - 1) <= window


def last_entry(times, values, final, band=BAND):
    """The time of the last entry into final within band, or None when the waveform ends outside it.

    The entry is the first sample inside the band after the last one outside, so it is late by at most one
    time step.
    """
    inside = np.abs(np.asarray(values) - final) <= band * abs(final)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(times[0])
    return float(times[outside[-1] + 1])


def t95(times, currents, operating_point, hand, window=WINDOW, band=BAND):
    """The start-up time in s, or the transient's length when the on state is not reached or not trusted."""
    length = float(times[-1])

    # An operating point outside the window may be the dead state itself, so it is not used as the target.
    if not started(operating_point, hand, window):
        return length
    entry = last_entry(times, currents, operating_point, band)
    return length if entry is None else entry


def gm_deviation(temperatures, gms):
    """The gm at 27 C and the largest magnitude of gm(T) / gm(27 C) - 1 in percent, over -40 to 125 C."""
    temperatures = np.asarray(temperatures, dtype=float)
    gms = np.asarray(gms, dtype=float)

    # full temperature sweep
    if temperatures.size != gms.size or temperatures.size < 2:
        raise CartsError("gm: the temperatures and the gm values do not pair up")
    if temperatures.min() != T_MIN or temperatures.max() != T_MAX:
        raise CartsError(f"gm: the sweep runs from {temperatures.min():g} to {temperatures.max():g} C, "
                         f"not {T_MIN:g} to {T_MAX:g} C")

    # positive gm at 27 C
    reference = np.flatnonzero(np.isclose(temperatures, T_REF))
    if reference.size != 1:
        raise CartsError(f"gm: the sweep holds {T_REF:g} C {reference.size} times, not once")
    gm_ref = float(gms[reference[0]])
    if not gm_ref > 0:
        raise CartsError(f"gm: the gm at {T_REF:g} C is {gm_ref!r}, not positive")
    return gm_ref, float(np.max(np.abs(gms / gm_ref - 1)) * 100)


def step_gm(times, vin, current, step_time=STEP_TIME, end=STEP_END):
    """The stage gm in S from the step on IN, between the step's start and the end of the transient."""
    times = np.asarray(times, dtype=float)

    # transient around the step
    if times[0] > step_time or times[-1] <= step_time:
        raise CartsError(f"gm: the transient from {times[0]:g} to {times[-1]:g} s does not span the step at {step_time:g} s")
    if not math.isclose(times[-1], end, rel_tol=1e-6):
        raise CartsError(f"gm: the transient ends at {times[-1]:g} s, not at {end:g} s")

    # change over the step
    before_v = float(np.interp(step_time, times, vin))
    before_i = float(np.interp(step_time, times, current))
    step = float(vin[-1]) - before_v

    # Return a gm of 0 when IN does not move, so that the sample fails and its post script still prints figures.
    if step == 0:
        return 0.0
    return (float(current[-1]) - before_i) / step


def started_before_step(times, current, hand, window=WINDOW):
    """Whether the bias current at the step on IN lies within window of the hand value."""
    return started(float(np.interp(STEP_TIME, times, current)), hand, window)


def mc_sample(times, vin, current, hand, typical, window=WINDOW, limit=GM_LIMIT):
    """Whether a mismatch sample started and holds its gm within limit of the typical gm, its gm in S and
    the magnitude of its deviation from the typical gm in percent."""
    if not math.isfinite(typical) or typical <= 0:
        raise CartsError(f"mc: the typical gm {typical!r} S is not positive")
    gm = step_gm(times, vin, current)
    deviation = abs(gm / typical - 1)
    running = started_before_step(times, current, hand, window)
    return running and deviation <= limit, gm, deviation * 100


def corner_line(corner):
    """The comment line of a typical gm file that names the corner of its run."""
    return f"* at {corner.label()}, without mismatch\n"


def typical_corner(path):
    """The corner that a typical gm file names in its comment line."""
    with open(path) as stream:
        matches = [_CORNER.match(line.strip()) for line in stream if line.lstrip().startswith("*")]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise CartsError(f"{path}: expected one line '* at CORNER, without mismatch', got {len(matches)}")
    process, vdd, temp, res, cap, hbt = matches[0].groups()
    return Corner(process, res, cap, hbt, finite(vdd, f"{path}: the supply"), finite(temp, f"{path}: the temperature"))


def read_typical(path, temperature=None):
    """The typical gm in uS, from a file that names its corner, and at temperature in C when one is given."""
    # the one .param line
    lines = [line.strip() for _, line in data_lines(path)]
    if len(lines) != 1:
        raise CartsError(f"{path}: expected one .param gm_typical_us line, got {len(lines)} lines")
    match = _TYPICAL.match(lines[0])
    if not match:
        raise CartsError(f"{path}: {lines[0]!r} is not a .param gm_typical_us line")
    value = finite(match.group(1), f"{path}: the typical gm")
    if value <= 0:
        raise CartsError(f"{path}: the typical gm {match.group(1)} uS is not positive")

    # The file must come from the run's temperature, because gm moves by only about 1 % over temperature and no
    # sample's deviation would show a typical gm from another one.
    corner = typical_corner(path)
    if temperature is not None and not math.isclose(corner.temp, temperature, rel_tol=0, abs_tol=1e-9):
        raise CartsError(f"{path}: the typical gm is at {corner.temp:g} C, not at the run's {temperature:g} C")
    return value


def trim_units(code, trim):
    """The emitter resistance of a trim code in units of carts_rzt's unit, exact, with its switches neglected.

    A low bit leaves its segment in the string, so code 0 holds every segment and the top code the fixed string alone.
    """
    top = 2 ** len(trim.segments) - 1
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= top:
        raise CartsError(f"trim: the code {code!r} is not a whole number from 0 to {top}")
    units = Fraction(trim.fixed_units)
    for bit, segment in enumerate(trim.segments):
        if not code >> bit & 1:
            units += Fraction(1, segment.units) if segment.parallel else Fraction(segment.units)
    return units


def trim_resistance(code, design, trim):
    """The emitter resistance in ohm of a trim code, from the unit of a design file's tree at its target."""
    return float(trim_units(code, trim) / value_in_units(design.tree)) * design.target_r


def trim_target(resistance, ratio):
    """The trimmed stage gm in S, ln(ratio) / R for a resistance R in ohm, as the hand current VT ln(ratio) / R
    gives gm = I / VT."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise CartsError(f"trim: the resistance {resistance!r} ohm is not a positive number")
    if not ratio > 1:
        raise CartsError(f"trim: the emitter ratio {ratio!r} is not above 1")
    return math.log(ratio) / resistance


def code_sweep(codes, gms, count):
    """The gm of each code as an array indexed by code, from a sweep that holds the codes 0 to count - 1 in order."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != count:
        raise CartsError(f"trim: the sweep holds {codes.size} codes, not {count}")
    wrong = np.flatnonzero(codes != np.arange(count))
    if wrong.size:
        raise CartsError(f"trim: the sweep's code {codes[wrong[0]]:g} stands where code {wrong[0]} belongs")
    return np.asarray(gms, dtype=float)


def nearest_code(gms, target):
    """The code whose gm lies nearest target, of a table of gm by code.

    Of two codes equally near, the lower one wins, as in the trim deck, which keeps a code only when it misses
    target by strictly less than the best code so far.
    """
    misses = np.abs(np.asarray(gms, dtype=float) - target)

    # argmin returns the first of equal misses
    return int(np.argmin(misses))


def successive_code(gms, target):
    """The code that a successive approximation over a table of gm by code ends on, as mc_trim's deck searches.

    From the top bit down a bit is kept when gm with it stays at or below target. That ends on the highest code at
    or below target, so the next code up replaces it when it lies strictly nearer. A tie keeps the lower code, as
    nearest_code does, and on a rising table the two give the same code.
    """
    gms = np.asarray(gms, dtype=float)
    bits = gms.size.bit_length() - 1
    if bits < 1 or gms.size != 2 ** bits:
        raise CartsError(f"trim: a successive approximation needs a table of 2, 4, 8 ... codes, not {gms.size}")

    # top bit down
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if gms[trial] <= target:
            code = trial

    # next code up
    if code + 1 < gms.size and abs(gms[code + 1] - target) < abs(gms[code] - target):
        code += 1
    return code


def code_steps(gms, target):
    """The least and the greatest magnitude of the gm step between neighbouring codes, in percent of target."""
    steps = np.abs(np.diff(np.asarray(gms, dtype=float))) / target * 100
    if steps.size == 0:
        raise CartsError("trim: a sweep of one code has no step")
    return float(steps.min()), float(steps.max())


def worst_miss(gms, target):
    """The largest magnitude of gm / target - 1 in percent."""
    return float(np.max(np.abs(np.asarray(gms, dtype=float) / target - 1)) * 100)
