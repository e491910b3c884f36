import os
import sys

from carts.model import CartsError
from carts.results import read_waveform, report, signoff_folder
from carts.tc import T_MAX, T_MIN, end_point_tc


def figures():
    path = os.path.join(signoff_folder(), "tc.dat")
    temperatures, values = read_waveform(path, 2)

    # Refuse a wider sweep as well as a narrower one, because the end-point TC is defined from -40 to 125 C.
    if temperatures[0] != T_MIN or temperatures[-1] != T_MAX:
        raise CartsError(f"{path}: the sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                         f"not {T_MIN:g} to {T_MAX:g} C")
    tc = end_point_tc(temperatures, values)
    return [f"tc_ppm = {tc:.3f}", f"tc_abs_ppm = {abs(tc):.3f}"]


def main():
    return report("tc_post", figures)


if __name__ == "__main__":
    sys.exit(main())
