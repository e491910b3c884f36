import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, read_waveform, report, signoff_run

from . import reductions
from .block import TRIMMED

CODES = (0, 2 ** len(TRIMMED.trim.segments) - 1)


def code_t95(folder, temperature, design, code):
    """The start-up time in s of one code, judged against VT ln 8 / R with R the resistance of that code and its
    switches neglected."""
    hand = reductions.hand_current(temperature, reductions.trim_resistance(code, design, TRIMMED.trim))
    operating_point = read_number(os.path.join(folder, f"startup_op_code{code}.dat"))
    times, currents = read_waveform(os.path.join(folder, f"startup_code{code}.dat"), 2)
    return reductions.t95(times, currents, operating_point, hand)


def figures(arguments):
    if len(arguments) != 1:
        raise CartsError("expected one argument, the design file")
    folder, temperature = signoff_run()
    design = read(arguments[0])
    times = {code: code_t95(folder, temperature, design, code) for code in CODES}

    # Codes 0 and 63 lie far from the carts_rzt target, so each is judged against a hand value of its own. A code
    # that never starts prints the transient's length, so that the row fails.
    lines = [f"t95_us = {max(times.values()) * 1e6:.4f}"]
    lines += [f"t95_code{code}_us = {times[code] * 1e6:.4f}" for code in CODES]
    return lines


def main(arguments):
    return report("startup_trim_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
