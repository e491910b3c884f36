import argparse
import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

from .checks.layers import layer_numbers, read_gds, text_layers
from .files import write_atomic
from .kit import kit_file
from .model import CartsError

TECHNOLOGY_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# routing stack from Metal1 up
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

USES = {"VDD": "POWER", "VSS": "GROUND", "SUB": "GROUND"}

# Obstructions are grown to a 2 um grid and closed over gaps up to 4 um, so that a block of dense metal takes a
# few rectangles. What they add to the metal keeps 0.6 um, the widest space in the kit's spacing tables, from the
# pins on their own and the adjacent metal layers, so that a router reaches each pin wherever the drawn metal
# leaves room.
GRID = 2000
CLEARANCE = 600

_LEF_LAYER = re.compile(r"^\s*LAYER\s+(\S+)", re.MULTILINE)
_PIN_NAME = re.compile(r"[^\s;#\"]+\Z")


@dataclass(frozen=True)
class Layer:
    name: str
    drawn: tuple
    slits: tuple = ()
    labels: tuple = ()


@dataclass(frozen=True)
class Label:
    port: str
    level: int
    x: int
    y: int


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CartsError(message)


def stack():
    """The layers of the routing stack, each with the GDS layers that draw it and, for a metal, carry its labels."""
    path = kit_file(TECHNOLOGY_LEF)
    try:
        defined = set(_LEF_LAYER.findall(path.read_text()))
    except (OSError, UnicodeDecodeError) as error:
        raise CartsError(f"kit: cannot read the technology LEF {path} ({error})") from None
    missing = [name for name in STACK if name not in defined]
    if missing:
        raise CartsError(f"kit: {path} defines no layer {missing[0]}")

    metals = STACK[::2]
    numbers = layer_numbers([f"{name.lower()}_{purpose}" for name in metals for purpose in ("drw", "filler", "slit", "pin")]
                            + [f"{name.lower()}_drw" for name in STACK[1::2]])
    texts = text_layers([f"{name.lower()}_text" for name in metals])
    layers = []
    for name in STACK:
        deck = name.lower()
        if name not in metals:
            layers.append(Layer(name, (numbers[f"{deck}_drw"],)))
            continue

        # drawn and filler less slits
        layers.append(Layer(name, (numbers[f"{deck}_drw"], numbers[f"{deck}_filler"]), (numbers[f"{deck}_slit"],),
                            (numbers[f"{deck}_pin"], texts[f"{deck}_text"])))
    return layers


def read_cell(path, name):
    layout = read_gds(path)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CartsError(f"{path}: the database unit is {layout.dbu:g} um, not the 0.001 um that the LEF counts in")
    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells()))
        raise CartsError(f"{path}: no cell {name} (top cells {tops})")
    return layout, cell


def region(layout, cell, numbers):
    found = kdb.Region()
    for layer, datatype in numbers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found.insert(cell.begin_shapes_rec(index))
    return found


def outline(layout, cell):
    """The bounding box of every shape below the cell on any layer, labels left out."""
    box = kdb.Box()
    for index in layout.layer_indexes():
        box += kdb.Region(cell.begin_shapes_rec(index)).bbox()
    return box


def micron(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def place(label, layers):
    return f"({micron(label.x)}, {micron(label.y)}) um on {layers[label.level].name}"


def find_labels(layout, cell, layers, path):
    found = set()
    for level, layer in enumerate(layers):
        for numbers in layer.labels:
            index = layout.find_layer(*numbers)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                if not _PIN_NAME.match(text.string):
                    raise CartsError(f"{path}: the label {text.string!r} at ({micron(text.x)}, {micron(text.y)}) um "
                                     f"on {layer.name} is no pin name")
                found.add(Label(text.string, level, text.x, text.y))
    if not found:
        raise CartsError(f"{path}: cell {cell.name} has no port label on a metal's pin or text layer")
    return sorted(found, key=lambda label: (label.port, label.level, label.x, label.y))


def connect(metal):
    """The nets of the metal and cut layers, joined through the cuts, without devices or poly."""
    nets = kdb.LayoutToNetlist("lef", 0.001)
    for level, layer in enumerate(metal):
        nets.register(layer, STACK[level])
        nets.connect(layer)
        if level:
            nets.connect(metal[level - 1], layer)
    nets.extract_netlist()
    return nets


def pin_shapes(labels, layers, metal, path):
    """Each port's shapes by level, the merged polygons on the label's own layer that its labels touch."""
    nets = connect(metal)
    ports = {}
    first = {}
    owners = {}
    for label in labels:
        point = kdb.Point(label.x, label.y)
        touched = [polygon for polygon in metal[label.level].each() if polygon.inside(point)]
        if not touched:
            raise CartsError(f"{path}: the label {label.port} at {place(label, layers)} "
                             f"touches no {layers[label.level].name}")

        # one net per port
        net = nets.probe_net(metal[label.level], point).cluster_id
        seen = first.setdefault(label.port, (net, label))
        if seen[0] != net:
            raise CartsError(f"{path}: the port {label.port} is labelled on two nets, at {place(seen[1], layers)} "
                             f"and at {place(label, layers)}")

        # one port per net
        owner = owners.setdefault(net, label)
        if owner.port != label.port:
            raise CartsError(f"{path}: the ports {owner.port} and {label.port} are labelled on one net, "
                             f"at {place(owner, layers)} and at {place(label, layers)}")

        shapes = ports.setdefault(label.port, {}).setdefault(label.level, kdb.Region())
        for polygon in touched:
            shapes.insert(polygon)
    return {port: {level: shapes.merged() for level, shapes in levels.items()} for port, levels in ports.items()}


def tiles(shapes):
    """The grid squares that the shapes reach into, merged."""
    found = kdb.Region()
    for polygon in shapes.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            found.insert(kdb.Box(box.left // GRID * GRID, box.bottom // GRID * GRID,
                                 -(-box.right // GRID) * GRID, -(-box.top // GRID) * GRID))
    return found.merged()


def obstructions(metal, ports, box):
    """Each layer's metal outside its pins, filled out on the grid and kept off the pins that a router reaches."""
    found = {}
    for level, shapes in enumerate(metal):
        own = kdb.Region()
        near = kdb.Region()
        for levels in ports.values():
            for other, pin in levels.items():
                if other == level:
                    own += pin
                if abs(other - level) <= 2:
                    near += pin
        rest = (shapes - own).merged()
        if rest.is_empty():
            continue

        # grid fill clear of pins
        fill = tiles(rest).sized(GRID).sized(-GRID) & kdb.Region(box)
        found[level] = ((fill - near.sized(CLEARANCE)).interacting(rest) + rest).merged()
    return found


def pieces(shapes):
    """Trapezoids of the merged shapes, across or down whichever takes fewer for each polygon, in place order."""
    found = []
    for polygon in shapes.merged().each():
        across = polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)
        down = polygon.decompose_trapezoids(kdb.Polygon.TD_vtrapezoids)
        found += across if len(across) <= len(down) else down

    def key(piece):
        box = piece.bbox()
        return box.bottom, box.left, box.top, box.right, [(point.x, point.y) for point in piece.each_point()]

    return sorted(found, key=key)


def shape_line(piece):
    if piece.is_box():
        box = piece.bbox()
        return f"RECT {micron(box.left)} {micron(box.bottom)} {micron(box.right)} {micron(box.top)} ;"
    points = " ".join(f"{micron(point.x)} {micron(point.y)}" for point in piece.each_point())
    return f"POLYGON {points} ;"


def layer_lines(levels, indent):
    lines = []
    for level in sorted(levels):
        lines.append(f"{indent}LAYER {STACK[level]} ;")
        lines += [f"{indent}  {shape_line(piece)}" for piece in pieces(levels[level])]
    return lines


def directions(ports, inputs, outputs, path, name):
    for option, named in (("--input", inputs), ("--output", outputs)):
        for port in named:
            if port not in ports:
                raise CartsError(f"{option} {port}: cell {name} in {path} has no label {port}")
    both = sorted(set(inputs) & set(outputs))
    if both:
        raise CartsError(f"the port {both[0]} is given as both --input and --output")
    return {port: "INPUT" if port in inputs else "OUTPUT" if port in outputs else "INOUT" for port in ports}


def abstract(path, name, inputs=(), outputs=()):
    """The LEF text of the named cell of the GDS at path."""
    layers = stack()
    layout, cell = read_cell(path, name)
    labels = find_labels(layout, cell, layers, path)
    metal = [(region(layout, cell, layer.drawn) - region(layout, cell, layer.slits)).merged() for layer in layers]
    ports = pin_shapes(labels, layers, metal, path)
    direction = directions(ports, inputs, outputs, path, name)
    box = outline(layout, cell)

    # The shapes keep the cell's own coordinates and ORIGIN moves them so that the lower-left corner lands on 0 0,
    # as the LEF reference defines ORIGIN. The GDS cell's origin is then the macro's, and FOREIGN needs no offset.
    options = "".join(f" --input {port}" for port in inputs) + "".join(f" --output {port}" for port in outputs)
    lines = [f"# Generated by python -m carts.lef from {path}, cell {name}" + (f", with{options}" if options else ""),
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
             f"  ORIGIN {micron(-box.left)} {micron(-box.bottom)} ;",
             f"  SIZE {micron(box.width())} BY {micron(box.height())} ;", "  SYMMETRY X Y ;"]

    # pins by name
    for port in sorted(ports):
        lines += [f"  PIN {port}", f"    DIRECTION {direction[port]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT", *layer_lines(ports[port], "      "), "    END", f"  END {port}"]

    # other metal and cuts
    covered = obstructions(metal, ports, box)
    if covered:
        lines += ["  OBS", *layer_lines(covered, "    "), "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = _Parser(prog="python -m carts.lef")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("output", metavar="OUTPUT")
    parser.add_argument("--input", action="append", default=[], metavar="PORT", help="a port with DIRECTION INPUT")
    parser.add_argument("--output", action="append", default=[], metavar="PORT", dest="outputs",
                        help="a port with DIRECTION OUTPUT")
    try:
        arguments = parser.parse_args(argv)
        text = abstract(arguments.gds, arguments.cell, arguments.input, arguments.outputs)
        write_atomic(arguments.output, text)
    except CartsError as error:
        print(f"carts.lef: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"carts.lef: cannot write {arguments.output} ({error.strerror or error})", file=sys.stderr)
        return 2
    print(f"carts.lef: wrote {arguments.output}, {len(text)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
