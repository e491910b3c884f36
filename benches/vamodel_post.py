import os
import sys

from carts import vamodel
from carts.model import CartsError
from carts.results import read_table, read_waveform, report, signoff_folder


def figures(arguments):
    if arguments:
        raise CartsError("expected no argument")
    folder = signoff_folder()
    sweep = os.path.join(folder, "vamodel_r.dat")
    temperatures, cell, model = read_waveform(sweep, 3)
    vamodel.check_sweep(sweep, temperatures)
    r_error, r_temperature = vamodel.worst_value_error(temperatures, cell, model)
    tc_error, tc_cell, tc_model = vamodel.tc_error(temperatures, cell, model)

    # one row of frequencies
    frequencies = os.path.join(folder, "vamodel_f3db.dat")
    rows = read_table(frequencies, 2)
    if len(rows) != 1:
        raise CartsError(f"{frequencies}: expected one row of two frequencies, got {len(rows)} rows")
    cell_hz, model_hz = rows[0]
    f3db_error = vamodel.f3db_error(float(cell_hz), float(model_hz))
    return [
        f"r_err_pct = {r_error:.4f}",
        f"r_err_temp_c = {r_temperature:g}",
        f"tc_cell_ppm = {tc_cell:.4f}",
        f"tc_model_ppm = {tc_model:.4f}",
        f"tc_err_pct = {tc_error:.3f}",
        f"f3db_cell_ghz = {cell_hz / 1e9:.4f}",
        f"f3db_model_ghz = {model_hz / 1e9:.4f}",
        f"f3db_err_pct = {f3db_error:.3f}",
    ]


def main(arguments):
    return report("vamodel_post", lambda: figures(arguments))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
