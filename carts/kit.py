import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .model import CartsError

KIT = "ihp-sg13g2"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
DRC_RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS = "libs.tech/ngspice/models"


@dataclass(frozen=True, slots=True)
class KitResistor:
    model: str
    pcell: str


RESISTORS = {
    "rppd": KitResistor(model="rppd", pcell="rppd"),
    "rsil": KitResistor(model="rsil", pcell="rsil"),
    "rhigh": KitResistor(model="rhigh", pcell="rhigh"),
}
RESISTOR_CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}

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


def resistor(type_name):
    if type_name not in RESISTORS:
        raise CartsError(f"unknown resistor type {type_name!r}, known are {', '.join(RESISTORS)}")
    return RESISTORS[type_name]


def resistor_corner(corner):
    if corner not in RESISTOR_CORNERS:
        raise CartsError(f"unknown corner {corner!r}, known are {', '.join(RESISTOR_CORNERS)}")
    return RESISTOR_CORNERS[corner]


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise CartsError(f"kit: missing file {path}")
    return path


def si_value(text):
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


def _json_table(relative, key, kit):
    path = kit_file(relative, kit)
    try:
        table = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CartsError(f"kit: cannot read {key} from {path}: {error}") from None
    if not isinstance(table, dict):
        raise CartsError(f"kit: {key} in {path} is not a table")
    return table


def tech_params(kit=KIT):
    return _json_table(TECH_FILE, "techParams", kit)


def _tech_value(params, key, scale):
    if key not in params:
        raise CartsError(f"kit: {key} is missing from the PCell tech parameters")
    return si_value(params[key]) * scale


def resistor_limits(pcell, kit=KIT):
    """Least and largest W and L, the drawing grid and the default PCell bend count and poly spacing, in um."""
    params = tech_params(kit)
    limits = {
        "w_min": _tech_value(params, f"{pcell}_minW", 1e6),
        "l_min": _tech_value(params, f"{pcell}_minL", 1e6),
        "w_max": _tech_value(params, f"{pcell}_maxW", 1e6),
        "l_max": _tech_value(params, f"{pcell}_maxL", 1e6),
        "w_grid": _tech_value(params, "grid", 1.0),
        "b": int(_tech_value(params, f"{pcell}_defB", 1.0)),
        "ps": _tech_value(params, f"{pcell}_defPS", 1e6),
    }
    if min(limits["w_min"], limits["l_min"], limits["w_grid"]) <= 0:
        raise CartsError(f"kit: {pcell} has a non-positive minimum size or grid")
    return {key: round(value, 9) if key != "b" else value for key, value in limits.items()}


def _rule_values(params, keys, source, scale=1e3, what="a length in um on the nm grid"):
    rules = {}
    for key in keys:
        if key not in params:
            raise CartsError(f"kit: {key} is missing from the {source}")
        value = si_value(params[key]) * scale
        if isinstance(params[key], str) or value < 0 or abs(value - round(value)) > 1e-6:
            raise CartsError(f"kit: {key} = {params[key]!r} is not {what}")
        rules[key] = int(round(value))
    return rules


def layout_rules(keys, kit=KIT):
    """Rule values in nm from the PCell tech parameters, which give rule lengths as plain numbers in um."""
    return _rule_values(tech_params(kit), keys, "PCell tech parameters")


def layout_areas(keys, kit=KIT):
    """Area rules in nm2 from the PCell tech parameters, which give them as plain numbers in um2."""
    return _rule_values(tech_params(kit), keys, "PCell tech parameters", 1e6, "an area in um2 in whole nm2")


def drc_rules(keys, kit=KIT):
    """Rule values in nm from the table that the kit's KLayout DRC deck reads its limits from."""
    return _rule_values(_json_table(DRC_RULES_FILE, "drc_rules", kit), keys, "DRC deck's rule table")


def micron(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) <= 1e-6


def round_to_grid(value, grid):
    return round(round(value / grid) * grid, 9)
