CARTS user manual
=================

Design
------

CARTS sizes a poly resistor whose temperature coefficient is set by its contacts, after "Analysis and design of monolithic resistors with a desired temperature coefficient using contacts" (sections 2 and 3). A kit resistor is a body with a sheet resistance and two end contacts. On rppd the body rises with temperature and the ends fall, so a unit of one length, the balanced resistor (BR), has zero end-point TC from -40 to 125 C. A longer unit has a positive TC and a shorter one a negative TC. Every value is built from identical units of that length, so the whole string keeps the unit's TC.

The sizer reaches a value in two ways. It trims the width of every unit on the kit's 5 nm grid between the minimum width and twice that, and it adds a series/parallel residual of whole units to a series count. It takes the fewest units that come within 0.25 % of the target, and otherwise the least error. A result more than 1 % from the target is refused.

The zero-TC resistor carts_rzt
------------------------------

carts_rzt is the resistor of the constant-gm bias block. Its target is ln 8 / 200 uS = 10397.2 ohm at 0 ppm/C, and its design file ``designs/carts_rzt.toml`` pins 13 rppd units of W 0.545 um and L 1.435 um in series. The layout places the units in one row with a dummy unit at each end and a closed ptap guard ring round the array.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - A
     - resistor end, to the emitter of Q2 in the block
   * - B
     - resistor end, to VSS in the block
   * - SUB
     - substrate, guard ring and dummy units

The table below is read from ``build/signoff/cgm_bias/spec/table.md`` of the run ``make signoff`` on commit f5a973d, on 2026-12-25. Every figure comes from the extracted netlist. The TC bench drives the string with a 10 uA test current, since the resistor alone has no supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - ``tc_end``, end-point TC from -40 to 125 C
     - at most 100 ppm/C
     - 16.488 ppm/C
     - ff_hot
   * - ``tc_end_stretch``, the same as a stretch goal
     - at most 30 ppm/C
     - 16.488 ppm/C
     - ff_hot
   * - ``r_value``, resistance error against the target at 27 C
     - at most 1 %
     - 0.1885 %
     - tt, the only corner of the row

The P-TC and N-TC resistors
---------------------------

carts_rptc and carts_rntc are strings of rppd units sized for a signed TC, with the same ports as carts_rzt. ``make views`` sizes each again from its target like carts_rzt and builds it from its pinned design file, and sign-off judges both in ``signoff/carts_var.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Target
     - Pinned design
   * - carts_rptc
     - bias of the RFID rectifier
     - 50 kOhm at +100 ppm/C
     - 26 units of W 0.5 um and L 3.515 um in series
   * - carts_rntc
     - timing resistor of the relaxation oscillator
     - 20 kOhm at -100 ppm/C
     - 36 units of W 0.505 um and L 0.83 um in series

A unit longer than the BR carries more of the body, whose TC is positive, and a shorter one more of the ends, whose TC is negative. The sizer takes the unit length whose end-point TC is the target at typical and then reaches the value with the count and the width trim as for a zero TC. The benches ``tc_rptc``, ``value_rptc``, ``tc_rntc`` and ``value_rntc`` drive each string with a 10 uA test current, and ``vamodel_rptc`` and ``vamodel_rntc`` compare each cell with its Verilog-A model, ``model/carts_rptc.va`` and ``model/carts_rntc.va``. The table below is read from ``build/signoff/carts_var/spec/table.md`` of the sign-off run of ``.ci/run`` on a clean clone of commit 73c1f4b. Every figure comes from the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figures
     - State
   * - ``rptc_tc``, signed end-point TC at tt
     - 95 to 105 ppm/C
     - +100.04 ppm/C
     - met
   * - ``rptc_tc_corners``, the same at every res corner
     - 85 to 115 ppm/C
     - +91.6 (bcs) to +107.0 (wcs) ppm/C
     - met
   * - ``rptc_tc_stretch``
     - 90 to 110 ppm/C
     - +91.6 to +107.0 ppm/C
     - met (stretch)
   * - ``rptc_value``, error against 50 kOhm at 27 C
     - at most 1 %
     - 0.098 %
     - met
   * - ``rntc_tc``, signed end-point TC at tt
     - -105 to -95 ppm/C
     - -99.90 ppm/C
     - met
   * - ``rntc_tc_corners``, the same at every res corner
     - -130 to -70 ppm/C
     - -122.8 (bcs) to -80.2 (wcs) ppm/C
     - met
   * - ``rntc_tc_stretch``
     - -110 to -90 ppm/C
     - -122.8 to -80.2 ppm/C
     - missed (stretch)
   * - ``rntc_value``, error against 20 kOhm at 27 C
     - at most 1 %
     - 0.084 %
     - met

The Verilog-A models keep within 0.26 % of each cell's value over temperature and 0.25 % of its TC, and their -3 dB frequencies lie 6.5 % below the cells', against the 10 % of the rows ``rptc_model_*`` and ``rntc_model_*``.

The N-TC stretch row is left unmet. The res corners move the sheet resistance and leave the ends, so the body's share of the string, and with it the TC, moves at bcs and wcs. The short unit of carts_rntc is mostly ends, and its TC spreads over 42.6 ppm/C between the two corners, where the stretch row allows 20. No unit length of one type alone brings that spread within the row, as the section Centring the TC over the res corners shows.

TC chart
~~~~~~~~

The chart shows R(T) / R(27 C) of each signed-off resistor from -40 to 125 C, with one panel for each cell and one line for each res corner, typ, bcs and wcs. The legend gives the end-point TC of each corner, which is the slope of the normalised curve between its two end points. The curves come from the same extracted netlists, deck and runner as the table of the example cells, so the legend gives the same TCs for the cells of that table. The strings of rsil and of rhigh keep their TC at every corner, and their three lines lie on top of each other.

.. image:: tc_chart.png

``make tc-chart`` extracts the netlists of carts_nested, carts_composite, carts_rsil and carts_rhigh as ``make corner-tc`` does, and then draws every signed-off resistor into ``doc/tc_chart.png``. The netlists of carts_rzt, carts_rptc and carts_rntc come from ``make views``. The drawing step alone is the following command.

.. code-block:: text

   python -m scripts.tc_chart [--out doc/tc_chart.png] [--folder build/tc_chart] [--workers 2] CELL...

The script reads each cell's netlist from ``build/extracted/CELL.spice`` and runs two ngspice runs side by side unless ``--workers`` says otherwise, each in a folder of its own under ``--folder``. It prints the TCs that it draws. A missing netlist, or one that ngspice cannot run, stops the script with a one-line error and exit status 2, and no picture is written. The picture has a fixed size and resolution, is drawn in matplotlib's default style with the Agg backend and leaves out the PNG field that names the matplotlib version, so the same netlists give the same file.

The picture in ``doc/`` was drawn by ``make tc-chart`` on commit 73c1f4b.

Centring the TC over the res corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizer sets the unit length so that the TC at typical is the target. The res corners then move the TC to either side, and the middle of the bcs and wcs figures need not lie on the target. The study keeps the type, width and tree of the pinned design and searches for the unit length on the kit's 5 nm grid at which the mean of the bcs and wcs end-point TCs comes nearest the target. The table compares that centred length with the pinned one. The value is that of the whole tree at typical and 27 C, and its error is taken against the design's target.

.. list-table::
   :header-rows: 1

   * - Cell
     - Length
     - L (um)
     - R at 27 C, typ (ohm)
     - Value error (%)
     - TC typ (ppm/C)
     - TC bcs (ppm/C)
     - TC wcs (ppm/C)
     - Spread (ppm/C)
     - Typical row
     - Stretch row
   * - carts_rptc
     - pinned
     - 3.515
     - 50049.1
     - +0.10
     - +100.0
     - +91.6
     - +107.0
     - 15.4
     - met
     - met
   * - carts_rptc
     - centred
     - 3.545
     - 50445.2
     - +0.89
     - +100.7
     - +92.3
     - +107.6
     - 15.3
     - met
     - met
   * - carts_rntc
     - pinned
     - 0.830
     - 20016.8
     - +0.08
     - -99.9
     - -122.8
     - -80.2
     - 42.6
     - met
     - missed
   * - carts_rntc
     - centred
     - 0.835
     - 20107.4
     - +0.54
     - -98.6
     - -121.5
     - -79.0
     - 42.5
     - met
     - missed

The spread is the TC at wcs less the TC at bcs. The typical row holds the TC at typ within 5 ppm/C of the target, and the stretch row holds it within 10 ppm/C at every res corner, as the locked specification gives them.

Centring moves the unit of carts_rptc by 30 nm and that of carts_rntc by 5 nm, and the spread stays where it was. The target TC fixes the share of the ends in the unit, and that share sets how far the corners move the TC, so a length that keeps the TC near its target keeps the spread as well. The best spread that the length reaches is thus 15.3 ppm/C for carts_rptc, which meets its stretch row, and 42.5 ppm/C for carts_rntc, more than twice the 20 ppm/C that its stretch row allows. The N-TC stretch row is left unmet. A series string at either centred length would still take 26 and 36 units, the counts nearest the targets, and would read the values in the table.

The study is run by hand and is no part of ``make test``.

.. code-block:: text

   python -m scripts.centre_tc [--limits signoff/carts_var.limits.toml] [--folder build/centre_tc] carts_rptc carts_rntc

The script reads each design from ``designs/CELL.toml`` and refuses one of more than one type or unit size. It writes the string at each length as ``carts build`` writes its netlist, without extraction, and simulates it with the kit's res corner libraries in the deck of the table of the example cells, two ngspice runs at a time. The bcs and wcs figures of a length are simulated once and kept. The search bisects the grid between half and twice the pinned length, within the kit's least and largest unit length, and ends on the nearer of the two last steps. A range in which the middle TC does not cross the target stops the script with a one-line error and exit status 2, and so does a locked file without one typical and one stretch TC row for the cell. The figures above are those of a run on commit 73c1f4b.

Normal use
----------

``make`` characterises rppd from the kit's models, sizes each design in ``designs/`` again from its target into ``build/designs/``, and builds the netlist, CDL, xschem symbol and GDS of the pinned design files. A new resistor is made in three steps.

.. code-block:: sh

   carts characterise rppd
   carts size --type rppd --r 15000 --tc 0 --name r15k
   carts build build/designs/r15k.toml

``carts size`` prints the balance factor, the BR length, the count N, the chosen width and tree, and the predicted value and TC, and writes a design file that pins the type, unit size and tree. ``carts build`` reads a design file and never sizes again, so a rebuild draws the same tree.

Commands
--------

Only the options in square brackets may be left out. ``carts size`` needs ``--type`` and ``--r``, or ``--like`` in their place.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``carts characterise TYPE [--corner typ|bcs|wcs]``
     - a table of the fitted sheet and end resistance, their TCs and TC2s, the width offset, the worst fit point, and the BR where one exists, written to ``build/characterise/TYPE_CORNER.json``
   * - ``carts size --type TYPE --r OHM [--tc PPM] [--w UM] [--mode restricted|free] [--units N] [--name NAME] [--out FILE] [--fit FILE] [--root FOLDER]``
     - a design file, ``build/designs/NAME.toml`` unless ``--out`` names another, which for rsil and rhigh holds an rsil/rhigh composite
   * - ``carts size --like DESIGN.toml``
     - the same, with the name, type and target of a design file
   * - ``carts residual FRACTION [--units N] [--mode restricted|free] [--tolerance BR]``
     - a table of the nearest residual values to a fraction of one BR, with a row for each unit count that comes nearer
   * - ``carts build DESIGN.toml [--build FOLDER] [--no-gds]``
     - ``NAME.spice`` and ``NAME.cdl`` in ``build/spice/``, ``NAME.sym`` in ``build/xschem/`` and ``NAME.gds`` in ``build/gds/``

The types are rppd, rsil and rhigh. Characterisation sweeps each type over six lengths from the kit's minimum to 40 times it, four widths from the minimum to 10 times it (0.5 to 5 um on rppd), and from -40 to 125 C in 5 C steps, in one ngspice deck for each type and corner. It fits seven parameters, the sheet resistance, the end resistance, the body's TC and TC2, the ends' TC and TC2 and the body width offset, and refuses a fit whose worst point is more than 0.5 % off. ``--fit`` takes such a characterisation file in place of a new run. Without it, ``carts size`` reuses the fit in ``build/characterise/``, or in the folder that ``--root`` names, when that fit names the same kit, type and corner, and characterises once otherwise. A stored fit that names another kit, type or corner, or cannot be read, stops the run with a one-line error and is left in place. Each characterisation simulates in a run folder of its own and writes its fit under a temporary name, so several sizes started at once do not clash.

``--w`` fixes the unit width and leaves only the residual to reach the value. ``--tc`` takes a positive or negative end-point TC, which changes only the unit length. It must lie between the body's and the ends' own TCs.

Design files
~~~~~~~~~~~~

A design file is a TOML file that pins a resistor's units and tree. A design of one unit size, such as ``designs/carts_rzt.toml``, gives all its keys at the top level.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - cell name, in ASCII letters, digits and underscores
   * - ``kit``
     - process kit, ``ihp-sg13g2``
   * - ``target_r_ohm``, ``target_tc_ppm``
     - the targets that the design was sized for
   * - ``type``
     - rppd, rsil or rhigh
   * - ``w_um``, ``l_um``
     - the unit's drawn width and length, on the kit's 5 nm grid
   * - ``tree``
     - the units' tree, ``u`` for one unit, ``s(...)`` for a series string, ``p(...)`` for a parallel group, and ``N*u`` for N units in a row

A design of units of more than one type or size keeps ``name``, ``kit`` and the two targets at the top level and gives each part as a ``[[part]]`` table with ``type``, ``w_um``, ``l_um`` and ``tree``. The parts stand in series from A to B in the order of the file, so the composite of the section Types without a balanced unit reads as follows.

.. code-block:: toml

   name = "carts_composite"
   kit = "ihp-sg13g2"
   target_r_ohm = 10000.0
   target_tc_ppm = 0

   [[part]]
   type = "rsil"
   w_um = 0.500
   l_um = 76.200
   tree = "s(4*u)"

   [[part]]
   type = "rhigh"
   w_um = 0.500
   l_um = 1.695
   tree = "u"

A unit below the type's minimum, above the kit's largest or off the 5 nm grid, a tree of more than 2000 units or with a count of zero, an unknown type or kit, a cell name outside ASCII letters, digits and underscores, and a single ``[[part]]`` table are each refused with a one-line error that names the file and the field. The minimum unit is 0.5 by 0.5 um for rppd and rsil and 0.5 by 0.96 um for rhigh.

Views of a resistor
-------------------

Besides the netlist, CDL, xschem symbol and GDS that ``carts build`` writes, ``make views`` writes two views of carts_rzt from its layout, a LEF abstract for placing it and a Verilog-A model for simulating it without its units. The block cgm_bias gets a LEF abstract too.

.. list-table::
   :header-rows: 1

   * - View
     - Built file
     - Committed copy
     - Written by
   * - LEF abstract of carts_rzt
     - ``build/lef/carts_rzt.lef``
     - ``lef/carts_rzt.lef``
     - ``python -m carts.lef GDS CELL OUTPUT [--input PORT] [--output PORT]``
   * - LEF abstract of cgm_bias
     - ``build/lef/cgm_bias.lef``
     - ``lef/cgm_bias.lef``
     - the same, with ``--input IN --output OUT``
   * - Verilog-A model of carts_rzt
     - ``build/va/carts_rzt.va``
     - ``model/carts_rzt.va``
     - ``python -m carts.vamodel EXTRACTED_NETLIST CELL OUTPUT``
   * - compiled model
     - ``build/va/carts_rzt.osdi``
     - none
     - ``openvaf build/va/carts_rzt.va -o build/va/carts_rzt.osdi``

``make refresh-views`` copies the LEF files and the model to their committed places, and sign-off holds each committed copy equal to the one just built.

Layout of a tree
~~~~~~~~~~~~~~~~

``carts build`` draws any series/parallel tree of rppd, rsil or rhigh units. Each unit is an instance of the kit's SG13_dev PCell of its type, and the spacings that the array keeps are read from the kit's ``sg13g2_tech.json`` by rule name. The units stand in one row at one pitch, the width plus twice Sal.c plus Sal.b, with a dummy unit at each end whose heads are tied to the guard ring, so that every unit sees the same neighbours. The row follows the tree from A to B. A series string turns at each of its parts, so that neighbouring parts share a net on the same side of the row, and the parts of a parallel group keep the group's orientation. Heads of one net that stand side by side on one side of the row are joined by a Metal1 strap over them.

Where a net has heads apart from each other on one side, or heads on both sides, it gets a Metal2 track on that side, above the top heads or below the bottom heads. A Metal1 stub runs from the first head of each group of heads to the track, with one Via1 cut. A net with heads on both sides gets a Metal3 feedthrough in the gap between two units that lies nearest the middle of its heads, with a Via2 cut on the track at each end. Tracks of one side share a level where their spans keep half a unit pitch apart. Tracks, stubs and feedthroughs are 0.3 um wide and enclose each cut by 55 nm on every side, and the tracks stand 0.6 um apart. The guard ring closes round the units and the tracks. A string of parallel groups, such as carts_rzt, needs no track.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - unit heads, straps between neighbouring heads, stubs to the tracks, ties of the dummies to the ring
   * - Metal2
     - tracks of the nets that the straps leave apart
   * - Metal3
     - feedthroughs of the nets with heads on both sides

The netlist, the CDL and the GDS take the units and their nets from the same walk of the tree, so that they describe the same tree. ``tests/test_tree_layout.py`` draws every distinct tree of one to four units that the brute force enumerates, 31 trees, and runs the kit's KLayout LVS deck on each against its CDL. Each must match. A tree drawn with one head on a wrong net must fail the same deck. On a clean clone of commit 37547b9, pinned to two cores with ``taskset -c 0,1``, the test took 87 s with two workers.

``python -m scripts.tree_lvs 5 --workers 3`` drew the 90 distinct trees of five units on commit 37547b9 and found all 90 to match, in 138 s. ``python -m scripts.size_and_build --workers 4`` sized 50 targets spaced evenly on a log scale from 600 ohm to 200 kOhm in both search modes, with a fixed unit width of 0.5 um and with the width trim, and built every view of each design file. All 200 design files built, in 162 s on the same commit. Both scripts are run by hand, outside CI.

The nested residual that ``carts size --type rppd --r 1234 --mode free --w 0.5`` writes is pinned as ``designs/carts_nested.toml``, with the tree ``s(u, p(2*u, s(2*u, p(u, s(2*u)))))``. Its net B has two groups of heads below the row and one above, so it takes a track on each side and a feedthrough. ``signoff/carts_var.toml`` lists it with ``parasitics = "c"``, and ``make test`` runs that configuration whole, where it passes drc, lvs and pex. The configuration also holds the locked rows of the resistor variants carts_rptc and carts_rntc, which stand in ``signoff/pending`` until those cells are built, so its verdict is ``SIGNOFF OPEN``.

A design of several parts is drawn as one row of arrays inside one guard ring, one array for each run of neighbouring units of one type and size, each with a dummy of its own type at both ends. The composite carts_composite is thus an array of four rsil units and one of a single rhigh unit, with four dummies in all. The row keeps the same pitch rule from part to part, and the straps and tracks join the parts as they join the units of one part. The CDL's first lines give the number of dummies.

A design that the layout cannot draw, such as a unit off the kit's grid, stops ``carts build`` with a one-line error that names the design file, and no view is written.

Example cells of each type
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/carts_var.toml`` lists three more cells with ``parasitics = "c"``, pinned in ``designs/``, and ``make test`` runs them through signoff's drc, lvs and pex and through the kit's KLayout LVS deck. The sizer offers only the composite for rsil and rhigh, so the rsil string and the rhigh tree are written by hand from the typed description.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Tree
   * - carts_rsil
     - 8 rsil units of W 0.5 um and L 5 um
     - ``s(8*u)``
   * - carts_rhigh
     - 6 rhigh units of W 0.5 um and L 2 um
     - ``s(3*u, p(u, s(2*u)))``
   * - carts_composite
     - 4 rsil units of W 0.5 um and L 76.2 um and one rhigh unit of W 0.5 um and L 1.695 um
     - ``s(4*u)`` then ``u``

The table gives the value and end-point TC of each example cell at the three res corners, from its netlist extracted by ``signoff extract signoff/carts_var.toml CELL``, simulated by ``python -m scripts.corner_tc CELL``, the project's runner with a 1 uA test current from -40 to 125 C. Every cell is extracted with ``parasitics = "c"``, carts_rzt by ``make views`` from ``signoff/cgm_bias.toml`` and the others from ``signoff/carts_var.toml``. The run was ``make corner-tc`` on commit a492d78.

.. list-table::
   :header-rows: 1

   * - Cell
     - R at 27 C, typ (ohm)
     - TC typ (ppm/C)
     - TC bcs (ppm/C)
     - TC wcs (ppm/C)
   * - carts_rzt
     - 10377.6
     - +0.2
     - -16.5
     - +14.3
   * - carts_nested
     - 1234.5
     - -0.1
     - -16.8
     - +14.0
   * - carts_rsil
     - 682.5
     - +3109.3
     - +3109.3
     - +3109.3
   * - carts_rhigh
     - 24919.7
     - -2234.9
     - -2234.9
     - -2234.9
   * - carts_composite
     - 9983.7
     - -0.0
     - +159.3
     - -107.3

The res corners scale the body and the ends of rsil and of rhigh together, so a string of one of those types keeps its TC at every corner. The composite holds 0 ppm/C only at typical. At bcs its rsil part falls and its rhigh part rises against each other, and the TC moves to +159.3 ppm/C, and at wcs it moves to -107.3 ppm/C, a spread of 266.7 ppm/C. The rppd strings move by about 31 ppm/C over the same corners, because the corners move the sheet resistance and leave the ends.

Xschem symbol
~~~~~~~~~~~~~

``carts build`` writes an xschem symbol of each design to ``build/xschem/NAME.sym``, under the same build folder as the netlist, from the template ``carts/templates/resistor.sym.j2``. It draws a resistor with one pin for each port of the generated ``.subckt`` line, in the same order. ``make refresh-views`` copies the symbol of carts_rzt to ``cells/carts_rzt.sym``, and sign-off holds that copy equal to the one just built.

.. list-table::
   :header-rows: 1

   * - Pin
     - Place on the symbol
   * - A
     - top end of the resistor
   * - B
     - bottom end of the resistor
   * - SUB
     - left side

Beside the drawing the symbol shows the cell's name, the instance name, the target value and TC of the design file, and the number of units in its tree. These texts are fixed when the symbol is written. The symbol is of type subcircuit with the format ``@name @pinlist @symname`` and the instance name x1, so an instance with its ends on nets a and b and its substrate on sub netlists as ``x1 a b sub carts_rzt``. xschem keeps the free text of a symbol's version block when it saves the file, so the line that names the generator and the template stands there.

The symbol also sets ``spice_primitive=true``, so that xschem writes the call alone and never the body of the cell. Without it xschem looks for a schematic of the cell, finds none, and writes an empty ``.subckt`` of that name, which would shadow the generated netlist. The deck that simulates a schematic with the symbol includes the generated netlist ``build/spice/NAME.spice`` for the body, together with the kit's models.

To place the symbol in a schematic of the kit, start xschem with an rcfile that sources the kit's own and then puts the symbol's folder first in the library path.

.. code-block:: tcl

   source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
   set XSCHEM_LIBRARY_PATH /path/to/carts/build/xschem:$XSCHEM_LIBRARY_PATH

The symbol is then placed as ``carts_rzt.sym``. xschem takes the first symbol of a name that it finds on its library path, so the symbol's folder must come before every other library. Further down the path a symbol of the same name from another library is placed in its stead, with its own pins and format. A symbol that is not found at all leaves the line ``IS MISSING`` in the netlist in place of the call, and xschem exits with status 10. The kit's rcfile reads the kit's name from the environment variable ``PDK`` when it is set, so ``PDK`` must then be ``ihp-sg13g2``.

``xschem -n -s -q -x -r -o FOLDER --rcfile RCFILE top.sch`` netlists a schematic without a display into ``FOLDER/top.spice``. xschem creates ``.xschem`` in the home folder at start, so ``HOME`` must name a folder that exists and can be written.

``tests/test_symbol.py`` builds the symbol of carts_rzt and places it in ``tests/cases/xschem/top.sch``, with its pins on the nets net_a, net_b and net_sub. It netlists that schematic with an rcfile that puts the built symbol's folder first, and requires the call ``x1 net_a net_b net_sub carts_rzt``, no ``.subckt carts_rzt`` line, and the built file as the symbol that xschem placed. A missing xschem fails the test.

LEF abstract
~~~~~~~~~~~~

The LEF writer reads the GDS with the klayout module. The macro is of class BLOCK, and its SIZE is the bounding box of every drawn layer. The shapes keep the GDS cell's coordinates and ORIGIN moves the lower-left corner to 0 0, so the macro is placed at the same origin as the GDS cell. Each port label in the top cell gives a pin with the merged shapes of its own metal that the label touches. VDD is a power pin, VSS and SUB are ground pins, and every other pin is a signal. A pin is INOUT unless ``--input`` or ``--output`` names it. A port labelled on two nets, or two ports labelled on one net, stop the writer with a one-line error, and the earlier LEF file stays as it was.

All other metal and every via layer go under OBS. Each layer's remaining metal is rounded out to a 2 um grid and closed over gaps up to 4 um, so that the block's dense wiring takes a few rectangles, and the added area stays 0.6 um from the pins on the same and the adjacent metal layers. The drawn metal itself is always covered. carts_rzt has its three pins on Metal1. cgm_bias has IN, OUT and VSS on Metal4 and VDD on Metal2.

Verilog-A model
~~~~~~~~~~~~~~~

The model is a pi network after "The influence of geometry and temperature on the parameters of integrated resistors" (section 2). Two halves of R(T) = R(T0) [1 + TC1 (T - T0)] with T0 = 27 C run from A through an inner node to B, and C/4, C/2 and C/4 go from A, the inner node and B to SUB. Each half carries its thermal noise.

``python -m carts.vamodel`` takes its three values from the netlist that ``signoff extract`` wrote for the cell, simulated at the typical corner with the project's runner and the sign-off configuration's options. R(T0) and TC1 are the straight line through the netlist's resistance at -40 and 125 C. C is the netlist's whole capacitance to SUB, measured at 1 kHz with A and B tied together, which holds the units' own capacitance from the kit's model and Magic's wiring capacitance. It is never fitted to the -3 dB frequency. Magic also gives each unit's body a node of its own, which floats in the netlist and couples to the string through about 16 aF, so those capacitors count only through that coupling. The model's first lines name the netlist and the part of C that is wiring.

To use the model in ngspice, load the compiled file and give the module a model name.

.. code-block:: spice

   .control
   pre_osdi build/va/carts_rzt.osdi
   .endc
   .model carts_rzt_va carts_rzt
   NR1 a b 0 carts_rzt_va

The line ``osdi build/va/carts_rzt.osdi`` in ``.spiceinit`` does the same, and sign-off loads it from ``[spice] osdi`` in ``signoff/cgm_bias.toml``. A writer run on a missing or garbled netlist gives a one-line error and exit status 2, and leaves an earlier model in place. A model that OpenVAF cannot compile stops ``make views``.

The pi network puts the -3 dB point with the far end open at 2.28 / (2 pi R C), where a distributed line has it at 2.43 / (2 pi R C), so the model lies about 6 % below a netlist whose capacitance is spread along its length. The bench ``vamodel`` compares the model with the extracted cell, and its figures are in the datasheet of cgm_bias.

The bench post scripts
----------------------

signoff runs ``benches/tc_post.py`` after each run of the TC bench, ``benches/value_post.py`` after each run of the value bench and ``benches/vamodel_post.py`` after each run of the model bench, in the project's root, with ``SIGNOFF_DIR`` naming the run folder. The value script takes the design file as its one argument, so each design's bench names its own target. Each prints a line ``name = number`` for each figure and exits with status 1 and one line on standard error when a file is missing, garbled, cut short or not finite.

The model script reads the cell's and the model's resistance from -40 to 125 C and their -3 dB frequencies. ``r_err_pct`` is the greatest difference of the model from the cell over the sweep, with ``r_err_temp_c`` its temperature, the first one where two are equal. ``tc_err_pct`` is the difference of the two end-point TCs over the cell's, each taken against its own value at 27 C, and ``f3db_err_pct`` the difference of the two frequencies over the cell's.

The block cgm_bias
------------------

The constant-gm bias block cgm_bias instances carts_rzt as its emitter resistor. Its design, layout, benches, results and study are in its datasheet, ``doc/cgm_bias.rst``. ``make views`` writes its schematic ``build/spice/cgm_bias.spice`` and its CDL ``build/spice/cgm_bias.cdl`` with ``blocks/cgm_bias/schematic.py`` and draws its layout ``build/gds/cgm_bias.gds`` with the KLayout Python script ``blocks/cgm_bias/layout.py``, run by ``python -m carts.layout``. The script reads its instance counts, device sizes and npn13G2 terminal nets from ``blocks/cgm_bias/schematic.py``, and the carts_rzt array from the design file that ``carts build`` wrote, which it draws with the same code as the cell alone. It reads each kit rule that it keeps by name, from the kit's ``sg13g2_tech.json`` and, for the wide-metal rule, from the rule table of the kit's KLayout DRC deck. Its other spaces are its own choices, which the datasheet lists. ``signoff extract`` then writes the extracted netlist ``build/extracted/cgm_bias.spice``, and ``python -m blocks.cgm_bias.bench typical`` writes the typical gm of the Monte Carlo bench on that netlist into ``build/typical.inc``. ``make refresh-views`` copies the schematic and the typical gm to ``cells/cgm_bias.spice`` and ``blocks/cgm_bias/cgm_bias.typical.inc``.

``python -m blocks.cgm_bias.schematic SPICE [CDL CARTS_RZT_CDL]`` writes the schematic, and with the last two arguments also the CDL, which takes the subcircuit carts_rzt from the CDL that ``carts build`` wrote. The CDL holds the schematic's instances and nets in the form that the kit's KLayout LVS deck reads. Its npn13G2 lines name the PCell's drawn emitter of 0.07 by 0.9 um, which the deck measures, and its rppd lines leave out ps, which the deck measures only on a bent resistor. The layout's dummy devices have no line, because the deck drops a device whose terminals share one net. A missing or garbled carts_rzt CDL gives a one-line error and exit status 2, and then neither file is written.

The block's study runs outside CI. ``python -m blocks.cgm_bias.crossings [--workers N] [--only crossings|slow_ramp]`` runs the op and startup benches at the 80 crossings of the specification's ranges and the start-up with a 100 us ramp at each corner at -40 C, with the project's own ngspice runner and N runs side by side (4 unless given). It writes ``doc/crossings.csv`` and ``doc/slow_ramp.csv``.

The kit's KLayout LVS
---------------------

``make lvs-klayout`` runs the kit's KLayout LVS deck with ``python -m carts.lvs_klayout GDS CDL CELL`` on carts_rzt and on cgm_bias, each against its CDL in ``build/spice/``, and writes each result to ``build/checks/lvs_klayout_CELL.json``. A match gives exit status 0 and a mismatch exit status 1, each with one line that names the unmatched pins, nets and devices. A run that gives no result, because a tool, a file or a readable lvsdb is missing, gives exit status 2 and is written as a mismatch, and it fails the target.

A mismatch does not stop the target. ``make pending`` judges it, and fails when the cell's row ``carts:lvs-klayout:CELL`` is gone from ``signoff/pending``, so a cell whose row still stands does not stop ``make test`` before the sign-off run.

Layout checks
-------------

``make check-layout`` runs the project's own checks of the built layouts, which signoff does not make, on every GDS that ``make views`` builds, and writes each result to ``build/checks/``. It reads the built files and never rebuilds one, so a damaged GDS is judged as it stands.

The guard-ring check, ``python -m carts.checks.guard_ring GDS ... --out FILE``, reads the layers through the hierarchy, since every resistor body sits in a PCell subcell. It judges the bodies of rppd, rsil and rhigh, each derived as the kit's KLayout LVS deck derives it. Each starts from PolyRes inside EXTBlock that touches GatPoly and lies outside Activ and the deck's other exclusion layers. An rppd body lies under pSD and SalBlock and outside nSD, an rhigh body lies under pSD, nSD and SalBlock, and an rsil body lies under RES and outside pSD, nSD and SalBlock. A body is guarded when it lies in the hole of a closed ptap ring, Activ and pSD outside NWell, without touching it, and the Metal1 over that ring closes round the body and is joined to the ring's Activ by contacts on each of its four sides. For every cell whose hierarchy holds resistor devices the check prints the bodies of each type that the cell holds, the rings it judged and the shapes it read on each layer, and its JSON result records the devices and bodies of each type. A body outside every guarding ring gives a line that names its type and ends in ``not enclosed by a guard ring`` with the reason in brackets, and exit status 1. A cell whose devices of one type yield fewer bodies of that type than devices also fails. A missing, empty or unreadable file and a file with no rppd, rsil or rhigh device give a one-line error and exit status 2. Where a ring's pSD reaches over an rsil body, the deck no longer counts that part as rsil, and neither does the check.

The LU.b check, ``python -m carts.checks.lu_b GDS ... --out FILE``, measures the kit's rule that every part of N+ Activ outside NWell lies within 20 um of a substrate tie. N+ Activ is Activ without pSD and outside the nSD block, NWell and the PWell block, as the kit's DRC deck derives it, and a tie is a region of P+ Activ outside NWell that holds a contact under Metal1. The check reads each top cell through the hierarchy and finds, for every N+ region, the point farthest from its nearest tie, with the Euclidean distance and to within 1 nm. It prints the greatest distance of the layout, its place and the cell whose Activ holds it, the nearest tie, and the margin to the limit, which it reads from the kit's DRC rule table. Each region beyond the limit gives a line that ends in ``beyond 20 um``, and exit status 1.

This is stricter than the kit's DRC deck, which takes a ptap without a contact and flags an N+ region only when no part of it lies inside the ptap grown in 40 octagonal steps of 0.5 um. The grown ptap reaches 20 um along the axes and about 21.65 um off them at 22.5 degrees, so an N+ square that lies wholly 20.3 to 20.7 um from a tie's corner at that angle passes the deck and fails this check at 20.693 um. A stripe from 5 to 25 um beside a tie passes the deck and fails this check at 25 um. A top cell whose hierarchy holds nMOS or npn devices but yields no N+ Activ fails, and so does a cell with N+ Activ but no tie, or with N+ Activ that is not Manhattan, which the check does not measure. A layer that a cell lacks is printed as having no shapes.

The wide-metal spacing check, ``python -m carts.checks.wide_metal_spacing GDS ... --out FILE``, measures the space beside wide lines on each metal, with the rules' space, width and run read from the kit's DRC rule table.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Space
     - Beside lines wider than
     - Over a parallel run above
   * - M1.e
     - Metal1
     - 0.22 um
     - 0.3 um
     - 1 um
   * - M1.f
     - Metal1
     - 0.6 um
     - 10 um
     - 10 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.24 um
     - 0.39 um
     - 1 um
   * - Mn.f
     - Metal2 to Metal5
     - 0.6 um
     - 10 um
     - 10 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 5 um
     - 50 um

A line is wide where it survives an opening by the rule's width, as in the kit's deck. The check takes every edge that bounds a wide part and measures its space to every facing edge of the same layer, whether the other line is wide or narrow, over a parallel run measured on the wide part alone. For each layer and rule it prints the least space up to five times the rule's space, with its margin and its place at the middle of the run over which the two edges face each other, and each space below the rule gives a line that ends in the rule's space, and exit status 1. The kit's deck writes these rules as a separation between a layer and its own wide part, which leaves out a pair of two wide lines, so this check is the one that measures that case. A top cell whose hierarchy holds devices but yields no Metal1 fails. Both checks give a one-line error and exit status 2 for a missing or unreadable file or a kit whose rule table cannot be read.

``scripts/compare_drc_deck.py`` compares both checks with the kit's DRC deck on a copy of the built carts_rzt with eight planted cases, and writes what each printed to ``doc/drc_deck_comparison.txt``. It is run by hand, outside CI.

Residual search
---------------

The residual search is a dynamic program over unit counts with exact fractions. It holds every value reachable with exactly k units, built as series or parallel of two reachable sets whose counts add up to k, and keeps the least count of each value.

.. list-table::
   :header-rows: 1

   * - Mode
     - Trees kept
     - Unit limit
   * - restricted
     - every part below one BR, as in Table 2 of the paper
     - 22
   * - free
     - every series/parallel tree
     - 12

A larger unit count is refused with a one-line error. The restricted mode first reaches the interval from 0.40 to 0.45 BR with 7 units, at 3/7 = 0.4286 BR, which Table 2 of the paper prints truncated as 0.42. The free mode reaches 0.40 BR with 4 units. A brute-force enumeration of every series/parallel tree of up to 8 units gives the same least count for every value in both modes. The times of both are in ``doc/residual_benchmark.txt``.


Types without a balanced unit
-----------------------------

The body and ends of rsil both rise with temperature and those of rhigh both fall, so neither has a BR. ``carts size`` on such a type says so and offers an rsil/rhigh composite instead, a series pair whose resistances make the weighted TC zero at the typical corner. It simulates the composite at the corners typ, bcs and wcs, prints its value and TC at each, and writes its design file of two parts, an rsil string and an rhigh string, which ``carts build`` draws as two arrays in one ring. The two types do not track over the resistor corners, so the composite's TC drifts.

Where the rhigh part would need a unit below its minimum length of 0.96 um, the composite cannot be drawn, and ``carts size`` writes no file. It gives a one-line error and exit status 2, with the length that the part would need, the nearest larger target that can be drawn at the same width and the nearest width at which the target can be drawn. At 5 kOhm and W 0.5 um the rhigh part would need 0.800 um. Below about 200 ohm the part is smaller than the resistance of its two ends alone, and the error says that it would need a negative length.

The table gives a 10 kOhm composite of 4 rsil units of 0.5 by 76.2 um and one rhigh unit of 0.5 by 1.695 um, from the run ``carts size --type rsil --r 10000 --tc 0 --name carts_composite --out designs/carts_composite.toml`` on commit a492d78, which pinned ``designs/carts_composite.toml``. The prediction comes from the fits at typ only.

.. list-table::
   :header-rows: 1

   * - Corner
     - R at 27 C (ohm)
     - Simulated TC (ppm/C)
     - Predicted TC (ppm/C)
   * - typ
     - 9983.7
     - -0.0
     - -0.00
   * - bcs
     - 8037.1
     - +159.3
     - none
   * - wcs
     - 11930.3
     - -107.3
     - none

Acceptance case
---------------

The paper's Table 1 is the acceptance case, fed as a resistor type with no width offset and a 10 nm grid. The paper rounds its BR to 3.65 kOhm and takes its count N from unrounded inputs. The tests assert both the paper's figures and those from unrounded inputs.

.. list-table::
   :header-rows: 1

   * - Figure for 15 kOhm
     - From the paper's rounded BR
     - From unrounded inputs
   * - balance factor
     - 3.15
     - 3.15
   * - count N
     - 4.11
     - 4.12
   * - 5 BRs at W 0.49 um
     - 14.90 kOhm
     - 14.85 kOhm
   * - 4 BRs and 11 in parallel
     - 14.93 kOhm
     - 14.88 kOhm

Errors
------

Bad input, such as an unknown type or kit, a negative value, a garbled number, a residual outside (0, 1) or a unit count past the mode's limit, gets a one-line error and exit status 2. Every file is written to a temporary name and renamed, so none is left half written.
