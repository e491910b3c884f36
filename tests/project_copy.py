import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench_project(folder):
    """A copy of the files that a bench run and the study read, so that no run writes into the project."""
    root = Path(folder)
    for name in ("benches", "blocks", "cells", "designs"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "signoff").mkdir()
    for name in ("cgm_bias.toml", "cgm_bias.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    return root
