import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, report, signoff_folder


def figures(arguments):
    if len(arguments) != 1:
        raise CartsError("expected one argument, the design file")
    target = read(arguments[0]).target_r
    resistance = read_number(os.path.join(signoff_folder(), "value.dat"))
    return [f"r_err_pct = {abs(resistance / target - 1) * 100:.4f}"]


def main(arguments):
    return report("value_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
