import math
import os
import re
import shutil
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .files import read_toml
from .kit import KIT, MODELS, SPICEINIT, kit_file, kit_root, resistor_corner
from .model import CartsError
from .tc import T_MAX, T_MIN

T_STEP = 5.0
TEST_CURRENT = 1e-6
# ngspice's own defaults, written into every deck so that each states its bound. ngspice 45 raises any of them below
# 100 to 100 in each Newton solve, and itl2 also paces gmin and source stepping, so other values change converging runs.
ITERATION_LIMITS = "itl1=100 itl2=50 itl4=10"
POINT_LIMIT = 100_000


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_CORNERS = ("typ", "bcs", "wcs")
DIODE_PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True, slots=True)
class Corner:
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    vdd: float = 1.2
    temp: float = 27.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CartsError(f"corner: unknown process {self.process!r}, known are {', '.join(PROCESSES)}")
        for field, value in (("res", self.res), ("cap", self.cap), ("hbt", self.hbt)):
            if value not in MODEL_CORNERS:
                raise CartsError(f"corner: unknown {field} corner {value!r}, known are {', '.join(MODEL_CORNERS)}")
        for field, value in (("vdd", self.vdd), ("temp", self.temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CartsError(f"corner: {field} {value!r} is not a finite number")
        if self.vdd <= 0:
            raise CartsError(f"corner: vdd {self.vdd} V is not positive")

    def label(self):
        return (f"{self.process}, {self.vdd:g} V, {self.temp:g} C, "
                f"res {self.res}, cap {self.cap}, hbt {self.hbt}")


def options(config):
    """The [spice] options of a sign-off configuration, so that the project's runs use the same ones."""
    path = Path(config)
    value = read_toml(path).get("spice", {}).get("options", "")
    if not isinstance(value, str):
        raise CartsError(f"{path}: [spice] options is not a string")
    return value


def header(corner, option_text, kit=KIT):
    models = kit_root(kit) / MODELS
    diode = corner.process if corner.process in DIODE_PROCESSES else "tt"
    lines = [
        f"* run at {corner.label()}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
    ]
    if option_text.strip():
        lines.append(f".option {option_text.strip()}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include cells.spice"]
    return lines


def deck(bench_text, corner, option_text, kit=KIT):
    # header in place of title
    body = bench_text.splitlines()[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        raise CartsError("bench: the deck has no .end line")
    return "\n".join(header(corner, option_text, kit) + body) + "\n"


def run_bench(bench_text, cells, corner, folder, config, root=".", kit=KIT, osdi=(), label="bench"):
    """Runs a bench's text on the given netlists at one corner, with the options of config, and returns the run folder."""
    # netlists and deck
    root = Path(root)
    try:
        netlists = "\n".join((root / cell).read_text() for cell in cells)
    except OSError as error:
        raise CartsError(f"{label}: cannot read {error.filename}") from None
    text = deck(bench_text, corner, options(root / config), kit)

    # run in its own folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlists)
    with kit_environment(kit):
        run_control(text, folder, "run", kit, f"{label} at {corner.label()}", osdi)
    return folder


class _Ngspice(NGspiceSimulator):
    # The kit's .spiceinit sets no compatibility mode, so spicelib must not add its own.
    _compatibility_mode = None


def temperatures():
    count = int(round((T_MAX - T_MIN) / T_STEP))
    return [T_MIN + T_STEP * step for step in range(count + 1)]


def temperature_sweep():
    # Batch mode runs the analysis into the raw file after the control block, so the block only sets the threads.
    return [
        f".dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ]


def corner_deck(cell, netlist, corner):
    """A deck that drives a resistor cell of ports A B SUB with TEST_CURRENT over temperature at one res corner."""
    lines = [
        f"* {cell} at {corner}",
        f".lib cornerRES.lib {resistor_corner(corner)}",
        f'.include "{Path(netlist).resolve()}"',
        f"I1 0 a {TEST_CURRENT:g}",
        f"X1 a 0 0 {cell}",
        ".save v(a)",
    ]
    return "\n".join(lines + temperature_sweep())


@contextmanager
def kit_environment(kit):
    """Sets PDK, which the kit's .spiceinit reads, and one OpenMP thread, and restores both afterwards."""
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


def limited(text):
    """The deck with the iteration limits after its title and a stop after POINT_LIMIT points of any one analysis."""
    title, *body = text.splitlines() or [""]

    # Put the stop one point past the limit, because ngspice halts at the Nth point even when it is the last.
    guard = f"stop after {POINT_LIMIT + 1}"
    controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if controls:
        body.insert(controls[0] + 1, guard)
    else:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        end = ends[0] if ends else len(body)
        body[end:end] = [".control", guard, ".endc"]

    # limits after the title
    return "\n".join([title, f".option {ITERATION_LIMITS}", *body]) + "\n"


def _execute(text, folder, name, kit, label, osdi=()):
    # Workers in threads run decks side by side, so os.environ is only read here and never set.

    # deck and kit set-up
    spiceinit = kit_file(SPICEINIT, kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    console = folder / f"{name}.exe.log"
    for stale in (raw, log, console):
        stale.unlink(missing_ok=True)
    deck.write_text(limited(text))
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # compiled Verilog-A models
    if osdi:
        missing = [str(path) for path in osdi if not Path(path).is_file()]
        if missing:
            raise CartsError(f"{label}: missing compiled model {missing[0]}")
        with open(folder / ".spiceinit", "a") as stream:
            stream.write("".join(f"\nosdi {Path(path).resolve()}\n" for path in osdi))

    # ngspice run
    if not _Ngspice.is_available():
        raise CartsError(f"{label}: ngspice is not installed")
    if os.environ.get("PDK") != kit:
        raise CartsError(f"{label}: PDK is not set to {kit} for the run of {deck}")

    status = _Ngspice.run(deck.resolve(), cwd=folder, exe_log=True)

    # limits reached
    messages = "\n".join(path.read_text(errors="replace") for path in (log, console) if path.exists())
    if re.search(rf"condition met: stop\s+after\s+{POINT_LIMIT + 1}\b", messages):
        raise CartsError(f"{label}: ngspice stopped {deck} at the limit of {POINT_LIMIT} points in one analysis")
    stalled = [" ".join(line.split()) for line in messages.splitlines()
               if "timestep too small" in line.lower() or "iteration limit reached" in line.lower()]
    if stalled:
        detail = next((line for line in stalled if line.startswith("doAnalyses")), stalled[0])
        raise CartsError(
            f"{label}: ngspice found no solution on {deck} within the iteration limits {ITERATION_LIMITS}: {detail}"
        )

    # errors in the logs
    errors = [line.strip() for line in messages.splitlines() if line.lower().lstrip().startswith("error")]
    if errors:
        raise CartsError(f"{label}: ngspice failed on {deck}: {errors[0]}")
    if status != 0:
        raise CartsError(f"{label}: ngspice failed on {deck} with exit status {status}")
    return deck, raw


def run_control(text, folder, name, kit, label, osdi=()):
    """Runs a deck whose control block writes its own data files into folder, and returns the deck's path."""
    deck, _ = _execute(text, folder, name, kit, label, osdi)
    return deck


def run_deck(text, folder, name, kit, traces, label):
    deck, raw = _execute(text, folder, name, kit, label)
    if not raw.exists():
        raise CartsError(f"{label}: ngspice wrote no raw file for {deck}")

    # traces from the raw file
    try:
        data = RawRead(str(raw), verbose=False)
        return [
            np.real(np.asarray(data.get_trace(trace).get_wave(), dtype=complex)).astype(float) for trace in traces
        ]
    except Exception as error:
        raise CartsError(f"{label}: cannot read {raw}: {error}") from None


def resistance_sweep(text, folder, name, kit, nodes, label):
    """Temperatures in C and, for each node driven by TEST_CURRENT, its resistance in ohm over the sweep."""
    sweep, *voltages = run_deck(text, folder, name, kit, ["temp-sweep"] + [f"v({node})" for node in nodes], label)
    raw = Path(folder) / f"{name}.raw"

    # sweep and voltages
    expected = temperatures()
    if len(sweep) != len(expected) or not np.allclose(sweep, expected, atol=1e-6):
        raise CartsError(f"{label}: {raw} does not hold the sweep {T_MIN:g} to {T_MAX:g} C")
    for node, voltage in zip(nodes, voltages):
        if len(voltage) != len(expected) or not np.all(np.isfinite(voltage)) or np.any(voltage <= 0):
            raise CartsError(f"{label}: {raw} holds a missing or non-positive voltage at v({node})")
    return [float(temperature) for temperature in sweep], [voltage / TEST_CURRENT for voltage in voltages]
