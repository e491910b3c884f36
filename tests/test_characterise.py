import json
import math
import re
from dataclasses import replace

import pytest
from kit_models import kit_model, off_the_card

from carts import characterise as ch
from carts import kit, spice
from carts.model import CartsError, ResistorType
from carts.tc import end_point_tc, value_at


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("characterise")


@pytest.fixture(scope="module")
def rppd(root):
    return ch.characterise("rppd", "typ", root=root)


def synthetic_points(resistor_type):
    return [
        (l, w, float(temp), resistor_type.unit_resistance(w, l, temp))
        for l in (0.5, 1, 2, 5, 10, 20)
        for w in (0.5, 1, 2, 5)
        for temp in range(-40, 130, 5)
    ]


SYNTHETIC = ResistorType("synthetic", 260.0, 35.0, 170e-6, -950e-6, 0.4e-6, 0.012, 0.5, 0.5, 0.005, tc2_end=1.5e-6)


def scaled(points, index, factor):
    l, w, temp, r = points[index]
    return points[:index] + [(l, w, temp, r * factor)] + points[index + 1 :]


def test_fit_matches_kit_model(rppd):
    resistor_type, report = rppd
    model = kit_model()
    assert model["rsh"] == 260.0 and model["rend"] == pytest.approx(35.0) and model["dw"] == pytest.approx(0.012)
    assert off_the_card(resistor_type, model) == []
    assert (resistor_type.w_min, resistor_type.l_min, resistor_type.w_grid) == (0.5, 0.5, 0.005)
    assert abs(report["worst"]["error_pct"]) < 0.5


@pytest.mark.parametrize("name, factor", [("rsh", 1.011), ("tc2_body", 0.989), ("tc_end", 1.011)])
def test_card_comparison_flags_a_field_past_one_percent(rppd, name, factor):
    resistor_type, _ = rppd
    model = kit_model()
    assert off_the_card(replace(resistor_type, **{name: model[name] * factor}), model) == [
        f"{name} {model[name] * factor:.6g} against {model[name]:.6g}"
    ]
    assert off_the_card(replace(resistor_type, tc2_end=2e-9), model) == ["tc2_end 2e-09 against 0"]
    assert off_the_card(replace(resistor_type, dw=model["dw"] + 0.0021), model)[0].startswith("dw ")


def test_unit_against_hand_calculation(rppd, root):
    resistor_type, _ = rppd
    model = kit_model()
    hand = model["rsh"] * 1.44 / (0.5 + model["dw"]) + 2 * model["rend"] / 0.5
    temperatures, values = ch.simulate_unit("rppd", 0.5, 1.44, root=root)
    simulated = value_at(temperatures, values, 27.0)
    assert hand == pytest.approx(871.25, abs=0.01)
    assert simulated == pytest.approx(hand, rel=0.001)
    assert resistor_type.unit_resistance(0.5, 1.44) == pytest.approx(hand, rel=0.001)


def test_fit_without_width_offset_fails_on_kit(root):
    with pytest.raises(CartsError, match=r"more than 0.5 % off"):
        ch.characterise("rppd", "typ", root=root / "plain", width_offset=False)
    assert not (root / "plain" / "rppd_typ.json").exists()


@pytest.mark.parametrize("corner, sheet", [("bcs", 234.0), ("wcs", 286.0)])
def test_corner_fits(root, corner, sheet):
    resistor_type, report = ch.characterise("rppd", corner, root=root)
    assert abs(report["worst"]["error_pct"]) < 0.5
    assert resistor_type.rsh == pytest.approx(sheet, rel=0.01)
    assert ch.load(root / f"rppd_{corner}.json") == resistor_type


def test_br_length_against_simulated_crossing(rppd, root):
    from carts.balance import br_length

    resistor_type, _ = rppd
    short, long = 1.40, 1.48
    tc_short = end_point_tc(*ch.simulate_unit("rppd", 0.5, short, root=root))
    tc_long = end_point_tc(*ch.simulate_unit("rppd", 0.5, long, root=root))
    assert tc_short < 0 < tc_long
    crossing = short + (long - short) * (0 - tc_short) / (tc_long - tc_short)
    assert abs(br_length(resistor_type, 0.5) - crossing) < 0.02


def test_json_round_trip(rppd, root):
    resistor_type, report = rppd
    data = json.loads((root / "rppd_typ.json").read_text())
    assert data["worst"] == report["worst"]
    assert data["grid"]["widths"] == [0.5, 1.0, 2.0, 5.0]
    assert len(data["grid"]["lengths"]) >= 4 and len(data["grid"]["temperatures"]) == 34
    assert ch.load(root / "rppd_typ.json") == resistor_type
    assert not list(root.glob(".*.tmp"))
    assert data["deck"] == str(root / "rppd_typ.cir") and (root / "rppd_typ.cir").is_file()
    assert not list(root.glob("rppd_*.run-*"))


def test_stored_fit_is_used_without_a_run(rppd, root, monkeypatch):
    def no_run(*arguments, **options):
        raise AssertionError("the stored fit was simulated again")

    monkeypatch.setattr(spice, "resistance_sweep", no_run)
    assert ch.stored("rppd", "typ", root=root) == rppd[0]


def test_missing_stored_fit_is_characterised_once(rppd, tmp_path, monkeypatch):
    runs = []
    resistance_sweep = spice.resistance_sweep

    def counted(*arguments, **options):
        runs.append(arguments[2])
        return resistance_sweep(*arguments, **options)

    monkeypatch.setattr(spice, "resistance_sweep", counted)
    assert ch.stored("rppd", "typ", root=tmp_path) == rppd[0]
    assert ch.stored("rppd", "typ", root=tmp_path) == rppd[0]
    assert runs == ["rppd_typ"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rppd_typ.cir", "rppd_typ.json"]


def stored_copy(tmp_path, text):
    path = tmp_path / "rppd_typ.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "key, value, message",
    [
        ("kit", "nokit", "has kit 'nokit', not 'ihp-sg13g2'"),
        ("type", "rsil", "has type 'rsil', not 'rppd'"),
        ("corner", "wcs", "has corner 'wcs', not 'typ'"),
        ("width_offset", False, "has width_offset False, not True"),
        ("fields", "rsil", "holds the fields of rsil, not rppd"),
    ],
)
def test_stored_fit_of_another_kit_type_or_corner_is_refused(rppd, root, tmp_path, key, value, message):
    data = json.loads((root / "rppd_typ.json").read_text())
    if key == "fields":
        data["fields"]["name"] = value
    else:
        data[key] = value
    path = stored_copy(tmp_path, json.dumps(data))
    with pytest.raises(CartsError, match=re.escape(f"stored fit {path} {message}, remove it to characterise again")):
        ch.stored("rppd", "typ", root=tmp_path)
    assert path.read_text() == json.dumps(data)


def test_stored_fit_asked_for_another_kit_is_refused(rppd, root):
    with pytest.raises(CartsError, match="has kit 'ihp-sg13g2', not 'nokit'"):
        ch.stored("rppd", "typ", root=root, kit="nokit")


@pytest.mark.parametrize("cut", ["{not json", "[]", '{"fields": {"name": "rppd"}}', "half"])
def test_garbled_stored_fit_is_refused(rppd, root, tmp_path, cut):
    text = (root / "rppd_typ.json").read_text()
    text = text[: len(text) // 2] if cut == "half" else cut
    path = stored_copy(tmp_path, text)
    with pytest.raises(CartsError, match=re.escape(str(path)) + ".*, remove the stored fit to characterise again$"):
        ch.stored("rppd", "typ", root=tmp_path)
    assert path.read_text() == text


def test_synthetic_fit_recovers_fields():
    fitted, quality = ch.fit(synthetic_points(SYNTHETIC))
    for name in ch.FITTED:
        assert fitted[name] == pytest.approx(getattr(SYNTHETIC, name), rel=1e-6, abs=0)
    assert abs(quality["worst"]["error_pct"]) < 1e-6


def test_synthetic_fit_gate():
    points = synthetic_points(SYNTHETIC)
    with pytest.raises(CartsError, match=r"L 5 um, W 2 um, 80 C"):
        ch.fit(scaled(points, 500, 1.0052))
    _, quality = ch.fit(scaled(points, 500, 1.0048))
    assert 0.45 < abs(quality["worst"]["error_pct"]) < 0.5


def test_synthetic_worst_point_in_both_orders():
    points = synthetic_points(SYNTHETIC)
    first = scaled(scaled(points, 100, 1.003), 600, 1.004)
    second = scaled(scaled(points, 100, 1.004), 600, 1.003)
    assert ch.fit(first)[1]["worst"]["l"] == points[600][0]
    assert ch.fit(second)[1]["worst"]["l"] == points[100][0]


@pytest.mark.parametrize(
    "points",
    [
        [],
        [(1.0, 0.5, 27.0)],
        [(1.0, 0.5, 27.0, math.nan)] + synthetic_points(SYNTHETIC)[1:],
        [(1.0, 0.5, 27.0, "garbled")] + synthetic_points(SYNTHETIC)[1:],
        [(1.0, 0.5, 27.0, -5.0)] + synthetic_points(SYNTHETIC)[1:],
        synthetic_points(SYNTHETIC)[:5],
    ],
)
def test_fit_refuses_garbled_points(points):
    with pytest.raises(CartsError):
        ch.fit(points)


def test_unknown_kit_type_and_corner(root):
    with pytest.raises(CartsError, match="nokit"):
        ch.characterise("rppd", root=root, kit="nokit")
    with pytest.raises(CartsError, match="resistor type"):
        ch.characterise("rnone", root=root)
    with pytest.raises(CartsError, match="corner"):
        ch.characterise("rppd", "slow", root=root)
    with pytest.raises(CartsError, match="below the kit minimum"):
        ch.simulate_unit("rppd", 0.45, 1.44, root=root)


@pytest.mark.parametrize("cut, message", [("sweep", "does not hold the sweep"), ("negative", "non-positive voltage")])
def test_garbled_run(root, monkeypatch, cut, message):
    run_deck = spice.run_deck

    def garbled(*arguments, **options):
        sweep, *voltages = run_deck(*arguments, **options)
        if cut == "sweep":
            return [sweep[:-1], *voltages]
        return [sweep, *voltages[:-1], -voltages[-1]]

    monkeypatch.setattr(spice, "run_deck", garbled)
    with pytest.raises(CartsError, match=message):
        ch.characterise("rppd", root=root / f"garbled_{cut}")
    assert not (root / f"garbled_{cut}" / "rppd_typ.json").exists()


def test_failed_run(root, monkeypatch):
    monkeypatch.setitem(kit.RESISTORS, "rbroken", kit.KitResistor(model="rbroken", pcell="rppd"))
    with pytest.raises(CartsError, match="ngspice failed.*unknown subckt") as error:
        ch.characterise("rbroken", root=root)
    assert not (root / "rbroken_typ.json").exists()
    (folder,) = root.glob("rbroken_typ.run-*")
    assert f"on {folder / 'rbroken_typ.cir'}:" in str(error.value)


def test_missing_ngspice(root, monkeypatch):
    monkeypatch.setattr(spice._Ngspice, "spice_exe", [])
    with pytest.raises(CartsError, match="ngspice is not installed"):
        ch.simulate_unit("rppd", 0.5, 1.44, root=root)


def test_missing_kit_file(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(CartsError, match="missing file"):
        ch.characterise("rppd", root=tmp_path / "out")


@pytest.mark.parametrize(
    "text",
    [None, "{not json", '{"fields": {"name": "rppd"}}', '{"fields": {"name": "rppd", "rsh": "x"}}', "[]"],
)
def test_load_refuses_missing_or_garbled(tmp_path, rppd, text):
    path = tmp_path / "rppd_typ.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CartsError):
        ch.load(path)


def test_load_refuses_missing_field(tmp_path, rppd, root):
    data = json.loads((root / "rppd_typ.json").read_text())
    del data["fields"]["dw"]
    path = tmp_path / "rppd_typ.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CartsError, match="dw"):
        ch.load(path)
