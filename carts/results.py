import math
import os
import sys

import numpy as np

from .model import CartsError

KELVIN = 273.15

# The project's test cases carry a first line that names their generator, so the readers skip such lines.
COMMENT = ("*", "#")


def report(script, figures):
    """Prints the figure lines of a post script and returns 0, or one error line on standard error and returns 1."""
    try:
        lines = figures()
    except (OSError, ValueError, CartsError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def signoff_run(environment=None):
    """The run folder and the temperature in C that signoff hands to a post script."""
    environment = os.environ if environment is None else environment
    folder = signoff_folder(environment)
    text = environment.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise CartsError("SIGNOFF_TEMP is not set, so the run's temperature is unknown")
    try:
        temperature = float(text)
    except ValueError:
        raise CartsError(f"SIGNOFF_TEMP {text!r} is not a temperature") from None
    if not math.isfinite(temperature) or temperature <= -KELVIN:
        raise CartsError(f"SIGNOFF_TEMP {text!r} is not a temperature")
    return folder, temperature


def signoff_folder(environment=None):
    """The run folder that signoff hands to a post script whose bench needs no temperature."""
    environment = os.environ if environment is None else environment
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise CartsError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return folder


def data_lines(path):
    with open(path) as stream:
        lines = list(enumerate(stream, 1))
    return [(number, line) for number, line in lines if line.strip() and not line.lstrip().startswith(COMMENT)]


def finite(text, where):
    """text as a finite number, or a CartsError that begins with where."""
    try:
        value = float(text)
    except ValueError:
        raise CartsError(f"{where} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CartsError(f"{where} {text!r} is not finite")
    return value


def read_number(path):
    words = [word for _, line in data_lines(path) for word in line.split()]
    if len(words) != 1:
        raise CartsError(f"{path}: expected one number, got {len(words)} words")
    return finite(words[0], f"{path}:")


def read_table(path, columns):
    """Reads rows of columns finite numbers in any order, and returns them as an array of one row per line."""
    rows = []
    for number, line in data_lines(path):
        words = line.split()
        if len(words) != columns:
            raise CartsError(f"{path}:{number}: expected {columns} numbers, got {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CartsError(f"{path}:{number}: {line.strip()!r} is not {columns} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise CartsError(f"{path}:{number}: {line.strip()!r} is not {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise CartsError(f"{path}: no data")
    return np.array(rows)


def read_waveform(path, columns):
    """Reads a wrdata file of one scale and columns - 1 vectors, and returns each column as an array."""
    table = read_table(path, columns)
    if len(table) < 2:
        raise CartsError(f"{path}: no waveform")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CartsError(f"{path}: the scale does not rise from row to row")
    return [table[:, index] for index in range(columns)]
