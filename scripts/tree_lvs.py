import argparse
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from carts import bruteforce, layout, lvs_klayout, netlist
from carts.design import drawn_type
from carts.files import write_atomic
from carts.model import CartsError, Design, Unit, flattened, format_tree

# a unit of the width and length of carts_rzt
UNIT = Unit(drawn_type("rppd"), 0.545, 1.435)


def distinct_trees(leaves):
    """Each tree of exactly leaves units that the brute force enumerates, once, as the sizer would write it."""
    found = {}
    for tree in bruteforce.shapes(leaves, UNIT):
        found.setdefault(format_tree(flattened(tree)), flattened(tree))
    return list(found.values())


def check(tree, name, folder):
    """Draw a tree and compare its GDS with its CDL in the kit's KLayout LVS deck."""
    design = Design(name, tree, 1000.0, 0.0)
    cdl = Path(folder) / "spice" / f"{name}.cdl"
    write_atomic(str(cdl), netlist.cdl(design))
    gds = layout.build_gds(design, Path(folder) / "gds" / f"{name}.gds")
    result = lvs_klayout.run(gds, cdl, name, Path(folder) / "checks" / "lvs_klayout")
    return result["match"], result["detail"]


def check_all(trees, folder, workers):
    """The verdict of each tree, as (text, match, detail), in the order given."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(check, tree, f"tree_{index}", folder) for index, tree in enumerate(trees, 1)]
        verdicts = []
        for tree, job in zip(trees, jobs):
            try:
                match, detail = job.result()
            except CartsError as error:
                match, detail = False, str(error)
            verdicts.append((format_tree(tree), match, detail))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scripts.tree_lvs",
                                     description="Draws every tree of a unit count and runs the kit's LVS on each.")
    parser.add_argument("units", type=int, help="units in each tree")
    parser.add_argument("--workers", type=int, default=2, help="trees drawn and compared side by side (default 2)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        trees = distinct_trees(arguments.units)
    except CartsError as error:
        print(f"tree_lvs: {error}", file=sys.stderr)
        return 2

    # draw and compare in a scratch folder
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="carts-trees-") as folder:
        verdicts = check_all(trees, folder, arguments.workers)
    for text, match, detail in verdicts:
        print(f"{'match' if match else 'MISMATCH'}  {text}  {detail}")
    matched = sum(match for _, match, _ in verdicts)
    print(f"{matched} of {len(verdicts)} trees of {arguments.units} units match, "
          f"{time.monotonic() - start:.0f} s on {arguments.workers} workers")
    return 0 if matched == len(verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
