import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from kit_models import kit_model, string_by_hand

from blocks.cgm_bias import bench, reductions, schematic
from blocks.cgm_bias.block import PLAIN, RESISTOR_DESIGN, TRIMMED
from carts import design, spice
from carts.model import value_in_units
from carts.results import read_number, read_table, read_waveform
from carts.spice import Corner
from project_copy import bench_project

ROOT = Path(__file__).resolve().parents[1]
CODES = 2 ** len(TRIMMED.trim.segments)

# The start-up leaves 0.3 to 0.5 uA in its weak NMOS by design.
STARTUP_STATIC = 0.4e-6

# The comparison holds to about 0.01 %, while the LSB segment of 100 ohm counted twice where it is left in moves gm
# by about 1 %, so 0.1 % sits ten times above the one and ten times below the other. A bypassed segment counted
# twice adds only its share beside the switch, 3.6 ohm for the LSB, which this tolerance does not catch.
TOLERANCE = 0.001


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = bench_project(tmp_path_factory.mktemp("trim_hand") / "project")
    for name in ("cgm_bias_trim.toml", "cgm_bias_trim.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    return root


@pytest.fixture(scope="module")
def unit():
    """The resistance in ohm of one carts_rzt unit at 27 C, from the kit card's sheet and end resistance."""
    value, _ = string_by_hand(kit_model(), design.design_unit(design.read(ROOT / RESISTOR_DESIGN)), 1)
    return value


@pytest.fixture(scope="module")
def trim_run(root):
    return bench.run("trim", Corner(), root / "runs" / "trim", root, block=TRIMMED)


@pytest.fixture(scope="module")
def sweep(trim_run):
    gms = read_table(trim_run / "trim_codes.dat", 2)[:, 1]
    assert gms.size == CODES
    return int(read_number(trim_run / "trim_choice.dat")), gms


# The core's base currents and Early effect take about 1.1 % off ln 8 / R. cgm_bias with the trimmed block's npn
# count has the same core on 13 units with no switch, so its gm over ln 8 / R at the same corner gives that share,
# and the trimmed block is compared with ln 8 / R times it.
@pytest.fixture(scope="module")
def core_share(root, unit):
    core = replace(PLAIN, units=TRIMMED.units)
    (root / PLAIN.netlist).write_text(schematic.netlist(core))
    folder = bench.run("gm", Corner(), root / "runs" / "gm", root)
    temperatures, gms = read_waveform(folder / "gm.dat", 2)
    index = np.flatnonzero(np.isclose(temperatures, 27.0))
    assert index.size == 1, f"the gm bench holds 27 C {index.size} times"
    resistance = float(value_in_units(design.read(ROOT / RESISTOR_DESIGN).tree)) * unit
    share = float(gms[index[0]]) * resistance / math.log(PLAIN.ratio)
    assert share == pytest.approx(1, abs=0.02)
    return share


def switch_conductances(root, code):
    """The drain-source conductance in S of each trim switch at the operating point of a code, at tt and 27 C."""
    lines = ["cgm_bias_trim switches at one code", "VDD vdd 0 dc {vdd}", "VOUT out 0 dc {vdd}",
             "VSIG sig 0 dc 0", "CIN sig in 100p"]
    for bit in range(len(TRIMMED.trim.segments)):
        lines.append(f"VT{bit} t{bit} 0 dc {'{vdd}' if code >> bit & 1 else 0}")
    lines.append("XDUT vdd 0 in out t0 t1 t2 t3 t4 t5 cgm_bias_trim")
    conductances = " ".join(f"$&@n.xdut.xms{bit}.nsg13_lv_nmos[gds]" for bit in range(len(TRIMMED.trim.segments)))
    lines += [".control", "set num_threads=1", "op", f'echo "{conductances}" > switches.dat', ".endc", ".end"]
    folder = spice.run_bench("\n".join(lines) + "\n", TRIMMED.netlists, Corner(), root / "runs" / f"switches_{code}",
                             TRIMMED.config, root)
    (row,) = read_table(folder / "switches.dat", len(TRIMMED.trim.segments))
    assert np.all(row > 0)
    return row


def segment_resistance(segment, unit):
    return unit / segment.units if segment.parallel else unit * segment.units


def hand_resistance(code, unit, conductances, twice=None):
    """R in ohm of a code, the fixed string, each segment left in and each bypassed segment in parallel with its
    switch, with the segment of bit twice counted twice."""
    resistance = TRIMMED.trim.fixed_units * unit
    for bit, segment in enumerate(TRIMMED.trim.segments):
        value = segment_resistance(segment, unit)
        if code >> bit & 1:
            value = 1 / (1 / value + conductances[bit])
        resistance += value * (2 if bit == twice else 1)
    return resistance


# The chosen code and the same code with its LSB turned over, so that the LSB is left in at one of the two.
@pytest.mark.parametrize("flip", [0, 1])
def test_trimmed_gm_at_typical_is_ln8_over_the_codes_resistance(root, unit, sweep, core_share, flip):
    chosen, gms = sweep
    code = chosen ^ flip
    conductances = switch_conductances(root, code)
    hand = core_share * math.log(TRIMMED.ratio) / hand_resistance(code, unit, conductances)
    assert gms[code] == pytest.approx(hand, rel=TOLERANCE)

    # the LSB counted twice while left in fails
    if not code & 1:
        twice = core_share * math.log(TRIMMED.ratio) / hand_resistance(code, unit, conductances, twice=0)
        assert gms[code] != pytest.approx(twice, rel=TOLERANCE)


def test_supply_current_at_typical_is_three_branches_and_the_startup(root, unit, trim_run, sweep):
    chosen, _ = sweep
    temperatures, _, currents = read_table(trim_run / "trim_temp.dat", 3).T
    (index,) = np.flatnonzero(np.isclose(temperatures, 27.0))
    resistance = hand_resistance(chosen, unit, switch_conductances(root, chosen))
    hand = 3 * reductions.hand_current(27.0, resistance) + STARTUP_STATIC

    # 2 % of the hand value is about 0.3 uA, while the stage's branch left out takes a third off
    assert currents[index] == pytest.approx(hand, rel=0.02)
