import shutil
import subprocess
import sys


def project_copy(tmp_path):
    for folder in ("carts", "designs", "cells"):
        shutil.copytree(folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def rebuild(root):
    subprocess.run([sys.executable, "-m", "carts.cli", "build", "designs/carts_rzt.toml", "--no-gds"],
                   cwd=root, check=True, capture_output=True)
    return (root / "build" / "spice" / "carts_rzt.spice").read_text(), (root / "cells" / "carts_rzt.spice").read_text()


def test_edited_template_changes_only_the_built_twin(tmp_path):
    root = project_copy(tmp_path)
    template = root / "carts" / "templates" / "resistor.spice.j2"
    template.write_text(template.read_text().replace("ps={{ unit.ps }}", "ps=0.20u"))
    before = (root / "cells" / "carts_rzt.spice").read_text()

    built, committed = rebuild(root)

    assert committed == before
    assert built != committed
    assert "ps=0.20u" in built
