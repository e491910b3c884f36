import math
from pathlib import Path

import numpy as np
import pytest

from blocks.cgm_bias import bench, crossings, reductions
from blocks.cgm_bias.block import PLAIN
from carts import spice
from carts.results import read_number, read_waveform
from carts.spice import Corner
from project_copy import bench_project

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "cgm_bias.spice"
COLD_LOW = Corner(vdd=1.08, temp=-40.0)

# emission coefficient nf of the kit's npn13G2 model
EMISSION = 1.018

# The start-up leaves 0.3 to 0.5 uA in its weak NMOS by design, and the op bench does not print that branch.
STARTUP_STATIC = 0.4e-6


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return bench_project(tmp_path_factory.mktemp("hand") / "project")


@pytest.fixture(scope="module")
def resistance(root):
    bench_text = (root / "benches" / "value.sp").read_text()
    folder = spice.run_bench(bench_text, PLAIN.netlists, Corner(), root / "runs" / "value", PLAIN.config, root)
    return read_number(folder / "value.dat")


def extracted_cells():
    # The extracted netlist is a build product that CI makes before the tests, so a missing one fails.
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, make extract writes it"
    return [str(EXTRACTED)]


def gm_at(root, corner, temperature, name, cells=None):
    folder = bench.run("gm", corner, root / "runs" / name, root, cells=cells)
    temperatures, gms = read_waveform(folder / "gm.dat", 2)
    index = np.flatnonzero(np.isclose(temperatures, temperature))
    assert index.size == 1, f"the gm bench holds {temperature:g} C {index.size} times"
    return float(gms[index[0]])


def test_gm_at_typical_is_ln8_over_r(root, resistance):
    gm = gm_at(root, Corner(), 27.0, "gm_tt")
    hand = math.log(PLAIN.ratio) / resistance
    assert gm == pytest.approx(hand, rel=0.05)


def test_gm_at_typical_on_the_extracted_netlist_is_ln8_over_r(root, resistance):
    gm = gm_at(root, Corner(), 27.0, "gm_tt_extracted", extracted_cells())
    hand = math.log(PLAIN.ratio) / resistance
    assert gm == pytest.approx(hand, rel=0.05)


def test_stage_gm_on_the_extracted_netlist_is_its_current_over_nf_vt(root, resistance):
    cells = extracted_cells()
    gm = gm_at(root, Corner(), 27.0, "gm_tt_extracted_stage", cells)
    folder = bench.run("op", Corner(), root / "runs" / "op_tt_extracted", root, cells=cells)
    current = crossings.op_figures(folder, Corner(), resistance)["ibias_ua"] * 1e-6
    hand = current / (EMISSION * reductions.thermal_voltage(27.0))

    # The model's reverse Early voltage takes another 0.5 % off gm, and 1 % still fails 50 ohm in the stage's emitter or nf multiplied in.
    assert gm == pytest.approx(hand, rel=0.01)


def test_supply_current_at_typical_is_three_branches_and_the_startup(root, resistance):
    folder = bench.run("op", Corner(), root / "runs" / "op_tt", root)
    idd = crossings.op_figures(folder, Corner(), resistance)["idd_ua"] * 1e-6
    hand = 3 * reductions.hand_current(27.0, resistance) + STARTUP_STATIC

    # 2 % of the hand value is about 0.3 uA, so a doubled start-up current fails as well as a doubled branch
    assert idd == pytest.approx(hand, rel=0.02)


def test_typical_gm_from_the_step_is_the_ac_gm(root, tmp_path):
    output = tmp_path / "typical.inc"
    step = bench.typical(output, root)
    assert reductions.read_typical(output) == pytest.approx(step * 1e6, abs=5e-4)
    assert step == pytest.approx(gm_at(root, COLD_LOW, -40.0, "gm_cold_low"), rel=0.02)
