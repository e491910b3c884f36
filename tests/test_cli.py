import os
import subprocess
import sys

import pytest

from carts import characterise
from carts.cli import main
from carts.design import read
from carts.model import format_tree, units

DESIGN = "designs/carts_rzt.toml"


@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    return tmp_path_factory.mktemp("fits")


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "carts.cli", *arguments], capture_output=True, text=True, cwd=os.getcwd())


def built(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def test_build_reproduces_pinned_tree(tmp_path):
    result = run(tmp_path, "build", DESIGN, "--build", str(tmp_path), "--no-gds")
    assert result.returncode == 0, result.stderr
    pinned = read(DESIGN)
    text = open(DESIGN).read()
    assert f'tree = "{format_tree(pinned.tree)}"' in text
    lines = (tmp_path / "spice" / "carts_rzt.spice").read_text().splitlines()
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(units(pinned.tree)) == 13
    assert all(" m=" not in line for line in lines)
    assert instances[0].split()[1] == "A" and instances[-1].split()[2] == "B"


def design_file(tmp_path, **changes):
    lines = []
    for line in open(DESIGN).read().splitlines():
        key = line.split("=")[0].strip()
        lines.append(f"{key} = {changes[key]}" if key in changes else line)
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("make_input, message", [
    (lambda tmp_path: str(tmp_path / "absent.toml"), "no such design file"),
    (lambda tmp_path: (tmp_path / "bad.toml").write_text("name = \"x\nw_um = \n") and str(tmp_path / "bad.toml"), "not valid TOML"),
    (lambda tmp_path: design_file(tmp_path, kit='"nokit"'), "nokit"),
    (lambda tmp_path: design_file(tmp_path, w_um="-0.5"), "must be positive"),
])
def test_bad_input_gives_one_line_and_no_view(tmp_path, make_input, message):
    path = make_input(tmp_path)
    out = tmp_path / "build"
    result = run(tmp_path, "build", path, "--build", str(out))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert not out.exists() or built(out) == []


def test_size_refuses_negative_target(capsys):
    assert main(["size", "--type", "rppd", "--r", "-10"]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and "positive" in error


def test_unknown_command_is_one_line(capsys):
    assert main(["grow"]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


@pytest.mark.parametrize("arguments, message", [
    (["--type", "nokit", "--r", "10000"], "unknown resistor type"),
    (["--type", "rppd", "--r", "-5"], "positive"),
    (["--type", "rppd", "--r", "10k"], "not a number"),
    (["--type", "rppd", "--r", "10000", "--w", "wide"], "not a number"),
    (["--type", "rppd", "--r", "10000", "--w", "0.4"], "below the minimum"),
    (["--type", "rppd", "--r", "10000", "--mode", "nokit"], "mode"),
    (["--type", "rppd", "--r", "10000", "--mode", "free", "--units", "13"], "limited to 12 units"),
])
def test_size_bad_input_is_one_line(tmp_path, fits, capsys, arguments, message):
    out = tmp_path / "design.toml"
    assert main(["size", *arguments, "--root", str(fits), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and message in error
    assert not out.exists()


def test_size_at_a_given_width_keeps_it(tmp_path, fits, capsys):
    out = tmp_path / "design.toml"
    arguments = ["--type", "rppd", "--r", "15000", "--w", "0.5", "--name", "r15k", "--root", str(fits)]
    assert main(["size", *arguments, "--out", str(out)]) == 0
    pinned = read(str(out))
    assert {unit.w for unit in units(pinned.tree)} == {0.5}
    assert format_tree(pinned.tree) == "s(17*u, p(4*u))"


def test_size_of_a_type_without_balanced_unit_offers_the_composite(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["size", "--type", "rhigh", "--r", "10000", "--name", "mix"]) == 0
    printed = capsys.readouterr().out
    assert "no balanced unit for rhigh" in printed
    assert all(f"\n{corner} " in printed for corner in ("typ", "bcs", "wcs"))
    assert not (tmp_path / "build" / "designs").exists()


def test_eight_sizings_at_once_share_one_fit(tmp_path):
    root = tmp_path / "fits"
    arguments = ["size", "--type", "rppd", "--w", "0.5", "--r", "10000", "--root", str(root)]
    runs = [
        subprocess.Popen([sys.executable, "-m", "carts.cli", *arguments, "--out", str(tmp_path / f"r{index}.toml")],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        for index in range(8)
    ]
    errors = [run.communicate()[1] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, errors
    assert len({(tmp_path / f"r{index}.toml").read_text() for index in range(8)}) == 1
    assert sorted(path.name for path in root.iterdir()) == ["rppd_typ.cir", "rppd_typ.json"]
    assert characterise.load(root / "rppd_typ.json") == characterise.characterise("rppd", root=tmp_path / "alone")[0]
