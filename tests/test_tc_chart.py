import shutil
import struct
from pathlib import Path

import pytest

import layout_cases
from carts import spice
from carts.kit import KIT
from carts.tc import T_MAX, T_MIN, T_REF, value_at

ROOT = Path(__file__).resolve().parents[1]
CORNER_TC = layout_cases.load(ROOT / "scripts" / "corner_tc.py", "corner_tc_under_test")


# The chart imports the corner script as scripts.corner_tc, which needs the project's folder on the path.
@pytest.fixture(scope="module")
def chart():
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(ROOT))
        return layout_cases.load(ROOT / "scripts" / "tc_chart.py", "tc_chart_under_test")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A folder holding carts_rptc's netlist where the chart looks for extracted netlists."""
    netlists = tmp_path / "build" / "extracted"
    netlists.mkdir(parents=True)
    shutil.copyfile(ROOT / "cells" / "carts_rptc.spice", netlists / "carts_rptc.spice")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# inputs

def test_a_missing_netlist_fails_in_one_line(chart, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert chart.main(["carts_rsil", "--out", "chart.png"]) == 2
    error = capsys.readouterr().err
    assert error == "tc_chart: build/extracted/carts_rsil.spice not found, run signoff extract first\n"
    assert not (tmp_path / "chart.png").exists()


def test_a_garbled_netlist_fails_in_one_line(chart, project, capsys):
    (project / "build" / "extracted" / "garbled.spice").write_text(".subckt garbled A B SUB\nX0 A B SUB rsil l=\n")
    assert chart.main(["carts_rptc", "garbled", "--out", "chart.png"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("tc_chart: ")
    assert error.count("\n") == 1
    assert not (project / "chart.png").exists()


# curves against the corner script

def test_the_curve_is_one_at_27_c_and_its_slope_is_the_corner_scripts_tc(chart, project):
    figures = chart.curves(["carts_rptc"], "runs", 2)
    temperatures, ratios = figures["carts_rptc", "bcs"]
    assert value_at(temperatures, ratios, T_REF) == pytest.approx(1.0, abs=1e-12)

    # end points read from the curve itself
    cold = ratios[temperatures.index(T_MIN)]
    hot = ratios[temperatures.index(T_MAX)]
    slope = 1e6 * (hot - cold) / (T_MAX - T_MIN)

    with spice.kit_environment(KIT):
        _, tc = CORNER_TC.measure("carts_rptc", "build/extracted/carts_rptc.spice", "bcs", project / "measure")
    assert 50 < tc < 150
    assert slope == pytest.approx(tc, abs=0.05)
    assert chart.end_point_slope(temperatures, ratios) == pytest.approx(slope, abs=1e-9)


# picture

def test_the_picture_is_the_same_from_run_to_run(chart, project):
    assert chart.main(["carts_rptc", "--out", "first.png", "--folder", "first"]) == 0
    assert chart.main(["carts_rptc", "--out", "second.png", "--folder", "second"]) == 0
    assert png_size("first.png") == (500, 340)
    assert Path("first.png").read_bytes() == Path("second.png").read_bytes()
