import os

import jinja2

from .files import write_atomic
from .model import CartsError, series_groups

PORTS = ["A", "B", "SUB"]
DUMMIES = 2

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def unit_lines(design):
    from .design import design_unit

    first = design_unit(design)
    counts = series_groups(design.tree)
    nets = ["A"] + [f"n{index}" for index in range(1, len(counts))] + ["B"]
    units = []
    for position, count in enumerate(counts):
        for _ in range(count):
            units.append({
                "index": len(units) + 1,
                "a": nets[position],
                "b": nets[position + 1],
                "w_um": round(first.w, 4),
                "l_um": round(first.l, 4),
                "device": first.type.name,
            })
    return units


def render(template, design, generator):
    try:
        return _environment.get_template(template).render(
            name=design.name,
            ports=PORTS,
            units=unit_lines(design),
            dummies=DUMMIES,
            generator=generator,
        )
    except jinja2.TemplateError as error:
        raise CartsError(f"template {template}: {error}") from None


def spice(design, generator="carts build"):
    return render("resistor.spice.j2", design, generator)


def cdl(design, generator="carts build"):
    return render("resistor.cdl.j2", design, generator)
