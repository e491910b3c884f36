import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .files import write_atomic
from .kit import KIT, kit_root, layout_rules, resistor, resistor_limits
from .model import CartsError, is_cell_name, runs, units

SCRIPT = Path(__file__).resolve().parent / "klayout" / "resistor_array.py"
KLAYOUT = "klayout"
RULES = ("grid", "Cnt_a", "Cnt_b", "Sal_b", "Sal_c", "EXTB_c", "V1_a", "V1_c1", "Vn_a", "Vn_c1")

def _on_grid(value, what, grid):
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6 or nanometres % grid:
        raise CartsError(f"layout: {what} {value} um is off the {grid} nm grid")
    return nanometres / 1000


def layout_data(design, kit=KIT):
    return array_data(design.name, design.tree, kit)


def array_data(name, tree, kit=KIT):
    """The design file of the array of a tree's units, which the resistor-array script draws.

    Each run of neighbouring units of one type and size is a part of the row, drawn from its own PCell with a dummy
    at each end.
    """
    if not is_cell_name(name):
        raise CartsError(f"layout: {name!r} is not a usable cell name")
    rules = layout_rules(RULES, kit)

    # each run on the kit's grid
    drawn = []
    for unit, placed in runs(tree):
        entry = resistor(unit.type.name)
        limits = resistor_limits(entry.pcell, kit)
        drawn.append({
            "device": entry.pcell,
            "w_um": _on_grid(unit.w, "W", rules["grid"]),
            "l_um": _on_grid(unit.l, "L", rules["grid"]),
            "bends": limits["b"],
            "ps_um": limits["ps"],
            "slots": [[each.bottom, each.top] for each in placed],
        })
    return {"name": name, "parts": drawn, "rules_nm": rules}


def _last_error(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "ERROR" in line or "Error" in line]
    return (errors or lines or ["no output"])[-1]


def run_script(script, gds, variables):
    """Run a KLayout Python script that writes one GDS, and put the GDS in place only when it is whole."""
    klayout = shutil.which(KLAYOUT)
    if klayout is None:
        raise CartsError(f"layout: {KLAYOUT} not found on PATH")
    library = kit_root() / "libs.tech" / "klayout"
    if not library.is_dir():
        raise CartsError(f"layout: {library} not found")

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(f".{gds.stem}.{os.getpid()}.gds")
    temporary.unlink(missing_ok=True)
    arguments = [klayout, "-zz", "-r", str(script)]
    for key, value in {**variables, "out": temporary}.items():
        arguments += ["-rd", f"{key}={value}"]

    # The kit's PCell library writes a preprocessed module to one fixed name in the temporary folder,
    # so concurrent KLayout runs clash there. Give each run a folder of its own.
    scratch = tempfile.TemporaryDirectory(prefix="carts-klayout-")
    try:
        result = subprocess.run(arguments, env={**os.environ, "KLAYOUT_PATH": str(library), "TMPDIR": scratch.name},
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise CartsError(f"layout: klayout failed ({result.returncode}): {_last_error(result.stderr + result.stdout)}")
        if not temporary.is_file() or temporary.stat().st_size == 0:
            raise CartsError(f"layout: klayout wrote no GDS for {gds.stem}")
        os.replace(temporary, gds)
    finally:
        temporary.unlink(missing_ok=True)
        scratch.cleanup()
    return gds


def build_gds(design, path=None):
    """Draw a design's array into path, with the array's design file in the layout folder beside its folder.

    The design file is put in place only with the GDS, so that a design that cannot be drawn leaves neither.
    """
    data = layout_data(design)
    gds = Path(path) if path else Path("build/gds") / f"{design.name}.gds"
    design_file = gds.parent.parent / "layout" / f"{design.name}.json"
    pending = design_file.with_name(f".{design.name}.{os.getpid()}.json")
    write_atomic(str(pending), json.dumps(data, indent=1) + "\n")
    try:
        run_script(SCRIPT, gds, {"design": pending})
        os.replace(pending, design_file)
    finally:
        pending.unlink(missing_ok=True)
    return gds


def build_block(script, gds, resistor):
    """Draw a block whose script places the resistor array of the design file that carts build wrote."""
    for path in (script, resistor):
        if not Path(path).is_file():
            raise CartsError(f"layout: {path} not found")
    return run_script(script, gds, {"resistor_design": resistor})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m carts.layout SCRIPT OUTPUT.gds RESISTOR.json", file=sys.stderr)
        return 2
    try:
        gds = build_block(*argv)
    except CartsError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
