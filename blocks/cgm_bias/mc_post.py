import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_waveform, signoff_run

from . import reductions


def main(arguments):
    try:
        if len(arguments) != 2:
            raise CartsError("expected two arguments, the design file and the typical gm file")
        folder, temperature = signoff_run()
        hand = reductions.hand_current(temperature, read(arguments[0]).target_r)
        typical = reductions.read_typical(arguments[1], temperature) * 1e-6
        times, vin, current = read_waveform(os.path.join(folder, "mc.dat"), 3)
        ok, gm, deviation = reductions.mc_sample(times, vin, current, hand, typical)
    except (OSError, ValueError, CartsError) as error:
        print(f"mc_post: {error}", file=sys.stderr)
        return 1

    # A dead sample prints 0 rather than nothing, because a sample without the figure fails the whole row.
    print(f"mc_ok = {int(ok)}")
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"gm_dev_typ_pct = {deviation:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
