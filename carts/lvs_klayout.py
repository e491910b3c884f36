import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from .files import write_atomic
from .kit import kit_root
from .model import CartsError

DECK = Path("libs.tech") / "klayout" / "tech" / "lvs" / "run_lvs.py"

_ERROR_ENTRY = re.compile(r"\bM\(E\b|\bmessage\(error\b")
_MESSAGE = re.compile(r"(?:B|description)\('((?:[^'\\]|\\.)*)'\)")


def deck_script():
    return kit_root() / DECK


def _matched(status, xref):
    return status in (xref.Match, xref.MatchWithWarning)


def _name(item):
    if item is None:
        return "-"
    name = item.name
    return name() if callable(name) else (name or "?")


def _has_header(text):
    # Skip lines that start with '#' before the header, since KLayout reads them as comments.
    for line in text.splitlines():
        if line.startswith("#%lvsdb-klayout"):
            return True
        if not line.startswith("#"):
            return False
    return False


def _circuit_errors(text, cell):
    start = text.find("\nZ(")
    if start < 0:
        start = text.find("\nxref(")
    if start < 0:
        return None
    section = text[start:]
    heading = re.search(rf"^\s*(?:X|circuit)\({re.escape(cell)}\s", section, re.IGNORECASE | re.MULTILINE)
    if heading is None:
        return None
    following = re.search(r"^\s*(?:X|circuit)\(", section[heading.end():], re.MULTILINE)
    block = section[heading.end():heading.end() + following.start()] if following else section[heading.end():]
    errors = []
    for line in block.splitlines():
        if _ERROR_ENTRY.search(line):
            message = _MESSAGE.search(line)
            errors.append(message.group(1).replace("\\'", "'") if message else line.strip())
    return errors


def read_lvsdb(path, cell):
    """Returns (match, detail) for the top circuit of a kit LVS database, and raises when it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise CartsError(f"no lvsdb at {path}")
    try:
        text = path.read_text(errors="replace")
        if not _has_header(text):
            raise ValueError("not a KLayout lvsdb")
        database = kdb.LayoutVsSchematic()
        database.read(str(path))
        xref = database.xref()
        errors = _circuit_errors(text, cell)
    except Exception as error:
        raise CartsError(f"unreadable lvsdb {path}: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    if xref is None:
        raise CartsError(f"lvsdb {path} holds no cross-reference section")

    # top circuit pair
    pair = None
    for candidate in xref.each_circuit_pair():
        names = {_name(candidate.first()).lower(), _name(candidate.second()).lower()}
        if cell.lower() in names:
            pair = candidate
            break
    if pair is None or errors is None:
        return False, f"lvsdb {path} holds no comparison of circuit {cell}"

    # unmatched pins, nets and devices
    misses = []
    for kind, items in (("pin", xref.each_pin_pair(pair)),
                        ("net", xref.each_net_pair(pair)),
                        ("device", xref.each_device_pair(pair))):
        for item in items:
            if item.first() is None or item.second() is None or not _matched(item.status(), xref):
                misses.append(f"{kind} {_name(item.first())}/{_name(item.second())}")
    devices = sum(1 for item in xref.each_device_pair(pair) if item.first() is not None)
    nets = sum(1 for item in xref.each_net_pair(pair) if item.first() is not None)

    if not _matched(pair.status(), xref) or misses or errors:
        parts = [f"circuit {cell} {str(pair.status()).split('.')[-1]}"]
        if misses:
            parts.append(f"{len(misses)} unmatched ({', '.join(misses[:6])})")
        if errors:
            parts.append(f"deck errors: {errors[0]}")
        return False, "; ".join(parts)
    return True, f"circuit {cell} matches with {devices} devices and {nets} nets after the deck's merging"


def _run_deck(gds, cdl, cell, run_dir):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise CartsError("PYTHON_EXE is not set")
    if shutil.which(python) is None:
        raise CartsError(f"{python} not found")
    for what, path in (("layout", gds), ("netlist", cdl)):
        if not path.is_file():
            raise CartsError(f"{what} {path} not found")
    script = deck_script()
    if not script.is_file():
        raise CartsError(f"kit LVS deck {script} not found")

    # Give the deck absolute paths, since it starts klayout through a shell in the run folder.
    command = [python, str(script), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CartsError(f"kit LVS deck failed with status {result.returncode}, see {run_dir / 'deck.out'}")

    # one lvsdb from the run
    databases = sorted(run_dir.glob("*.lvsdb"))
    if len(databases) != 1:
        raise CartsError(f"kit LVS deck wrote {len(databases)} lvsdb files in {run_dir}")
    return read_lvsdb(databases[0], cell)


def run(gds, cdl, cell, root="build/checks/lvs_klayout"):
    root = Path(root)
    run_dir = root / cell

    # fresh run folder
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # A run without a result is written as a mismatch before it is raised, so that no earlier result stands for it.
    failure = None
    try:
        match, detail = _run_deck(Path(gds), Path(cdl), cell, run_dir)
    except CartsError as error:
        failure, match, detail = error, False, str(error)
    result = {"cell": cell, "match": match, "detail": detail}
    write_atomic(str(root.parent / f"{root.name}_{cell}.json"), json.dumps(result, indent=1) + "\n")
    if failure:
        raise failure
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        print("usage: python -m carts.lvs_klayout GDS CDL CELL", file=sys.stderr)
        return 2
    gds, cdl, cell = arguments
    try:
        result = run(gds, cdl, cell)
    except CartsError as error:
        print(f"lvs_klayout {cell}: {error}", file=sys.stderr)
        return 2
    print(f"lvs_klayout {cell}: {'match' if result['match'] else 'MISMATCH'}, {result['detail']}")
    return 0 if result["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
