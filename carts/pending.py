import json
import os
import sys

from blocks.cgm_bias import crossings
from .files import read_toml
from .model import CartsError

# findings of the two rounds of the architecture's design review
REVIEW_FINDINGS = 13


def _files(*paths):
    return lambda root: all(os.path.isfile(os.path.join(root, path)) for path in paths)


def _all(*parts):
    return lambda root: all(part(root) for part in parts)


def _fault(name, config="cgm_bias"):
    def delivered(root):
        faults = _config(root, config).get("fault", [])
        return any(fault.get("name") == name for fault in faults)
    return delivered


def _cell(name, *paths, config="cgm_bias"):
    # Count a cell only when it names a layout, because signoff merely notes a cell whose layout is empty.
    def delivered(root):
        cells = [cell.get("name") for cell in _config(root, config).get("cell", []) if cell.get("layout")]
        return name in cells and _files(*paths)(root)
    return delivered


def _bench(cell):
    def delivered(root):
        benches = _config(root).get("bench", [])
        return any(bench.get("cell") == cell for bench in benches)
    return delivered


def _lvs_klayout(cell):
    def delivered(root):
        path = os.path.join(root, "build", "checks", f"lvs_klayout_{cell}.json")
        if not os.path.isfile(path):
            return False

        # Raise on an unreadable result, so that a broken run never hides behind a standing row.
        try:
            with open(path) as stream:
                match = json.load(stream)["match"]
        except (OSError, ValueError, KeyError, TypeError):
            raise CartsError(f"{path}: unreadable result") from None
        if not isinstance(match, bool):
            raise CartsError(f"{path}: match is {match!r}, not true or false")
        return match
    return delivered


def _make_rule(target):
    # Read rule heads only, so that a .PHONY list, a recipe line or a variable of that name does not count.
    def delivered(root):
        path = os.path.join(root, "Makefile")
        try:
            with open(path) as stream:
                lines = stream.read().splitlines()
        except OSError as error:
            raise CartsError(f"{path}: cannot read ({error.strerror})") from None
        for line in lines:
            if line.startswith(("\t", "#")) or ":" not in line:
                continue
            head, rest = line.split(":", 1)
            if rest.lstrip(":").startswith("=") or "=" in head:
                continue
            if target in head.split():
                return True
        return False
    return delivered


def _crossings(root):
    # A garbled record raises from the reader, so it never counts as delivered or as missing.
    path = os.path.join(root, crossings.RECORD)
    return os.path.isfile(path) and crossings.complete(path, root)


def _review_complete(root):
    path = os.path.join(root, "doc", "design_review.rst")
    if not os.path.isfile(path):
        return False

    # rows of the list table
    rows = []
    with open(path) as stream:
        for line in stream:
            item = line.strip()
            if item.startswith("* - "):
                rows.append([item[4:]])
            elif item.startswith("- ") and rows:
                rows[-1].append(item[2:])

    # every finding from DR1 on, once each, none open
    findings = [row for row in rows if row[0].startswith("DR")]
    numbers = sorted(int(row[0][2:]) for row in findings if row[0][2:].isdigit())
    if len(numbers) != len(findings) or numbers != list(range(1, len(findings) + 1)):
        return False
    return len(findings) >= REVIEW_FINDINGS and all(not row[-1].startswith("open") for row in findings)


def _config(root, name="cgm_bias"):
    # a configuration not written yet delivers nothing, while a garbled one raises
    path = os.path.join(root, "signoff", f"{name}.toml")
    return read_toml(path) if os.path.exists(path) else {}


# part for each project row
PARTS = {
    "carts:usecase:characterise": _files("tests/test_usecase_characterise.py"),
    "carts:usecase:no_balanced_unit": _files("tests/test_composite.py"),
    "carts:usecase:paper_acceptance": _files("tests/test_paper_acceptance.py"),
    "carts:usecase:residual_bruteforce": _files("carts/residual.py", "tests/test_residual.py"),
    "carts:cell:carts_rzt": _cell("carts_rzt", "designs/carts_rzt.toml", "cells/carts_rzt.spice", "benches/tc.sp", "benches/value.sp"),
    "carts:view:netlist": _files("carts/netlist.py", "carts/templates/resistor.spice.j2", "carts/templates/resistor.cdl.j2"),
    "carts:view:gds": _files("carts/layout.py", "carts/klayout/resistor_array.py"),
    "carts:view:lef": _files("carts/lef.py", "lef/carts_rzt.lef"),
    "carts:view:verilog_a": _files("carts/vamodel.py", "model/carts_rzt.va"),
    "carts:cell:cgm_bias": _cell("cgm_bias", "cells/cgm_bias.spice", "blocks/cgm_bias/layout.py"),
    "carts:lvs-klayout:carts_rzt": _lvs_klayout("carts_rzt"),
    "carts:lvs-klayout:cgm_bias": _lvs_klayout("cgm_bias"),
    "carts:check:guard_ring": _files("carts/checks/guard_ring.py"),
    "carts:check:lu_b": _files("carts/checks/lu_b.py"),
    "carts:check:wide_metal_spacing": _files("carts/checks/wide_metal_spacing.py"),
    "carts:fault:unit_length_doubled": _fault("unit_length_doubled"),
    "carts:fault:strap_opened": _fault("strap_opened"),
    "carts:fault:poly_spacing_cut": _fault("poly_spacing_cut"),
    "carts:fault:emitter_ratio_one": _fault("emitter_ratio_one"),
    "carts:fault:tc_minmax_swapped": _fault("tc_minmax_swapped"),
    "carts:fault:guard_ring_missing": _fault("guard_ring_missing"),
    "carts:corners:crossings": _crossings,
    "carts:doc:design_review": _review_complete,
    "carts:next:ptc_ntc_variants": _all(
        _cell("carts_rptc", "designs/carts_rptc.toml"), _bench("carts_rptc"),
        _cell("carts_rntc", "designs/carts_rntc.toml"), _bench("carts_rntc")),
    "carts:next:trimmed_reference": _cell("cgm_bias_trim", "cells/cgm_bias_trim.spice"),
    "carts:next:mc_yield": _make_rule("mc-yield"),
    "carts:next:every_tree": _all(*(_cell(name, config="carts_var")
                                    for name in ("carts_nested", "carts_rsil", "carts_rhigh", "carts_composite"))),
    "carts:view:xschem_symbol": _files("carts/templates/resistor.sym.j2", "cells/carts_rzt.sym"),
    "carts:fault:tc_sign_dropped": _fault("tc_sign_dropped", config="carts_var"),
    "carts:fault:trim_bit_stuck": _fault("trim_bit_stuck", config="cgm_bias_trim"),
    "carts:study:corner_robust": _files("doc/corner_robust.rst"),
}


def rows(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CartsError(f"{path}: cannot read ({error.strerror})") from None
    result = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise CartsError(f"{path}:{number}: a row needs a key and a reason")
        result[words[0]] = words[1].strip()
    return result


def problems(path, root="."):
    """Project rows that stand while their part is delivered, or are gone while it is not."""
    standing = {key: reason for key, reason in rows(path).items() if key.startswith("carts:")}

    # A row whose reason starts with tool: waits on a tool outside the project, so it may stand with or without a part.
    found = []
    for key in standing:
        if key not in PARTS and not standing[key].startswith("tool:"):
            found.append(f"{key}: no part is known to deliver this row")

    # rows against their parts
    for key, delivered in PARTS.items():
        done = delivered(root)
        if key in standing and done and not standing[key].startswith("tool:"):
            found.append(f"{key}: the part that delivers it exists, so the row must go")
        if key not in standing and not done:
            found.append(f"{key}: the row is gone but its part is not delivered")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = problems(path)
    except CartsError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"pending: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
