Design review
=============

The design review of the architecture raised eleven findings, R1 to R11. The
architecture carries the fix of each. This table follows every finding to the
test or run that must show the fix holds, and says how much of that exists
now. The library is built in stages, so most rows wait for a part that is not
built yet. Those parts also stand on ``signoff/pending``.

The state below is that of INV_1, INV_4, BUF_4, TAP, TIE, XX2, HA_1 and FA18 and the block ``rca4`` with its increment lane and drivers,
from udgrid's cargo tests, the bench-script tests and the whole ``signoff
run signoff/hvadders.toml`` in ``.ci/run`` on this machine (2026-12-21). That
run ended SIGNOFF OPEN, with every check passed and spec open only through
the two rows of the unrestored chain of eight FA18 (section "Review of the
central stage", C1) and the table-centre row of FA18 (C10), which stand on
``signoff/pending`` as listed misses.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 29 11 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gap or a row end in the routed block leaves a PMOS closer to an
       NWell edge outside DigiBnd than NW.c1 allows there (0.62 um, against
       0.31 um inside), and an NWell island with no tie. Routed DRC and LVS
       fail. signoff's drc and abutment checks place cells beside taps and do
       not show it.
     - Breaks sign-off
     - ``tap_hv`` is one site, the end cap at both row ends and the filler of
       every gap until FILL_1 and FILL_4 exist.
     - signoff's routed check on ``rca4``, in ``make check``. With
       ``tap_hv`` at both row ends and in every gap, its DRC (latch-up rules
       included) and LVS passed (``doc/block.rst``, run B2). The same block
       without filler failed the check with NW.a, TGO.e, pSD.a and pSD.b at
       the gaps and two NWell islands whose PMOS bodies reach no VDD
       (run B3).
   * - R2
     - The architecture said that the kit's deck skips latch-up. It checks
       LU.b in its main rules and LU.a in its extra rules, both 20 um. The
       finding's own arithmetic was wrong (see the section "Trial of the
       routed block" below). OpenROAD's tapcell puts a tap every D in the
       first and last rows and every 2D, offset by D, in the inner rows, and
       the ties of the neighbouring rows are in reach. With non-tie filler,
       D = 30 and 40 um passed in the trial, LU.a failed first at 45 um and
       LU.b at 60 um.
     - Breaks sign-off
     - ``tapcell -distance 15`` with ``tap_hv`` as end cap, which keeps a
       margin for about 3 % of the area. The statement about the deck is
       corrected.
     - Partly. The routed check on ``rca4`` runs LU.a and LU.b and found no
       error (``doc/block.rst``, run B2). With ``tap_hv`` as the filler
       every empty site is a tie, so no tap distance can fail there, and a
       block with the distance doubled would not fail either. The planted
       case therefore waits for FILL_1 and FILL_4. It will use them as
       filler at a distance of 60 um, which failed in the trial, and must
       fail routed (LU.a or LU.b). It stands on ``signoff/pending`` as
       ``plan:block:tap_distance_fault``.
   * - R3
     - With a 1.24 um gap between the zones and poly contacts on the 0.42 um
       tracks, a column cannot carry one gate net in each zone, because the
       two poly pads come 0.12 um apart (Gat.b 0.18).
     - Breaks DRC for split columns
     - A row of 5.04 um with a gap of 1.04 um, and two poly contacts off the
       tracks, at y 1.68 and 2.16 um, whose pads are 0.18 um apart.
     - Partly. The split-column geometry is in ``rules/hv.toml`` and in the
       placer, which stops on a split column whose pads break Gat.b. The
       cargo test ``split_column_pads_keep_gat_b`` measures the pad spacing
       on a test cell, and ``make cases`` runs signoff's drc, lvs and lef on
       that cell and two more with split columns, in CI (clean on this
       machine). XX2's column 2 is split (XN on the NMOS, X on the PMOS), and
       signoff's drc, abutment and lvs pass on XX2 in a whole ``signoff run``
       (``doc/cells.rst``, run W1).
   * - R4
     - Pin capacitance taken at the largest load. FA18's CI sees CO's load
       through module 3 when H is 1, so Liberty would state about 50 fF where
       signoff measures about 13 fF at the lightest load, against a limit of
       1.35 times. A also drives diffusion.
     - Breaks sign-off (arcs)
     - Charge over swing at the lightest table load in the worst input state.
       A, B and CI are all treated as pass inputs.
     - ``udgrid char`` takes each input's charge at the lightest load and
       the shortest slew in its worst side state, and signoff's arcs check
       held every pin capacitance of INV_1, XX2 and FA18 within its factor
       of 1.35 at typ and slow (``doc/cells.rst``, run W3).
   * - R5
     - signoff's logic check holds outputs to 10 % of a rail by default, not
       the required 5 %, so an output at 8 % would pass.
     - The swing proof is not met
     - ``levels`` in the locked limits for every output name of the listed
       cells, growing as cells with new output names are built.
     - The locked levels are included by ``signoff/hvadders.toml``. signoff's
       logic check runs INV_1, XX2 and FA18 at typ and slow with them, and
       every step agreed at 5 % of the rails at both corners
       (``doc/cells.rst``, run W2). Every name of the table now has a cell,
       so the levels item passes.
   * - R6
     - On FA18's pass arcs the supplies deliver little of the output's charge,
       so supply energy less the load's CV2 goes negative (about -210 fJ at
       20 fF). FA18 also looks cheaper than FA28 because its drivers pay.
     - Degrades results
     - Liberty subtracts CV2 only where the supplies charge the load, as
       signoff does. The adder energy benches drive every input through a
       library cell and count all supplies less the drivers alone.
     - Partly. ``xx2_swing`` and ``fa18_swing`` drive every input through an
       INV_1 and count the cell's and the drivers' supplies less an idle set
       of drivers. Their energy per transition is within 9 % and 8 % of a
       hand count of C VDD squared at typ, and tests fail past 30 %
       (``doc/cells.rst``, runs C1 and C2). The Liberty subtracts the loads'
       CV2 only where the supply charges the output, and signoff's arcs check
       held every pin's energy within 1.35 at typ and slow (run W3). The
       comparison with FA28 waits for FA28.
   * - R7
     - The flip-flop's constraint searches (6 tables of 25 points with 11
       steps, 1,650 transients a corner) were missing from the 15-minute
       characterisation budget, in a CI plan that already used 56 of its 60
       minutes.
     - Breaks the CI limit
     - Constraint tables of 3 by 3, several staggered instances in one
       transient, and a measured budget from the first issue on.
     - Partly. ``make lib`` characterises INV_1, XX2 and FA18 at both corners
       in 3 min 15 s when held to two cores with ``taskset``, and the whole
       ``.ci/run`` took 9 min 57 s on two cores (``doc/results.rst``). DFFR_1
       and its constraint tables are not built yet.
   * - R8
     - The process specification rates 3.3 V for NMOS from L 0.6 um and PMOS
       from 0.5 um. The first architecture used 0.45 um for both and treated
       L as a free value, but a contacted gate longer than 0.58 um does not
       fit the pitch.
     - Shuttle reliability
     - PMOS at the rated 0.50 um. NMOS at 0.45 um as a stated exception, as
       the kit's own level shifters do. udgrid refuses a contacted L above
       0.58 um.
     - udgrid's L check, with cargo tests at L 0.55 um (accepted) and 0.60 um
       (refused) passing. The exception is stated in ``doc/template.rst``.
   * - R9
     - The margin of "six decades" of subthreshold current used 25 C values
       without DIBL. At the slow corner it is 2 to 4.5 decades.
     - Degrades the justification
     - The argument rests on the degraded level, about seven times the limit,
       and on the 0.44 V between a 0 at the limit and the lowest NMOS
       threshold. The ``xor3t`` bench prints the subthreshold margin at each
       corner.
     - The ``xor3t`` bench at typ and slow on the extracted INV_1 (run X1 of
       ``doc/cells.rst``). A 0 at the swing limit leaves the receiving NMOS's
       current 4.4 decades below its threshold current at typ and 3.2 at
       slow, and the limit 0.37 V below its constant-current threshold.
   * - R10
     - The unmodified 3T XOR fights itself at A=1, B=0. At ss and 3.0 V its
       pull-up would need about twenty times the width of the pull-down to
       reach 95 %, so ``xx2_high`` fails with ordinary sizing.
     - Breaks the swing rows
     - XX2 has no ratioed input state and keeps ten transistors (for example a
       series NMOS gated by B under the XOR pull-down, a series PMOS over the
       XNOR pull-up and a two-transistor loop).
     - XX2 has the series NMOS and PMOS, and no input state drives an output
       both ways. ``xx2_swing`` on the extracted cell gives a highest 0 of
       0.001 % and a lowest 1 of 99.998 % at slow (run E1), and the
       ``xx2_no_feedback`` fault fails ``xx2_low`` at 40.4 % (run W1).
   * - R11
     - The 3T XOR's degraded level depends on how the state is reached. B
       falling with A at 0 gives 1.15 to 1.22 V at typ, while A falling with B
       at 0 gives -0.2 to 0.77 V with the load, because gate coupling kicks the
       floating node. A bench on the second path could miss the degradation.
     - The proof point could pass falsely
     - ``xor3t`` drives B falling with A held at 0, at 10 fF. The transition
       benches visit every ordered pair of input vectors.
     - ``xor3t`` drops B with A held at 0 and reads 38.6 % of VDD at typ
       and 40.0 % at slow (run X1), within 3 % of the hand value from Eq. 1.
       ``xx2_swing`` visits 01 -> 00 among its 12 transitions, and without
       the loop NMOS X stays at 38.8 to 40.4 % (fault ``xx2_no_feedback``).

Trial of the routed block
-------------------------

Before ``rca4`` was built, a trial placed and routed a chain of 30 INV_1
cells on this template with plain OpenROAD Tcl, and signoff's routed check
passed on it. Besides correcting R2 (above), it gave two rules for the
block's platform. Both are now part of ``block/platform/`` and of the
floorplan of ``rca4``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Id
     - What the trial showed
     - Rule
     - Covered by
   * - T1
     - Each cell pin sits under a single Metal2 track, so a Metal2 power
       strap over a row covers pins.
     - Power straps on Metal4 with the supply pins on Metal4, and Metal1
       follow-pins on the rails.
     - ``block/platform/pdn.tcl``. In ``rca4`` TritonRoute found an access
       point for every one of the 40 connected pins and ended with no
       violation, and the routed check passed (``doc/block.rst``, runs B1
       and B2).
   * - T2
     - The core's margins must be multiples of 0.48 um in x and 0.42 um in
       y, or the rows leave the track grids.
     - Tracks on every routing layer at x pitch 0.48 um from 0 and y pitch
       0.42 um from 0.21 um, and core margins on those multiples.
     - ``block/platform/make_tracks.tcl`` and ``block/rca4/config.mk``
       (margins 4.80 um and 5.04 um). The floorplan is stated in
       ``doc/block.rst``. No run with an off-grid margin was made here.

Second review
-------------

A second reading of the architecture raised two cases about the pass inputs
and outputs of XX2 and FA18. Neither cell is built yet, so both were tried on
schematics with the shortest simulation that shows them. The scripts are in
``benches/review2``, write their decks and logs to ``build/review2``, and use
the kit's models at typ and slow. Their XX2 is the trial topology of the
architecture (10 devices, a series NMOS gated by B under the XOR pull-down,
a series PMOS gated by B over the XNOR pull-up, and the two-device loop), and
their modules 2 and 3 are eight pass devices. Both cases held for the plan.
Their parts now exist, and the last column says what covers each. S1 is
closed by the ``rca4_sta`` bench, and S2 is covered for a single cell, with
the chain's case left on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Case
     - What the schematic runs showed
     - Rule for the part, and what covers it
   * - S1
     - CI reaches CO through a pass device with no restoring stage, so the
       delay of a rippling chain grows with the square of its length, while
       OpenSTA adds Liberty delays that each stage got from a sharp ramp into
       a light load. Timing would close on a chain that is slower in silicon.
     - ``carry.py`` at typ, every stage propagating: the simulated delay over
       the Liberty-style sum (with slews propagated) is 0.79 to 0.85 at one
       stage, 0.97 to 1.07 at two, 1.35 to 1.55 at four and 3.6 to 4.9 at
       sixteen. The chain alone fits a N + b N(N+1)/2 with b of 36 ps (CO
       falling) and 46 ps (CO rising).
     - FA18's characterisation states a maximum unrestored depth of two
       stages. Deeper chains, such as the four carries of ``rca4``, must be
       restored or carry a derate, and a block bench must fail CI when
       OpenSTA's derated delay is below the simulated delay at that depth.
       Covered. FA18's Liberty states the depth of two and late cell
       derates for chains of up to four, 2.3 on a rising carry and 1.6 on a
       falling one (``doc/cells.rst``, section Carry chains). ``rca4_carry``
       simulates the extracted chain's first-carry-in to carry-out delay
       (959 and 678 ps at typ, 1525 and 1108 ps at slow, run Q4), and
       ``rca4_sta`` times the same path in OpenSTA on the routed netlist with
       those derates. Its row ``carry_sta_bound`` requires the derated delay
       to be at least the simulated one on both edges, and it is met at typ
       (1.100) and slow (1.127, run O3). The 1.6 first stated for both edges
       fell short on the rising carry (0.64 at typ, run O1), so the
       characterisation's rising derate was raised.
   * - S2
     - B may be driven through pass devices (another adder's S) rather than
       by an inverter. Rising from A=B=0, it must overcome XX2's loop NMOS
       through the PMOS gated by A, and the review estimated that it stalls
       near 2/5 of VDD so that XN stays wrong. Ideal sources hide this.
     - ``xx2_dc.py``: the rising-B trip level is 49 % of VDD at typ and 50 %
       at slow with 0.30 um loop devices, 59 to 60 % at 1.0 um and 75 to
       76 % at 2.2 um. ``xx2_chain.py``: with 0.30 um loop devices and
       only B behind a chain, an inverter followed by one to three NMOS,
       PMOS or transmission-gate pass levels never latched the wrong state
       on rising B, at typ or slow. With A and B both behind two or three
       NMOS levels, it did at slow (X 1 to 3 %, XN 58 to 82 %), and with
       three at typ (X 2 %, XN 55 to 69 %). With 1.0 um loop devices, one
       NMOS pass level already latched it (B stopped at 56 to 57 %, XN at
       60 to 72 %), and with 2.2 um one transmission gate did. The stall levels of 2/5 VDD and 0.86 V were
       not reproduced. ``xx2_cascade.py``: XX2 driving the B input of a
       second XX2 kept every level within the swing limit (worst 97.5 %).
     - XX2's loop devices stay at the minimum width of 0.30 um, which costs
       only restore time (0.67 ns for X and 1.1 ns for XN at slow). The
       ``xx2_swing`` and ``fa18_swing`` benches also drive each input through
       an inverter and up to three transmission-gate levels at both corners,
       and the library documents that depth. In ``xx2_swing`` on the
       extracted XX2, every copy settled within 0.35 % of the rails at both
       corners, three levels included (``doc/cells.rst``, run E1).
       In ``fa18_swing`` the copy behind three levels settled within 4 % of
       the rails at slow, and the project's rows ``xx2_weak_*`` and
       ``fa18_weak_*`` gate both. Covered for one cell. In the four-stage
       chain of ``rca4_carry`` it does not hold: with A and B behind three
       levels the carries reached only 83 % of VDD at slow (``doc/cells.rst``,
       run Q4, 73 % before module 3's PMOS was doubled), so the library asks
       for a library cell at every input of a chain, and
       ``plan:review:weak_input_chain`` stays on the pending list.

The quadratic term of S1 was checked against a second simulation. The
transmission gate of modules 2 and 3 has an on-resistance of 1.6 to 4.0 kOhm
over the swing at typ (2.7 kOhm on average, ``tg_resistance.sp`` run with
ngspice in ``build/review2``), and each CI node takes 21 fF, so RC is about
57 ps. The 50 % delay of a long RC ladder is 0.69 to 0.76 times its Elmore
delay, which gives 39 to 43 ps per N(N+1)/2, against the fitted 36 and 46 ps.
The trip levels and stall levels of S2 were not checked by a second method.

A PMOS-only pass chain that has to carry a 0 latches at any loop width in
these runs, but it leaves B near the PMOS threshold even unloaded, so it
already fails the swing limit at its own output. NMOS-only chains on both
inputs latch the wrong state even with 0.30 um loop devices, and they too
stop their 1 at 57 to 70 % of VDD, below the swing limit. The rule therefore
holds only for drivers that meet the swing limit themselves, which the
transmission-gate chains do and the single-device chains do not, and XX2's
own benches must show it. The runs have no wiring
capacitance, the carry chain ran at typ only, and H, HN and A were ideal
there.

Review of the first landing
---------------------------

The review of the first landing read the generator and ran its cases on
copies of it (L1 to L5). Trial XX2 and FA18 cells drawn with that generator
found L6 and L7, and a random draw of bad inputs found L8. Each case below is
now a test. The "landed" column says what the test does on the generator as
it first landed (commit ``2379e03``), run in a separate work tree with the new
cases and tests copied in, and every test passes on the repaired generator.
signoff's drc, lvs and lef passed on every router case with ``make cases``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 27 25 15

   * - Id
     - Failing case
     - Fix
     - Test that covers it
     - Landed
   * - L1
     - M1.d was checked over a whole net, while the deck measures each merged
       polygon. In ``tests/cases/via_on_landing.sym`` (4 sites, A on two full
       gate columns) a Via1 landed straight on A's poly contact and left a
       0.0609 um2 piece. signoff's drc failed M1.d at (0.96, 1.89).
     - After routing, every merged piece of Metal1 below M1.d is grown along
       a free track. The final measurement refuses any piece of Metal1 or
       Metal2 below M1.d or M2.d.
     - signoff's drc on ``via_on_landing`` in ``make cases``. The cargo tests
       ``every_metal1_piece_meets_m1_d``, ``a_lone_landing_grows_to_m1_d``,
       ``each_piece_of_a_net_is_measured`` and the area limits at 0.09 and
       0.144 um2 and just below.
     - drc failed M1.d at (0.96, 1.89); the cargo test failed.
   * - L2
     - Nothing kept the cell's Metal2 off a pin. In the same cell the pins A
       and B lay wholly under an OBS of Metal2, and signoff's lef check passed
       it. A horizontal Metal2 wire along the poly-contact track over three
       input pins blocks them all.
     - The router keeps Metal2 off each pin's crossing and the crossings
       above and below it. ``udgrid cell`` refuses a cell in which a pin has
       no crossing that takes a Via1 and a Metal2 pad of M2.d area clear of
       the cell's Metal2. Horizontal Metal2 costs four Metal1 steps a step.
     - ``pins_stay_reachable_from_metal2`` on four router cases, and unit
       tests for a free pin, a pin under Metal2, the three pins under a
       horizontal wire, a pad at the M2.b limit (0.555 um bars) and 5 nm
       past it, and a pin narrower than the via enclosure.
     - The new measurement, run on the GDS that the landed generator drew,
       found no crossing for A and B.
   * - L3
     - With one routing pass every test still passed and ``split_cross`` and
       ``metal2_jumper`` came out byte-identical, so no case needed the
       rip-up, and the claim that ``split_cross`` did was not true.
     - The pass count is a setting (``--passes``, 40 by default). The case
       ``negotiation`` fails in one pass and routes in two. The claim about
       ``split_cross`` is corrected here and in ``doc/symbolic.rst``.
     - ``negotiation_needs_a_second_pass`` asserts both outcomes.
       ``split_cross`` still routes in one pass, and its test says so.
     - Failed (no such setting).
   * - L4
     - The contact stack takes the narrower of two neighbouring widths, and
       no test had unequal widths. With ``.max()`` every test passed while a
       stepped run put contacts outside Activ. The Gat.b refusal of split pads
       was never reached.
     - Tests at the limits.
     - ``contacts_inside_activ_wide_then_narrow`` and
       ``_narrow_then_wide`` assert Cnt.c on every diffusion contact.
       ``split_pads_just_past_gat_b_are_refused``: 2.16 um accepted, 2.155 um
       refused. Both cases are in ``make cases``.
     - Passed. With ``.max()`` both stepped tests fail, and without the Gat.b
       refusal the pad test fails (each run on a patched copy).
   * - L5
     - Only seven rule lengths were checked against the 5 nm grid.
       ``poly_contact.lower_y = 1.677`` drew GatPoly, Cont and Metal1 off the
       grid with no message.
     - Every length of ``rules/hv.toml`` must be a whole number of
       nanometres and a multiple of ``grid.manufacturing``. The error names
       the key.
     - ``off_grid_length_is_named`` (1.677 refused),
       ``on_grid_length_is_accepted`` (1.675) and
       ``length_below_a_nanometre_is_refused``.
     - Failed.
   * - L6
     - A small PMOS at the top of its zone got a strap 0.16 um from the VDD
       rail, and signoff's drc failed M1.b there.
     - A strap that is not joined to its zone's rail keeps M1.e from it. Its
       contacts are pulled in where needed, and a device too narrow for the
       endcap along y gets a 0.26 um strap with the endcap along x. The final
       measurement refuses Metal1 within M1.e of another net's rail. INV_1's
       NMOS drain strap moved up by 0.03 um as a result.
     - signoff's drc on ``zone_edge`` (W 0.60 and 0.30 um at both zone
       edges) in ``make cases``, ``straps_keep_m1_e_from_the_rails`` and the
       rail limits at 0.22 um and 5 nm closer.
     - drc failed M1.b at (0.48, 0.32) and (0.48, 4.72); the cargo test
       failed.
   * - L7
     - In a trial FA18 a vertical Metal2 wire ended 0.17 um from a
       horizontal Metal2 wire on the next track, and signoff's drc failed
       M2.b.
     - The router measures Metal2 spacing between the drawn wires with their
       line ends, Euclidean as the deck does. The final measurement checks
       M1.b and M2.b between every pair of drawn shapes, within one net too,
       and a gap between two facing shapes of one net is filled.
     - Unit tests for a line end facing another net's wire one track away
       (router and final measurement), the M2.b limit at 0.21 um and 5 nm
       closer, the same gap within one net refused unless filled, and the
       notch fill.
     - The router's own test passed on the landed code, which already
       flagged this pair between two nets. The trial FA18 is not kept, so the
       exact shape that failed was not rerun. A notch within one net, which
       the landed router did not check, would fail M2.b the same way, and it
       is now filled and measured.
   * - L8
     - A random draw of 400 single-line mutations (seed 1219) found inputs
       accepted without a word: repeated ``cell``, ``sites``, ``ports`` and
       ``pin`` statements, a port listed twice, a net that is also a port,
       nets named ``.`` or ``A/20`` and cells named ``:`` or ``A/0``.
     - Each is refused with the file and line. Names are identifiers
       (``[A-Za-z_][A-Za-z0-9_]*``), and two names that differ only in case
       are refused, because SPICE reads them as one.
     - A case in ``tests/cases/`` and a test in ``tests/reader.rs`` for each.
     - 20 of the 26 reader tests, as first written, failed.

Two further faults were found while these were repaired. A ``route`` line
that named an uncontacted series node crashed the generator, because the
growth of small nets looked for a terminal of every net in the route. The
growth now works on pieces, and ``route_naming_a_series_node_builds`` covers
it (it failed on the landed code). Names that differ only in case were
accepted. ``names_differing_only_in_case_are_refused`` covers that.

The review also found that the layout modules imported each other in a loop:
``Shape`` lived in ``cell.rs`` and ``Terminal`` in ``place.rs``. Both now live
in ``src/layout/drawing.rs`` with ``Drawing`` and ``Label``, below the placer,
the router and the final measurement (``check.rs``), and ``cell.rs`` uses
them all, so the layout half reads in the order of the flow.

A probe of larger cells
~~~~~~~~~~~~~~~~~~~~~~~

Before XX2 and FA18 are drawn, the repaired generator was tried on 434 cells
that no test keeps: 21 drafts in the manner of XX2 (5 to 9 sites) and FA18 (8
to 11 sites), 13 small cases at the edges of the format, and 400 random cells
of 4 to 11 sites from two seeded generators, each with a schematic written
from its slots. Every cell that udgrid drew was judged by signoff's drc, lvs
and lef checks. The first run found two faults of the placer, both now
repaired and kept as cases:

* where a run steps in width at L 0.55 um, the wider device had 0.205 um of
  Activ past its poly, and signoff's drc failed Act.c in 31 cells
  (``step_long_gate`` in ``make cases``, and
  ``wider_device_keeps_act_c_at_a_long_gate``);
* a tie on a column that already held diffusion of its zone was drawn over
  the source, and drc failed pSD.j, CntB and Cnt.g1 there (now refused,
  ``tie_on_a_diffusion_column_is_refused``).

It also found that a pin placed next to another net's poly contact was
reported as a routing failure. Such a pin line is now refused with the net
it crowds (``pin_crowding_another_net_is_refused``).

In the second run, on the repaired generator, udgrid drew 342 of the 434
cells and refused 92, and signoff's drc, lvs and lef passed on all 342. Of
the refusals, 45 are pins that crowd another net, 6 are ties on diffusion,
11 leave a terminal with no free path (9 of them pins boxed in on Metal1,
whose Metal2 is kept for the block's router, and one an XX2 draft with every
gate column split), 13 leave a piece below M1.d with no room to grow and 17
still overlap after 40 routing passes. Those last 30 include three of the
FA18 drafts, two of which still overlap after 400 passes. The refusals are correct, because no
shape is drawn that breaks a rule, but they show that a dense cell with
split columns throughout can exceed what the router finds. The FA18 cell
must be drawn so that it routes, and ``signoff/pending`` keeps this as
``plan:router:dense_drafts`` until it is.

Review of the central stage
---------------------------

The central stage ended SIGNOFF PASS. Probes of what landed (a second block
through the project's flow, long carry chains, a weak driver, a fast corner
and two random draws) and a review of the plan of the second and third
stages found ten cases, C1 to C10, and the architecture carries the fix of
each. The repairs came in two parts ahead of the second stage's cells. The
first part covered C1, C9 and a path of XX2 cells that the parity-tree probe
routed but did not simulate, and the second part C2, C3 and C10, all in the
table below. C4 to C8 come with the cells and the block of the second and
third stages. Run names refer to the runs lists of ``doc/cells.rst`` and,
for B, ``doc/block.rst``.

.. list-table::
   :header-rows: 1
   :widths: 8 32 25 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A chain of eight extracted FA18 cells, every stage propagating and
       every input behind INV_1, left its last carry at 69.7 % of VDD 5 ns
       after a rising carry at slow (91.9 % at typ) and at 29.2 % after a
       falling one. It took 3.2 to 3.3 times as long as four stages, so
       FA18's derates for four do not bound it. Switching every stage from
       kill to propagate with the first carry at 0 lifted the carries to
       about 74 % of VDD for a moment.
     - A restoring cell after at most four FA18 in a carry chain (two INV_1
       now, BUF_4 once it exists), stated in FA18's Liberty comment and in
       ``doc/cells.rst``, section "Carry chains".
     - The ``carry8`` bench (``doc/cells.rst``, section "The long carry
       chain bench", run N2) in signoff's spec check at typ and slow. The
       plain chain leaves CO7 at 69.1 % after a rising ripple and 28.4 %
       after a falling one at slow (91.6 % and 6.6 % at typ), and at 30.8 %
       at slow after every stage turns from kill to propagate. Its rows
       ``carry8_low`` and ``carry8_high`` (35.45 % and 64.56 % at slow,
       where stage 0 stops or starts generating) stay on
       ``signoff/pending`` as listed misses. The same chain with two INV_1
       after the fourth adder meets ``carry8_restored_low`` and
       ``carry8_restored_high`` at both corners (4.02 % and 96.74 % at
       slow). Eight plain stages take 3.25 to 3.28 times as long as four.
   * - XX2 path
     - A parity tree of seven XX2 cells routed clean, but no bench measured
       three XX2 in series between an input INV_1 and an output INV_1,
       where the first input reaches the last X through pass devices in all
       three cells.
     - The ``xx2_path`` bench, and XX2's unrestored depth stated in its
       Liberty comment as FA18's is.
     - ``xx2_path`` (``doc/cells.rst``, section "The XX2 path bench", run
       T1) over the 240 ordered transitions of its four inputs, with the
       path through the A pins and, in a second copy, through the B pins.
       Its rows ``xx2_path_low``, ``xx2_path_high``, ``xx2_path_b_low`` and
       ``xx2_path_b_high`` are met at typ and slow (lowest 1 99.588 % at
       slow, highest 0 0.0023 %), so XX2's Liberty states an unrestored
       depth of three. No fourth stage was benched, and no stage had both
       pins driven by XX2 outputs at once.
   * - C9
     - Two harmless resizes of XX2 (XMPC at 1.8 um, or XMPB at 0.55 um,
       each made alike in the symbolic source and the schematic) made
       ``rca4_carry`` stop at typ with "Transient op failed, timestep too
       small", because every stepping method failed on the operating point
       (runs V2 and V3). The unchanged cells already needed dynamic gmin
       stepping.
     - ``rca4_carry``'s deck sets every named node of both copies to its
       level at the first vector with ``.nodeset``, worked out from the
       bench's description. ``carry8`` starts the same way. The figures of
       the unchanged cells moved by at most 0.0004 ps (run V1).
     - ``XmpcWide`` and ``XmpbNarrow`` in
       ``tests/benches/test_carry_start.py``, in ``make test``. Each draws
       the resized XX2 in a copy of the project and runs ``signoff sim`` of
       ``rca4_carry`` at typ there. Both failed on the deck before the fix
       and pass with it, inside ``carry_low`` and ``carry_high``. The same
       copies met both rows at slow as well (runs V4 and V5).
   * - C2
     - A core narrower than about 19 um stopped in the power grid with
       PDN-0185, because the platform placed its Metal4 straps at a fixed
       6 um offset and 24 um pitch. A core origin off the track grids was
       snapped by OpenROAD with only a warning (IFP-0028) and lost a row.
     - ``block/platform/pdn.tcl`` places one VSS and VDD pair for every
       24 um of core width, at least one, centred in the core and on the
       Metal4 tracks. ``block/flow/floorplan_grid.tcl`` stops the flow
       before the floorplan with a message when the core origin is off whole
       sites, the core is not whole sites and rows, or a die or core edge is
       off the track pitches (``doc/block.rst``, section "The grid check").
     - ``tests/block_flow_test.sh`` in ``make check`` (``make
       block-test``). The small block ``parity3``, a core 14.40 um wide,
       routes with no TritonRoute violation, as does a copy one site and
       one row over. Four off-grid copies each stop with their message
       (``doc/block.rst``, runs B4 and B6). The old ``pdn.tcl`` gave
       PDN-0185 on both small cases (run B5). ``rca4`` still passes
       signoff's routed check with its straps moved onto the tracks (run
       B2).
   * - C3
     - A random draw of 400 mutations of the ``.sym`` files accepted a net
       declared in ``nets`` that no device uses (``nets nx px input`` in
       XX2) without a word.
     - ``udgrid cell`` refuses a declared net, or a port other than VDD and
       VSS, that is on no gate, source or drain, and names the file and the
       line of its declaration (``doc/symbolic.rst``, section "Device
       terminals").
     - ``tests/cases/unused_net.sym`` and ``unused_port.sym``, refused in
       the reader tests of ``cargo test``, beside ``net_on_one_terminal.sym``
       and ``port_on_one_terminal.sym``, accepted with the name on exactly one
       terminal. XX2 with ``nets nx px input`` is refused on its ``nets``
       line. The four cells and every router case draw byte-identical GDS
       with the rule.
   * - C10
     - OpenSTA's ``report_dcalc`` of the committed tables at the centres of
       table cells was off by up to 6.5 % and 55 ps on a delay at typ, and
       62 of 80 centre delays were too small, because delay is concave in
       the input slew and the slew steps were 2.5 to 3 times wide. The
       grid points agreed within 1.1 %.
     - Tables of 14 input slews and 9 loads in steps of 1.2 to 1.5, chosen
       by ``benches/grid_study.py`` from a fine sweep of every timing group
       at typ and slow (``doc/cells.rst``, section "Between grid points",
       runs L3 to L5).
     - The ``lib_centres`` bench in signoff's spec check at typ and slow,
       which simulates the centre of every table cell of one timing group
       of each cell and compares OpenSTA's ``report_dcalc`` there, with the
       rows ``liberty_centres_inv_1``, ``liberty_centres_xx2`` and
       ``liberty_centres_fa18``, and its tests in
       ``tests/benches/test_lib_centres.py``. On the old tables every group
       gave 89 of 1728 figures past 5 % and 2 ps at typ and 52 at slow (run
       L1). On the new ones every centre of every group of the three cells
       is within 0.71 of the tolerance (run L5), except FA18's A to CO under
       B & !CI with A falling. There CO rests at half of VDD while module 3
       hands over, so the 50 % delay jumps between two loads and no grid
       serves it (up to 136 ps, 20 %, at typ). ``liberty_centres_fa18``
       stands on ``signoff/pending`` as a listed miss. HA_1, added later,
       drives CO from a NAND and an inverter and meets
       ``liberty_centres_ha1`` (run I4). The characterisation of both
       corners takes about five times as long.
   * - C4
     - The block's synthesis wrote its netlist unmapped, so a constant of
       the increment lane would reach OpenROAD as a literal 1, which becomes
       a power net that TritonRoute refuses. HA_1's B feeds pass devices, so
       the tie drives the first S through a pass PMOS.
     - Yosys maps every constant onto ``tie_hv`` with ``hilomap -singleton``
       (``block/flow/synth.tcl``). TIE's HI pull-up has INV_1's width
       (2.2 um), so the tied B sees the same source as the benches give
       every input (``doc/cells.rst``, section "TIE").
     - signoff's routed check on ``rca4`` with the lane, the tie placed and
       LVS matched (``doc/block.rst``, run B9), and the ``inc_carry`` bench
       with the extracted tie in it, whose rows ``inc_carry_low`` and
       ``inc_carry_high`` are met at typ and slow (``doc/cells.rst``, run
       I3).
   * - C5
     - FA28 and DFFR_1 were planned to enter the library in one step and the
       block in a later one, but signoff's routed check fails on a listed
       row cell that the block does not use.
     - Each cell enters the block in the change that adds it. TIE and HA_1
       came with the increment lane in one change.
     - The routed check with TIE and HA_1 in ``[library] cells`` and in the
       block (run B9). FA28 and DFFR_1 are not built yet.
   * - C6
     - Once BUF_4 drives SUB, ``rca4_sta`` would time OpenSTA from the SUB
       port through BUF_4 while the simulated chain was still driven by
       INV_1, so the derate's margin could absorb BUF_4's delay and
       ``carry_sta_bound`` pass with too small a derate. The flow of
       OpenROAD-flow-scripts also removes buffers before timing-driven
       placement and buffers every port by default.
     - Both carry decks drive SUB through the same BUF_4 as the block, and
       ``rca4_sta`` times both sides from the first adder's CI, with the
       OpenSTA path required to pass through ``sub_buffer``, a ``buf_4_hv``,
       right before ``add0/CI`` (``doc/block.rst``, section "The carry
       benches"). The project's own ``pnr.tcl`` has no repair, buffering or
       resizing step, so the drivers stay as the Verilog places them.
     - ``rca4_sta`` and ``rca4_carry`` in signoff's spec check at typ and
       slow (``doc/block.rst``, run B14, and the whole run of the closing
       CI). ``carry_sta_bound`` is now set by the falling edge. The platform
       folder of OpenROAD-flow-scripts, with ``DONT_BUFFER_PORTS`` and
       ``set_dont_touch`` on the drivers, is not built yet
       (``plan:block:orfs_platform`` on ``signoff/pending``).
   * - P1
     - In the block, the increment lane's INC3 reached 88.2 % of VDD at
       slow, and never settled with every sum at max_capacitance.
     - HA_1's S and CO come from inverters, CO through a NAND.
     - ``inc_block`` and ``inc_block_max``, typ and slow.
   * - P2
     - In the block, S[3] reached 88.4 % of VDD at slow after a full
       ripple, charging its port and wire through FA18's pass devices.
     - Two INV_1 restore each sum before its port.
     - ``add_block``, typ and slow.
