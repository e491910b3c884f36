import tomllib

from . import balance
from .files import write_atomic
from .kit import KIT, kit_root, micron, on_grid, resistor, resistor_limits
from .model import (CartsError, Design, ResistorType, Series, Unit, format_tree, is_cell_name, number, parse_tree,
                    units)

FIELDS = ("name", "kit", "type", "target_r_ohm", "target_tc_ppm", "w_um", "l_um", "tree")
COMMON = ("name", "kit", "target_r_ohm", "target_tc_ppm")
PART_FIELDS = ("type", "w_um", "l_um", "tree")


def check_kit(kit):
    kit_root(kit)


def _keys(where, table, expected):
    missing = [key for key in expected if key not in table]
    if missing:
        raise CartsError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(expected))
    if unknown:
        raise CartsError(f"{where}: unknown key {unknown[0]}")


def _part(where, table, resistor_type=None):
    """The tree of one part of a design file, one type and one unit size."""
    for key in ("type", "tree"):
        if not isinstance(table[key], str) or not table[key].strip():
            raise CartsError(f"{where}: {key} must be a non-empty string")
    try:
        pcell = resistor(table["type"]).pcell
    except CartsError as error:
        raise CartsError(f"{where}: type: {error}") from None
    limits = resistor_limits(pcell)

    # unit size
    w, l = (number(table[key], f"{where}: {key}") for key in ("w_um", "l_um"))
    if w <= 0 or l <= 0:
        raise CartsError(f"{where}: the unit's w_um and l_um must be positive, not {w} and {l}")
    if resistor_type is None:
        resistor_type = drawn_type(table["type"])
    elif resistor_type.name != table["type"]:
        raise CartsError(f"{where}: the design is of type {table['type']}, not {resistor_type.name}")
    if w < resistor_type.w_min or l < resistor_type.l_min:
        raise CartsError(f"{where}: unit {w} x {l} um is below the {resistor_type.name} minimum "
                         f"{resistor_type.w_min} x {resistor_type.l_min} um")
    for key, value in (("w_um", w), ("l_um", l)):
        if not on_grid(value, resistor_type.w_grid):
            raise CartsError(f"{where}: {key} {value} is off the {resistor_type.w_grid} um grid")

    # The PCell takes no larger unit, and KLayout overflows its coordinates on a far larger one.
    for key, value, largest, rule in (("w_um", w, limits["w_max"], "maxW"), ("l_um", l, limits["l_max"], "maxL")):
        if value > largest:
            raise CartsError(f"{where}: {key} {value:.10g} is above {largest:g} um, the kit's {pcell}_{rule}")

    # tree of units
    try:
        return parse_tree(table["tree"], Unit(resistor_type, w, l), max_units=balance.MAX_UNITS)
    except CartsError as error:
        raise CartsError(f"{where}: {error}") from None


def read(path, resistor_type=None):
    """A design file of one part, or of parts in series under [[part]], each of one type and one unit size.

    Without a fitted type the units carry a type that holds only the kit's drawing limits.
    """
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise CartsError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise CartsError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise CartsError(f"{path}: cannot read ({error.strerror})") from None

    # keys and strings
    parted = "part" in data
    _keys(path, data, COMMON + ("part",) if parted else FIELDS)
    for key in ("name", "kit"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise CartsError(f"{path}: {key} must be a non-empty string")
    if not is_cell_name(data["name"]):
        raise CartsError(f"{path}: name {data['name']!r} is not a cell name")
    try:
        check_kit(data["kit"])
    except CartsError as error:
        raise CartsError(f"{path}: {error}") from None

    # target
    target_r, target_tc = (number(data[key], f"{path}: {key}") for key in ("target_r_ohm", "target_tc_ppm"))
    if target_r <= 0:
        raise CartsError(f"{path}: target_r_ohm must be positive, not {target_r}")

    # parts in series
    if not parted:
        tree = _part(path, data, resistor_type)
    else:
        tables = data["part"]
        if not isinstance(tables, list) or len(tables) < 2 or not all(isinstance(table, dict) for table in tables):
            raise CartsError(f"{path}: part must be a list of at least two [[part]] tables")
        trees = []
        for index, table in enumerate(tables, 1):
            _keys(f"{path}: part {index}", table, PART_FIELDS)
            trees.append(_part(f"{path}: part {index}", table))
        if sum(len(units(tree)) for tree in trees) > balance.MAX_UNITS:
            raise CartsError(f"{path}: the parts hold more than {balance.MAX_UNITS} units")
        tree = Series(tuple(trees))
    return Design(data["name"], tree, target_r, target_tc, notes=(f"kit {data['kit']}",))


def drawn_type(name):
    limits = resistor_limits(resistor(name).pcell)
    nan = float("nan")
    return ResistorType(name, nan, nan, nan, nan, nan, nan, limits["w_min"], limits["l_min"], limits["w_grid"])


def parts(design):
    """The parts of a design, each a tree of units of one type and one size, in series from A to B."""
    every = units(design.tree)
    if all(unit == every[0] for unit in every):
        return [design.tree]
    tree = design.tree
    if not isinstance(tree, Series) or any(len(set(units(part))) != 1 for part in tree.parts):
        raise CartsError(f"{design.name}: units of two types or sizes must stand in series parts of one each")
    return list(tree.parts)


def text(design, generator):
    lines = [
        f"# generated by {generator}",
        f'name = "{design.name}"',
        f'kit = "{KIT}"',
    ]
    blocks = []
    for part in parts(design):
        first = units(part)[0]
        blocks.append([
            f'type = "{first.type.name}"',
            f"w_um = {first.w:.3f}",
            f"l_um = {first.l:.3f}",
            f'tree = "{format_tree(part)}"',
        ])
    target = [f"target_r_ohm = {design.target_r:.1f}", f"target_tc_ppm = {design.target_tc:g}"]
    if len(blocks) == 1:
        lines += [blocks[0][0]] + target + blocks[0][1:]
    else:
        lines += target
        for block in blocks:
            lines += ["", "[[part]]"] + block
    return "\n".join(lines) + "\n"


def write(design, path, generator="carts size"):
    write_atomic(path, text(design, generator))


def design_unit(design):
    every = units(design.tree)
    if any(unit != every[0] for unit in every):
        raise CartsError(f"{design.name}: a design holds units of one type and one size")
    return every[0]


def unit_fields(type_name, w, l, kit=KIT):
    """The model and instance parameters of one resistor unit, as its netlist lines give them."""
    entry = resistor(type_name)
    limits = resistor_limits(entry.pcell, kit)
    return {"device": entry.model, "w": micron(w), "l": micron(l), "bends": limits["b"], "ps": micron(limits["ps"])}
