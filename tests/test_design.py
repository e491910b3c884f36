import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from carts import balance, design
from carts.kit import resistor_limits
from carts.model import MAX_DEPTH, CartsError, units

ROOT = Path(__file__).resolve().parents[1]
PINNED = ROOT / "designs" / "carts_rzt.toml"
CASES = ROOT / "tests" / "cases" / "designs"


def variant(folder, key, value):
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line
             for line in PINNED.read_text().splitlines()]
    path = folder / f"{key}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def nested(depth):
    return '"' + "s(" * depth + "u" + ")" * depth + '"'


def build(design_path, folder):
    # Run in an empty folder, so that a view written anywhere below the working folder shows.
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, (str(ROOT), os.environ.get("PYTHONPATH"))))}
    return subprocess.run([sys.executable, "-m", "carts.cli", "build", str(design_path)], cwd=folder, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, field, message", [
    ("tree_zero_count", "tree", "a count must be at least 1, not 0"),
    ("type_nokit", "type", "unknown resistor type 'nokit'"),
    ("l_um_1e9", "l_um", "above 1000 um, the kit's rppd_maxL"),
    ("tree_5000_units", "tree", "more than 2000 units"),
])
def test_bad_design_fails_in_one_line_and_writes_nothing(tmp_path, case, field, message):
    path = CASES / f"{case}.toml"
    result = build(path, tmp_path)
    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert re.match(rf"carts: error: {re.escape(str(path))}: {field}\b", result.stderr), result.stderr
    assert message in result.stderr
    assert list(tmp_path.rglob("*")) == []


def test_kit_gives_the_largest_rppd_unit():
    limits = resistor_limits("rppd")
    assert (limits["w_max"], limits["l_max"]) == (1000.0, 1000.0)


@pytest.mark.parametrize("key, value, count", [
    ("tree", '"s(2000*u)"', 2000),
    ("tree", '"s(1000*u, 1000*u)"', 2000),
    ("tree", '"p(2*s(1000*u))"', 2000),
    ("tree", '"s(1*u)"', 1),
    ("tree", nested(MAX_DEPTH), 1),
    ("l_um", "1000", 13),
    ("w_um", "1000", 13),
    ("type", '"rppd"', 13),
])
def test_design_at_a_limit_reads(tmp_path, key, value, count):
    assert len(units(design.read(variant(tmp_path, key, value)).tree)) == count


@pytest.mark.parametrize("key, value, message", [
    ("tree", '"s(2001*u)"', "tree: more than 2000 units"),
    ("tree", '"s(1000*u, 1001*u)"', "tree: more than 2000 units"),
    ("tree", '"p(2*s(1001*u))"', "tree: more than 2000 units"),
    ("tree", '"s(u, s(10000000000000*u))"', "tree: more than 2000 units"),
    ("tree", '"s(u, 0*u)"', "tree: a count must be at least 1, not 0"),
    ("tree", nested(MAX_DEPTH + 1), f"tree: nested deeper than {MAX_DEPTH} brackets"),
    ("l_um", "1000.005", "l_um 1000.005 is above 1000 um, the kit's rppd_maxL"),
    ("w_um", "1000.005", "w_um 1000.005 is above 1000 um, the kit's rppd_maxW"),
    ("type", '"nokit"', "type: unknown resistor type 'nokit', known are rppd, rsil, rhigh"),
    ("kit", '"nokit"', "kit: unknown kit 'nokit', only ihp-sg13g2 is supported"),
    ("name", '"r\u00e9sistor"', "name 'r\u00e9sistor' is not a cell name"),
])
def test_design_past_a_limit_fails(tmp_path, key, value, message):
    path = variant(tmp_path, key, value)
    with pytest.raises(CartsError) as error:
        design.read(path)
    assert str(error.value) == f"{path}: {message}"


def test_fitted_type_keeps_the_kit_largest_unit(tmp_path):
    path = variant(tmp_path, "l_um", "1000.005")
    with pytest.raises(CartsError, match="rppd_maxL"):
        design.read(path, design.drawn_type("rppd"))


def test_unit_limit_is_the_sizer_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(balance, "MAX_UNITS", 12)
    assert len(units(design.read(variant(tmp_path, "tree", '"s(12*u)"')).tree)) == 12
    with pytest.raises(CartsError, match="more than 12 units"):
        design.read(variant(tmp_path, "tree", '"s(13*u)"'))


# designs of parts

COMPOSITE = ROOT / "designs" / "carts_composite.toml"


def composite_variant(folder, change):
    path = folder / "parts.toml"
    path.write_text(change(COMPOSITE.read_text()))
    return path


def test_design_of_parts_reads_and_writes_back_unchanged(tmp_path):
    pinned = design.read(COMPOSITE)
    found = [(units(part)[0].type.name, units(part)[0].w, units(part)[0].l, len(units(part)))
             for part in design.parts(pinned)]
    assert found == [("rsil", 0.5, 76.2, 4), ("rhigh", 0.5, 1.695, 1)]
    design.write(pinned, tmp_path / "again.toml")
    assert (tmp_path / "again.toml").read_text() == COMPOSITE.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("[[part]]", text.index("[[part]]") + 1)],
     "part must be a list of at least two [[part]] tables"),
    (lambda text: text.replace('tree = "u"', ""), "part 2: missing tree"),
    (lambda text: text.replace('tree = "s(4*u)"', 'tree = "s(4*u)"\nm = 2'), "part 1: unknown key m"),
    (lambda text: text.replace('target_tc_ppm = 0', 'target_tc_ppm = 0\ntype = "rsil"'), "unknown key type"),
    (lambda text: text.replace("l_um = 1.695", "l_um = 0.955"), "part 2: unit 0.5 x 0.955 um is below the rhigh minimum"),
    (lambda text: text.replace('type = "rhigh"', 'type = "nokit"'), "part 2: type: unknown resistor type 'nokit'"),
    (lambda text: text.replace('"s(4*u)"', '"s(2000*u)"'), "the parts hold more than 2000 units"),
    (lambda text: text[:text.index("[[part]]")] + "part = 3\n", "part must be a list of at least two [[part]] tables"),
], ids=["one part", "missing tree", "unknown key", "type outside the parts", "rhigh too short", "nokit",
        "2001 units", "not a table"])
def test_bad_part_is_refused_with_its_field(tmp_path, change, message):
    path = composite_variant(tmp_path, change)
    with pytest.raises(CartsError) as caught:
        design.read(path)
    assert str(caught.value).startswith(f"{path}: ") and message in str(caught.value)


def test_parts_of_2000_units_are_read(tmp_path):
    path = composite_variant(tmp_path, lambda text: text.replace('"s(4*u)"', '"s(1999*u)"'))
    assert len(units(design.read(path).tree)) == 2000
