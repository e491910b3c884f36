import os
import sys

from carts.model import CartsError
from carts.results import read_table, signoff_run

from . import reductions


def main(arguments):
    try:
        if arguments:
            raise CartsError("expected no argument")
        folder, _ = signoff_run()
        table = read_table(os.path.join(folder, "gm.dat"), 2)
        gm, deviation = reductions.gm_deviation(table[:, 0], table[:, 1])
    except (OSError, ValueError, CartsError) as error:
        print(f"gm_post: {error}", file=sys.stderr)
        return 1
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"gm_dev_pct = {deviation:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
