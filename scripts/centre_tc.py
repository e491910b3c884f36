import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from carts import design, netlist, spice
from carts.files import read_toml, write_atomic
from carts.kit import KIT, resistor, resistor_limits
from carts.model import CartsError, Design, Unit, units, value_in_units
from scripts.corner_tc import CORNERS, measure

LIMITS = "signoff/carts_var.limits.toml"
WORKERS = 2


@dataclass(frozen=True, slots=True)
class Band:
    low: float
    high: float

    def holds(self, value):
        return self.low <= value <= self.high


@dataclass(frozen=True, slots=True)
class Result:
    length: float
    value: float
    tcs: dict

    @property
    def middle(self):
        return (self.tcs["bcs"] + self.tcs["wcs"]) / 2

    @property
    def spread(self):
        return self.tcs["wcs"] - self.tcs["bcs"]


def grid_root(function, low, high):
    """The whole step in [low, high] at which a monotone function lies nearest zero, found by bisection.

    A bracket whose ends have the same sign holds no root, and the search fails rather than return an end.
    """
    if not low < high:
        raise CartsError(f"the bracket {low} to {high} is empty")
    at_low, at_high = function(low), function(high)
    for step, value in ((low, at_low), (high, at_high)):
        if not math.isfinite(value):
            raise CartsError(f"the function is {value} at step {step}")
        if value == 0:
            return step
    if (at_low > 0) == (at_high > 0):
        raise CartsError(f"no root between steps {low} and {high}, "
                         f"the function is {at_low:+.4g} and {at_high:+.4g} there")

    # halve the bracket to neighbouring steps
    while high - low > 1:
        middle = (low + high) // 2
        value = function(middle)
        if not math.isfinite(value):
            raise CartsError(f"the function is {value} at step {middle}")
        if value == 0:
            return middle
        if (value > 0) == (at_low > 0):
            low, at_low = middle, value
        else:
            high, at_high = middle, value
    return low if abs(at_low) <= abs(at_high) else high


def with_length(tree, length):
    if isinstance(tree, Unit):
        return Unit(tree.type, tree.w, length)
    return type(tree)(tuple(with_length(part, length) for part in tree.parts))


def bands(cell, path):
    """The typical and stretch rows of a cell's signed TC in the locked specification."""
    rows = [row for row in read_toml(path).get("spec", [])
            if isinstance(row, dict) and row.get("cell") == cell and str(row.get("figure", "")).endswith(".tc_ppm")]
    typical = [row for row in rows if row.get("corners") == ["tt"] and not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    if len(typical) != 1 or len(stretch) != 1:
        raise CartsError(f"{path} holds {len(typical)} typical and {len(stretch)} stretch TC rows "
                         f"of {cell}, not one of each")
    try:
        return tuple(Band(float(row["min"]), float(row["max"])) for row in (typical[0], stretch[0]))
    except (KeyError, TypeError, ValueError):
        raise CartsError(f"a TC row of {cell} in {path} lacks a numeric min or max") from None


class Study:
    def __init__(self, cell, folder):
        self.design = design.read(f"designs/{cell}.toml")
        kinds = {(unit.type.name, unit.w, unit.l) for unit in units(self.design.tree)}
        if len(kinds) != 1:
            raise CartsError(f"{cell} holds more than one type or unit size")
        (self.type_name, self.width, self.length), = kinds
        limits = resistor_limits(resistor(self.type_name).pcell)
        self.grid = limits["w_grid"]
        self.shortest = limits["l_min"]
        self.longest = limits["l_max"]
        self.folder = Path(folder) / cell
        self.results = {}

    def steps(self, length):
        return round(length / self.grid)

    def length_of(self, step):
        return round(step * self.grid, 9)

    def netlist(self, step):
        length = self.length_of(step)
        changed = Design(self.design.name, with_length(self.design.tree, length), self.design.target_r,
                         self.design.target_tc)
        path = self.folder / f"l_{length:.3f}" / f"{self.design.name}.spice"
        write_atomic(str(path), netlist.spice(changed, generator="scripts.centre_tc"))
        return path

    def run(self, step, corners):
        """The value at 27 C and TC of the string at the given corners, each corner simulated once."""
        known = self.results.setdefault(step, {})
        wanted = [corner for corner in corners if corner not in known]
        if wanted:
            path = self.netlist(step)
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                figures = pool.map(lambda corner: measure(self.design.name, path, corner, path.parent), wanted)
                known.update(zip(wanted, figures))
        return {corner: known[corner] for corner in corners}

    def middle_error(self, step):
        figures = self.run(step, ("bcs", "wcs"))
        return (figures["bcs"][1] + figures["wcs"][1]) / 2 - self.design.target_tc

    def centre(self):
        pinned = self.steps(self.length)
        low = max(self.steps(self.length / 2), math.ceil(self.shortest / self.grid - 1e-9))
        high = min(self.steps(self.length * 2), math.floor(self.longest / self.grid + 1e-9))
        try:
            return grid_root(self.middle_error, low, high), pinned
        except CartsError as error:
            raise CartsError(f"{self.design.name}, L {self.length_of(low):g} to {self.length_of(high):g} um: "
                             f"{error}") from None

    def result(self, step):
        figures = self.run(step, CORNERS)
        return Result(self.length_of(step), figures["typ"][0], {corner: figures[corner][1] for corner in CORNERS})

    def units_for_target(self, result):
        """The units of a series string at the result's length that come nearest the target, and its value."""
        unit = result.value / float(value_in_units(self.design.tree))
        count = max(1, round(self.design.target_r / unit))
        return count, count * unit


def report(study, rows, typical, stretch):
    target_r, target_tc = study.design.target_r, study.design.target_tc
    print(f"{study.design.name}, {study.type_name} W {study.width:g} um, target {target_r:g} ohm "
          f"at {target_tc:+g} ppm/C, typical row {typical.low:g} to {typical.high:g}, "
          f"stretch row {stretch.low:g} to {stretch.high:g}")
    print(f"{'length':<8} {'L um':>7} {'R typ ohm':>10} {'error %':>8} "
          + " ".join(f"{'TC ' + corner:>8}" for corner in CORNERS)
          + f" {'middle':>8} {'spread':>7} {'typical':>8} {'stretch':>8}")
    for label, result in rows:
        error = 100 * (result.value / target_r - 1)
        held = "yes" if typical.holds(result.tcs["typ"]) else "no"
        stretched = "yes" if all(stretch.holds(tc) for tc in result.tcs.values()) else "no"
        print(f"{label:<8} {result.length:>7.3f} {result.value:>10.1f} {error:>+8.2f} "
              + " ".join(f"{result.tcs[corner]:>+8.1f}" for corner in CORNERS)
              + f" {result.middle:>+8.1f} {result.spread:>7.1f} {held:>8} {stretched:>8}")
    count, value = study.units_for_target(rows[-1][1])
    print(f"A series string of {count} units at L {rows[-1][1].length:.3f} um would read {value:.1f} ohm "
          f"({100 * (value / target_r - 1):+.2f} %).")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scripts.centre_tc",
                                     description="Finds the unit length that centres a design's TC over the res "
                                                 "corners bcs and wcs.")
    parser.add_argument("cells", nargs="+", help="cells whose design file designs/CELL.toml holds")
    parser.add_argument("--limits", default=LIMITS, help=f"locked specification (default {LIMITS})")
    parser.add_argument("--folder", default="build/centre_tc", help="run folders (default build/centre_tc)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        with spice.kit_environment(KIT):
            for index, cell in enumerate(arguments.cells):
                typical, stretch = bands(cell, arguments.limits)
                study = Study(cell, arguments.folder)
                centred, pinned = study.centre()
                rows = [("pinned", study.result(pinned)), ("centred", study.result(centred))]
                if index:
                    print()
                report(study, rows, typical, stretch)
    except CartsError as error:
        print(f"centre_tc: {error}", file=sys.stderr)
        return 2
    print("TC in ppm/C, end-point from -40 to 125 C, middle of bcs and wcs, spread is wcs less bcs, "
          "R and its error at typ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
