import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from carts import spice
from carts.kit import KIT, RESISTOR_CORNERS
from carts.model import CartsError
from carts.tc import T_REF, end_point_tc, value_at

CORNERS = tuple(RESISTOR_CORNERS)


def sweep(cell, netlist, corner, folder, label="corner_tc"):
    """Temperatures in C and the resistance in ohm of a cell's netlist at one res corner."""
    deck = spice.corner_deck(cell, netlist, corner)
    temperatures, (values,) = spice.resistance_sweep(deck, Path(folder) / cell / corner, f"{cell}_{corner}", KIT,
                                                     ["a"], label)
    return temperatures, values


def measure(cell, netlist, corner, folder):
    """The resistance at 27 C and the end-point TC in ppm/C of a cell's netlist at one res corner."""
    temperatures, values = sweep(cell, netlist, corner, folder)
    return value_at(temperatures, values, T_REF), end_point_tc(temperatures, values)


def every_corner(cells, task, workers):
    """task(cell, netlist, corner) for each cell's extracted netlist at every res corner, keyed by (cell, corner)."""
    missing = [cell for cell in cells if not Path(f"build/extracted/{cell}.spice").is_file()]
    if missing:
        raise CartsError(f"build/extracted/{missing[0]}.spice not found, run signoff extract first")
    jobs = [(cell, corner) for cell in cells for corner in CORNERS]
    with spice.kit_environment(KIT), ThreadPoolExecutor(max_workers=workers) as pool:
        results = pool.map(lambda job: task(job[0], f"build/extracted/{job[0]}.spice", job[1]), jobs)
        return dict(zip(jobs, results))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scripts.corner_tc",
                                     description="Prints the value and TC of extracted resistor cells at the res corners.")
    parser.add_argument("cells", nargs="+", help="cells whose netlist build/extracted/CELL.spice holds")
    parser.add_argument("--folder", default="build/corner_tc", help="run folders (default build/corner_tc)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs side by side (default 2)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    # every cell at every res corner
    try:
        figures = every_corner(arguments.cells, lambda cell, netlist, corner: measure(cell, netlist, corner,
                                                                                        arguments.folder),
                               arguments.workers)
    except CartsError as error:
        print(f"corner_tc: {error}", file=sys.stderr)
        return 2

    # one row per cell
    print(f"{'cell':<16} {'R(27 C) ohm':>12} " + " ".join(f"{'TC ' + corner:>10}" for corner in CORNERS)
          + f" {'spread':>8}")
    for cell in arguments.cells:
        tcs = [figures[cell, corner][1] for corner in CORNERS]
        print(f"{cell:<16} {figures[cell, CORNERS[0]][0]:>12.1f} "
              + " ".join(f"{tc:>+10.1f}" for tc in tcs) + f" {max(tcs) - min(tcs):>8.1f}")
    print("TC in ppm/C, end-point from -40 to 125 C, R at the first corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
