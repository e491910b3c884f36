import os

import jinja2

from .design import design_unit, unit_fields
from .kit import KIT
from .model import CartsError, arranged

PORTS = ["A", "B", "SUB"]
DUMMIES = 2

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def _string(groups):
    nets = ["A"] + [f"n{index}" for index in range(1, len(groups))] + ["B"]
    units = []
    for position, (fields, count) in enumerate(groups):
        for _ in range(count):
            units.append({**fields, "index": len(units) + 1, "a": nets[position], "b": nets[position + 1]})
    return units


def unit_lines(design, kit=KIT):
    first = design_unit(design)
    fields = unit_fields(first.type.name, first.w, first.l, kit)
    return [{**fields, "index": index, "a": unit.a, "b": unit.b}
            for index, unit in enumerate(arranged(design.tree), 1)]


def composite_lines(composite, kit=KIT):
    groups = []
    for part in composite.parts:
        groups += [(unit_fields(part.type, part.w, part.l, kit), 1)] * part.n
    return _string(groups)


def render(template, **values):
    try:
        return _environment.get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise CartsError(f"template {template}: {error}") from None


def _render(template, name, units, generator):
    return render(template, name=name, ports=PORTS, units=units, dummies=DUMMIES, generator=generator)


def spice(design, generator="carts build"):
    return _render("resistor.spice.j2", design.name, unit_lines(design), generator)


def cdl(design, generator="carts build"):
    return _render("resistor.cdl.j2", design.name, unit_lines(design), generator)


def composite_spice(composite, kit=KIT, generator="carts composite"):
    return _render("resistor.spice.j2", composite.name, composite_lines(composite, kit), generator)
