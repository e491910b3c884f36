import importlib.util
import json
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]


def load(path, name=None):
    """A script of the project imported as a module, for the functions and figures that it defines."""
    spec = importlib.util.spec_from_file_location(name or f"{Path(path).stem}_under_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generator(name):
    return ROOT / "tests" / "cases" / name / "generate.py"


def drawing(name):
    """The case generator of tests/cases/NAME, imported for the figures that its drawings use."""
    return load(generator(name), f"{name}_cases")


def generate(name, folder):
    """Writes each drawing in CASES of tests/cases/NAME/generate.py to FOLDER/CASE.gds, with an empty and a
    garbled file beside them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    for case, build in drawing(name).CASES.items():
        build().write(str(folder / f"{case}.gds"), options)
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(b"written by tests/layout_cases.py, not a GDS stream\n")
    return folder


def check(module, capsys, tmp_path, *layouts):
    """Runs a layout check's command line on the layouts, with its exit status, what it printed and its JSON."""
    out = tmp_path / "checks" / f"{module.__name__.rsplit('.', 1)[-1]}.json"
    status = module.main([*map(str, layouts), "--out", str(out)])
    printed = capsys.readouterr()
    return status, printed, json.loads(out.read_text())


def refused(module, capsys, *arguments):
    """Runs a layout check's command line that must stop with exit status 2 and one error line, and returns
    that line."""
    status = module.main([str(argument) for argument in arguments])
    errors = capsys.readouterr().err.strip().splitlines()
    assert status == 2 and len(errors) == 1, (status, errors)
    return errors[0]
