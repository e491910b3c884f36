import json
import math
import os
import re
from pathlib import Path

from .model import CartsError

KIT = "ihp-sg13g2"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)\s*")


def kit_root(kit=KIT):
    if kit != KIT:
        raise CartsError(f"kit: unknown kit {kit!r}, only {KIT} is supported")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CartsError("kit: PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise CartsError(f"kit: {root} does not exist")
    return root


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise CartsError(f"kit: missing file {path}")
    return path


def si_value(text):
    """Reads a kit number such as '0.50u' or 0.005 in SI units."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    else:
        match = _NUMBER.fullmatch(str(text))
        if not match:
            raise CartsError(f"kit: cannot read the number {text!r}")
        value = float(match.group(1)) * _SCALE[match.group(2)]
    if not math.isfinite(value):
        raise CartsError(f"kit: the number {text!r} is not finite")
    return value


def tech_params(kit=KIT):
    path = kit_file(TECH_FILE, kit)
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CartsError(f"kit: cannot read techParams from {path}: {error}") from None
    if not isinstance(params, dict):
        raise CartsError(f"kit: techParams in {path} is not a table")
    return params


def resistor_limits(pcell, kit=KIT):
    """Minimum W and L, the drawing grid and the default PCell bend count and poly spacing, in um."""
    params = tech_params(kit)

    def read(key, scale):
        if key not in params:
            raise CartsError(f"kit: {key} is missing from the PCell tech parameters")
        return si_value(params[key]) * scale

    limits = {
        "w_min": read(f"{pcell}_minW", 1e6),
        "l_min": read(f"{pcell}_minL", 1e6),
        "w_grid": read("grid", 1.0),
        "b": int(read(f"{pcell}_defB", 1.0)),
        "ps": read(f"{pcell}_defPS", 1e6),
    }
    if min(limits["w_min"], limits["l_min"], limits["w_grid"]) <= 0:
        raise CartsError(f"kit: {pcell} has a non-positive minimum size or grid")
    return {key: round(value, 9) if key != "b" else value for key, value in limits.items()}


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) <= 1e-6


def snap(value, grid):
    return round(round(value / grid) * grid, 9)
