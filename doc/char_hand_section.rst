Hand checks of the Liberty
--------------------------

``benches/char_hand.py`` holds one entry of each kind of figure in the
typical Liberty against a value that we work out by hand or take from a
second ngspice run. Delay, pin capacitance and energy are compared with hand
values, and leakage with a separate operating point. Each comparison is tight
enough to catch a factor of two, and the delay check also catches swapped
rise and fall tables. ``tests/benches/test_char_hand.py`` reads the Liberty
in ``lib/typ`` when it runs and fails past the limits below. It also fails
when a Liberty file or an extracted netlist is missing or cannot be read,
when the units or the corner are not the ones assumed here, and when ngspice
does not print a figure.

.. list-table:: Results at typ, slew 0.05 ns and load 0.02 pF (runs K1 and K2)
   :header-rows: 1

   * - Figure
     - Hand or second run
     - Liberty
     - Liberty over hand
     - Limit
   * - INV_1 ``cell_rise``
     - 96.5 ps
     - 120.0 ps
     - 1.243
     - 35 %
   * - INV_1 ``cell_fall``
     - 77.1 ps
     - 94.3 ps
     - 1.224
     - 35 %
   * - INV_1 rise over fall
     - 1.252
     - 1.272
     - 1.016
     - 15 %
   * - INV_1 A ``rise_capacitance``, ``fall_capacitance``
     - 7.97 fF
     - 6.468 fF, 6.465 fF
     - 0.811, 0.811
     - 30 %
   * - FA18 A to S, ``!B & !CI``, ``rise_power`` + ``fall_power``
     - 0.1456 pJ
     - 0.1491 pJ
     - 1.024
     - 35 %
   * - INV_1 leakage, ``!A``
     - 0.394 pW
     - 0.394 pW
     - 1.001
     - 5 %
   * - INV_1 leakage, ``A``
     - 0.681 pW
     - 0.681 pW
     - 1.001
     - 5 %
   * - FA18 leakage, ``A & !B & CI``
     - 0.918 pW
     - 0.918 pW
     - 1.000
     - 5 %

Capacitance from the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay, pin capacitance and energy checks share one capacitance count,
built on the PSP code of the energy hand checks. Every device of the
schematic adds a channel term from gate to bulk, an overlap from gate to
drain and one from gate to source, and a junction at drain and source, with
the schematic's W and L and a junction W x 0.34 um long, as in the energy
hand checks (the extracted INV_1 has 0.36 to 0.39 um). The extracted netlists set ``pre_layout=0``, and with
it the kit's parameter file shortens ``lov`` by 10 nm (NMOS) and 24 nm (PMOS)
and drops the fringe ``cfrw``, so we do the same. The channel only forms above
threshold, so a full swing moves Cox W L (VDD - VT) of charge and we neglect
the depletion charge below VT. The wiring capacitors of the extracted netlist
are added as they are, because the Liberty comes from that netlist.

A node's charge is the sum over its capacitors of C times the difference
between its own swing and that of the far end. Rails stay put, so a
capacitor to a node that swings the other way counts twice (the Miller
case), and one to a node that swings the same way does not count. Every
swing is taken as full, from 0 to VDD.

.. list-table:: Device figures from one operating point of INV_1's devices as extracted (run K2)
   :header-rows: 1

   * - Device
     - W / L (um)
     - Ion at VGS = VDS = VDD
     - VT at abs(VDS) = 50 mV
   * - ``sg13_hv_nmos``
     - 1.0 / 0.45
     - 534.2 uA
     - 0.650 V
   * - ``sg13_hv_pmos``
     - 2.2 / 0.50
     - 417.8 uA
     - 0.672 V

INV_1 delay
~~~~~~~~~~~

The output must lose C VDD / 2 before it crosses 50 %. Over that half of
the swing the device stays near saturation (the model gives a saturation
voltage of 1.45 V for the NMOS and 1.68 V for the PMOS at VGS = VDD in
run G1), so it
carries an almost constant current rather than acting as a resistor. The
device turns on as the input ramp passes VT, and we let its current grow
linearly to Ion at the ramp's end. The delay from the input's 50 % point is
then

.. code-block:: text

   t = C VDD / (2 Ion) + (VT / VDD) T / 2

with T the full ramp (0.05 ns / 0.6 = 83.3 ps). The formula holds while the
output crosses 50 % after the ramp has ended, and the script refuses an
entry where it does not. C is the 20 fF load plus 2.30 fF of the inverter's
own, made of the two drain junctions (0.84 fF), the two drain overlaps
counted twice (0.74 fF) and the wiring at Y (0.72 fF, the capacitor to A
twice). The rise uses the PMOS figures and the fall the NMOS figures.

Without the ramp term the hand values are 88.1 and 68.9 ps, and the
Liberty is 1.36 and 1.37 times them. The resistive form 0.69 R C with
R = VDD / (2 Ion) gives 1.98 and 1.99. We put the remaining 22 to 24 % down
to the current falling as VDS drops (the NMOS carries 491 uA at VDS = VDD / 2
in run G1)
and to a turn-on that is slower than linear.

Ion of the two devices differs by only a factor of 1.28, so a delay table
swapped between the edges could still sit within 35 % of the other edge's
hand value. The ratio of rise to fall delay does not depend on C and is
compared within 15 %. Swapped tables give 0.786 against the hand's 1.252, a
ratio of 0.63, and the test with swapped tables fails as it should.

INV_1 pin capacitance
~~~~~~~~~~~~~~~~~~~~~

The engine takes the charge that A's source gives over the whole window and
divides it by VDD. While A rises, Y falls by VDD, so the drain overlaps and
the wiring from A to Y see twice the swing.

.. code-block:: text

   C = sum over both devices of [Cox W L (VDD - VT) / VDD + 3 W Cov] + wiring at A

.. list-table:: Pin capacitance of A (run K2)
   :header-rows: 1

   * - Term
     - fF
   * - NMOS channel, Cox W L (VDD - VT) / VDD
     - 1.68
   * - PMOS channel, likewise
     - 4.36
   * - overlaps, one source side and two drain sides for each device
     - 1.10
   * - wiring at A, the capacitor to Y twice
     - 0.84
   * - total
     - 7.97

The Liberty is 0.811 of this. The plain Cox W L + 2 W Cov of the energy hand
checks, with the schematic's parameters, gives 9.16 fF (ratio 0.71). With the
extracted parameters, the Miller overlaps and the wiring but the whole
Cox W L it gives 9.50 fF (ratio 0.68), outside the limit. The remaining gap
is in the channel term. In a scratch operating point (run G1) the model's
own gate capacitance in strong inversion at VDS = 50 mV was 1.69 fF for the
NMOS and 3.66 fF for the PMOS, about 0.65 of Cox W L + 2 W Cov, so the
effective length for charge is well below the drawn one.

FA18 energy
~~~~~~~~~~~

We take the arc from A to S with B and CI low, at the same entry. The
engine's energy is the supply's, less leakage, less the CV\ :sup:`2` of every
output's load on an edge where the supply charges the arc's output. A
switch-level reading of the schematic gives the nodes that rise on each edge
and what charges them. A device conducts when its gate's level turns it on,
and a rising node is traced through conducting devices and nets at 1 to the
supply or to an input's driver. Only charge from the supply is counted.

.. list-table:: What rises on each edge of A
   :header-rows: 1

   * - Edge of A
     - Rises
     - Charged from
     - Counted
   * - rise
     - H (through XMPB), S (through XMPS from H)
     - A's driver
     - nothing
   * - fall
     - HN (through XMPC and XMPD, and through XMPL)
     - the supply
     - HN, 13.37 fF

The inner node nx holds its level and px stays at VDD, and CO stays at 0, so
its load never switches. S is charged by A's driver, so the engine
subtracts no load. HN carries 4.74 fF of device terms (the gates of XMNL,
XMNT, XMNJ and XMPK, and the drains and sources of XMNC, XMND, XMPC, XMPL
and XMNS) and 8.64 fF of wiring. Of the wiring, H to HN (1.76 fF), A to HN
(0.68 fF) and S to HN (0.20 fF) count twice, because those nodes fall as HN
rises. The hand value is 13.37 fF x (3.3 V)\ :sup:`2` = 0.1456 pJ against
0.1491 pJ in the Liberty.

Capacitors to VDD give charge back to the supply on one edge and draw it on
the other (8.03 fF each way here), so we compare the sum of rise and fall
only. The Liberty's split (-0.035 pJ on the rise, 0.184 pJ on the fall)
also moves the PMOS channel charge between the edges, which the count does
not follow. Without the extracted wiring the count would be 4.74 fF, about a
third of the Liberty value, so the schematic alone does not describe this
cell's energy.

The count needs every rising node to have one kind of source. Of FA18's arcs
this holds for A to S and B to S with the other two inputs low, and for the
arcs from CI with A and B unequal, where no node is charged from the supply
and the Liberty holds 0.0001 pJ. In the others a node is joined to the
supply and to an input at once (with CI high, HN reaches CI through XMNS and
S), and the script stops with a message.

Leakage
~~~~~~~

The second run is an operating point of the extracted cell alone at
``mos_tt`` and 25 C, with the cell on its own supply, the inputs high on a
separate source or tied to ground, and the outputs open. The leakage is VDD
times the supply current. Both runs use the same simulator and model, so
this check catches a state that is swapped or misread, a slip of unit or
sign, and a current taken from the wrong source, not an error of the model.
Both states of INV_1 are compared because they differ by a factor of 1.7,
and the test with INV_1's states swapped fails. The Liberty prints leakage
with six decimals in nW, which leaves three significant digits at these
levels (a rounding of 0.1 %).

Runs
~~~~

All three runs were made on 2026-12-20 on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - K1
     - ``./target/release/udgrid char --corner typ inv_1_hv xx2_hv fa18_hv``,
       after ``make all`` and ``signoff extract signoff/hvadders.toml
       inv_1_hv xx2_hv fa18_hv``
     - extracted
   * - K2
     - ``python3 benches/char_hand.py``
     - schematics for the device terms, extracted for the wiring, the
       devices and the leakage, plain ngspice, typ
   * - G1
     - scratch decks that printed the operating point (``show all``) of
       INV_1's two devices at VGS = VDD and abs(VDS) = 50 mV, and swept the
       NMOS drain from 0 to VDD at VGS = VDD; the decks are not committed
     - INV_1's devices as extracted, plain ngspice, typ
