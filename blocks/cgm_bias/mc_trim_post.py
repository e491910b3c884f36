import os
import sys

import numpy as np

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, read_table, read_waveform, report, signoff_folder
from carts.tc import T_MAX, T_MIN

from . import reductions
from .block import TRIMMED

# The deck searches against 200 uS written as a number, which ln 8 over carts_rzt's target gives to 1 ppm.
TARGET = 200e-6
TOP = 2 ** len(TRIMMED.trim.segments) - 1
WEIGHTS = tuple(2 ** bit for bit in reversed(range(len(TRIMMED.trim.segments))))

# trim_ok limits in percent of the target
TRIM_LIMIT = 1.0
TEMPERATURE_LIMIT = 3.0

# The deck writes gm and gm - 200 uS with six digits each, so the two agree to a few parts in a million of gm.
AGREEMENT = 2e-5


def code_number(value, where):
    if value != int(value) or not 0 <= value <= TOP:
        raise CartsError(f"{where}: the code {value:g} is not a whole number from 0 to {TOP}")
    return int(value)


def check_miss(gm, miss, where):
    if abs(gm - TARGET - miss) > AGREEMENT * (abs(gm) + TARGET):
        raise CartsError(f"{where}: gm {gm:g} S and gm - 200 uS {miss:g} S do not agree")


def searched_code(path):
    """The code that the deck's search ended on, replayed from its trail of trial, gm, gm - 200 uS and kept."""
    table = read_table(path, 4)
    if len(table) != len(WEIGHTS):
        raise CartsError(f"{path}: expected {len(WEIGHTS)} trials, one for each bit, got {len(table)}")
    code = 0
    for (trial, gm, miss, kept), weight in zip(table, WEIGHTS):
        trial = code_number(trial, path)
        if trial != code + weight:
            raise CartsError(f"{path}: trial {trial} follows code {code}, not code {code + weight}")
        check_miss(gm, miss, f"{path}: trial {trial}")
        if kept not in (0, 1) or bool(kept) != (miss <= 0):
            raise CartsError(f"{path}: trial {trial} has gm - 200 uS {miss:g} S and kept {kept:g}")
        if kept:
            code = trial
    return code


def nearest(path, searched, chosen):
    """The gm in S at the chosen code, after checking that it is the nearer of the searched code and the next.

    Where the two distances print alike, the deck may have told them apart in digits that echo dropped, so either
    code is taken there.
    """
    table = read_table(path, 3)
    codes = [code_number(value, path) for value in table[:, 0]]
    expected = [searched] if searched == TOP else [searched, searched + 1]
    if codes != expected:
        raise CartsError(f"{path}: holds codes {codes}, not the searched code and the next {expected}")
    for code, gm, miss in zip(codes, table[:, 1], table[:, 2]):
        check_miss(gm, miss, f"{path}: code {code}")

    # nearer code
    distances = np.abs(table[:, 2])
    allowed = {codes[0]}
    if len(codes) == 2:
        if distances[1] < distances[0]:
            allowed = {codes[1]}
        elif distances[1] == distances[0]:
            allowed = set(codes)
    if chosen not in allowed:
        raise CartsError(f"{path}: the deck chose code {chosen}, but the nearer of {codes} is {min(allowed)}")
    return float(table[codes.index(chosen), 1])


def temperature_gms(path):
    """The gm in S at the coldest and at the hottest temperature."""
    table = read_table(path, 2)
    temperatures = sorted(table[:, 0])
    if temperatures != [T_MIN, T_MAX]:
        raise CartsError(f"{path}: holds {', '.join(f'{value:g}' for value in temperatures)} C, "
                         f"not {T_MIN:g} and {T_MAX:g} C once each")
    return table[:, 1]


def started(folder, design, code):
    """Whether the sample reaches its on state within the transient, judged against VT ln 8 / R at the design's target.

    The trim has brought the sample's resistance to the target, whatever its code, while the code's nominal
    resistance lies up to a process spread and a mismatch spread away from it.
    """
    path = os.path.join(folder, "mc_trim_op.dat")
    table = read_table(path, 2)
    if len(table) != 1:
        raise CartsError(f"{path}: expected one line of temperature and current, got {len(table)}")
    temperature, operating_point = table[0]
    hand = reductions.hand_current(temperature, design.target_r)
    times, currents = read_waveform(os.path.join(folder, "mc_trim_startup.dat"), 2)
    return reductions.t95(times, currents, operating_point, hand) < times[-1]


def figures(arguments):
    if len(arguments) != 1:
        raise CartsError("expected one argument, the design file")
    folder = signoff_folder()
    design = read(arguments[0])

    # search, nearer code, temperature
    searched = searched_code(os.path.join(folder, "mc_trim_search.dat"))
    code_path = os.path.join(folder, "mc_trim_code.dat")
    code = code_number(read_number(code_path), code_path)
    gm = nearest(os.path.join(folder, "mc_trim_near.dat"), searched, code)
    extremes = temperature_gms(os.path.join(folder, "mc_trim_temp.dat"))
    error = (gm / TARGET - 1) * 100
    temperature_error = float(np.max(np.abs(extremes / TARGET - 1))) * 100

    # A sample that does not start prints 0 rather than nothing, because a sample without the figure fails the row.
    running = started(folder, design, code)
    ok = running and abs(error) <= TRIM_LIMIT and temperature_error <= TEMPERATURE_LIMIT
    return [f"trim_ok = {int(ok)}", f"code = {code}", f"gm_err_pct = {error:.3f}",
            f"gm_temp_pct = {temperature_error:.3f}"]


def main(arguments):
    return report("mc_trim_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
