import argparse
import json
import sys
from pathlib import Path

from ..files import write_atomic
from ..model import CartsError


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CartsError(message)


def one_line(error):
    lines = str(error).strip().splitlines()
    if isinstance(error, CartsError):
        return lines[0] if lines else "error"
    return f"{type(error).__name__}: {lines[0]}" if lines else type(error).__name__


def main(label, module, judge_file, report, argv=None):
    """Judges each GDS named on the command line, prints its report and writes the results as JSON."""
    parser = _Parser(prog=f"python -m {module}")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--out", required=True, metavar="JSON")
    try:
        arguments = parser.parse_args(argv)
    except CartsError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2

    # each layout in turn
    results = []
    try:
        for path in arguments.layouts:
            result = judge_file(Path(path))
            print(f"{label}: {path}, top cell {', '.join(result['top'])}")
            print("\n".join(report(result)))
            results.append(result)
        passed = all(result["pass"] for result in results)
        write_atomic(arguments.out, json.dumps({"files": results, "pass": passed}, indent=1) + "\n")
    except Exception as error:
        # Report a crash like bad input, in one line, and rewrite the JSON so that no earlier pass stays.
        message = one_line(error)
        print(f"{label}: {message}", file=sys.stderr)
        try:
            write_atomic(arguments.out, json.dumps({"files": results, "error": message, "pass": False}, indent=1) + "\n")
        except OSError:
            pass
        return 2
    return 0 if passed else 1


def file_result(path, layout, judged):
    """The result of one GDS from the results of the cells judged in it."""
    return {"path": str(path), "top": [cell.name for cell in layout.top_cells()], "cells": judged,
            "pass": all(cell["pass"] for cell in judged)}


def count(number, word, plural):
    return f"{number} {word if number == 1 else plural}"
