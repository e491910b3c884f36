import math
import os
import sys

from carts.design import read
from carts.model import CartsError


def main(arguments):
    if len(arguments) != 1:
        print("value_post: expected one argument, the design file", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("value_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    path = os.path.join(folder, "value.dat")
    try:
        target = read(arguments[0]).target_r
        with open(path) as stream:
            words = stream.read().split()
        if len(words) != 1:
            raise CartsError(f"{path}: expected one resistance, got {len(words)} words")
        resistance = float(words[0])
        if not math.isfinite(resistance):
            raise CartsError(f"{path}: the resistance {words[0]} is not finite")
    except (OSError, ValueError, CartsError) as error:
        print(f"value_post: {error}", file=sys.stderr)
        return 1
    print(f"r_err_pct = {abs(resistance / target - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
