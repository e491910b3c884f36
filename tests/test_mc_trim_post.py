import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from post_checks import assert_generated, assert_refused, printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc_trim_post"
GENERATOR = CASES / "generate.py"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
DECK = ROOT / "blocks" / "cgm_bias" / "mc_trim.sp"
DESIGN = str(CASES / "design.toml")

# the trim's own file, where None leaves the file out
OWN = "own"


def run(tmp_path, files, arguments=(DESIGN,), folder=True):
    for data, case in files.items():
        if case is not None:
            shutil.copy(CASES / case, tmp_path / data)
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([PYTHON, "-m", "blocks.cgm_bias.mc_trim_post", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def sample(tmp_path, trim="up099", temperature="inside_temp.dat", op="op_code33.dat",
           startup="startup_code33.dat", search=OWN, near=OWN, code=OWN, **options):
    files = {
        "mc_trim_search.dat": f"{trim}_search.dat" if search == OWN else search,
        "mc_trim_near.dat": f"{trim}_near.dat" if near == OWN else near,
        "mc_trim_code.dat": f"{trim}_code.dat" if code == OWN else code,
        "mc_trim_temp.dat": temperature,
        "mc_trim_op.dat": op,
        "mc_trim_startup.dat": startup,
    }
    return run(tmp_path, files, **options)


def test_cases_are_the_generators_output(tmp_path):
    assert_generated(GENERATOR, tmp_path, PYTHON, rel_tol=1e-9)


# trim_ok just inside every limit, and 0 for each reason

@pytest.mark.parametrize("trim, error", [("up099", "0.990"), ("down099", "-0.990")])
def test_trim_ok_just_inside_every_limit(tmp_path, trim, error):
    assert printed(sample(tmp_path, trim)) == ["trim_ok = 1", "code = 33", f"gm_err_pct = {error}",
                                               "gm_temp_pct = 2.990"]


@pytest.mark.parametrize("trim, error", [("up101", "1.010"), ("down101", "-1.010")])
def test_trim_ok_0_just_past_1_percent_at_27_c(tmp_path, trim, error):
    assert printed(sample(tmp_path, trim)) == ["trim_ok = 0", "code = 33", f"gm_err_pct = {error}",
                                               "gm_temp_pct = 2.990"]


@pytest.mark.parametrize("temperature", ["cold_up301_temp.dat", "cold_down301_temp.dat", "hot_up301_temp.dat",
                                         "hot_down301_temp.dat"])
def test_trim_ok_0_just_past_3_percent_at_either_end(tmp_path, temperature):
    assert printed(sample(tmp_path, temperature=temperature)) == ["trim_ok = 0", "code = 33", "gm_err_pct = 0.990",
                                                                  "gm_temp_pct = 3.010"]


@pytest.mark.parametrize("op, startup", [
    ("op_code33.dat", "startup_dead.dat"),
    ("op_dead.dat", "startup_dead.dat"),
    ("op_code33_up21.dat", "startup_code33_up21.dat"),
    ("op_code33_down21.dat", "startup_code33_down21.dat"),
])
def test_trim_ok_0_for_a_sample_that_does_not_start(tmp_path, op, startup):
    assert printed(sample(tmp_path, op=op, startup=startup)) == ["trim_ok = 0", "code = 33", "gm_err_pct = 0.990",
                                                                 "gm_temp_pct = 2.990"]


@pytest.mark.parametrize("side", ["up19", "down19"])
def test_start_up_inside_the_window_of_the_code(tmp_path, side):
    result = sample(tmp_path, op=f"op_code33_{side}.dat", startup=f"startup_code33_{side}.dat")
    assert printed(result)[0] == "trim_ok = 1"


# A sample trimmed to code 33 runs at the target's current, and one that runs at code 0's or code 63's nominal
# current, 23 % below and 44 % above it, has not reached its trimmed state.
@pytest.mark.parametrize("code, ok", [(33, "1"), (0, "0"), (63, "0")])
def test_start_up_judged_against_the_target(tmp_path, code, ok):
    result = sample(tmp_path, op=f"op_code{code}.dat", startup=f"startup_code{code}.dat")
    assert printed(result)[0] == f"trim_ok = {ok}"


# worst of the two temperatures, in both orders of size and of rows

@pytest.mark.parametrize("temperature, worst", [
    ("cold_worse_temp.dat", "2.500"),
    ("cold_worse_reversed_temp.dat", "2.500"),
    ("hot_worse_temp.dat", "2.800"),
    ("hot_worse_reversed_temp.dat", "2.800"),
])
def test_worse_of_the_two_temperatures(tmp_path, temperature, worst):
    assert printed(sample(tmp_path, temperature=temperature))[3] == f"gm_temp_pct = {worst}"


# code found, the next code up and the ends of the range

@pytest.mark.parametrize("trim, op, startup, lines", [
    ("up099", "op_code33.dat", "startup_code33.dat", ["code = 33", "gm_err_pct = 0.990"]),
    ("down099", "op_code33.dat", "startup_code33.dat", ["code = 33", "gm_err_pct = -0.990"]),
    ("top", "op_target.dat", "startup_target.dat", ["code = 63", "gm_err_pct = -0.250"]),
    ("bottom", "op_target.dat", "startup_target.dat", ["code = 0", "gm_err_pct = 0.500"]),
], ids=["next code up nearer", "code found nearer", "top code", "bottom code"])
def test_nearer_code(tmp_path, trim, op, startup, lines):
    assert printed(sample(tmp_path, trim, op=op, startup=startup)) == ["trim_ok = 1", *lines, "gm_temp_pct = 2.990"]


# Codes 33 and 34 print the same distance from 200 uS. The deck keeps the lower on a tie, but it compares digits
# that echo drops, so the script takes either.
@pytest.mark.parametrize("trim, lines", [
    ("tie_lower", ["code = 33", "gm_err_pct = -1.000"]),
    ("tie_upper", ["code = 34", "gm_err_pct = 1.000"]),
])
def test_tie_takes_either_code(tmp_path, trim, lines):
    assert printed(sample(tmp_path, trim))[1:3] == lines


def test_refuses_the_farther_code(tmp_path):
    assert_refused(sample(tmp_path, "farther"), "the deck chose code 32, but the nearer of [32, 33] is 33")


@pytest.mark.parametrize("search, message", [
    ("kept_above_search.dat", "trial 48 has gm - 200 uS 7.6e-05 S and kept 1"),
    ("kept_below_dropped_search.dat", "trial 32 has gm - 200 uS -4e-06 S and kept 0"),
    ("trial_skips_search.dat", "trial 40 follows code 32, not code 48"),
    ("five_trials_search.dat", "expected 6 trials"),
    ("kept_two_search.dat", "kept 2"),
    ("miss_disagrees_search.dat", "do not agree"),
    ("word_search.dat", "mc_trim_search.dat:4:"),
    ("three_columns_search.dat", "expected 4 numbers"),
    ("empty_search.dat", "no data"),
    (None, "mc_trim_search.dat"),
])
def test_refuses_a_search_trail_that_the_search_cannot_have_written(tmp_path, search, message):
    assert_refused(sample(tmp_path, "base", search=search), message)


@pytest.mark.parametrize("near, message", [
    ("wrong_codes_near.dat", "holds codes [31, 32], not the searched code and the next [32, 33]"),
    ("one_code_near.dat", "holds codes [32], not the searched code and the next [32, 33]"),
    ("miss_disagrees_near.dat", "do not agree"),
    ("empty_near.dat", "no data"),
])
def test_refuses_a_bad_pair_of_codes(tmp_path, near, message):
    assert_refused(sample(tmp_path, "base", near=near), message)


@pytest.mark.parametrize("code, message", [
    ("half_code.dat", "the code 33.5 is not a whole number"),
    ("code_64.dat", "the code 64 is not a whole number"),
    ("two_codes.dat", "got 2 words"),
])
def test_refuses_a_bad_chosen_code(tmp_path, code, message):
    assert_refused(sample(tmp_path, "base", code=code), message)


@pytest.mark.parametrize("near, code, message", [(None, OWN, "mc_trim_near.dat"), (OWN, None, "mc_trim_code.dat")])
def test_refuses_a_missing_code_file(tmp_path, near, code, message):
    assert_refused(sample(tmp_path, "base", near=near, code=code), message)


@pytest.mark.parametrize("temperature, message", [
    ("no_hot_temp.dat", "holds -40 C, not -40 and 125 C once each"),
    ("with_27_temp.dat", "holds -40, 27, 125 C, not -40 and 125 C once each"),
    ("cold_twice_temp.dat", "holds -40, -40 C, not -40 and 125 C once each"),
    ("word_temp.dat", "mc_trim_temp.dat:2:"),
    ("three_columns_temp.dat", "expected 2 numbers"),
    (None, "mc_trim_temp.dat"),
])
def test_refuses_a_bad_or_missing_temperature_file(tmp_path, temperature, message):
    assert_refused(sample(tmp_path, temperature=temperature), message)


@pytest.mark.parametrize("op, startup, message", [
    ("op_one_column.dat", "startup_code33.dat", "expected 2 numbers"),
    ("op_two_lines.dat", "startup_code33.dat", "expected one line of temperature and current, got 2"),
    (None, "startup_code33.dat", "mc_trim_op.dat"),
    ("op_code33.dat", "startup_word.dat", "mc_trim_startup.dat:5:"),
    ("op_code33.dat", "startup_one_row.dat", "no waveform"),
    ("op_code33.dat", None, "mc_trim_startup.dat"),
])
def test_refuses_a_bad_or_missing_start_up(tmp_path, op, startup, message):
    assert_refused(sample(tmp_path, op=op, startup=startup), message)


@pytest.mark.parametrize("arguments, folder, message", [
    ((), True, "one argument"),
    ((DESIGN, DESIGN), True, "one argument"),
    ((str(CASES / "absent.toml"),), True, "no such design file"),
    ((str(CASES / "inside_temp.dat"),), True, "not valid TOML"),
    ((DESIGN,), False, "SIGNOFF_DIR is not set"),
])
def test_refuses_a_bad_argument_or_environment(tmp_path, arguments, folder, message):
    assert_refused(sample(tmp_path, arguments=arguments, folder=folder), message)


# deck

@pytest.mark.parametrize("pattern", [
    r'^\s*echo\s+"\$trial \$&gm_s \$&miss \$kept"\s*>>\s*mc_trim_search\.dat\s*$',
    r'^\s*echo\s+"\$candidate \$&gm_s \$&miss"\s*>>\s*mc_trim_near\.dat\s*$',
    r'^\s*echo\s+"\$chosen"\s*>\s*mc_trim_code\.dat\s*$',
    r'^\s*echo\s+"\$temperature \$&gm_s"\s*>>\s*mc_trim_temp\.dat\s*$',
    r"^\s*foreach\s+temperature\s+-40\s+125\s*$",
    r'^\s*echo\s+"-40 \$&ibias"\s*>\s*mc_trim_op\.dat\s*$',
    r"^\s*wrdata\s+mc_trim_startup\.dat\s+ibias\s*$",
])
def test_deck_writes_what_the_script_reads(pattern):
    assert re.search(pattern, DECK.read_text(), re.MULTILINE)


def test_deck_puts_no_capacitor_on_in():
    assert not re.search(r"^C\S*\s+(\S+\s+)?in\s", DECK.read_text(), re.MULTILINE | re.IGNORECASE)


def deck_run(folder, gm_units, gm_tc):
    text = DECK.read_text().splitlines(keepends=True)
    header = (f".param vdd=1.08 gm_units={gm_units} gm_tc={gm_tc}\n.temp 27\n"
              f".include {CASES / 'stand_in.spice'}\n")
    (folder / "run.sp").write_text(text[0] + header + "".join(text[1:]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, check=True)
    return printed(run(folder, {}))


# The stand-in's gm is 200 uS times gm_units over the units of its code, 16.875 - code / 8, so 200 uS falls at
# code 33.6 or 33.4. The search ends on 33 in both, and 34 or 33 is nearer. gm_tc moves gm linearly from 27 C.
@pytest.mark.parametrize("gm_units, code", [(12.675, 34), (12.7, 33)],
                         ids=["next code up nearer", "code found nearer"])
def test_deck_on_a_stand_in(tmp_path, gm_units, code):
    lines = deck_run(tmp_path, gm_units, 1e-4)
    ratio = gm_units / (16.875 - code / 8)
    extremes = [abs(ratio * (1 + 1e-4 * (temperature - 27)) - 1) * 100 for temperature in (-40, 125)]
    assert lines[:2] == ["trim_ok = 1", f"code = {code}"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx((ratio - 1) * 100, abs=2e-3)
    assert float(lines[3].split(" = ")[1]) == pytest.approx(max(extremes), abs=2e-3)

    # the search from the top bit
    trials = [int(line.split()[0]) for line in (tmp_path / "mc_trim_search.dat").read_text().splitlines()]
    assert trials == [32, 48, 40, 36, 34, 33]
