import shutil
from pathlib import Path

import numpy as np
import pytest

from blocks.cgm_bias import crossings as cr
from blocks.cgm_bias import reductions
from blocks.cgm_bias.block import PLAIN, RESISTOR_DESIGN, TRIMMED
from carts import design
from carts.spice import Corner
from carts.model import CartsError
from project_copy import bench_project

ROOT = Path(__file__).resolve().parents[1]
TARGET = 10397.2
COLD = Corner("ss", "wcs", "wcs", "wcs", 1.08, -40.0)

# VT ln 8 / R at -40 C with R the design's target, 4.018 uA
HAND = reductions.hand_current(-40.0, TARGET)


@pytest.fixture
def root(tmp_path):
    return bench_project(tmp_path / "project")


def planted_rows(verdicts=None, plan=cr.PLAIN_PLAN):
    """A row for each case of the study with figures inside the limits, and the verdict given for some cases."""
    rows = []
    for index, (name, corner) in enumerate(cr.cases(plan)):
        row = {"bench": name, "process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
               "vdd": corner.vdd, "temp": corner.temp, "ibias_ua": 5.0, "verdict": "met", "message": ""}
        row[cr.FIGURES[name][0]] = 10.0 + index / 100
        if plan is cr.TRIM_PLAN:
            row["code"] = 63
        rows.append(row | (verdicts or {}).get(index, {}))
    return rows


def write_record(root, text, plan=cr.PLAIN_PLAN):
    path = Path(root) / plan.record
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def replace_line(text, number, change):
    lines = text.splitlines()
    lines[number] = change(lines[number])
    return "\n".join(lines) + "\n"


# cases and limits

def test_cases_cross_every_axis_once():
    found = cr.cases()
    assert len(found) == 160 and len({cr.key(name, corner) for name, corner in found}) == 160
    for name in cr.BENCHES:
        corners = [corner for bench, corner in found if bench == name]
        assert len(corners) == 80
        assert {corner.process for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}
        assert {(corner.res, corner.hbt) for corner in corners} == {("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs")}
        assert {(corner.vdd, corner.temp) for corner in corners} == {(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125)}
        assert all(corner.cap == corner.res for corner in corners)


def test_limits_come_from_the_specification_rows():
    assert cr.limits(ROOT) == {"op": 30.0, "startup": 20.0, "slow_ramp": 20.0}


def test_slow_ramp_corners_are_the_specification_corners_at_minus_40():
    corners = cr.spec_corners(ROOT)
    assert [name for name, _ in corners] == ["tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_cold_rlow", "ff_hot_rhigh"]
    assert corners[4][1] == Corner("ss", "bcs", "bcs", "wcs", 1.08, -40.0)
    assert corners[5][1] == Corner("ff", "wcs", "wcs", "bcs", 1.32, -40.0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('figure = "op.idd_ua"', 'figure = "op.idd_max"'), "found 0"),
    (lambda text: text + '\n[[spec]]\nname = "idd_again"\nfigure = "op.idd_ua"\nmax = 40\n', "found 2"),
    (lambda text: text.replace("max = 20\n", 'max = "20"\n'), "the max on startup.t95_us"),
    (lambda text: text.replace("max = 30\n", ""), "op.idd_ua has no max"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "cannot read"),
], ids=["no row", "two rows", "max as text", "no max", "garbled"])
def test_limits_refuse_a_bad_specification(root, change, message):
    path = root / PLAIN.limits
    path.write_text(change(path.read_text()))
    with pytest.raises(CartsError, match=message):
        cr.limits(root)


@pytest.mark.parametrize("change", [
    lambda text: text.replace('process = "ss"', 'process = "nokit"', 1),
    lambda text: text.replace('hbt = "wcs"', 'hbt = "nokit"', 1),
    lambda text: text.replace('vdd = 1.08', 'vdd = "1.08"', 1),
    lambda text: text.replace('res = "wcs"\n', "", 1),
], ids=["process", "hbt", "vdd as text", "no res"])
def test_slow_ramp_corners_refuse_a_bad_corner(root, change):
    path = root / PLAIN.limits
    path.write_text(change(path.read_text()))
    with pytest.raises(CartsError, match="corner 'ss_cold' cannot be read"):
        cr.spec_corners(root)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(CartsError, match="cannot read"):
        cr.limits(tmp_path)


# verdicts

@pytest.mark.parametrize("name, figures, verdict", [
    ("op", {"idd_ua": 30.0}, "met"),
    ("op", {"idd_ua": 30.001}, "missed"),
    ("startup", {"t95_us": 20.0}, "met"),
    ("startup", {"t95_us": 20.001}, "missed"),
    ("slow_ramp", {"settle_us": 20.001, "started": True}, "missed"),
    ("slow_ramp", {"settle_us": -25.0, "started": True}, "met"),
    ("slow_ramp", {"settle_us": 1.0, "started": False}, "missed"),
])
def test_verdict_just_past_each_limit(name, figures, verdict):
    assert cr.judge(figures, name, {"op": 30.0, "startup": 20.0, "slow_ramp": 20.0}[name]) == verdict


# reductions

def write_log(folder, *lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(["Circuit: * run at tt", "No. of Data Rows : 1", *lines, ""]))
    return folder


def test_op_figures_from_the_printed_lines(tmp_path):
    folder = write_log(tmp_path, "idd_ua = 1.611058e+01", "ibias_ua = 5.246713e+00")
    assert cr.op_figures(folder, COLD, TARGET) == {"idd_ua": 16.11058, "ibias_ua": 5.246713}


@pytest.mark.parametrize("lines, message", [
    (["idd_ua = 1.6e+01"], "ibias_ua is printed 0 times"),
    (["idd_ua = 1.6e+01", "ibias_ua = 5.2e+00", "idd_ua = 1.7e+01"], "idd_ua is printed 2 times"),
    (["idd_ua = nan", "ibias_ua = 5.2e+00"], "not finite"),
    (["idd_ua = ua", "ibias_ua = 5.2e+00"], "is not a number"),
], ids=["one missing", "twice", "nan", "word"])
def test_op_figures_refuse_a_bad_log(tmp_path, lines, message):
    with pytest.raises(CartsError, match=message):
        cr.op_figures(write_log(tmp_path, *lines), COLD, TARGET)


def test_op_figures_without_a_log_fail(tmp_path):
    with pytest.raises(OSError):
        cr.op_figures(tmp_path, COLD, TARGET)


def write_startup(folder, operating_point, currents, times=None, name="startup", supply=None):
    folder.mkdir(parents=True, exist_ok=True)
    times = np.linspace(0, 40e-6, len(currents)) if times is None else times
    (folder / f"{name}_op.dat").write_text(f"{operating_point:.6e}\n")
    columns = [times] + ([supply] if supply is not None else []) + [currents]
    (folder / f"{name}.dat").write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in zip(*columns)))
    return folder


# 41 points 1 us apart, in the band from 2 us on
SETTLING = [0.0, 0.5 * HAND] + [HAND] * 39
STUCK = [1e-12] * 41


@pytest.mark.parametrize("operating_point, currents, t95_us", [
    (HAND, SETTLING, 2.0),
    (HAND * 1.19, SETTLING, 40.0),
    (HAND * 1.21, [0.0, 0.5 * HAND] + [HAND * 1.21] * 39, 40.0),
    (HAND * 0.79, [0.0, 0.5 * HAND] + [HAND * 0.79] * 39, 40.0),
    (HAND, STUCK, 40.0),
    (1e-12, STUCK, 40.0),
], ids=["settles", "band off the end", "point 21 % high", "point 21 % low", "stuck", "dead point"])
def test_startup_figures(tmp_path, operating_point, currents, t95_us):
    figures = cr.startup_figures(write_startup(tmp_path, operating_point, currents), COLD, TARGET)
    assert figures["t95_us"] == pytest.approx(t95_us)
    assert figures["ibias_ua"] == pytest.approx(operating_point * 1e6)


@pytest.mark.parametrize("spoil, error", [
    (lambda folder: (folder / "startup_op.dat").unlink(), OSError),
    (lambda folder: (folder / "startup.dat").unlink(), OSError),
    (lambda folder: (folder / "startup_op.dat").write_text("nan\n"), CartsError),
    (lambda folder: (folder / "startup_op.dat").write_text(""), CartsError),
    (lambda folder: (folder / "startup.dat").write_text("0 1e-6\n1e-6\n"), CartsError),
    (lambda folder: (folder / "startup.dat").write_text("0 1e-6\n"), CartsError),
], ids=["no point", "no waveform", "nan point", "empty point", "short row", "one row"])
def test_startup_figures_refuse_missing_or_garbled_files(tmp_path, spoil, error):
    folder = write_startup(tmp_path, HAND, SETTLING)
    spoil(folder)
    with pytest.raises(error):
        cr.startup_figures(folder, COLD, TARGET)


# slow ramp of 100 us, then 40 us at 1.08 V, at 1 us steps
RAMP_TIMES = np.arange(141) * 1e-6
RAMP_SUPPLY = np.minimum(RAMP_TIMES / 100e-6, 1.0) * 1.08


@pytest.mark.parametrize("entry, settle_us, started", [
    (60, -40.0, True),
    (102, 2.0, True),
    (141, 40.0, False),
], ids=["inside the band before the end of the ramp", "after it", "never"])
def test_slow_ramp_settles_from_the_end_of_the_ramp(tmp_path, entry, settle_us, started):
    currents = np.where(RAMP_TIMES < entry * 1e-6 - 1e-9, 0.5 * HAND, HAND)
    folder = write_startup(tmp_path, HAND, currents, RAMP_TIMES, "slow_ramp", RAMP_SUPPLY)
    figures = cr.slow_ramp_figures(folder, COLD, TARGET)
    assert figures["settle_us"] == pytest.approx(settle_us)
    assert figures["started"] is started


def test_slow_ramp_with_a_dead_point_has_not_started(tmp_path):
    folder = write_startup(tmp_path, HAND * 0.79, np.full(141, HAND * 0.79), RAMP_TIMES, "slow_ramp", RAMP_SUPPLY)
    figures = cr.slow_ramp_figures(folder, COLD, TARGET)
    assert figures["started"] is False and figures["settle_us"] == pytest.approx(40.0)


@pytest.mark.parametrize("supply, end_us", [
    (np.minimum(RAMP_TIMES / 100e-6, 1.0) * 1.08, 100.0),
    (np.minimum(RAMP_TIMES / 50e-6, 1.0) * 1.08, 50.0),
    (np.concatenate([np.full(70, 1.08), np.minimum(RAMP_TIMES[70:] / 100e-6, 1.0) * 1.08]), 0.0),
], ids=["100 us", "50 us", "high at the start"])
def test_ramp_end_is_the_first_time_at_the_final_supply(supply, end_us):
    assert cr.ramp_end(RAMP_TIMES, supply) * 1e6 == pytest.approx(end_us, abs=1e-6)


def test_ramp_end_refuses_a_supply_that_ends_at_zero():
    with pytest.raises(CartsError, match="supply ends at 0"):
        cr.ramp_end(RAMP_TIMES, np.zeros(141))


# runs

def test_run_case_records_a_stopped_run_with_its_message(root):
    deck = root / "blocks" / "cgm_bias" / "op.sp"
    deck.write_text(deck.read_text().replace("XDUT vdd 0 in out cgm_bias", "XDUT vdd 0 in out nokit"))
    name, corner, *arguments = cr.crossing_jobs(root, [cr.cases()[0]])[0]
    row = cr.run_case(name, corner, *arguments)
    assert row["verdict"] == "stopped"
    assert "ngspice failed" in row["message"] and "\n" not in row["message"]
    assert "idd_ua" not in row and "ibias_ua" not in row


def test_run_case_stops_on_a_figure_the_deck_no_longer_prints(root):
    deck = root / "blocks" / "cgm_bias" / "op.sp"
    deck.write_text(deck.read_text().replace("print idd_ua ibias_ua", "print idd_ua"))
    name, corner, *arguments = cr.crossing_jobs(root, [cr.cases()[0]])[0]
    row = cr.run_case(name, corner, *arguments)
    assert row["verdict"] == "stopped" and "ibias_ua is printed 0 times" in row["message"]


def test_run_case_empties_a_folder_left_from_an_earlier_run(root):
    name, corner, *arguments = cr.crossing_jobs(root, [cr.cases()[80]])[0]
    folder = Path(arguments[1])
    write_startup(folder, HAND, SETTLING)
    deck = root / "blocks" / "cgm_bias" / "startup.sp"
    deck.write_text(deck.read_text().replace("wrdata startup.dat ibias", "print ibias[0]"))
    row = cr.run_case(name, corner, *arguments)
    assert row["verdict"] == "stopped" and "startup.dat" in row["message"]


def test_study_runs_cases_side_by_side_in_job_order(root):
    selected = [cr.cases()[79], cr.cases()[0]]
    rows = cr.study(cr.crossing_jobs(root, selected), 2)
    assert [(row["process"], row["vdd"], row["temp"]) for row in rows] == [("fs", 1.32, 125.0), ("tt", 1.08, -40.0)]
    assert [row["verdict"] for row in rows] == ["met", "met"]

    # the supply current holds three branches and Q3's collector current among them
    for row in rows:
        assert 3 * row["ibias_ua"] < row["idd_ua"] < 4 * row["ibias_ua"]
    assert rows[0]["idd_ua"] > rows[1]["idd_ua"]
    assert sorted((root / cr.FOLDER).iterdir()) == [
        root / cr.FOLDER / "op_fs_reswcs_hbtwcs_1.32V_125C", root / cr.FOLDER / "op_tt_resbcs_hbtbcs_1.08V_-40C"]


# record

def test_record_is_sorted_by_case_whatever_the_order_of_the_rows(root):
    rows = planted_rows({3: {"verdict": "stopped", "message": "ngspice failed", "idd_ua": None, "ibias_ua": None}})
    text = cr.record_text(rows)
    assert cr.record_text(rows[::-1]) == text
    assert text.splitlines()[:4] == [
        cr.GENERATOR,
        ",".join(cr.FIELDS),
        "op,tt,bcs,bcs,bcs,1.08,-40,10.000,5.000,,met,",
        "op,tt,bcs,bcs,bcs,1.08,125,10.010,5.000,,met,",
    ]
    assert text.splitlines()[5] == "op,tt,bcs,bcs,bcs,1.32,125,,,,stopped,ngspice failed"
    assert text.splitlines()[82] == "startup,tt,bcs,bcs,bcs,1.08,-40,,5.000,10.800,met,"
    assert len(cr.read_record(write_record(root, text), root)) == 160


def test_summary_names_the_worst_case_in_both_orders():
    rows = planted_rows({5: {"idd_ua": 29.5}, 9: {"idd_ua": 29.0}, 100: {"t95_us": 19.5}, 90: {"t95_us": 19.0},
                         12: {"verdict": "missed", "idd_ua": 31.0}, 40: {"verdict": "stopped", "idd_ua": None}})
    expected = [
        "160 cases: 158 met, 1 missed, 1 stopped",
        "worst idd_ua 31.000 at op tt res wcs cap wcs hbt wcs 1.08 V -40 C",
        "worst t95_us 19.500 at startup ss res bcs cap bcs hbt wcs 1.08 V -40 C",
    ]
    assert cr.summary(rows) == expected
    assert cr.summary(rows[::-1]) == expected


def test_complete_record_with_every_case_met(root):
    assert cr.complete(write_record(root, cr.record_text(planted_rows())), root)


@pytest.mark.parametrize("verdicts", [
    {7: {"verdict": "missed", "idd_ua": 30.001}},
    {150: {"verdict": "missed", "t95_us": 40.0}},
    {0: {"verdict": "stopped", "message": "ngspice failed", "idd_ua": None, "ibias_ua": None}},
], ids=["op missed", "startup missed", "stopped"])
def test_record_with_a_case_not_met_is_not_complete(root, verdicts):
    assert not cr.complete(write_record(root, cr.record_text(planted_rows(verdicts))), root)


@pytest.mark.parametrize("index", [0, 159], ids=["op", "startup"])
def test_record_short_of_a_case_is_not_complete(root, index):
    rows = planted_rows()
    assert not cr.complete(write_record(root, cr.record_text(rows[:index] + rows[index + 1:])), root)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("op,tt,bcs,bcs,bcs,1.08,125,", "op,tt,bcs,bcs,bcs,1.08,-40,"), "recorded twice"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",met,", ",passed,")), "unknown verdict 'passed'"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",met,", ",missed,")), "is not missed against the limit 30"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("10.000", "30.001")), "is not met against the limit 30"),
    (lambda text: replace_line(text, 82, lambda line: line.replace("10.800", "20.001")), "is not met against the limit 20"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("10.000", "")), "idd_ua '' is not a number"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("10.000", "inf")), "is not finite"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",5.000,,", ",5.000,1.0,")), "figure of another bench"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",10.000,5.000,,met,", ",,,,stopped,")), "holds its message"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",met,", ",stopped,ngspice failed")), "holds its message"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("op,", "tc,", 1)), "unknown bench 'tc'"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("op,tt,", "op,nokit,")), "not a corner"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",1.08,", ",1.2,")), "not a crossing"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("bcs,bcs,bcs", "bcs,wcs,bcs")), "not a crossing"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("bcs,bcs,bcs", "typ,typ,bcs")), "not a crossing"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",-40,", ",hot,")), "not a corner"),
    (lambda text: replace_line(text, 2, lambda line: line + ",extra"), "expected 12 fields, got 13"),
    (lambda text: replace_line(text, 1, lambda line: line.replace("t95_us", "t90_us")), "the header is not"),
    (lambda text: replace_line(text, 0, lambda line: "# generated by hand"), "generator"),
    (lambda text: "", "generator"),
])
def test_garbled_record_fails(root, change, message):
    path = write_record(root, change(cr.record_text(planted_rows())))
    with pytest.raises(CartsError, match=message):
        cr.complete(path, root)


def test_missing_record_fails_to_read(root):
    with pytest.raises(CartsError, match="cannot read"):
        cr.read_record(root / cr.RECORD, root)


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_worker_count_must_be_a_positive_count(count, capsys):
    with pytest.raises(SystemExit) as stop:
        cr.main(["--workers", count])
    assert stop.value.code == 2
    assert "--workers" in capsys.readouterr().err


# trimmed block

DESIGN = design.read(ROOT / RESISTOR_DESIGN)

# VT ln 8 / R at -40 C with R the resistance of each code, 23 % below and 44 % above HAND
HANDS = {code: reductions.hand_current(-40.0, reductions.trim_resistance(code, DESIGN, TRIMMED.trim))
         for code in cr.CODES}


@pytest.fixture
def trim_root(root):
    for name in (TRIMMED.config, TRIMMED.limits):
        shutil.copy(ROOT / name, root / name)
    return root


def trim_record(rows):
    return cr.record_text(rows, cr.TRIM_FIELDS, generator=cr.TRIM_GENERATOR)


def test_trim_cases_are_the_crossings_of_the_plain_block():
    found = cr.cases(cr.TRIM_PLAN)
    plain = [corner for name, corner in cr.cases() if name == "op"]
    assert [name for name, _ in found] == ["op_trim"] * 80 + ["startup_trim"] * 80
    assert [corner for _, corner in found[:80]] == plain and [corner for _, corner in found[80:]] == plain
    assert cr.PLANS[TRIMMED.name] is cr.TRIM_PLAN and cr.BLOCKS["startup_trim"] is TRIMMED


def test_trim_limits_come_from_the_trim_specification_rows():
    assert cr.limits(ROOT, cr.TRIM_PLAN) == {"op_trim": 30.0, "startup_trim": 20.0}


def test_trim_limits_do_not_read_the_plain_specification(trim_root):
    path = trim_root / PLAIN.limits
    path.write_text(path.read_text().replace("max = 30\n", "max = 40\n").replace("max = 20\n", "max = 25\n"))
    assert cr.limits(trim_root, cr.TRIM_PLAN) == {"op_trim": 30.0, "startup_trim": 20.0}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('figure = "trim.idd_ua"', 'figure = "trim.idd_max"'), "found 0"),
    (lambda text: text + '\n[[spec]]\nname = "again"\nfigure = "startup_trim.t95_us"\nmax = 40\n', "found 2"),
    (lambda text: text.replace("max = 20\n", 'max = "20"\n'), "the max on startup_trim.t95_us"),
    (lambda text: text.replace("max = 30\n", ""), "trim.idd_ua has no max"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "cannot read"),
], ids=["no row", "two rows", "max as text", "no max", "garbled"])
def test_trim_limits_refuse_a_bad_specification(trim_root, change, message):
    path = trim_root / TRIMMED.limits
    path.write_text(change(path.read_text()))
    with pytest.raises(CartsError, match=message):
        cr.limits(trim_root, cr.TRIM_PLAN)


def test_missing_trim_specification_fails(root):
    with pytest.raises(CartsError, match="cannot read"):
        cr.limits(root, cr.TRIM_PLAN)


@pytest.mark.parametrize("name, figures, verdict", [
    ("op_trim", {"idd_ua": 30.0}, "met"),
    ("op_trim", {"idd_ua": 30.001}, "missed"),
    ("startup_trim", {"t95_us": 20.0}, "met"),
    ("startup_trim", {"t95_us": 20.001}, "missed"),
])
def test_trim_verdict_just_past_each_limit(name, figures, verdict):
    assert cr.judge(figures, name, {"op_trim": 30.0, "startup_trim": 20.0}[name]) == verdict


def trim_log(folder, idd=(10.0, 20.0), ibias=(3.0, 6.0)):
    lines = [f"{figure}_code{code}_ua = {value:e}" for code, pair in zip(cr.CODES, zip(idd, ibias))
             for figure, value in zip(("idd", "ibias"), pair)]
    return write_log(folder, *lines)


@pytest.mark.parametrize("idd, code", [
    ((20.0, 25.0), 63),
    ((25.0, 20.0), 0),
    ((25.0, 25.0), 0),
], ids=["code 63 higher", "code 0 higher", "equal"])
def test_op_trim_keeps_the_worse_code(tmp_path, idd, code):
    figures = cr.op_trim_figures(trim_log(tmp_path, idd), COLD, DESIGN)
    assert figures == {"code": code, "idd_ua": 25.0, "ibias_ua": {0: 3.0, 63: 6.0}[code]}


@pytest.mark.parametrize("drop, add, message", [
    ("idd_code63_ua", [], "idd_code63_ua is printed 0 times"),
    ("ibias_code0_ua", [], "ibias_code0_ua is printed 0 times"),
    (None, ["idd_code0_ua = 1.0e+01"], "idd_code0_ua is printed 2 times"),
    ("idd_code0_ua", ["idd_code0_ua = nan"], "not finite"),
    ("idd_code63_ua", ["idd_code63_ua = ua"], "is not a number"),
], ids=["code 63 missing", "code 0 missing", "twice", "nan", "word"])
def test_op_trim_refuses_a_bad_log(tmp_path, drop, add, message):
    log = trim_log(tmp_path) / "run.log"
    lines = [line for line in log.read_text().splitlines() if not drop or not line.startswith(drop)]
    log.write_text("\n".join(lines + add) + "\n")
    with pytest.raises(CartsError, match=message):
        cr.op_trim_figures(tmp_path, COLD, DESIGN)


def test_op_trim_without_a_log_fails(tmp_path):
    with pytest.raises(OSError):
        cr.op_trim_figures(tmp_path, COLD, DESIGN)


def trim_startup(folder, code, operating_point, entry_us):
    """A start-up of one code that reaches operating_point at entry_us, on 41 points 1 us apart."""
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(41) * 1e-6
    currents = np.where(times < entry_us * 1e-6 - 1e-9, 0.5 * operating_point, operating_point)
    (folder / f"startup_op_code{code}.dat").write_text(f"{operating_point:.6e}\n")
    (folder / f"startup_code{code}.dat").write_text("".join(f"{t:.6e} {i:.6e}\n" for t, i in zip(times, currents)))
    return folder


@pytest.mark.parametrize("entries, code, t95_us", [
    ((3, 2), 0, 3.0),
    ((2, 3), 63, 3.0),
    ((3, 3), 0, 3.0),
], ids=["code 0 slower", "code 63 slower", "equal"])
def test_startup_trim_keeps_the_worse_code(tmp_path, entries, code, t95_us):
    for each, entry in zip(cr.CODES, entries):
        trim_startup(tmp_path, each, HANDS[each], entry)
    figures = cr.startup_trim_figures(tmp_path, COLD, DESIGN)
    assert figures["code"] == code and figures["t95_us"] == pytest.approx(t95_us)
    assert figures["ibias_ua"] == pytest.approx(HANDS[code] * 1e6)


# Against the carts_rzt target's hand value both codes lie outside the window, so they settle only when each is
# judged against its own.
@pytest.mark.parametrize("scale, t95_us", [
    (1.0, 2.0),
    (1.19, 2.0),
    (1.21, 40.0),
    (0.79, 40.0),
], ids=["own hand", "19 % high", "21 % high", "21 % low"])
def test_startup_trim_judges_each_code_against_its_own_hand(tmp_path, scale, t95_us):
    trim_startup(tmp_path, 0, HANDS[0] * scale, 2)
    trim_startup(tmp_path, 63, HANDS[63], 1)
    assert not reductions.started(HANDS[0], HAND) and not reductions.started(HANDS[63], HAND)
    figures = cr.startup_trim_figures(tmp_path, COLD, DESIGN)
    assert figures["code"] == 0 and figures["t95_us"] == pytest.approx(t95_us)


def test_startup_trim_with_a_dead_code_misses(tmp_path):
    trim_startup(tmp_path, 0, HANDS[0], 2)
    trim_startup(tmp_path, 63, 1e-12, 41)
    figures = cr.startup_trim_figures(tmp_path, COLD, DESIGN)
    assert figures["code"] == 63 and figures["t95_us"] == pytest.approx(40.0)
    assert cr.judge(figures, "startup_trim", 20.0) == "missed"


@pytest.mark.parametrize("spoil, error", [
    (lambda folder: (folder / "startup_op_code63.dat").unlink(), OSError),
    (lambda folder: (folder / "startup_code0.dat").unlink(), OSError),
    (lambda folder: (folder / "startup_op_code0.dat").write_text("nan\n"), CartsError),
    (lambda folder: (folder / "startup_op_code63.dat").write_text(""), CartsError),
    (lambda folder: (folder / "startup_code63.dat").write_text("0 1e-6\n1e-6\n"), CartsError),
    (lambda folder: (folder / "startup_code0.dat").write_text("0 1e-6\n"), CartsError),
], ids=["no point", "no waveform", "nan point", "empty point", "short row", "one row"])
def test_startup_trim_refuses_missing_or_garbled_files(tmp_path, spoil, error):
    for code in cr.CODES:
        trim_startup(tmp_path, code, HANDS[code], 2)
    spoil(tmp_path)
    with pytest.raises(error):
        cr.startup_trim_figures(tmp_path, COLD, DESIGN)


def test_trim_study_runs_the_op_at_both_codes(trim_root):
    selected = [cr.cases(cr.TRIM_PLAN)[79], cr.cases(cr.TRIM_PLAN)[0]]
    rows = cr.study(cr.crossing_jobs(trim_root, selected, cr.TRIM_PLAN), 2)
    assert [row["verdict"] for row in rows] == ["met", "met"]

    # code 63 bypasses every segment and draws the most
    for row in rows:
        assert row["code"] == 63 and 3 * row["ibias_ua"] < row["idd_ua"] < 4 * row["ibias_ua"]
    log = trim_root / cr.TRIM_FOLDER / "op_trim_tt_resbcs_hbtbcs_1.08V_-40C" / "run.log"
    assert cr.printed(log, "idd_code0_ua") < rows[1]["idd_ua"] / 1.5
    assert sorted((trim_root / cr.TRIM_FOLDER).iterdir()) == [
        trim_root / cr.TRIM_FOLDER / "op_trim_fs_reswcs_hbtwcs_1.32V_125C",
        trim_root / cr.TRIM_FOLDER / "op_trim_tt_resbcs_hbtbcs_1.08V_-40C"]


@pytest.mark.parametrize("old, new, message", [
    ("print idd_code63_ua ibias_code63_ua", "print ibias_code63_ua", "idd_code63_ua is printed 0 times"),
    ("t5 cgm_bias_trim", "t5 nokit", "ngspice failed"),
], ids=["figure not printed", "failed run"])
def test_trim_run_case_stops_on_a_bad_op_run(trim_root, old, new, message):
    deck = trim_root / "blocks" / "cgm_bias" / "op_trim.sp"
    deck.write_text(deck.read_text().replace(old, new))
    name, corner, *arguments = cr.crossing_jobs(trim_root, [cr.cases(cr.TRIM_PLAN)[0]], cr.TRIM_PLAN)[0]
    row = cr.run_case(name, corner, *arguments)
    assert row["verdict"] == "stopped" and message in row["message"] and "\n" not in row["message"]
    assert "code" not in row and "idd_ua" not in row


def test_trim_run_case_stops_on_a_start_up_file_left_from_an_earlier_run(trim_root):
    name, corner, *arguments = cr.crossing_jobs(trim_root, [cr.cases(cr.TRIM_PLAN)[80]], cr.TRIM_PLAN)[0]
    folder = Path(arguments[1])
    for code in cr.CODES:
        trim_startup(folder, code, HANDS[code], 2)
    deck = trim_root / "blocks" / "cgm_bias" / "startup_trim.sp"
    deck.write_text(deck.read_text().replace("wrdata startup_code63.dat ibias", "print ibias[0]"))
    row = cr.run_case(name, corner, *arguments)
    assert row["verdict"] == "stopped" and "startup_code63.dat" in row["message"]


def test_trim_record_is_sorted_and_reads_back(trim_root):
    rows = planted_rows({3: {"verdict": "stopped", "message": "ngspice failed", "code": None, "idd_ua": None,
                             "ibias_ua": None}, 81: {"code": 0}}, cr.TRIM_PLAN)
    text = trim_record(rows)
    assert trim_record(rows[::-1]) == text
    assert text.splitlines()[:3] == [
        "# generated by blocks.cgm_bias.crossings from the command python -m blocks.cgm_bias.crossings"
        " --block cgm_bias_trim --only crossings",
        "bench,process,res,cap,hbt,vdd,temp,code,idd_ua,ibias_ua,t95_us,verdict,message",
        "op_trim,tt,bcs,bcs,bcs,1.08,-40,63,10.000,5.000,,met,",
    ]
    assert text.splitlines()[5] == "op_trim,tt,bcs,bcs,bcs,1.32,125,,,,,stopped,ngspice failed"
    assert text.splitlines()[83] == "startup_trim,tt,bcs,bcs,bcs,1.08,125,0,,5.000,10.810,met,"
    read = cr.read_record(write_record(trim_root, text, cr.TRIM_PLAN), trim_root, cr.TRIM_PLAN)
    assert len(read) == 160 and read[81]["code"] == 0 and "code" not in read[3]


def test_trim_summary_names_the_worst_case_and_its_code_in_both_orders():
    rows = planted_rows({5: {"idd_ua": 29.5, "code": 0}, 9: {"idd_ua": 29.0}, 100: {"t95_us": 19.5, "code": 0},
                         90: {"t95_us": 19.0}, 12: {"verdict": "missed", "idd_ua": 31.0}}, cr.TRIM_PLAN)
    expected = [
        "160 cases: 159 met, 1 missed, 0 stopped",
        "worst idd_ua 31.000 at op_trim tt res wcs cap wcs hbt wcs 1.08 V -40 C code 63",
        "worst t95_us 19.500 at startup_trim ss res bcs cap bcs hbt wcs 1.08 V -40 C code 0",
    ]
    assert cr.summary(rows) == expected
    assert cr.summary(rows[::-1]) == expected


def test_complete_trim_record_with_every_case_met(trim_root):
    path = write_record(trim_root, trim_record(planted_rows(plan=cr.TRIM_PLAN)), cr.TRIM_PLAN)
    assert cr.complete(path, trim_root, cr.TRIM_PLAN)


@pytest.mark.parametrize("verdicts, cut", [
    ({7: {"verdict": "missed", "idd_ua": 30.001}}, None),
    ({150: {"verdict": "missed", "t95_us": 40.0}}, None),
    ({}, 159),
], ids=["op missed", "startup missed", "short of a case"])
def test_trim_record_not_met_or_short_is_not_complete(trim_root, verdicts, cut):
    rows = planted_rows(verdicts, cr.TRIM_PLAN)
    rows = rows if cut is None else rows[:cut] + rows[cut + 1:]
    path = write_record(trim_root, trim_record(rows), cr.TRIM_PLAN)
    assert not cr.complete(path, trim_root, cr.TRIM_PLAN)


@pytest.mark.parametrize("change, message", [
    (lambda text: replace_line(text, 2, lambda line: line.replace(",63,", ",31,")), "the code '31' is not one of 0 and 63"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",63,", ",,")), "the code '' is not one of"),
    (lambda text: replace_line(text, 2, lambda line: line.replace(",63,10.000,5.000,,met,", ",63,,,,stopped,x")),
     "holds its message"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("10.000", "30.001")), "is not met against the limit 30"),
    (lambda text: replace_line(text, 83, lambda line: line.replace("10.810", "20.001")), "is not met against the limit 20"),
    (lambda text: replace_line(text, 2, lambda line: line.replace("op_trim,", "op,", 1)), "unknown bench 'op'"),
    (lambda text: replace_line(text, 0, lambda line: cr.GENERATOR), "generator of the cgm_bias_trim study"),
    (lambda text: replace_line(text, 1, lambda line: ",".join(cr.FIELDS)), "the header is not"),
    (lambda text: replace_line(text, 2, lambda line: line + ",extra"), "expected 13 fields, got 14"),
])
def test_garbled_trim_record_fails(trim_root, change, message):
    path = write_record(trim_root, change(trim_record(planted_rows(plan=cr.TRIM_PLAN))), cr.TRIM_PLAN)
    with pytest.raises(CartsError, match=message):
        cr.complete(path, trim_root, cr.TRIM_PLAN)


def test_trim_record_is_not_read_as_the_plain_record(trim_root):
    path = write_record(trim_root, trim_record(planted_rows(plan=cr.TRIM_PLAN)), cr.TRIM_PLAN)
    with pytest.raises(CartsError, match="generator"):
        cr.read_record(path, trim_root)


def test_missing_trim_record_fails_to_read(trim_root):
    with pytest.raises(CartsError, match="cannot read"):
        cr.read_record(trim_root / cr.TRIM_RECORD, trim_root, cr.TRIM_PLAN)


def test_written_trim_record_holds_each_case_once():
    rows = cr.read_record(ROOT / cr.TRIM_RECORD, ROOT, cr.TRIM_PLAN)
    assert sorted(row["key"] for row in rows) == sorted(cr.key(name, corner) for name, corner in cr.cases(cr.TRIM_PLAN))


@pytest.mark.parametrize("arguments, message", [
    (["--block", "cgm_bias_trim"], "cgm_bias_trim needs --only crossings"),
    (["--block", "cgm_bias_trim", "--only", "slow_ramp"], "cgm_bias_trim needs --only crossings"),
    (["--block", "nokit", "--only", "crossings"], "invalid choice: 'nokit'"),
], ids=["slow ramp by default", "slow ramp asked for", "unknown block"])
def test_trim_study_refuses_what_it_cannot_run(arguments, message, capsys):
    with pytest.raises(SystemExit) as stop:
        cr.main(arguments)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
