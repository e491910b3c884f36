import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from blocks.cgm_bias import reductions
from blocks.cgm_bias.block import TRIMMED
from carts.design import read
from carts.model import CartsError
from post_checks import assert_generated, assert_refused, printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_post_startup"
GENERATOR = CASES / "generate.py"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
DECK = ROOT / "blocks" / "cgm_bias" / "startup_trim.sp"
DESIGN = str(CASES / "design.toml")

# the case design's unit is 13000 / 13 ohm
RESISTANCE = {0: 16875.0, 63: 9000.0}


def run(tmp_path, files, arguments=(DESIGN,), temperature="27", folder=True):
    for data, case in files.items():
        if case is not None:
            shutil.copy(CASES / case, tmp_path / data)
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([PYTHON, "-m", "blocks.cgm_bias.startup_trim_post", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def startup(tmp_path, code0=("op_code0_hand.dat", "code0_entry_3us.dat"),
            code63=("op_code63_hand.dat", "code63_entry_2us.dat"), **options):
    files = {"startup_op_code0.dat": code0[0], "startup_code0.dat": code0[1],
             "startup_op_code63.dat": code63[0], "startup_code63.dat": code63[1]}
    return run(tmp_path, files, **options)


def lines(worst, code0, code63):
    return [f"t95_us = {worst}", f"t95_code0_us = {code0}", f"t95_code63_us = {code63}"]


def test_cases_are_the_generators_output(tmp_path):
    assert_generated(GENERATOR, tmp_path, PYTHON, rel_tol=1e-9)


# trim units by hand

@pytest.mark.parametrize("code, units", [
    (0, Fraction(9) + Fraction(1, 8) + Fraction(1, 4) + Fraction(1, 2) + 1 + 2 + 4),
    (1, Fraction(9) + Fraction(1, 4) + Fraction(1, 2) + 1 + 2 + 4),
    (62, Fraction(9) + Fraction(1, 8)),
    (63, Fraction(9)),
])
def test_trim_units_by_hand(code, units):
    assert reductions.trim_units(code, TRIMMED.trim) == units


@pytest.mark.parametrize("code", [-1, 64, 1.0, True, "3"])
def test_trim_units_refuses_a_code_outside_the_six_bits(code):
    with pytest.raises(CartsError, match="not a whole number from 0 to 63"):
        reductions.trim_units(code, TRIMMED.trim)


@pytest.mark.parametrize("code", [0, 63])
def test_trim_resistance_of_the_case_design(code):
    assert reductions.trim_resistance(code, read(DESIGN), TRIMMED.trim) == pytest.approx(RESISTANCE[code], rel=1e-12)


# Each code settles on its own hand value, which lies 23 % below and 44 % above the target's, so the first
# release's window round the carts_rzt target would print both as dead (design review DR14).
def test_both_codes_start_on_their_own_hand_values(tmp_path):
    target = reductions.hand_current(27, read(DESIGN).target_r)
    for resistance in RESISTANCE.values():
        assert not reductions.started(reductions.hand_current(27, resistance), target)
    assert printed(startup(tmp_path)) == lines("3.0100", "3.0100", "2.0100")


def test_worse_code_is_code_63(tmp_path):
    result = startup(tmp_path, code0=("op_code0_hand.dat", "code0_entry_2us.dat"),
                     code63=("op_code63_hand.dat", "code63_entry_3us.dat"))
    assert printed(result) == lines("3.0100", "2.0100", "3.0100")


@pytest.mark.parametrize("side, code0_time", [
    ("up19", "5.0100"),
    ("down19", "5.0100"),
    ("up21", "40.0000"),
    ("down21", "40.0000"),
])
def test_code0_inside_and_outside_its_window(tmp_path, side, code0_time):
    result = startup(tmp_path, code0=(f"op_code0_{side}.dat", f"code0_{side}.dat"))
    assert printed(result) == lines(code0_time, code0_time, "2.0100")


@pytest.mark.parametrize("side, code63_time", [
    ("up19", "5.0100"),
    ("down19", "5.0100"),
    ("up21", "40.0000"),
    ("down21", "40.0000"),
])
def test_code63_inside_and_outside_its_window(tmp_path, side, code63_time):
    result = startup(tmp_path, code63=(f"op_code63_{side}.dat", f"code63_{side}.dat"))
    assert printed(result) == lines(code63_time, "3.0100", code63_time)


def test_code0_that_never_starts(tmp_path):
    result = startup(tmp_path, code0=("op_code0_hand.dat", "dead.dat"))
    assert printed(result) == lines("40.0000", "40.0000", "2.0100")


def test_code63_that_never_starts_with_a_dead_operating_point(tmp_path):
    result = startup(tmp_path, code63=("op_dead.dat", "dead.dat"))
    assert printed(result) == lines("40.0000", "3.0100", "40.0000")


# the -40 C hand values lie 22 % below those at 27 C
@pytest.mark.parametrize("temperature, expected", [
    ("-40", lines("4.0100", "4.0100", "4.0100")),
    ("27", lines("40.0000", "40.0000", "40.0000")),
])
def test_hand_values_follow_the_run_temperature(tmp_path, temperature, expected):
    result = startup(tmp_path, code0=("op_code0_cold.dat", "code0_cold.dat"),
                     code63=("op_code63_cold.dat", "code63_cold.dat"), temperature=temperature)
    assert printed(result) == expected


@pytest.mark.parametrize("role", ["startup_code0.dat", "startup_code63.dat"])
@pytest.mark.parametrize("case, message", [
    ("word.dat", ".dat:4:"),
    ("nan.dat", ".dat:4:"),
    ("three_columns.dat", "expected 2 numbers"),
    ("falling_time.dat", "does not rise"),
    ("one_row.dat", "no waveform"),
    ("empty.dat", "no data"),
    (None, "No such file"),
])
def test_refuses_a_bad_or_missing_waveform(tmp_path, role, case, message):
    code = 0 if role == "startup_code0.dat" else 63
    pair = (f"op_code{code}_hand.dat", case)
    result = startup(tmp_path, **{f"code{code}": pair})
    assert_refused(result, message)
    assert role in result.stderr


@pytest.mark.parametrize("role", ["startup_op_code0.dat", "startup_op_code63.dat"])
@pytest.mark.parametrize("case, message", [
    ("op_two.dat", "got 2 words"),
    ("op_word.dat", "'ampere' is not a number"),
    ("op_empty.dat", "got 0 words"),
    (None, "No such file"),
])
def test_refuses_a_bad_or_missing_operating_point(tmp_path, role, case, message):
    code = 0 if role == "startup_op_code0.dat" else 63
    pair = (case, f"code{code}_entry_2us.dat")
    result = startup(tmp_path, **{f"code{code}": pair})
    assert_refused(result, message)
    assert role in result.stderr


@pytest.mark.parametrize("arguments, temperature, folder, message", [
    ((), "27", True, "one argument"),
    ((DESIGN, DESIGN), "27", True, "one argument"),
    ((str(CASES / "absent.toml"),), "27", True, "no such design file"),
    ((str(CASES / "dead.dat"),), "27", True, "not valid TOML"),
    ((DESIGN,), None, True, "SIGNOFF_TEMP is not set"),
    ((DESIGN,), "warm", True, "'warm' is not a temperature"),
    ((DESIGN,), "27", False, "SIGNOFF_DIR is not set"),
])
def test_refuses_a_bad_argument_or_environment(tmp_path, arguments, temperature, folder, message):
    assert_refused(startup(tmp_path, arguments=arguments, temperature=temperature, folder=folder), message)


# deck

@pytest.mark.parametrize("pattern", [
    r'^\s*echo\s+"\$&ibias"\s*>\s*startup_op_code0\.dat\s*$',
    r"^\s*wrdata\s+startup_code0\.dat\s+ibias\s*$",
    r'^\s*echo\s+"\$&ibias"\s*>\s*startup_op_code63\.dat\s*$',
    r"^\s*wrdata\s+startup_code63\.dat\s+ibias\s*$",
    r"^VDD\s+vdd\s+0\s+dc\s+\{vdd\}\s+pwl\(0 0 1u \{vdd\}\)\s*$",
    r"^RSIG\s+0\s+sig\s+\{rsig\}\s*$",
    r"^CIN\s+sig\s+in\s+\{cin\}\s*$",
])
def test_deck_writes_what_the_script_reads(pattern):
    assert re.search(pattern, DECK.read_text(), re.MULTILINE)


def test_deck_couples_in_as_the_plain_start_up_deck_does():
    coupling = re.compile(r"^\.param\s+cin=.*$", re.MULTILINE)
    (plain,) = coupling.findall((ROOT / "blocks" / "cgm_bias" / "startup.sp").read_text())
    (trimmed,) = coupling.findall(DECK.read_text())
    assert trimmed == plain


# The stand-in draws each code's hand value at the full supply and follows the 1 us ramp, so each code enters
# the 5 % band when the supply passes 95 % of its value.
def test_deck_on_a_stand_in_starts_both_codes_at_their_hand_values(tmp_path):
    text = DECK.read_text().splitlines(keepends=True)
    header = f".param vdd=1.2\n.temp 27\n.include {CASES / 'stand_in.spice'}\n"
    (tmp_path / "run.sp").write_text(text[0] + header + "".join(text[1:]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, check=True)

    for code, resistance in RESISTANCE.items():
        current = float((tmp_path / f"startup_op_code{code}.dat").read_text())
        assert current == pytest.approx(reductions.hand_current(27, resistance), rel=1e-5)
    figures = dict(line.split(" = ") for line in printed(run(tmp_path, {})))
    assert sorted(figures) == ["t95_code0_us", "t95_code63_us", "t95_us"]
    for name in ("t95_code0_us", "t95_code63_us"):
        assert 0.95 <= float(figures[name]) <= 0.97
