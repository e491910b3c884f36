import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_post"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
DESIGN = str(CASES / "design_10k.toml")


def run(command, case, data, tmp_path, folder=True):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / data)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)


def tc_post(case, tmp_path):
    return run([PYTHON, "-m", "benches.tc_post"], case, "tc.dat", tmp_path)


def value_post(case, tmp_path, *arguments):
    return run([PYTHON, "-m", "benches.value_post", *arguments], case, "value.dat", tmp_path)


def assert_refused(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# 2 ohm over 165 C on 101 ohm at 27 C is 1e6 * 2 / (101 * 165) = 120.012 ppm/C
@pytest.mark.parametrize("case, printed", [
    ("tc_rising.dat", ["tc_ppm = 120.012", "tc_abs_ppm = 120.012"]),
    ("tc_falling.dat", ["tc_ppm = -120.012", "tc_abs_ppm = 120.012"]),
])
def test_tc_of_a_rising_and_a_falling_sweep(tmp_path, case, printed):
    result = tc_post(case, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == printed


@pytest.mark.parametrize("case, message", [
    ("tc_stops_at_120.dat", "not -40 to 125 C"),
    ("tc_stops_at_130.dat", "not -40 to 125 C"),
    ("tc_starts_at_minus_35.dat", "not -40 to 125 C"),
    ("tc_starts_at_minus_45.dat", "not -40 to 125 C"),
    ("tc_three_words.dat", "tc.dat:2: expected 2 numbers"),
    ("tc_empty.dat", "no data"),
    ("tc_word.dat", "ohm' is not 2 numbers"),
    ("tc_inf.dat", "tc.dat:2:"),
    ("tc_nan.dat", "tc.dat:2:"),
    ("tc_nan_temperature.dat", "tc.dat:2:"),
    (None, "tc.dat"),
])
def test_tc_refuses_a_bad_sweep(tmp_path, case, message):
    result = tc_post(case, tmp_path)
    assert_refused(result)
    assert message in result.stderr


# the design's target is 10000 ohm
@pytest.mark.parametrize("case", ["value_high.dat", "value_low.dat"])
def test_value_error_above_and_below_the_target(tmp_path, case):
    result = value_post(case, tmp_path, DESIGN)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["r_err_pct = 1.1000"]


@pytest.mark.parametrize("case, arguments, message", [
    ("value_word.dat", [DESIGN], "'ohm'"),
    ("value_empty.dat", [DESIGN], "got 0 words"),
    ("value_two.dat", [DESIGN], "got 2 words"),
    ("value_inf.dat", [DESIGN], "not finite"),
    ("value_nan.dat", [DESIGN], "not finite"),
    (None, [DESIGN], "value.dat"),
    ("value_high.dat", [str(CASES / "absent.toml")], "no such design file"),
    ("value_high.dat", [], "the design file"),
    ("value_high.dat", [DESIGN, DESIGN], "the design file"),
])
def test_value_refuses_a_bad_input(tmp_path, case, arguments, message):
    result = value_post(case, tmp_path, *arguments)
    assert_refused(result)
    assert message in result.stderr


# 10511.5692 ohm is 1.011 times the carts_rzt target of 10397.2 ohm
@pytest.mark.parametrize("bench, case, data, printed", [
    ("tc", "tc_rising.dat", "tc.dat", ["tc_ppm = 120.012", "tc_abs_ppm = 120.012"]),
    ("value", "value_carts_rzt.dat", "value.dat", ["r_err_pct = 1.1000"]),
])
def test_post_lines_of_the_signoff_benches(tmp_path, bench, case, data, printed):
    with open(ROOT / "signoff" / "cgm_bias.toml", "rb") as stream:
        posts = {entry["name"]: entry["post"] for entry in tomllib.load(stream)["bench"] if "post" in entry}
    result = run(["bash", "-e", "-o", "pipefail", "-c", posts[bench]], case, data, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == printed


# a stale tc.dat or value.dat in the project's root must not be read as this run's
@pytest.mark.parametrize("command, case, data", [
    (["benches.tc_post"], "tc_rising.dat", "tc.dat"),
    (["benches.value_post", DESIGN], "value_high.dat", "value.dat"),
])
def test_refused_without_a_run_folder(tmp_path, command, case, data):
    result = run([PYTHON, "-m", *command], case, data, tmp_path, folder=False)
    assert_refused(result)
    assert "SIGNOFF_DIR" in result.stderr
