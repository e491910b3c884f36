import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .files import write_atomic
from .kit import KIT, RESISTORS, si_value
from .model import CartsError
from .results import read_number, read_waveform
from .netlist import PORTS, render
from .tc import T_MAX, T_MIN, T_REF, end_point_line, end_point_tc

GENERATOR = "python -m carts.vamodel"
TEMPLATE = "resistor.va.j2"
FIT_FOLDER = "build/va/fit"

# The tied ends are driven at 1 kHz, where the resistance lowers the measured capacitance by about
# (2 pi f R C)^2 / 120, which stays under 1e-4 for any R C below 17 us.
CAPACITANCE_FREQUENCY = 1e3

_MODELS = {entry.model for entry in RESISTORS.values()}

_FIT_DECK = """{name} resistance over temperature and capacitance to SUB

XSWEEP swept 0 0 {name}
ISWEEP 0 swept dc {current:g}
XTIED tied tied 0 {name}
VTIED tied 0 dc 0 ac 1

.control
set num_threads=1
dc temp {t_min:g} {t_max:g} {t_step:g}
let r_ohm = v(swept) / {current:g}
wrdata resistance.dat r_ohm
ac lin 1 {frequency:g} {frequency:g}
let c_farad = -imag(i(vtied)) / (2 * pi * {frequency:g})
echo "$&c_farad" > capacitance.dat
.endc
.end
"""


@dataclass(frozen=True, slots=True)
class Unit:
    name: str
    a: str
    b: str
    body: str
    model: str


@dataclass(frozen=True, slots=True)
class Capacitor:
    name: str
    a: str
    b: str
    farad: float


@dataclass(frozen=True, slots=True)
class Extracted:
    name: str
    ports: tuple
    units: tuple
    capacitors: tuple

    def string_nets(self):
        """The nets that a unit carrying current touches, with the two ends, but not the substrate."""
        substrate = self.ports[-1]
        nets = set(self.ports[:-1])
        for unit in self.units:
            if unit.a != substrate or unit.b != substrate:
                nets.update({unit.a, unit.b})
        nets.discard(substrate)
        return nets

    def wiring_to_substrate(self):
        substrate, nets = self.ports[-1], self.string_nets()
        return sum(capacitor.farad for capacitor in self.capacitors
                   if {capacitor.a, capacitor.b} & {substrate} and {capacitor.a, capacitor.b} & nets)


@dataclass(frozen=True, slots=True)
class Fit:
    r0: float
    tc1: float
    c: float
    wiring: float


def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _value(text, where):
    try:
        value = si_value(text)
    except CartsError:
        raise CartsError(f"{where}: cannot read the value {text!r}") from None
    if value <= 0:
        raise CartsError(f"{where}: the value {text!r} is not positive")
    return value


def parse_extracted(text, name, path="netlist"):
    """The units and capacitors of subcircuit name in an extracted netlist, refusing any line it cannot read."""
    ports, units, capacitors, inside, closed = None, [], [], False, False
    for number, line in _logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        # subcircuit bounds
        if head == ".subckt":
            if inside or ports is not None:
                raise CartsError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != name:
                raise CartsError(f"{where}: expected the subcircuit {name}, got {line.strip()!r}")
            ports, inside = tuple(words[2:]), True
            continue
        if head == ".ends":
            if not inside:
                raise CartsError(f"{where}: .ends without .subckt")
            inside, closed = False, True
            continue
        if not inside:
            raise CartsError(f"{where}: {line.strip()!r} stands outside the subcircuit")

        # resistors and capacitors
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 4 or nodes[3] not in _MODELS:
                raise CartsError(f"{where}: expected a kit resistor with three nodes, got {line.strip()!r}")
            units.append(Unit(words[0], nodes[0], nodes[1], nodes[2], nodes[3]))
        elif head.startswith("c"):
            if len(words) != 4:
                raise CartsError(f"{where}: expected a capacitor with two nodes and a value, got {line.strip()!r}")
            capacitors.append(Capacitor(words[0], words[1], words[2], _value(words[3], where)))
        elif head.startswith("r"):
            if len(words) != 4:
                raise CartsError(f"{where}: expected a resistor with two nodes and a value, got {line.strip()!r}")
            _value(words[3], where)
        else:
            raise CartsError(f"{where}: cannot read {line.strip()!r}")

    # ports and units
    if ports is None:
        raise CartsError(f"{path}: no subcircuit {name}")
    if not closed:
        raise CartsError(f"{path}: the subcircuit {name} has no .ends")
    if list(ports) != PORTS:
        raise CartsError(f"{path}: {name} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not any(unit.a != ports[-1] or unit.b != ports[-1] for unit in units):
        raise CartsError(f"{path}: {name} holds no resistor unit outside the dummies")
    return Extracted(name, ports, tuple(units), tuple(capacitors))


def read_extracted(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CartsError(f"{path}: cannot read ({error.strerror})") from None
    return parse_extracted(text, name, str(path))


def check_sweep(path, temperatures):
    """Refuses temperatures other than the -40 to 125 C sweep in the runner's steps."""
    expected = spice.temperatures()
    if len(temperatures) != len(expected) or any(abs(t - e) > 1e-6 for t, e in zip(temperatures, expected)):
        raise CartsError(f"{path}: the sweep does not run from {T_MIN:g} to {T_MAX:g} C in steps of {spice.T_STEP:g} C")


def read_sweep(path):
    """Temperatures and resistances of a -40 to 125 C sweep in the runner's steps."""
    temperatures, values = read_waveform(path, 2)
    check_sweep(path, temperatures)
    if any(value <= 0 for value in values):
        raise CartsError(f"{path}: a resistance is not positive")
    return [float(t) for t in temperatures], [float(value) for value in values]


def measure(netlist, name, config, folder=FIT_FOLDER, root=".", kit=KIT):
    """The end-point fit and the capacitance of an extracted resistor at the typical corner, with the simulator
    options of the sign-off configuration config."""
    extracted = read_extracted(netlist, name)
    text = _FIT_DECK.format(name=name, current=spice.TEST_CURRENT, t_min=T_MIN, t_max=T_MAX,
                            t_step=spice.T_STEP, frequency=CAPACITANCE_FREQUENCY)
    folder = spice.run_bench(text, [netlist], spice.Corner(), folder, config, root, kit, label=f"model fit of {name}")

    # end-point line and capacitance
    temperatures, values = read_sweep(folder / "resistance.dat")
    r0, tc1 = end_point_line(temperatures, values, T_REF)
    capacitance = read_number(folder / "capacitance.dat")
    if capacitance <= 0:
        raise CartsError(f"{folder / 'capacitance.dat'}: the capacitance {capacitance:g} F is not positive")
    return Fit(r0=r0, tc1=tc1, c=capacitance, wiring=extracted.wiring_to_substrate())


def model_text(name, fit, source):
    return render(TEMPLATE, generator=GENERATOR, source=source, name=name, t_min=f"{T_MIN:g}", t_max=f"{T_MAX:g}",
                  t0=f"{T_REF:.1f}", r0=f"{fit.r0:.7g}", tc1=f"{fit.tc1:.6e}", c=f"{fit.c:.6e}",
                  wiring_ff=f"{fit.wiring * 1e15:.3f}")


def write(netlist, name, output, config, folder=FIT_FOLDER, root=".", kit=KIT):
    fit = measure(netlist, name, config, folder, root, kit)
    write_atomic(str(output), model_text(name, fit, netlist))
    return fit


def _positive_curve(temperatures, values, what):
    values = [float(value) for value in values]
    if len(values) != len(temperatures):
        raise CartsError(f"{what}: {len(values)} values for {len(temperatures)} temperatures")
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise CartsError(f"{what}: a resistance is missing, not finite or not positive")
    return values


def worst_value_error(temperatures, cell, model):
    """The greatest |model / cell - 1| in percent, and the temperature where it lies (the first on a tie)."""
    cell = _positive_curve(temperatures, cell, "cell")
    model = _positive_curve(temperatures, model, "model")
    errors = [abs(m / c - 1) * 100 for c, m in zip(cell, model)]
    worst = max(range(len(errors)), key=lambda index: (errors[index], -index))
    return errors[worst], float(temperatures[worst])


def tc_error(temperatures, cell, model):
    """The model's end-point TC error relative to the cell's, in percent, with both TCs in ppm/C."""
    cell_tc = end_point_tc(temperatures, _positive_curve(temperatures, cell, "cell"))
    model_tc = end_point_tc(temperatures, _positive_curve(temperatures, model, "model"))
    if cell_tc == 0:
        raise CartsError("tc error: the cell's end-point TC is exactly zero, so no relative error exists")
    return abs(model_tc / cell_tc - 1) * 100, cell_tc, model_tc


def f3db_error(cell_hz, model_hz):
    for what, value in (("cell", cell_hz), ("model", model_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CartsError(f"f3db error: the {what}'s -3 dB frequency {value!r} is not a positive number")
    return abs(model_hz / cell_hz - 1) * 100


def main(arguments):
    if len(arguments) != 4:
        print("usage: python -m carts.vamodel SIGNOFF_CONFIG EXTRACTED_NETLIST CELL OUTPUT.va", file=sys.stderr)
        return 2
    config, netlist, name, output = arguments
    try:
        fit = write(netlist, name, output, config)
    except CartsError as error:
        print(f"carts.vamodel: {error}", file=sys.stderr)
        return 2
    print(f"{output}: r0 {fit.r0:.2f} ohm, tc1 {fit.tc1 * 1e6:.4f} ppm/C, c {fit.c * 1e15:.3f} fF "
          f"({fit.wiring * 1e15:.3f} fF of wiring to SUB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
