import json
import subprocess
import sys
from pathlib import Path

import pytest

import layout_cases
from carts import design, spice
from carts.characterise import characterise
from carts.kit import KIT
from carts.model import units, value_in_units
from kit_models import string_by_hand

ROOT = Path(__file__).resolve().parents[1]
CORNER_TC = layout_cases.load(ROOT / "scripts" / "corner_tc.py", "corner_tc_under_test")


@pytest.fixture(scope="module")
def fit(tmp_path_factory):
    root = tmp_path_factory.mktemp("fit")
    characterise("rppd", "typ", root=str(root))
    return json.loads((root / "rppd_typ.json").read_text())["fields"]


# Build from the project's root, so that a copy of the project builds with its own carts and not the installed one.
def netlist(name, folder):
    built = subprocess.run([sys.executable, "-m", "carts.cli", "build", str(ROOT / "designs" / f"{name}.toml"),
                            "--build", str(folder / "build"), "--no-gds"], capture_output=True, text=True, cwd=ROOT)
    assert built.returncode == 0, built.stderr
    return folder / "build" / "spice" / f"{name}.spice"


# The TC is compared to 2 ppm/C, since a dropped sign moves it by 200 ppm/C and a factor of 2 by 50 ppm/C or more.
@pytest.mark.parametrize("name", ["carts_rptc", "carts_rntc"])
def test_signed_tc_at_typical_against_the_fit_by_hand(fit, tmp_path, name):
    cell = design.read(ROOT / "designs" / f"{name}.toml")
    with spice.kit_environment(KIT):
        value, tc = CORNER_TC.measure(name, netlist(name, tmp_path), "typ", tmp_path / "runs")
    hand_value, hand_tc = string_by_hand(fit, units(cell.tree)[0], float(value_in_units(cell.tree)))
    assert value == pytest.approx(hand_value, rel=0.002)
    assert tc == pytest.approx(hand_tc, abs=2.0)
    assert hand_tc == pytest.approx(cell.target_tc, abs=2.0)
