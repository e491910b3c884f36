import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from carts import spice, vamodel
from carts.model import CartsError
from carts.tc import T_MAX, T_MIN, T_REF, end_point_line

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vamodel"
PYTHON = str(ROOT / ".venv" / "bin" / "python")
MODEL = ROOT / "model" / "carts_rzt.va"
EXTRACTED = ROOT / "build" / "extracted" / "carts_rzt.spice"
THREE_UNITS = CASES / "three_units.spice"
BENCH = ROOT / "benches" / "vamodel.sp"
CONFIG = "signoff/cgm_bias.toml"

# rppd's own capacitance from the kit's model, ca 90 aF/um2 and cp 25 aF/um at each end, with a head of 0.86 um
UNIT_AREA_F = 90e-18
UNIT_PERIMETER_F = 25e-18
HEAD_UM = 0.86

# rppd's resistance in the kit's model is 260 ohm/sq with TC1 170 ppm/C and TC2 0.4 ppm/C2 over a body that the
# subcircuit and the model card's xw each widen by 6 nm, and 35 ohm um at each end over the drawn width with TC1
# -950 ppm/C
SHEET_OHM = 260.0
BODY_TC1 = 170e-6
BODY_TC2 = 0.4e-6
WIDENING_UM = 0.012
END_OHM_UM = 35.0
END_TC1 = -950e-6
UNIT_WIDTH_UM = 0.545
UNIT_LENGTH_UM = 1.435


def parameter(text, name):
    match = re.search(rf"parameter real {name} = ([^;\s]+)", text)
    assert match, f"no parameter {name}"
    return float(match.group(1))


def compile_model(text, folder):
    source = folder / "carts_rzt.va"
    source.write_text(text)
    osdi = folder / "carts_rzt.osdi"
    subprocess.run(["openvaf", str(source), "-o", str(osdi)], check=True, capture_output=True)
    return osdi


def post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27"}
    return subprocess.run([PYTHON, "-m", "benches.vamodel_post"], capture_output=True, text=True, cwd=ROOT,
                          env=environment)


def post_case(tmp_path, sweep, f3db="vamodel_f3db_model_low.dat"):
    for case, name in ((sweep, "vamodel_r.dat"), (f3db, "vamodel_f3db.dat")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return post(tmp_path)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def assert_refused(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


# extracted netlist

def test_three_units_give_their_units_and_the_wiring_on_their_own_nets():
    extracted = vamodel.read_extracted(THREE_UNITS, "three_units")

    assert [unit.name for unit in extracted.units] == ["X0", "X1", "X2", "X3"]
    assert extracted.string_nets() == {"A", "B", "net_1", "net_2"}

    # A, B, net_1 and net_2 to SUB, without the floating body's 0.5 fF to SUB and the couplings Cw5 and Cw6
    assert extracted.wiring_to_substrate() * 1e15 == pytest.approx(0.1 + 0.2 + 0.3 + 0.4, rel=1e-9)


def test_a_unit_from_a_net_to_sub_makes_that_net_a_string_net(tmp_path):
    path = tmp_path / "three_units.spice"
    path.write_text(THREE_UNITS.read_text().replace(
        ".ends three_units", "X4 net_3 SUB SUB rppd l=1.435u w=0.545u b=0\nCw7 SUB net_3 6e-16\n.ends three_units"))
    extracted = vamodel.read_extracted(path, "three_units")

    assert extracted.string_nets() == {"A", "B", "net_1", "net_2", "net_3"}
    assert extracted.wiring_to_substrate() * 1e15 == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (("Cw6 net_1 net_2 2e-17", "Q1 net_1 net_2 SUB npn13G2"), "cannot read 'Q1"),
    (("Cw0 A SUB 1e-16", "Cw0 A SUB 1e-16x"), "cannot read the value '1e-16x'"),
    (("Cw0 A SUB 1e-16", "Cw0 A SUB -1e-16"), "is not positive"),
    (("Cw0 A SUB 1e-16", "Cw0 A SUB 0"), "the value '0' is not positive"),
    (("Cw0 A SUB 1e-16", "Cw0 A SUB"), "expected a capacitor"),
    (("Rfloat0 net_body 0 1e15", "Rfloat0 net_body 0 nan"), "cannot read the value 'nan'"),
    (("X1 net_2 net_1 SUB rppd", "X1 net_2 net_1 SUB nokit"), "expected a kit resistor"),
    (("X1 net_2 net_1 SUB rppd", "X1 net_2 net_1 rppd"), "expected a kit resistor"),
    ((".subckt three_units A B SUB", ".subckt three_units A SUB B"), "not A B SUB"),
    ((".subckt three_units A B SUB", ".subckt other A B SUB"), "expected the subcircuit three_units"),
    ((".ends three_units", ""), "has no .ends"),
    ((".ends three_units", ".ends three_units\nCw9 A SUB 1e-16"), "stands outside the subcircuit"),
    ((".ends three_units", ".ends three_units\n.subckt three_units A B SUB\n.ends"), "a second .subckt"),
], ids=["transistor", "suffix", "negative", "zero", "no value", "resistor value", "other model", "two nodes",
        "port order", "other cell", "no ends", "after ends", "second subckt"])
def test_a_garbled_extracted_netlist_is_refused(tmp_path, edit, message):
    old, new = edit
    text = THREE_UNITS.read_text()
    assert old in text
    path = tmp_path / "three_units.spice"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(CartsError, match=re.escape(message)):
        vamodel.read_extracted(path, "three_units")


def test_a_netlist_of_dummies_only_is_refused(tmp_path):
    path = tmp_path / "dummies.spice"
    path.write_text(".subckt dummies A B SUB\nX0 SUB SUB SUB rppd l=1u w=1u b=0\n.ends dummies\n")
    with pytest.raises(CartsError, match="no resistor unit outside the dummies"):
        vamodel.read_extracted(path, "dummies")


def test_the_writer_refuses_a_missing_or_garbled_netlist_and_keeps_the_old_model(tmp_path):
    output = tmp_path / "carts_rzt.va"
    output.write_text("earlier model\n")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(THREE_UNITS.read_text().replace("Cw3 net_2 SUB 4e-16", "Cw3 net_2 SUB four"))

    for netlist, name in ((tmp_path / "missing.spice", "carts_rzt"), (garbled, "three_units")):
        result = subprocess.run([PYTHON, "-m", "carts.vamodel", CONFIG, str(netlist), name, str(output)],
                                capture_output=True, text=True, cwd=tmp_path)
        assert result.returncode == 2
        assert result.stderr.startswith("carts.vamodel: ")
        assert output.read_text() == "earlier model\n"


def test_a_sweep_that_stops_at_120_c_is_refused():
    with pytest.raises(CartsError, match="the sweep does not run from -40 to 125 C in steps of 5 C"):
        vamodel.read_sweep(CASES / "resistance_to_120.dat")


# end-point fit

def test_end_point_line_passes_through_both_ends():
    # 100 ohm at -40 C and 133 ohm at 125 C is 0.2 ohm/C, 113.4 ohm at 27 C and 0.2 / 113.4 per C
    temperatures = [-40, 27, 125]
    value, tc = end_point_line(temperatures, [100.0, 110.0, 133.0])
    assert value == pytest.approx(113.4, rel=1e-12)
    assert tc * 1e6 == pytest.approx(0.2 / 113.4 * 1e6, rel=1e-12)

    value, tc = end_point_line(temperatures, [133.0, 110.0, 100.0])
    assert value == pytest.approx(119.6, rel=1e-12)
    assert tc * 1e6 == pytest.approx(-0.2 / 119.6 * 1e6, rel=1e-12)


# a line through zero before 27 C, and one through zero at exactly 27 C
@pytest.mark.parametrize("values", [[1.0, -3.0], [67.0, -98.0]], ids=["below", "zero"])
def test_end_point_line_refuses_a_line_through_zero(values):
    with pytest.raises(CartsError, match="not positive"):
        end_point_line([-40, 125], values)


# reductions

def test_worst_value_error_takes_the_greater_of_two_unequal_ends_in_both_orders():
    temperatures = [-40, 27, 125]
    cell = [100.0, 100.0, 100.0]
    assert vamodel.worst_value_error(temperatures, cell, [102.0, 100.0, 99.0]) == (pytest.approx(2.0), -40.0)
    assert vamodel.worst_value_error(temperatures, cell, [101.0, 100.0, 98.0]) == (pytest.approx(2.0), 125.0)


def test_worst_value_error_on_equal_ends_reports_the_cold_end():
    assert vamodel.worst_value_error([-40, 27, 125], [100.0, 100.0, 100.0], [102.0, 100.0, 102.0]) == (
        pytest.approx(2.0), -40.0)


@pytest.mark.parametrize("model", [[100.0, 100.0], [100.0, 0.0, 100.0], [100.0, math.nan, 100.0]],
                         ids=["short", "zero", "nan"])
def test_worst_value_error_refuses_a_bad_curve(model):
    with pytest.raises(CartsError):
        vamodel.worst_value_error([-40, 27, 125], [100.0, 100.0, 100.0], model)


def test_f3db_error_in_both_orders_and_a_bad_frequency():
    assert vamodel.f3db_error(4.8e9, 4.56e9) == pytest.approx(5.0)
    assert vamodel.f3db_error(4.56e9, 4.8e9) == pytest.approx(100 * (4.8 / 4.56 - 1))
    for cell, model in ((0.0, 4.56e9), (4.8e9, math.nan), (4.8e9, None)):
        with pytest.raises(CartsError):
            vamodel.f3db_error(cell, model)


# post script

@pytest.mark.parametrize("case, temperature", [
    ("vamodel_r_cold_worse.dat", "-40"),
    ("vamodel_r_hot_worse.dat", "125"),
])
def test_post_picks_the_worse_end_first_and_last(tmp_path, case, temperature):
    printed = figures(post_case(tmp_path, case))
    assert printed["r_err_pct"] == "2.0000"
    assert printed["r_err_temp_c"] == temperature


# 0.5 ppm/C in the cell against -0.5, 0.55 and 0.45 ppm/C in the model, and 4.8 against 4.56 GHz
@pytest.mark.parametrize("case, tc_error", [
    ("vamodel_r_equal.dat", "0.000"),
    ("vamodel_r_tc_flipped.dat", "200.000"),
    ("vamodel_r_tc_high.dat", "10.000"),
    ("vamodel_r_tc_low.dat", "10.000"),
])
def test_post_tc_error_against_the_hand_value(tmp_path, case, tc_error):
    printed = figures(post_case(tmp_path, case))
    assert printed["tc_err_pct"] == tc_error
    assert printed["tc_cell_ppm"] == "0.5000"
    assert printed["f3db_err_pct"] == "5.000"


@pytest.mark.parametrize("sweep, f3db, message", [
    ("vamodel_r_two_columns.dat", "vamodel_f3db_model_low.dat", "expected 3 numbers"),
    ("vamodel_r_word.dat", "vamodel_f3db_model_low.dat", "is not 3 numbers"),
    ("vamodel_r_nan.dat", "vamodel_f3db_model_low.dat", "finite"),
    ("vamodel_r_negative.dat", "vamodel_f3db_model_low.dat", "not positive"),
    ("vamodel_r_empty.dat", "vamodel_f3db_model_low.dat", "no data"),
    ("vamodel_r_flat_cell.dat", "vamodel_f3db_model_low.dat", "exactly zero"),
    ("vamodel_r_to_120.dat", "vamodel_f3db_model_low.dat", "does not run from -40 to 125 C"),
    (None, "vamodel_f3db_model_low.dat", "vamodel_r.dat"),
    ("vamodel_r_equal.dat", "vamodel_f3db_one.dat", "expected 2 numbers"),
    ("vamodel_r_equal.dat", "vamodel_f3db_zero.dat", "not a positive number"),
    ("vamodel_r_equal.dat", "vamodel_f3db_word.dat", "is not 2 numbers"),
    ("vamodel_r_equal.dat", "vamodel_f3db_empty.dat", "no data"),
    ("vamodel_r_equal.dat", "vamodel_f3db_two_rows.dat", "expected one row of two frequencies, got 2 rows"),
    ("vamodel_r_equal.dat", None, "vamodel_f3db.dat"),
])
def test_post_refuses_a_missing_or_garbled_file(tmp_path, sweep, f3db, message):
    assert_refused(post_case(tmp_path, sweep, f3db), message)


def test_post_cases_are_those_of_their_generator(tmp_path):
    subprocess.run([PYTHON, str(CASES / "generate.py"), str(tmp_path)], check=True)
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name


# measurement

def test_measured_three_units_against_the_kit_model_by_hand(tmp_path):
    output = tmp_path / "three_units.va"
    fit = vamodel.write(THREE_UNITS, "three_units", output, CONFIG, folder=tmp_path / "fit", root=ROOT)

    # three units in series, each a quadratic body and two linear ends, and the line through -40 and 125 C
    body = SHEET_OHM * UNIT_LENGTH_UM / (UNIT_WIDTH_UM + WIDENING_UM)
    ends = 2 * END_OHM_UM / UNIT_WIDTH_UM
    cold, hot = T_MIN - T_REF, T_MAX - T_REF
    r0 = 3 * (body * (1 - BODY_TC2 * cold * hot) + ends)
    slope = 3 * (body * (BODY_TC1 + BODY_TC2 * (cold + hot)) + ends * END_TC1)
    assert fit.r0 == pytest.approx(r0, rel=1e-5)
    assert fit.tc1 * 1e6 == pytest.approx(slope / r0 * 1e6, abs=0.002)

    # the units' own capacitance at both ends, the 1 fF of wiring, and the floating body's 0.5 fF to SUB in series
    # with its 0.01 fF from A
    area = 0.5 * (UNIT_LENGTH_UM + HEAD_UM) * UNIT_WIDTH_UM
    perimeter = UNIT_LENGTH_UM + HEAD_UM + UNIT_WIDTH_UM
    units_ff = 3 * 2 * (UNIT_AREA_F * area + UNIT_PERIMETER_F * perimeter) * 1e15
    body_ff = 1 / (1 / 0.01 + 1 / 0.5)
    assert fit.wiring * 1e15 == pytest.approx(1.0, rel=1e-9)
    assert fit.c * 1e15 == pytest.approx(units_ff + 1.0 + body_ff, rel=1e-4)

    text = output.read_text()
    assert parameter(text, "r0") == pytest.approx(fit.r0, rel=1e-6)
    assert parameter(text, "tc1") * 1e6 == pytest.approx(fit.tc1 * 1e6, rel=1e-6)
    assert parameter(text, "t0") == T_REF
    assert parameter(text, "c") * 1e15 == pytest.approx(fit.c * 1e15, rel=1e-6)
    assert f"fitted to {THREE_UNITS} at the typical corner" in text
    assert "capacitance to SUB, 1.000 fF of which are wiring capacitors" in text
    assert sorted(path.name for path in (tmp_path / "fit").iterdir() if path.suffix == ".dat") == [
        "capacitance.dat", "resistance.dat"]


@pytest.mark.parametrize("case, value", [("capacitance_zero.dat", "0"), ("capacitance_negative.dat", "-1e-15")])
def test_measurement_refuses_a_capacitance_that_is_not_positive(tmp_path, monkeypatch, case, value):
    # the case files stand in for the fit's run
    def run_bench(text, cells, corner, folder, *arguments, **options):
        folder = Path(folder)
        folder.mkdir(parents=True)
        shutil.copy(CASES / "resistance.dat", folder / "resistance.dat")
        shutil.copy(CASES / case, folder / "capacitance.dat")
        return folder

    monkeypatch.setattr(spice, "run_bench", run_bench)
    with pytest.raises(CartsError, match=f"the capacitance {value} F is not positive"):
        vamodel.measure(THREE_UNITS, "three_units", CONFIG, folder=tmp_path / "fit", root=ROOT)


# model against hand calculations

def test_model_f3db_and_tc_against_the_hand_values(tmp_path):
    text = MODEL.read_text()
    r0, tc1, c = parameter(text, "r0"), parameter(text, "tc1"), parameter(text, "c")
    osdi = compile_model(text, tmp_path)
    deck = "\n".join([
        "model alone",
        ".model carts_rzt_va carts_rzt",
        "NDC r 0 0 carts_rzt_va",
        "IDC 0 r dc 1u",
        "VIN in 0 dc 0 ac 1",
        "NAC in far 0 carts_rzt_va",
        ".control",
        "set num_threads=1",
        "dc temp -40 125 165",
        "let r_ohm = v(r) / 1u",
        "wrdata ends.dat r_ohm",
        "ac dec 200 10meg 1t",
        "meas ac f3db when vm(far)=0.70710678 fall=1",
        "echo \"$&f3db\" > f3db.dat",
        ".endc",
        ".end",
    ])
    folder = spice.run_bench(deck, [], spice.Corner(), tmp_path / "run", CONFIG, ROOT, osdi=[osdi])

    # Driven at A with B open, the network gives 1 / (1 + x/2 + x^2/32) with x = j w R C, whose magnitude
    # is 1/sqrt(2) where (w R C)^2 = -96 + sqrt(96^2 + 1024).
    hand = math.sqrt(-96 + math.sqrt(96 ** 2 + 1024)) / (2 * math.pi * r0 * c)
    f3db = float((folder / "f3db.dat").read_text().split()[0])
    assert f3db == pytest.approx(hand, rel=0.01)

    (_, cold), (_, hot) = (line.split() for line in (folder / "ends.dat").read_text().splitlines())
    assert (float(hot) - float(cold)) / (r0 * 165) * 1e6 == pytest.approx(tc1 * 1e6, rel=0.01)


def test_model_capacitance_against_the_units_and_wiring_by_hand():
    extracted = vamodel.read_extracted(EXTRACTED, "carts_rzt")
    c = parameter(MODEL.read_text(), "c")

    # each unit of W 0.545 um and L 1.435 um carries its area and perimeter capacitance at both ends
    area = 0.5 * (UNIT_LENGTH_UM + HEAD_UM) * UNIT_WIDTH_UM
    perimeter = UNIT_LENGTH_UM + HEAD_UM + UNIT_WIDTH_UM
    units = sum(1 for unit in extracted.units if unit.a != "SUB" or unit.b != "SUB")
    hand = units * 2 * (UNIT_AREA_F * area + UNIT_PERIMETER_F * perimeter) + extracted.wiring_to_substrate()

    # Magic's floating body nodes add about 5 % through their coupling to the string, which the hand sum leaves out
    assert units == 13
    assert c * 1e15 == pytest.approx(hand * 1e15, rel=0.1)


def test_a_tc1_of_the_wrong_sign_fails_the_tc_row(tmp_path):
    text = MODEL.read_text()
    tc1 = parameter(text, "tc1")
    flipped = re.sub(r"parameter real tc1 = \S+;", f"parameter real tc1 = {-tc1:.6e};", text)
    assert flipped != text

    errors = {}
    for name, model_text in (("kept", text), ("flipped", flipped)):
        osdi = compile_model(model_text, tmp_path)
        folder = spice.run_bench(BENCH.read_text(), [EXTRACTED], spice.Corner(), tmp_path / name, CONFIG, ROOT, osdi=[osdi])
        errors[name] = figures(post(folder))

    assert float(errors["kept"]["tc_err_pct"]) < 10
    assert float(errors["flipped"]["tc_err_pct"]) > 10
    assert float(errors["flipped"]["tc_err_pct"]) == pytest.approx(200, abs=5)


def test_a_missing_compiled_model_stops_the_run(tmp_path):
    with pytest.raises(CartsError, match="missing compiled model .*absent.osdi"):
        spice.run_bench("title\n.end\n", [], spice.Corner(), tmp_path / "run", CONFIG, ROOT, osdi=[tmp_path / "absent.osdi"])
