XX2 swing bench
---------------

The ``xx2_swing`` bench steps one ``xx2_hv`` through every ordered pair of
distinct input vectors and reports how far X and XN settle from the rails, how
late they switch and how much energy a transition costs. Each output carries
10 fF to ground. Each input is driven by an INV_1, which is fed by an ideal
PWL source at the complement of the wanted level with 100 ps edges, so XX2
sees the edge of a real library cell. The deck is ``benches/xx2_swing.sp``,
and ``benches/swing.py`` reads the waveforms that it writes and prints the
figures. Signoff runs it at typ and slow as the ``[[bench]]`` of that name in
``signoff/hvadders.toml``.

The deck holds four copies of the cell. The copy driven by INV_1 alone gives
the figures that the specification judges. The other three have one, two and
three always-on transmission gates between each INV_1 and the cell (an NMOS of
1.0/0.45 um and a PMOS of 2.2/0.50 um, the INV_1 sizes), so that a weak, slow
input must still overturn XX2's feedback loop (second review, S2).

Every copy has three supplies of its own. The cell and its drivers sit on two
of them. The third feeds a second, identical set of drivers that switch at
the same time and drive nothing. XX2 takes charge through its pass inputs, so
the energy of a transition is counted as that of the cell's supply plus the
loaded drivers' supply, less the idle drivers' supply (design review, R6).
The cell's supply alone gives 56 fJ at typ, less than a quarter of the figure
below.

Sequence
~~~~~~~~

The inputs AB step through 13 vectors, one every 10 ns:

``00 01 00 10 00 11 01 10 01 11 10 11 00``

Each of the 12 ordered pairs of distinct vectors occurs exactly once, among
them 01 -> 00, the path on which the 3T XOR's degraded 0 shows (design review,
R11). Along the sequence X and XN each rise four times, and A and B each
change eight times.

Levels are read 5 ns after the last input edge of each vector, which is the
specification's window. The edge is taken at the 50 % crossing of XX2's own
input pin, so the window follows the later edges of the weak-drive copies.

Figures
~~~~~~~

Every figure covers X and XN after each of the 12 transitions. A 0 or a 1 is
what the function gives for the new vector (X = A ^ B, XN = !(A ^ B)), so an
output at the wrong level is counted at its full distance from the rail.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - ``low_max_pct``
     - The highest settled 0, in % of the cell's VDD at that moment.
   * - ``high_min_pct``
     - The lowest settled 1, in % of VDD.
   * - ``delay_max_ps``
     - The longest delay from the 50 % crossing of the last XX2 input to
       change (the INV_1 output) to the last 50 % crossing of an output whose
       value changes.
   * - ``energy_fj``
     - Energy of the cell's and the loaded drivers' supplies less the idle
       drivers', from the first transition to the end of the sequence,
       divided by 12.

The weak-drive copies print the same figures with ``tg1_``, ``tg2_`` and
``tg3_`` in front. The script stops with a message and a non-zero exit code
when a file, a column or a crossing is missing, a line does not parse, the
samples end early, or an input is not at the level that its vector gives.
Signoff then counts the run as failed. It also writes ``swing_table.csv`` in
the run folder, with every output's level and delay after every transition.

The script knows nothing of XX2. ``benches/xx2_swing.toml`` gives it the
vectors, the input names, the outputs with their functions (for example
``xn = "not (a ^ b)"``), the period, the window, the copies and the supplies.
The FA18 and carry-chain benches can reuse it with their own descriptions.

Results
~~~~~~~

Both corners were run on the schematics of XX2 and INV_1, because XX2's
layout is not drawn yet, with ``signoff sim signoff/hvadders.toml xx2_swing
--schematic --corner typ`` and ``--corner slow``.

.. list-table:: ``xx2_swing``, INV_1 drive, schematic
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Where
     - Limit
   * - ``low_max_pct``
     - 0.0011
     - 0.0032
     - XN after 00 -> 01
     - at most 5
   * - ``high_min_pct``
     - 99.997
     - 99.996
     - X after 01 -> 10
     - at least 95
   * - ``delay_max_ps``
     - 253.0
     - 388.9
     - X after 00 -> 10
     -
   * - ``energy_fj``
     - 256.2
     - 209.4
     -
     -

Both rows of the specification hold at both corners. A whole ``signoff run
signoff/hvadders.toml``, which takes INV_1 from its extracted netlist and XX2
from its schematic, gave 0.0011 and 0.0034 % for the highest 0 and 99.999 and
99.997 % for the lowest 1 at typ and slow.

The figures use steps of at most 50 ps. A run with steps of at most 5 ps moved
the delay and the energy by less than 0.2 % and the levels by less than
0.002 % of VDD, and took eight times as long. One corner takes about 11 s.

With the loop's NMOS removed from a copy of the schematic (a plain ngspice run
at typ), X settled at 38.0 % of VDD after 01 -> 00 and 10 -> 00, and
``low_max_pct`` came out at 38.04, well past the limit.

Weak drive
~~~~~~~~~~

Every copy settles both outputs within 0.5 % of the rails at both corners, so
XX2's loop is overturned through three transmission-gate levels. The lowest 1
of the three-level copy at slow (99.53 %) is X after 00 -> 01.

.. list-table:: ``xx2_swing``, driven through transmission gates, schematic
   :header-rows: 1

   * - Levels
     - ``low_max_pct`` typ / slow
     - ``high_min_pct`` typ / slow
     - ``delay_max_ps`` typ / slow
     - ``energy_fj`` typ / slow
   * - 1
     - 0.0024 / 0.0057
     - 99.998 / 99.994
     - 420.9 / 657.1
     - 268.6 / 216.5
   * - 2
     - 0.0031 / 0.0172
     - 99.997 / 99.958
     - 614.2 / 964.8
     - 289.1 / 231.5
   * - 3
     - 0.0071 / 0.0963
     - 99.987 / 99.527
     - 850.6 / 1331.7
     - 318.3 / 252.5

Energy hand check
~~~~~~~~~~~~~~~~~

``benches/xx2_energy_check.py`` counts the switched capacitance by hand and
compares C x VDD\ :sup:`2` with ``energy_fj`` at typ. It runs the deck in plain
ngspice in a temporary folder, with the kit's ``.spiceinit``, the header
``.lib cornerMOShv.lib mos_tt``, ``.temp 25`` and ``.param vdd=3.3``, and the
schematics of INV_1 and XX2. The test ``tests/benches/test_xx2_energy.py``
fails when the two differ by more than 30 %, which catches a factor of two.

Each node's capacitance to ground is taken from the schematic's device sizes
and the PSP parameters of ``sg13g2_moshv_parm.lib`` at ``mos_tt``:

* a gate on the node adds Cox W L, with Cox from EPSROXO and TOXO, and its
  overlap (Cox W LOV) and outer fringe (CFRW per um of W) on both sides,
* a source or drain on the node adds one overlap and fringe, and its
  junction. The junction has AS = W x 0.34 um at CJORBOT, the perimeter less
  the gate edge (W + 0.68 um) at CJORSTI and the gate edge at CJORGAT, each
  scaled by its large-signal average over a 0 to 3.3 V reverse swing.

Each rise of a node then costs C x VDD\ :sup:`2` from the supplies. The inner
nodes rise three times each: ``nx`` charges towards VDD - VTN when AB becomes
10, and ``px`` recharges when B falls after AB was 01. Both are counted at full
swing, although a run shows them at about 2.1 to 2.4 V, which overstates a
term of 4 % of the total.

.. list-table:: Hand count at typ
   :header-rows: 1

   * - Node
     - C (fF)
     - Rises
   * - A
     - 19.95
     - 4
   * - B
     - 19.95
     - 4
   * - X (with 10 fF load)
     - 13.65
     - 4
   * - XN (with 10 fF load)
     - 13.35
     - 4
   * - nx
     - 1.37
     - 3
   * - px
     - 1.90
     - 3

The hand count gives 251.7 fJ per transition and the simulation 256.2 fJ, a
ratio of 1.018. Note that XX2's two inputs switch more capacitance than its
two loads, because each input carries four gates and two pass-device
terminals.
