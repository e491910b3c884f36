import os
import sys

import numpy as np

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, read_table, report, signoff_folder
from carts.tc import T_MAX, T_MIN, T_REF

from . import reductions
from .block import RESISTOR_DESIGN, TRIMMED

CODES = 2 ** len(TRIMMED.trim.segments)
TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
IDD_TEMPERATURES = (T_MIN, T_REF, T_MAX)

# The sweep and the temperature run solve the same circuit at 27 C with the same code, so their gm agree to about
# the solver's reltol of 1e-4, while a wrong code in the temperature run moves gm by a whole step of 0.25 % or more.
AGREEMENT_PCT = 0.02

# rounding of two printed gm of six digits, as a share of the target
PRINTED = 2e-5


def chosen_code(path):
    value = read_number(path)
    if not value.is_integer() or not 0 <= value < CODES:
        raise CartsError(f"{path}: the code {value:g} is not a whole number from 0 to {CODES - 1}")
    return int(value)


def figures(arguments):
    if arguments:
        raise CartsError("expected no argument")
    folder = signoff_folder()
    target = reductions.trim_target(read(RESISTOR_DESIGN).target_r, TRIMMED.ratio)

    # code sweep at 27 C
    path = os.path.join(folder, "trim_codes.dat")
    sweep = read_table(path, 2)
    try:
        gms = reductions.code_sweep(sweep[:, 0], sweep[:, 1], CODES)
    except CartsError as error:
        raise CartsError(f"{path}: {error}") from None
    code = reductions.nearest_code(gms, target)
    step_min, step_max = reductions.code_steps(gms, target)

    # The deck compares gm in full precision and echo keeps six digits, so a code whose printed miss is as small
    # as the nearest one's, within that rounding, is taken as the deck's own choice of a tie.
    path = os.path.join(folder, "trim_choice.dat")
    chosen = chosen_code(path)
    if abs(abs(gms[chosen] - target) - abs(gms[code] - target)) > PRINTED * target:
        raise CartsError(f"{path}: the deck chose code {chosen}, but code {code} lies nearest {target * 1e6:.3f} uS")
    code = chosen

    # chosen code over temperature
    path = os.path.join(folder, "trim_temp.dat")
    temperatures, temperature_gms, currents = read_table(path, 3).T
    if tuple(temperatures) != TEMPERATURES:
        raise CartsError(f"{path}: the temperatures are {' '.join(f'{value:g}' for value in temperatures)} C, "
                         f"not {' '.join(f'{value:g}' for value in TEMPERATURES)} C")
    try:
        gm_27, _ = reductions.gm_deviation(temperatures, temperature_gms)
    except CartsError as error:
        raise CartsError(f"{path}: {error}") from None
    if abs(gm_27 - gms[code]) / target * 100 > AGREEMENT_PCT:
        raise CartsError(f"{path}: the gm at 27 C is {gm_27 * 1e6:.3f} uS, but the sweep gives code {code} "
                         f"{gms[code] * 1e6:.3f} uS")
    if not np.all(currents > 0):
        raise CartsError(f"{path}: a supply current is not positive")
    idd = max(currents[temperatures == temperature][0] for temperature in IDD_TEMPERATURES)

    return [
        f"code = {code}",
        f"gm_err_pct = {(gm_27 / target - 1) * 100:.3f}",
        f"gm_temp_pct = {reductions.worst_miss(temperature_gms, target):.3f}",
        f"step_min_pct = {step_min:.3f}",
        f"step_max_pct = {step_max:.3f}",
        f"idd_ua = {idd * 1e6:.3f}",
    ]


def main(arguments):
    return report("trim_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
