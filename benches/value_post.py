import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_number, signoff_folder


def main(arguments):
    try:
        if len(arguments) != 1:
            raise CartsError("expected one argument, the design file")
        target = read(arguments[0]).target_r
        resistance = read_number(os.path.join(signoff_folder(), "value.dat"))
    except (OSError, ValueError, CartsError) as error:
        print(f"value_post: {error}", file=sys.stderr)
        return 1
    print(f"r_err_pct = {abs(resistance / target - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
