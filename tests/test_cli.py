import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import carts
from carts import characterise
from carts.cli import main
from carts.design import parts, read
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


@pytest.fixture(scope="module")
def composite_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("composite")
    arguments = ["size", "--type", "rsil", "--r", "10000", "--name", "mix"]

    # Run from the temporary folder with this checkout's package on the path, not the installed one.
    environment = {**os.environ, "PYTHONPATH": str(Path(carts.__file__).resolve().parents[1])}
    result = subprocess.run([sys.executable, "-m", "carts.cli", *arguments], capture_output=True, text=True,
                            cwd=folder, env=environment)
    return folder, result


def test_composite_offer_writes_its_design_file(composite_run):
    folder, result = composite_run
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "no balanced unit for rsil" in lines[0] and lines[-1] == "wrote build/designs/mix.toml"

    # parts as printed
    printed = [line.split() for line in lines if line.split()[:1] in (["rsil"], ["rhigh"])]
    pinned = read(str(folder / "build" / "designs" / "mix.toml"))
    assert (pinned.name, pinned.target_r, pinned.target_tc) == ("mix", 10000.0, 0.0)
    found = []
    for part in parts(pinned):
        unit = units(part)[0]
        found.append([unit.type.name, str(len(units(part))), f"{unit.w:g}", f"{unit.l:g}"])
    assert found == [row[:4] for row in printed] and [row[0] for row in found] == ["rsil", "rhigh"]


def test_composite_offer_prints_the_tc_at_each_res_corner(composite_run):
    folder, result = composite_run
    record = json.loads((folder / "build" / "composite" / "mix.json").read_text())
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()
            if line.split()[:1] in (["typ"], ["bcs"], ["wcs"])}
    assert "res corner" in result.stdout and "TC ppm/C" in result.stdout
    assert list(rows) == ["typ", "bcs", "wcs"]
    assert {name: row[3] for name, row in rows.items()} == {
        corner["name"]: f"{corner['tc']:+.1f}" for corner in record["corners"]}


def test_composite_sized_again_like_its_design_file(composite_run, tmp_path, monkeypatch):
    folder, _ = composite_run
    monkeypatch.chdir(folder)
    again = tmp_path / "again.toml"
    assert main(["size", "--like", "build/designs/mix.toml", "--out", str(again)]) == 0
    assert again.read_text() == (folder / "build" / "designs" / "mix.toml").read_text()


def test_composite_that_cannot_be_drawn_is_one_line_and_no_file(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "five.toml"
    assert main(["size", "--type", "rsil", "--r", "5000", "--name", "five", "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and "below the minimum 0.96 um" in error
    assert "nearest target that can be drawn at W 0.5 um is" in error
    assert "nearest W at which 5000 ohm can be drawn is" in error
    assert not out.exists() and not (tmp_path / "build" / "designs").exists()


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
