The block rca4
==============

``rca4`` is a combinational 4-bit ripple-carry adder-subtractor built only
from our central cells and taken through Yosys and OpenROAD on our own
platform files. It exists to show that INV_1, TAP, XX2 and FA18 abut, take
their ties and power, and route in a real block, and it is the block that
signoff's routed check judges. Every figure below names the run that made it,
and the runs are listed at the end.

Design
------

Four XX2 cells form ``B ^ SUB``, so that ``SUB`` = 1 inverts the second
operand, and ``SUB`` is also the carry into the first of four rippling FA18
cells. The block therefore gives ``{CO, S} = A + (B ^ {4{SUB}}) + SUB``, which
is A - B in two's complement with ``SUB`` asserted. CO is the carry out, not a
borrow. The last carry leaves FA18 through a pass device, so two INV_1 cells
in series restore it before the port. XN of the four XX2 cells is left open.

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
   * - VDD, VSS
     - supply
     - Metal4 straps, 3.3 V

The structural Verilog is ``block/rca4/rca4.v``. Its testbench
``block/rca4/rca4_tb.v`` applies all 512 input vectors to it with the cells'
functional models from ``cells/`` and compares each result with the sum
above. ``make block-sim`` runs it with Icarus, and ``make check`` includes it.
It stops with ``$fatal`` and a non-zero exit on any mismatch. With XX2's B
input of bit 2 tied to 0 in a scratch copy of the Verilog, it reported 256 of
512 vectors wrong and exited with 1.

The S1 finding of the second review (``doc/design_review.rst``) asks for a
block bench that fails when OpenSTA's derated carry delay is below the
simulated one. That bench is not part of this block yet and stays on
``signoff/pending`` as ``plan:review:pass_chain_depth``.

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
   * - Floorplan, taps, power grid, placement, filler, routing
     - ``block/flow/pnr.tcl`` (OpenROAD)
     - ``3_place.odb``, ``6_final.odb``, ``6_final.def``, ``6_final.v``,
       ``pnr.log``
   * - GDS merge
     - ``block/flow/merge_gds.py`` (KLayout)
     - ``6_final.gds``
   * - Picture
     - ``block/flow/render_png.py`` (KLayout, ``make block-png``)
     - ``doc/rca4.png``

Yosys reads the cells' functional models as blackboxes, checks the
hierarchy and writes the netlist unchanged, because the block is written in
library cells already. OpenROAD reads the kit's technology LEF, our site and
cell LEFs and the typical Liberty of INV_1, XX2 and FA18. The Liberty is read
only so that every LEF master has a Liberty cell (OpenROAD warns with
ORD-2011 otherwise). No SDC is read and no timing step runs.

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
       wide at a pitch of 24 um, supply pins on Metal4, no ring
   * - ``paths.mk``
     - views, routing layers Metal2 to Metal4, pins on Metal2 (vertical)
       and Metal3 (horizontal), ``tap_hv`` as filler

A Metal2 strap is never used, because every cell pin sits under a single
Metal2 track and a strap over a row would cover pins. The kit's ring wants a
core of 100 um or more, so the straps run the full height of the die and end
in the supply pins at its top and bottom edges.

Floorplan
---------

The core is sized for the registered block of the third stage, which adds
about fourteen flip-flops, rather than for the ten cells of today. Its origin
and its margins are multiples of 0.48 um in x and 0.42 um in y, so the rows
sit on both track grids and every cell pin falls on a track crossing. With
the core starting at y = 5.04 um, a cell's Metal1 pin track at 0.21 + 0.42 j
lands at 5.25 + 0.42 j, which is again on the y grid of the tracks.

.. list-table:: Floorplan and routing of rca4 (run B1)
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
     - 4 ``xx2_hv``, 4 ``fa18_hv``, 2 ``inv_1_hv``, 367.72 um2
   * - Taps
     - 45 ``tap_hv`` (24 end caps, 21 taps), 217.73 um2
   * - Utilisation
     - 12.7 % with the cells alone, 20 % with taps and end caps
   * - Filler
     - 479 ``tap_hv``, so every site is taken
   * - Pins
     - 14 signal pins on Metal2 and Metal3, VDD and VSS on Metal4
   * - Supply straps
     - VSS at x = 10.80 and 34.80 um, VDD at x = 22.80 and 46.80 um
   * - Global route
     - 835 um estimated, no overflow
   * - Pin access
     - all 40 connected cell pins, none without an access point
   * - Wire length
     - 553 um (Metal2 172 um, Metal3 374 um, Metal4 7 um), 76 vias
   * - TritonRoute violations
     - 0 (one Metal3 short after the first pass, repaired in the second)

The ten cells take 76 of the 600 sites and the taps another 45. That leaves
479 sites for the flip-flops, output buffers, ties and the half adder of the
later stages, so the core need not grow before the registered block is
placed.

.. figure:: rca4.png
   :width: 480px

   The routed block from its merged GDS, drawn by KLayout with the kit's
   layer properties. The rows are full of ``tap_hv``, the four vertical
   straps are Metal4, and the signal wires are mostly Metal3.

Sign-off
--------

``[routed]`` in ``signoff/hvadders.toml`` names ``6_final.odb`` and
``6_final.gds``, and ``make check`` builds the block before ``signoff run``.
The routed check found every row cell of ``[library] cells`` in the block,
each identical to its current drawing, ran the kit's DRC deck with its main
and extra rules, the latch-up rules LU.a and LU.b included, and matched the
merged GDS against the netlist of the cells' schematics (run B2).

.. list-table:: signoff's routed check on rca4 (run B2)
   :header-rows: 1

   * - Item
     - Result
   * - uses/inv_1_hv, uses/tap_hv, uses/xx2_hv, uses/fa18_hv
     - pass, as now drawn
   * - drc/KLayout
     - pass, no violation (LU.a and LU.b each 0)
   * - lvs
     - pass, 116 devices match
   * - routed_instances
     - 534

To show that the check sees R1 of the design review, we ran the same flow
once more without ``filler_placement`` in a scratch copy and judged it with
the routed check in a scratch configuration (run B3). The check failed. The
deck reported NW.a, TGO.e, pSD.a and pSD.b at the gaps, and LVS found two
NWell islands whose PMOS bodies reach no VDD.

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

Runs
----

All runs were made on this machine on 2026-12-20, held to two cores with
``taskset -c 6,7``, with the cells and LEFs already built by ``make all``.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Outcome
   * - B1
     - ``make block``, from an empty ``build/block/rca4``
     - 10.0 s wall. A second run, and one in a clean clone of the branch
       after ``make all``, gave the same DEF apart from its header, and the
       routed check passed on the clone too.
   * - B2
     - ``signoff run signoff/hvadders.toml --only routed``
     - PASS, 18.5 s wall
   * - B3
     - ``block/flow/pnr.tcl`` without ``filler_placement``, merged and
       judged by the routed check with ``[routed]`` pointing at it
     - FAIL, as R1 predicts

Not checked here: the block's timing, antennas and density (signoff's routed
check notes the same), and a whole ``signoff run`` with the block.
