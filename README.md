# CARTS

CARTS (Contact-Aware Resistor Temperature Sizer) sizes on-chip resistors with a chosen temperature coefficient on IHP SG13G2 from the kit's models. It writes their netlist, CDL and GDS views and proves them inside a constant-gm bias block. A poly resistor is split into a body and two end contacts whose resistances drift with temperature in opposite directions, so a unit of one length, the balanced resistor, has zero TC. Any value is then built from identical balanced units by series count, width trim and a series/parallel residual.

## Commands

| command | what it does |
|---|---|
| `make` | sets up `.venv`, characterises rppd from the kit's models, sizes each design from its target, builds the netlist, CDL and GDS of each design under `build/`, and prints the sizing summary |
| `make test` | runs `make views`, the kit's KLayout LVS, the unit tests and one whole sign-off run, prints the time of each stage, and prints and checks the pending list |

`make signoff` runs the sign-off alone, and `make refresh-views` copies the generated netlist and design files to their committed places after a change that is meant. CI runs `.ci/run`, which calls `make test` and never `make refresh-views`.

## Tools

CARTS needs Python 3.11, ngspice, KLayout, Magic, Netgen, OpenVAF and the IHP SG13G2 kit under `PDK_ROOT`. The kit's KLayout LVS deck runs under the Python named by `PYTHON_EXE`, which must have the klayout module.

Sign-off is the installed `signoff` command, which the project needs and does not change. It reads `signoff/cgm_bias.toml`, judges the built views against the locked specification and ends with one verdict line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which `make test` prints. `make pending` prints the list and fails when a project row (`carts:...`) stands while the part that delivers it exists, or is gone while the part is missing.

## Command line

The command line `carts` characterises, sizes and builds resistors. Its commands and options are in the user manual, `doc/carts.rst`.

Bad input gets a one-line error and exit status 2. Every view is written to a temporary name and renamed, so none is left half written.

## Designs

| design | type | target | pinned tree |
|---|---|---|---|
| carts_rzt | rppd | 10397.2 ohm (ln 8 / 200 uS), 0 ppm/C | 13 units of W 0.545 um and L 1.435 um in series |

The design review table and its listed misses are in `doc/design_review.rst`.

## CI time

A whole `.ci/run` on a clean clone of commit bbe31bd with an empty HOME took 86 s on an 8-core machine of this workplace on 2026-12-25. Of that, `make views` took 27 s (most of it the set-up of `.venv`), the kit's KLayout LVS 3 s, the unit tests 28 s and the sign-off run with its four faults 28 s. The time on a 2-core machine was not measured. CI's limit is 60 minutes on 2 cores.
