Results
=======

The library has INV_1, INV_4, BUF_4, TAP, TIE, XX2, HA_1 and FA18 so far.
INV_4 and BUF_4 are compared with the kit's drivers below. The delay and
energy of XX2, FA18 and HA_1 on their swing benches are in ``doc/cells.rst``.
The comparison with the kit's ``sg13g2_xor2_1`` and ``sg13g2_xnor2_1`` comes with the
characterisation.
The kit has no full-adder cell, so the adders will be compared with our own
FA28.

Area
----

Areas are those of signoff's lvs check (``signoff run
signoff/hvadders.toml`` on this machine, 2026-12-19, for TIE ``signoff
run signoff/hvadders.toml --only drc,abutment,lvs,lef,original`` on
2026-12-20, and for HA_1 run W5 of "Cells", section "Runs").

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``inv_1_hv``
     - 1.92 x 5.04
     - 9.6768
   * - ``tap_hv``
     - 0.96 x 5.04
     - 4.8384
   * - ``xx2_hv``
     - 6.72 x 5.04
     - 33.869
   * - ``fa18_hv``
     - 10.56 x 5.04
     - 53.222
   * - ``tie_hv``
     - 2.88 x 5.04
     - 14.515
   * - ``ha_1_hv``
     - 11.52 x 5.04
     - 58.061

Carry chain delay
-----------------

The ``rca4_carry`` bench ripples a carry from SUB, the first carry in,
through the four FA18 cells of the block's chain to CO3, with every stage
propagating and the chain driven and loaded as in the block (``doc/cells.rst``,
section "The carry chain bench"). The ``rca4_sta`` bench simulates the same
two ripples and times the same path in OpenSTA on the routed netlist, from
add0/CI to add3/CO, with the corner's Liberty and the derates that FA18's
Liberty states for a chain of four (2.3 on a rising carry, 1.6 on a falling
one). Neither side holds the block's routing. The figures are from ``signoff
sim signoff/hvadders.toml rca4_sta --corner typ`` and ``--corner slow``
(run O3 of ``doc/cells.rst``), on the extracted netlists. The Liberty sums
come from O3's OpenSTA script run again with both derates at 1 (run O4).

.. list-table:: First carry in to carry out (run O3)
   :header-rows: 1

   * - Figure
     - typ (ps)
     - slow (ps)
   * - simulated, rising carry
     - 959.1
     - 1524.8
   * - simulated, falling carry
     - 678.2
     - 1107.5
   * - OpenSTA, Liberty sum, rising (run O4)
     - 458.8
     - 792.0
   * - OpenSTA, Liberty sum, falling (run O4)
     - 467.8
     - 779.9
   * - OpenSTA, derated, rising
     - 1055.4
     - 1821.6
   * - OpenSTA, derated, falling
     - 748.4
     - 1247.7
   * - derated over simulated, the smaller edge
     - 1.100 (rise)
     - 1.127 (fall)

On the tables of 14 slews and 9 loads (run L5 of ``doc/cells.rst``) the
derated delays rose to 1066.3 ps rising and 753.4 ps falling at typ and to
1850.8 and 1275.7 ps at slow, and the smaller ratio to 1.111 (typ) and 1.152
(slow). The simulated ripples did not change.

The plain Liberty sum misses the simulated rising ripple by a factor of 2.09
at typ and 1.93 at slow, and the falling one by 1.45 and 1.42. The rising
carry passes every stage through the PMOS of a transmission gate, and B flips
with SUB in these ripples, so each stage's H dips while its XX2 settles. The
``carry_sta_bound`` row of ``signoff/hvadders.toml`` requires the derated
delay to be at least the simulated one on both edges, at both corners.
OpenSTA warns of any derate above 2.0 (Warning 469) and applies it all the
same, so the bench accepts that one warning where the Liberty states such a
derate.

Drivers against the kit
-----------------------

INV_4 and BUF_4 are compared with the kit's ``sg13g2_inv_4`` and
``sg13g2_buf_4`` at the kit's typical corner, which is the ``mos_tt``
section of both MOS model libraries at 25 C. Each library runs at its own
nominal supply: 1.2 V for the kit's core cells, as the name and the
``nom_voltage`` of the kit's typical Liberty (``sg13g2_stdcell_typ_1p20V_25C``)
give it, and 3.3 V for ours, as at our typ corner. The kit's cells are thin-oxide
devices at 1.2 V and ours thick-oxide devices at 3.3 V, so the table shows the
cost of the thick-oxide devices and their supply for a driver of four times
each library's INV_1, not the merit of either layout.

``benches/kit_drivers.py`` writes one deck for each cell and runs it in plain
ngspice. An ideal ramp of 100 ps from 0 to 100 % of the supply drives the
library's own INV_1, which shapes the edge into the cell under test. The
cell drives four of its library's INV_1, whose outputs are left open. The
shaping INV_1, the cell and the four loads each have a supply source of
their own. Every netlist is the one that ``signoff extract`` writes, ours
from our layouts and the kit's from the kit's layout (the project's
configuration accepts the kit's cell names). The delay runs from the cell's
input to its output at 50 % of the supply, and the slew from 20 % to 80 %.
The energy of an edge is the power of the cell's own supply integrated over
the 5 ns after the ramp starts, less the leakage read over the last 1 ns of
that window, and the energy per transition is the mean of the two edges.
Each output must be within 1 % of its rail at the start and the end of that
last nanosecond. The subtracted leakage is below 0.01 % of every energy in
the table. Areas are the ``SIZE`` of each cell's LEF. The figures are from
run K5 ("Cells", section "Runs").

.. list-table:: Drivers at a fanout of four of their own library's INV_1, typical corner (run K5)
   :header-rows: 1

   * - Cell
     - Library
     - Supply (V)
     - Area (um2)
     - Delay rise / fall (ps)
     - Slew rise / fall (ps)
     - Energy per transition (fJ)
   * - ``inv_4_hv``
     - hvadders
     - 3.3
     - 24.19
     - 82.9 / 61.1
     - 76.7 / 68.6
     - 232.9
   * - ``sg13g2_inv_4``
     - kit
     - 1.2
     - 10.89
     - 31.7 / 36.3
     - 29.1 / 29.7
     - 14.24
   * - ``buf_4_hv``
     - hvadders
     - 3.3
     - 29.03
     - 192.1 / 205.5
     - 77.9 / 69.8
     - 401.9
   * - ``sg13g2_buf_4``
     - kit
     - 1.2
     - 14.52
     - 76.7 / 64.0
     - 29.7 / 22.8
     - 24.96

Our INV_4 takes 2.22 times the area of the kit's, its mean delay is 2.12
times as long (72.0 against 34.0 ps) and it draws 16.3 times the energy.
For BUF_4 the factors are 2.00, 2.83 (198.8 against 70.3 ps) and 16.1. The
supplies alone give a factor of 7.56 in energy. The rest is capacitance,
since 2E / VDD\ :sup:`2` is 42.8 fF for our INV_4 and 19.8 fF for the
kit's. Each cell sees the edge that its own library's INV_1 makes, 114 ps
(falling) and 191 ps (rising) at our INV_4's input against 41 and 68 ps at
the kit's, because INV_4's input is four INV_1 loads.

The two edges' energies are not meaningful one by one. The gates of the
cell's own PMOS couple its input to its supply, so the supply takes charge
back while the input rises. Our INV_4 draws 516.6 fJ on its rising output
and returns 50.8 fJ on its falling one.

As a hand calculation, our INV_4's energy per transition is half of
C VDD\ :sup:`2`, where C is what Y takes over a cycle. That is four INV_1
pins of 7.97 fF each, from the count in "Cells", section "INV_1 pin
capacitance", and 9.06 fF of INV_4's own: 3.36 fF of drain junctions,
2.94 fF of drain overlaps counted twice because A falls as Y rises, and
2.76 fF of extracted wiring with the capacitor to A counted twice. The
40.96 fF give 223.0 fJ against 232.9 fJ simulated, a ratio of 1.044. The
count leaves out the current that flows through both devices while the
input passes. The script requires the ratio to lie between 1 / 1.35
and 1.35, which catches a factor of 2, and
``tests/benches/test_kit_drivers.py`` runs this check.

CI budget
---------

CI must end within 60 minutes on two cores. ``make budget`` runs
``benches/budget.sh``, which times each step on its own. The figures below
are from one run on this machine, which has 8 cores, so a two-core CI
machine will be slower, above all in the parallel parts of ``signoff run``.

.. list-table:: ``benches/budget.sh``, 8 cores
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - ``cargo build --release``, from a clean target folder, crates already fetched
     - 15.4
   * - ``make``, cells and LEF, with the release binary up to date
     - 0.01
   * - ``signoff run signoff/hvadders.toml``, whole
     - 10.0
   * - One ngspice transient of INV_1's extracted netlist, typ
     - 0.52
   * - The same at slow
     - 0.57
   * - Ten such transients in one ngspice session, typ
     - 4.94
   * - The same at slow
     - 4.66

Each transient runs 12 ns at a 1 ps step limit, with a 10 fF load. A transient
costs about 0.45 s inside a session, and starting ngspice with the kit's OSDI
models adds about 0.1 s. That is three times the 0.15 s the architecture
assumed, so ``udgrid char`` must keep its windows short and its step limit no
finer than the slews need, and the characterisation budget will be set from a
timed run on two cores before the central cells are characterised.

``udgrid char`` of INV_1, XX2 and FA18 at typ and slow, as ``make lib`` runs
it (two processes, one ngspice session each), took 195 s when held to two
cores with ``taskset -c 2,3 make lib`` on 2026-12-20, with the netlists
already extracted.

The tables then grew from 5 slews by 5 loads to 14 by 9, so that a timer's
reading between grid points holds ("Cells", section "Between grid points").
Both binaries ran the same command at the same time on this machine
(2026-12-20, run L6), the old one held to cores 0 and 1 and the new one to
cores 2 and 3, with the netlists already extracted.

.. list-table:: ``udgrid char`` of both corners, two cores (run L6)
   :header-rows: 1

   * - Tables
     - Points per arc
     - Wall time (s)
   * - 5 slews by 5 loads
     - 25
     - 157.4
   * - 14 slews by 9 loads
     - 126
     - 933.5

The old binary finished first, and the bench-script tests shared the
machine's other cores for part of the new one's run. The same new run alone,
held to cores 2 and 3, took 788.4 s. Either way the time grows about as the
count of points, five times. The architecture's budget of 15
minutes for the characterisation of both corners will not hold the second
and third stages' cells at this grid, so those stages must make it cheaper,
for example with fewer points in the arcs whose tables are smooth. The
``lib_centres`` bench adds about 40 s a corner to ``signoff run`` (run L5).

The block ``rca4`` and its routed check were timed on 2026-12-20, each held
to two cores, with the cells already built (``doc/block.rst``, runs B1 and
B2). ``make block`` started from an empty ``build/block/rca4``. The plan
allows 5 minutes for the block.

.. list-table:: The block, two cores
   :header-rows: 1

   * - Command
     - Wall time (s)
   * - ``taskset -c 6,7 make block``
     - 10.0
   * - ``taskset -c 6,7 signoff run signoff/hvadders.toml --only routed``
     - 18.5

A whole CI run of ``.ci/run`` on a clean clone with an empty HOME, with INV_1,
TAP, XX2 and FA18, their benches, five faults, the characterisation at both
corners, the block and the carry benches ``rca4_carry`` and ``rca4_sta``, took
13 min 20 s pinned to two cores with ``taskset -c 0,1`` (2026-12-20, on commit
6b1422c), while other jobs shared the machine's other cores. Before the block
and the carry benches it took 9 min 57 s in the same way. It
includes the crate downloads, the cargo and bench-script tests, the router
cases, the OpenROAD read of the LEFs, ``make lib`` and the whole ``signoff
run``. With XX2 as the newest cell and no characterisation, the same run took
118 s on eight cores and 4 min 17 s pinned to two (2026-12-19).

With the long carry chain bench ``carry8``, the XX2 path bench ``xx2_path``
and the two start cases below, the same run took 12 min 8 s pinned to two
cores with ``taskset -c 0,1`` (2026-12-20, on commit eeb8d3d), with the
machine's other cores idle. That is faster than the earlier run, which
shared the machine. Its whole ``signoff run`` ended
SIGNOFF OPEN on the two listed rows of the unrestored chain, and its spec
check took 258 s of it.

With the tables of 14 slews and 9 loads, the ``lib_centres`` bench, the flow
tests and ``udgrid cell``'s refusal of unused names, the same run took 23 min
1 s pinned to two cores with ``taskset -c 0,1`` (2026-12-20, on commit
066f5a2), with other jobs on some of the machine's other cores. It ended
SIGNOFF OPEN on the three listed rows (``carry8_low``, ``carry8_high`` and
``liberty_centres_fa18``), and its spec check took 235 s of it. The
characterisation of both corners is now about 13 minutes of the 23.

With TIE, HA_1 and the block's increment lane, with their benches and TIE's
planted fault, the same run took 31 min 43 s pinned to two cores with
``taskset -c 0,1`` (2026-12-20, on commit b95b4c0), while other jobs used
some of the machine's other cores. Its whole ``signoff run`` ended SIGNOFF
OPEN on four listed rows, with spec taking 356 s and arcs 197 s of it. That
leaves less than 10 minutes below the 40 at which the architecture asks a
stage to make CI faster before it adds cells, and INV_4 and BUF_4 come next.

With INV_4 and BUF_4, every output's tables reaching its max_capacitance,
the block's drivers and limit check, and the ``max_cap`` bench, the same run
took 42 min 8 s pinned to two cores with ``taskset -c 0,1`` (2026-12-20, on
commit b99b049), with the machine's other cores idle. Its whole ``signoff
run`` ended SIGNOFF OPEN on the four listed rows, with spec taking 356 s
and arcs 168 s. The characterisation of both corners took about 27 minutes
of it (``doc/cells.rst``, run M2), against about 13 before. The run is past
the 40 minutes at which the architecture asks a stage to make CI faster, so
the next stage must make the characterisation cheaper before it adds cells
(``plan:char:grid_cost`` on ``signoff/pending``).

With HA_1's output stages and the two benches of the increment lane in the
whole block, ``.ci/run`` on a clean clone of d8ffa80 with an empty HOME took
81 min 49 s on all eight cores (2026-12-21), against 35 min 6 s for the
run on 9bda227 before it. The machine ran about half as fast that day as on
2026-12-20: ``signoff sim`` of ``ha1_swing`` on the first HA_1 took 18.4 s a
corner against the 8 s of run H4, and FA18's characterisation about 144 s a
slew against about 70 s. The characterisation took about 60 minutes of the
run, about 35 for FA18 and 15 for HA_1 at each corner (run H11 gives 814 to
876 s of CPU for HA_1 alone, against 498 s for the first HA_1), and
signoff's spec check 670 s, of which the two new benches take about 1000 s
of CPU time over both corners (runs R4 and R5). The whole ``signoff run``
ended SIGNOFF OPEN on the three listed rows. No run held to two cores was
made of this state. At the day's speed the characterisation alone takes
about an hour on two cores, so ``.ci/run`` is past the 60 minutes of the
budget there. By our estimate from the parts above, the cells before this
change would also have passed 60 minutes on two cores at that speed
(``plan:char:grid_cost`` on ``signoff/pending``).

With the adder's bench ``add_block`` and the sums' INV_1 pairs in the
block, ``.ci/run`` on a clean clone of 12b9a26 with an empty HOME took
56 min 31 s pinned to two cores with ``taskset -c 0,1`` (2026-12-21, later
that day), with signoff's spec check at 881 s, while a run on a clean clone
of the next commit, 52987f6, held to the other six cores with ``taskset -c
2-7``, took 47 min 27 s beside it, with the spec check at 391 s. Both ended
SIGNOFF OPEN on the three listed rows. The run on two cores is inside the 60
minutes of the budget by less than four minutes, and past the 40 minutes at
which the architecture asks a stage to make CI faster. How much of the
difference from the run of d8ffa80 above comes from the machine's speed
was not measured.

The two start cases of the carry bench ("Cells", section "Start") each run
``signoff sim`` on a resized copy of the project. They took 42 s and 44 s
pinned to two cores with ``taskset -c 2,3`` (2026-12-20). With them,
``python3 -m unittest discover -s tests/benches -t .`` took 158 s held in the
same way, against 78 s for the other bench-script tests, so the CI run above
grows by a little under 1.5 minutes.
