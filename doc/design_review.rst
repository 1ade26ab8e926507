Design review
=============

The design review of the architecture raised eleven findings, R1 to R11. The
architecture carries the fix of each. This table follows every finding to the
test or run that must show the fix holds, and says how much of that exists
now. The library is built in stages, so most rows wait for a part that is not
built yet. Those parts also stand on ``signoff/pending``.

The state below is that of INV_1 and TAP, from udgrid's cargo tests and
``signoff run signoff/hvadders.toml`` on this machine. The whole run ends
SIGNOFF OPEN, with routed, logic, liberty, arcs and spec open through rows of
``signoff/pending``.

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
     - Nothing yet. signoff's routed check on the central block ``rca4`` will
       cover it, and that block is not built yet.
   * - R2
     - The architecture said that the kit's deck skips latch-up. It checks
       LU.b in its main rules and LU.a in its extra rules, both 20 um. With
       ``tapcell -distance 30`` the first tap of an inner row lands 29.76 or
       59.5 um from the row's start, leaving an NMOS 28.5 um from a tie.
     - Breaks sign-off
     - ``tapcell -distance 15`` with ``tap_hv`` as end cap. The statement about
       the deck is corrected.
     - Nothing yet. The routed check's DRC on ``rca4`` will cover it, with a
       planted copy of the block whose tap distance is doubled and which must
       fail LU.b. Neither is built yet.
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
       machine). No library cell uses a split column yet. drc on XX2 comes
       with XX2.
   * - R4
     - Pin capacitance taken at the largest load. FA18's CI sees CO's load
       through module 3 when H is 1, so Liberty would state about 50 fF where
       signoff measures about 13 fF at the lightest load, against a limit of
       1.35 times. A also drives diffusion.
     - Breaks sign-off (arcs)
     - Charge over swing at the lightest table load in the worst input state.
       A, B and CI are all treated as pass inputs.
     - Nothing yet. signoff's arcs check on XX2 and FA18 will cover it, once
       ``udgrid char`` exists.
   * - R5
     - signoff's logic check holds outputs to 10 % of a rail by default, not
       the required 5 %, so an output at 8 % would pass.
     - The swing proof is not met
     - ``levels`` in the locked limits for every output name of the listed
       cells, growing as cells with new output names are built.
     - The locked levels are included by ``signoff/hvadders.toml``. signoff's
       logic check ran INV_1 at typ and slow with them, and 24 steps agreed at
       each corner. The names X, XN, S and CO wait for their cells, so the
       levels item stands on ``signoff/pending``.
   * - R6
     - On FA18's pass arcs the supplies deliver little of the output's charge,
       so supply energy less the load's CV2 goes negative (about -210 fJ at
       20 fF). FA18 also looks cheaper than FA28 because its drivers pay.
     - Degrades results
     - Liberty subtracts CV2 only where the supplies charge the load, as
       signoff does. The adder energy benches drive every input through a
       library cell and count all supplies less the drivers alone.
     - Nothing yet. The adder energy bench, compared at one point with the
       switched capacitance times VDD squared, will cover it. It is not
       written yet.
   * - R7
     - The flip-flop's constraint searches (6 tables of 25 points with 11
       steps, 1,650 transients a corner) were missing from the 15-minute
       characterisation budget, in a CI plan that already used 56 of its 60
       minutes.
     - Breaks the CI limit
     - Constraint tables of 3 by 3, several staggered instances in one
       transient, and a measured budget from the first issue on.
     - Nothing yet. Timed characterisation in CI on two cores will cover it,
       once ``udgrid char`` and DFFR_1 exist.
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
     - Nothing yet. The ``xor3t`` bench at typ and slow will cover it. It is
       not written yet.
   * - R10
     - The unmodified 3T XOR fights itself at A=1, B=0. At ss and 3.0 V its
       pull-up would need about twenty times the width of the pull-down to
       reach 95 %, so ``xx2_high`` fails with ordinary sizing.
     - Breaks the swing rows
     - XX2 has no ratioed input state and keeps ten transistors (for example a
       series NMOS gated by B under the XOR pull-down, a series PMOS over the
       XNOR pull-up and a two-transistor loop).
     - Nothing yet. ``xx2_swing`` at slow will cover it, together with the
       ``xx2_no_feedback`` fault, which must still fail a swing row. Both wait
       for XX2.
   * - R11
     - The 3T XOR's degraded level depends on how the state is reached. B
       falling with A at 0 gives 1.15 to 1.22 V at typ, while A falling with B
       at 0 gives -0.2 to 0.77 V with the load, because gate coupling kicks the
       floating node. A bench on the second path could miss the degradation.
     - The proof point could pass falsely
     - ``xor3t`` drives B falling with A held at 0, at 10 fF. The transition
       benches visit every ordered pair of input vectors.
     - Nothing yet. ``xor3t`` at typ and slow and the ``xx2_no_feedback``
       fault will cover it. Neither exists yet.

Second review
-------------

A second reading of the architecture raised two cases about the pass inputs
and outputs of XX2 and FA18. Neither cell is built yet, so both were tried on
schematics with the shortest simulation that shows them. The scripts are in
``benches/review2``, write their decks and logs to ``build/review2``, and use
the kit's models at typ and slow. Their XX2 is the trial topology of the
architecture (10 devices, a series NMOS gated by B under the XOR pull-down,
a series PMOS gated by B over the XNOR pull-up, and the two-device loop), and
their modules 2 and 3 are eight pass devices. Both cases held for the plan,
and both stand on ``signoff/pending`` until their parts exist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Case
     - What the schematic runs showed
     - Rule for the part, still to be built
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
       and the library documents that depth.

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
