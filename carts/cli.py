import argparse
import math
import os
import sys

from .model import CartsError, NoBalancedUnit, is_cell_name, units


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CartsError(message)


def _positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive number")
    return value


def _finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} must be a finite number")
    return value


def parser():
    main = _Parser(prog="carts", description="Contact-aware resistor temperature sizer for IHP SG13G2")
    commands = main.add_subparsers(dest="command", required=True, parser_class=_Parser)

    characterise = commands.add_parser("characterise", help="fit a resistor type from the kit's models")
    characterise.add_argument("type")
    characterise.add_argument("--corner", default="typ", choices=["typ", "bcs", "wcs"])
    characterise.add_argument("--root", default="build/characterise")
    characterise.add_argument("--kit", default="ihp-sg13g2")

    size = commands.add_parser("size", help="size a resistor and write its design file")
    size.add_argument("--type")
    size.add_argument("--r", type=_positive, help="target resistance in ohm")
    size.add_argument("--tc", type=_finite, default=0.0, help="target end-point TC in ppm/C")
    size.add_argument("--name", default="resistor")
    size.add_argument("--like", help="take name, type and target from this design file")
    size.add_argument("--fit", help="a characterisation JSON to use instead of a new fit")
    size.add_argument("--root", default="build/characterise",
                      help="folder of the stored fits, where a missing fit is characterised")
    size.add_argument("--out", help="design file to write (default build/designs/NAME.toml)")
    size.add_argument("--kit", default="ihp-sg13g2")
    size.add_argument("--w", type=_positive, help="unit width in um, which turns the width trim off")
    size.add_argument("--mode", default="restricted", help="residual search, restricted (every part below one BR) or free")
    size.add_argument("--units", help="largest unit count of the residual (default the mode's limit)")

    build = commands.add_parser("build", help="write the netlist, CDL, xschem symbol and GDS of a design file")
    build.add_argument("design")
    build.add_argument("--build", default="build")
    build.add_argument("--no-gds", action="store_true", help="write the netlists and the symbol only")

    residual = commands.add_parser("residual", help="find the series/parallel residual nearest a fraction of one BR")
    residual.add_argument("fraction", help="target residual in BR, between 0 and 1")
    residual.add_argument("--units", help="largest unit count (default the mode's limit)")
    residual.add_argument("--mode", default="restricted", help="restricted (every part below one BR) or free")
    residual.add_argument("--tolerance", help="take the fewest units within this many BR of the target")
    return main


def run_characterise(arguments):
    from . import characterise

    resistor_type, report = characterise.characterise(arguments.type, arguments.corner, root=arguments.root,
                                                      kit=arguments.kit)

    # fitted fields
    worst = report["worst"]
    rows = [
        ("sheet resistance", f"{resistor_type.rsh:.2f} ohm/sq"),
        ("end resistance", f"{resistor_type.rend:.2f} ohm um"),
        ("width offset", f"{resistor_type.dw * 1e3:+.1f} nm"),
        ("body TC", f"{resistor_type.tc_body * 1e6:+.1f} ppm/C"),
        ("body TC2", f"{resistor_type.tc2_body * 1e6:+.3f} ppm/C2"),
        ("end TC", f"{resistor_type.tc_end * 1e6:+.1f} ppm/C"),
        ("end TC2", f"{resistor_type.tc2_end * 1e6:+.3f} ppm/C2"),
        ("worst fit point", f"{worst['error_pct']:+.4f} % at L {worst['l']:g} um, W {worst['w']:g} um, {worst['temp']:g} C"),
    ]

    # balanced unit
    if report.get("br_length") is None:
        rows.append(("balanced unit", "none, body and ends drift the same way"))
    else:
        rows.append(("balance factor", f"{report['balance_factor']:.3f} at W {resistor_type.w_min:g} um"))
        rows.append(("balanced unit", f"L {report['br_length']:g} um at W {resistor_type.w_min:g} um"))
    print(f"{resistor_type.name} at {arguments.corner}, fit limit {report['limit_pct']:g} %")
    for name, value in rows:
        print(f"  {name:<18} {value}")


def run_size(arguments):
    from . import balance, characterise, design
    from .design import check_kit

    # target from options or design
    if arguments.like:
        pinned = design.read(arguments.like)
        arguments.type = units(pinned.tree)[0].type.name
        arguments.r = pinned.target_r
        arguments.tc = pinned.target_tc
        arguments.name = pinned.name
    if arguments.type is None or arguments.r is None:
        raise CartsError("size needs --type and --r, or --like DESIGN.toml")
    check_kit(arguments.kit)
    if not is_cell_name(arguments.name):
        raise CartsError(f"name {arguments.name!r} is not a cell name")

    # fitted type
    if arguments.fit:
        resistor_type = characterise.load(arguments.fit)
        if resistor_type.name != arguments.type:
            raise CartsError(f"{arguments.fit} holds a fit of {resistor_type.name}, not {arguments.type}")
    else:
        resistor_type = characterise.stored(arguments.type, "typ", root=arguments.root, kit=arguments.kit)

    # size, or offer a composite
    out = arguments.out or os.path.join("build", "designs", f"{arguments.name}.toml")
    try:
        sized = balance.size(resistor_type, arguments.r, arguments.tc, arguments.name, w=arguments.w,
                             mode=arguments.mode, max_units=arguments.units)
    except NoBalancedUnit as error:
        offer_composite(error, arguments, out)
        return
    design.write(sized, out)
    for note in sized.notes:
        print(note)
    print(f"wrote {out}")


def offer_composite(error, arguments, out):
    from . import composite, design

    print(str(error).removeprefix("size: "))
    if arguments.tc != 0:
        raise CartsError("the rsil/rhigh composite is offered for a TC of 0 only")
    offer = composite.offer(arguments.r, kit=arguments.kit, w=arguments.w, name=arguments.name)
    for line in composite.report(offer):
        print(line)
    design.write(composite.as_design(offer), out)
    print(f"wrote {out}")


def run_build(arguments):
    from . import design, netlist, symbol
    from .files import write_atomic

    # every view in memory first
    sized = design.read(arguments.design)
    spice = os.path.join(arguments.build, "spice", f"{sized.name}.spice")
    cdl = os.path.join(arguments.build, "spice", f"{sized.name}.cdl")
    xschem = os.path.join(arguments.build, "xschem", f"{sized.name}.sym")
    texts = {spice: netlist.spice(sized), cdl: netlist.cdl(sized), xschem: symbol.text(sized)}

    # Draw the GDS before the other views are written, so that a design that cannot be drawn leaves no view.
    written = []
    if not arguments.no_gds:
        from . import layout

        gds = os.path.join(arguments.build, "gds", f"{sized.name}.gds")
        try:
            layout.build_gds(sized, gds)
        except CartsError as error:
            raise CartsError(f"{arguments.design}: {error}") from None
        written.append(gds)

    # netlist, CDL and symbol
    for path, text in texts.items():
        write_atomic(path, text)
    print("wrote " + " ".join(list(texts) + written))


def run_residual(arguments):
    from . import residual

    target = residual.fraction(arguments.fraction)
    if not 0 < target < 1:
        raise CartsError(f"residual {arguments.fraction} must lie between 0 and 1 BR")
    rows = residual.pareto_front(target, arguments.units, arguments.mode, arguments.tolerance)
    limit = residual.check_units(arguments.units, arguments.mode)
    print(f"target {float(target):.6f} BR, {arguments.mode} mode, at most {limit} units")
    print(f"{'value':>10}  {'exact':>12}  {'error':>10}  {'units':>5}  tree")
    for row in rows:
        exact = f"{row.value.numerator}/{row.value.denominator}"
        print(f"{float(row.value):10.6f}  {exact:>12}  {float(row.value - target):+10.6f}  {row.count:5d}  {row.tree}")


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        {"characterise": run_characterise, "size": run_size, "build": run_build,
         "residual": run_residual}[arguments.command](arguments)
    except CartsError as error:
        print(f"carts: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
