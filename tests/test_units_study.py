import statistics
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from blocks.cgm_bias import reductions, units_study
from blocks.cgm_bias.block import PLAIN
from blocks.cgm_bias.mc_trim_post import TARGET, TOP
from carts.model import CartsError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

# a running sample's current at -40 C, near 200 uS times VT
RUNNING = 4.05e-6


def write_sample(runs, corner, number, trim_ok=1, code=33, error=0.2, temperature=0.6, cold=-0.1, hot=-0.5,
                 current=RUNNING, post=None):
    folder = runs / "spec" / "mc_trim" / f"{corner}_vdd_1.08_sample_{number}"
    folder.mkdir(parents=True)
    if post is None:
        post = f"trim_ok = {trim_ok}\ncode = {code}\ngm_err_pct = {error}\ngm_temp_pct = {temperature}\n"
    (folder / "post.log").write_text(post)

    # deck files
    trimmed = TARGET * (1 + error / 100)
    (folder / "mc_trim_near.dat").write_text(f"{code} {trimmed} {trimmed - TARGET}\n"
                                             f"{code + 1} {trimmed * 1.01} {trimmed * 1.01 - TARGET}\n")
    (folder / "mc_trim_temp.dat").write_text(f"-40 {trimmed * (1 + cold / 100)}\n125 {trimmed * (1 + hot / 100)}\n")
    (folder / "mc_trim_op.dat").write_text(f"-40 {current}\n")
    times = np.linspace(0, 20e-6, 201)
    currents = current * (1 - np.exp(-times / 1e-6))
    np.savetxt(folder / "mc_trim_startup.dat", np.column_stack([times, currents]))
    return folder


def corner_summary(trim_ok=40, code_min=20, code_max=45, needed_min=None, needed_max=None, rail_failures=0, void=0,
                   by_target=None, rail_failures_by_target=0):
    return {"samples": 40, "void": void, "trim_ok": trim_ok,
            "trim_ok_by_target_current": trim_ok if by_target is None else by_target,
            "code_min": code_min, "code_max": code_max, "code_mean": 33.0, "code_sigma": 5.0,
            "needed_code_min": code_min if needed_min is None else needed_min,
            "needed_code_max": code_max if needed_max is None else needed_max, "rail_failures": rail_failures,
            "rail_failures_by_target_current": rail_failures_by_target}


def holding(**changed):
    """Summaries at every corner that hold the choice, with the given corners changed."""
    return {name: changed.get(name, corner_summary()) for name in CORNERS}


@pytest.fixture(scope="module")
def resistance():
    return units_study.trim_resistance(ROOT)


def test_collect_reduces_a_made_up_run(tmp_path, resistance):
    values = [(1, 30, -0.4, 0.9, -0.2, -0.7), (0, 41, 0.3, 3.4, 0.1, -0.9), (1, 25, 0.1, 0.5, -0.3, -0.4)]
    for number, (trim_ok, code, error, temperature, cold, hot) in enumerate(values, 1):
        write_sample(tmp_path, "tt", number, trim_ok, code, error, temperature, cold, hot)

    rows = units_study.collect(tmp_path, "tt", samples=3)
    summary = units_study.summary(rows, *resistance)
    assert summary["samples"] == 3
    assert summary["trim_ok"] == 2
    assert (summary["code_min"], summary["code_max"]) == (25, 41)
    assert summary["gm_err_sigma_pct"] == pytest.approx(statistics.stdev([-0.4, 0.3, 0.1]))
    assert summary["gm_temp_sigma_pct"] == pytest.approx(statistics.stdev([0.9, 3.4, 0.5]))
    assert summary["gm_temp_max_pct"] == pytest.approx(3.4)
    assert summary["cold_drift_mean_pct"] == pytest.approx(-0.4 / 3)
    assert summary["hot_drift_sigma_pct"] == pytest.approx(statistics.stdev([-0.7, -0.9, -0.4]))
    assert (summary["needed_code_min"], summary["needed_code_max"]) == (25, 41)
    assert summary["hot_drift_per_code_pct"] == pytest.approx(np.polyfit([30, 41, 25], [-0.7, -0.9, -0.4], 1)[0])

    # the sample over 3 % fails by its own study judgement as well
    assert summary["trim_ok_by_target_current"] == 2


def test_collect_reads_only_its_corner(tmp_path):
    write_sample(tmp_path, "tt", 1, code=30)
    write_sample(tmp_path, "tt", 2, code=31)
    write_sample(tmp_path, "ss_cold", 1, code=50)
    assert [row["code"] for row in units_study.collect(tmp_path, "tt", samples=2)] == [30, 31]


@pytest.mark.parametrize("numbers", [(1, 3), (1, 2, 3, 4)])
def test_a_missing_or_extra_sample_fails(tmp_path, numbers):
    for number in numbers:
        write_sample(tmp_path, "tt", number)
    with pytest.raises(CartsError, match="not 1 to 3 once each"):
        units_study.collect(tmp_path, "tt", samples=3)


def test_a_run_without_samples_fails(tmp_path):
    with pytest.raises(CartsError, match="samples none of tt"):
        units_study.collect(tmp_path, "tt", samples=40)


@pytest.mark.parametrize("log, message", [
    (None, "no post log and no run log"),
    ("Note: Simulation executed from .control section\n", "the run log holds no ngspice error"),
])
def test_a_missing_post_log_without_an_ngspice_error_fails(tmp_path, log, message):
    write_sample(tmp_path, "tt", 1)
    folder = write_sample(tmp_path, "tt", 2)
    (folder / "post.log").unlink()
    if log is not None:
        (folder / "run.log").write_text(log)
    with pytest.raises(CartsError, match=message):
        units_study.collect(tmp_path, "tt", samples=2)


def test_a_sample_voided_by_ngspice_is_counted_apart(tmp_path, resistance):
    for number, code in enumerate((30, 36, 41), 1):
        write_sample(tmp_path, "tt", number, code=code)
    folder = write_sample(tmp_path, "tt", 4, code=63)
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Warning: singular matrix\nError: Transient op failed, timestep too small\n")

    rows = units_study.collect(tmp_path, "tt", samples=4)
    assert rows[3] == {"void": "Error: Transient op failed, timestep too small", "folder": "tt_vdd_1.08_sample_4"}
    summary = units_study.summary(rows, *resistance)
    assert (summary["samples"], summary["void"], summary["trim_ok"]) == (4, 1, 3)
    assert (summary["code_min"], summary["code_max"]) == (30, 41)


@pytest.mark.parametrize("post, message", [
    ("", "trim_ok, code, gm_err_pct, gm_temp_pct missing"),
    ("trim_ok = 1\ncode = 33\ngm_err_pct = 0.2\n", "gm_temp_pct missing"),
    ("trim_ok = 1\ncode = 33\ngm_err_pct = 0.2\ngm_temp_pct = 0.6\ncode = 34\n", "code is printed twice"),
    ("trim_ok = yes\ncode = 33\ngm_err_pct = 0.2\ngm_temp_pct = 0.6\n", "is not a number"),
    ("trim_ok = 2\ncode = 33\ngm_err_pct = 0.2\ngm_temp_pct = 0.6\n", "neither 0 nor 1"),
    ("trim_ok = 1\ncode = 33.5\ngm_err_pct = 0.2\ngm_temp_pct = 0.6\n", "not a whole number"),
    ("trim_ok = 1\ncode = 64\ngm_err_pct = 0.2\ngm_temp_pct = 0.6\n", "not a whole number from 0 to 63"),
    ("trim_ok = 1\ncode = 33\ngm_err_pct = nan\ngm_temp_pct = 0.6\n", "is not finite"),
    ("mc_trim_post: SIGNOFF_DIR is not set\n", "is not one of"),
])
def test_a_garbled_post_log_fails(tmp_path, post, message):
    write_sample(tmp_path, "tt", 1)
    write_sample(tmp_path, "tt", 2, post=post)
    with pytest.raises(CartsError, match=message):
        units_study.collect(tmp_path, "tt", samples=2)


def test_a_missing_temperature_file_fails(tmp_path):
    (write_sample(tmp_path, "tt", 1) / "mc_trim_temp.dat").unlink()
    with pytest.raises(CartsError, match="mc_trim_temp.dat"):
        units_study.collect(tmp_path, "tt", samples=1)


def test_a_chosen_code_missing_from_the_near_file_fails(tmp_path):
    folder = write_sample(tmp_path, "tt", 1, code=33)
    (folder / "mc_trim_near.dat").write_text("31 2e-4 0\n32 2.01e-4 1e-6\n")
    with pytest.raises(CartsError, match="holds the code 33 0 times"):
        units_study.collect(tmp_path, "tt", samples=1)


def test_one_sample_gives_no_sigma(tmp_path, resistance):
    write_sample(tmp_path, "tt", 1)
    with pytest.raises(CartsError, match="give no sigma"):
        units_study.summary(units_study.collect(tmp_path, "tt", samples=1), *resistance)


def test_samples_on_one_code_give_no_slope(tmp_path, resistance):
    write_sample(tmp_path, "tt", 1, code=33, hot=-0.4)
    write_sample(tmp_path, "tt", 2, code=33, hot=-0.6)
    with pytest.raises(CartsError, match="one code"):
        units_study.summary(units_study.collect(tmp_path, "tt", samples=2), *resistance)


def test_start_is_judged_against_the_target_current(tmp_path):
    running = write_sample(tmp_path, "tt", 1, code=8)
    dead = write_sample(tmp_path, "tt", 2, current=1e-12)
    assert units_study.started_at_target(running)
    assert not units_study.started_at_target(dead)

    # The running sample lies outside the post script's window round VT ln 8 / R of code 8.
    assert not reductions.started(RUNNING, reductions.hand_current(-40, units_study.trim_resistance(ROOT)[0](8)))


@pytest.mark.parametrize("share, started", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_the_target_judgement_just_inside_and_past_its_window(tmp_path, share, started):
    hand = TARGET * reductions.thermal_voltage(-40)
    folder = write_sample(tmp_path, "tt", 1, current=hand * share)
    assert units_study.started_at_target(folder) is started


@pytest.mark.parametrize("error, temperature, held", [
    (1.0, 3.0, 1), (-1.0, 3.0, 1), (1.01, 0.5, 0), (-1.01, 0.5, 0), (0.2, 3.01, 0),
])
def test_the_target_judgement_keeps_the_rows_limits(tmp_path, resistance, error, temperature, held):
    write_sample(tmp_path, "tt", 1, code=30)
    write_sample(tmp_path, "tt", 2, code=31, error=error, temperature=temperature)
    rows = units_study.collect(tmp_path, "tt", samples=2)
    assert [row["ok_by_target_current"] for row in rows] == [1, held]


@pytest.mark.parametrize("trim_ok, held", [(39, True), (38, False)])
def test_yield_just_at_and_past_the_bar(trim_ok, held):
    corners = holding(ff_hot=corner_summary(trim_ok=trim_ok))
    assert units_study.verdict(corners, CORNERS)[0] is held


@pytest.mark.parametrize("code_min, code_max, held", [(1, 62, True), (0, 62, False), (1, 63, False)])
def test_codes_just_inside_and_at_the_ends(code_min, code_max, held):
    corners = holding(ss_cold=corner_summary(code_min=code_min, code_max=code_max))
    assert units_study.verdict(corners, CORNERS)[0] is held


@pytest.mark.parametrize("order", [(10, 5, 20), (20, 5, 10)])
def test_the_least_holding_count_is_chosen_in_any_order(order):
    results = {units: holding() for units in order}
    assert units_study.choose(results, CORNERS) == 5


@pytest.mark.parametrize("order", [(10, 5), (5, 10)])
def test_a_count_that_misses_at_one_corner_only_is_passed_over(order):
    results = {10: holding(), 5: holding(ss_cold=corner_summary(code_min=40, code_max=63))}
    results = {units: results[units] for units in order}
    assert units_study.choose(results, CORNERS) == 10
    held, reasons = units_study.verdict(results[5], CORNERS)
    assert not held
    assert reasons == ["ss_cold codes 40 to 63"]


def test_no_holding_count_gives_none():
    results = {5: holding(tt=corner_summary(trim_ok=30)), 2: holding(ff_hot=corner_summary(code_min=0))}
    assert units_study.choose(results, CORNERS) is None


def test_a_count_without_every_corner_fails():
    corners = holding()
    del corners["ff_hot"]
    with pytest.raises(CartsError, match="no result at ff_hot"):
        units_study.choose({20: corners}, CORNERS)


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_the_worst_corner_is_the_least_yield_in_any_order(order):
    corners = holding(tt=corner_summary(trim_ok=39), ss_cold=corner_summary(trim_ok=37))
    assert units_study.worst(corners, order) == "ss_cold"


def test_needed_codes_beyond_each_end(resistance):
    function, step = resistance
    assert step == pytest.approx(function(0) / 135, rel=1e-9)

    # inside the range the code stands
    assert units_study.needed_code(30, 0.4, function, step) == 30

    # code 0 with gm 1.8 % high wants about 2.4 steps more resistance, code 63 with gm 2 % low about 1.4 steps less
    assert units_study.needed_code(0, 1.8, function, step) == -2
    assert units_study.needed_code(TOP, -2.0, function, step) == TOP + 1
    corners = holding(ff_hot=corner_summary(code_min=0, needed_min=-2),
                      ss_cold=corner_summary(code_max=TOP, needed_max=TOP + 1))
    assert units_study.beyond(corners, CORNERS) == (3, 2)
    assert units_study.beyond(holding(), CORNERS) == (0, 0)


def test_a_miss_only_by_the_range_is_told_apart():
    by_range = holding(ss_cold=corner_summary(trim_ok=37, code_max=TOP, rail_failures=2))
    by_yield = holding(ss_cold=corner_summary(trim_ok=37, code_max=TOP, rail_failures=1))
    assert units_study.range_only(by_range, CORNERS)
    assert not units_study.range_only(by_yield, CORNERS)


def test_a_miss_by_the_start_judgement_is_told_apart():
    corners = holding(ff_hot=corner_summary(trim_ok=35, code_min=0, rail_failures=1, by_target=38,
                                            rail_failures_by_target=2))
    assert not units_study.range_only(corners, CORNERS)
    assert units_study.range_only(corners, CORNERS, "trim_ok_by_target_current")


def test_a_void_sample_is_never_a_miss_by_the_range_alone():
    corners = holding(tt=corner_summary(trim_ok=39, code_min=0, rail_failures=1, void=1))
    assert not units_study.range_only(corners, CORNERS)
    held, reasons = units_study.verdict(corners, CORNERS)
    assert not held
    assert reasons == ["tt 1 void samples", "tt codes 0 to 45"]


def write_layout(path, rows, columns, pitch=(5800, 6210), name="cgm_bias"):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    npn = layout.create_cell("npn13G2")
    npn.shapes(layout.layer(1, 0)).insert(kdb.Box(-3000, -3000, 3000, 3000))
    for row in range(rows):
        for column in range(columns):
            top.insert(kdb.CellInstArray(npn.cell_index(), kdb.Trans(column * pitch[0], row * pitch[1])))

    # the rest of the block below the array
    top.shapes(layout.layer(1, 0)).insert(kdb.Box(-3000, -40000, (columns - 1) * pitch[0] + 3000, -3000))
    layout.write(str(path))


def test_area_from_a_made_up_layout(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, rows=4, columns=22)
    rest, per_instance = units_study.area_model(path, replace(PLAIN, units=4))
    width = 21 * 5.8 + 6
    assert per_instance == pytest.approx(width * 6.21 / 20)
    assert units_study.area(4, rest, per_instance) == pytest.approx(width * (40 + 3 * 6.21 + 3))
    assert units_study.area(2, rest, per_instance) == pytest.approx(width * (40 + 2 * 6.21 + 3))


def test_a_layout_of_another_count_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, rows=5, columns=22)
    with pytest.raises(CartsError, match="not 40 for 4 units"):
        units_study.area_model(path, replace(PLAIN, units=4))


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(CartsError, match="no layout"):
        units_study.area_model(tmp_path / "block.gds")


def test_record_names_its_generator_and_commit():
    results = {20: {name: corner_summary() | {
        "trim_ok_by_target_current": 40, "gm_err_sigma_pct": 0.4, "gm_temp_sigma_pct": 0.2, "gm_temp_max_pct": 0.9,
        "cold_drift_mean_pct": -0.1, "cold_drift_sigma_pct": 0.05, "hot_drift_mean_pct": -0.6,
        "hot_drift_sigma_pct": 0.1, "cold_drift_per_code_pct": 0.004, "hot_drift_per_code_pct": -0.01}
        for name in CORNERS}}
    text = units_study.record_text(results, {20: 13966.0}, CORNERS, f"{units_study.GENERATOR} --units 20",
                                   "on commit abc1234")
    lines = text.splitlines()
    assert lines[0] == "# generated by python -m blocks.cgm_bias.units_study --units 20"
    assert lines[1] == "# on commit abc1234"
    assert lines[2].split(",") == list(units_study.FIELDS)
    assert len(lines) == 3 + len(CORNERS)
    assert lines[3].startswith("20,tt,40,0,40,40,20,45,33.000,5.000,0.400,")
