import os
import sys

from carts.model import CartsError
from carts.results import read_table, report, signoff_run

from . import reductions


def figures(arguments):
    if arguments:
        raise CartsError("expected no argument")
    folder, _ = signoff_run()
    table = read_table(os.path.join(folder, "gm.dat"), 2)
    gm, deviation = reductions.gm_deviation(table[:, 0], table[:, 1])
    return [f"gm_us = {gm * 1e6:.3f}", f"gm_dev_pct = {deviation:.3f}"]


def main(arguments):
    return report("gm_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
