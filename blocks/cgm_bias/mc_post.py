import os
import sys

from carts.design import read
from carts.model import CartsError
from carts.results import read_waveform, report, signoff_run

from . import reductions


def figures(arguments):
    if len(arguments) != 2:
        raise CartsError("expected two arguments, the design file and the typical gm file")
    folder, temperature = signoff_run()
    hand = reductions.hand_current(temperature, read(arguments[0]).target_r)
    typical = reductions.read_typical(arguments[1], temperature) * 1e-6
    times, vin, current = read_waveform(os.path.join(folder, "mc.dat"), 3)
    ok, gm, deviation = reductions.mc_sample(times, vin, current, hand, typical)

    # A dead sample prints 0 rather than nothing, because a sample without the figure fails the whole row.
    return [f"mc_ok = {int(ok)}", f"gm_us = {gm * 1e6:.3f}", f"gm_dev_typ_pct = {deviation:.3f}"]


def main(arguments):
    return report("mc_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
