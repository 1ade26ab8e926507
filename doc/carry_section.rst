The carry chain bench
---------------------

``rca4_carry`` (``benches/rca4_carry.sp``) holds the four FA18 cells of the
``rca4`` block's carry chain, built and driven as the block builds and drives
them. Signoff runs it at typ and slow on the extracted netlists of FA18, XX2
and INV_1.

.. list-table:: What the chain is made of
   :header-rows: 1

   * - Part
     - In the bench
   * - A0 to A3
     - each from its own INV_1 straight into FA18's A
   * - B0 to B3
     - each from its own INV_1 into XX2's A, with SUB on XX2's B, and XX2's X
       into FA18's B (XN is left open, as in the block)
   * - SUB
     - one INV_1, driving the four XX2 inputs and the first FA18's CI
   * - carries
     - CO of each stage into CI of the next
   * - carry out
     - the last CO into an INV_1 and a second INV_1, with 10 fF on its
       output, as the block restores it before the port
   * - sums
     - 10 fF on each S, the load of the swing benches

The input INV_1 cells have a supply of their own, fed by ideal sources at the
complement of each input's level with 100 ps edges, as in the swing benches.
We add no wiring between the cells. Each cell brings the wiring of its own
layout in its extracted netlist, and the block's routing is not extracted
yet, so the chain is a little faster here than in the block.

The carry nodes are the four COs. ``benches/swing.py`` reads the waveforms,
so ``low_max_pct`` and ``high_min_pct`` have the meaning of the swing
benches, taken over the four carries after every transition. Levels are read
5 ns after the 50 % crossing of the last input to change.

Sequence
~~~~~~~~

The vectors are written A0 A1 A2 A3 B0 B1 B2 B3 SUB and change every 10 ns.
FA18's B sees B ^ SUB, so a stage propagates when A ^ B ^ SUB = 1.

.. list-table::
   :header-rows: 1

   * - Vectors
     - Carries
   * - ``000011110 -> 000000001``
     - rise through all four stages, every stage propagating
   * - ``000000001 -> 111111111``
     - stay at 1 while A and B both change
   * - ``111111111 -> 111100000``
     - fall through all four stages, every stage propagating
   * - ``111100000 -> 111110000`` and back, likewise for B1, B2 and B3
     - stage k generates with SUB = 0, so CO k to CO3 rise and fall again
   * - ``111100000 -> 111100001 -> 111111111``
     - every stage generates, then every stage propagates a 1
   * - ``111111111 -> 011111111`` and back, likewise for A1, A2 and A3
     - stage k kills with SUB = 1, so CO k to CO3 fall and rise again
   * - ``111111111 -> 000011111 -> 000011110``
     - every stage kills, then every stage propagates a 0

Because SUB is the first carry and also feeds the four XX2, the carry can only
ripple through four propagating stages when B changes with SUB. XX2 then
sees both inputs move, and X dips while they cross (on the rising ripple at
typ, X of stage 0 fell from 3.3 V to 2.35 V and was back above 2.9 V 1 ns
after the edge). We chose
A in both ripples so that the dip can only hold the old carry. A stage whose
H falls selects its A, and A equals the old carry there, so no stage can set
the new carry early and shorten the delay.

Figures
~~~~~~~

The bench prints the swing benches' figures and two carry delays.
``benches/rca4_carry.toml`` names them as paths, each from one input to one
output edge over the transitions where the input changes, the output takes
that edge and a condition holds at both vectors. The condition here is that
every stage propagates, and exactly one transition of the sequence meets it
for each edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``low_max_pct``, ``high_min_pct``
     - the highest 0 and the lowest 1 of CO0 to CO3 over every transition,
       in % of VDD
   * - ``carry_rise_ps``, ``carry_fall_ps``
     - from SUB's 50 % crossing, the first carry in, to the last 50 % crossing
       of CO3 as it rises or falls through four propagating stages
   * - ``delay_max_ps``, ``co0_delay_max_ps`` to ``co3_delay_max_ps``
     - the longest delay from the last input to change, over every carry and
       over each

``benches/rca4_carry_deck.py`` writes the deck from the same description, so
the sources and the vectors cannot drift apart. It refuses a description
whose inputs are not A0 to A3, B0 to B3 and SUB in that order or whose outputs
are not the four carries. The paths are part of ``benches/swing.py``, which
refuses a path that names no input or output, has no edge of rise or fall,
or is taken by no transition. ``[energy]`` is optional there, and this
bench has none.

Results
~~~~~~~

.. list-table:: ``rca4_carry`` on the extracted netlists (run Q1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct`` (CO3 after ``000011111 -> 000011110``)
     - 0.022
     - 0.93
     - at most 5
   * - ``high_min_pct`` (CO3 after ``111100000 -> 111110000``)
     - 99.746
     - **93.469**
     - at least 95
   * - ``carry_rise_ps``
     - 1162.6
     - 1915.6
     -
   * - ``carry_fall_ps``
     - 701.4
     - 1152.9
     -
   * - ``delay_max_ps`` (CO3 after ``111100000 -> 111110000``)
     - 1420.3
     - 2362.0
     -

carry_low is met at both corners. carry_high is met at typ and missed at
slow. The lowest 1 comes when stage 0 starts to generate (B0 rises with
A0 = 1 and SUB = 0) and the new carry runs from A0's INV_1 through module 3's
gate of stage 0 and the propagating gates of stages 1 to 3. XX2 first has to
turn B0 into FA18's B, and module 1 then has to move H before the carry
starts, so CO3 crosses 50 % only 2.36 ns after B0. After that it settles as
the tail of an RC ladder of four gates, with a time constant of about 1.0 ns
at slow (0.6 ns at typ). It is at 93.5 % when it is read 5 ns after B0's
edge, at 97.6 % 1 ns later and at 99.1 % 2 ns later. The level is therefore right,
but the chain is too slow for the specification's window at slow. The row
stays on ``signoff/pending`` with that figure. Mending it needs a change of
the cells or of the block (a restoring stage inside the chain, or wider
module 3 gates), which this bench does not make.

Inputs behind transmission gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second copy of the chain in the same deck has A0 to A3 and B0 to B3 each
behind their INV_1 and three always-on transmission gates of INV_1 sizes
(second review, S2), as the ``tg3`` copies of the swing benches. B's gates
end at XX2's input, because in the block B reaches FA18 only through XX2.
SUB keeps the block's drive. Its figures carry ``tg3_`` in front.

.. list-table:: The chain with A and B behind three transmission gates (run Q1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``tg3_low_max_pct`` (CO3 after ``000011111 -> 000011110``)
     - 0.57
     - 3.82
   * - ``tg3_high_min_pct`` (CO3 after ``111100000 -> 111110000``)
     - 96.67
     - 72.96
   * - ``tg3_carry_rise_ps``
     - 1079.5
     - 1787.4
   * - ``tg3_carry_fall_ps``
     - 703.8
     - 1168.1
   * - ``tg3_delay_max_ps``
     - 2127.7
     - 3509.8

Behind three gates, the chain holds the swing limit at typ and misses it at
slow, where CO3 reaches only 73.0 % after the same generate transition (and
98.9 % 7 ns after B0's edge). B0 reaches XX2 later, and A0's three gates sit
in series with the four gates of the chain, so the slow settling above gets
longer still. The ripples take about as long as with the block's drive,
because they start at SUB. We added no row for this
copy, unlike ``xx2_weak_*`` and ``fa18_weak_*``. The weak-drive depth of
"Driving XX2 and FA18" therefore holds for one cell, and not for an input that
feeds a chain of four carries at slow.

Elmore estimate of the carry delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/carry_elmore.py`` compares the ripple delays at typ with an Elmore
estimate of a ladder of four equal resistors, one for each stage's module 3
transmission gate (XMNK and XMPK, 0.3 and 0.6 um), and four node
capacitances. A step into such a ladder reaches 50 % at the far end after

.. code-block:: text

   t = ln 2 x R x (C1 + 2 C2 + 3 C3 + 4 C4)

R is the gate's equivalent resistance over half a swing. A DC sweep of the
extracted XMNK and XMPK, fully on, holds CI at one rail and moves CO from the
other rail to VDD / 2. R is the mean over the sweep of the voltage across the
gate over its current, for each edge. A carry node's capacitance is the charge
that the hand checks' count gives to FA18's CO and to the next FA18's CI, with
CO and CI rising and S falling (S is !CI in a propagating stage). The count
takes the device terms from the model and the wiring from the extracted
netlist, as in "Capacitance from the model". The last node has the
restoring INV_1's A instead of a CI.

.. list-table:: Estimate against the simulation at typ (run Q2)
   :header-rows: 1

   * - Quantity
     - Rise
     - Fall
   * - R (kOhm)
     - 11.55
     - 11.20
   * - Estimate (ps)
     - 666.3
     - 646.2
   * - Simulated, the ``rca4_carry`` ripple (ps)
     - 1162.6
     - 701.4
   * - Simulated over estimate
     - 1.745
     - 1.085

The nodes take 7.31 fF each (1.87 fF at CO and 5.43 fF at the next CI) and
9.85 fF at CO3, where the INV_1 takes 7.97 fF. The test
``ChainAgainstElmore`` in ``tests/benches/test_carry.py`` runs the chain in
plain ngspice and fails when the ratio is outside 1/1.4 to 1.4, which
catches a factor of two either way. The falling ripple agrees. The rising
ripple does not, and that test stands as an expected failure. In a scratch
copy of the deck with each XX2 replaced by a source holding FA18's B at VDD
(run Q3), the rising ripple took 815.8 ps, 1.22 times the estimate. Most of
the gap is therefore XX2's dip while B and SUB cross. With A0 = 0 the dip
reaches H through XMPA and lowers the gate of each XMNK, so the gates
conduct less while the carry rises. We chose the formula and the limit before
computing the estimate, but after seeing the simulated delays.

The test file also holds the cases of the paths (the larger delay picked
with the two transitions in either order, a transition outside the
condition left out, a missing crossing or column failing, and every refusal
of a description), the deck writer's, and the estimate's own (ratios just
inside and just past 1.4, the ladder's weights in both orders, and a
missing netlist, a garbled sweep file and a failed ngspice run, each of
which must fail).

Runs
~~~~

Runs made on 2026-12-20 on this machine, after ``make all`` and ``signoff
extract`` of INV_1, XX2 and FA18.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - Q1
     - ``signoff sim signoff/hvadders.toml rca4_carry --corner typ``, and
       ``--corner slow --out build/signoff/carry_slow``
     - extracted
   * - Q2
     - ``python3 benches/carry_elmore.py --keep /tmp/carry/elmore``
     - extracted, plain ngspice, typ
   * - Q3
     - a scratch copy of Q2's chain deck with the four XX2 replaced by sources
       at VDD, run to 20 ns; the copy is not committed
     - extracted, plain ngspice, typ
