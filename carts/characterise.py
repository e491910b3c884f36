import json
import math
import os
import shutil
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .balance import balance_factor, br_length
from .files import write_atomic
from .kit import KIT, SPICEINIT, kit_file, resistor_limits, snap
from .model import CartsError, ResistorType


@dataclass(frozen=True, slots=True)
class KitResistor:
    model: str
    pcell: str


TYPES = {
    "rppd": KitResistor(model="rppd", pcell="rppd"),
    "rsil": KitResistor(model="rsil", pcell="rsil"),
    "rhigh": KitResistor(model="rhigh", pcell="rhigh"),
}

CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}

T_MIN = -40.0
T_MAX = 125.0
T_STEP = 5.0
T_REF = 27.0
FIT_LIMIT = 0.005
TEST_CURRENT = 1e-6
LENGTH_STEPS = (1, 2, 4, 10, 20, 40)
WIDTH_STEPS = (1, 2, 4, 10)
RUN_LIMIT = 600

FITTED = ("rsh", "rend", "tc_body", "tc_end", "tc2_body", "dw")


class _Ngspice(NGspiceSimulator):
    # Run ngspice without spicelib's default compatibility mode, since the kit's .spiceinit sets none.
    _compatibility_mode = None


def temperatures():
    count = int(round((T_MAX - T_MIN) / T_STEP))
    return [T_MIN + T_STEP * step for step in range(count + 1)]


def _entry(type_name):
    if type_name not in TYPES:
        raise CartsError(f"characterise: unknown resistor type {type_name!r}, known are {', '.join(TYPES)}")
    return TYPES[type_name]


def _section(corner):
    if corner not in CORNERS:
        raise CartsError(f"characterise: unknown corner {corner!r}, known are {', '.join(CORNERS)}")
    return CORNERS[corner]


def geometry_grid(limits):
    lengths = [snap(limits["l_min"] * step, limits["w_grid"]) for step in LENGTH_STEPS]
    widths = [snap(limits["w_min"] * step, limits["w_grid"]) for step in WIDTH_STEPS]
    return lengths, widths


def _deck(entry, corner, geometries, limits, title):
    lines = [
        f"* {title}",
        f".lib cornerRES.lib {_section(corner)}",
    ]
    for index, (w, l) in enumerate(geometries):
        lines.append(f"I{index} 0 n{index} {TEST_CURRENT:g}")
        lines.append(
            f"X{index} n{index} 0 0 {entry.model} w={w:.6g}e-6 l={l:.6g}e-6 b={limits['b']} ps={limits['ps']:.6g}e-6"
        )
    lines.append(".save " + " ".join(f"v(n{index})" for index in range(len(geometries))))
    return "\n".join(lines + temperature_sweep())


def temperature_sweep():
    """The closing lines of a deck that sweeps temperature in batch mode, one thread a run."""
    return [
        f".dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}",
        # Batch mode runs the analysis into the raw file after this block, so it only sets the thread count.
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ]


@contextmanager
def kit_environment(kit):
    """Sets PDK, which the kit's .spiceinit reads, and one OpenMP thread for the block's runs, then restores both."""
    saved = {key: os.environ.get(key) for key in ("PDK", "OMP_NUM_THREADS")}
    os.environ["PDK"] = kit
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def run_deck(text, folder, name, kit, traces, label="characterise"):
    """Runs one deck in its own folder inside kit_environment(kit) and returns one real array a trace."""
    # Leave os.environ alone here, because workers in threads run decks side by side.
    spiceinit = kit_file(SPICEINIT, kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    console = folder / f"{name}.exe.log"
    for stale in (raw, log, console):
        stale.unlink(missing_ok=True)
    deck.write_text(text)
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    if not _Ngspice.is_available():
        raise CartsError(f"{label}: ngspice is not installed")
    if os.environ.get("PDK") != kit:
        raise CartsError(f"{label}: PDK is not set to {kit} for the run of {deck}")

    try:
        status = _Ngspice.run(deck.resolve(), cwd=folder, timeout=RUN_LIMIT, exe_log=True)
    except subprocess.TimeoutExpired:
        raise CartsError(f"{label}: ngspice ran longer than {RUN_LIMIT} s on {deck}") from None

    messages = "\n".join(path.read_text(errors="replace") for path in (log, console) if path.exists())
    errors = [line.strip() for line in messages.splitlines() if line.lower().lstrip().startswith("error")]
    if errors:
        raise CartsError(f"{label}: ngspice failed on {deck}: {errors[0]}")
    if status != 0 or not raw.exists():
        raise CartsError(f"{label}: ngspice failed on {deck} with exit status {status} and no raw file")

    try:
        data = RawRead(str(raw), verbose=False)
        return [
            np.real(np.asarray(data.get_trace(trace).get_wave(), dtype=complex)).astype(float) for trace in traces
        ]
    except Exception as error:
        raise CartsError(f"{label}: cannot read {raw}: {error}") from None


def _run(entry, corner, geometries, limits, title, folder, name, kit):
    """Runs one deck in its own folder and returns the temperatures and one voltage array a geometry."""
    traces = ["temp-sweep"] + [f"v(n{index})" for index in range(len(geometries))]
    with kit_environment(kit):
        sweep, *voltages = run_deck(_deck(entry, corner, geometries, limits, title), folder, name, kit, traces)
    raw = Path(folder) / f"{name}.raw"

    expected = temperatures()
    if len(sweep) != len(expected) or not np.allclose(sweep, expected, atol=1e-6):
        raise CartsError(f"characterise: {raw} does not hold the sweep {T_MIN:g} to {T_MAX:g} C")
    for index, voltage in enumerate(voltages):
        if len(voltage) != len(expected) or not np.all(np.isfinite(voltage)) or np.any(voltage <= 0):
            raise CartsError(f"characterise: {raw} holds a missing or non-positive voltage at v(n{index})")
    return list(map(float, sweep)), voltages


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
    rsh, rend, tc_body, tc2_body, tc_end, dw = parameters
    return (rsh * l / (w + dw)) * (1 + tc_body * dt + tc2_body * dt * dt) + (2 * rend / w) * (1 + tc_end * dt)


def fit(points, width_offset=True):
    """Fits R(L, W, T) to (l, w, temp, r) points in um, C and ohm and returns the fitted fields and the worst point."""
    table = _check_points(points)
    l, w, temp, r = table.T
    dt = temp - T_REF
    unknowns = 6 if width_offset else 5
    if len(table) <= unknowns:
        raise CartsError(f"fit: {len(table)} points cannot fix {unknowns} unknowns")
    if len(set(temp)) < 3 or len(set(w)) < 2 or len(set(zip(l, w))) < 3:
        raise CartsError("fit: the points need three temperatures, two widths and three geometries")

    # start value from the points nearest the reference temperature
    nearest = np.abs(dt) == np.min(np.abs(dt))
    basis = np.column_stack([l[nearest] / w[nearest], 2 / w[nearest]])
    (rsh0, rend0), *_ = np.linalg.lstsq(basis / r[nearest, None], np.ones(nearest.sum()), rcond=None)
    if not (rsh0 > 0 and math.isfinite(rsh0)):
        rsh0 = float(np.median(r * w / l))
    if not math.isfinite(rend0):
        rend0 = 0.0

    # Scale the unknowns to ohm, ppm and nm so that one step size suits them all.
    scale = np.array([1.0, 1.0, 1e-6, 1e-6, 1e-6, 1e-3])

    def unpack(x):
        values = x * scale[:unknowns]
        if not width_offset:
            values = np.append(values, 0.0)
        return values

    def residuals(x):
        return _model(unpack(x), l, w, dt) / r - 1

    start = np.array([rsh0, rend0, 0.0, 0.0, 0.0, 0.0])[:unknowns]
    with np.errstate(all="ignore"):
        result = least_squares(residuals, start, method="lm", x_scale="jac", max_nfev=2000)
    values = unpack(result.x)
    relative = residuals(result.x)
    if not result.success or not np.all(np.isfinite(relative)) or not np.all(np.isfinite(values)):
        raise CartsError(f"fit: least squares did not converge ({result.message})")
    if width_offset and np.min(w) + values[5] <= 0:
        raise CartsError("fit: the width offset is wider than the narrowest width")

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

    rsh, rend, tc_body, tc2_body, tc_end, dw = map(float, values)
    fitted = {"rsh": rsh, "rend": rend, "tc_body": tc_body, "tc_end": tc_end, "tc2_body": tc2_body, "dw": dw}
    return fitted, {"worst": worst, "rms_pct": float(100 * np.sqrt(np.mean(relative**2))), "points": len(table)}


def simulate_unit(type_name, w, l, corner="typ", root="build/characterise", kit=KIT):
    """Temperatures in C and resistances in ohm of one unit of W and L in um."""
    entry = _entry(type_name)
    _section(corner)
    limits = resistor_limits(entry.pcell, kit)
    for label, value, least in (("W", w, limits["w_min"]), ("L", l, limits["l_min"])):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CartsError(f"simulate: {label} must be a positive number, not {value!r}")
        if value < least - 1e-9:
            raise CartsError(f"simulate: {label} {value:g} um is below the kit minimum {least:g} um")
    name = f"{type_name}_{corner}_w{w:g}_l{l:g}"
    title = f"{type_name} unit W {w:g} um L {l:g} um at {corner}"
    sweep, voltages = _run(entry, corner, [(w, l)], limits, title, Path(root) / "unit" / name, name, kit)
    return sweep, [float(value / TEST_CURRENT) for value in voltages[0]]


def characterise(type_name, corner="typ", root="build/characterise", kit=KIT, width_offset=True):
    entry = _entry(type_name)
    _section(corner)
    limits = resistor_limits(entry.pcell, kit)
    lengths, widths = geometry_grid(limits)
    geometries = [(w, l) for w in widths for l in lengths]

    name = f"{type_name}_{corner}"
    title = f"{type_name} characterisation at {corner}"
    sweep, voltages = _run(entry, corner, geometries, limits, title, Path(root) / name, name, kit)

    points = [
        (l, w, temp, float(voltage / TEST_CURRENT))
        for (w, l), wave in zip(geometries, voltages)
        for temp, voltage in zip(sweep, wave)
    ]
    fitted, quality = fit(points, width_offset=width_offset)
    rtype = ResistorType(
        name=type_name, w_min=limits["w_min"], l_min=limits["l_min"], w_grid=limits["w_grid"], t_ref=T_REF, **fitted
    )
    try:
        balance = {"balance_factor": balance_factor(rtype, rtype.w_min), "br_length": br_length(rtype, rtype.w_min)}
    except CartsError as error:
        balance = {"balance_factor": None, "br_length": None, "balance_note": str(error)}

    report = {
        "type": type_name,
        "corner": corner,
        "kit": kit,
        "model": entry.model,
        "pcell": entry.pcell,
        "width_offset": width_offset,
        "fields": {field.name: getattr(rtype, field.name) for field in fields(ResistorType)},
        "worst": quality["worst"],
        "rms_pct": quality["rms_pct"],
        "limit_pct": 100 * FIT_LIMIT,
        **balance,
        "grid": {"lengths": lengths, "widths": widths, "temperatures": sweep},
        "deck": str(Path(root) / name / f"{name}.cir"),
    }
    write_atomic(str(Path(root) / f"{name}.json"), json.dumps(report, indent=2) + "\n")
    return rtype, report


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CartsError(f"load: {path} does not exist") from None
    except (OSError, ValueError) as error:
        raise CartsError(f"load: cannot read {path}: {error}") from None
    values = data.get("fields") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise CartsError(f"load: {path} has no 'fields' table")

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
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CartsError(f"load: {path} field {field.name!r} is not a finite number")
        arguments[field.name] = value
    rtype = ResistorType(**arguments)
    if min(rtype.rsh, rtype.w_min, rtype.l_min, rtype.w_grid) <= 0 or rtype.w_min + rtype.dw <= 0:
        raise CartsError(f"load: {path} holds a non-positive size or sheet resistance")
    return rtype
