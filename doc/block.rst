The block rca4
==============

``rca4`` is a combinational 4-bit ripple-carry adder-subtractor with an
increment lane, built only from our cells and taken through Yosys and
OpenROAD on our own platform files. It exists to show that INV_1, INV_4,
BUF_4, TAP, TIE, XX2, HA_1 and FA18 abut, take their ties and power, and
route in a real block, and it is the block that signoff's routed check
judges, which wants every listed row cell in it. Every figure below names
the run that made it, and the runs are listed at the end.

Design
------

Four XX2 cells form ``B ^ SUB``, so that ``SUB`` = 1 inverts the second
operand, and ``SUB`` is also the carry into the first of four rippling FA18
cells. The block therefore gives ``{CO, S} = A + (B ^ {4{SUB}}) + SUB``, which
is A - B in two's complement with ``SUB`` asserted. CO is the carry out, not a
borrow. XN of the four XX2 cells is left open.

``SUB`` goes through one BUF_4 (``sub_buffer``) before it reaches its loads.
The net ``sub_buffered`` behind it carries four XX2 B pins and the first CI,
79.3 fF of pin capacitance for a rising edge at typ and 86.8 fF with the
routed wires (run B31). INV_1, the cell that drives every input in our benches, would
give that net a slow edge, so BUF_4 drives it and the port itself sees only
BUF_4's A pin of 6.7 fF and its wire.

The last carry leaves FA18 through a pass device, so INV_1 (``restore0``)
restores it and INV_4 (``co_driver``) drives the port. The two inversions
keep CO in phase with the carry. INV_1 drives INV_4's A pin of 26.1 fF,
which is inside its own limit, and INV_4 drives the load on the port.

Each sum also leaves FA18 through pass devices, so an INV_1
(``sum_restore0`` to ``sum_restore3``) restores it and a second INV_1
(``sum_driver0`` to ``sum_driver3``) drives the port. FA18's S then carries
one INV_1 A pin of 6.5 fF at typ and its wire, 7.1 to 7.7 fF in all (run B31),
where it would otherwise charge the port's load through its pass devices at
the end of a ripple. The ``add_block`` bench holds the adder's sums, at
FA18's S and at the ports, its carries and CO to the swing limits at typ and
slow in the whole block, over every change of one input that ripples through
all four carries ("Cells", section "The adder in the block").

The increment lane gives ``{INC_CO, INC} = A + 1`` from four HA_1 in a
ripple, each CO into the next stage's B, with the first B tied high. The
Verilog writes that constant as ``1'b1``. Yosys maps it onto the HI output of
one ``tie_hv`` with ``hilomap``, because OpenROAD would turn a literal 1 into
a power net that TritonRoute refuses. LO of the tie is left open. Each
HA_1 drives its S and CO from inverters, and two more INV_1 take the lane's
last carry to ``INC_CO``. The ``inc_carry`` bench holds every carry and sum
of the lane, with the extracted tie in it, to the swing limits at typ and
slow, and ``inc_block`` and ``inc_block_max`` do the same in the whole block,
every port behind an INV_1 and every net with its routed wire, with 10 fF
on every output and with every sum at HA_1 S's max_capacitance ("Cells",
sections "The increment lane bench" and "The increment lane in the
block"). ``make block-wire`` fails when the wire file of those benches and
of ``add_block``,
``benches/rca4_wire.toml``, differs from the route just made.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A[3:0], B[3:0]
     - input
     - operands
   * - SUB
     - input
     - 1 for A - B, 0 for A + B
   * - S[3:0]
     - output
     - sum or difference
   * - CO
     - output
     - carry out of bit 3
   * - INC[3:0]
     - output
     - A + 1
   * - INC_CO
     - output
     - carry out of the increment, 1 for A = 15
   * - VDD, VSS
     - supply
     - Metal4 straps, 3.3 V

The structural Verilog is ``block/rca4/rca4.v``. Its testbench
``block/rca4/rca4_tb.v`` applies all 512 input vectors to it with the cells'
functional models from ``cells/`` and compares each result with the sum
above and the increment with A + 1. ``make block-sim`` runs it with Icarus, and ``make check`` includes it.
It stops with ``$fatal`` and a non-zero exit on any mismatch. With XX2's B
input of bit 2 tied to 0 in a scratch copy of the Verilog, it reported 256 of
512 vectors wrong and exited with 1.

The S1 finding of the second review asks for a bench that fails when
OpenSTA's derated carry delay is below the simulated one. That is
``rca4_sta``, and section "The carry benches" below gives how it and
``rca4_carry`` follow the block.

Flow
----

``make block`` builds the cells (``make all``) and then runs
``block/flow/flow.mk`` with ``DESIGN_CONFIG=block/rca4/config.mk``. Each
result goes to ``build/block/rca4/``.

.. list-table::
   :header-rows: 1

   * - Step
     - Script
     - Result
   * - Netlist
     - ``block/flow/synth.tcl`` (Yosys)
     - ``1_synth.v``
   * - Grid check, floorplan, taps, power grid, placement, filler, routing,
       extraction
     - ``block/flow/pnr.tcl`` with ``block/flow/floorplan_grid.tcl``
       (OpenROAD)
     - ``3_place.odb``, ``6_final.odb``, ``6_final.def``, ``6_final.v``,
       ``6_final.spef``, ``pnr.log``
   * - Limits at typ and slow
     - ``block/flow/limits.tcl`` (OpenSTA in OpenROAD)
     - ``limits_typ.rpt``, ``limits_slow.rpt``, their logs, and
       ``limits_typ.pass`` and ``limits_slow.pass`` when they pass
   * - GDS merge
     - ``block/flow/merge_gds.py`` (KLayout)
     - ``6_final.gds``
   * - Picture
     - ``block/flow/render_png.py`` (KLayout, ``make block-png``)
     - ``doc/rca4.png``

Yosys reads the cells' functional models as blackboxes, checks the
hierarchy, puts every constant on a ``tie_hv`` (``hilomap -singleton``, with
the cell and port from ``TIEHI_CELL_AND_PORT`` and ``TIELO_CELL_AND_PORT`` in
``paths.mk``) and writes the netlist otherwise unchanged, because the block
is written in library cells already. OpenROAD reads the kit's technology LEF,
our site and cell LEFs and the typical Liberty of every cell with a function.
The Liberty is read there only so that every LEF master has a Liberty cell
(OpenROAD warns with ORD-2011 otherwise). No SDC is read, no timing step
runs, and nothing in ``pnr.tcl`` repairs, buffers or resizes, so BUF_4 and
INV_4 stay as the Verilog places them. After routing, OpenRCX extracts the
wires with the kit's rule file (``IHP_rcx_patterns.rules``, named by
``RCX_RULES``) into ``6_final.spef``. The kit gives one rule file, so both
corners use the same parasitics.

The KLayout script reads the DEF with the LEFs and the kit's layer map,
empties every cell abstract, reads the cells' own GDS from ``build/gds/`` in
their place and writes the top cell with everything below it. It stops with
an error if a cell is left empty or placed nowhere.

The platform
~~~~~~~~~~~~

``block/platform/`` is laid out as an OpenROAD-flow-scripts platform folder.
``paths.mk`` gives the views under the variable names that
OpenROAD-flow-scripts uses (``TECH_LEF``, ``SC_LEF``, ``LIB_FILES``,
``GDS_FILES``, ``MAKE_TRACKS``, ``TAPCELL_TCL``, ``PDN_TCL``, ``PLACE_SITE``,
``FILL_CELLS`` and so on), so that the second stage can add a ``config.mk``
once tie, buffer and filler cells exist. The technology LEF is read from
``$PDK_ROOT`` and never copied.

.. list-table::
   :header-rows: 1

   * - File
     - Setting
   * - ``make_tracks.tcl``
     - Metal1 to Metal5 at x pitch 0.48 um from 0 and y pitch 0.42 um from
       0.21 um. TopMetal1 and TopMetal2 at the kit's own pitches, unused.
   * - ``tapcell.tcl``
     - ``tapcell -distance 15`` with ``tap_hv`` as tap and end cap
   * - ``pdn.tcl``
     - Metal1 follow-pins 0.48 um wide on the rails, Metal4 straps 0.96 um
       wide in VSS and VDD pairs placed from the core width, supply pins on
       Metal4, no ring
   * - ``paths.mk``
     - views, with the Liberty of each corner in ``TYP_LIB_FILES`` and
       ``SLOW_LIB_FILES``, routing layers Metal2 to Metal4, pins on Metal2
       (vertical) and Metal3 (horizontal), ``tap_hv`` as filler, the
       extraction rules, and the port drive and load of the limit check

A Metal2 strap is never used, because every cell pin sits under a single
Metal2 track and a strap over a row would cover pins. The kit's ring wants a
core of 100 um or more, so the straps run the full height of the die and end
in the supply pins at its top and bottom edges.

Power grid
~~~~~~~~~~

``pdn.tcl`` works out the Metal4 straps from the core width once the tracks
are laid. The straps come in pairs of one VSS and one VDD strap, one pair for
every 24 um of core width (rounded) and never fewer than one. The pitch is
the core width divided by the number of pairs, rounded down to an even number
of Metal4 tracks, and the pairs are centred in the core. pdngen measures its
offset from the core edge to the centre of a strap, so with the core edge on
a track every strap is centred on a Metal4 track. A strap of 0.96 um then
covers its own track and one on each side, and the next tracks are 0.38 um
away, which is clear of Metal4's wide-line spacing of 0.24 um.

.. list-table:: Metal4 straps
   :header-rows: 1

   * - Block
     - Core width
     - Pairs
     - Pitch
     - Strap centres
   * - rca4
     - 48.00 um
     - 2
     - 24.00 um
     - VSS at x = 10.56 and 34.56 um, VDD at 22.56 and 46.56 um
   * - parity3, the small block of the flow tests
     - 14.40 um
     - 1
     - 14.40 um
     - VSS at x = 8.16 um, VDD at 15.36 um

The straps used to sit at a fixed offset of 6 um and a pitch of 24 um. A core
narrower than about 19 um then stopped in pdngen with PDN-0185, and the
straps of rca4 lay halfway between two tracks (x = 10.80 um and so on),
where each kept four tracks from the router instead of three.
``pdn.tcl`` stops with an error of its own when the core edge is off the
Metal4 tracks, or when the core is too narrow for a pair, which needs three
tracks between the two centres (0.48 um between the straps).

Floorplan
---------

The core is sized for the registered block of the third stage, which adds
about fourteen flip-flops, rather than for the twenty-six cells of today. Its origin
is a whole number of sites (0.96 um) in x and of rows (5.04 um) in y, and its
margins are whole track pitches (0.48 um in x, 0.42 um in y), so the rows
sit on both track grids and every cell pin falls on a track crossing. With
the core starting at y = 5.04 um, a cell's Metal1 pin track at 0.21 + 0.42 j
lands at 5.25 + 0.42 j, which is again on the y grid of the tracks.

.. list-table:: Floorplan and routing of rca4 (run B31)
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 57.60 x 70.56 um
   * - Core
     - 48.00 x 60.48 um (2903.04 um2), margins 4.80 um in x and 5.04 um in y
   * - Rows
     - 12 rows of 50 sites
   * - Cells
     - 4 ``xx2_hv``, 4 ``fa18_hv``, 4 ``ha_1_hv``, 11 ``inv_1_hv``, 1
       ``inv_4_hv``, 1 ``buf_4_hv``, 1 ``tie_hv``, 754.79 um2 in 156 sites
   * - Taps
     - 45 ``tap_hv`` (24 end caps, 21 taps), 217.73 um2
   * - Utilisation
     - 26.0 % with the cells alone, 33.5 % with taps and end caps
   * - Filler
     - 399 ``tap_hv``, so every site is taken
   * - Pins
     - 19 signal pins on Metal2 and Metal3, VDD and VSS on Metal4
   * - Supply straps
     - VSS at x = 10.56 and 34.56 um, VDD at x = 22.56 and 46.56 um
   * - Global route
     - 1022 um estimated, no overflow
   * - Wire length
     - 633 um (Metal2 275 um, Metal3 358 um), 129 vias
   * - TritonRoute violations
     - 0, from the first pass on

The twenty-six cells take 156 of the 600 sites and the taps another 45. That
leaves 399 sites for the FA28 lane and the flip-flops of the later stages.
Before BUF_4 and INV_4 (run B8) the block had seventeen cells in 115 sites,
two INV_1 in front of CO, and 589 um of wire.

.. figure:: rca4.png
   :width: 480px

   The routed block from its merged GDS, drawn by KLayout with the kit's
   layer properties. The rows are full of ``tap_hv``, the four vertical
   straps are Metal4, and the signal wires are mostly Metal3.

The grid check
~~~~~~~~~~~~~~

``initialize_floorplan`` starts the rows at whole sites from the database
origin, not from the die. It moves a core origin that is not there up to the
next site with only a warning (IFP-0028), and a column of sites or a whole
row is lost. The tracks, on the other hand, are laid from the die origin, so
a die origin off the track pitch leaves every pin between two tracks with no
message at all (run B6). ``pnr.tcl`` therefore runs the check of
``block/flow/floorplan_grid.tcl`` on ``DIE_AREA`` and ``CORE_AREA`` right
after reading the views. It prints a line starting with ``floorplan grid:``
for each fault and stops the flow before ``initialize_floorplan`` if there
is any.

.. list-table:: Rules of the grid check
   :header-rows: 1

   * - Rule
     - Grid
   * - Every coordinate is on the manufacturing grid
     - 0.005 um, from the technology LEF
   * - The core lies inside the die
     - none
   * - The core origin is a whole number of sites from (0, 0)
     - 0.96 um in x and 5.04 um in y (``HvSite``)
   * - The core is a whole number of sites wide and of rows high
     - 0.96 um and 5.04 um
   * - The core origin, the core's far corner and the die's far corner are
       whole track pitches from the die origin
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal4
       (``make_tracks.tcl``)

The site is read from the site LEF through OpenROAD's database. The pitches
are read from ``make_tracks.tcl`` itself, whose ``make_tracks`` lines are
recorded in a safe interpreter rather than run, for every layer up to
``MAX_ROUTING_LAYER``. The top metals carry no signals and are left out.

Note that an origin on the track grids alone is not enough. At x = 5.28 um a
core is on the 0.48 um tracks but between two columns of sites, and at
y = 5.46 um it is on the 0.42 um tracks but between two rows. The second one
stops with

.. code-block:: text

   floorplan grid: CORE_AREA origin y = 5.460 um is not a multiple of the HvSite height 5.040 um, so initialize_floorplan would snap it (IFP-0028) and lose a row

Without the check, OpenROAD moved that core to y = 10.08 um and made two
rows instead of three (run B6).

Sign-off
--------

``[routed]`` in ``signoff/hvadders.toml`` names ``6_final.odb`` and
``6_final.gds``, and ``make check`` builds the block before ``signoff run``.
The routed check found every row cell of ``[library] cells`` in the block,
each identical to its current drawing, ran the kit's DRC deck with its main
and extra rules, the latch-up rules LU.a and LU.b included, and matched the
merged GDS against the netlist of the cells' schematics (run B2).

.. list-table:: signoff's routed check on rca4 (run B2, B9 with the lane, B11 with the drivers)
   :header-rows: 1

   * - Item
     - B2
     - B9
     - B11
   * - uses/ of each listed cell
     - pass for INV_1, TAP, XX2 and FA18, as now drawn
     - pass for INV_1, TAP, TIE, XX2, HA_1 and FA18, as now drawn
     - pass for INV_1, INV_4, BUF_4, TAP, TIE, XX2, HA_1 and FA18, as now
       drawn
   * - drc/KLayout
     - pass, no violation (LU.a and LU.b each 0)
     - pass, no violation
     - pass, no violation
   * - lvs
     - pass, 116 devices match
     - pass, 176 devices match
     - pass, 192 devices match

With the sums' INV_1 pairs in the block the check passes with 228 devices
matched and no DRC violation (run B32).

To show that the check sees R1 of the design review, we ran the same flow
once more without ``filler_placement`` in a scratch copy and judged it with
the routed check in a scratch configuration (run B3). The check failed. The
deck reported NW.a, TGO.e, pSD.a and pSD.b at the gaps, and LVS found two
NWell islands whose PMOS bodies reach no VDD.

Capacitance and slew limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make block`` ends with ``block/flow/limits.tcl``, once for each corner.
OpenROAD reads ``6_final.odb``, the corner's Liberty and ``6_final.spef``,
and its OpenSTA runs ``report_check_types -max_capacitance -max_slew`` on
every driver pin. We use OpenROAD rather than the plain ``sta`` because the
database knows the taps from their LEF, so the routed netlist needs no
copy without them. The ports are driven and loaded as the carry benches
drive and load them.

.. list-table:: Port model of the limit check (``paths.mk``)
   :header-rows: 1

   * - Setting
     - Value
     - Use
   * - ``INPUT_DRIVER_CELL_AND_PIN``
     - ``inv_1_hv Y``
     - ``set_driving_cell`` on every input, so that an input port is held
       to INV_1's max_capacitance
   * - ``OUTPUT_LOAD_PF``
     - 0.01
     - ``set_load`` on every output

The script writes ``limits_typ.rpt`` or ``limits_slow.rpt``, a table of
every driven net with its driver pin, load, limit and slack, followed by
OpenSTA's own report. It then reads OpenSTA's report back line by line and
stops with an error, which fails ``make block`` and so ``make check``, when

* a net violates its limit (one line for each, naming the net and its
  driver),
* a line of the report cannot be read, or the report holds no driver pin,
* OpenSTA's own count of violations differs from the lines read,
* an instance with signal pins has no Liberty cell at the corner, whose
  pins would otherwise go unchecked,
* the database, the SPEF or a Liberty file is missing or cannot be read.

A passing corner leaves ``limits_typ.pass`` or ``limits_slow.pass`` beside
its report. The Liberty carries no max_transition yet, so the slew part
reports nothing today.

Every output's limit is its ``max_capacitance`` from the committed Liberty,
which follows the library's rule ("Cells", section "Load axes and
max_capacitance"). With those files the check passes at both corners, with
46 driver pins and no violation (run B31). The table gives the nets of the
drivers and the tightest nets of the other cells.

.. list-table:: Limit check of rca4 (run B31, and B12 for the block before BUF_4 and INV_4)
   :header-rows: 1

   * - Net
     - Driver
     - Load typ (pF)
     - Load slow (pF)
     - Limit (pF)
     - Slack typ (pF)
     - Slack slow (pF)
   * - ``SUB`` before BUF_4 (B12)
     - port, INV_1
     - 0.0883
     - 0.0869
     - 0.0400
     - -0.0483
     - -0.0469
   * - ``SUB``
     - port, INV_1
     - 0.0084
     - 0.0081
     - 0.2685
     - 0.2601
     - 0.2604
   * - ``sub_buffered``
     - ``sub_buffer/X``, BUF_4
     - 0.0868
     - 0.0855
     - 1.0715
     - 0.9847
     - 0.9860
   * - ``carry_n``
     - ``restore0/Y``, INV_1
     - 0.0264
     - 0.0252
     - 0.2685
     - 0.2421
     - 0.2433
   * - ``CO``
     - ``co_driver/Y``, INV_4
     - 0.0112
     - 0.0112
     - 1.0690
     - 1.0578
     - 1.0578
   * - ``S[2]``, the heaviest of S[0] to S[3]
     - ``sum_driver2/Y``, INV_1
     - 0.0117
     - 0.0117
     - 0.2685
     - 0.2568
     - 0.2568
   * - ``A[1]``, the heaviest of A[0] to A[3]
     - port, INV_1
     - 0.0599
     - 0.0590
     - 0.2685
     - 0.2086
     - 0.2095
   * - ``operand[3]``, the heaviest XX2 output
     - ``xor3/X``, XX2
     - 0.0331
     - 0.0327
     - 0.0480
     - 0.0149
     - 0.0153
   * - ``sum[0]``, the heaviest FA18 S
     - ``add0/S``, FA18
     - 0.0077
     - 0.0074
     - 0.0485
     - 0.0408
     - 0.0411
   * - ``inc_carry[1]`` to ``[3]``
     - ``inc0/CO`` to ``inc2/CO``, HA_1
     - 0.0248 to 0.0287
     - 0.0242 to 0.0281
     - 0.2675
     - 0.2388 to 0.2427
     - 0.2394 to 0.2433

The tightest net is an XX2 output, which carries one FA18 B pin and its wire
with 14.9 fF to spare. Under the old limit of 0.04 pF on every output (run
B12, with the first Liberty of INV_4 and BUF_4), SUB failed at 88 fF before
BUF_4, ``sub_buffered`` failed behind it, and so did each of A[0] to A[3],
which drive FA18's A (34.7 fF) and HA_1's A of the increment lane
(25.3 fF then, 22.8 fF now). Under the rule INV_1 may drive 268.5 fF, so the A ports pass
without a buffer, and SUB would have passed as well. BUF_4 stays on SUB
because it gives the four XX2 B pins and the first CI a sharp edge (section
"The carry benches").

Two parity3 cases of ``make block-test`` (section "Flow tests") show that
the check fails as it should. One loads P with 0.27 pF, which with P's wire
is just past INV_1's limit of 0.2685 pF, and the other gives the slow corner a Liberty file that ends inside its
first cell.

Warnings
~~~~~~~~

Yosys printed no warning in run B1. OpenROAD printed one kind, DRT-0349,
ten times. TritonRoute does not support the kit's LEF58_ENCLOSURE rules
without a cut class, on Cont, Via1 to Via4, TopVia1 and TopVia2, and skips
them. The warning is about the kit's technology LEF, not ours, and it means
that TritonRoute's own count of violations does not judge via enclosures. The
kit's deck in the routed check does. The row
``plan:block:drt_lef58_enclosure`` in ``signoff/pending`` records it. An
earlier try without the Liberty gave ORD-2011 for INV_1, XX2 and FA18, which
reading the Liberty mended.

Flow tests
----------

``parity3`` (``block/parity3/``) is a small block that takes the flow
through a core narrower than one strap pitch of rca4. Two XX2 in series form
A ^ B ^ C, and two INV_1 restore it before the port, as the ``xx2_path``
bench strings the cells. XN of both XX2 is left open.

.. list-table:: Ports of parity3
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B, C
     - input
     - operands
   * - P
     - output
     - A ^ B ^ C
   * - VDD, VSS
     - supply
     - Metal4 straps, 3.3 V

.. list-table:: Floorplan and routing of parity3 (run B4)
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 24.00 x 25.20 um
   * - Core
     - 14.40 x 15.12 um, margins 4.80 um in x and 5.04 um in y
   * - Rows
     - 3 rows of 15 sites
   * - Cells
     - 2 ``xx2_hv``, 2 ``inv_1_hv``
   * - Taps
     - 6 end caps, no tap inside a row
   * - Filler
     - 21 ``tap_hv``
   * - Supply straps
     - VSS at x = 8.16 um, VDD at x = 15.36 um
   * - Wire length
     - 65 um (Metal2 32 um, Metal3 33 um), 17 vias
   * - TritonRoute violations
     - 0

``make block-test`` runs ``tests/block_flow_test.sh`` after ``make all``,
and ``make check`` includes it. Each case runs ``block/flow/flow.mk`` into a
folder of its own under ``build/block_tests/``. The variants in
``tests/block/`` include parity3's ``config.mk`` and change only the die or
the core.

.. list-table:: Cases of make block-test
   :header-rows: 1

   * - Case
     - Floorplan
     - Expected
   * - ``parity3``
     - ``block/parity3/config.mk``
     - routed
   * - ``parity3_shifted``
     - core one site right and one row up, at (5.76, 10.08) um, in a die of
       24.96 x 30.24 um
     - routed
   * - ``parity3_origin_x``
     - core origin at x = 5.28 um
     - stopped, 1 fault
   * - ``parity3_origin_y``
     - core origin at y = 5.46 um
     - stopped, 1 fault
   * - ``parity3_die_x``
     - die origin at x = 0.24 um
     - stopped, 2 faults (the core's origin and far edge off the x tracks)
   * - ``parity3_height``
     - core 14.28 um high
     - stopped, 1 fault
   * - ``parity3_over_limit``
     - as ``parity3``, with 0.27 pF on P (``OUTPUT_LOAD_PF``)
     - routed, then stopped by the limit check at typ with one violation,
       P driven by ``restore1/Y``
   * - ``parity3_truncated_lib``
     - as ``parity3``, with ``SLOW_LIB_FILES`` naming a Liberty file that
       ends inside its first cell (``tests/block/truncated.lib``)
     - routed, passed at typ, then stopped at slow on OpenSTA's syntax
       error (STA-0164)

A routed case passes when the flow writes a non-empty ``6_final.gds``,
TritonRoute's last count of violations is 0 and its report is empty, the
log holds no warning or error apart from DRT-0349, the core and its rows are
as expected, both corners of the limit check pass, and the DEF holds at
least one VSS and one VDD strap on Metal4, each centred on a track inside
the core. A case of the limit check passes when the flow fails after
writing the GDS and the SPEF, leaves no mark of a pass at the named corner
and prints the expected lines. A stopped case passes when the flow
fails after Yosys with exactly the expected ``floorplan grid:`` lines and
their count, and has made no rows (neither IFP-0001 nor IFP-0028) and no
ODB. The script fails, and never skips, when make, openroad, yosys, KLayout's
Python module, the kit's technology LEF or one of the views is missing.

We checked that the cases catch what they are meant to catch (run B5). With
the old fixed straps both routed cases failed on PDN-0185, and with the
straps moved by half a track both failed on their strap positions. With the
call of the check taken out of ``pnr.tcl`` all four stopped cases failed.
Three ran through, and ``parity3_die_x`` stopped in ``pdn.tcl`` on its own
track guard instead of printing the expected lines.

The carry benches
-----------------

``rca4_carry`` and ``rca4_sta`` ("Cells", sections "The carry chain bench"
and "Carry chains") simulate the block's carry chain from the extracted
cells, and both follow the block. In every copy of the deck, SUB's INV_1
drives one BUF_4, whose output ``sub_buffered`` drives the four XX2 B pins
and the first CI, each sum goes through two INV_1 into 10 fF, and the last
carry goes through INV_1 and INV_4 into 10 fF. ``benches/rca4_carry_deck.py`` writes both decks, and the test of the
committed deck and the wiring tests in ``tests/benches/test_carry.py`` hold
it to the block. signoff finds BUF_4 and INV_4 in the ``rca4_carry`` deck by
itself.

A path of ``benches/swing.py`` may now name a ``start``, a node that follows
its input without inversion. The transitions are still chosen by the input,
and the delay then runs from the start node's 50 % crossing.
``rca4_carry`` keeps ``carry_rise_ps`` and ``carry_fall_ps`` from SUB,
which now include BUF_4, and adds ``chain_rise_ps`` and ``chain_fall_ps``
from ``sub_buffered``, the first carry in. The Elmore estimate ("Cells",
section "Elmore estimate of the carry delay") is compared with the chain
figures, since its ladder starts at CI.

``rca4_sta`` times the same circuit on both sides, from the first adder's
CI to the last CO. Its simulated paths start at ``sub_buffered``, and the
OpenSTA path must pass ``SUB``, ``sub_buffer/A`` and ``sub_buffer/X`` of a
``buf_4_hv`` right before ``add0/CI``, or the bench fails. The CI edge thus
comes from the same BUF_4 in both, and BUF_4's delay is in neither figure.
Timing from SUB instead would put BUF_4's table delay on OpenSTA's side,
undivided by any derate, and its error would count as margin of the derate.
With the first tables of BUF_4, which ended at 0.04 pF, OpenSTA
extrapolated them to the net's 79.3 fF and gave BUF_4 254.3 ps on the rising
edge at typ, where the simulation took 206.7 ps (``carry_rise_ps`` less
``chain_rise_ps``, run B14).

signoff hands a command bench only the extracted netlists of the cells in
its ``cell`` list, so the ``rca4_sta`` entry of ``signoff/hvadders.toml``
must name ``buf_4_hv`` and ``inv_4_hv`` as well. The bench compares the
subcircuits that its deck instantiates with the netlist before ngspice runs,
and stops with the missing names otherwise.

.. list-table:: Rows of the carry benches before (run B13) and after (run B19) BUF_4 and INV_4
   :header-rows: 1

   * - Row (figure)
     - typ before
     - typ after
     - slow before
     - slow after
     - Limit
   * - carry_low (``rca4_carry.low_max_pct``)
     - 0.0258
     - 0.0144
     - 1.1005
     - 0.7464
     - at most 5
   * - carry_high (``rca4_carry.high_min_pct``)
     - 99.969
     - 99.982
     - 98.651
     - 98.668
     - at least 95
   * - carry_sta_bound (``rca4_sta.derated_over_sim``)
     - 1.1117 (rise)
     - 1.1476 (fall)
     - 1.1653 (fall)
     - 1.1957 (fall)
     - at least 1

All three rows are met at both corners before and after. Run B14, with the
first Liberty of INV_4 and BUF_4 (tables to 0.04 pF), gave the same simulated
figures and OpenSTA's derated ones within 1.2 ps (``derated_over_sim`` 1.1488
at typ and 1.1965 at slow). The highest 0 at
typ still comes after every stage kills (``000011111 -> 000011110``). At
slow it came where stage 0 stops generating (``111110000 -> 111100000``,
1.10 %, now 0.71 %), and now comes after every stage kills (1.00 %, now
0.75 %). In both transitions the carries drain through the chain into the
first CI, which BUF_4 holds at 0 more firmly than the INV_1 that also drove
the four XX2. The lowest 1 at slow still comes where stage 0 starts to
generate, and hardly moved.

.. list-table:: Delays of the carry benches, in ps (runs B13 and B19)
   :header-rows: 1

   * - Figure
     - typ before
     - typ after
     - slow before
     - slow after
   * - ``rca4_carry.carry_rise_ps``, from SUB
     - 959.1
     - 933.5
     - 1524.8
     - 1454.6
   * - ``rca4_carry.carry_fall_ps``, from SUB
     - 678.2
     - 835.2
     - 1107.9
     - 1336.2
   * - ``rca4_carry.chain_rise_ps``, from the first CI
     - 959.1
     - 726.8
     - 1524.8
     - 1158.8
   * - ``rca4_carry.chain_fall_ps``, from the first CI
     - 678.2
     - 629.3
     - 1107.9
     - 1019.5
   * - ``rca4_sta.sim_rise_ps``, ``sim_fall_ps``
     - 959.1, 678.2
     - 726.8, 629.8
     - 1524.8, 1107.5
     - 1158.8, 1019.2
   * - ``rca4_sta.sta_rise_ps``, ``sta_fall_ps`` (derated)
     - 1066.3, 756.0
     - 998.8, 722.8
     - 1850.8, 1290.5
     - 1675.1, 1218.7
   * - ``rca4_sta.rise_ratio``, ``fall_ratio``
     - 1.1117, 1.1147
     - 1.3743, 1.1476
     - 1.2138, 1.1653
     - 1.4455, 1.1957

Before BUF_4, SUB was the first CI, so the two kinds of figure were one. The
chain from the first CI became faster on both edges, most of all the rising
ripple (232 ps at typ), because the edge on CI and on the four XX2 B pins
is now sharp. OpenSTA gives it a slew of 140 ps at typ, against 482 ps
when INV_1 drove the net. The simulated rising ripple lost more than
OpenSTA's derated one (68 ps), so its ratio grew to 1.37 and the falling
edge now sets carry_sta_bound at both corners. Timed from SUB, the block's
carry takes BUF_4's delay on top and is 26 ps faster rising and 157 ps
slower falling at typ. The copy with A and B behind three transmission gates
moved little (``tg3_high_min_pct`` at slow from 83.12 % to 83.32 %, still
short of 95 %).

Since the block restores each sum with two INV_1, both decks load FA18's S
with that pair and put the 10 fF on the second INV_1 (run B33). FA18's S
then carries 6.2 to 6.5 fF in place of 10 fF, and the rows moved little:

.. list-table:: The carry benches with the sums' INV_1 pairs (run B33)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``rca4_carry.low_max_pct``
     - 0.0037
     - 0.431
   * - ``rca4_carry.high_min_pct``
     - 99.986
     - 98.895
   * - ``rca4_carry.chain_rise_ps``, ``chain_fall_ps``
     - 728.2, 629.4
     - 1158.8, 1016.9
   * - ``rca4_carry.carry_rise_ps``, ``carry_fall_ps``
     - 935.5, 835.7
     - 1455.4, 1333.8
   * - ``rca4_sta.sta_rise_ps``, ``sta_fall_ps`` (derated)
     - 995.3, 724.0
     - 1662.8, 1222.1
   * - ``rca4_sta.derated_over_sim`` (carry_sta_bound, falling edge)
     - 1.1506
     - 1.2021
   * - ``rca4_carry.tg3_high_min_pct``
     - 98.298
     - 84.331

The copy behind three transmission gates stays short of 95 % at slow
(``plan:review:weak_input_chain`` on ``signoff/pending``).

Runs
----

All runs were made on this machine on 2026-12-20, held to two cores with
``taskset -c 6,7``, with the cells and LEFs already built by ``make all``.
B1 and B2 were run again once the straps were placed from the core width.
B3 ran with the earlier fixed straps. B8 and B9 ran with the increment lane,
on all eight cores. B10 to B17 ran on three cores (``taskset -c 4-6``) with
a first Liberty and Verilog of INV_4 and BUF_4, whose tables ended at
0.04 pF, copied into ``lib/`` and ``verilog/`` but not committed, and with
the extracted netlists of ``signoff extract``. B18 ran on two cores
(``taskset -c 2,3``) and B19 on four (``taskset -c 0-3``), with the committed
Liberty. B29 and B30 were made on 2026-12-21 with HA_1's present circuit,
B29 on all eight cores beside other runs and B30 in the closing ``.ci/run``.
B31 to B33 were made on 2026-12-21 with the sums' INV_1 pairs in the block,
on all eight cores beside other runs, on the sources of the commit that added
them, and B34 in the closing ``.ci/run`` runs of the same day.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Outcome
   * - B1
     - ``make block``, from an empty ``build/block/rca4``
     - 8.3 s wall. A second run, and one in a clean clone of the branch
       after ``make all``, gave the same DEF apart from its header, and the
       routed check passed on the clone too.
   * - B2
     - ``signoff run signoff/hvadders.toml --only routed``
     - PASS, 16.3 s wall
   * - B3
     - ``block/flow/pnr.tcl`` without ``filler_placement``, merged and
       judged by the routed check with ``[routed]`` pointing at it
     - FAIL, as R1 predicts
   * - B4
     - ``make block-test``
     - 6 passed, 0 failed, 5.6 s wall. The same in the clean clone, with
       the same parity3 DEF.
   * - B5
     - ``make block-test`` with one fault at a time in a scratch edit: the
       old ``pdn.tcl``, ``pnr.tcl`` without the check, the straps half a
       track off. Also with openroad and yosys off the path, and with
       ``PDK_ROOT`` at a folder without the kit (``nokit``).
     - FAIL each time, as described under "Flow tests". The last two
       stopped before any case.
   * - B6
     - ``pnr.tcl`` without the check on the four stopped variants, in a
       scratch folder
     - ``parity3_origin_x`` moved to x = 5.76 um with IFP-0028, 3 rows of
       14 sites. ``parity3_origin_y`` moved to y = 10.08 um with IFP-0028,
       2 rows. ``parity3_height`` got 2 rows with no warning.
       ``parity3_die_x`` got no floorplan message and stopped in
       ``pdn.tcl``'s guard. With that guard also removed it routed with 0
       violations and no word about the tracks.
   * - B7
     - signoff's routed check in a scratch configuration with ``[routed]``
       pointing at parity3
     - drc/KLayout no violation, lvs 24 devices match, ``inv_1_hv``,
       ``tap_hv`` and ``xx2_hv`` as now drawn. FAIL as a whole, because
       parity3 has no ``fa18_hv``.
   * - B8
     - ``make block``, from an empty ``build/block/rca4``, with the
       increment lane and its tie
     - 8.1 s wall, 0 violations
   * - B9
     - ``signoff run signoff/hvadders.toml --only routed``
     - PASS, 8 of 8 items, with TIE and HA_1 in the library list
   * - B10
     - ``make block``, from an empty ``build/block/rca4``, with BUF_4 on
       SUB and INV_4 on CO
     - routed with 0 violations in about 11 s wall, then FAIL in the limit
       check with 5 violations at each corner (``sub_buffered`` and A[0]
       to A[3]). A second run gave the same DEF apart from its header.
   * - B11
     - ``signoff run signoff/hvadders.toml --only routed``
     - PASS, 10 of 10 items, with INV_4 and BUF_4 in the library list and
       the block
   * - B12
     - ``make -k -f block/flow/flow.mk DESIGN_CONFIG=block/rca4/config.mk
       block`` in a scratch copy with the block's Verilog before BUF_4 and
       INV_4 and the flow and limit check of B10
     - FAIL in the limit check at both corners, SUB and A[0] to A[3]
   * - B13
     - ``signoff sim signoff/hvadders.toml rca4_carry rca4_sta --corner
       typ,slow``, on the benches and the block before BUF_4 and INV_4
     - carry_low, carry_high and carry_sta_bound met, 37 s wall
   * - B14
     - the same with BUF_4 and INV_4 in the block and the benches, in a
       scratch copy of the configuration whose ``rca4_sta`` entry also
       names ``buf_4_hv`` and ``inv_4_hv``
     - carry_low, carry_high and carry_sta_bound met. With the committed
       configuration ``rca4_sta`` stops, because the netlist that signoff
       hands it holds no BUF_4 or INV_4.
   * - B15
     - ``bash tests/block_flow_test.sh`` (``make block-test``)
     - 8 passed, 0 failed, 11 s wall
   * - B16
     - ``signoff run --only spec`` on the scratch configuration of B14
     - OPEN, 30 of 34 items. carry_low, carry_high, carry_sta_bound,
       inc_carry_low and inc_carry_high met. The four fails are the listed
       misses carry8_low, carry8_high, liberty_centres_fa18 and
       liberty_centres_ha1.
   * - B17
     - ``signoff run signoff/hvadders.toml --only spec``
     - FAIL, 29 of 34 items. carry_sta_bound gave no value at either
       corner, because the ``rca4_sta`` entry does not name ``buf_4_hv``
       and ``inv_4_hv``. The other rows as in B16.
   * - B18
     - ``make block``, with the committed Liberty of every cell (each
       output's tables ending at its max_capacitance)
     - routed with 0 violations, limit check passed at typ and slow, 38
       driver pins and no violation at either corner
   * - B19
     - ``signoff run signoff/hvadders.toml -j 4`` on the same build, with
       ``buf_4_hv`` and ``inv_4_hv`` in the ``cell`` list of ``rca4_sta``
     - spec OPEN, 34 of 38 items, the four misses being the rows listed on
       ``signoff/pending``; routed PASS, 10 of 10 items
   * - B29
     - ``make block`` with HA_1 as now drawn and its committed Liberty, then
       ``python3 benches/rca4_wire.py build/block/rca4/6_final.spef -o
       benches/rca4_wire.toml``
     - routed with 0 violations, limit check passed at typ and slow, 38
       driver pins and no violation at either corner; a second ``make
       block`` gave the same wire file
   * - B30
     - ``signoff run signoff/hvadders.toml`` in ``.ci/run`` on a clean clone
       of d8ffa80, on all eight cores
     - routed PASS, 10 of 10 items, 212 devices match and no DRC violation;
       the whole run ended SIGNOFF OPEN on the three rows listed on
       ``signoff/pending``
   * - B31
     - ``make block`` with the sums' INV_1 pairs, then ``python3
       benches/rca4_wire.py build/block/rca4/6_final.spef -o
       benches/rca4_wire.toml`` and ``make block-png``
     - routed with 0 violations, limit check passed at typ and slow, 46
       driver pins and no violation at either corner
   * - B32
     - ``signoff run signoff/hvadders.toml --only routed`` on B31's block
     - PASS, 10 of 10 items, 228 devices match and no DRC violation
   * - B33
     - ``signoff sim signoff/hvadders.toml rca4_carry --corner typ`` and
       ``--corner slow``, and the same for ``rca4_sta``, each run in its
       own folder, on B31's block
     - carry_low, carry_high and carry_sta_bound met at both corners
   * - B34
     - ``signoff run signoff/hvadders.toml`` in ``.ci/run`` on a clean clone
       of 52987f6 held to six cores (``taskset -c 2-7``), and on one of
       12b9a26 held to two (``taskset -c 0,1``)
     - routed PASS, 10 of 10 items, 228 devices match and no DRC violation,
       in both; each whole run ended SIGNOFF OPEN on the three rows listed
       on ``signoff/pending``

Not checked here: the block's timing against an SDC, antennas and density
(signoff's routed check notes the same). parity3 has no testbench and is not
part of signoff's routed check.
