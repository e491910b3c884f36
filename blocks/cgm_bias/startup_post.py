import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, read_waveform, report, signoff_run

from . import reductions


def figures(arguments):
    if len(arguments) != 1:
        raise CartsError("expected one argument, the design file")
    folder, temperature = signoff_run()
    hand = reductions.hand_current(temperature, read(arguments[0]).target_r)
    operating_point = read_number(os.path.join(folder, "startup_op.dat"))
    times, currents = read_waveform(os.path.join(folder, "startup.dat"), 2)

    # A reference that never starts prints the transient's length and exits 0, so that its row fails.
    return [f"t95_us = {reductions.t95(times, currents, operating_point, hand) * 1e6:.4f}"]


def main(arguments):
    return report("startup_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
