import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from carts import lef
from carts.checks.layers import layer_numbers

ROOT = Path(__file__).resolve().parents[1]
LAYOUT_CASES = "lef"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DRAWN = layer_numbers([f"{name.lower()}_drw" for name in METALS])

# the obstructions' clearance round a pin
CLEARANCE_NM = 600


def nm(word):
    return round(float(word) * 1000)


def read_lef(text):
    """Size, origin, pins and obstructions of the one macro in a LEF that carts.lef wrote, in nm."""
    macro = {"pins": {}, "obs": []}
    shapes = layer = pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key in ("SIZE", "ORIGIN"):
            macro[key] = (nm(words[1]), nm(words[-1]))
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"shapes": []}
            shapes = pin["shapes"]
        elif key in ("DIRECTION", "USE"):
            pin[key] = words[1]
        elif key == "OBS":
            shapes = macro["obs"]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            shapes.append((layer, kdb.Polygon(kdb.Box(*map(nm, words[1:5])))))
        elif key == "POLYGON":
            points = list(map(nm, words[1:]))
            shapes.append((layer, kdb.Polygon([kdb.Point(x, y) for x, y in zip(points[::2], points[1::2])])))
    return macro


def on(shapes, layer):
    return kdb.Region([polygon for name, polygon in shapes if name == layer]).merged()


def same(first, second):
    return (first ^ second).is_empty()


def write(capsys, gds, cell, out, *options):
    status = lef.main([str(gds), cell, str(out), *options])
    return status, capsys.readouterr()


def drawn_outline(path, cell):
    """Bounding box of every polygon, box and path below the cell, walked shape by shape."""
    source = kdb.Layout()
    source.read(str(path))
    box = kdb.Box()
    for index in source.layer_indexes():
        shapes = source.cell(cell).begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box += shapes.shape().bbox().transformed(shapes.trans())
            shapes.next()
    return box


def metal(path, cell):
    source = kdb.Layout()
    source.read(str(path))
    top = source.cell(cell)
    return {name: kdb.Region(top.begin_shapes_rec(source.layer(*DRAWN[f"{name.lower()}_drw"]))).merged()
            for name in METALS}


# generated block
def test_block_size_and_pins(cases, drawing, capsys, tmp_path):
    status, printed = write(capsys, cases / "block.gds", "block", tmp_path / "block.lef", "--input", "IN")
    assert status == 0, printed.err
    macro = read_lef((tmp_path / "block.lef").read_text())

    assert drawing.OUTLINE == drawn_outline(cases / "block.gds", "block")
    assert macro["SIZE"] == (10500, 6900)
    assert macro["ORIGIN"] == (1500, 700)
    assert {name: (pin["DIRECTION"], pin["USE"]) for name, pin in macro["pins"].items()} == {
        "IN": ("INPUT", "SIGNAL"), "OUT": ("INOUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for name, layers in drawing.PINS.items():
        shapes = macro["pins"][name]["shapes"]
        assert {layer for layer, _ in shapes} == set(layers)
        for layer, expected in layers.items():
            assert same(on(shapes, layer), kdb.Region(expected)), f"{name} on {layer}"
    assert [shape for _, shape in macro["pins"]["IN"]["shapes"]] == [kdb.Polygon(kdb.Box(0, 0, 3000, 400))]


def test_block_metal_is_all_covered(cases, capsys, tmp_path):
    write(capsys, cases / "block.gds", "block", tmp_path / "block.lef")
    macro = read_lef((tmp_path / "block.lef").read_text())
    drawn = metal(cases / "block.gds", "block")
    box = kdb.Region(kdb.Box(0, 0, *macro["SIZE"]).moved(-macro["ORIGIN"][0], -macro["ORIGIN"][1]))
    assert not drawn["Metal1"].is_empty() and not drawn["TopMetal2"].is_empty()

    pins = [shape for pin in macro["pins"].values() for shape in pin["shapes"]]
    for name in METALS:
        obstruction = on(macro["obs"], name)
        assert (drawn[name] - on(pins, name) - obstruction).is_empty(), name
        assert (on(pins, name) & obstruction).is_empty(), name
        assert (obstruction - box).is_empty(), name
    for pin in macro["pins"].values():
        for name in METALS:
            assert (on(pin["shapes"], name) - drawn[name]).is_empty()


def test_block_obstructions_keep_clear_of_the_pins_on_their_own_and_the_adjacent_metals(cases, capsys, tmp_path):
    write(capsys, cases / "block.gds", "block", tmp_path / "block.lef")
    macro = read_lef((tmp_path / "block.lef").read_text())
    drawn = metal(cases / "block.gds", "block")
    pins = [shape for pin in macro["pins"].values() for shape in pin["shapes"]]

    for level, name in enumerate(METALS):
        added = on(macro["obs"], name) - drawn[name]
        for neighbour in METALS[max(level - 1, 0):level + 2]:
            near = on(pins, neighbour)
            assert (added & near).is_empty(), (name, neighbour)
            assert added.separation_check(near, CLEARANCE_NM).is_empty(), (name, neighbour)

    # The Metal4 square from 1 to 3 um fills out to the grid from 0 to 4 um, which reaches the Metal3 pin OUT at
    # 4 um, so it stops 0.6 um short of OUT.
    assert same(on(macro["obs"], "Metal4"), kdb.Region(kdb.Box(0, 0, 4000 - CLEARANCE_NM, 2000)))


def test_fill_that_covers_no_metal_is_dropped(cases, capsys, tmp_path):
    status, printed = write(capsys, cases / "island.gds", "island", tmp_path / "island.lef")
    assert status == 0, printed.err
    macro = read_lef((tmp_path / "island.lef").read_text())

    # the square's part left of the pin's clearance
    assert set(layer for layer, _ in macro["obs"]) == {"Metal2"}
    assert same(on(macro["obs"], "Metal2"), kdb.Region(kdb.Box(2000, 0, 2400, 2000)))


def test_block_is_written_alike_twice(cases, capsys, tmp_path):
    for name in ("first", "second"):
        write(capsys, cases / "block.gds", "block", tmp_path / f"{name}.lef", "--output", "OUT")
    text = (tmp_path / "first.lef").read_bytes()
    assert text == (tmp_path / "second.lef").read_bytes()
    assert text.startswith(f"# Generated by python -m carts.lef from {cases / 'block.gds'}, cell block".encode())


# built resistor array
def test_carts_rzt(fresh_carts_rzt, capsys, tmp_path):
    status, printed = write(capsys, fresh_carts_rzt, "carts_rzt", tmp_path / "carts_rzt.lef")
    assert status == 0, printed.err
    macro = read_lef((tmp_path / "carts_rzt.lef").read_text())

    box = drawn_outline(fresh_carts_rzt, "carts_rzt")
    assert macro["SIZE"] == (box.width(), box.height())
    assert macro["ORIGIN"] == (-box.left, -box.bottom)
    assert {name: pin["USE"] for name, pin in macro["pins"].items()} == {"A": "SIGNAL", "B": "SIGNAL", "SUB": "GROUND"}

    # each pin is the Metal1 piece under its label
    source = kdb.Layout()
    source.read(str(fresh_carts_rzt))
    top = source.cell("carts_rzt")
    metal1 = metal(fresh_carts_rzt, "carts_rzt")["Metal1"]
    seen = set()
    for shape in top.shapes(source.layer(*layer_numbers(["metal1_pin"])["metal1_pin"])).each(kdb.Shapes.STexts):
        point = kdb.Point(shape.text.x, shape.text.y)
        piece = kdb.Region([polygon for polygon in metal1.each() if polygon.inside(point)])
        shapes = macro["pins"][shape.text.string]["shapes"]
        assert {layer for layer, _ in shapes} == {"Metal1"}
        assert not piece.is_empty() and same(on(shapes, "Metal1"), piece)
        seen.add(shape.text.string)
    assert seen == {"A", "B", "SUB"}


# bad input
@pytest.mark.parametrize("case, cell, words", [
    ("absent", "block", "no such layout"),
    ("empty", "block", "empty layout file"),
    ("garbled", "block", "unreadable layout"),
    ("block", "nothing", "no cell nothing"),
    ("no_labels", "block", "has no port label"),
    ("split_port", "block", "the port IN is labelled on two nets"),
    ("floating_label", "block", "the label OUT at (5, 0.3) um on Metal2 touches no Metal2"),
    ("fine_grid", "block", "the database unit is 0.0005 um, not the 0.001 um that the LEF counts in"),
    ("shared_net", "block", "the ports GND and VSS are labelled on one net, at (7.25, 2.5) um on Metal2 and at "
                            "(7.5, 3.25) um on Metal1"),
])
def test_bad_input_fails_and_keeps_the_old_lef(cases, capsys, tmp_path, case, cell, words):
    out = tmp_path / "block.lef"
    out.write_text("kept\n")
    status, printed = write(capsys, cases / f"{case}.gds", cell, out)
    assert status == 2
    assert printed.err.startswith("carts.lef: ") and words in printed.err
    assert printed.err.count("\n") == 1
    assert out.read_text() == "kept\n"


def test_direction_of_no_port_fails(cases, capsys, tmp_path):
    status, printed = write(capsys, cases / "block.gds", "block", tmp_path / "block.lef", "--output", "Y")
    assert status == 2 and "--output Y" in printed.err
    assert not (tmp_path / "block.lef").exists()


def test_command_line(cases, tmp_path):
    run = subprocess.run([sys.executable, "-m", "carts.lef", str(cases / "absent.gds"), "block",
                          str(tmp_path / "block.lef")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert run.stderr == f"carts.lef: {cases / 'absent.gds'}: no such layout\n"
