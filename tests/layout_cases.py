import importlib.util
import json
import subprocess
import sys
from pathlib import Path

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
    subprocess.run([sys.executable, str(generator(name)), str(folder)], check=True, cwd=ROOT)
    return folder


def check(module, capsys, tmp_path, *layouts):
    """Runs a layout check's command line on the layouts, with its exit status, what it printed and its JSON."""
    out = tmp_path / "checks" / f"{module.__name__.rsplit('.', 1)[-1]}.json"
    status = module.main([*map(str, layouts), "--out", str(out)])
    printed = capsys.readouterr()
    return status, printed, json.loads(out.read_text())
