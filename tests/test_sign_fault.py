import shutil
import subprocess
from pathlib import Path

import pytest

from carts import characterise, design
from carts.balance import end_point_tc
from carts.model import format_tree, units

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "build" / "characterise" / "rppd_typ.json"


def project(folder):
    root = Path(folder) / "project"
    for name in ("carts", "designs"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, root / name)
    (root / "build" / "characterise").mkdir(parents=True)
    shutil.copy(FIT, root / "build" / "characterise" / FIT.name)
    return root


def resize(root):
    # Name this checkout's venv and keep make from reinstalling it, so that only the copy's sources change.
    venv = ROOT / ".venv"
    return subprocess.run(["make", "--no-print-directory", f"VENV={venv}", "-o", str(venv / ".installed"),
                           "resize-carts_rntc"], cwd=root, capture_output=True, text=True)


def shape(path):
    pinned = design.read(path)
    unit = units(pinned.tree)[0]
    return format_tree(pinned.tree), unit.w, unit.l, pinned.target_tc


def test_clean_resize_leaves_the_pinned_design(tmp_path):
    root = project(tmp_path)
    result = resize(root)
    assert result.returncode == 0, result.stderr
    assert (root / "designs" / "carts_rntc.toml").read_text() == (ROOT / "designs" / "carts_rntc.toml").read_text()
    assert (root / "build" / "gds" / "carts_rntc.gds").is_file()


def test_sign_fault_build_changes_the_tree_of_carts_rntc(tmp_path):
    root = project(tmp_path)
    patch = (ROOT / "tests" / "faults" / "tc_sign_dropped.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=root, check=True)
    result = resize(root)
    assert result.returncode == 0, result.stderr

    # another tree of longer units, still named -100 ppm/C
    pinned = shape(ROOT / "designs" / "carts_rntc.toml")
    faulty = shape(root / "designs" / "carts_rntc.toml")
    assert pinned[0] == "s(36*u)" and faulty[0] != pinned[0]
    assert faulty[2] > 3 * pinned[2] and faulty[3] == pinned[3] == -100

    # The faulty unit sits near +100 ppm/C, the pinned one near -100, by the fit at typical.
    fit = characterise.load(FIT)
    assert end_point_tc(fit, faulty[1], faulty[2]) == pytest.approx(100, abs=1)
    assert end_point_tc(fit, pinned[1], pinned[2]) == pytest.approx(-100, abs=1)
