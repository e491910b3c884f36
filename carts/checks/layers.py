import re
from pathlib import Path

import klayout.db as kdb

from ..kit import KIT, kit_file
from ..model import CartsError

# kit PCell names
DEVICES = re.compile(r"(?:(?:rf)?[np]mos(?:HV)?|npn13G2[LV]?|rppd|rsil|rhigh|(?:rf)?cmim|[np]tap1)(?:\$\d+)?\Z")
N_PLUS_DEVICES = re.compile(r"(?:(?:rf)?nmos(?:HV)?|npn13G2[LV]?)(?:\$\d+)?\Z")

# LVS deck layer numbers
DEFINITIONS = "libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs"

_DEFINITION = re.compile(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)
_LABELS = re.compile(r"^\s*(\w+)\s*=\s*labels\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)


def kit_layers(kit=KIT):
    path = kit_file(DEFINITIONS, kit)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CartsError(f"kit: cannot read the LVS layer definitions {path} ({error})") from None

    # one number a name
    layers = {}
    for name, layer, datatype in _DEFINITION.findall(text):
        number = (int(layer), int(datatype))
        if layers.setdefault(name, number) != number:
            raise CartsError(f"kit: {path} defines the layer {name} twice, as {layers[name]} and {number}")
    if not layers:
        raise CartsError(f"kit: {path} defines no layer")
    return layers


def layer_numbers(names, kit=KIT):
    layers = kit_layers(kit)
    missing = [name for name in names if name not in layers]
    if missing:
        raise CartsError(f"kit: the LVS deck defines no layer {missing[0]}")
    return {name: layers[name] for name in names}


def text_layers(names, kit=KIT):
    """Layer numbers of the deck's label layers, which it reads with labels() rather than get_polygons()."""
    path = kit_file(DEFINITIONS, kit)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CartsError(f"kit: cannot read the LVS layer definitions {path} ({error})") from None
    found = {name: (int(layer), int(datatype)) for name, layer, datatype in _LABELS.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CartsError(f"kit: the LVS deck defines no label layer {missing[0]}")
    return {name: found[name] for name in names}


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CartsError(f"{path}: no such layout")
    if path.stat().st_size == 0:
        raise CartsError(f"{path}: empty layout file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        detail = str(error).strip().splitlines()
        raise CartsError(f"{path}: unreadable layout ({detail[0] if detail else type(error).__name__})") from None
    if not layout.top_cells():
        raise CartsError(f"{path}: the layout has no top cell")
    return layout


def device_counts(layout, is_device):
    """Placements of device cells in the hierarchy below each cell, by cell index, array members counted."""
    counts = {}
    for index in layout.each_cell_bottom_up():
        cell = layout.cell(index)
        total = 0
        for instance in cell.each_inst():
            child = instance.cell
            total += instance.size() * (1 if is_device(child.name) else counts[child.cell_index()])
        counts[index] = total
    return counts


def flatten(layout, cell, layers):
    """Regions of the named layers below cell, flattened into its coordinates, and the count of shapes on each."""
    regions = {}
    counts = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))

        # Count the shapes by walking them, since count() on a region read from a subcell that is placed
        # elsewhere too gives more shapes than the subcell holds.
        counts[name] = sum(1 for _ in region.each())
        regions[name] = region.merged()
    return regions, counts


def shape_summary(counts):
    parts = [f"{name} {count}" for name, count in counts.items() if count]
    empty = [name for name, count in counts.items() if not count]
    if empty:
        parts.append(f"no shapes on {', '.join(empty)}")
    return ", ".join(parts) if parts else "no shapes"


def regions_by_cell(layout, cell, layers):
    """Merged regions of the named layers below cell, in its coordinates, and their shapes counted by source cell."""
    regions = {}
    counts = {}

    # shapes by source cell
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region()
        tally = {}
        if index is not None:
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                polygon = shapes.shape().polygon
                if polygon is not None:
                    region.insert(polygon.transformed(shapes.trans()))
                    source = shapes.cell().name
                    tally[source] = tally.get(source, 0) + 1
                shapes.next()
        counts[name] = tally
        regions[name] = region.merged()
    return regions, counts


def cell_summary(counts):
    """One line of shapes judged, each layer with its count and the cells that the shapes came from."""
    parts = []
    empty = []
    for name, tally in counts.items():
        if not tally:
            empty.append(name)
            continue
        cells = ", ".join(f"{cell} {number}" for cell, number in sorted(tally.items()))
        parts.append(f"{name} {sum(tally.values())} ({cells})")
    if empty:
        parts.append(f"no shapes on {', '.join(empty)}")
    return "; ".join(parts)


def devices_below(layout, cell, pattern):
    """Placements of device cells whose names match pattern in the hierarchy below cell."""
    return device_counts(layout, lambda name: pattern.match(name) is not None)[cell.cell_index()]
