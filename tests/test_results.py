import pytest

from carts.model import CartsError
from carts.results import report


def test_report_prints_each_figure_line_and_returns_0(capsys):
    assert report("post", lambda: ["gm_us = 200.000", "gm_dev_pct = 0.900"]) == 0
    printed = capsys.readouterr()
    assert printed.out == "gm_us = 200.000\ngm_dev_pct = 0.900\n"
    assert printed.err == ""


@pytest.mark.parametrize("error", [CartsError("gm.dat: no data"), OSError("gm.dat: no such file"),
                                   ValueError("gm.dat: not a number")])
def test_report_of_a_failed_measure_prints_one_error_line_and_no_figure(capsys, error):
    def measure():
        raise error

    assert report("post", measure) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"post: {error}\n"
