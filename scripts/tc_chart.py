import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from carts.model import CartsError
from carts.tc import T_REF, value_at
from scripts.corner_tc import CORNERS, every_corner, sweep

COLUMNS = 2
PANEL_INCHES = (5.0, 3.4)
DPI = 100
COLOURS = {"typ": "black", "bcs": "tab:blue", "wcs": "tab:red"}


def normalised(temperatures, values):
    reference = value_at(temperatures, values, T_REF)
    if not reference > 0:
        raise CartsError(f"the resistance at {T_REF:g} C is {reference:g} ohm, not positive")
    return [value / reference for value in values]


def end_point_slope(temperatures, ratios):
    """The end-point TC in ppm/C of a curve already divided by its value at T_REF."""
    return 1e6 * (ratios[-1] - ratios[0]) / (temperatures[-1] - temperatures[0])


def curves(cells, folder, workers):
    """Each cell's normalised curve at each res corner, keyed by (cell, corner)."""
    swept = every_corner(cells, lambda cell, netlist, corner: sweep(cell, netlist, corner, folder, "tc_chart"),
                         workers)
    return {job: (temperatures, normalised(temperatures, [float(value) for value in values]))
            for job, (temperatures, values) in swept.items()}


def draw(cells, figures, out):
    rows = math.ceil(len(cells) / COLUMNS)
    columns = min(COLUMNS, len(cells))
    size = (PANEL_INCHES[0] * columns, PANEL_INCHES[1] * rows)
    figure, axes = pyplot.subplots(rows, columns, figsize=size, dpi=DPI, squeeze=False)

    # one panel per cell
    for index, cell in enumerate(cells):
        panel = axes[index // columns][index % columns]
        for corner in CORNERS:
            temperatures, ratios = figures[cell, corner]
            label = f"{corner}, {end_point_slope(temperatures, ratios):+.1f} ppm/C"
            panel.plot(temperatures, ratios, color=COLOURS[corner], linewidth=1.2, label=label)
        panel.set_title(cell, fontsize=10)
        panel.set_xlabel("T (C)", fontsize=9)
        panel.set_ylabel(f"R(T) / R({T_REF:g} C)", fontsize=9)
        panel.ticklabel_format(axis="y", useOffset=False)
        panel.tick_params(labelsize=8)
        panel.grid(True, linewidth=0.4, alpha=0.5)
        panel.legend(fontsize=8, loc="best")

    # empty panels
    for index in range(len(cells), rows * columns):
        axes[index // columns][index % columns].set_axis_off()

    # written under a temporary name
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    try:
        # Drop the PNG's Software field, because it names the matplotlib version and would change the file with it.
        figure.savefig(temporary, format="png", dpi=DPI, metadata={"Software": None})
        temporary.replace(out)
    finally:
        pyplot.close(figure)
        temporary.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scripts.tc_chart",
                                     description="Draws R(T) / R(27 C) of extracted resistor cells at the res corners.")
    parser.add_argument("cells", nargs="+", help="cells whose netlist build/extracted/CELL.spice holds")
    parser.add_argument("--out", default="doc/tc_chart.png", help="picture to write (default doc/tc_chart.png)")
    parser.add_argument("--folder", default="build/tc_chart", help="run folders (default build/tc_chart)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs side by side (default 2)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    # Draw in the default style, so that a matplotlibrc of the user cannot change the picture.
    try:
        figures = curves(arguments.cells, arguments.folder, arguments.workers)
        with pyplot.style.context("default"):
            draw(arguments.cells, figures, arguments.out)
    except CartsError as error:
        print(f"tc_chart: {error}", file=sys.stderr)
        return 2

    # end-point TC of each curve
    print(f"{'cell':<16} " + " ".join(f"{'TC ' + corner:>10}" for corner in CORNERS))
    for cell in arguments.cells:
        print(f"{cell:<16} " + " ".join(f"{end_point_slope(*figures[cell, corner]):>+10.1f}" for corner in CORNERS))
    print(f"TC in ppm/C, end-point from -40 to 125 C, drawn into {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
