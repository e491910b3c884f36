import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from blocks.cgm_bias import reductions, trim_post
from blocks.cgm_bias.block import RESISTOR_DESIGN, TRIMMED
from carts.design import read
from carts.model import CartsError
from post_checks import assert_generated, assert_refused, printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_post"
GENERATOR = CASES / "generate.py"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
DECK = ROOT / "blocks" / "cgm_bias" / "trim.sp"


# The script reads the design file from its working folder, as signoff starts it in the project's root, so each
# run gets a folder with the case's design file in it.
def run(tmp_path, codes="codes_rising.dat", choice="choice_32.dat", temperatures="temp_typical.dat",
        design="design.toml", arguments=(), folder=True, cases=CASES):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    for data, case in (("trim_codes.dat", codes), ("trim_choice.dat", choice), ("trim_temp.dat", temperatures)):
        if case is not None:
            shutil.copy(cases / case, run_folder / data)
    if design is not None:
        (tmp_path / RESISTOR_DESIGN).parent.mkdir(parents=True)
        shutil.copy(cases / design, tmp_path / RESISTOR_DESIGN)

    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    environment["PYTHONPATH"] = str(ROOT)
    if folder:
        environment["SIGNOFF_DIR"] = str(run_folder)
    return subprocess.run([PYTHON, "-m", "blocks.cgm_bias.trim_post", *arguments],
                          capture_output=True, text=True, cwd=tmp_path, env=environment)


def figures(code=32, gm_err="-0.119", gm_temp="0.600", step_min="0.550", step_max="1.750", idd="14.500"):
    return [f"code = {code}", f"gm_err_pct = {gm_err}", f"gm_temp_pct = {gm_temp}", f"step_min_pct = {step_min}",
            f"step_max_pct = {step_max}", f"idd_ua = {idd}"]


def generated(folder):
    subprocess.run([PYTHON, str(GENERATOR), str(folder)], check=True, cwd=ROOT, capture_output=True)
    return folder


# The numbers are compared to 1e-12, because log() may differ in its last bit from one machine to another.
def test_cases_are_the_generators_output(tmp_path):
    assert_generated(GENERATOR, tmp_path, PYTHON, rel_tol=1e-12, mark="#")


# the deck against the script

@pytest.mark.parametrize("pattern", [
    r'^\s*echo\s+"\$code \$&gm_s"\s*>>\s*trim_codes\.dat\s*$',
    r'^\s*echo\s+"\$chosen"\s*>\s*trim_choice\.dat\s*$',
    r'^\s*echo\s+"\$temperature \$&gm_s \$idd"\s*>>\s*trim_temp\.dat\s*$',
    r"^\s*let\s+idd_a\s*=\s*-\(i\(vdd\)\s*\+\s*i\(vout\)\)\s*$",
    r"^\s*if\s+miss\s*<\s*\$best\s*$",
])
def test_deck_writes_what_the_script_reads(pattern):
    assert re.search(pattern, DECK.read_text(), re.MULTILINE)


def test_deck_sweeps_the_codes_and_temperatures_that_the_script_expects():
    text = DECK.read_text()
    codes = re.search(r"^\s*foreach\s+code\s+(.*)$", text, re.MULTILINE).group(1).split()
    temperatures = re.search(r"^\s*foreach\s+temperature\s+(.*)$", text, re.MULTILINE).group(1).split()
    assert [int(code) for code in codes] == list(range(trim_post.CODES))
    assert tuple(float(value) for value in temperatures) == trim_post.TEMPERATURES


def test_deck_target_is_the_blocks_target():
    text = DECK.read_text()
    deck_target = float(re.search(r"^\s*let\s+miss\s*=\s*abs\(gm_s\s*-\s*(\S+)\)\s*$", text, re.MULTILINE).group(1))
    target = reductions.trim_target(read(ROOT / RESISTOR_DESIGN).target_r, TRIMMED.ratio)
    assert deck_target == pytest.approx(target, rel=1e-5)


# the figures

def test_typical_sweep(tmp_path):
    assert printed(run(tmp_path)) == figures()


# rising steps put the least first and the greatest last, falling steps the other way round
@pytest.mark.parametrize("codes, step_min, step_max", [
    ("codes_rising.dat", "0.550", "1.750"),
    ("codes_falling.dat", "0.550", "1.750"),
    ("codes_flat.dat", "0.000", "1.750"),
    ("codes_step_0249.dat", "0.249", "1.750"),
    ("codes_step_0251.dat", "0.251", "1.750"),
    ("codes_step_1990.dat", "0.550", "1.990"),
    ("codes_step_2010.dat", "0.550", "2.010"),
    ("codes_step_2010_first.dat", "0.550", "2.010"),
    ("codes_dip.dat", "0.300", "1.750"),
    ("codes_drop.dat", "0.550", "2.100"),
])
def test_steps(tmp_path, codes, step_min, step_max):
    assert printed(run(tmp_path, codes)) == figures(step_min=step_min, step_max=step_max)


# Codes 32 and 33 miss the target by the same amount, from below and from above, and the lower code wins. The
# cases are written afresh on this machine, so that the generator's target is the script's to the last bit.
def test_tie_goes_to_the_lower_code(tmp_path):
    cases = generated(tmp_path / "cases")
    assert printed(run(tmp_path, "codes_tie.dat", cases=cases)) == figures(step_min="0.238")


def test_deck_choice_other_than_the_nearest_code(tmp_path):
    cases = generated(tmp_path / "cases")
    result = run(tmp_path, "codes_rising.dat", "choice_33.dat", cases=cases)
    assert_refused(result, "the deck chose code 33, but code 32 lies nearest 200.000 uS")


# The deck may take either code of a tie that six printed digits cannot split, so its choice of 33 stands and is
# carried to the temperature run, whose 27 C gm was written for code 32.
def test_deck_choice_of_the_other_code_of_a_tie_is_taken(tmp_path):
    cases = generated(tmp_path / "cases")
    result = run(tmp_path, "codes_tie.dat", "choice_33.dat", cases=cases)
    assert_refused(result, "but the sweep gives code 33 200.239 uS")


@pytest.mark.parametrize("name, code, gm_err", [
    ("low_099", 63, "-0.990"),
    ("low_101", 63, "-1.010"),
    ("high_099", 0, "0.990"),
    ("high_101", 0, "1.010"),
])
def test_range_that_ends_short_of_the_target(tmp_path, name, code, gm_err):
    result = run(tmp_path, f"codes_{name}.dat", f"choice_{code}.dat", f"temp_{name}.dat")
    assert printed(result) == figures(code=code, gm_err=gm_err, gm_temp=gm_err.lstrip("-"))


@pytest.mark.parametrize("temperatures, gm_temp", [
    ("temp_cold_high_299.dat", "2.990"),
    ("temp_cold_high_301.dat", "3.010"),
    ("temp_cold_low_301.dat", "3.010"),
    ("temp_hot_high_301.dat", "3.010"),
    ("temp_hot_low_299.dat", "2.990"),
    ("temp_hot_low_301.dat", "3.010"),
])
def test_worst_gm_over_temperature_at_either_end(tmp_path, temperatures, gm_temp):
    assert printed(run(tmp_path, temperatures=temperatures)) == figures(gm_temp=gm_temp)


# the 35 uA at -20 C lies outside the row's temperatures
@pytest.mark.parametrize("temperatures, idd", [
    ("temp_idd_cold_2999.dat", "29.990"),
    ("temp_idd_cold_3001.dat", "30.010"),
    ("temp_idd_27_3001.dat", "30.010"),
    ("temp_idd_hot_2999.dat", "29.990"),
    ("temp_idd_hot_3001.dat", "30.010"),
    ("temp_idd_minus20.dat", "14.500"),
])
def test_greatest_supply_current_at_minus_40_27_and_125(tmp_path, temperatures, idd):
    assert printed(run(tmp_path, temperatures=temperatures)) == figures(idd=idd)


def test_gm_at_27_just_inside_the_agreement_with_the_sweep(tmp_path):
    assert printed(run(tmp_path, temperatures="temp_27_apart_0015.dat")) == figures(gm_err="-0.104")


def test_gm_at_27_just_outside_the_agreement_with_the_sweep(tmp_path):
    assert_refused(run(tmp_path, temperatures="temp_27_apart_0025.dat"), "but the sweep gives code 32")


# refusals

@pytest.mark.parametrize("codes, message", [
    ("codes_63_lines.dat", "holds 63 codes, not 64"),
    ("codes_65_lines.dat", "holds 65 codes, not 64"),
    ("codes_appended_twice.dat", "holds 128 codes, not 64"),
    ("codes_from_1.dat", "code 1 stands where code 0 belongs"),
    ("codes_swapped.dat", "code 21 stands where code 20 belongs"),
    ("codes_repeated.dat", "code 20 stands where code 21 belongs"),
    ("codes_word.dat", "trim_codes.dat:7:"),
    ("codes_nan.dat", "trim_codes.dat:7:"),
    ("codes_inf.dat", "trim_codes.dat:7:"),
    ("codes_three_columns.dat", "expected 2 numbers"),
    ("codes_empty.dat", "trim_codes.dat: no data"),
    (None, "trim_codes.dat"),
])
def test_refuses_a_bad_code_sweep(tmp_path, codes, message):
    assert_refused(run(tmp_path, codes), message)


@pytest.mark.parametrize("choice, message", [
    ("choice_64.dat", "the code 64 is not a whole number from 0 to 63"),
    ("choice_minus_1.dat", "the code -1 is not a whole number from 0 to 63"),
    ("choice_half.dat", "the code 32.5 is not a whole number from 0 to 63"),
    ("choice_word.dat", "'code' is not a number"),
    ("choice_nan.dat", "is not finite"),
    ("choice_two.dat", "got 2 words"),
    ("choice_empty.dat", "got 0 words"),
    (None, "trim_choice.dat"),
])
def test_refuses_a_bad_choice(tmp_path, choice, message):
    assert_refused(run(tmp_path, choice=choice), message)


@pytest.mark.parametrize("temperatures, message", [
    ("temp_no_125.dat", "the temperatures are -40 -20 0 27 50 75 100 C"),
    ("temp_to_130.dat", "the temperatures are -40 -20 0 27 50 75 100 130 C"),
    ("temp_reversed.dat", "the temperatures are 125 100 75 50 27 0 -20 -40 C"),
    ("temp_appended_twice.dat", "the temperatures are -40 -20 0 27 50 75 100 125 -40"),
    ("temp_zero_gm_27.dat", "not positive"),
    ("temp_negative_idd.dat", "a supply current is not positive"),
    ("temp_zero_idd.dat", "a supply current is not positive"),
    ("temp_word.dat", "trim_temp.dat:2:"),
    ("temp_nan.dat", "trim_temp.dat:2:"),
    ("temp_inf.dat", "trim_temp.dat:2:"),
    ("temp_two_columns.dat", "expected 3 numbers"),
    ("temp_empty.dat", "trim_temp.dat: no data"),
    (None, "trim_temp.dat"),
])
def test_refuses_a_bad_temperature_run(tmp_path, temperatures, message):
    assert_refused(run(tmp_path, temperatures=temperatures), message)


@pytest.mark.parametrize("design, arguments, folder, message", [
    (None, (), True, "no such design file"),
    ("design_garbled.toml", (), True, "not valid TOML"),
    ("design.toml", ("designs/carts_rzt.toml",), True, "expected no argument"),
    ("design.toml", (), False, "SIGNOFF_DIR is not set"),
])
def test_refuses_a_bad_design_argument_or_environment(tmp_path, design, arguments, folder, message):
    assert_refused(run(tmp_path, design=design, arguments=arguments, folder=folder), message)


# reductions

def test_target_of_the_design_is_200_us():
    target = reductions.trim_target(read(ROOT / RESISTOR_DESIGN).target_r, TRIMMED.ratio)
    assert target == pytest.approx(200e-6, rel=1e-5)
    assert reductions.trim_target(10000.0, 8) == pytest.approx(math.log(8) / 10000.0, rel=1e-12)


@pytest.mark.parametrize("resistance, ratio, message", [
    (0.0, 8, "not a positive number"),
    (-10397.2, 8, "not a positive number"),
    (math.nan, 8, "not a positive number"),
    (math.inf, 8, "not a positive number"),
    (10397.2, 1, "not above 1"),
])
def test_target_refuses_a_bad_resistance_or_ratio(resistance, ratio, message):
    with pytest.raises(CartsError, match=message):
        reductions.trim_target(resistance, ratio)


# The lower code wins whichever side of the target it lies on.
@pytest.mark.parametrize("gms, code", [
    ([1.0, 3.0], 0),
    ([3.0, 1.0], 0),
    ([0.0, 1.0, 3.0, 4.0], 1),
    ([4.0, 3.0, 1.0, 0.0], 1),
    ([1.0, 2.9], 1),
    ([2.9, 1.0], 0),
])
def test_nearest_code_of_equal_and_unequal_misses(gms, code):
    assert reductions.nearest_code(gms, 2.0) == code


@pytest.mark.parametrize("gms, least, greatest", [
    ([0.0, 1.0, 3.0], 1.0, 2.0),
    ([3.0, 1.0, 0.0], 1.0, 2.0),
    ([0.0, 2.0, 1.5], 0.5, 2.0),
    ([0.0, 1.0, -1.5], 1.0, 2.5),
    ([0.0, 1.0, 1.0], 0.0, 1.0),
])
def test_steps_are_magnitudes_in_percent_of_the_target(gms, least, greatest):
    assert reductions.code_steps(gms, 100.0) == pytest.approx((least, greatest), abs=1e-12)


def test_steps_refuse_a_single_code():
    with pytest.raises(CartsError, match="no step"):
        reductions.code_steps([1.0], 100.0)


def rising_tables():
    generator = np.random.default_rng(19)
    tables = [150e-6 * 1.006 ** np.arange(64), 100.0 + 2.0 * np.arange(64), 150e-6 + 1e-6 * np.arange(64) ** 1.2]
    for _ in range(8):
        tables.append(150e-6 + np.cumsum(generator.uniform(0.2e-6, 4e-6, 64)))
    return tables


def targets(gms):
    """Each code's gm and a hair either side of it and of each midpoint, and a target past each end."""
    hair = 1e-9 * gms[-1]
    midpoints = (gms[:-1] + gms[1:]) / 2
    return np.concatenate([gms, gms - hair, gms + hair, midpoints - hair, midpoints + hair,
                           [gms[0] / 2, gms[0] - hair, gms[-1] + hair, 2 * gms[-1]]])


@pytest.mark.parametrize("table", range(len(rising_tables())))
def test_successive_approximation_lands_on_the_nearest_code(table):
    gms = rising_tables()[table]
    for target in targets(gms):
        assert reductions.successive_code(gms, target) == reductions.nearest_code(gms, target), target


@pytest.mark.parametrize("code", [0, 1, 31, 32, 62, 63])
def test_successive_approximation_just_above_and_below_a_code(code):
    gms = 150e-6 * 1.006 ** np.arange(64)
    for target in (gms[code] * (1 - 1e-9), gms[code], gms[code] * (1 + 1e-9)):
        assert reductions.successive_code(gms, target) == code
        assert reductions.nearest_code(gms, target) == code


@pytest.mark.parametrize("target, code", [(1e-6, 0), (1.0, 63)])
def test_successive_approximation_past_either_end(target, code):
    gms = 150e-6 * 1.006 ** np.arange(64)
    assert reductions.successive_code(gms, target) == code


# 165 lies halfway between code 32 at 164 and code 33 at 166
def test_successive_approximation_tie_goes_to_the_lower_code():
    gms = 100.0 + 2.0 * np.arange(64)
    assert reductions.successive_code(gms, 165.0) == reductions.nearest_code(gms, 165.0) == 32


@pytest.mark.parametrize("size", [1, 3, 63, 65])
def test_successive_approximation_refuses_a_table_of_other_than_a_power_of_two(size):
    with pytest.raises(CartsError, match=f"not {size}"):
        reductions.successive_code(np.arange(size, dtype=float), 2.0)
