import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from blocks.cgm_bias import bench, reductions
from blocks.cgm_bias.block import PLAIN
from carts import spice
from carts.spice import Corner
from carts.model import CartsError
from project_copy import bench_project

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.fixture
def root(tmp_path):
    return bench_project(tmp_path / "project")


# corner

@pytest.mark.parametrize("fields, message", [
    ({"process": "nokit"}, "unknown process 'nokit'"),
    ({"process": "TT"}, "unknown process 'TT'"),
    ({"res": "nokit"}, "unknown res corner 'nokit'"),
    ({"cap": "nokit"}, "unknown cap corner 'nokit'"),
    ({"hbt": "tt"}, "unknown hbt corner 'tt'"),
], ids=["process", "process in capitals", "res", "cap", "hbt"])
def test_corner_refuses_an_unknown_name(fields, message):
    with pytest.raises(CartsError, match=message):
        Corner(**fields)


@pytest.mark.parametrize("vdd, message", [
    (math.nan, "not a finite number"),
    (math.inf, "not a finite number"),
    ("1.2", "not a finite number"),
    (True, "not a finite number"),
    (0.0, "not positive"),
    (-1.2, "not positive"),
], ids=["nan", "inf", "text", "bool", "zero", "negative"])
def test_corner_refuses_a_bad_supply(vdd, message):
    with pytest.raises(CartsError, match=f"vdd .* {message}"):
        Corner(vdd=vdd)


@pytest.mark.parametrize("temp", [math.nan, -math.inf, "27"], ids=["nan", "-inf", "text"])
def test_corner_refuses_a_bad_temperature(temp):
    with pytest.raises(CartsError, match="temp .* not a finite number"):
        Corner(temp=temp)


def test_corner_takes_a_small_positive_supply():
    assert Corner(vdd=1e-3).vdd == 1e-3


# header

def kit_sections(path):
    return {line.split()[1] for line in path.read_text().splitlines() if line.strip().lower().startswith(".lib ")}


# signoff's form: the MOS sections follow the process, the diodes take ss and ff and otherwise tt, and the bond pad
# library is included last
@pytest.mark.parametrize("process, diode", [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("sf", "tt"), ("fs", "tt")])
def test_header_names_the_kit_corner_sections_in_signoff_form(process, diode):
    corner = Corner(process, "bcs", "wcs", "typ", 1.08, -40.0)
    lines = spice.header(corner, "gmin=1e-15")
    assert lines[1:8] == [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_bcs",
        f".lib {MODELS}/cornerCAP.lib cap_wcs",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
    ]
    assert lines[8:] == [".option gmin=1e-15", ".temp -40", ".param vdd=1.08", ".include cells.spice"]

    # every section is one that the kit's library file holds
    for line in lines[1:7]:
        _, path, section = line.split()
        assert section.lower() in {name.lower() for name in kit_sections(Path(path))}, line


def test_header_without_options_has_no_option_line():
    assert not any(line.startswith(".option") for line in spice.header(Corner(), "  "))


def test_header_of_an_unknown_kit_fails():
    with pytest.raises(CartsError, match="unknown kit 'nokit'"):
        spice.header(Corner(), "", kit="nokit")


# deck

def test_deck_replaces_the_title_line_with_the_header():
    text = spice.deck("title of the bench\nR1 a 0 1k\n.end\n", Corner(), "")
    lines = text.splitlines()
    assert lines[0].startswith("* run at tt, 1.2 V, 27 C")
    assert lines[-2:] == ["R1 a 0 1k", ".end"]
    assert "title of the bench" not in text


@pytest.mark.parametrize("text", [
    "title\nR1 a 0 1k\n",
    "title\nR1 a 0 1k\n.endc\n",
    "title\nR1 a 0 1k\n.ends\n",
    ".end\n",
], ids=["no end", "endc only", "ends only", "end as the title"])
def test_deck_without_end_fails(text):
    with pytest.raises(CartsError, match="no .end line"):
        spice.deck(text, Corner(), "")


# run

def test_run_of_a_missing_bench_fails(root, tmp_path):
    with pytest.raises(CartsError, match=re.escape(f"bench nobench: cannot read {root / 'blocks' / 'cgm_bias' / 'nobench.sp'}")):
        bench.run("nobench", Corner(), tmp_path / "run", root)


def test_run_without_a_cell_fails(root, tmp_path):
    (root / "cells" / "cgm_bias.spice").unlink()
    with pytest.raises(CartsError, match="cgm_bias.spice"):
        bench.run("op", Corner(), tmp_path / "run", root)


@pytest.mark.parametrize("text, message", [
    ("[spice\noptions = 1\n", "cannot read"),
    ("[spice]\noptions = 1\n", "options is not a string"),
    (None, "cannot read"),
], ids=["garbled", "options not text", "missing"])
def test_run_with_a_bad_configuration_fails(root, tmp_path, text, message):
    path = root / PLAIN.config
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(CartsError, match=message):
        bench.run("op", Corner(), tmp_path / "run", root)
    assert not (tmp_path / "run").exists()


def test_run_of_a_deck_without_end_fails(root, tmp_path):
    path = root / "blocks" / "cgm_bias" / "op.sp"
    path.write_text(path.read_text().replace(".end\n", ""))
    with pytest.raises(CartsError, match="no .end line"):
        bench.run("op", Corner(), tmp_path / "run", root)


def test_run_with_an_unknown_kit_fails(root, tmp_path):
    with pytest.raises(CartsError, match="unknown kit 'nokit'"):
        bench.run("op", Corner(), tmp_path / "run", root, kit="nokit")


def test_options_are_those_of_the_configuration(root):
    (root / PLAIN.config).write_text('[spice]\noptions = "gmin=1e-15 reltol=1e-4"\n')
    assert spice.options(root / PLAIN.config) == "gmin=1e-15 reltol=1e-4"


def test_configuration_without_spice_options_gives_none(root):
    (root / PLAIN.config).write_text('include = "signoff/cgm_bias.limits.toml"\n')
    assert spice.options(root / PLAIN.config) == ""


# typical gm

def monte_carlo_corner(limits):
    """The corner of the specification's Monte Carlo row, the typical corner tt unless the row names its own,
    with the row's own supply and temperature."""
    text = tomllib.loads(limits.read_text())
    rows = [row for row in text["spec"] if "samples" in row and row["figure"].startswith("mc.")]
    assert len(rows) == 1
    names = rows[0].get("corners", ["tt"])
    assert len(names) == 1
    fields = next(corner for corner in text["corner"] if corner["name"] == names[0])
    at = rows[0].get("at", {})
    assert set(at) <= {"vdd", "temp"}
    return Corner(fields["process"], fields["res"], fields["cap"], fields["hbt"],
                  at.get("vdd", fields["vdd"]), at.get("temp", fields["temp"]))


def test_typical_corner_is_the_specifications_monte_carlo_corner():
    assert monte_carlo_corner(ROOT / PLAIN.limits) == Corner(vdd=1.08, temp=-40)
    assert bench.TYPICAL == monte_carlo_corner(ROOT / PLAIN.limits)


def test_committed_typical_names_the_typical_corner():
    assert reductions.typical_corner(ROOT / PLAIN.typical) == bench.TYPICAL
    assert reductions.read_typical(ROOT / PLAIN.typical, bench.TYPICAL.temp) > 0


def test_typical_of_the_schematic_lies_near_the_committed_extracted_value(root, tmp_path):
    # The committed value comes from the extracted netlist, whose wiring adds about 1.4 % to carts_rzt.
    output = tmp_path / "typical.inc"
    gm = bench.typical(output, root)
    extracted = reductions.read_typical(ROOT / PLAIN.typical)
    assert "build/extracted/cgm_bias.spice" in (ROOT / PLAIN.typical).read_text()
    assert gm * 1e6 == pytest.approx(extracted, rel=0.03)
    assert gm * 1e6 > extracted
    assert reductions.typical_corner(output) == reductions.typical_corner(ROOT / PLAIN.typical)


def test_typical_of_a_reference_that_never_starts_holds_zero(root, tmp_path):
    patch = (ROOT / "tests" / "faults" / "startup_removed.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=root, check=True)
    output = tmp_path / "typical.inc"
    assert bench.typical(output, root) == 0.0
    assert ".param gm_typical_us=0\n" in output.read_text()
    assert reductions.typical_corner(output) == bench.TYPICAL
    with pytest.raises(CartsError, match="not positive"):
        reductions.read_typical(output)
