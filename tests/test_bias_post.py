import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from blocks.cgm_bias import reductions
from post_checks import assert_generated, assert_refused, printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias_post"
GENERATOR = CASES / "generate.py"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
DESIGN = str(CASES / "design.toml")
TYPICAL = str(CASES / "typical.inc")
TYPICAL_27 = str(CASES / "typical_27.inc")


def run(script, arguments, files, tmp_path, temperature="27", folder=True):
    for data, case in files.items():
        if case is not None:
            shutil.copy(CASES / case, tmp_path / data)
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([PYTHON, "-m", f"blocks.cgm_bias.{script}", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def startup(tmp_path, waveform, operating_point="startup_op_hand.dat", temperature="27", arguments=(DESIGN,),
            folder=True):
    files = {"startup.dat": waveform, "startup_op.dat": operating_point}
    return run("startup_post", arguments, files, tmp_path, temperature, folder)


def gm(tmp_path, sweep, arguments=(), temperature="27", folder=True):
    return run("gm_post", arguments, {"gm.dat": sweep}, tmp_path, temperature, folder)


def mc(tmp_path, waveform, arguments=(DESIGN, TYPICAL), temperature="-40", folder=True):
    return run("mc_post", arguments, {"mc.dat": waveform}, tmp_path, temperature, folder)


def spice_number(word):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", word.lower())
    assert match, word
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


# The numbers are compared to 1e-9, because exp() may differ in its last bit from one machine to another.
def test_cases_are_the_generators_output(tmp_path):
    assert_generated(GENERATOR, tmp_path, PYTHON, rel_tol=1e-9)


def test_mc_deck_steps_and_stops_where_the_reduction_reads():
    text = (ROOT / "blocks" / "cgm_bias" / "mc.sp").read_text()
    source = re.search(r"^VSTEP\s.*\bpwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    words = source.group(1).split()
    knots = [(spice_number(time), spice_number(value)) for time, value in zip(words[::2], words[1::2])]
    rise = next(index for index, (_, value) in enumerate(knots) if value != knots[0][1])
    assert knots[rise - 1][0] * 1e6 == pytest.approx(reductions.STEP_TIME * 1e6, rel=1e-9)
    assert knots[rise][0] < reductions.STEP_END

    tran = re.search(r"^\s*tran\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    assert spice_number(tran.group(2)) * 1e6 == pytest.approx(reductions.STEP_END * 1e6, rel=1e-9)
    assert re.search(r"^\s*wrdata\s+mc\.dat\s+v\(in\)\s+ibias\s*$", text, re.MULTILINE)
    assert re.search(r"^\s*set\s+wr_singlescale\s*$", text, re.MULTILINE)


@pytest.mark.parametrize("deck, pattern", [
    ("startup.sp", r'^\s*echo\s+"\$&ibias"\s*>\s*startup_op\.dat\s*$'),
    ("startup.sp", r"^\s*wrdata\s+startup\.dat\s+ibias\s*$"),
    ("startup.sp", r"^RSIG\s+0\s+sig\s+\{rsig\}\s*$"),
    ("startup.sp", r"^CIN\s+sig\s+in\s+\{cin\}\s*$"),
    ("gm.sp", r'^\s*echo\s+"\$temperature \$&gm_s"\s*>>\s*gm\.dat\s*$'),
    ("gm.sp", r"^\s*foreach\s+temperature\s+-40\b.*\b27\b.*\b125\s*$"),
])
def test_decks_write_what_the_scripts_read(deck, pattern):
    assert re.search(pattern, (ROOT / "blocks" / "cgm_bias" / deck).read_text(), re.MULTILINE)


# start-up, with the hand current VT ln 8 / 10 kohm at SIGNOFF_TEMP

@pytest.mark.parametrize("waveform, line", [
    ("startup_before_20us.dat", "t95_us = 19.9600"),
    ("startup_after_20us.dat", "t95_us = 20.0500"),
])
def test_startup_either_side_of_the_row_limit(tmp_path, waveform, line):
    assert printed(startup(tmp_path, waveform)) == [line]


# I (1 - exp(-t / tau)) with tau 2 us enters the 5 % band at tau ln 20 = 5.9915 us, on a grid of 10 ns there
def test_startup_hand_case_of_an_exponential(tmp_path):
    (line,) = printed(startup(tmp_path, "startup_tau_2us.dat"))
    name, value = line.split(" = ")
    entry_us = 2 * math.log(20)
    assert name == "t95_us"
    assert entry_us <= float(value) < entry_us + 0.01


def test_startup_of_a_reference_that_never_starts(tmp_path):
    assert printed(startup(tmp_path, "startup_dead.dat")) == ["t95_us = 40.0000"]


# the band is entered near 2 us, left on the overshoot and entered again at 24.005 us
def test_startup_counts_the_last_entry(tmp_path):
    assert printed(startup(tmp_path, "startup_overshoot.dat")) == ["t95_us = 24.0100"]


@pytest.mark.parametrize("waveform, operating_point, line", [
    ("startup_up19.dat", "startup_op_up19.dat", "t95_us = 5.0100"),
    ("startup_down19.dat", "startup_op_down19.dat", "t95_us = 5.0100"),
    ("startup_up21.dat", "startup_op_up21.dat", "t95_us = 40.0000"),
    ("startup_down21.dat", "startup_op_down21.dat", "t95_us = 40.0000"),
])
def test_startup_operating_point_inside_and_outside_the_window(tmp_path, waveform, operating_point, line):
    assert printed(startup(tmp_path, waveform, operating_point)) == [line]


# the -40 C operating point lies 22 % below the hand value at 27 C
@pytest.mark.parametrize("temperature, line", [("-40", "t95_us = 8.0100"), ("27", "t95_us = 40.0000")])
def test_startup_hand_value_follows_the_run_temperature(tmp_path, temperature, line):
    assert printed(startup(tmp_path, "startup_cold.dat", "startup_op_cold.dat", temperature)) == [line]


@pytest.mark.parametrize("waveform, operating_point, message", [
    ("startup_word.dat", "startup_op_hand.dat", "startup.dat:4:"),
    ("startup_nan.dat", "startup_op_hand.dat", "startup.dat:4:"),
    ("startup_three_columns.dat", "startup_op_hand.dat", "expected 2 numbers"),
    ("startup_falling_time.dat", "startup_op_hand.dat", "does not rise"),
    ("startup_repeated_time.dat", "startup_op_hand.dat", "does not rise"),
    ("startup_one_row.dat", "startup_op_hand.dat", "no waveform"),
    ("startup_empty.dat", "startup_op_hand.dat", "no data"),
    ("startup_vector_names.dat", "startup_op_hand.dat", "startup.dat:2:"),
    (None, "startup_op_hand.dat", "startup.dat"),
    ("startup_dead.dat", "startup_op_two.dat", "got 2 words"),
    ("startup_dead.dat", "startup_op_word.dat", "'ampere' is not a number"),
    ("startup_dead.dat", "startup_op_nan.dat", "is not finite"),
    ("startup_dead.dat", "startup_op_empty.dat", "got 0 words"),
    ("startup_dead.dat", None, "startup_op.dat"),
])
def test_startup_refuses_a_bad_file(tmp_path, waveform, operating_point, message):
    assert_refused(startup(tmp_path, waveform, operating_point), message)


@pytest.mark.parametrize("arguments, temperature, folder, message", [
    ((), "27", True, "one argument"),
    ((DESIGN, DESIGN), "27", True, "one argument"),
    ((str(CASES / "absent.toml"),), "27", True, "no such design file"),
    ((TYPICAL,), "27", True, "not valid TOML"),
    ((DESIGN,), None, True, "SIGNOFF_TEMP is not set"),
    ((DESIGN,), "warm", True, "'warm' is not a temperature"),
    ((DESIGN,), "nan", True, "'nan' is not a temperature"),
    ((DESIGN,), "27", False, "SIGNOFF_DIR is not set"),
])
def test_startup_refuses_a_bad_argument_or_environment(tmp_path, arguments, temperature, folder, message):
    result = startup(tmp_path, "startup_before_20us.dat", arguments=arguments, temperature=temperature, folder=folder)
    assert_refused(result, message)


# gm over temperature, 200 uS at 27 C

@pytest.mark.parametrize("sweep, deviation", [
    ("gm_cold_positive.dat", "4.200"),
    ("gm_cold_positive_reversed.dat", "4.200"),
    ("gm_cold_negative.dat", "4.200"),
    ("gm_cold_negative_reversed.dat", "4.200"),
    ("gm_hot_positive.dat", "3.700"),
    ("gm_hot_positive_reversed.dat", "3.700"),
    ("gm_hot_negative.dat", "3.700"),
    ("gm_hot_negative_reversed.dat", "3.700"),
])
def test_gm_worst_deviation_at_either_end(tmp_path, sweep, deviation):
    assert printed(gm(tmp_path, sweep)) == ["gm_us = 200.000", f"gm_dev_pct = {deviation}"]


@pytest.mark.parametrize("sweep, message", [
    ("gm_no_27.dat", "27 C 0 times"),
    ("gm_27_twice.dat", "27 C 2 times"),
    ("gm_no_cold.dat", "from -20 to 125 C"),
    ("gm_no_hot.dat", "from -40 to 100 C"),
    ("gm_to_130.dat", "from -40 to 130 C"),
    ("gm_zero_at_27.dat", "not positive"),
    ("gm_word.dat", "gm.dat:4:"),
    ("gm_nan.dat", "gm.dat:4:"),
    ("gm_three_columns.dat", "expected 2 numbers"),
    ("gm_empty.dat", "no data"),
    (None, "gm.dat"),
])
def test_gm_refuses_a_bad_sweep(tmp_path, sweep, message):
    assert_refused(gm(tmp_path, sweep), message)


@pytest.mark.parametrize("arguments, temperature, folder, message", [
    ((DESIGN,), "27", True, "no argument"),
    ((), None, True, "SIGNOFF_TEMP is not set"),
    ((), "27", False, "SIGNOFF_DIR is not set"),
])
def test_gm_refuses_a_bad_argument_or_environment(tmp_path, arguments, temperature, folder, message):
    assert_refused(gm(tmp_path, "gm_cold_positive.dat", arguments, temperature, folder), message)


# Monte Carlo samples at -40 C against a typical gm of 200 uS

@pytest.mark.parametrize("waveform, lines", [
    ("mc_typical.dat", ["mc_ok = 1", "gm_us = 200.000", "gm_dev_typ_pct = 0.000"]),
    ("mc_gm_up9.dat", ["mc_ok = 1", "gm_us = 218.000", "gm_dev_typ_pct = 9.000"]),
    ("mc_gm_down9.dat", ["mc_ok = 1", "gm_us = 182.000", "gm_dev_typ_pct = 9.000"]),
    ("mc_gm_up11.dat", ["mc_ok = 0", "gm_us = 222.000", "gm_dev_typ_pct = 11.000"]),
    ("mc_gm_down11.dat", ["mc_ok = 0", "gm_us = 178.000", "gm_dev_typ_pct = 11.000"]),
])
def test_mc_gm_inside_and_outside_the_limit(tmp_path, waveform, lines):
    assert printed(mc(tmp_path, waveform)) == lines


@pytest.mark.parametrize("waveform, ok", [
    ("mc_current_up19.dat", "mc_ok = 1"),
    ("mc_current_down19.dat", "mc_ok = 1"),
    ("mc_current_up21.dat", "mc_ok = 0"),
    ("mc_current_down21.dat", "mc_ok = 0"),
])
def test_mc_current_inside_and_outside_the_window(tmp_path, waveform, ok):
    assert printed(mc(tmp_path, waveform)) == [ok, "gm_us = 200.000", "gm_dev_typ_pct = 0.000"]


# IN droops from 0.5 to 0.45 mV after the step while the current still rises from 80 to 93.6 nA above its bias
def test_mc_reads_the_last_sample_of_a_settling_tail(tmp_path):
    gm_us = 93.6e-9 / 0.45e-3 * 1e6
    assert gm_us == pytest.approx(208.0)
    assert printed(mc(tmp_path, "mc_tail.dat")) == ["mc_ok = 1", f"gm_us = {gm_us:.3f}", "gm_dev_typ_pct = 4.000"]


def test_mc_dead_sample_prints_a_failing_figure(tmp_path):
    assert printed(mc(tmp_path, "mc_dead.dat"))[0] == "mc_ok = 0"


# the -40 C current lies 22 % below the hand value at 27 C
def test_mc_hand_value_follows_the_run_temperature(tmp_path):
    assert printed(mc(tmp_path, "mc_typical.dat", (DESIGN, TYPICAL_27), temperature="27"))[0] == "mc_ok = 0"


@pytest.mark.parametrize("waveform, message", [
    ("mc_two_columns.dat", "expected 3 numbers"),
    ("mc_word.dat", "mc.dat:4:"),
    ("mc_nan.dat", "mc.dat:4:"),
    ("mc_before_step.dat", "does not span the step"),
    ("mc_short.dat", "not at 2.52e-05 s"),
    ("mc_repeated_time.dat", "does not rise"),
    ("mc_empty.dat", "no data"),
    (None, "mc.dat"),
])
def test_mc_refuses_a_bad_waveform(tmp_path, waveform, message):
    assert_refused(mc(tmp_path, waveform), message)


@pytest.mark.parametrize("arguments, temperature, folder, message", [
    ((DESIGN, str(CASES / "absent.inc")), "-40", True, "absent.inc"),
    ((DESIGN, str(CASES / "typical_word.inc")), "-40", True, "'typical' is not a number"),
    ((DESIGN, str(CASES / "typical_two.inc")), "-40", True, "got 2 lines"),
    ((DESIGN, str(CASES / "typical_zero.inc")), "-40", True, "not positive"),
    ((DESIGN, str(CASES / "typical_other_name.inc")), "-40", True, "not a .param gm_typical_us line"),
    ((DESIGN, TYPICAL_27), "-40", True, "at 27 C, not at the run's -40 C"),
    ((DESIGN, str(CASES / "typical_minus39.inc")), "-40", True, "at -39 C, not at the run's -40 C"),
    ((DESIGN, TYPICAL), "27", True, "at -40 C, not at the run's 27 C"),
    ((DESIGN, str(CASES / "typical_no_corner.inc")), "-40", True, "without mismatch', got 0"),
    ((DESIGN,), "-40", True, "two arguments"),
    ((DESIGN, TYPICAL, TYPICAL), "-40", True, "two arguments"),
    ((str(CASES / "absent.toml"), TYPICAL), "-40", True, "no such design file"),
    ((DESIGN, TYPICAL), None, True, "SIGNOFF_TEMP is not set"),
    ((DESIGN, TYPICAL), "cold", True, "'cold' is not a temperature"),
    ((DESIGN, TYPICAL), "-40", False, "SIGNOFF_DIR is not set"),
])
def test_mc_refuses_a_bad_typical_file_argument_or_environment(tmp_path, arguments, temperature, folder, message):
    assert_refused(mc(tmp_path, "mc_typical.dat", arguments, temperature, folder), message)
