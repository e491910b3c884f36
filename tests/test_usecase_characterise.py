import json

import pytest
from kit_models import kit_model, off_the_card

from carts import characterise as ch
from carts.model import CartsError

TYPES = ("rppd", "rsil", "rhigh")
CORNERS = ("typ", "bcs", "wcs")


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("usecase_characterise")


def test_kit_width_offsets():
    offsets = {kind: kit_model(kind, "typ")["dw"] for kind in TYPES}
    assert offsets == {
        "rppd": pytest.approx(0.012),
        "rsil": pytest.approx(0.020),
        "rhigh": pytest.approx(-0.080),
    }


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", TYPES)
def test_fit_with_width_offset(root, kind, corner):
    resistor_type, report = ch.characterise(kind, corner, root=root)
    model = kit_model(kind, corner)
    assert abs(report["worst"]["error_pct"]) <= 100 * ch.FIT_LIMIT
    assert set(model) == set(ch.FITTED)
    assert off_the_card(resistor_type, model) == []
    saved = json.loads((root / f"{kind}_{corner}.json").read_text())
    assert saved["worst"] == report["worst"] and saved["fields"]["dw"] == resistor_type.dw


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["rsil", "rhigh"])
def test_fit_without_width_offset_fails(root, kind, corner):
    with pytest.raises(CartsError, match=r"more than 0.5 % off"):
        ch.characterise(kind, corner, root=root / "plain", width_offset=False)
    assert not (root / "plain" / f"{kind}_{corner}.json").exists()


@pytest.mark.parametrize("kind", ["rsil", "rhigh"])
def test_same_sign_types_report_no_balanced_unit(root, kind):
    _, report = ch.characterise(kind, "typ", root=root)
    assert report["balance_factor"] is None and report["br_length"] is None
    assert "no balanced unit" in report["balance_note"]


def test_unknown_kit(root):
    with pytest.raises(CartsError, match="nokit"):
        ch.characterise("rsil", root=root, kit="nokit")
