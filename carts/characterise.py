import json
import math
import shutil
import tempfile
from dataclasses import fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import spice
from .balance import balance_factor, br_length
from .files import write_atomic
from .kit import KIT, resistor, resistor_corner, resistor_limits, round_to_grid
from .model import CartsError, ResistorType, number
from .tc import T_REF

FIT_LIMIT = 0.005
LENGTH_STEPS = (1, 2, 4, 10, 20, 40)
WIDTH_STEPS = (1, 2, 4, 10)

FITTED = ("rsh", "rend", "tc_body", "tc2_body", "tc_end", "tc2_end", "dw")


def geometry_grid(limits):
    lengths = [round_to_grid(limits["l_min"] * step, limits["w_grid"]) for step in LENGTH_STEPS]
    widths = [round_to_grid(limits["w_min"] * step, limits["w_grid"]) for step in WIDTH_STEPS]
    return lengths, widths


def _deck(entry, corner, geometries, limits, title):
    lines = [
        f"* {title}",
        f".lib cornerRES.lib {resistor_corner(corner)}",
    ]
    for index, (w, l) in enumerate(geometries):
        lines.append(f"I{index} 0 n{index} {spice.TEST_CURRENT:g}")
        lines.append(
            f"X{index} n{index} 0 0 {entry.model} w={w:.6g}e-6 l={l:.6g}e-6 b={limits['b']} ps={limits['ps']:.6g}e-6"
        )
    lines.append(".save " + " ".join(f"v(n{index})" for index in range(len(geometries))))
    return "\n".join(lines + spice.temperature_sweep())


def _run(entry, corner, geometries, limits, title, root, name, kit):
    """Runs the deck in a folder of its own under root, keeps the deck as root/NAME.cir and removes the folder.

    Runs of the same type and corner may go side by side, so none of them shares a run folder. A failed run leaves
    its folder, which the error names.
    """
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}.run-", dir=root))
    nodes = [f"n{index}" for index in range(len(geometries))]
    with spice.kit_environment(kit):
        result = spice.resistance_sweep(
            _deck(entry, corner, geometries, limits, title), folder, name, kit, nodes, "characterise"
        )
    (folder / f"{name}.cir").replace(root / f"{name}.cir")
    shutil.rmtree(folder)
    return result


def _check_points(points):
    try:
        table = np.array([[float(value) for value in point] for point in points], dtype=float)
    except (TypeError, ValueError):
        raise CartsError("fit: every point must be four numbers (l, w, temp, r)") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 4:
        raise CartsError("fit: no points, or points that are not (l, w, temp, r)")
    if not np.all(np.isfinite(table)):
        raise CartsError("fit: a point holds a value that is not a finite number")
    if np.any(table[:, [0, 1, 3]] <= 0):
        raise CartsError("fit: a point holds a non-positive length, width or resistance")
    if len(set(map(tuple, table))) != len(table):
        raise CartsError("fit: a point appears twice")
    return table


def _model(parameters, l, w, dt):
    rsh, rend, tc_body, tc2_body, tc_end, tc2_end, dw = parameters
    body = (rsh * l / (w + dw)) * (1 + tc_body * dt + tc2_body * dt * dt)
    return body + (2 * rend / w) * (1 + tc_end * dt + tc2_end * dt * dt)


def fit(points, width_offset=True):
    """Fits R(L, W, T) to (l, w, temp, r) points in um, C and ohm and returns the fitted fields and the worst point."""
    # points and unknowns
    table = _check_points(points)
    l, w, temp, r = table.T
    dt = temp - T_REF
    unknowns = len(FITTED) if width_offset else len(FITTED) - 1
    if len(table) <= unknowns:
        raise CartsError(f"fit: {len(table)} points cannot fix {unknowns} unknowns")
    if len(set(temp)) < 3 or len(set(w)) < 2 or len(set(zip(l, w))) < 3:
        raise CartsError("fit: the points need three temperatures, two widths and three geometries")

    # start at the reference temperature
    nearest = np.abs(dt) == np.min(np.abs(dt))
    basis = np.column_stack([l[nearest] / w[nearest], 2 / w[nearest]])
    (rsh0, rend0), *_ = np.linalg.lstsq(basis / r[nearest, None], np.ones(nearest.sum()), rcond=None)
    if not (rsh0 > 0 and math.isfinite(rsh0)):
        rsh0 = float(np.median(r * w / l))
    if not math.isfinite(rend0):
        rend0 = 0.0

    # Scale the unknowns to ohm, ppm and nm so that one step size suits them all.
    scale = np.array([1.0, 1.0, 1e-6, 1e-6, 1e-6, 1e-6, 1e-3])

    def unpack(x):
        values = x * scale[:unknowns]
        if not width_offset:
            values = np.append(values, 0.0)
        return values

    def residuals(x):
        return _model(unpack(x), l, w, dt) / r - 1

    # least squares
    start = np.array([rsh0, rend0, 0.0, 0.0, 0.0, 0.0, 0.0])[:unknowns]
    with np.errstate(all="ignore"):
        result = least_squares(residuals, start, method="lm", x_scale="jac", max_nfev=2000)
    values = unpack(result.x)
    relative = residuals(result.x)
    if not result.success or not np.all(np.isfinite(relative)) or not np.all(np.isfinite(values)):
        raise CartsError(f"fit: least squares did not converge ({result.message})")
    if width_offset and np.min(w) + values[-1] <= 0:
        raise CartsError("fit: the width offset is wider than the narrowest width")

    # worst point and fit gate
    worst_index = int(np.argmax(np.abs(relative)))
    worst = {
        "l": float(l[worst_index]),
        "w": float(w[worst_index]),
        "temp": float(temp[worst_index]),
        "r": float(r[worst_index]),
        "r_fit": float(r[worst_index] * (1 + relative[worst_index])),
        "error_pct": float(100 * relative[worst_index]),
    }
    if abs(relative[worst_index]) > FIT_LIMIT:
        raise CartsError(
            f"fit: {worst['error_pct']:+.3f} % at L {worst['l']:g} um, W {worst['w']:g} um, {worst['temp']:g} C"
            f" is more than {100 * FIT_LIMIT:g} % off"
        )

    fitted = dict(zip(FITTED, map(float, values)))
    return fitted, {"worst": worst, "rms_pct": float(100 * np.sqrt(np.mean(relative**2))), "points": len(table)}


def simulate_unit(type_name, w, l, corner="typ", root="build/characterise", kit=KIT):
    """Temperatures in C and resistances in ohm of one unit of W and L in um."""
    entry = resistor(type_name)
    resistor_corner(corner)
    limits = resistor_limits(entry.pcell, kit)
    for label, value, least in (("W", w, limits["w_min"]), ("L", l, limits["l_min"])):
        if number(value, f"simulate: {label}", positive=True) < least - 1e-9:
            raise CartsError(f"simulate: {label} {value:g} um is below the kit minimum {least:g} um")
    name = f"{type_name}_{corner}_w{w:g}_l{l:g}"
    title = f"{type_name} unit W {w:g} um L {l:g} um at {corner}"
    sweep, resistances = _run(entry, corner, [(w, l)], limits, title, Path(root) / "unit", name, kit)
    return sweep, [float(value) for value in resistances[0]]


def characterise(type_name, corner="typ", root="build/characterise", kit=KIT, width_offset=True):
    entry = resistor(type_name)
    resistor_corner(corner)
    limits = resistor_limits(entry.pcell, kit)
    lengths, widths = geometry_grid(limits)
    geometries = [(w, l) for w in widths for l in lengths]

    # one deck over the grid
    name = f"{type_name}_{corner}"
    title = f"{type_name} characterisation at {corner}"
    sweep, resistances = _run(entry, corner, geometries, limits, title, root, name, kit)

    points = [
        (l, w, temp, float(value))
        for (w, l), curve in zip(geometries, resistances)
        for temp, value in zip(sweep, curve)
    ]

    # fit and balanced unit
    fitted, quality = fit(points, width_offset=width_offset)
    resistor_type = ResistorType(
        name=type_name, w_min=limits["w_min"], l_min=limits["l_min"], w_grid=limits["w_grid"], t_ref=T_REF, **fitted
    )
    try:
        balance = {"balance_factor": balance_factor(resistor_type, resistor_type.w_min),
                   "br_length": br_length(resistor_type, resistor_type.w_min)}
    except CartsError as error:
        balance = {"balance_factor": None, "br_length": None, "balance_note": str(error)}

    # fit report
    report = {
        "type": type_name,
        "corner": corner,
        "kit": kit,
        "model": entry.model,
        "pcell": entry.pcell,
        "width_offset": width_offset,
        "fields": {field.name: getattr(resistor_type, field.name) for field in fields(ResistorType)},
        "worst": quality["worst"],
        "rms_pct": quality["rms_pct"],
        "limit_pct": 100 * FIT_LIMIT,
        **balance,
        "grid": {"lengths": lengths, "widths": widths, "temperatures": sweep},
        "deck": str(Path(root) / f"{name}.cir"),
    }
    write_atomic(str(Path(root) / f"{name}.json"), json.dumps(report, indent=2) + "\n")
    return resistor_type, report


def stored(type_name, corner="typ", root="build/characterise", kit=KIT):
    """The fit of a type at a corner stored in root by an earlier run on the same kit, or a new one if none is stored.

    A stored fit that names another kit, type or corner, was fitted without the width offset, or cannot be read
    stops the run, so that no such fit is used or replaced unseen.
    """
    resistor(type_name)
    resistor_corner(corner)
    path = Path(root) / f"{type_name}_{corner}.json"
    if not path.exists():
        return characterise(type_name, corner, root=root, kit=kit)[0]

    # stored fit against the run
    try:
        data = _read(path)
        resistor_type = _fields(path, data)
    except CartsError as error:
        raise CartsError(f"{error}, remove the stored fit to characterise again") from None
    expected = {"kit": kit, "type": type_name, "corner": corner, "width_offset": True}
    for key, value in expected.items():
        if data.get(key) != value:
            raise CartsError(f"stored fit {path} has {key} {data.get(key)!r}, not {value!r},"
                             " remove it to characterise again")
    if resistor_type.name != type_name:
        raise CartsError(f"stored fit {path} holds the fields of {resistor_type.name}, not {type_name},"
                         " remove it to characterise again")
    return resistor_type


def _read(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CartsError(f"load: {path} does not exist") from None
    except (OSError, ValueError) as error:
        raise CartsError(f"load: cannot read {path}: {error}") from None


def load(path):
    path = Path(path)
    return _fields(path, _read(path))


def _fields(path, data):
    values = data.get("fields") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise CartsError(f"load: {path} has no 'fields' table")

    # fields present and numeric
    arguments = {}
    for field in fields(ResistorType):
        if field.name not in values:
            if field.name == "t_ref":
                continue
            raise CartsError(f"load: {path} is missing the field {field.name!r}")
        value = values[field.name]
        if field.name == "name":
            if not isinstance(value, str) or not value:
                raise CartsError(f"load: {path} has no type name")
        else:
            number(value, f"load: {path} field {field.name!r}")
        arguments[field.name] = value

    # sizes and sheet resistance
    resistor_type = ResistorType(**arguments)
    sizes = (resistor_type.rsh, resistor_type.w_min, resistor_type.l_min, resistor_type.w_grid)
    if min(sizes) <= 0 or resistor_type.w_min + resistor_type.dw <= 0:
        raise CartsError(f"load: {path} holds a non-positive size or sheet resistance")
    return resistor_type
