from .model import units
from .netlist import PORTS, render

# first terminal at the top, second at the bottom, substrate on the left
PIN_ENDS = ((0, -60), (0, 60), (-40, 0))


def text(design, generator="carts build"):
    pins = [{"name": port, "x": x, "y": y} for port, (x, y) in zip(PORTS, PIN_ENDS, strict=True)]
    return render("resistor.sym.j2", name=design.name, generator=generator, pins=pins,
                  target_r=design.target_r, target_tc=design.target_tc, unit_count=len(units(design.tree)))
