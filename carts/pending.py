import json
import os
import sys

from .files import read_toml
from .model import CartsError


def files(*paths):
    return lambda root: all(os.path.isfile(os.path.join(root, path)) for path in paths)


def every(*parts):
    return lambda root: all(part(root) for part in parts)


def fault(name, config):
    def delivered(root):
        faults = _config(root, config).get("fault", [])
        return any(entry.get("name") == name for entry in faults)
    return delivered


def cell(name, *paths, config):
    # Count a cell only when it names a layout, because signoff merely notes a cell whose layout is empty.
    def delivered(root):
        cells = [entry.get("name") for entry in _config(root, config).get("cell", []) if entry.get("layout")]
        return name in cells and files(*paths)(root)
    return delivered


def bench(name, config):
    def delivered(root):
        benches = _config(root, config).get("bench", [])
        return any(entry.get("cell") == name for entry in benches)
    return delivered


def lvs_klayout(cell):
    def delivered(root):
        path = os.path.join(root, "build", "checks", f"lvs_klayout_{cell}.json")
        if not os.path.isfile(path):
            return False

        # match of the last run
        try:
            with open(path) as stream:
                match = json.load(stream)["match"]
        except (OSError, ValueError, KeyError, TypeError):
            raise CartsError(f"{path}: unreadable result") from None
        if not isinstance(match, bool):
            raise CartsError(f"{path}: match is {match!r}, not true or false")
        return match
    return delivered


def make_rule(target):
    # Read rule heads only, so that a .PHONY list, a recipe line or a variable of that name does not count.
    def delivered(root):
        path = os.path.join(root, "Makefile")
        try:
            with open(path) as stream:
                lines = stream.read().splitlines()
        except OSError as error:
            raise CartsError(f"{path}: cannot read ({error.strerror})") from None
        for line in lines:
            if line.startswith(("\t", "#")) or ":" not in line:
                continue
            head, rest = line.split(":", 1)
            if rest.lstrip(":").startswith("=") or "=" in head:
                continue
            if target in head.split():
                return True
        return False
    return delivered


def review_complete(path, findings_at_least):
    def delivered(root):
        return _review_complete(os.path.join(root, path), findings_at_least)
    return delivered


def _review_complete(path, findings_at_least):
    if not os.path.isfile(path):
        return False

    # rows of the list table
    rows = []
    with open(path) as stream:
        for line in stream:
            item = line.strip()
            if item.startswith("* - "):
                rows.append([item[4:]])
            elif item.startswith("- ") and rows:
                rows[-1].append(item[2:])

    # findings numbered, none open
    findings = [row for row in rows if row[0].startswith("DR")]
    numbers = sorted(int(row[0][2:]) for row in findings if row[0][2:].isdigit())
    if len(numbers) != len(findings) or numbers != list(range(1, len(findings) + 1)):
        return False
    return len(findings) >= findings_at_least and all(not row[-1].startswith("open") for row in findings)


def _config(root, name):
    # missing configuration delivers nothing
    path = os.path.join(root, "signoff", f"{name}.toml")
    return read_toml(path) if os.path.exists(path) else {}


def rows(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CartsError(f"{path}: cannot read ({error.strerror})") from None

    # key and reason
    result = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise CartsError(f"{path}:{number}: a row needs a key and a reason")
        result[words[0]] = words[1].strip()
    return result


def problems(path, parts, root="."):
    """Project rows that stand while their part is delivered, or are gone while it is not."""
    standing = {key: reason for key, reason in rows(path).items() if key.startswith("carts:")}

    # A row whose reason starts with tool: waits on a tool outside the project, so it stands with or without its part.
    found = []
    for key in standing:
        if key not in parts and not standing[key].startswith("tool:"):
            found.append(f"{key}: no part is known to deliver this row")

    # rows against their parts
    for key, delivered in parts.items():
        done = delivered(root)
        if key in standing and done and not standing[key].startswith("tool:"):
            found.append(f"{key}: the part that delivers it exists, so the row must go")
        if key not in standing and not done:
            found.append(f"{key}: the row is gone but its part is not delivered")
    return found


def main(parts, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = problems(path, parts)
    except CartsError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"pending: {line}")
    return 1 if found else 0

