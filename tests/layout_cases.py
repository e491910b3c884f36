import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generator(name):
    return ROOT / "tests" / "cases" / name / "generate.py"


def drawing(name):
    """The case generator of tests/cases/NAME, imported for the figures that its drawings use."""
    spec = importlib.util.spec_from_file_location(f"{name}_cases", generator(name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate(name, folder):
    subprocess.run([sys.executable, str(generator(name)), str(folder)], check=True, cwd=ROOT)
    return folder
