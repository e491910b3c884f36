import math
import os
import re

import numpy as np

from .model import CartsError

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
RATIO = 8
T_REF = 27.0

# the sweep of the gm row
T_COLD = -40.0
T_HOT = 125.0

# the on-state window and the settling band of the start-up row
WINDOW = 0.20
BAND = 0.05

# the gm limit of the Monte Carlo row against the typical gm
GM_LIMIT = 0.10

# the step on IN in benches/mc.sp and the end of its transient
STEP_TIME = 25e-6
STEP_END = 25.2e-6

# The project's test cases carry a first line that names their generator, so the readers skip such lines.
COMMENT = ("*", "#")

_TYPICAL = re.compile(r"^\.param\s+gm_typical_us\s*=\s*(\S+)\s*$")


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)


def hand_current(temperature, resistance):
    """The reference current VT ln 8 / R in A, for a temperature in C and a resistance in ohm."""
    if not math.isfinite(resistance) or resistance <= 0:
        raise CartsError(f"hand current: the resistance {resistance!r} ohm is not a positive number")
    if not math.isfinite(temperature) or temperature <= -KELVIN:
        raise CartsError(f"hand current: the temperature {temperature!r} C is not a temperature")
    return thermal_voltage(temperature) * math.log(RATIO) / resistance


def signoff_run(environment=None):
    """The run folder and the temperature in C that signoff hands to a post script."""
    environment = os.environ if environment is None else environment
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise CartsError("SIGNOFF_DIR is not set, so there is no run folder to read")
    text = environment.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise CartsError("SIGNOFF_TEMP is not set, so the run's temperature is unknown")
    try:
        temperature = float(text)
    except ValueError:
        raise CartsError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None
    if not math.isfinite(temperature) or temperature <= -KELVIN:
        raise CartsError(f"SIGNOFF_TEMP {text!r} is not a temperature")
    return folder, temperature


def data_lines(path):
    with open(path) as stream:
        lines = list(enumerate(stream, 1))
    return [(number, line) for number, line in lines if line.strip() and not line.lstrip().startswith(COMMENT)]


def finite(text, where):
    """text as a finite number, or a CartsError that begins with where."""
    try:
        value = float(text)
    except ValueError:
        raise CartsError(f"{where} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CartsError(f"{where} {text!r} is not finite")
    return value


def read_number(path):
    words = [word for _, line in data_lines(path) for word in line.split()]
    if len(words) != 1:
        raise CartsError(f"{path}: expected one number, got {len(words)} words")
    return finite(words[0], f"{path}:")


def read_table(path, columns):
    """Reads rows of columns finite numbers in any order, and returns them as an array of one row per line."""
    rows = []
    for number, line in data_lines(path):
        words = line.split()
        if len(words) != columns:
            raise CartsError(f"{path}:{number}: expected {columns} numbers, got {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CartsError(f"{path}:{number}: {line.strip()!r} is not {columns} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise CartsError(f"{path}:{number}: {line.strip()!r} is not {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise CartsError(f"{path}: no data")
    return np.array(rows)


def read_waveform(path, columns):
    """Reads a wrdata file of one scale and columns - 1 vectors, and returns each column as an array."""
    table = read_table(path, columns)
    if len(table) < 2:
        raise CartsError(f"{path}: no waveform")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CartsError(f"{path}: the scale does not rise from row to row")
    return [table[:, index] for index in range(columns)]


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
    if temperatures.size != gms.size or temperatures.size < 2:
        raise CartsError("gm: the temperatures and the gm values do not pair up")
    if temperatures.min() != T_COLD or temperatures.max() != T_HOT:
        raise CartsError(f"gm: the sweep runs from {temperatures.min():g} to {temperatures.max():g} C, "
                         f"not {T_COLD:g} to {T_HOT:g} C")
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
    if times[0] > step_time or times[-1] <= step_time:
        raise CartsError(f"gm: the transient from {times[0]:g} to {times[-1]:g} s does not span the step at {step_time:g} s")
    if not math.isclose(times[-1], end, rel_tol=1e-6):
        raise CartsError(f"gm: the transient ends at {times[-1]:g} s, not at {end:g} s")
    before_v = float(np.interp(step_time, times, vin))
    before_i = float(np.interp(step_time, times, current))
    step = float(vin[-1]) - before_v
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


def read_typical(path):
    lines = [line.strip() for _, line in data_lines(path)]
    if len(lines) != 1:
        raise CartsError(f"{path}: expected one .param gm_typical_us line, got {len(lines)} lines")
    match = _TYPICAL.match(lines[0])
    if not match:
        raise CartsError(f"{path}: {lines[0]!r} is not a .param gm_typical_us line")
    value = finite(match.group(1), f"{path}: the typical gm")
    if value <= 0:
        raise CartsError(f"{path}: the typical gm {match.group(1)} uS is not positive")
    return value
