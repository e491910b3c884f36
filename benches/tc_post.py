import math
import os
import sys

from carts.model import CartsError
from carts.tc import end_point_tc


def read_sweep(path):
    temperatures, values = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise CartsError(f"{path}:{number}: expected temperature and resistance, got {line.strip()!r}")
            temperature, value = float(words[0]), float(words[1])
            if not math.isfinite(temperature) or not math.isfinite(value):
                raise CartsError(f"{path}:{number}: {line.strip()!r} is not two finite numbers")
            temperatures.append(temperature)
            values.append(value)
    if not temperatures:
        raise CartsError(f"{path}: no sweep")
    return temperatures, values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tc_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    path = os.path.join(folder, "tc.dat")
    try:
        temperatures, values = read_sweep(path)

        # refuse a wider sweep as well as a narrower one, because the end-point TC is defined from -40 to 125 C
        if min(temperatures) != -40 or max(temperatures) != 125:
            raise CartsError(f"{path}: the sweep runs from {min(temperatures)} to {max(temperatures)} C, not -40 to 125 C")
        tc = end_point_tc(temperatures, values)
    except (OSError, ValueError, CartsError) as error:
        print(f"tc_post: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc:.3f}")
    print(f"tc_abs_ppm = {abs(tc):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
