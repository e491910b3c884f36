import os
import sys

from carts.model import CartsError
from carts.tc import end_point_tc


def read_sweep(path):
    temperatures, values = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2:
                raise CartsError(f"{path}:{number}: expected temperature and resistance, got {line.strip()!r}")
            temperatures.append(float(words[0]))
            values.append(float(words[1]))
    return temperatures, values


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tc.dat")
    try:
        temperatures, values = read_sweep(path)
        if temperatures[0] > -40 or temperatures[-1] < 125:
            raise CartsError(f"{path}: the sweep runs from {temperatures[0]} to {temperatures[-1]} C, not -40 to 125 C")
        tc = end_point_tc(temperatures, values)
    except (OSError, ValueError, IndexError, CartsError) as error:
        print(f"tc_post: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc:.3f}")
    print(f"tc_abs_ppm = {abs(tc):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
