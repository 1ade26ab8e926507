The FA18 swing bench
--------------------

``fa18_swing`` (``benches/fa18_swing.sp``) does for FA18 what ``xx2_swing``
does for XX2. It steps one ``fa18_hv`` through every ordered pair of distinct
input vectors ABCI, with 10 fF on S and on CO. Each input is driven by an
INV_1 fed by an ideal source at the complement of the wanted level, with
100 ps edges. The vectors change every 10 ns, and the levels are read 5 ns
after the 50 % crossing of the last FA18 input to change.

Sequence
~~~~~~~~

Three inputs give 56 ordered transitions. Every vertex of the complete
directed graph on the eight vectors has as many edges in as out, so the graph
has an Eulerian circuit, and one sequence of 57 vectors makes each transition
exactly once. ``benches/sequence.py`` writes the lexicographically first such
circuit from 000. At each vector it takes the smallest next vector from which
the transitions not yet made can still be walked in one piece, so the result
is deterministic. For two inputs it gives exactly the XX2 sequence, and a
test holds both benches to the generator. The vectors below were printed by
``python3 benches/sequence.py 3`` and copied into
``benches/fa18_swing.toml``:

.. code-block:: text

   000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010
   001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101
   010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110
   100 111 101 110 101 111 110 111 000

Both descriptions set ``every_transition = true``, so ``benches/swing.py``
refuses a sequence that misses or repeats a transition before it reads any
waveform. Over the sequence A, B, CI, S, CO, H and HN each rise 16 times.
Module 1's path of design review R11 (B falling with A held at 0) occurs
twice, as 010 -> 000 and 011 -> 001.

The deck
~~~~~~~~

The deck is written by a program, not by hand:

.. code-block:: text

   python3 benches/swing_deck.py benches/fa18_swing.toml -o benches/fa18_swing.sp

``benches/swing_deck.py`` takes the vectors, inputs, outputs and copies from
the description, and the title, cell, load, edge and step limit from its
``[deck]`` table. The cell's pins are the inputs, then the outputs in the
description's order, then VDD and VSS, which is FA18's port order. A test
fails when the committed deck differs from the program's output, and the
same program, given the XX2 description, writes the elements of
``xx2_swing.sp`` line for line.

The deck has the four copies of ``xx2_swing``. The copy driven by INV_1 alone
gives the figures that the specification judges, and the others have one,
two and three always-on transmission gates of INV_1 sizes after each INV_1
(second review, S2). Each copy has the cell's supply, the loaded drivers'
supply and a third supply feeding an identical set of idle drivers, and the
energy is the first two less the third (design review, R6). The steps are
limited to 50 ps, as in ``xx2_swing``. One run of the 570 ns transient took
52 s at typ and 54 s at slow (run F1), against about 9 s for ``xx2_swing``.

Figures
~~~~~~~

The figures are those of ``xx2_swing`` over S and CO, with one worst delay
for each output as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``low_max_pct``
     - The highest settled 0 of S and CO over all 56 transitions, in % of
       the cell's VDD. An output at the wrong level counts at its full
       distance from the rail.
   * - ``high_min_pct``
     - The lowest settled 1, likewise.
   * - ``delay_max_ps``
     - The longest delay from the 50 % crossing of the last input to change
       to the last 50 % crossing of an output that changes.
   * - ``s_delay_max_ps``, ``co_delay_max_ps``
     - The same for S alone and for CO alone.
   * - ``energy_fj``
     - The energy of the cell's and the loaded drivers' supplies less the
       idle drivers', from the first transition to the end, over 56.

``swing.py`` names the per-output delays after the outputs of the
description, so ``xx2_swing`` now also prints ``x_delay_max_ps`` and
``xn_delay_max_ps``. Its other figures keep their names and values (run F1).
The weak-drive copies print every figure with ``tg1_``, ``tg2_`` and ``tg3_``
in front.

Results
~~~~~~~

FA18's layout is not drawn yet, so the figures below are from the schematics
of FA18 and INV_1 (``--schematic``). For these runs ``fa18_hv`` was listed as
a cell in a working copy of ``signoff/hvadders.toml``, which is not
committed.

.. list-table:: ``fa18_swing`` on the schematics (run F1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct``
     - 0.0011 (S, 110 -> 011)
     - 0.0023 (S, 001 -> 011)
     - at most 5
   * - ``high_min_pct``
     - 99.999 (S, 000 -> 100)
     - 99.996 (S, 000 -> 100)
     - at least 95
   * - ``delay_max_ps``
     - 564.8
     - 879.3
     -
   * - ``s_delay_max_ps``
     - 564.8 (000 -> 100)
     - 879.3 (000 -> 100)
     -
   * - ``co_delay_max_ps``
     - 432.0 (011 -> 001)
     - 691.7 (011 -> 001)
     -
   * - ``energy_fj``
     - 235.3
     - 191.7
     -

Both rows of the specification, ``fa18_low`` and ``fa18_high``, are met at
both corners with the same wide margin as XX2. The slowest output is S after
000 -> 100, which is XX2's own worst case (H rises through XMPB while XMNL
holds it until HN has fallen) followed by S taking H through XMPS, as CI = 0.
CO is slowest after 011 -> 001, where B falls with A held at 0 and CO must
follow A through module 3 once H and HN have changed. A transition costs
33 % more energy than in XX2 (176.6 fJ at typ on the schematic), for eight
more devices, a third input and a second output.

.. list-table:: Inputs through transmission gates, schematics (run F1)
   :header-rows: 1

   * - Levels
     - ``low_max_pct`` typ / slow
     - ``high_min_pct`` typ / slow
     - ``s_delay_max_ps`` typ / slow
     - ``co_delay_max_ps`` typ / slow
     - ``energy_fj`` typ / slow
   * - 1
     - 0.0013 / 0.0035
     - 99.998 / 99.967
     - 778.2 / 1216.0
     - 480.9 / 734.3
     - 243.0 / 195.2
   * - 2
     - 0.0019 / 0.019
     - 99.994 / 99.688
     - 1021.1 / 1591.9
     - 637.4 / 943.1
     - 255.8 / 204.3
   * - 3
     - 0.0035 / 0.095
     - 99.946 / 98.480
     - 1301.2 / 2027.7
     - 841.8 / 1205.3
     - 273.3 / 216.5

Every weak-drive copy settled to the right level on both outputs after all
56 transitions, so no input behind pass devices failed to overturn module 1's
loop. The worst of them is S at 98.48 % of VDD behind three levels at slow,
after 000 -> 100. S follows A there through XMPB and XMPS, and A itself,
behind three gates and loaded by FA18's input, is still about 1 % below VDD
when S is read.

Energy hand check
~~~~~~~~~~~~~~~~~

``benches/fa18_energy_check.py`` runs the count of ``xx2_energy_check.py`` on
FA18 and shares its code. The capacitance of every node comes from the
schematic's device sizes and the kit's PSP parameters at ``mos_tt``, as for
XX2, with 10 fF added on S and CO. A, B, CI, S and CO rise as their functions
give over the sequence, and so do H and HN (A ^ B and its complement).

The inner nodes nx and px follow a switch-level rule, which the script
applies to the schematic at each vector. A device conducts when its gate's
logic level turns it on. An inner node takes the level of whatever rail,
port, H or HN the conducting devices join it to, and it keeps its level when
nothing does. Every rise is counted at full swing, although nx stops near
VDD - VTN and px falls only to about \|VTP\|. The rule gives XX2's
three rises each, as counted for XX2 before, and it was not changed after the
FA18 comparison.

.. list-table:: Hand count at typ (run F2)
   :header-rows: 1

   * - Node
     - C (fF)
     - Rises
   * - A
     - 10.26
     - 16
   * - B
     - 9.43
     - 16
   * - CI
     - 6.25
     - 16
   * - S, CO (10 fF load included)
     - 11.67 each
     - 16
   * - H
     - 10.57
     - 16
   * - HN
     - 8.52
     - 16
   * - nx, px
     - 0.70, 0.81
     - 10, 9

The hand count gives 215.5 fJ per transition and the schematic's plain
ngspice run 235.3 fJ, a ratio of 1.09 (run F2), the same as XX2's. The test
``tests/benches/test_fa18_energy.py`` fails past 30 %. As for XX2, the count
treats every capacitance as grounded and leaves out the short-circuit current
and the loop's fight.

Runs
~~~~

These runs were made on this machine at the commit that added this section.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - F1
     - ``signoff sim signoff/hvadders.toml fa18_swing --schematic --corner typ``
       and ``--corner slow``, and the same for ``xx2_swing``
     - schematics, with ``fa18_hv`` listed in a working copy of the configuration
   * - F2
     - ``python3 benches/fa18_energy_check.py``
     - schematics, plain ngspice, typ
