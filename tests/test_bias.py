import math
from pathlib import Path

import numpy as np
import pytest

from carts import bias
from carts.model import CartsError

CASES = Path(__file__).resolve().parent / "cases" / "bias_post"
TEMPERATURES = [-40, -20, 0, 27, 50, 75, 100, 125]
TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


# 8.617333262e-5 V/K * 300.15 K * ln 8 / 10 kohm = 5.37846 uA
def test_hand_current_at_27_c():
    assert bias.hand_current(27, 10000) == pytest.approx(5.378460e-6, rel=1e-6)
    assert bias.hand_current(-40, 10000) / bias.hand_current(125, 10000) == pytest.approx(233.15 / 398.15)


@pytest.mark.parametrize("temperature, resistance, message", [
    (27, 0, "resistance"),
    (27, -10000, "resistance"),
    (27, math.nan, "resistance"),
    (27, math.inf, "resistance"),
    (-273.15, 10000, "temperature"),
    (math.nan, 10000, "temperature"),
])
def test_hand_current_refuses_a_bad_input(temperature, resistance, message):
    with pytest.raises(CartsError, match=message):
        bias.hand_current(temperature, resistance)


@pytest.mark.parametrize("environment, expected", [
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "-40"}, ("run", -40.0)),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "125.0"}, ("run", 125.0)),
])
def test_signoff_run(environment, expected):
    assert bias.signoff_run(environment) == expected


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_TEMP": "27"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "", "SIGNOFF_TEMP": "27"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "run"}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": " "}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "hot"}, "not a temperature"),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "inf"}, "not a temperature"),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "-300"}, "not a temperature"),
])
def test_signoff_run_refuses_a_bad_environment(environment, message):
    with pytest.raises(CartsError, match=message):
        bias.signoff_run(environment)


# readers, on the generated cases whose first line is a comment

def test_readers_skip_comment_lines():
    times, currents = bias.read_waveform(CASES / "startup_dead.dat", 2)
    assert times.size == 81 and times[0] == 0 and times[-1] == pytest.approx(40e-6)
    assert np.all(currents == 1e-12)
    assert bias.read_number(CASES / "startup_op_up21.dat") == pytest.approx(1.21 * 5.378460e-6, rel=1e-6)
    assert bias.read_typical(CASES / "typical.inc") == 200.0


def test_table_keeps_the_order_of_the_lines():
    table = bias.read_table(CASES / "gm_hot_negative_reversed.dat", 2)
    assert list(table[:, 0]) == TEMPERATURES[::-1]


@pytest.mark.parametrize("case, columns, message", [
    ("startup_word.dat", 2, "startup_word.dat:4:"),
    ("startup_nan.dat", 2, "startup_nan.dat:4:"),
    ("startup_three_columns.dat", 2, "expected 2 numbers"),
    ("startup_dead.dat", 3, "expected 3 numbers"),
    ("startup_falling_time.dat", 2, "does not rise"),
    ("startup_one_row.dat", 2, "no waveform"),
    ("startup_empty.dat", 2, "no data"),
    ("startup_vector_names.dat", 2, "startup_vector_names.dat:2:"),
])
def test_waveform_refuses_a_garbled_file(case, columns, message):
    with pytest.raises(CartsError, match=message):
        bias.read_waveform(CASES / case, columns)


@pytest.mark.parametrize("case, message", [
    ("startup_op_two.dat", "got 2 words"),
    ("startup_op_word.dat", "not a number"),
    ("startup_op_nan.dat", "is not finite"),
    ("startup_op_empty.dat", "got 0 words"),
])
def test_number_refuses_a_garbled_file(case, message):
    with pytest.raises(CartsError, match=message):
        bias.read_number(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("typical_word.inc", "not a number"),
    ("typical_two.inc", "got 2 lines"),
    ("typical_zero.inc", "not positive"),
    ("typical_other_name.inc", "not a .param gm_typical_us line"),
    ("startup_op_empty.dat", "got 0 lines"),
])
def test_typical_refuses_a_garbled_file(case, message):
    with pytest.raises(CartsError, match=message):
        bias.read_typical(CASES / case)


def test_missing_files_fail():
    for reader in (lambda path: bias.read_waveform(path, 2), bias.read_number, bias.read_typical):
        with pytest.raises(OSError):
            reader(CASES / "absent.dat")


# on-state window and settling band

@pytest.mark.parametrize("ratio, running", [
    (1.199, True), (1.201, False), (0.801, True), (0.799, False), (1.0, True), (1e-6, False), (-1.0, False),
])
def test_window_just_inside_and_outside(ratio, running):
    assert bias.started(ratio * 5e-6, 5e-6) is running


def test_window_with_no_hand_value():
    assert not bias.started(5e-6, 0.0)
    assert not bias.started(-5e-6, -5e-6)


@pytest.mark.parametrize("values, entry", [
    ([0, 0.5, 0.951, 1.0, 1.0, 1.0], 2e-6),
    ([0, 0.5, 0.949, 1.0, 1.0, 1.0], 3e-6),
    ([0, 1.3, 1.049, 1.0, 1.0, 1.0], 2e-6),
    ([0, 1.3, 1.051, 1.0, 1.0, 1.0], 3e-6),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.0),
])
def test_band_just_inside_and_outside(values, entry):
    assert bias.last_entry(TIMES, values, 1.0) == pytest.approx(entry)


@pytest.mark.parametrize("values, entry", [
    ([0, 1.0, 1.3, 1.3, 1.0, 1.0], 4e-6),
    ([0, 1.0, 0.7, 0.7, 1.0, 1.0], 4e-6),
    ([0, 1.0, 1.3, 0.7, 1.0, 1.0], 4e-6),
    ([0, 1.0, 0.7, 1.3, 1.0, 1.0], 4e-6),
])
def test_last_entry_counts_after_an_overshoot_or_a_dip(values, entry):
    assert bias.last_entry(TIMES, values, 1.0) == pytest.approx(entry)


@pytest.mark.parametrize("values", [[0, 1, 1, 1, 1, 0.9], [0, 1, 1, 1, 1, 1.1], [0, 0, 0, 0, 0, 0]])
def test_last_entry_of_a_waveform_that_ends_outside(values):
    assert bias.last_entry(TIMES, values, 1.0) is None


@pytest.mark.parametrize("operating_point, t95", [
    (1.19, 4e-6), (0.81, 4e-6), (1.21, 5e-6), (0.79, 5e-6), (1e-6, 5e-6),
])
def test_t95_trusts_an_operating_point_inside_the_window(operating_point, t95):
    currents = [0, 0.5 * operating_point, 1.2 * operating_point, 0.9 * operating_point, operating_point, operating_point]
    assert bias.t95(TIMES, currents, operating_point, 1.0) == pytest.approx(t95)


def test_t95_of_a_dead_transient_is_its_length():
    assert bias.t95(TIMES, [1e-12] * 6, 1.0, 1.0) == pytest.approx(5e-6)


# gm over temperature

def deviations(worst_at, worst):
    values = [0.01, -0.02, 0.005, 0, -0.01, 0.02, -0.015, 0.01]
    values[TEMPERATURES.index(worst_at)] = worst
    return [2e-4 * (1 + value) for value in values]


@pytest.mark.parametrize("worst_at", [-40, 125, 0])
@pytest.mark.parametrize("worst", [0.04, -0.04])
def test_gm_worst_deviation_in_both_orders(worst_at, worst):
    gms = deviations(worst_at, worst)
    for order in (slice(None), slice(None, None, -1)):
        gm, deviation = bias.gm_deviation(np.array(TEMPERATURES)[order], np.array(gms)[order])
        assert gm == pytest.approx(2e-4)
        assert deviation == pytest.approx(4.0)


@pytest.mark.parametrize("temperatures, gms, message", [
    ([-40, 0, 125], [2e-4, 2e-4, 2e-4], "27 C 0 times"),
    ([-40, 27, 27, 125], [2e-4, 2e-4, 2e-4, 2e-4], "27 C 2 times"),
    ([-39, 27, 125], [2e-4, 2e-4, 2e-4], "not -40 to 125 C"),
    ([-41, 27, 125], [2e-4, 2e-4, 2e-4], "not -40 to 125 C"),
    ([-40, 27, 124], [2e-4, 2e-4, 2e-4], "not -40 to 125 C"),
    ([-40, 27, 126], [2e-4, 2e-4, 2e-4], "not -40 to 125 C"),
    ([-40, 27, 125], [2e-4, 0, 2e-4], "not positive"),
    ([-40, 27, 125], [2e-4, -2e-4, 2e-4], "not positive"),
    ([-40, 27, 125], [2e-4, 2e-4], "do not pair up"),
    ([27], [2e-4], "do not pair up"),
])
def test_gm_refuses_a_bad_sweep(temperatures, gms, message):
    with pytest.raises(CartsError, match=message):
        bias.gm_deviation(temperatures, gms)


# stage gm from the step on IN

def step(gm, current=5e-6, end=bias.STEP_END, start=0.0):
    times = np.array([start, 24e-6, bias.STEP_TIME, 25.01e-6, 25.1e-6, end])
    vin = np.where(times > bias.STEP_TIME, 0.8005, 0.8)
    return times, vin, current + gm * (vin - 0.8)


@pytest.mark.parametrize("gm", [2e-4, -2e-4, 0.0])
def test_step_gm_keeps_its_sign(gm):
    assert bias.step_gm(*step(gm)) == pytest.approx(gm, abs=1e-12)


@pytest.mark.parametrize("waveform, message", [
    (step(2e-4, start=25.001e-6), "does not span the step"),
    (step(2e-4, end=bias.STEP_END * 1.001), "not at 2.52e-05 s"),
    (step(2e-4, end=bias.STEP_END * 0.999), "not at 2.52e-05 s"),
    ((np.array([0, 10e-6, 20e-6]), np.array([0.8, 0.8, 0.8]), np.array([5e-6, 5e-6, 5e-6])), "does not span the step"),
])
def test_step_gm_refuses_a_transient_off_the_deck(waveform, message):
    with pytest.raises(CartsError, match=message):
        bias.step_gm(*waveform)


@pytest.mark.parametrize("ratio, ok", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False), (-1.0, False),
])
def test_mc_gm_limit_just_inside_and_outside(ratio, ok):
    passed, gm, deviation = bias.mc_sample(*step(ratio * 2e-4), 5e-6, 2e-4)
    assert passed is ok
    assert gm == pytest.approx(ratio * 2e-4)
    assert deviation == pytest.approx(abs(ratio - 1) * 100)


# the current is read at the step, so a sample that starts late still counts
@pytest.mark.parametrize("ratio, ok", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_mc_window_just_inside_and_outside(ratio, ok):
    times, vin, current = step(2e-4, current=ratio * 5e-6)
    current[0] = 0.0
    assert bias.mc_sample(times, vin, current, 5e-6, 2e-4)[0] is ok


@pytest.mark.parametrize("typical", [0.0, -2e-4, math.nan])
def test_mc_refuses_a_typical_gm_that_is_not_positive(typical):
    with pytest.raises(CartsError, match="typical gm"):
        bias.mc_sample(*step(2e-4), 5e-6, typical)


def test_limits_of_the_rows():
    assert (bias.WINDOW, bias.BAND, bias.GM_LIMIT) == (0.20, 0.05, 0.10)
