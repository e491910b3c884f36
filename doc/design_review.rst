Design review findings
======================

The table lists the faults in the design of CARTS, DR1 to DR8 in the resistor tool, DR9 to DR13 in the bias block, DR14 and DR15 in the trimmed reference, DR16 in the resistor variants, and two in the block's benches in its last row, with the test or run in this project that shows that each stays fixed. A finding is built when that guard exists and passes in ``make test``, and open when the part it guards has not landed yet.

.. list-table::
   :header-rows: 1
   :widths: 8 30 42 20

   * - Finding
     - Fault
     - Guard
     - State
   * - DR1
     - Monte Carlo yield is set by the per-instance area mismatch of npn13G2
     - k = 20 separate npn13G2 instances in Q1 and Q3 and 160 in Q2 (``blocks/cgm_bias/schematic.py``), drawn as separate PCells in a common-centroid array (``blocks/cgm_bias/layout.py``), the 300-sample Monte Carlo at 1.08 V and -40 C on the schematic and on the extracted netlist in the block's datasheet, and the row ``mc_startup_gm`` on the extracted netlist, which gates CI
     - built
   * - DR2
     - the characterisation fit had no width offset
     - ``tests/test_characterise.py`` and ``tests/test_usecase_characterise.py``, which fit rppd, rsil and rhigh over widths 0.5 to 5 um at the corners typ, bcs and wcs within 0.5 % with each width offset within 2 nm of the model's, and the kit-form cases that a fit without the offset fails for each type
     - built
   * - DR3
     - the start-up and Monte Carlo benches could not see a reference that never started
     - the fault ``startup_removed`` (``spec:startup``), the post-script tests of ``tests/test_bias_post.py`` with a waveform that never starts, and the mc bench, which judges start-up and gm from its transient and prints ``mc_ok = 0`` for a dead sample
     - built
   * - DR4
     - the rebuilt check compared each file with itself
     - ``tests/test_rebuilt_views.py``, which edits the SPICE template in a copy, rebuilds, and finds the committed netlist unchanged and its ``build/`` twin changed, so the generator writes only under ``build/``, and the ``[[rebuilt]]`` pairs in ``signoff/cgm_bias.toml``, which signoff compares on every run
     - built
   * - DR5
     - the unit-length fault could be absorbed by sizing again
     - the fault ``unit_length_doubled`` (``spec:r_value``) and ``tests/test_cli.py``, which builds the pinned design file and finds its tree
     - built, with the listed miss below
   * - DR6
     - the pending rules contradicted the locked pending list
     - ``make pending``, which checks the project's list against the parts that deliver each row after the kit's KLayout LVS, and ``tests/test_pending.py``, which tests that map in a copy of the project with a stale, a dropped and an unknown row, a failed kit LVS result and a cell whose layout is empty
     - built
   * - DR7
     - the model's capacitance and TC were taken from the wrong netlist
     - ``carts/vamodel.py`` takes R(T0), TC1 and C from the netlist that ``signoff extract`` writes, and C from an AC run with both ends tied, never from the -3 dB point. ``tests/test_vamodel.py`` compares the model's -3 dB frequency and TC with hand values, and its C with the units' and wiring capacitance summed by hand. The rows ``model_r``, ``model_tc`` and ``model_f3db`` judge the model against the extracted netlist
     - built
   * - DR8
     - CI ran sign-off twice, or inside its own faults
     - ``make test`` runs one sign-off and prints the time of each stage, each fault's build remakes only what its patch touches with ``make build``, ``make layout`` or ``make model``, and the README records the time of a whole CI run
     - built
   * - DR9
     - the start-up bench passed a reference that never started
     - the fault ``startup_removed``, caught by ``spec:startup`` on the extracted netlist through its -40 C cases, and the post-script test with an operating point 21 % from the hand value, which prints the transient's length and exits 0
     - built
   * - DR10
     - own layout checks could pass without seeing a device
     - a test case of each own layout check with its violation inside a subcell, and a failure when a cell with devices yields none. For the guard-ring check these are the subcell cases and the cells with rppd devices but no body in ``tests/test_guard_ring.py``, for LU.b the subcell cases and an nMOS cell without Activ in ``tests/test_lu_b.py``, and for the wide-metal spacing the subcell cases and an rppd cell without Metal1 in ``tests/test_wide_metal_spacing.py``
     - built
   * - DR11
     - the LU.b comparison with the kit's deck could not catch the error it was for
     - the three planted cases at 19.5 um, 20.5 um and a stripe from 5 to 25 um in ``tests/test_lu_b.py``, and the comparison with the kit's DRC deck in ``doc/drc_deck_comparison.txt``, written by ``scripts/compare_drc_deck.py``, in which the deck passes the stripe and the script flags it at 25 um
     - built
   * - DR12
     - the crossings row could neither stand with a listed miss nor be dropped when met
     - the pending map of ``carts:corners:crossings`` reads the study's record ``doc/crossings.csv`` and counts the row delivered only when all 80 cases of each bench are there and none misses, tested in both states in a copy in ``tests/test_pending.py``
     - built
   * - DR13
     - the guard-ring fault would be refused by signoff
     - the fault ``guard_ring_missing`` with ``says = "not enclosed by a guard ring"``, and the passing cases of ``tests/test_guard_ring.py``, which assert that the clean output lacks that text
     - built
   * - DR14
     - the trimmed block's start-up row would fail on a block that starts, since one window cannot hold codes 0 and 63
     - the post script ``blocks/cgm_bias/startup_trim_post.py`` judges each code against VT ln 8 / R with R the resistance of that code, and ``tests/test_trim_startup_post.py`` holds a case at code 0 and one at code 63 with their own hand values, one just inside and one just outside the window, and the row ``trim_startup`` whose schematic item gates CI until the layout is drawn
     - built
   * - DR15
     - the trimmed block had no configuration in CI
     - ``signoff/cgm_bias_trim.toml`` run whole by ``make test``, the fault ``trim_bit_stuck`` caught by ``spec:trim_step_min/schematic`` in that run, and the CI time in the README
     - built
   * - DR16
     - the sign fault could not reach the cell that its row simulates, since every cell is built from its pinned design file
     - the fault ``tc_sign_dropped`` in ``signoff/carts_var.toml``, whose build ``make resize-carts_rntc`` sizes carts_rntc again from its target with the patched sizer into its design file and draws it, caught by ``spec:rntc_tc``, and ``tests/test_sign_fault.py``, which shows that this build changes carts_rntc from 36 units of 0.505 by 0.83 um to another tree of longer units and leaves the design file unchanged without the patch
     - built
   * - coupled IN
     - start-up benches left IN open, and the trim bench's supply current left out OUT
     - rows ``startup`` and ``trim_startup`` with IN coupled as the datasheet's Ports table allows, and the supply current hand test of ``tests/test_trim_hand.py``
     - built

Listed misses
-------------

The specification's row ``tc_end`` cannot see the fault ``unit_length_doubled``. A doubled unit keeps the string's end-point TC under the 100 ppm/C limit at every corner, so only the row ``r_value`` catches it. The limit is unchanged. The figures below come from ``signoff sim signoff/cgm_bias.toml tc --schematic --corner CORNER`` at each corner on a copy of the project with the fault's patch applied and the netlist rebuilt, and ``value`` at tt in the same copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - End-point TC of the faulty string (ppm/C)
   * - tt
     - +83.3
   * - ss_cold
     - +91.6
   * - ff_hot
     - +73.4
   * - ff_hot_low
     - +73.4
   * - ss_cold_rlow
     - +73.4
   * - ff_hot_rhigh
     - +91.6

The faulty string measures 19086 ohm at tt, 83.6 % above its target, against the 1 % limit of ``r_value``.

The restricted residual search does not reproduce one interval of Table 2 of "Analysis and design of monolithic resistors with a desired temperature coefficient using contacts". For the interval from 0 to 0.05 BR the paper gives 1/22 BR from 22 units, while 21 units in parallel give 1/21 BR, which also lies below 0.05 BR. The paper's case stands in ``tests/test_residual.py`` as a strict expected failure, beside a test that pins the project's answer of 1/21 BR from 21 units, and the other 19 intervals agree in unit count and printed value.

Rows under the fault emitter_ratio_one
--------------------------------------

With Q2 cut to 20 instances the pair has no Delta Vbe, so the reference cannot reach VT ln 8 / R. The only current left is the start-up's injection into ``base``, which falls as the temperature rises. The figures below come from ``signoff sim signoff/cgm_bias.toml op gm startup mc line`` on the extracted netlist, in a copy of commit 7aff8eb with the fault's patch applied and ``make views`` run, so that the layout is drawn with 20 Q2 instances too. The fault's entry names ``spec:gm_temp``, the row of the figure that the block exists for, and the three other binding rows that the fault fails would catch it as well.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figures under the fault
     - State
   * - ``gm_temp``
     - at most 5 %
     - 96.8 to 136.8 %, gm at 27 C from 52.7 uS (ss_cold_rlow) to 149.3 uS (ff_hot_rhigh)
     - missed at all six corners
   * - ``idd``
     - at most 30 uA
     - 2.68 to 16.94 uA
     - met at all 18 cases
   * - ``startup``
     - at most 20 us
     - 40 us, the transient's length, in 16 of 18 cases, and 1.73 us at tt and 1.75 us at ff_hot_low, both at -40 C, where the injected current lies within 20 % of the hand value
     - missed
   * - ``mc_startup_gm``
     - at least 0.95
     - 0 of 40 samples
     - missed
   * - ``line_reg_stretch``
     - at most 2 %
     - 56.7 to 110.7 %
     - missed (stretch)

Under this fault ``make views`` reports that the reference does not start at tt, 1.08 V and -40 C, and writes a typical gm of 0 into ``build/typical.inc``.


Rows under the fault tc_sign_dropped
------------------------------------

Under the sign fault the sizer gives carts_rntc 11 units of W 0.53 um and L 3.51 um in place of 36 units of W 0.505 um and L 0.83 um. The value stays within its row, since the sizer still reaches 20 kOhm, so only the TC rows, the model rows fitted to the pinned cell and the views compared with their committed copies see the fault. The figures below come from ``signoff run signoff/carts_var.toml --only spec,lvs,rebuilt`` in a copy of the project with the fault's patch applied and ``make resize-carts_rntc`` run, taken from the working tree of commit ef93cd8 with the cells and benches of carts_rptc and carts_rntc added. The model of carts_rntc in that copy is the one fitted to the pinned cell, as in the fault's own run, which remakes nothing else.

.. list-table::
   :header-rows: 1

   * - Row or check
     - Limit
     - Figures under the fault
     - State
   * - ``rntc_tc``
     - -105 to -95 ppm/C at tt
     - +100.03 ppm/C
     - missed
   * - ``rntc_tc_corners``
     - -130 to -70 ppm/C
     - +91.6 to +107.0 ppm/C
     - missed at all three res corners
   * - ``rntc_value``
     - at most 1 %
     - 0.129 %
     - met
   * - ``rntc_model_r``
     - at most 10 %
     - 1.77 %
     - met
   * - ``rntc_model_tc``
     - at most 10 %
     - 199.7 %
     - missed
   * - ``rntc_model_f3db``
     - at most 10 %
     - 54.8 %
     - missed
   * - lvs of carts_rntc
     - match
     - the committed schematic holds W 0.505 um units and the layout W 0.53 um units
     - failed
   * - rebuilt
     - equal
     - the design file, the netlist and the symbol of carts_rntc differ from their committed copies
     - failed
