import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .files import write_atomic
from .kit import KIT, kit_root, layout_rules, resistor_limits
from .model import CartsError, series_groups, units

SCRIPT = Path(__file__).resolve().parent / "klayout" / "resistor_array.py"
KLAYOUT = "klayout"
RULES = ("grid", "Cnt_a", "Cnt_b", "Sal_b", "Sal_c", "EXTB_c")

_CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _on_grid(value, what, grid):
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6 or nanometres % grid:
        raise CartsError(f"layout: {what} {value} um is off the {grid} nm grid")
    return nanometres / 1000


def layout_data(design, kit=KIT):
    if not _CELL_NAME.match(design.name):
        raise CartsError(f"layout: {design.name!r} is not a usable cell name")
    groups = series_groups(design.tree)
    every = units(design.tree)
    first = every[0]
    if any(unit != first for unit in every):
        raise CartsError("layout: every unit of a design must share one type and one size")
    if first.type.name != "rppd":
        raise CartsError(f"layout: no array layout for device {first.type.name}, only rppd")
    limits = resistor_limits(first.type.name, kit)
    rules = layout_rules(RULES, kit)
    return {
        "name": design.name,
        "device": first.type.name,
        "w_um": _on_grid(first.w, "W", rules["grid"]),
        "l_um": _on_grid(first.l, "L", rules["grid"]),
        "bends": limits["b"],
        "ps_um": limits["ps"],
        "groups": groups,
        "rules_nm": rules,
    }


def _last_error(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "ERROR" in line or "Error" in line]
    return (errors or lines or ["no output"])[-1]


def build_gds(design, path=None):
    data = layout_data(design)
    gds = Path(path) if path else Path("build/gds") / f"{design.name}.gds"
    design_file = Path("build/layout") / f"{design.name}.json"
    write_atomic(str(design_file), json.dumps(data, indent=1) + "\n")

    # tools
    klayout = shutil.which(KLAYOUT)
    if klayout is None:
        raise CartsError(f"layout: {KLAYOUT} not found on PATH")
    library = kit_root() / "libs.tech" / "klayout"
    if not library.is_dir():
        raise CartsError(f"layout: {library} not found")

    # klayout into a temporary GDS
    gds.parent.mkdir(parents=True, exist_ok=True)
    temporary = gds.with_name(f".{gds.stem}.{os.getpid()}.gds")
    temporary.unlink(missing_ok=True)
    # The kit's PCell library writes a preprocessed module to one fixed name in the temporary folder,
    # so concurrent KLayout runs clash there. Give each run a folder of its own.
    scratch = tempfile.TemporaryDirectory(prefix="carts-klayout-")
    try:
        result = subprocess.run(
            [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"design={design_file}", "-rd", f"out={temporary}"],
            env={**os.environ, "KLAYOUT_PATH": str(library), "TMPDIR": scratch.name},
            capture_output=True, text=True)
        if result.returncode != 0:
            raise CartsError(f"layout: klayout failed ({result.returncode}): {_last_error(result.stderr + result.stdout)}")
        if not temporary.is_file() or temporary.stat().st_size == 0:
            raise CartsError(f"layout: klayout wrote no GDS for {design.name}")
        os.replace(temporary, gds)
    finally:
        temporary.unlink(missing_ok=True)
        scratch.cleanup()
    return gds
