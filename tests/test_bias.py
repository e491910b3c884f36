import math
from pathlib import Path

import numpy as np
import pytest

from blocks.cgm_bias import reductions
from carts import results
from carts.model import CartsError
from carts.spice import Corner

CASES = Path(__file__).resolve().parent / "cases" / "bias_post"
TEMPERATURES = [-40, -20, 0, 27, 50, 75, 100, 125]
TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]


def microseconds(time):
    return None if time is None else time * 1e6


# 8.617333262e-5 V/K * 300.15 K * ln 8 / 10 kohm = 5.37846 uA
def test_hand_current_at_27_c():
    assert reductions.hand_current(27, 10000) * 1e6 == pytest.approx(5.378460, rel=1e-6)
    assert reductions.hand_current(-40, 10000) / reductions.hand_current(125, 10000) == pytest.approx(233.15 / 398.15)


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
        reductions.hand_current(temperature, resistance)


@pytest.mark.parametrize("ratio", [1, 0.5, math.nan])
def test_hand_current_refuses_an_emitter_ratio_not_above_1(ratio):
    with pytest.raises(CartsError, match="emitter ratio"):
        reductions.hand_current(27, 10000, ratio)


# run folder and temperature

@pytest.mark.parametrize("environment, expected", [
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "-40"}, ("run", -40.0)),
    ({"SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "125.0"}, ("run", 125.0)),
])
def test_signoff_run(environment, expected):
    assert results.signoff_run(environment) == expected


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
        results.signoff_run(environment)


# readers of the generated cases

def test_readers_skip_comment_lines():
    times, currents = results.read_waveform(CASES / "startup_dead.dat", 2)
    assert times.size == 81 and times[0] == 0 and times[-1] * 1e6 == pytest.approx(40.0)
    assert np.all(currents == 1e-12)
    assert results.read_number(CASES / "startup_op_up21.dat") * 1e6 == pytest.approx(1.21 * 5.378460, rel=1e-6)
    assert reductions.read_typical(CASES / "typical.inc") == 200.0


def test_table_keeps_the_order_of_the_lines():
    table = results.read_table(CASES / "gm_hot_negative_reversed.dat", 2)
    assert list(table[:, 0]) == TEMPERATURES[::-1]


@pytest.mark.parametrize("case, columns, message", [
    ("startup_word.dat", 2, "startup_word.dat:4:"),
    ("startup_nan.dat", 2, "startup_nan.dat:4:"),
    ("startup_three_columns.dat", 2, "expected 2 numbers"),
    ("startup_dead.dat", 3, "expected 3 numbers"),
    ("startup_falling_time.dat", 2, "does not rise"),
    ("startup_repeated_time.dat", 2, "does not rise"),
    ("mc_repeated_time.dat", 3, "does not rise"),
    ("startup_one_row.dat", 2, "no waveform"),
    ("startup_empty.dat", 2, "no data"),
    ("startup_vector_names.dat", 2, "startup_vector_names.dat:2:"),
])
def test_waveform_refuses_a_garbled_file(case, columns, message):
    with pytest.raises(CartsError, match=message):
        results.read_waveform(CASES / case, columns)


@pytest.mark.parametrize("case, message", [
    ("startup_op_two.dat", "got 2 words"),
    ("startup_op_word.dat", "not a number"),
    ("startup_op_nan.dat", "is not finite"),
    ("startup_op_empty.dat", "got 0 words"),
])
def test_number_refuses_a_garbled_file(case, message):
    with pytest.raises(CartsError, match=message):
        results.read_number(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("typical_word.inc", "not a number"),
    ("typical_two.inc", "got 2 lines"),
    ("typical_zero.inc", "not positive"),
    ("typical_other_name.inc", "not a .param gm_typical_us line"),
    ("startup_op_empty.dat", "got 0 lines"),
])
def test_typical_refuses_a_garbled_file(case, message):
    with pytest.raises(CartsError, match=message):
        reductions.read_typical(CASES / case)


def test_typical_names_its_corner():
    assert reductions.typical_corner(CASES / "typical.inc") == Corner(vdd=1.08, temp=-40.0)
    assert reductions.read_typical(CASES / "typical.inc", -40.0) == 200.0
    assert reductions.read_typical(CASES / "typical_27.inc", 27.0) == 200.0


def test_typical_corner_reads_what_the_writer_names(tmp_path):
    corner = Corner("ss", "bcs", "wcs", "typ", 1.32, 125.0)
    path = tmp_path / "typical.inc"
    path.write_text("* generated by a test\n" + reductions.corner_line(corner) + ".param gm_typical_us=200.000\n")
    assert reductions.typical_corner(path) == corner


@pytest.mark.parametrize("case, temperature, message", [
    ("typical_27.inc", -40.0, "at 27 C, not at the run's -40 C"),
    ("typical_minus39.inc", -40.0, "at -39 C, not at the run's -40 C"),
    ("typical.inc", 27.0, "at -40 C, not at the run's 27 C"),
    ("typical_no_corner.inc", None, "got 0"),
    ("typical_two_corners.inc", None, "got 2"),
    ("typical_corner_word.inc", None, "the temperature 'cold' is not a number"),
    ("typical_corner_nokit.inc", None, "unknown process 'nokit'"),
])
def test_typical_refuses_a_file_from_another_or_no_corner(case, temperature, message):
    with pytest.raises(CartsError, match=message):
        reductions.read_typical(CASES / case, temperature)


def test_missing_files_fail():
    for reader in (lambda path: results.read_waveform(path, 2), results.read_number, reductions.read_typical,
                   reductions.typical_corner):
        with pytest.raises(OSError):
            reader(CASES / "absent.dat")


# on-state window and settling band

@pytest.mark.parametrize("ratio, running", [
    (1.199, True), (1.201, False), (0.801, True), (0.799, False), (1.0, True), (1e-6, False), (-1.0, False),
])
def test_window_just_inside_and_outside(ratio, running):
    assert reductions.started(ratio * 5e-6, 5e-6) is running


def test_window_with_no_hand_value():
    assert not reductions.started(5e-6, 0.0)
    assert not reductions.started(-5e-6, -5e-6)


# 5 / 4 and 3 / 4 exact in binary
@pytest.mark.parametrize("current", [5.0, 3.0])
def test_window_holds_its_edge(current):
    assert abs(current / 4.0 - 1) == 0.25
    assert reductions.started(current, 4.0, window=0.25) is True


@pytest.mark.parametrize("values, entry_us", [
    ([0, 0.5, 0.951, 1.0, 1.0, 1.0], 2.0),
    ([0, 0.5, 0.949, 1.0, 1.0, 1.0], 3.0),
    ([0, 1.3, 1.049, 1.0, 1.0, 1.0], 2.0),
    ([0, 1.3, 1.051, 1.0, 1.0, 1.0], 3.0),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.0),
])
def test_band_just_inside_and_outside(values, entry_us):
    assert microseconds(reductions.last_entry(TIMES, values, 1.0)) == pytest.approx(entry_us, abs=1e-6)


# 0.75 and 1.25 exact in binary
@pytest.mark.parametrize("edge", [0.75, 1.25])
def test_band_holds_its_edge(edge):
    assert abs(edge - 1.0) == 0.25
    entered = reductions.last_entry(TIMES, [0, 0.5, edge, 1.0, 1.0, 1.0], 1.0, band=0.25)
    assert microseconds(entered) == pytest.approx(2.0, abs=1e-6)


# The band is 5 % of the final current, 0.25 uA at 5 uA, where a band of 0.05 A would take in every sample.
@pytest.mark.parametrize("final", [5e-6, -5e-6])
@pytest.mark.parametrize("ratios, entry_us", [
    ([0, 0.5, 0.951, 1.0, 1.0, 1.0], 2.0),
    ([0, 0.5, 0.949, 1.0, 1.0, 1.0], 3.0),
    ([0, 1.3, 1.049, 1.0, 1.0, 1.0], 2.0),
    ([0, 1.3, 1.051, 1.0, 1.0, 1.0], 3.0),
    ([0, 1.0, 1.0, 1.0, 1.0, 0.949], None),
    ([0, 1.0, 1.0, 1.0, 1.0, 1.051], None),
])
def test_band_is_relative_to_a_final_current_of_5_ua(final, ratios, entry_us):
    entered = reductions.last_entry(TIMES, [ratio * final for ratio in ratios], final)
    assert microseconds(entered) == (None if entry_us is None else pytest.approx(entry_us, abs=1e-6))


@pytest.mark.parametrize("values", [
    [0, 1.0, 1.3, 1.3, 1.0, 1.0],
    [0, 1.0, 0.7, 0.7, 1.0, 1.0],
    [0, 1.0, 1.3, 0.7, 1.0, 1.0],
    [0, 1.0, 0.7, 1.3, 1.0, 1.0],
])
def test_last_entry_counts_after_an_overshoot_or_a_dip(values):
    assert microseconds(reductions.last_entry(TIMES, values, 1.0)) == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("values", [[0, 1, 1, 1, 1, 0.9], [0, 1, 1, 1, 1, 1.1], [0, 0, 0, 0, 0, 0]])
def test_last_entry_of_a_waveform_that_ends_outside(values):
    assert reductions.last_entry(TIMES, values, 1.0) is None


@pytest.mark.parametrize("operating_point, t95_us", [
    (1.19, 4.0), (0.81, 4.0), (1.21, 5.0), (0.79, 5.0), (1e-6, 5.0),
])
def test_t95_trusts_an_operating_point_inside_the_window(operating_point, t95_us):
    currents = [0, 0.5 * operating_point, 1.2 * operating_point, 0.9 * operating_point, operating_point, operating_point]
    assert reductions.t95(TIMES, currents, operating_point, 1.0) * 1e6 == pytest.approx(t95_us, abs=1e-6)


@pytest.mark.parametrize("operating_point", [1.25, 0.75])
def test_t95_trusts_an_operating_point_on_the_window_edge(operating_point):
    currents = [0, 0.5 * operating_point, 1.2 * operating_point, 0.9 * operating_point, operating_point, operating_point]
    assert reductions.t95(TIMES, currents, operating_point, 1.0, window=0.25) * 1e6 == pytest.approx(4.0, abs=1e-6)


def test_t95_of_a_dead_transient_is_its_length():
    assert reductions.t95(TIMES, [1e-12] * 6, 1.0, 1.0) * 1e6 == pytest.approx(5.0, abs=1e-6)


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
        gm, deviation = reductions.gm_deviation(np.array(TEMPERATURES)[order], np.array(gms)[order])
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
        reductions.gm_deviation(temperatures, gms)


# stage gm from the step on IN

def step(gm, current=5e-6, end=reductions.STEP_END, start=0.0):
    times = np.array([start, 24e-6, reductions.STEP_TIME, 25.01e-6, 25.1e-6, end])
    vin = np.where(times > reductions.STEP_TIME, 0.8005, 0.8)
    return times, vin, current + gm * (vin - 0.8)


@pytest.mark.parametrize("gm", [2e-4, -2e-4, 0.0])
def test_step_gm_keeps_its_sign(gm):
    assert reductions.step_gm(*step(gm)) * 1e6 == pytest.approx(gm * 1e6, abs=1e-6)


def test_step_gm_of_a_transient_that_starts_on_the_step():
    times = np.array([reductions.STEP_TIME, 25.01e-6, 25.1e-6, reductions.STEP_END])
    vin = np.array([0.8, 0.8005, 0.8005, 0.8005])
    current = 5e-6 + 2e-4 * (vin - 0.8)
    assert reductions.step_gm(times, vin, current) * 1e6 == pytest.approx(200.0, rel=1e-6)


def test_step_gm_of_an_in_that_does_not_move():
    times, _, current = step(2e-4)
    vin = np.full(times.size, 0.8)
    assert reductions.step_gm(times, vin, current) == 0.0
    assert reductions.mc_sample(times, vin, current, 5e-6, 2e-4) == (False, 0.0, 100.0)


# IN droops and the current still rises after the step, so only the last sample gives 93.6 nA / 0.45 mV = 208 uS.
def test_step_gm_reads_the_last_sample_of_a_settling_tail():
    times = np.array([0, 24e-6, reductions.STEP_TIME, 25.01e-6, 25.1e-6, reductions.STEP_END])
    vin = 0.8 + np.array([0, 0, 0, 0.5e-3, 0.47e-3, 0.45e-3])
    current = 5e-6 + np.array([0, 0, 0, 80e-9, 88e-9, 93.6e-9])
    assert reductions.step_gm(times, vin, current) == pytest.approx(93.6e-9 / 0.45e-3, rel=1e-6)
    assert reductions.mc_sample(times, vin, current, 5e-6, 200e-6)[1:] == (pytest.approx(208e-6, rel=1e-6),
                                                                           pytest.approx(4.0, rel=1e-6))


@pytest.mark.parametrize("waveform, message", [
    (step(2e-4, start=25.001e-6), "does not span the step"),
    (step(2e-4, end=reductions.STEP_END * 1.001), "not at 2.52e-05 s"),
    (step(2e-4, end=reductions.STEP_END * 0.999), "not at 2.52e-05 s"),
    ((np.array([0, 10e-6, 20e-6]), np.array([0.8, 0.8, 0.8]), np.array([5e-6, 5e-6, 5e-6])), "does not span the step"),
    ((np.array([0, 10e-6, reductions.STEP_TIME]), np.array([0.8, 0.8, 0.8]), np.array([5e-6, 5e-6, 5e-6])),
     "does not span the step"),
])
def test_step_gm_refuses_a_transient_off_the_deck(waveform, message):
    with pytest.raises(CartsError, match=message):
        reductions.step_gm(*waveform)


# Monte Carlo sample

@pytest.mark.parametrize("ratio, ok", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False), (-1.0, False),
])
def test_mc_gm_limit_just_inside_and_outside(ratio, ok):
    passed, gm, deviation = reductions.mc_sample(*step(ratio * 2e-4), 5e-6, 2e-4)
    assert passed is ok
    assert gm == pytest.approx(ratio * 2e-4)
    assert deviation == pytest.approx(abs(ratio - 1) * 100)


# the current is read at the step, so a sample that starts late still counts
@pytest.mark.parametrize("ratio, ok", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_mc_window_just_inside_and_outside(ratio, ok):
    times, vin, current = step(2e-4, current=ratio * 5e-6)
    current[0] = 0.0
    assert reductions.mc_sample(times, vin, current, 5e-6, 2e-4)[0] is ok


# The hand current of 3.81 uA, the typical gm of 244 uS and the step of 0.49 mV are powers of two, so that
# every difference and ratio below is exact in binary.
HAND = 2.0 ** -18
TYPICAL = 2.0 ** -12


def exact_step(gm, current=HAND):
    times = np.array([0.0, 24e-6, reductions.STEP_TIME, 25.01e-6, 25.1e-6, reductions.STEP_END])
    vin = np.where(times > reductions.STEP_TIME, 0.5 + 2.0 ** -11, 0.5)
    return times, vin, current + gm * (vin - 0.5)


# gm on the limit
@pytest.mark.parametrize("ratio", [1.25, 0.75])
def test_mc_gm_limit_holds_its_edge(ratio):
    passed, gm, deviation = reductions.mc_sample(*exact_step(ratio * TYPICAL), HAND, TYPICAL, limit=0.25)
    assert gm / TYPICAL == ratio
    assert deviation == 25.0
    assert passed is True


@pytest.mark.parametrize("ratio", [1.25, 0.75])
def test_mc_window_holds_its_edge(ratio):
    times, vin, current = exact_step(TYPICAL, current=ratio * HAND)
    assert np.interp(reductions.STEP_TIME, times, current) / HAND == ratio
    assert reductions.mc_sample(times, vin, current, HAND, TYPICAL, window=0.25)[0] is True


@pytest.mark.parametrize("typical", [0.0, -2e-4, math.nan])
def test_mc_refuses_a_typical_gm_that_is_not_positive(typical):
    with pytest.raises(CartsError, match="typical gm"):
        reductions.mc_sample(*step(2e-4), 5e-6, typical)


def test_limits_of_the_rows():
    assert (reductions.WINDOW, reductions.BAND, reductions.GM_LIMIT) == (0.20, 0.05, 0.10)
