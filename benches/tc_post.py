import os
import sys

from carts.model import CartsError
from carts.results import read_waveform, signoff_folder
from carts.tc import T_MAX, T_MIN, end_point_tc


def main():
    try:
        path = os.path.join(signoff_folder(), "tc.dat")
        temperatures, values = read_waveform(path, 2)

        # refuse a wider sweep as well as a narrower one, because the end-point TC is defined from -40 to 125 C
        if temperatures[0] != T_MIN or temperatures[-1] != T_MAX:
            raise CartsError(f"{path}: the sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                             f"not {T_MIN:g} to {T_MAX:g} C")
        tc = end_point_tc(temperatures, values)
    except (OSError, ValueError, CartsError) as error:
        print(f"tc_post: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc:.3f}")
    print(f"tc_abs_ppm = {abs(tc):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
