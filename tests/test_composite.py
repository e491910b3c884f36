import json
import math
import re

import pytest

from carts import balance, composite, design, kit, spice
from carts.characterise import characterise
from carts.composite import CompositeDesign, Corner, Part
from carts.model import CartsError, ResistorType, units

TARGET = 10000.0

# Ends of zero ohm and a 1 um grid make the hand calculation exact. At 1000 ohm the two parts are
# 500 ohm each, 50 um of POSITIVE and 5 um of NEGATIVE.
POSITIVE = ResistorType("rsil", 10.0, 0.0, 2000e-6, 2000e-6, 0.0, 0.0, 1.0, 1.0, 1.0)
NEGATIVE = ResistorType("rhigh", 100.0, 0.0, -2000e-6, -2000e-6, 0.0, 0.0, 1.0, 1.0, 1.0)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("composite")


@pytest.fixture(scope="module")
def fits(root):
    return {kind: characterise(kind, "typ", root=root / "fits")[0] for kind in ("rsil", "rhigh")}


@pytest.fixture(scope="module")
def offered(root):
    return composite.offer(TARGET, root=root / "offer")


@pytest.mark.parametrize("kind", ["rsil", "rhigh"])
def test_no_balanced_unit_names_both_tcs(fits, kind):
    resistor_type = fits[kind]
    body = f"{1e6 * balance.tc_body_end_point(resistor_type):+.0f} ppm/C"
    end = f"{1e6 * balance.tc_end_end_point(resistor_type):+.0f} ppm/C"
    attempts = (lambda: balance.br_length(resistor_type, resistor_type.w_min),
                lambda: balance.size(resistor_type, TARGET))
    for attempt in attempts:
        with pytest.raises(CartsError, match="no balanced unit") as caught:
            attempt()
        message = str(caught.value)
        assert kind in message and body in message and end in message and "\n" not in message


def test_composite_against_algebra(offered):
    positive, negative = offered.parts
    assert (positive.type, negative.type) == ("rsil", "rhigh")
    assert abs(offered.predicted_tc) < 3.0
    assert offered.predicted_r == pytest.approx(TARGET, rel=balance.VALUE_GOAL)
    assert positive.r + negative.r == pytest.approx(offered.predicted_r)

    typical = {corner.name: corner for corner in offered.corners}["typ"]
    assert abs(typical.tc) < 10.0
    assert typical.r == pytest.approx(TARGET, rel=0.01)


def test_corner_drift(offered):
    measured = {corner.name: corner.tc for corner in offered.corners}
    assert list(measured) == ["typ", "bcs", "wcs"]
    assert measured["bcs"] > 0 > measured["wcs"]


def test_report_rows(offered):
    lines = composite.report(offered)
    for corner in ("typ", "bcs", "wcs"):
        assert len([line for line in lines if line.split()[:1] == [corner]]) == 1
    rows = {line.split()[0]: line.split() for line in lines if line.split()[:1] in (["typ"], ["bcs"], ["wcs"])}
    assert rows["typ"][-1] == f"{offered.predicted_tc:+.2f}" and rows["bcs"][-1] == rows["wcs"][-1] == "-"
    assert len([line for line in lines if line.split()[:1] in (["rsil"], ["rhigh"])]) == 2


def test_netlist_and_record(offered, root):
    text = (root / "offer" / "carts_composite.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert ".subckt carts_composite A B SUB" in text
    assert len(lines) == sum(part.n for part in offered.parts)
    assert all(line.split()[4] in ("rsil", "rhigh") and " m=" not in line for line in lines)
    assert all("b=0" in line and "ps=0.18u" in line for line in lines)
    assert lines[0].split()[1] == "A" and lines[-1].split()[2] == "B"
    assert json.loads((root / "offer" / "carts_composite.json").read_text())["predicted_r"] == offered.predicted_r
    assert not list((root / "offer").glob(".*.tmp"))


def test_hand_case():
    result = composite.size(1000.0, POSITIVE, NEGATIVE)
    assert [(part.n, part.l, part.r) for part in result.parts] == [(1, 50.0, 500.0), (1, 5.0, 500.0)]
    assert result.predicted_r == 1000.0 and result.predicted_tc == pytest.approx(0.0, abs=1e-9)


def test_value_limit():
    assert composite.size(1010.0, POSITIVE, NEGATIVE).predicted_r == 1000.0
    with pytest.raises(CartsError, match="more than 1 %"):
        composite.size(1010.2, POSITIVE, NEGATIVE)


def test_unit_count_limits():
    assert composite.unit_count(POSITIVE, 1.0, 1000.0) == (1, 100.0)
    assert composite.unit_count(POSITIVE, 1.0, 1000.1) == (2, pytest.approx(50.005))
    assert composite.unit_count(POSITIVE, 1.0, 64000.0)[0] == 64
    with pytest.raises(CartsError, match="more than 64 units"):
        composite.unit_count(POSITIVE, 1.0, 64010.0)
    assert composite.unit_count(NEGATIVE, 1.0, 100.0) == (1, 1.0)
    assert composite.unit_count(NEGATIVE, 1.0, 99.0) == (1, pytest.approx(0.99))


def test_rank_in_both_orders():
    def pair(tc):
        return (Part("rsil", 1.0, 50.0, 1, 500.0, 2000.0), Part("rhigh", 1.0, 5.0, 1, 500.0, -2000.0 + tc))

    better, worse = pair(1.0), pair(2.0)
    for candidates in ([better, worse], [worse, better]):
        assert min(candidates, key=lambda candidate: composite.rank(1000.0, candidate)) is better

    # -2 ppm/C against +1 ppm/C, so a rank by the signed TC picks the wrong one
    negative, positive = pair(-4.0), pair(2.0)
    assert composite._whole(negative)[1] == pytest.approx(-2.0) and composite._whole(positive)[1] == pytest.approx(1.0)
    for candidates in ([negative, positive], [positive, negative]):
        assert min(candidates, key=lambda candidate: composite.rank(1000.0, candidate)) is positive


def test_report_drift_in_both_orders():
    parts = (Part("rsil", 0.5, 76.375, 4, 4183.6, 3111.1), Part("rhigh", 0.5, 1.7, 1, 5825.3, -2234.3))
    low, high = Corner("wcs", 12000.0, -100.0), Corner("bcs", 8000.0, 150.0)
    for corners in ((low, high), (high, low)):
        result = CompositeDesign("pair", TARGET, parts, 10008.9, 0.0, corners)
        assert "from -100.0 ppm/C at wcs to +150.0 ppm/C at bcs" in composite.report(result)[-1]


@pytest.mark.parametrize(
    "result",
    [None, {"parts": ()}, CompositeDesign("pair", TARGET, (), TARGET, 0.0, (Corner("typ", TARGET, 0.0),))],
)
def test_report_refuses_garbled(result):
    with pytest.raises(CartsError):
        composite.report(result)


def test_report_refuses_unsimulated():
    with pytest.raises(CartsError, match="no simulated corner"):
        composite.report(composite.size(1000.0, POSITIVE, NEGATIVE))


@pytest.mark.parametrize("target", [-TARGET, 0.0, math.nan, math.inf, True, "10k"])
def test_bad_target(root, target):
    with pytest.raises(CartsError, match="target resistance"):
        composite.offer(target, root=root / "bad")


def test_nokit(root):
    with pytest.raises(CartsError, match="nokit"):
        composite.offer(TARGET, kit="nokit", root=root / "nokit")


@pytest.mark.parametrize("corners", [(), "typ", ("typ", "slow"), ("typ", "typ")])
def test_bad_corners(root, corners):
    with pytest.raises(CartsError, match="corner"):
        composite.offer(TARGET, root=root / "bad", corners=corners)


@pytest.mark.parametrize("w", [0.9, 1.5, -1.0, math.nan])
def test_bad_width(w):
    with pytest.raises(CartsError, match="width"):
        composite.size(1000.0, POSITIVE, NEGATIVE, w=w)


def suggestions(message):
    target = re.search(r"can be drawn at W [\d.]+ um is (\d+) ohm", message)
    width = re.search(r"the nearest W at which [\d.]+ ohm can be drawn is ([\d.]+) um", message)
    assert target and width, message
    return int(target.group(1)), float(width.group(1))


def test_hand_suggestions():
    assert composite.size(200.0, POSITIVE, NEGATIVE).parts[1].l == 1.0
    with pytest.raises(CartsError) as caught:
        composite.size(199.0, POSITIVE, NEGATIVE)
    assert "needs a unit 0.995 um long at W 1 um, below the minimum 1 um" in str(caught.value)
    assert suggestions(str(caught.value)) == (200, 2.0)


def test_too_short_split_takes_the_tc_at_the_minimum_length():
    negative = ResistorType("rhigh", 100.0, 25.0, -2000e-6, -1000e-6, 0.0, 0.0, 1.0, 1.0, 1.0)
    with pytest.raises(CartsError) as caught:
        composite.size(165.0, POSITIVE, negative)
    assert "rhigh part of 90.0 ohm needs a unit 0.400 um long at W 1 um" in str(caught.value)
    assert suggestions(str(caught.value)) == (275, 2.0)


def test_design_of_the_parts():
    parts = (Part("rsil", 0.5, 76.2, 2, 2000.0, 3100.0), Part("rhigh", 0.5, 1.695, 1, 5800.0, -2200.0))
    result = composite.as_design(CompositeDesign("pair", TARGET, parts, 7800.0, 0.0))
    found = [(units(part)[0].type.name, units(part)[0].w, units(part)[0].l, len(units(part)))
             for part in design.parts(result)]
    assert found == [("rsil", 0.5, 76.2, 2), ("rhigh", 0.5, 1.695, 1)]
    assert (result.name, result.target_r, result.target_tc) == ("pair", TARGET, 0.0)


def test_too_short_suggests_drawable_target_and_width(fits):
    with pytest.raises(CartsError) as caught:
        composite.size(5000.0, fits["rsil"], fits["rhigh"])
    message = str(caught.value)
    assert "rhigh part" in message and "0.800 um long" in message and "below the minimum 0.96 um" in message
    assert "\n" not in message
    target, width = suggestions(message)

    # each suggestion and one step past it
    assert composite.size(target, fits["rsil"], fits["rhigh"]).parts[1].l == pytest.approx(0.96)
    assert composite.size(5000.0, fits["rsil"], fits["rhigh"], w=width).parts[1].l >= 0.96
    for attempt in (lambda: composite.size(target - 1, fits["rsil"], fits["rhigh"]),
                    lambda: composite.size(5000.0, fits["rsil"], fits["rhigh"], w=round(width - 0.005, 3))):
        with pytest.raises(CartsError, match="below the minimum 0.96 um"):
            attempt()


def test_negative_length_gives_the_reason(fits):
    with pytest.raises(CartsError) as caught:
        composite.size(200.0, fits["rsil"], fits["rhigh"])
    message = str(caught.value)
    assert "rhigh part of 116.4 ohm is below the 320.0 ohm of its ends alone" in message
    assert "would need a negative length" in message and not re.search(r"-\d", message)
    target, width = suggestions(message)
    assert composite.size(200.0, fits["rsil"], fits["rhigh"], w=width).predicted_r == pytest.approx(200.0, rel=0.01)
    with pytest.raises(CartsError, match="rsil part of 0.4 ohm .* no W up to the kit's largest draws 1 ohm"):
        composite.size(1.0, fits["rsil"], fits["rhigh"])


def test_missing_ngspice(root, monkeypatch):
    monkeypatch.setattr(spice._Ngspice, "spice_exe", [])
    result = composite.size(1000.0, POSITIVE, NEGATIVE)
    with pytest.raises(CartsError, match="ngspice is not installed"):
        composite.simulate(result, root=root / "missing")


def test_failed_run(root, monkeypatch):
    monkeypatch.setitem(kit.RESISTORS, "rhigh", kit.KitResistor(model="rbroken", pcell="rhigh"))
    result = composite.size(1000.0, POSITIVE, NEGATIVE)
    with pytest.raises(CartsError, match="ngspice failed.*unknown subckt"):
        composite.simulate(result, root=root / "broken")


@pytest.mark.parametrize("cut", ["sweep", "negative"])
def test_garbled_run(root, monkeypatch, cut):
    run_deck = spice.run_deck

    def garbled(*arguments, **options):
        sweep, voltage = run_deck(*arguments, **options)
        return (sweep[:-1], voltage) if cut == "sweep" else (sweep, -voltage)

    monkeypatch.setattr(spice, "run_deck", garbled)
    with pytest.raises(CartsError, match="sweep" if cut == "sweep" else "non-positive"):
        composite.simulate(composite.size(1000.0, POSITIVE, NEGATIVE), root=root / f"garbled_{cut}")


def test_missing_kit_file(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(CartsError, match="missing file"):
        composite.offer(TARGET, root=tmp_path / "out")
