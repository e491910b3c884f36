import os

import jinja2

from .design import unit_fields
from .kit import KIT
from .model import CartsError, arranged, runs

PORTS = ["A", "B", "SUB"]

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def unit_lines(design, kit=KIT):
    lines = []
    for index, placed in enumerate(arranged(design.tree), 1):
        fields = unit_fields(placed.unit.type.name, placed.unit.w, placed.unit.l, kit)
        lines.append({**fields, "index": index, "a": placed.a, "b": placed.b})
    return lines


def render(template, **values):
    try:
        return _environment.get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise CartsError(f"template {template}: {error}") from None


def _render(template, design, generator):
    dummies = 2 * len(runs(design.tree))
    return render(template, name=design.name, ports=PORTS, units=unit_lines(design), dummies=dummies,
                  generator=generator)


def spice(design, generator="carts build"):
    return _render("resistor.spice.j2", design, generator)


def cdl(design, generator="carts build"):
    return _render("resistor.cdl.j2", design, generator)

