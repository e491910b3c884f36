from pathlib import Path

import pytest

import layout_cases
from carts import design, layout

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def fresh_carts_rzt(tmp_path_factory):
    """carts_rzt drawn from its design file into a folder of its own, as make views draws it."""
    folder = tmp_path_factory.mktemp("carts_rzt")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        path = layout.build_gds(design.read(ROOT / "designs" / "carts_rzt.toml"))
    return folder / path


# A test module names its layout cases in LAYOUT_CASES, as tests/cases/NAME/generate.py.
@pytest.fixture(scope="module")
def drawing(request):
    return layout_cases.drawing(request.module.LAYOUT_CASES)


@pytest.fixture(scope="module")
def cases(request, tmp_path_factory):
    name = request.module.LAYOUT_CASES
    return layout_cases.generate(name, tmp_path_factory.mktemp(name))
