import subprocess
import sys
from pathlib import Path

import pytest

import layout_cases
from carts import design, lvs_klayout, spice
from carts.kit import KIT
from carts.model import units, value_in_units
from kit_models import kit_model, string_by_hand

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "designs"
CORNER_TC = layout_cases.load(ROOT / "scripts" / "corner_tc.py", "corner_tc_under_test")
CORNERS = ("typ", "bcs", "wcs")


def carts(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "carts.cli", *arguments], capture_output=True, text=True, cwd=cwd)


def build(path, folder):
    built = carts("build", str(path), "--build", str(folder / "build"), cwd=folder)
    assert built.returncode == 0, built.stderr
    return {suffix: folder / "build" / place / f"{design.read(path).name}.{suffix}"
            for place, suffix in (("spice", "spice"), ("spice", "cdl"), ("gds", "gds"), ("xschem", "sym"))}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    paths = {name: CASES / f"{name}.toml" for name in ("rsil_string", "rhigh_residual")}
    paths["carts_composite"] = ROOT / "designs" / "carts_composite.toml"
    return {name: build(path, tmp_path_factory.mktemp(name)) for name, path in paths.items()}


# typed designs of each type

@pytest.mark.parametrize("name", ["rsil_string", "rhigh_residual", "carts_composite"])
def test_typed_design_builds_every_view_and_matches_the_kit_lvs(built, tmp_path, name):
    views = built[name]
    assert all(view.is_file() for view in views.values())
    result = lvs_klayout.run(views["gds"], views["cdl"], name, tmp_path / "checks")
    assert result["match"] is True, result["detail"]


def test_composite_cdl_holds_both_parts_with_their_types_and_sizes(built):
    lines = built["carts_composite"]["cdl"].read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("R")]
    found = [(fields[4], fields[5], fields[6]) for fields in devices]
    assert found == [("rsil", "w=0.5u", "l=76.2u")] * 4 + [("rhigh", "w=0.5u", "l=1.695u")]
    assert [fields[1:3] for fields in devices] == [["A", "n1"], ["n1", "n2"], ["n2", "n3"], ["n3", "n4"], ["n4", "B"]]
    assert "* The layout holds 4 dummy units with every terminal on SUB." in lines


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, kind", [("rsil_string", "rsil"), ("rhigh_residual", "rhigh")])
def test_value_and_tc_at_each_res_corner_against_the_kit_card_by_hand(built, tmp_path, name, kind, corner):
    tree = design.read(CASES / f"{name}.toml").tree
    with spice.kit_environment(KIT):
        value, tc = CORNER_TC.measure(name, built[name]["spice"], corner, tmp_path)
    hand_value, hand_tc = string_by_hand(kit_model(kind, corner), units(tree)[0], float(value_in_units(tree)))
    assert value == pytest.approx(hand_value, rel=0.002)
    assert tc == pytest.approx(hand_tc, abs=1.0)


# limits of each type

LIMITS = {"rppd": (0.5, 0.5), "rsil": (0.5, 0.5), "rhigh": (0.5, 0.96)}


@pytest.mark.parametrize("kind", sorted(LIMITS))
@pytest.mark.parametrize("field", ["w_um", "l_um"])
def test_a_unit_just_below_the_minimum_is_refused_and_writes_no_view(tmp_path, kind, field):
    w, l = LIMITS[kind]
    sizes = {"w_um": w, "l_um": l}
    sizes[field] -= 0.005
    path = tmp_path / "small.toml"
    path.write_text(f'name = "small"\nkit = "ihp-sg13g2"\ntype = "{kind}"\ntarget_r_ohm = 1000.0\n'
                    f'target_tc_ppm = 0\nw_um = {sizes["w_um"]:.3f}\nl_um = {sizes["l_um"]:.3f}\ntree = "s(2*u)"\n')
    result = carts("build", str(path), "--build", str(tmp_path / "build"), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.strip() == (f"carts: error: {path}: unit {sizes['w_um']:g} x {sizes['l_um']:g} um is below "
                                     f"the {kind} minimum {w:g} x {l:g} um")
    assert sorted(item.name for item in tmp_path.rglob("*") if item.is_file()) == ["small.toml"]


@pytest.mark.parametrize("kind", sorted(LIMITS))
def test_a_unit_at_the_minimum_is_read(tmp_path, kind):
    w, l = LIMITS[kind]
    path = tmp_path / "least.toml"
    path.write_text(f'name = "least"\nkit = "ihp-sg13g2"\ntype = "{kind}"\ntarget_r_ohm = 1000.0\n'
                    f'target_tc_ppm = 0\nw_um = {w:.3f}\nl_um = {l:.3f}\ntree = "s(2*u)"\n')
    unit = units(design.read(path).tree)[0]
    assert (unit.type.name, unit.w, unit.l) == (kind, w, l)


# corner script inputs

def test_corner_script_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert CORNER_TC.main(["carts_rsil"]) == 2
    assert "build/extracted/carts_rsil.spice not found" in capsys.readouterr().err


def test_corner_script_fails_on_a_garbled_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    netlist = tmp_path / "build" / "extracted" / "garbled.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt garbled A B SUB\nX0 A B SUB rsil l=\n")
    assert CORNER_TC.main(["garbled", "--folder", str(tmp_path / "runs")]) == 2
    assert capsys.readouterr().err.startswith("corner_tc: ")
