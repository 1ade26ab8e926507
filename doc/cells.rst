Cells
=====

INV_1 and TAP are described with the row template in ``doc/template.rst``.
This document covers the cells that carry the energy-aware adder's idea,
starting with XX2, the tie cell TIE, and the drivers INV_4 and BUF_4. Every figure names the run that made it, and the runs are
listed at the end.

XX2
---

XX2 (``xx2_hv``) gives X = A ^ B and XN = !(A ^ B) from ten thick-oxide
devices. It is module 1 of FA18 and has no output inverter, so its inputs
reach its outputs through pass devices in some states.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - operands
   * - X
     - output
     - A ^ B
   * - XN
     - output
     - !(A ^ B)
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

X grows from the inverter and pass-transistor XOR of Fig. 2(a) of "A
full-swing, low-power, energy-aware hybrid full adder", and XN from the dual
XNOR of Fig. 2(b). In the XOR, an inverter on A takes its supply from B
(XMPA), and a pass PMOS gated by B carries A to X (XMPB). The XNOR is the
dual, with pass NMOS devices (XMNC, XMND) and a pull-up.

Each 3T gate alone has two faults. It leaves one level degraded (X at the
pass PMOS's threshold when A = B = 0, XN at VDD - VTN when A = B = 1), and it
fights itself in one state (the XOR at A = 1, B = 0, where the pull-down and
the pass PMOS are both on). At the slow corner the fight would need a pull-up
about twenty times the width of the pull-down to reach 95 % of VDD (design
review, R10), so we remove it rather than size it. A series NMOS gated by B
foots the XOR's pull-down (XMNB), so the pull-down conducts only at
A = B = 1. A series PMOS gated by B heads the XNOR's pull-up (XMPD), so it
conducts only at A = B = 0. Two loop devices then restore the degraded
levels. XMNL pulls X to VSS when XN is high, and XMPL pulls XN to VDD when X
is low.

.. list-table:: Devices (W and L in um)
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W / L
     - Role
   * - XMPA
     - PMOS
     - A
     - X, B
     - 1.1 / 0.50
     - XOR inverter pull-up, supplied from B
   * - XMPB
     - PMOS
     - B
     - X, A
     - 1.1 / 0.50
     - XOR pass device
   * - XMNA
     - NMOS
     - A
     - X, nx
     - 0.5 / 0.45
     - XOR pull-down
   * - XMNB
     - NMOS
     - B
     - nx, VSS
     - 0.5 / 0.45
     - series foot
   * - XMNC
     - NMOS
     - A
     - XN, B
     - 0.5 / 0.45
     - XNOR inverter pull-down, supplied from B
   * - XMND
     - NMOS
     - B
     - XN, A
     - 0.5 / 0.45
     - XNOR pass device
   * - XMPC
     - PMOS
     - A
     - XN, px
     - 0.9 / 0.50
     - XNOR pull-up
   * - XMPD
     - PMOS
     - B
     - px, VDD
     - 0.9 / 0.50
     - series head
   * - XMNL
     - NMOS
     - XN
     - X, VSS
     - 0.3 / 0.45
     - loop, restores X's 0
   * - XMPL
     - PMOS
     - X
     - XN, VDD
     - 0.3 / 0.50
     - loop, restores XN's 1

The table below follows each input state. In no state do two devices drive
an output towards opposite rails, so no level depends on a width ratio.

.. list-table:: What drives each output
   :header-rows: 1

   * - AB
     - X
     - XN
     - Loop
   * - 00
     - XMPA and XMPB pass a 0, which stops near \|VTP\|
     - XMPC and XMPD pull up to VDD
     - XMNL (gate XN = 1) pulls X to VSS, XMPL agrees with XN
   * - 01
     - XMPA passes B = 1
     - XMND passes A = 0
     - both off
   * - 10
     - XMPB passes A = 1, the pull-down is cut by XMNB
     - XMNC passes B = 0, the pull-up is cut by XMPD
     - both off
   * - 11
     - XMNA and XMNB pull down to VSS
     - XMNC and XMND pass a 1, which stops near VDD - VTN
     - XMPL (gate X = 0) pulls XN to VDD, XMNL agrees with X

The loop devices do fight briefly while the outputs change. Leaving 00, for
example, XMNL holds X low until XN has fallen. They stay at the minimum width
of 0.30 um, so that an input that arrives through pass devices still
overturns the loop (second review, S2). Their cost is restore time, which the
swing bench sees as delay.

Sizes
~~~~~

The eight devices other than the loop fall into four groups, sized together:
the XOR's pass PMOS pair (Wp), its footed pull-down (Wns), the XNOR's pass
NMOS pair (Wn) and its headed pull-up (Wps). ``benches/xx2_sizing.py`` writes
each set of widths into a copy of the schematic and runs the ``xx2_swing``
bench on it in plain ngspice, at typ and slow. The energy-delay product
(EDP) is the worst delay times the energy per transition.

.. list-table:: Sizes tried on the schematic (run S1)
   :header-rows: 1

   * - Wp / Wns / Wn / Wps (um)
     - Delay typ / slow (ps)
     - Energy typ / slow (fJ)
     - EDP typ / slow (fJ ns)
   * - 2.2 / 1.0 / 1.0 / 2.2
     - 253.0 / 388.9
     - 256.2 / 209.4
     - 64.8 / 81.4
   * - 2.2 / 0.5 / 1.0 / 1.1
     - 276.9 / 441.3
     - 220.3 / 180.3
     - 61.0 / 79.6
   * - 1.5 / 0.7 / 0.7 / 1.5
     - 268.6 / 415.1
     - 208.2 / 169.9
     - 55.9 / 70.5
   * - 1.2 / 0.55 / 0.55 / 1.2
     - 292.2 / 448.0
     - 187.6 / 153.0
     - 54.8 / 68.5
   * - 1.1 / 0.5 / 0.5 / 1.1
     - 304.7 / 466.2
     - 181.1 / 147.6
     - 55.2 / 68.8
   * - 1.1 / 0.6 / 0.6 / 1.1
     - 294.7 / 454.1
     - 184.7 / 150.7
     - 54.4 / 68.4
   * - 1.1 / 0.6 / 0.6 / 0.9
     - 299.4 / 478.5
     - 180.3 / 147.1
     - 54.0 / 70.4
   * - **1.1 / 0.5 / 0.5 / 0.9**
     - **298.2 / 469.5**
     - **176.6 / 144.0**
     - **52.7 / 67.6**
   * - 1.1 / 0.5 / 0.5 / 0.7
     - 340.5 / 551.6
     - 172.1 / 140.3
     - 58.6 / 77.4
   * - 1.0 / 0.45 / 0.45 / 1.0
     - 320.3 / 488.9
     - 174.9 / 142.4
     - 56.0 / 69.6
   * - 0.9 / 0.4 / 0.4 / 0.9
     - 340.8 / 518.4
     - 169.0 / 137.4
     - 57.6 / 71.2
   * - 0.75 / 0.35 / 0.35 / 0.75
     - 375.5 / 569.9
     - 161.3 / 130.8
     - 60.6 / 74.5
   * - 0.6 / 0.3 / 0.3 / 0.6
     - 425.3 / 644.5
     - 154.2 / 124.7
     - 65.6 / 80.3

The largest sizes fill the zones (1.0 um of NMOS and 2.2 um of PMOS), and the
smallest take the minimum contacted width. Every set met both swing rows with
a wide margin (the highest 0 was at most 0.004 % of VDD and the lowest 1 at
least 99.99 %), and so did the copies driven through three transmission
gates (at most 0.10 % and at least 99.5 %). The swing rows therefore did not
constrain the choice. The EDP is flat within about 6 % between half and two
thirds of the full widths, because the 10 fF loads and the inputs' own gates
dominate the energy. We took the least EDP at both corners, 1.1 / 0.5 / 0.5 /
0.9 um, in bold. Its energy is 31 % below the full widths' for 18 % more
delay at typ.

The XX2 inputs carry more capacitance than its loads at the full widths (four
gates and two pass terminals each), so smaller devices also save the driver's
energy, which the bench counts.

Results
~~~~~~~

The figures below are from the extracted netlists of XX2 and INV_1, as
signoff's spec check simulates them (run E1). The worst delay is X after
00 -> 10 at both corners, where X rises through XMPB while XMNL holds it until
XN has fallen.

.. list-table:: ``xx2_swing`` on the extracted netlists (run E1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct`` (XN at both corners)
     - 0.00041
     - 0.00097
     - at most 5
   * - ``high_min_pct``
     - 99.999
     - 99.998
     - at least 95
   * - ``delay_max_ps``
     - 355.8
     - 547.8
     -
   * - ``energy_fj``
     - 210.5
     - 171.4
     -

The extracted cell is 19 % slower and 19 % more costly in energy than the
schematic, mostly from 9.3 fF of wiring capacitance (``xx2_hv.wiring_fF`` of
run W1). Signoff's logic check also found X and XN within 5 % of the rails on
every input vector at both corners (run W1).

.. list-table:: Inputs through transmission gates, extracted (run E1)
   :header-rows: 1

   * - Levels
     - ``low_max_pct`` typ / slow
     - ``high_min_pct`` typ / slow
     - ``delay_max_ps`` typ / slow
     - ``energy_fj`` typ / slow
   * - 1
     - 0.00071 / 0.0017
     - 99.999 / 99.997
     - 549.7 / 851.0
     - 221.0 / 178.4
   * - 2
     - 0.00079 / 0.0057
     - 99.999 / 99.972
     - 770.8 / 1194.9
     - 236.1 / 190.3
   * - 3
     - 0.0018 / 0.057
     - 99.994 / 99.652
     - 1033.8 / 1601.0
     - 255.7 / 205.1

With the loop NMOS removed (fault ``xx2_no_feedback``, run W1), X stays at
38.8 % of VDD at typ and 40.4 % at slow after a transition into 00.

Layout
~~~~~~

``cells/xx2_hv.sym`` places the ten devices in seven sites (6.72 x 5.04 um,
33.87 um2). Each row holds two diffusion runs. The left run of each row holds
the loop device and the series pair, the right run the two pass devices.

.. code-block:: text

   nmos l=9  : X XN/6 VSS B/10 nx A/10 X . A B/10 XN A/10 B
   pmos l=10 : XN X/6 VDD B/18 px A/18 XN . A B/22 X A/22 B

Columns 4, 6, 10 and 12 carry one gate net in both zones (B, A, B and A).
Column 2 carries the loop, XN on the NMOS and X on the PMOS, so it is split
at the gap between the zones with two poly contacts 0.48 um apart. The inner
nodes nx and px need no contact, because each joins only two devices of one
run. X and XN cross between the zones (X is on the left of the NMOS row and
the right of the PMOS row, XN the other way), so the router joins them with
three pieces of Metal2 and six Via1. The router needed no change for XX2.

Signoff's drc, abutment (with INV_1 and TAP, every pair and flip), lvs, pex,
lef and original checks pass on it (run W1).

Faults
~~~~~~

Each fault is a patch in ``tests/faults`` that signoff applies to a copy of
the project. All four were caught in run W1.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``xx2_no_feedback``
     - removes XMNL from the symbolic cell and the schematic
     - spec ``xx2_low`` (40.4 % of VDD at slow)
   * - ``xx2_outputs_swapped``
     - swaps X and XN on the ``.subckt`` line
     - lvs, ``xx2_hv/port_order``
   * - ``router_via_enclosure``
     - the router's Metal2 stops at the Via1's edge
     - drc, M2.c and M2.c1 on XX2
   * - ``pin_shift``
     - pin A moves up one track, and only the GDS is rebuilt
     - lef, Metal1 of XX2 under no PIN or OBS

Note that swapping the outputs on the ``.subckt`` line alone leaves the
schematic's nets as they were, so lvs still matches the devices. It is the
port order against the LEF that fails.

FA18
----

FA18 (``fa18_hv``) is the three-module hybrid adder of Fig. 1(a) of "A
full-swing, low-power, energy-aware hybrid full adder", with XX2's circuit as
module 1. Module 1 gives H = A ^ B and HN = !(A ^ B), and the other two
modules use them as select lines (the paper's Table 1):

* module 2 gives S = H ^ CI, that is, S = !CI when H = 1 and S = CI when
  H = 0,
* module 3 gives CO = H ? CI : A. When H = 0, A equals B and is the carry.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B, CI
     - input
     - operands and carry in
   * - S
     - output
     - A ^ B ^ CI
   * - CO
     - output
     - majority of A, B and CI
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

Module 1 is XX2's circuit with its device names, H in place of X and HN in
place of XN. Modules 2 and 3 have four devices each.

.. list-table:: Devices of modules 2 and 3 (W and L in um)
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W / L
     - Role
   * - XMPS
     - PMOS
     - CI
     - S, H
     - 0.6 / 0.50
     - passes H = 1 to S when CI = 0
   * - XMNS
     - NMOS
     - CI
     - S, HN
     - 0.3 / 0.45
     - passes HN = 0 to S when CI = 1
   * - XMNT, XMPT
     - NMOS, PMOS
     - HN, H
     - S, CI
     - 0.3 / 0.45, 0.6 / 0.50
     - transmission gate, passes CI to S when H = 0
   * - XMNK, XMPK
     - NMOS, PMOS
     - H, HN
     - CO, CI
     - 0.3 / 0.45, 0.6 / 0.50
     - transmission gate, passes CI to CO when H = 1
   * - XMNJ, XMPJ
     - NMOS, PMOS
     - HN, H
     - CO, A
     - 0.3 / 0.45, 0.6 / 0.50
     - transmission gate, passes A to CO when H = 0

Module 2 is built so that each level reaches S through a device that passes
it whole. With H = 1, S is !CI: XMPS passes H's 1 when CI = 0, and XMNS
passes HN's 0 when CI = 1. With H = 0 the transmission gate passes CI. XMPS
and XMNS are then on as well in one state each, passing H's 0 and HN's 1
with a threshold lost, but they drive S towards the same level as the
transmission gate, so the transmission gate sets the level. No state has two
devices driving S or CO towards opposite rails, and no input state is
ratioed. Module 3 is a plain multiplexer of two transmission gates.

A, B and CI all reach an output through pass devices, and H and HN carry S's
load when CI selects them, so FA18's delays depend on its drivers and its
load. There is no restoring stage at either output.

Sizes
~~~~~

Module 1's devices form three groups as in XX2 (the XOR pass PMOS Wp1, the
four NMOS Wn1, the headed pull-up Wph1), and modules 2 and 3 three more
(their NMOS Wn23, module 2's PMOS Wp2 and module 3's PMOS Wp3).
``benches/fa18_sizing.py`` runs ``fa18_swing`` on copies of the schematic, as
``xx2_sizing.py`` does for XX2. Run S2 tied Wp3 to Wp2, and run S3 added the
last two rows.

.. list-table:: Sizes tried on the schematic (runs S2 and S3)
   :header-rows: 1

   * - Wp1 / Wn1 / Wph1 / Wn23 / Wp2 / Wp3 (um)
     - Worst delay typ / slow (ps)
     - Energy typ / slow (fJ)
     - EDP typ / slow (fJ ns)
   * - 2.2 / 1.0 / 2.2 / 1.0 / 2.2 / 2.2
     - 553.3 / 860.7
     - 389.7 / 316.1
     - 215.6 / 272.1
   * - 1.1 / 0.5 / 0.9 / 1.0 / 2.2 / 2.2
     - 675.4 / 1049.3
     - 326.5 / 263.5
     - 220.5 / 276.4
   * - 2.2 / 1.0 / 2.2 / 0.5 / 1.1 / 1.1
     - 497.6 / 776.1
     - 306.8 / 249.9
     - 152.7 / 193.9
   * - 1.5 / 0.7 / 1.2 / 0.7 / 1.5 / 1.5
     - 543.8 / 845.8
     - 289.7 / 235.7
     - 157.6 / 199.3
   * - 1.1 / 0.5 / 0.9 / 0.7 / 1.5 / 1.5
     - 603.0 / 938.2
     - 269.8 / 218.9
     - 162.7 / 205.4
   * - 1.5 / 0.7 / 1.2 / 0.5 / 1.1 / 1.1
     - 517.5 / 806.6
     - 257.1 / 209.6
     - 133.0 / 169.1
   * - 1.1 / 0.5 / 0.9 / 0.5 / 1.1 / 1.1 (XX2's sizes)
     - 564.8 / 879.3
     - 235.3 / 191.7
     - 132.9 / 168.6
   * - 2.2 / 1.0 / 2.2 / 0.3 / 0.6 / 0.6
     - 518.9 / 816.2
     - 269.5 / 219.8
     - 139.9 / 179.4
   * - 1.5 / 0.7 / 1.2 / 0.3 / 0.6 / 0.6
     - 523.5 / 824.2
     - 219.4 / 179.3
     - 114.8 / 147.8
   * - 1.3 / 0.6 / 1.0 / 0.3 / 0.6 / 0.6
     - 533.9 / 841.1
     - 206.6 / 169.0
     - 110.3 / 142.1
   * - 1.1 / 0.5 / 0.9 / 0.3 / 0.6 / 0.6
     - 554.7 / 874.2
     - 196.3 / 160.5
     - 108.9 / 140.3
   * - 1.1 / 0.5 / 0.9 / 0.4 / 0.6 / 0.6
     - 575.7 / 903.9
     - 203.1 / 165.9
     - 116.9 / 150.0
   * - 1.1 / 0.5 / 0.9 / 0.3 / 0.75 / 0.75
     - 538.8 / 844.5
     - 203.9 / 166.7
     - 109.8 / 140.7
   * - 1.1 / 0.5 / 0.9 / 0.3 / 0.9 / 0.9
     - 531.4 / 830.3
     - 211.3 / 172.7
     - 112.3 / 143.4
   * - 1.1 / 0.5 / 0.9 / 0.3 / 0.3 / 0.3
     - 658.8 / 1069.9
     - 181.1 / 148.2
     - 119.3 / 158.6
   * - 0.75 / 0.35 / 0.6 / 0.3 / 0.6 / 0.6
     - 619.5 / 976.4
     - 178.2 / 145.4
     - 110.4 / 142.0
   * - 0.75 / 0.35 / 0.6 / 0.35 / 0.75 / 0.75
     - 620.3 / 974.0
     - 189.8 / 154.6
     - 117.7 / 150.6
   * - 1.1 / 0.5 / 0.9 / 0.3 / 0.6 / 0.9
     - 572.1 / 900.8
     - 204.3 / 167.0
     - 116.9 / 150.4
   * - **1.1 / 0.5 / 0.9 / 0.3 / 0.6 / 1.2**
     - **589.7 / 927.5**
     - **212.2 / 173.4**
     - **125.1 / 160.8**

Every set met both swing rows (highest 0 at most 0.004 %, lowest 1 at least
99.98 %), so the swing rows did not constrain the choice for a single cell.
Wide pass devices in modules 2 and 3 cost more than they gain, because each of
them loads H or HN with its gate and its diffusion, and module 1 then switches
more charge more slowly. We kept XX2's module 1, and run S2 took modules 2 and
3 at 0.3 and 0.6 um, the least EDP at both corners, 18 % below that of XX2's
sizes on every device at typ. The copies behind three
transmission gates gave a lowest 1 of 95.7 % at slow with the widest modules 2
and 3 and 99.0 % with those sizes.

The carry chain then set module 3's PMOS. At 0.6 um, a carry generated in the
first of four extracted cells left the last carry at 93.5 % of VDD at slow when
read 5 ns after the edge (run Q1, below), because the chain's whole capacitance
charges through the PMOS of XMPJ and XMPK in series. Doubling XMPK and XMPJ to
1.2 um raised that level to 98.7 % (run Q4) and cut the rising ripple at slow
from 1915.6 to 1524.8 ps. For a single cell it costs 15 % of EDP at typ and
slow, in bold. At 0.9 um the chain reached 97.4 % in a scratch copy of the
extracted netlist with those two devices scaled (run Q4s). We took 1.2 um
for the margin, because the bench does not hold the block's routing yet.

Results
~~~~~~~

.. list-table:: ``fa18_swing`` on the extracted netlists (run W4)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct`` (S after 001 -> 011)
     - 0.00041
     - 0.0012
     - at most 5
   * - ``high_min_pct`` (S)
     - 99.999
     - 99.989
     - at least 95
   * - ``s_delay_max_ps`` (000 -> 100)
     - 817.9
     - 1289.5
     -
   * - ``co_delay_max_ps`` (011 -> 001)
     - 614.7
     - 993.8
     -
   * - ``energy_fj``
     - 287.1
     - 234.0
     -

The slowest output is S after 000 -> 100. That is XX2's own worst case (H
rises through XMPB while XMNL holds it until HN has fallen), followed by S
taking H through XMPS. CO is slowest after 011 -> 001, where B falls with A
held at 0, and CO follows A once H and HN have changed. The extracted cell is
39 % slower and 35 % more costly in energy than its schematic (589.7 ps and
212.2 fJ at typ, run S3), because its layout adds 18.0 fF of wiring
(``fa18_hv.wiring_fF``), almost twice a load. Other placements of the same
devices that route (run P1) gave 17.3 to 18.6 fF, so the wiring comes from
the 11-site row rather than from one routing.

.. list-table:: Inputs through transmission gates, extracted (run W4)
   :header-rows: 1

   * - Levels
     - ``low_max_pct`` typ / slow
     - ``high_min_pct`` typ / slow
     - ``delay_max_ps`` typ / slow
     - ``energy_fj`` typ / slow
   * - 1
     - 0.00091 / 0.0071
     - 99.998 / 99.824
     - 1122.9 / 1774.4
     - 297.3 / 240.2
   * - 2
     - 0.0011 / 0.056
     - 99.977 / 98.795
     - 1447.1 / 2282.2
     - 312.5 / 251.7
   * - 3
     - 0.011 / 0.27
     - 99.794 / 95.535
     - 1808.2 / 2845.6
     - 332.2 / 265.9

Behind three transmission gates at slow, S reaches only 95.5 % after
000 -> 100, 0.5 points above the limit (96.1 % with module 3's PMOS at
0.6 um, run W2), because the wider XMPJ and XMPK load A, H and HN more. S
follows A there through XMPB and XMPS, and A itself, behind three gates and loaded by FA18's input, has not
settled when S is read 5 ns after its edge. The rows ``xx2_weak_low``,
``xx2_weak_high``, ``fa18_weak_low`` and ``fa18_weak_high`` of
``signoff/hvadders.toml`` hold the copies behind three gates to the same
limits as the specification's rows, at both corners.

Layout
~~~~~~

``cells/fa18_hv.sym`` places the 18 devices in 11 sites (10.56 x 5.04 um,
53.22 um2). Modules 2 and 3 and the pass devices of module 1 share one run in
each row, and the loop and the series pairs of module 1 form a second run.

.. code-block:: text

   nmos l=9  : HN CI/6 S HN/6 CI H/6 CO HN/6 A B/10 HN A/10 B . H A/10 nx B/10 VSS HN/6 H
   pmos l=10 : H CI/12 S H/12 CI HN/24 CO H/24 A B/22 H A/22 B . HN A/18 px B/18 VDD H/6 HN

Every transmission gate has its NMOS and PMOS gated by complementary nets, so
four columns are split (columns 4, 6, 8 and 20). At the widths of run S2,
133 of 256 placements and pin choices of this row and its mirror images
routed in udgrid (run P1). The one in the library took the least Metal2 in a
first such search at the trial widths, and takes 4.5 um2 of Metal2 with 20
Via1. Doubling XMPK and XMPJ kept the row, the area and the routing (the same
Metal2 and Via1), since the PMOS zone holds 1.2 um in one finger. Signoff's
drc, abutment (with INV_1, TAP and XX2, every pair and flip), lvs, pex, lef
and original checks pass on it (run W4).

The fault ``fa18_h_cut`` gives the shared drain of XMPA and XMPB a net of its
own, so module 1's XOR pull-up no longer reaches H. Signoff's lvs fails on it
(run W4).

Driving XX2 and FA18
~~~~~~~~~~~~~~~~~~~~

Both cells take their inputs into pass devices. An input of a single XX2 or
FA18 may be driven by a library cell directly or through up to three
transmission gates of INV_1 sizes, which the weak-drive rows check at both
corners. In the four-stage carry chain that depth does not hold at slow: with
A and B behind three gates the carries reach only 83 % of VDD in the
window (run Q4, below), so inputs of a chain must come from a library cell.
A driver that passes its level through NMOS or PMOS devices alone is not
supported, because with both inputs behind two or three NMOS levels the
second review found XX2's loop latching the wrong state on schematics.

The tables of XX2, HA_1 and FA18 hold for a ramp at each input, the driver
that they were taken with. A path in which a library cell drives A, B or CI
is slower than OpenSTA gives from them, by more than their 5 % or 2 ps. In
XX2 and FA18 the driving cell charges the output's load through the pass
devices, which the pin capacitance, taken at the lightest load (design review
R4), does not show, so the driver is slower than its own table. The driver's
resistance also lies in series with the pass devices, which the ramp of the
tables does not have, so the cell's own arc is longer than its table. Such a
path needs a timing margin of its own. Each of the three Liberty comments
says so.

TIE
---

TIE (``tie_hv``) gives a constant 1 on HI and a constant 0 on LO, so that no
gate of a block sits on a rail. The block's synthesis will put its constants
on one TIE, which holds the B input of the first HA_1 of the increment lane
at 1 with HI and leaves LO open.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - HI
     - output
     - 1
   * - LO
     - output
     - 0
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

Each output sits on the drain of a device whose gate the other output holds,
and on a diode-connected device of the same type.

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - W / L (um)
     - Role
   * - XMPH
     - HI, LO, VDD
     - 2.2 / 0.50
     - holds HI at VDD while LO is low
   * - XMPS
     - HI, HI, VDD
     - 2.2 / 0.50
     - starts HI, off once HI is within a threshold of VDD
   * - XMNL
     - LO, HI, VSS
     - 1.0 / 0.45
     - holds LO at VSS while HI is high
   * - XMNS
     - LO, LO, VSS
     - 1.0 / 0.45
     - starts LO, off once LO is within a threshold of VSS

Apart from gates, HI touches only PMOS drains whose sources are on VDD, and
LO only NMOS drains whose sources are on VSS. HI can therefore only be pulled up and LO only
down, and the one DC state is HI = VDD and LO = VSS. The argument uses no
device parameter, so it holds at typ and slow alike. The diodes make the
cell reach that state quickly from any start. XMPS conducts whenever HI is
more than a PMOS threshold below VDD, and XMNS whenever LO is more than an
NMOS threshold above VSS, whatever the other output does. Once HI passes an
NMOS threshold, XMNL pulls LO to VSS, which turns XMPH fully on, and XMPH
takes HI the last threshold to VDD, where XMPS cuts off. In the settled cell
every device has VDS = 0.

Without the diodes the cell still comes up from a supply ramp that starts
with every node at 0 V (LO of an open copy then peaks at 28 % of VDD at typ
and 30 % at slow, against 17 % and 18 % with them, run P5). A cell left the wrong way round (HI at 0 V, LO at VDD), as
a supply glitch can leave it, then stays there, because XMPH and XMNL are
both off and only their subthreshold current at VGS = 0 could turn it over.
It was still there 2 us later at both corners (run P5), and the fault
``tie_no_diodes`` plants that cell and must fail ``tie_hi_min``. The patched
project copy missed ``tie_hi_min`` (HI at 0.0005 % of VDD) and
``tie_lo_max`` (LO at 99.9997 %) at typ (run P6). The faults check itself
was not run.

Sizes
~~~~~

The rule is that HI's pull-up XMPH is INV_1's PMOS and LO's pull-down XMNL is
INV_1's NMOS. A tied input then sees the same source as the INV_1 that drives
every cell input on the benches, so the benches' figures hold for it. The
diodes take the same widths. Each shares its output's drain column with the
pull device, and a column takes only as many contacts as its narrower gate
allows, so a narrower diode would leave XMPH fewer drain contacts than
INV_1's PMOS. The cell is three sites wide either way. Note that the source
of HI differs from INV_1's only when HI is pulled more than a threshold below
VDD, where XMPS adds its current to XMPH's. No simulation gave a reason to
size the devices otherwise.

Layout
~~~~~~

``cells/tie_hv.sym`` places the four devices in 3 sites (2.88 x 5.04 um,
14.515 um2). The two devices of each output share its drain in column 3, and
each gate column carries one net in both rows, so no column is split and the
cell is routed in Metal1 alone.

.. code-block:: text

   nmos l=9  : VSS HI/20 LO LO/20 VSS
   pmos l=10 : VDD HI/44 HI LO/44 VDD

Signoff's drc, abutment, lvs, lef and original checks pass on it (run P2).

Liberty
~~~~~~~

``udgrid char`` reads ``assign HI = 1'b1`` and ``assign LO = 1'b0`` as
constant functions. A cell with no input has no arc, so it gets no transient
decks and one leakage state without a condition. Its Liberty holds the
pins' directions, the functions "1" and "0", and the leakage. The supply
current of the settled TIE is the operating point's residual, 2.4e-18 A at
typ and 1.3e-17 A at slow (run P3). ``udgrid char`` writes 0 nW for any
supply current below 1 fA, because such a residual can take either sign,
and the least leakage of the logic cells is about 1e-13 A, so their Liberty
files are unchanged (run P3). Signoff's logic check finds HI and LO within
the swing limits at both corners (run P3), with the specification's levels
for them. Its arcs check has no arc of TIE to simulate and does not
compare the leakage, so the bench's ``tie_standing`` row holds it.

The power-up bench
~~~~~~~~~~~~~~~~~~

``benches/tie_powerup.sp`` ramps the supply from 0 V to the corner's VDD and
judges seven copies of the extracted TIE from 10 ns after the ramp ends to
1 us later. A 1 us ramp stands for a slow supply at power-on, and a 10 ns
ramp is the case where the outputs couple most to the rising rail. Both
ramps end at 1 us. The 10 ns limit is short against the time any block
waits after its supply settles, so a TIE that meets it is settled before any
logic reads it.

.. list-table:: Copies
   :header-rows: 1

   * - Copy
     - Supply
     - HI
     - LO
   * - ``XC_SLOW``, ``XC_FAST``
     - 1 us and 10 ns ramps
     - 10 fF
     - 10 fF
   * - ``XT0_*``
     - both ramps
     - B of an XX2 whose A an INV_1 holds at 0, X and XN at 10 fF
     - open
   * - ``XT1_*``
     - both ramps
     - the same with A at 1
     - open
   * - ``XW``
     - steady, started with HI at 0 V and LO at VDD
     - 10 fF
     - 10 fF

HA_1 is not on this branch, so 10 fF stands in for one HA_1 B pin. The XX2
copies load HI as the block will, because HA_1's B pin takes the XX2 module
of the same widths, and with A at 0 HI feeds X through the pass PMOS. LO is
open there as in the block, and the 10 fF copies load it for a later user.
An eighth copy on a supply of its own gives the standing current.

.. list-table:: Results (run P4)
   :header-rows: 1

   * - Figure
     - Row
     - typ
     - slow
   * - lowest HI (``tie_hi_min_pct``, % of VDD)
     - at least 95
     - 99.9995
     - 99.9999
   * - highest LO (``tie_lo_max_pct``, % of VDD)
     - at most 5
     - 0.0022
     - 0.0008
   * - standing supply current (``tie_standing_fa``, fA)
     - at most 1
     - 0.015
     - 0.0090
   * - highest LO during the ramps (``tie_lo_peak_pct``, % of final VDD)
     -
     - 17.1
     - 17.8
   * - HI below VDD at mid-ramp, 1 us ramp (``tie_hi_lag_mid_mv``, mV)
     -
     - 0.23
     - 0.32
   * - time the wrong-way copy keeps HI below 95 % (``tie_wrong_ns``, ns)
     -
     - 0.29
     - 0.47

LO peaks while VDD is below about 1 V, where the devices conduct little. The
open LO of an XX2 copy then couples up through XMPH's gate, and it falls as
soon as HI turns XMNL on. From VDD = 1 V on, HI follows the slow ramp within
a millivolt.

The same deck with a time step ten times finer at typ (run P7) gave
99.99999 % for HI, 4e-12 % for LO after the ramp, 17.6 % for LO's peak, the
same lag and 0.27 ns for the wrong-way copy. The 0.0022 % above is therefore
the integration error of LO's decaying tail. The standing current is the second simulation of the Liberty's
0 nW: signoff's operating point gives 0.015 fA at typ against the 2.4e-18 A
of ``udgrid char``, both far below the 1 fA that ``udgrid char`` writes as
zero.

``tests/benches/test_tie_powerup.py`` runs the deck in plain ngspice with
sources in place of the cells. It sets each copy's HI just under 95 % and
each copy's LO just over 5 % in turn, two unequal copies in both orders, an
edge 1 ns on either side of the window's start, and a wrong-way copy that
turns after 3 ns. A dropped copy leaves its HI at 0 V, so the row misses, and
a garbled source line fails the run.

HA_1
----

HA_1 (``ha_1_hv``) is a half adder of 18 thick-oxide devices. XX2's circuit
forms X = A ^ B and XN = !(A ^ B) inside the cell, an inverter drives S from
XN, and a NAND of A and B followed by an inverter drives CO. Both outputs are
therefore restoring stages, while A and B still feed the pass devices of the
XX2 module.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A, B
     - input
     - operands
   * - S
     - output
     - A ^ B
   * - CO
     - output
     - A & B
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

The XX2 module is XX2's ten-device circuit with XX2's device names and
sizes. Its X and XN load only the loop, the sum inverter and each other, so
no output load reaches the pass devices. The other eight devices are listed
below.

.. list-table:: Output devices (W and L in um)
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W / L
     - Role
   * - XMNS, XMPS
     - NMOS, PMOS
     - XN
     - S and VSS, S and VDD
     - 0.5 / 0.45, 1.1 / 0.50
     - sum inverter
   * - XMNG, XMNH
     - NMOS
     - A, B
     - VSS to cn in series, A at the rail
     - 1.0 / 0.45
     - NAND pull-down
   * - XMPG, XMPH
     - PMOS
     - A, B
     - cn and VDD, in parallel
     - 1.0 / 0.50
     - NAND pull-up
   * - XMNO, XMPO
     - NMOS, PMOS
     - cn
     - CO and VSS, CO and VDD
     - 1.0 / 0.45, 2.2 / 0.50
     - carry inverter, INV_1's sizes

The carry comes from its own static gate, so in an increment lane each
carry settles from the supplies, takes nothing from A and B but gate charge,
and does not wait for the stage's S. The sum inverter keeps the user's load
off the module. B sits next to cn in the NAND's stack because in a lane it
is the later input.

Sizes
~~~~~

``benches/ha1_sizing.py`` draws HA_1 at each set of widths in a copy of the
project, extracts it with ``signoff extract`` and runs ``ha1_swing`` on the
extracted cell in plain ngspice at typ and slow. The energy-delay product
(EDP) is the worst delay of either output times the energy per transition,
as for XX2 and FA18. Unlike those studies it works on the layout, because
the 12-site cell carries about as much wiring as a gate's load, and small
devices that won on the schematic lose on the layout. The last column is
the lowest 1 of ``inc_block_max`` at slow, from a scratch script that ran
the committed deck on each drawn size, with every sum at the size's own
max_capacitance from ``benches/max_cap.py --study`` (run H9).

.. list-table:: Sizes tried on the extracted layout (runs H8 and H9)
   :header-rows: 1

   * - Wp / Wns / Wn / Wps (um)
     - S inverter, NAND, CO inverter, N / P (um)
     - Worst delay typ / slow (ps)
     - Energy typ / slow (fJ)
     - EDP typ / slow (fJ ns)
     - ``inc_block_max`` lowest 1, slow (% of VDD)
   * - XX2's
     - 0.5 / 1.1, 0.5 / 0.5, 0.5 / 1.1
     - 323.3 / 510.5
     - 261.3 / 212.8
     - 84.5 / 108.6
     - 94.40
   * - 0.9 / 0.4 / 0.4 / 0.75
     - 0.5 / 1.1, 0.5 / 0.5, 0.5 / 1.1
     - 356.1 / 573.8
     - 256.0 / 208.3
     - 91.2 / 119.5
     - not run
   * - 0.6 / 0.3 / 0.3 / 0.5
     - 0.5 / 1.1, 0.5 / 0.5, 0.5 / 1.1
     - 420.7 / 692.9
     - 246.4 / 200.1
     - 103.7 / 138.7
     - not run
   * - 1.5 / 0.7 / 0.7 / 1.2
     - 0.5 / 1.1, 0.5 / 0.5, 0.5 / 1.1
     - 318.6 / 496.3
     - 283.0 / 230.4
     - 90.2 / 114.3
     - not run
   * - XX2's
     - 0.4 / 0.9, 0.4 / 0.4, 0.4 / 0.9
     - 341.2 / 537.7
     - 251.9 / 205.4
     - 86.0 / 110.4
     - not run
   * - XX2's
     - 0.3 / 0.6, 0.3 / 0.3, 0.3 / 0.6
     - 376.6 / 602.4
     - 241.4 / 197.2
     - 90.9 / 118.8
     - not run
   * - 0.9 / 0.4 / 0.4 / 0.75
     - 0.3 / 0.6, 0.3 / 0.3, 0.3 / 0.6
     - 384.6 / 597.6
     - 236.1 / 192.8
     - 90.8 / 115.2
     - not run
   * - 0.6 / 0.3 / 0.3 / 0.5
     - 0.3 / 0.6, 0.3 / 0.3, 0.3 / 0.6
     - 430.0 / 703.1
     - 225.9 / 184.2
     - 97.1 / 129.5
     - not run
   * - XX2's
     - 0.7 / 1.5, 0.7 / 0.7, 0.7 / 1.5
     - 317.0 / 503.2
     - 279.9 / 227.2
     - 88.7 / 114.3
     - 95.89
   * - XX2's
     - 1.0 / 2.2, 1.0 / 1.0, 1.0 / 2.2
     - 325.6 / 519.7
     - 314.8 / 254.4
     - 102.5 / 132.2
     - 96.63
   * - XX2's
     - 0.5 / 1.1, 0.5 / 0.3, 0.5 / 1.1
     - 401.7 / 650.5
     - 259.1 / 211.1
     - 104.1 / 137.3
     - not run
   * - XX2's
     - 0.5 / 1.1, 0.5 / 0.7, 0.7 / 1.1
     - 323.3 / 510.5
     - 265.8 / 216.2
     - 85.9 / 110.4
     - 94.82
   * - XX2's
     - 0.5 / 1.1, 0.5 / 1.0, 1.0 / 1.1
     - 336.0 / 532.6
     - 274.5 / 223.1
     - 92.2 / 118.8
     - 94.19
   * - XX2's
     - 0.5 / 1.1, 0.7 / 0.7, 0.7 / 1.5
     - 323.4 / 510.5
     - 271.8 / 221.0
     - 87.9 / 112.8
     - 95.78
   * - XX2's
     - 0.5 / 1.1, 0.7 / 0.7, 1.0 / 1.5
     - 336.1 / 532.7
     - 276.9 / 224.9
     - 93.0 / 119.8
     - 96.06
   * - XX2's
     - 0.5 / 1.1, 0.7 / 1.0, 1.0 / 1.5
     - 336.0 / 532.5
     - 280.7 / 227.9
     - 94.3 / 121.4
     - 95.91
   * - XX2's
     - 0.5 / 1.1, 1.0 / 1.0, 1.0 / 1.5
     - 336.0 / 532.5
     - 288.9 / 234.5
     - 97.1 / 124.9
     - 96.24
   * - **XX2's**
     - **0.5 / 1.1, 1.0 / 1.0, 1.0 / 2.2**
     - **323.7 / 511.1**
     - **291.8 / 236.9**
     - **94.5 / 121.1**
     - **96.51**

Half-size inverters and NAND on XX2's module have the least EDP at both
corners, but they leave the increment lane short at max_capacitance. There
the sum's inverter alone needs about 5.0 ns from a sharp edge on B to 95 %
of VDD at slow (run H9), so the carry must ripple through three stages in
under 2 ns. A larger sum inverter does not help, because its
max_capacitance grows with it, and smaller outputs leave the wiring a
larger share. Only a stronger carry stage shortens the ripple. Of the sets
that meet the lane, the carry at 0.7 / 1.5 um has the least EDP, with
0.78 % of VDD in hand. We took the full carry stage, a NAND of 1.0 um
devices and an inverter of INV_1's sizes, in bold, for 1.51 % in hand at
7.5 % more EDP, because the lane's margin moves with the block's route and
wires. Every set met both swing rows of ``ha1_swing``, with the highest 0 at
most 0.0004 % of VDD and the lowest 1 at 100.000 %, also behind three
gates.

Layout
~~~~~~

``cells/ha_1_hv.sym`` places the 18 devices in twelve sites (11.52 x 5.04 um,
58.06 um2), five sites more than XX2.

.. code-block:: text

   nmos l=9  : S XN/10 VSS XN/6 X A/10 nx B/10 VSS . A B/10 XN A/10 B . CO cn/10 VSS A/10 ng B/10 cn
   pmos l=10 : S XN/22 VDD X/6 XN A/18 px B/18 VDD . A B/22 X A/22 B . CO cn/22 VDD A/10 cn B/10 VDD

The left run of each row holds the sum inverter, the loop device and the
module's series pair, the middle run the module's pass pairs, and the right
run the carry inverter and the NAND. Keeping the carry at the right end
keeps X and XN short. With it between the sum inverter and the pass pairs,
X and XN carried 16.7 fF of wiring against 14.3 fF, and the worst delay at
typ was 19 % longer, with half-size outputs (run H9). Column 4 is split (XN on the NMOS, X on
the PMOS). Each row needs two breaks, because the NMOS devices form three
separate runs whatever the order. The router took the first pin choice,
with 2.26 um2 of Metal2 in four pieces and 9 Via1. Signoff's drc, abutment,
lvs, pex, lef and original checks pass on it (run W5). Its wiring is
14.5 fF (``ha_1_hv.wiring_fF``).

Results
~~~~~~~

The figures below are from the extracted netlists of HA_1 and INV_1, as
signoff's spec check simulates them (run H10).

.. list-table:: ``ha1_swing`` on the extracted netlists (run H10)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct``
     - 0.000075 (S after 01 -> 00)
     - 0.000081 (CO after 11 -> 01)
     - at most 5
   * - ``high_min_pct``
     - 99.99991 (CO after 10 -> 11)
     - 99.99958 (CO after 00 -> 11)
     - at least 95
   * - ``s_delay_max_ps`` (01 -> 00)
     - 323.7
     - 511.1
     -
   * - ``co_delay_max_ps`` (11 -> 01)
     - 248.3
     - 383.6
     -
   * - ``energy_fj``
     - 291.8
     - 236.9
     -

S is slowest after 01 -> 00, where XN rises through the module's series
PMOS pair and the sum inverter then pulls S down. CO is slowest after
11 -> 01, a falling B through the NAND and the carry inverter, and no longer
glitches when A rises with B at 0, because the NAND holds cn high while B is
0. The energy is 291.8 fJ per transition at typ and 236.9 fJ at slow.

.. list-table:: Inputs through transmission gates, extracted (run H10)
   :header-rows: 1

   * - Levels
     - ``low_max_pct`` typ / slow
     - ``high_min_pct`` typ / slow
     - ``delay_max_ps`` typ / slow
     - ``energy_fj`` typ / slow
   * - 1
     - 0.00014 / 0.00044
     - 99.9998 / 99.99999
     - 391.4 / 608.4
     - 302.7 / 242.8
   * - 2
     - 0.00016 / 0.000072
     - 99.9997 / 99.99999
     - 503.0 / 781.5
     - 324.4 / 257.5
   * - 3
     - 0.00023 / 0.000032
     - 99.9999 / 99.9999
     - 648.9 / 1003.7
     - 373.7 / 283.9

Behind one or more gates S after 00 -> 01 becomes the slowest output. Its
levels stay within 0.0005 % of the rails, because the sum inverter restores
whatever the gates pass. The specification's rows ``ha1_low`` and
``ha1_high`` hold the plain copy, and the project's ``ha1_weak_low`` and
``ha1_weak_high`` the copy behind three gates, to 5 % and 95 % at both
corners. Signoff's logic check holds the specification's levels of S and
CO on every input vector at both corners (run W5).

Characterisation
~~~~~~~~~~~~~~~~

``udgrid char`` characterises HA_1 as it does XX2, with arcs from A and B to
S under each level of the other input, and to CO from A under B and from B
under A (run H11). S's tables end at 136.0 fF and CO's at 267.5 fF, the
max_capacitance that the library's rule gives them (section "Load axes and
max_capacitance"). One corner took 814 to 876 s of CPU time (run H11). The Liberty comment
(``cells/ha_1_hv.notes``) says that both outputs are driven from the
supplies, that A and B still take charge for the module's inner nodes,
which benches held the cell and the increment lane to the swing limits,
and that a path with a library cell on A or B, and an increment lane, are
slower than OpenSTA gives from the tables.
Signoff's logic, liberty, arcs and rebuilt checks pass on HA_1 at both
corners (run W5).

INV_4
-----

INV_4 (``inv_4_hv``) gives Y = !A with four times the drive of INV_1. It is
the library's strong restoring inverter, meant for a heavily loaded output
such as the block's carry out, where it drives the CO port behind the INV_1
that restores the last carry. Its Liberty at typ and slow comes from
``udgrid char`` as for the other cells, and its Y carries a max_capacitance
of 1069 fF (section "Load axes and max_capacitance"). The section "Drivers
against the kit" of ``doc/results.rst`` compares it with the kit's
``sg13g2_inv_4``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - operand
   * - Y
     - output
     - !A
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

Four fingers of INV_1's devices are placed in parallel, XMN1 to XMN4 with
W / L 1.0 / 0.45 um each and XMP1 to XMP4 with 2.2 / 0.50 um each. That is
4.0 um of NMOS and 8.8 um of PMOS in all, and four INV_1 loads on A.

Layout
~~~~~~

``cells/inv_4_hv.sym`` places the eight devices in five sites (4.80 x 5.04 um,
24.19 um2) with one diffusion run in each row.

.. code-block:: text

   nmos l=9  : VSS A/20 Y A/20 VSS A/20 Y A/20 VSS
   pmos l=10 : VDD A/44 Y A/44 VDD A/44 Y A/44 VDD

Neighbouring fingers share their contact columns, so the supply is in
columns 1, 5 and 9 and Y in columns 3 and 7. The four gate columns carry A in
both zones, and their poly contacts are joined by a Metal1 line on track 4.
That line separates Y's NMOS straps from its PMOS straps, and the supply
straps of column 5 separate the two Y columns, so Y needs Metal2. The router
joins it with one piece of 0.65 um2 and four Via1 between columns 4 and 6.
Pin A is on column 2 and pin Y on column 3, one track above A, as in INV_1.

Signoff's drc, abutment (with the other five cells, every pair and flip),
lvs, lef, original and pex checks pass on it, with 4.50 fF of wiring
capacitance (run D4).

BUF_4
-----

BUF_4 (``buf_4_hv``) gives X = A. A one-finger inverter drives four fingers,
so the input is a single INV_1 load while the output has INV_4's drive. The
block uses it on its SUB net, which drives four XX2 B pins and the first
carry in (88.2 fF in OpenSTA's count on the routed block). Its X carries a
max_capacitance of 1071.5 fF.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - operand
   * - X
     - output
     - A
   * - VDD, VSS
     - supply
     - 3.3 V and ground rails

Circuit
~~~~~~~

.. list-table:: Devices (W and L in um)
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - W / L
     - Role
   * - XMNA
     - NMOS
     - A
     - an, VSS
     - 1.0 / 0.45
     - first stage pull-down
   * - XMPA
     - PMOS
     - A
     - an, VDD
     - 2.2 / 0.50
     - first stage pull-up
   * - XMN1 to XMN4
     - NMOS
     - an
     - X, VSS
     - 1.0 / 0.45 each
     - output pull-down
   * - XMP1 to XMP4
     - PMOS
     - an
     - X, VDD
     - 2.2 / 0.50 each
     - output pull-up

Sizes
~~~~~

The output fingers are INV_1's, as in INV_4. The first stage's widths were
chosen on the schematic by ``benches/buf_4_sizing.py``, which writes each
pair of widths into a copy of the schematic and runs
``benches/buf_4_sizing.sp`` in plain ngspice at typ and slow. In the deck an
INV_1, driven by an ideal step of 0.1 ns, drives A, and X drives 80 fF in one
copy and 160 fF in the other. The input steps 0, 1, 0, so each copy makes
one rising and one falling transition.

We take the delay from the INV_1's input to X, the worse of the two edges,
so that a wider first stage also pays for the load it puts on its driver.
The energy per transition counts BUF_4 and the driving INV_1, less an idle
INV_1 that switches with it, as in the swing benches. The EDP is the product
of the two. For each of the four cases (two corners, two loads) the script
divides every size's EDP by the least EDP of that case, and it chooses the
size whose largest ratio is the smallest. Sizes wider than one finger
(1.00 um of NMOS or 2.20 um of PMOS) are run for reference only and cannot be
chosen, but they count as the best of a case. The last column of the table is
that largest ratio.

.. list-table:: First-stage sizes on the schematic (run D1)
   :header-rows: 1

   * - Wn / Wp (um)
     - Delay, 80 fF, typ / slow (ps)
     - Delay, 160 fF, typ / slow (ps)
     - BUF_4 alone, A to X, 80 fF (ps)
     - Energy, 80 fF (fJ)
     - Energy, 160 fF (fJ)
     - Worst EDP ratio
   * - **1.0 / 2.2**
     - **354.1 / 526.3**
     - **435.2 / 641.9**
     - **301.4 / 456.5**
     - **770.8 / 625.5**
     - **1205.9 / 986.8**
     - **1.022**
   * - 0.8 / 1.75
     - 386.3 / 578.1
     - 461.5 / 687.9
     - 337.5 / 514.0
     - 768.2 / 621.1
     - 1199.4 / 979.9
     - 1.115
   * - 0.7 / 1.55
     - 406.8 / 611.3
     - 484.1 / 724.3
     - 360.2 / 549.7
     - 769.9 / 620.8
     - 1198.4 / 977.8
     - 1.178
   * - 0.6 / 1.3
     - 442.9 / 669.3
     - 523.7 / 787.8
     - 398.8 / 610.7
     - 776.0 / 623.2
     - 1200.2 / 977.4
     - 1.295
   * - 0.5 / 1.1
     - 483.8 / 735.3
     - 568.1 / 859.6
     - 442.1 / 679.4
     - 787.6 / 629.4
     - 1206.3 / 979.8
     - 1.437
   * - 0.4 / 0.9
     - 540.9 / 827.8
     - 629.5 / 959.5
     - 501.5 / 774.5
     - 808.9 / 641.9
     - 1219.6 / 986.8
     - 1.650
   * - 0.3 / 0.65
     - 658.9 / 1021.0
     - 755.2 / 1165.9
     - 622.3 / 970.7
     - 857.0 / 673.6
     - 1253.5 / 1008.2
     - 2.136
   * - 1.0 / 1.5
     - 421.0 / 633.4
     - 499.1 / 747.6
     - 371.8 / 568.7
     - 770.9 / 623.6
     - 1201.7 / 981.8
     - 1.227
   * - 0.6 / 2.2
     - 436.7 / 627.8
     - 526.8 / 768.2
     - 370.4 / 538.3
     - 772.7 / 623.6
     - 1203.3 / 982.3
     - 1.264
   * - 2.0 / 4.4 (reference)
     - 325.7 / 482.2
     - 410.6 / 614.2
     - 232.8 / 347.3
     - 820.1 / 667.9
     - 1260.9 / 1032.5
     - 1.001

Every size reached the rails (the lowest 1 was above 99.999 % of VDD and the
highest 0 below 0.001 %). The energy hardly depends on the first stage down to
0.6 / 1.3 um (within 1 % at typ into 80 fF), because the 80 fF and the four
fingers' own capacitance dominate it. Below that it rises again, by 11 % at
the minimum width, because the slow edge on ``an`` leaves both halves of the
output stage conducting for longer. The delay falls steadily with the width,
since the first stage drives four INV_1 loads. So the full finger of
1.0 / 2.2 um, INV_1's own devices, has the least EDP of the one-finger sizes
in every case, and we chose it. The two-finger reference gains at most 2.2 %
of EDP (slow, 80 fF) and loses 0.1 % at slow into 160 fF, so the optimum is
flat past one finger. It would cost a site and slow the driving INV_1 by
44 % (99.8 ps against 69.4 ps at typ). The two uneven pairs (1.0 / 1.5 and
0.6 / 2.2 um) fall between the even ones, so we kept INV_1's ratio of 2.2.

The figures of the study are checked at one point (run D2,
``python3 benches/buf_4_sizing.py --check``, which the test
``tests/benches/test_buf_4_sizing.py`` also runs). With the full first stage
at typ, the energy step from 80 to 160 fF is 435.05 fJ, against 435.60 fJ
for 80 fF x (3.3 V)\ :sup:`2` / 2 in a hand calculation. BUF_4's delay into 80 fF is
301.36 ps as ``swing.py`` reads it, and 301.36 ps by ngspice's own ``meas``
on a second run of the same deck. Both must agree within 1 %.

As a preview, the same deck on BUF_4 as extracted by ``signoff extract``
(run D3) gives a delay from A to X of 269.7 / 409.8 ps into 80 fF and
342.8 / 515.6 ps into 160 fF at typ / slow, and 724.6 / 590.0 fJ and
1159.7 / 950.9 fJ per transition. The extracted cell is 8 to 11 % faster and
4 to 6 % lower in energy than the schematic. The schematic gives no junction
areas, so the model works them out for every finger as a device of its own,
while the layout shares the diffusion between neighbouring fingers.

Layout
~~~~~~

``cells/buf_4_hv.sym`` places the ten devices in six sites (5.76 x 5.04 um,
29.03 um2) with one diffusion run in each row.

.. code-block:: text

   nmos l=9  : an A/20 VSS an/20 X an/20 VSS an/20 X an/20 VSS
   pmos l=10 : an A/44 VDD an/44 X an/44 VDD an/44 X an/44 VDD

The first stage's drain ``an`` is in column 1 and its gate in column 2, and
it shares the supply column 3 with the first output finger. ``an`` gates
columns 4, 6, 8 and 10, and X is in columns 5 and 9. Column 1 is strapped in
Metal1 from the NMOS to the PMOS, and a Metal2 piece takes ``an`` over A's
poly contact to the Metal1 line that joins its four gates on track 4. Two
more pieces take X across that line and join its two columns, which makes
1.22 um2 of Metal2 and seven Via1 in all.

We drew 200 variants of the cell to choose the placement and the X pin
(run D5): the first stage at either end, X's pin on every track of both
output columns, and four route orders. The route order changed nothing. The
least Metal2 was 1.12 um2, in four pieces with eight Via1, so we kept the pin
on column 5, track 5, where the Metal2 is three pieces.

Signoff's drc, abutment, lvs, lef, original and pex checks pass on it, with
6.05 fF of wiring capacitance (run D4).

The 3T XOR bench
----------------

The ``xor3t`` bench (``benches/xor3t.sp``) measures the degraded 0 that XX2's
loop has to restore. It builds the 3T XOR of Fig. 2(a) on its own, inline as
``.subckt xor3t``, with XX2's XOR devices (PMOS 1.1 / 0.50 um, NMOS 0.5 /
0.45 um, ``.param`` lines at the top of the deck). M1 is an NMOS from H to VSS
gated by A, M2 a PMOS gated by A whose source is B, and M3 a pass PMOS gated
by B between A and H. H carries 10 fF.

With A = B = 0 the paper's Section 2.1 leaves H at the pass PMOS's threshold,
and the level depends on the path (design review, R11). When A falls with B
at 0, gate coupling kicks the floating node and the level ranges from -0.2 V
to 0.77 V with the load. The bench therefore holds A at 0, lets H settle high
with B at VDD, and drops B in 100 ps. M3 pulls H down until it turns itself
off. H is read 5 ns after B's edge, the specification's window.

The node keeps falling slowly after the window, because M3 still conducts
below threshold. A copy of the deck run to 1 us at the first sizes (PMOS 2.2
um, plain ngspice, typ) read 1.252 V at the window, 1.205 V after 20 ns and
1.100 V after about 1 us. The architecture's 1.15 to 1.22 V for loads of 2 to
50 fF is reached only 20 to 100 ns after the edge in these runs, so that trial
was probably read later than 5 ns.

Both thresholds are constant-current thresholds, where the drain current
reaches 100 nA x W/L. After the transient, the deck sets the source of a
separate test PMOS to the measured level, with its body at VDD and its drain
at 0 V, which is the bias of M3, and sweeps its gate. ``low00_over_vtp`` is
the settled level over that threshold. The same sweep drives an INV_1 whose
output is held at VDD, so the current at its VSS pin is that of its NMOS at
VDS = VDD. That NMOS is the receiving pull-down of design review R9, and it
also gives the bench the library cell that signoff requires in every bench.

.. list-table:: ``xor3t``, extracted INV_1 (run X1)
   :header-rows: 1

   * - Figure
     - Meaning
     - typ
     - slow
     - Limit
   * - ``low00``
     - H 5 ns after B's edge (V)
     - 1.273
     - 1.199
     -
   * - ``low00_pct``
     - the same in % of VDD
     - 38.56
     - 39.97
     - at least 10
   * - ``vtp_cc``
     - \|VT\| of the pass PMOS at M3's bias (V)
     - 1.339
     - 1.269
     -
   * - ``low00_over_vtp``
     - ``low00`` over ``vtp_cc``
     - 0.950
     - 0.945
     - 0.7 to 1.3
   * - ``vtn_cc``
     - VT of the receiving NMOS at VDS = VDD (V)
     - 0.531
     - 0.525
     -
   * - ``limit_leak_ratio``
     - its current at VGS = 0.05 VDD over that at VGS = 0
     - 71.8
     - 14.8
     -
   * - ``limit_to_vtn_dec``
     - decades from that current up to the threshold current
     - 4.41
     - 3.23
     -
   * - ``limit_margin_dec``
     - decades from that current up to the on-current
     - 7.80
     - 6.42
     -
   * - ``limit_below_vtn``
     - ``vtn_cc`` less 0.05 VDD (V)
     - 0.366
     - 0.375
     -

The degraded 0 is almost four times the 10 % bound. A 0 at the swing limit
raises the receiving NMOS's leakage fifteenfold at slow, but that current is
still 3.2 decades below the threshold current, and the limit sits 0.37 V
below the threshold. Design review R9's estimate of 2 to 4.5 decades at slow
is of the same kind as ``limit_to_vtn_dec``.

Hand calculation of the degraded 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eq. 1 of the paper says the level settles where it equals \|VTP\| of M3 at
its own body bias. ``benches/xor3t_hand.py`` solves low00 = \|VTP\|(VSB = VDD
- low00, VDS = low00) by bisection, with VT0, gamma and phi0 derived from the
kit's PSP card of ``sg13_hv_pmos`` at M3's W and L. PSP's threshold has Eq.
1's long-channel form, VFB + phi0 + gamma sqrt(VSB + phi0). Gamma comes from
the effective doping and the oxide thickness, raised by PSP's
quantum-mechanical correction and its doping-bias term at a gate-bulk voltage
of VDD. Eq. 1's alpha_l and alpha_W terms have no separate counterpart in
PSP, which puts length and width into the effective doping, VFB and DPHIB,
so they enter through VT0 and gamma. The alpha_V term is PSP's DIBL and is
kept. Poly depletion (1.8 mV) is left out. The choice of these terms was made
after the first simulated level had been seen.

.. list-table:: Hand value against the simulation (runs H1 and X1)
   :header-rows: 1

   * - Quantity
     - typ
     - slow
   * - VFB (V)
     - -1.143
     - -1.069
   * - phi0 (V)
     - 0.964
     - 0.867
   * - gamma, doping and oxide alone (V^0.5)
     - 0.744
     - 0.774
   * - gamma as used (V^0.5)
     - 0.864
     - 0.893
   * - VT0 (V)
     - 0.669
     - 0.631
   * - low00, hand calculation (V)
     - 1.295
     - 1.235
   * - low00 simulated (V)
     - 1.273
     - 1.199
   * - simulated over hand
     - 0.983
     - 0.971

The test ``tests/benches/test_xor3t.py`` runs the deck in plain ngspice at typ
on the schematics and fails when the level is more than 25 % from the hand
value, which catches a factor of two.

The swing bench
---------------

``xx2_swing`` (``benches/xx2_swing.sp``) steps one XX2 through every ordered
pair of distinct input vectors, with 10 fF on X and on XN. Each input is
driven by an INV_1 fed by an ideal source at the complement of the wanted
level, with 100 ps edges. The vectors AB change every 10 ns:

``00 01 00 10 00 11 01 10 01 11 10 11 00``

Each of the 12 ordered pairs occurs once, among them 01 -> 00 of design
review R11. Levels are read 5 ns after the 50 % crossing of the last XX2
input to change.

The deck holds four copies of the cell. The copy driven by INV_1 alone gives
the figures that the specification judges. The others have one, two and three
always-on transmission gates of INV_1 sizes after each INV_1 (second review,
S2), and print the same figures with ``tg1_``, ``tg2_`` and ``tg3_`` in front.

Every copy has three supplies. The cell and its drivers sit on two of them,
and the third feeds an identical set of drivers that switch at the same time
and drive nothing. XX2 takes charge through its pass inputs, so the energy of
a transition is that of the cell's and the loaded drivers' supplies, less
that of the idle drivers (design review, R6).

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``low_max_pct``
     - The highest settled 0 of X and XN over every transition, in % of the
       cell's VDD. A 0 is what the function gives for the new vector, so an
       output at the wrong level counts at its full distance from the rail.
   * - ``high_min_pct``
     - The lowest settled 1, likewise.
   * - ``delay_max_ps``
     - The longest delay from the 50 % crossing of the last input to change
       to the last 50 % crossing of an output that changes.
   * - ``energy_fj``
     - The energy above, from the first transition to the end, over 12.

``benches/swing.py`` reads the waveforms that the deck writes and prints the
figures. It knows nothing of XX2. ``benches/xx2_swing.toml`` gives it the
vectors, the outputs with their functions, the period, the window, the
copies and the supplies, so the FA18 and carry-chain benches can reuse it.
It stops with a message and a non-zero exit when a file, a column or a
crossing is missing, a line does not parse, the samples end early, or an
input is not at its vector's level, and signoff then counts the run as
failed. The run folder also gets ``swing_table.csv`` with every output's
level and delay after every transition. The tests are in
``tests/benches/test_swing.py``.

The deck uses steps of at most 50 ps. At the first sizes, steps of at most
5 ps moved the delay and the energy by less than 0.2 % and took eight times
as long.

Energy hand check
~~~~~~~~~~~~~~~~~

``benches/xx2_energy_check.py`` counts the switched capacitance and compares
C x VDD\ :sup:`2` with ``energy_fj`` at typ on the schematics. The
capacitance of each node comes from the schematic's device sizes and the PSP
parameters of the kit at ``mos_tt``. A gate adds Cox W L with its overlap and
fringe. A source or drain adds an overlap, a fringe and its junction (area
W x 0.34 um and the perimeter, each at its large-signal average over a 0 to
3.3 V swing). Over the sequence X, XN, A and B rise four times each, and nx
and px three times each (counted at full swing, although they stop at about
2.1 to 2.4 V). The method was fixed before the first comparison.

.. list-table:: Hand count at typ (run C1)
   :header-rows: 1

   * - Node
     - C (fF)
     - Rises
   * - A, B
     - 9.43 each
     - 4
   * - X (10 fF load included)
     - 12.39
     - 4
   * - XN (10 fF load included)
     - 12.13
     - 4
   * - nx, px
     - 0.70, 0.81
     - 3

The hand count gives 161.5 fJ per transition and the schematic's simulation
176.6 fJ, a ratio of 1.09 (run C1). The test
``tests/benches/test_xx2_energy.py`` fails past 30 %, which catches a factor
of two. The count treats every capacitance as grounded and leaves out the
short-circuit current and the loop's fight, which is where we expect most of
the 9 % to go.

The FA18 swing bench
--------------------

``fa18_swing`` (``benches/fa18_swing.sp``) does for FA18 what ``xx2_swing``
does for XX2, with 10 fF on S and on CO, the same drivers, supplies, period,
window and weak-drive copies.

Three inputs give 56 ordered transitions. Every vector of the complete
directed graph on the eight vectors has as many edges in as out, so one
sequence of 57 vectors makes each transition exactly once (an Eulerian
circuit). ``benches/sequence.py`` writes the lexicographically first such
circuit from 000. At each vector it takes the smallest next vector from which
the transitions not yet made can still be walked in one piece. For two inputs
it gives exactly the XX2 sequence. The vectors ABCI, printed by ``python3
benches/sequence.py 3`` and copied into ``benches/fa18_swing.toml``, are:

.. code-block:: text

   000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010
   001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101
   010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110
   100 111 101 110 101 111 110 111 000

Both descriptions set ``every_transition = true``, so ``swing.py`` refuses a
sequence that misses or repeats a transition before it reads a waveform, and
``tests/benches/test_sequence.py`` checks the generator and both committed
sequences. Module 1's path of design review R11 (B falling with A held at 0)
occurs twice, as 010 -> 000 and 011 -> 001.

The deck is written from the description by ``python3 benches/swing_deck.py
benches/fa18_swing.toml -o benches/fa18_swing.sp``. A test fails when the
committed deck differs from the program's output. Given the XX2 description,
the program writes the elements of ``xx2_swing.sp`` line for line. The
570 ns transient takes about 55 s a corner, against about 10 s for
``xx2_swing``.

``swing.py`` prints the figures of ``xx2_swing`` over S and CO, and a worst
delay for each output as well (``s_delay_max_ps``, ``co_delay_max_ps``, and
``x_delay_max_ps``, ``xn_delay_max_ps`` in ``xx2_swing``).

Energy hand check
~~~~~~~~~~~~~~~~~

``benches/fa18_energy_check.py`` runs the count of ``xx2_energy_check.py`` on
FA18. A, B, CI, S, CO, H and HN rise as their functions give over the
sequence, 16 times each. The inner nodes nx and px follow a switch-level rule
applied to the schematic at each vector: a device conducts when its gate's
level turns it on, and an inner node takes the level of whatever rail, port,
H or HN the conducting devices join it to, or keeps its level. The rule gives
the three rises each that were counted for XX2, and it was not changed after
the FA18 comparison. Every rise is counted at full swing.

.. list-table:: Hand count at typ (run C3)
   :header-rows: 1

   * - Node
     - C (fF)
     - Rises
   * - A, B
     - 10.17, 9.43
     - 16
   * - CI
     - 3.81
     - 16
   * - S, CO (10 fF load included)
     - 10.98, 11.49
     - 16
   * - H, HN
     - 8.64, 7.50
     - 16
   * - nx, px
     - 0.70, 0.81
     - 10, 9

The hand count gives 195.8 fJ per transition and the schematic's plain
ngspice run 212.2 fJ, a ratio of 1.08 (run C3). With XMPK and XMPJ at 0.6 um
(run C2) the figures were 182.0 and 196.3 fJ, also a ratio of 1.08. The test
``tests/benches/test_fa18_energy.py`` fails past 30 %.

The HA_1 swing bench
--------------------

``ha1_swing`` (``benches/ha1_swing.sp``) does for HA_1 what ``xx2_swing``
does for XX2, with the same 12 ordered transitions of AB, drivers, supplies,
period, window and weak-drive copies, and 10 fF on S and on CO. XN is inside
the cell and has no load. The deck is written by ``python3
benches/swing_deck.py benches/ha1_swing.toml -o benches/ha1_swing.sp``, and
``tests/benches/test_ha1_swing.py`` fails when the committed deck differs
from the program's output, when the description's functions leave the truth
table of S and CO, or when a row is missing from ``signoff/hvadders.toml``.
One ``signoff sim`` of the 130 ns transient, extraction included, took 8 s a
corner (run H4). ``swing.py`` prints the figures of ``xx2_swing`` over S and
CO, with ``s_delay_max_ps`` and ``co_delay_max_ps``.

Energy hand check
~~~~~~~~~~~~~~~~~

``benches/ha1_energy_check.py`` runs the count of ``xx2_energy_check.py`` on
HA_1. X, XN and the NAND's output cn are internal nets of functions A ^ B,
!(A ^ B) and !(A & B), and nx, px and ng, between series devices, follow the
switch-level rule. The short-circuit current is not counted.

.. list-table:: Hand count at typ (run H12)
   :header-rows: 1

   * - Node
     - C (fF)
     - Rises
   * - A, B
     - 12.30, 12.30
     - 4
   * - S, CO (10 fF load included)
     - 10.84, 10.84
     - 4, 3
   * - X, XN
     - 2.39, 6.71
     - 4
   * - cn
     - 5.39
     - 3
   * - nx, px, ng
     - 0.70, 0.81, 0.70
     - 3

The hand count gives 211.9 fJ per transition and the schematic's plain
ngspice run 219.2 fJ, a ratio of 1.03 (run H12). The test
``tests/benches/test_ha1_energy.py`` fails past 30 %, and holds that limit
just inside and just past it on both sides.

The increment lane bench
------------------------

``inc_carry`` (``benches/inc_carry.sp``, written by
``benches/inc_carry_deck.py`` from ``benches/inc_carry.toml``) holds the
block's increment lane to the swing limits. Four extracted HA_1 ripple, each
CO into the next stage's B, with the first B on the HI output of an
extracted TIE and its LO open, as in the block. A0 to A3 each come from
their own INV_1, every S carries 10 fF, and two INV_1 restore the last carry
into 10 fF, as before the block's ``INC_CO``. The inputs step through all 240
ordered transitions of A (``benches/sequence.py 4``), 10 ns apart, and the
lane starts from node sets at the first vector as ``rca4_carry`` does. The
bench judges every carry, every sum and the restored carry out. The rows
``inc_carry_low`` and ``inc_carry_high`` of ``signoff/hvadders.toml`` hold
them at 5 % and 95 % of VDD at typ and slow.

.. list-table:: ``inc_carry`` (run I3)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``low_max_pct`` (highest 0, % of VDD)
     - 0.0086
     - 0.014
   * - ``high_min_pct`` (lowest 1, % of VDD)
     - 99.998
     - 99.997
   * - ``carry_rise_ps``, ``carry_fall_ps`` (A0 to the restored carry out)
     - 930.8, 1106.8
     - 1424.4, 1666.9

Both rows are met with a wide margin, the lowest 1 at slow on CO3 after A
goes from 1010 to 1111 (a0 first). Each stage's carry is a NAND and an
inverter, so the ripple from A0 to the fourth carry is a chain of static
gates, 0.31 to 0.41 ns a stage at slow, and the restoring pair adds the rest.

OpenSTA's sum of HA_1's table delays is short of a lane's delay and no
derate is stated, so a lane is not timed by HA_1's tables. HA_1's Liberty
comment says so.

``tests/benches/test_inc_carry_deck.py`` holds the committed deck to the
writer's output, the lane's wiring, the levels worked out for A = 0111 and
A = 1111, the node sets, and the refusals of a wrong function, a missing
output, reordered inputs, a second copy, a single stage and a missing
description.

The increment lane in the block
-------------------------------

``inc_block`` and ``inc_block_max`` hold the same lane as the block drives and
loads it. ``benches/inc_block_deck.py`` writes both decks from
``block/rca4/rca4.v``, so they hold the whole block: BUF_4 on SUB, the four
XX2 and four FA18 of the adder-subtractor with the two INV_1 of each sum and
the INV_1 and INV_4 of its carry out, the lane with its TIE, and its
restoring pair. Each of the nine input ports
comes from an INV_1, as the block's limit check models a port, so the INV_1
on each A drives both HA_1's A and FA18's A. Every net carries its routed
wire capacitance, lumped on the net, from ``benches/rca4_wire.toml``, which
``benches/rca4_wire.py`` writes from the SPEF of ``make block``. ``make
block-wire``, part of ``make check``, fails when that file differs from the
route just made, so the decks follow the block.

A steps through all 240 ordered transitions of A. B holds 0000 and SUB
changes at every step, so BUF_4, the XX2 and the adder switch with every step
of the lane. SUB starts at 1 and so falls on 0111 -> 1110, the lane's
slowest transition, because on the first HA_1 a falling SUB left the lane
further from the rail than a rising one.

.. list-table:: The two benches
   :header-rows: 1

   * - Bench
     - Loads
     - Read after the last input
     - Period
     - Rows
   * - ``inc_block``
     - 10 fF on every output port
     - 5 ns
     - 6 ns
     - ``inc_block_low``, ``inc_block_high``
   * - ``inc_block_max``
     - every sum at HA_1 S's max_capacitance, 10 fF on the other ports
     - 7 ns, the window that the characterisation gives an output at its
       max_capacitance
     - 8 ns
     - ``inc_block_max_low``, ``inc_block_max_high``

The rows hold every carry and sum of the lane and the restored carry out to
5 % and 95 % of VDD at typ and slow. ``inc_block_max`` judges levels alone
(``delays = false`` in its description), because a sum that misses 50 % in
the window has no delay to read. Both decks take steps of at most 100 ps.
Against 50 ps steps and a 10 ns period, on the first HA_1, the lowest 1 at
slow moved from 88.32 % to 88.23 % and the run took about 0.4 of the CPU
time (runs R1 and R3). One run of ``inc_block`` took 223 to 245 CPU seconds a corner and one
of ``inc_block_max`` 263 to 290 (runs R4 and R5, with other runs on the
machine).

.. list-table:: The lane in the block (runs R6 and R7)
   :header-rows: 1

   * - Figure (% of VDD)
     - typ
     - slow
   * - ``inc_block`` lowest 1
     - 99.993
     - 99.976
   * - ``inc_block`` highest 0
     - 0.020
     - 0.018
   * - ``inc_block_max`` lowest 1
     - 99.915
     - 96.69
   * - ``inc_block_max`` highest 0
     - 0.010
     - 0.215

Every row is met. At slow the lowest 1 of ``inc_block`` is on the fourth
carry after A goes from 0000 to 1111, and that of ``inc_block_max`` on INC3
after A goes from 1111 to 0111, where the carry falls through three stages
and INC3's inverter then charges 136 fF. It leaves 1.69 % of VDD in hand.
The restored carry out follows A0 within 1.57 ns rising and 1.84 ns falling
at slow.

``tests/benches/test_inc_block_deck.py`` holds the committed decks to the
writer's output, every instance of the block once with the tie's LO open and
a driver on every port, the loads of both decks, every net's wire, the
levels of the block worked out for one vector, and the refusals of a wrong or
missing lane output, reordered inputs, a sequence of A that misses a
transition, a wire file that lacks a net or names one the block does not
have, a cell the writer does not model, a missing Verilog file or
max_capacitance, a load that is no number, and an ``every_lane_transition``
that is neither true nor false. ``tests/benches/test_rca4_wire.py``
holds the SPEF reader to a small fixture, with the tie's net, escaped names,
ports by index and units, and refuses a missing or garbled SPEF, a net given
twice or not in the name map, a negative or endless capacitance and a
committed file that differs from the SPEF.

The adder in the block
----------------------

``add_block`` holds the adder-subtractor of the block as ``inc_block`` holds
the lane. ``benches/inc_block_deck.py`` writes its deck from
``block/rca4/rca4.v`` and ``benches/rca4_wire.toml``, with every input port
behind an INV_1, every net with its routed wire and 10 fF on every output
port. The bench judges the four carries, each sum at FA18's S and at its port
behind the sum's two INV_1, and CO, 5 ns after the last input, at typ and
slow (rows ``add_block_low`` and ``add_block_high``). It judges levels alone
(``delays = false``), as ``inc_block_max`` does.

The vectors are written A0 A1 A2 A3 B0 B1 B2 B3 SUB. They are every change of
one input port that changes all four carries, the longest ripples of the
chain, each both ways. ``benches/ripple_vectors.py`` finds them from the
block's Verilog, with every net's level worked out from the cells'
functions, and writes each pair as first, second, first, in the order of
their first vectors, so the change from one pair to the next is judged as
well: 48 pairs in 143 vectors, one every 6 ns. Among them are
``111010010 -> 011010010``, where A0 falls with B0 = 1 and SUB = 0 and the
carry dies through three propagating stages before S[3] rises, and
``011101111 -> 011111111``, where B0 rises with SUB = 1.

.. list-table:: The adder in the block (run F1)
   :header-rows: 1

   * - Figure (% of VDD)
     - typ
     - slow
   * - lowest 1
     - 99.938
     - 97.52
   * - highest 0
     - 0.044
     - 2.30

Both rows are met. At slow the lowest 1 and the highest 0 are on the fourth
carry, after ``111100000 -> 111110000`` (B0 rises, stage 0 starts to
generate) and ``111100001 -> 111100000`` (SUB falls). The lowest sum is S3 at
FA18's S, 97.95 % after ``100011110 -> 100001110``, where B0 falls through its
XX2 and the carry dies through three stages. The port S[3] is at the rail
there: it crosses 50 % 3.48 ns after B0 and 95 % 3.66 ns after it.

``tests/benches/test_ripple_vectors.py`` holds the pairs to those of integer
arithmetic, the carries of A + (B ^ SUB) + SUB from sums of the low bits,
which give 48 pairs. It checks that every pair is judged both ways, that the
two changes above are in the sequence, and that the committed vectors are
the generator's, and it refuses swapped or missing vectors, a missing or
garbled description, a chain of adders broken in two and a block without
FA18. ``tests/benches/test_inc_block_deck.py`` holds the committed deck to the
writer's output, with the two INV_1 of each sum and 10 fF on every port, and
refuses a wrong or missing adder output and ``every_lane_transition = true``,
since A alone does not walk every transition here.

The carry chain bench
---------------------

``rca4_carry`` (``benches/rca4_carry.sp``) holds the four FA18 cells of the
``rca4`` block's carry chain, built and driven as the block builds and drives
them. Signoff runs it at typ and slow on the extracted netlists of FA18, XX2,
INV_1, INV_4 and BUF_4.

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
     - one INV_1 into a BUF_4, which drives the four XX2 inputs and the
       first FA18's CI
   * - carries
     - CO of each stage into CI of the next
   * - carry out
     - the last CO into an INV_1 and an INV_4, with 10 fF on its output, as
       the block restores it before the port
   * - sums
     - each S into an INV_1 and a second INV_1, with 10 fF on its output, as
       the block restores each sum before its port

The input INV_1 cells have a supply of their own, fed by ideal sources at the
complement of each input's level with 100 ps edges, as in the swing benches.
We add no wiring between the cells. Each cell brings the wiring of its own
layout in its extracted netlist. ``add_block`` holds the same chain with the
block's routed wire (section "The adder in the block").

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

Run Q4 was made before BUF_4, INV_4 and the sums' INV_1 pairs joined the
chain. The bench's present figures are in the block document, section "The
carry benches" (run B33).

.. list-table:: ``rca4_carry`` on the extracted netlists (run Q4)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct``
     - 0.026
     - 1.10
     - at most 5
   * - ``high_min_pct``
     - 99.969
     - 98.651
     - at least 95
   * - ``carry_rise_ps``
     - 959.1
     - 1524.8
     -
   * - ``carry_fall_ps``
     - 678.2
     - 1107.9
     -
   * - ``delay_max_ps`` (CO3 after ``111110000 -> 111100000``)
     - 1425.5
     - 2237.6
     -

carry_low and carry_high are met at both corners. The highest 0 comes at typ
after every stage kills (``000011111 -> 000011110``) and at slow when stage 0
stops generating (``111110000 -> 111100000``). The lowest 1 at slow comes when
stage 0 starts to generate (B0 rises with A0 = 1 and SUB = 0), and at typ after
the rising ripple. In the generate case the new carry runs from A0's INV_1
through module 3's gate of stage 0 and the propagating gates of stages 1 to 3.
XX2 first has to turn B0 into FA18's B, and module 1 then has to move H before
the carry starts, so CO3 crosses 50 % 2.0 ns after B0 at slow. After that it
settles as the tail of an RC ladder of four gates, with a time constant of
0.75 ns at slow (0.44 ns at typ). It is at 98.7 % when it is read 5 ns after
B0's edge and at 99.7 % 1 ns later.

With module 3's PMOS at 0.6 um (run Q1, on the cells before that change), the
same transition left CO3 at 93.5 % at slow, with a time constant of about
1.0 ns, and carry_high failed there. The figures of run Q1 at typ and slow
were: ``low_max_pct`` 0.022 and 0.93, ``high_min_pct`` 99.746 and 93.469,
``carry_rise_ps`` 1162.6 and 1915.6, ``carry_fall_ps`` 701.4 and 1152.9.
Section "Sizes" gives the choice of the new width.

Inputs behind transmission gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second copy of the chain in the same deck has A0 to A3 and B0 to B3 each
behind their INV_1 and three always-on transmission gates of INV_1 sizes
(second review, S2), as the ``tg3`` copies of the swing benches. B's gates
end at XX2's input, because in the block B reaches FA18 only through XX2.
SUB keeps the block's drive. Its figures carry ``tg3_`` in front.

.. list-table:: The chain with A and B behind three transmission gates (run Q4)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``tg3_low_max_pct`` (CO3 after ``000011111 -> 000011110``)
     - 0.60
     - 3.95
   * - ``tg3_high_min_pct`` (CO3 after ``111100000 -> 111110000``)
     - 98.16
     - 83.12
   * - ``tg3_carry_rise_ps``
     - 885.2
     - 1408.1
   * - ``tg3_carry_fall_ps``
     - 674.2
     - 1111.7
   * - ``tg3_delay_max_ps``
     - 1984.7
     - 3205.0

Behind three gates, the chain holds the swing limit at typ and misses it at
slow, where CO3 reaches only 83.1 % after the same generate transition (96.4 %
7 ns and 99.2 % 9 ns after B0's edge). B0 reaches XX2 later, and A0's three
gates sit in series with the four gates of the chain, so the slow settling
above gets longer still. With module 3's PMOS at 0.6 um it reached 73.0 %
(run Q1). The ripples take about as long as with the block's drive, because
they start at SUB. We added no row for this copy, unlike ``xx2_weak_*`` and
``fa18_weak_*``, and ``plan:review:weak_input_chain`` on ``signoff/pending``
keeps the figure. The weak-drive depth of "Driving XX2 and FA18" therefore
holds for one cell, and not for an input that feeds a chain of four carries
at slow.

Start
~~~~~

Each copy of the chain starts from node sets at the levels of the first
vector (``000011110``). They cover every input, the three nodes of its
transmission gate chain in the ``tg3`` copy, XX2's outputs (B ^ SUB and its
complement), every sum and carry, and both nodes of the restored carry out.
``benches/rca4_carry_deck.py`` works the levels out from the description,
the carries from its functions and the rest from the inputs and carries, so
a new first vector brings its own start. The part that another deck writer
can use, the levels at the first vector and the ``.nodeset`` or ``.ic`` lines
of one copy, is ``first_levels`` and ``start_lines`` in
``benches/swing_deck.py``.

Without a start, ngspice has to find the operating point of both copies on
its own. On the unchanged cells it needed dynamic gmin stepping at both
corners. Two harmless resizes of XX2, each made alike in the symbolic source
and the schematic, made every stepping method fail at typ, and the run
stopped before its first step with "Transient op failed, timestep too small"
(runs V2 and V3), so a legal sizing change read as a crash.

.. list-table:: The two resized cases
   :header-rows: 1

   * - Runs
     - Change to XX2
     - Without a start
   * - V2, V4
     - XMPC at 1.8 um (``A/36``, ``w=1.8u``) instead of 0.9 um
     - failed at typ, ran at slow after gmin stepping
   * - V3, V5
     - XMPB at 0.55 um (``B/11``, ``w=0.55u``) instead of 1.1 um
     - failed at typ, ran at slow only through ngspice's transient
       operating point, after gmin and source stepping had failed

With the node sets, every run converged on the first solve, with no
stepping. ``.ic`` without ``uic`` also converged at once and gave the same
figures, but it holds the nodes while the operating point is found, whereas
a node set only seeds the solver and leaves the operating point to the
circuit. We kept node sets. On the unchanged cells the start moved no figure
at either corner by more than 0.001 ps or 1e-8 % of VDD (run V1), so the
figures of run Q4 stand. The resized cases hold carry_low and carry_high at
both corners.

.. list-table:: ``rca4_carry`` with XX2 resized, with the start (runs V4 and V5)
   :header-rows: 1

   * - Figure
     - V4 typ
     - V4 slow
     - V5 typ
     - V5 slow
   * - ``low_max_pct``
     - 0.023
     - 1.03
     - 0.154
     - 2.52
   * - ``high_min_pct``
     - 99.966
     - 98.651
     - 99.972
     - 97.879
   * - ``carry_rise_ps``
     - 1007.2
     - 1601.3
     - 920.3
     - 1468.9
   * - ``carry_fall_ps``
     - 681.5
     - 1112.9
     - 682.7
     - 1114.8
   * - ``delay_max_ps``
     - 1402.9
     - 2198.1
     - 1441.0
     - 2342.3
   * - ``tg3_low_max_pct``
     - 0.55
     - 3.78
     - 1.10
     - 4.36
   * - ``tg3_high_min_pct``
     - 98.16
     - 83.18
     - 97.63
     - 78.21

At slow, runs V2 and V3 gave the same figures to the digits shown. The
narrower XMPB lowers the ``tg3`` copy's worst 1 at slow from 83.1 % to
78.2 %, on the same generate transition as in "Inputs behind transmission
gates".

``tests/benches/test_carry_start.py`` keeps both resizes as cases. Each case
copies the project's tracked files to ``build/carry_start/`` under a folder
of its own, replaces the device's width in ``cells/xx2_hv.sym`` and
``cells/xx2_hv.spice`` (each replacement must match exactly once, so a later
change of the cell fails the test instead of testing the old one), draws
the cells with ``target/release/udgrid`` and runs
``signoff sim signoff/hvadders.toml rca4_carry --corner typ`` there. It
requires the run to complete, the carry figures to be printed, the levels to
meet the limits of carry_low and carry_high, and the extracted XX2 to hold
the new width. A missing signoff or udgrid fails the case. The cases took
42 s and 44 s on two cores. On the deck without node sets, both cases fail.
The same module checks the node sets of the committed deck against an
addition of the first vector done in the test, and the refusals of
``start_lines``.

Elmore estimate of the carry delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/carry_elmore.py`` compares the ripple delays at typ with an Elmore
estimate of a ladder of four equal resistors, one for each stage's module 3
transmission gate (XMNK and XMPK, 0.3 and 1.2 um), and four node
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

.. list-table:: Estimate against the simulation at typ (run Q5)
   :header-rows: 1

   * - Quantity
     - Rise
     - Fall
   * - R (kOhm)
     - 7.64
     - 9.42
   * - Estimate (ps)
     - 465.3
     - 573.7
   * - Simulated, the ``rca4_carry`` ripple (ps)
     - 959.1
     - 678.2
   * - Simulated over estimate
     - 2.062
     - 1.182

The nodes take 7.84 fF each (2.23 fF at CO and 5.61 fF at the next CI) and
10.20 fF at CO3, where the INV_1 takes 7.97 fF. The test
``ChainAgainstElmore`` in ``tests/benches/test_carry.py`` runs the chain in
plain ngspice and fails when the ratio is outside 1/1.4 to 1.4, which
catches a factor of two either way. The falling ripple agrees. The rising
ripple does not, and that test stands as an expected failure. With module 3's
PMOS at 0.6 um (run Q2) R was 11.55 and 11.20 kOhm and the ratios 1.745 and
1.085, so the wider PMOS sped up the estimate more than the simulated rising
ripple. In a scratch copy of Q2's deck with each XX2 replaced by a source
holding FA18's B at VDD (run Q3, at 0.6 um), the rising ripple took
815.8 ps, 1.22 times that estimate. Most of the gap is therefore XX2's dip
while B and SUB cross. With A0 = 0 the dip reaches H through XMPA and lowers
the gate of each XMNK, so the gates conduct less while the carry rises. We
chose the formula and the limit before computing the estimate, but after
seeing the simulated delays.

The test file also holds the cases of the paths (the larger delay picked
with the two transitions in either order, a transition outside the
condition left out, a missing crossing or column failing, and every refusal
of a description), the deck writer's, and the estimate's own (ratios just
inside and just past 1.4, the ladder's weights in both orders, and a
missing netlist, a garbled sweep file and a failed ngspice run, each of
which must fail).

The long carry chain bench
--------------------------

``carry8`` (``benches/carry8.sp``) is a chain of eight extracted FA18 cells,
the carry of a user's 8-bit ripple adder. A0 to A7, B0 to B7 and the first
CI each come from their own INV_1, as in the swing benches, each S carries
10 fF, and the last CO goes through two INV_1 to 10 fF, as in the block.
There is no XX2 in front of B, so the carry is launched by CI alone. The deck
holds two copies. The plain one passes each CO straight into the next CI. The
copy ``r4`` puts two INV_1 in series between the fourth adder's CO and the
fifth adder's CI, and its figures carry ``r4_`` in front.
``benches/carry_chain_deck.py`` writes the deck from ``benches/carry8.toml``,
and ``benches/swing.py`` reads it, so the figures have the meaning of the
other swing benches. In that description each carry's function names the
carry before it.

The vectors are written A0..A7 B0..B7 CI and change every 10 ns.

.. list-table::
   :header-rows: 1

   * - Vectors
     - Carries
   * - ``00000000 00000000 0 -> 11111111 00000000 0``
     - every stage turns from kill to propagate with CI at 0, so every A
       rises and each CO follows its A until H selects CI
   * - ``11111111 00000000 0 -> 1 -> 0``
     - rise and fall through eight propagating stages
   * - ``11111111 00000000 0 -> 11111111 10000000 0`` and back
     - stage 0 generates, so CO0 to CO7 rise, and then fall again
   * - ``-> 11111111 11111111 1 -> 00000000 11111111 1``
     - every stage generates, then turns to propagate with CI at 1, so every
       A falls and each CO follows it until H selects CI
   * - ``00000000 11111111 1 -> 0 -> 1``
     - fall and rise through eight propagating stages
   * - ``-> 00000000 00000000 0``
     - every stage kills

The project's rows ``carry8_low`` and ``carry8_high`` hold the plain chain to
the swing limits, and the specification's ``carry8_restored_low`` and
``carry8_restored_high`` the restored one, at typ and slow. ``carry_rise_ps`` and ``carry_fall_ps``
run from CI to CO7 and ``carry4_rise_ps`` and ``carry4_fall_ps`` from CI to
CO3, over the two ripples of each edge.

.. list-table:: ``carry8`` on the extracted netlists (run N2)
   :header-rows: 1

   * - Figure
     - Plain, typ
     - Plain, slow
     - Restored, typ
     - Restored, slow
   * - ``low_max_pct``
     - 8.50
     - 35.45
     - 0.032
     - 4.02
   * - ``high_min_pct``
     - 90.28
     - 64.56
     - 99.964
     - 96.74
   * - ``carry_rise_ps``
     - 2174.4
     - 3523.9
     - 1488.1
     - 2442.5
   * - ``carry_fall_ps``
     - 2196.3
     - 3622.6
     - 1648.7
     - 2630.6
   * - ``carry4_rise_ps``
     - 1209.4
     - 1909.6
     - 665.3
     - 1080.1
   * - ``carry4_fall_ps``
     - 1325.0
     - 2127.7
     - 674.9
     - 1104.8
   * - ``delay_max_ps``
     - 2475.2
     - 3986.3
     - 1944.3
     - 3081.5

Each copy starts from node sets at the first vector, as ``rca4_carry`` does
(section "Start"). Run N1, on the deck before the node sets, gave the same
figures to the digits shown.

The plain chain misses both levels at both corners, and its two rows stay on
``signoff/pending`` as listed misses. Its worst figures come where stage 0
starts or stops generating, with CO7 at 64.6 % and 35.4 % of VDD at slow
5 ns after B0's edge. The ripples leave CO7 at 69.1 % (rising) and 28.4 %
(falling) at slow, and at 91.6 % and 6.6 % at typ. When every stage turns
from kill to propagate with CI at 0, each CO first follows its rising A,
because H still selects A, and the chain then has to drain every carry
through CI. CO7 is still at 30.8 % at slow and 7.0 % at typ when it is read.
The opposite case, from generate to propagate with CI at 1, leaves CO7 at
92.9 % at slow.

The restored chain meets both levels at both corners. Its worst 0 is the
kill-to-propagate case at slow (CO7 at 4.02 %), and its worst 1 comes where
stage 0 starts to generate (96.74 %). The restoring pair gives the second
half a fresh edge, so each half settles as a chain of four.

The delay of eight plain stages is 3.25 to 3.28 times that of the first four
stages of the restored chain, whose CO3 drives an INV_1 as the block's last
carry does, at both corners and for both edges. A derate for four stages
therefore cannot bound eight, and FA18's Liberty comment states the rule
instead: a restoring cell (two INV_1 now) after at most four FA18 in a carry
chain. The restored chain of eight takes 2.2 to 2.4 times as long as four,
about twice the four stages plus the pair's own delay. Note that CO3 inside
the plain chain (``carry4_*``) is 1.8 to 2.0 times slower than in the
restored one, because the four later stages load it.

The XX2 path bench
------------------

``xx2_path`` (``benches/xx2_path.sp``) holds three XX2 in series, as a
parity tree strings them, so that we see what happens to an XX2 whose input
is another XX2's X rather than a library cell. XX2 has no restoring stage,
so in some states the first input of the path reaches the last X through
pass devices in all three cells. Signoff runs the bench at typ and slow on the extracted
netlists of XX2 and INV_1.

.. list-table:: What the path is made of
   :header-rows: 1

   * - Part
     - In the bench
   * - i0 to i3
     - each from its own INV_1, fed by an ideal source at the complement of
       its level with 100 ps edges, as in the swing benches
   * - stage 1
     - an XX2 taking i0 and i1, with X on x1
   * - stages 2 and 3
     - an XX2 taking X of the stage before and i2 (or i3), with X on x2 (or x3)
   * - y
     - x3 into an INV_1, with 10 fF on its output
   * - XN
     - left open on every stage, because in a parity tree only X feeds the
       next stage

In a parity tree both inputs of an upper stage come from XX2 outputs, so
the long path can enter a stage at either pin. The deck therefore holds two
copies of the path. In the plain copy the path runs through the A pins, with
i0 on A of stage 1 and X of each stage on A of the next. In copy ``b`` it
runs through the B pins, with i0 on B of stage 1, i1 on its A, and X of each
stage on B of the next. Figures of copy ``b`` carry ``b_`` in front. The
bench covers each pin on its own. It does not drive both pins of a stage
from XX2 outputs at once, as the upper stages of a balanced tree are driven.

The vectors i0 i1 i2 i3 change every 10 ns and make each of the 240 ordered
transitions of the 16 vectors once (``python3 benches/sequence.py 4``, with
``every_transition = true``). ``benches/swing.py`` reads the waveforms, so
levels are read 5 ns after the 50 % crossing of the last input to change, as
in the swing benches. The x outputs have the functions i0 ^ i1,
i0 ^ i1 ^ i2 and i0 ^ i1 ^ i2 ^ i3, and y is the inverse of x3. One
``signoff sim`` of the 2410 ns transient, extraction included, took 71 s a
corner (run T1).

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``low_max_pct``, ``high_min_pct``
     - the highest 0 and the lowest 1 of x1, x2, x3 and y over every
       transition, in % of VDD
   * - ``x3_rise_ps``, ``x3_fall_ps``
     - from i0's 50 % crossing to the last 50 % crossing of x3 as it rises
       or falls, the longest over the transitions that change i0 and take x3
       to that edge
   * - ``delay_max_ps``, ``x1_delay_max_ps`` to ``y_delay_max_ps``
     - the longest delay from the last input to change, over every output
       and over each

The bench has no ``[energy]`` table and no idle drivers, because it judges
levels and delays only. XX2's energy is measured in ``xx2_swing``.

``benches/xx2_path_deck.py`` writes the deck from ``benches/xx2_path.toml``
with the deck writer's shared parts in ``benches/swing_deck.py``. It refuses
a description whose inputs are not i0 to iN for N stages, whose outputs are
not x1 to xN and y, whose output functions differ from what the wiring gives
for any input vector, or whose copies are other than the plain copy and
``b``. ``tests/benches/test_xx2_path.py`` compares the committed deck with
the writer's output, checks the wiring of both copies and holds those
refusals, along with a missing, cut-off or garbled description.

Results
~~~~~~~

The project's rows ``xx2_path_low``, ``xx2_path_high``, ``xx2_path_b_low``
and ``xx2_path_b_high`` in ``signoff/hvadders.toml`` hold both copies to the
specification's swing levels at every corner. All four are met at typ and
slow.

.. list-table:: ``xx2_path`` on the extracted netlists (run T1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - ``low_max_pct``
     - 0.0023
     - 0.0021
     - at most 5
   * - ``high_min_pct``
     - 99.993
     - 99.588
     - at least 95
   * - ``b_low_max_pct``
     - 0.0017
     - 0.0021
     - at most 5
   * - ``b_high_min_pct``
     - 99.996
     - 99.664
     - at least 95
   * - ``x3_rise_ps``
     - 1313.8
     - 2039.2
     -
   * - ``x3_fall_ps``
     - 902.4
     - 1431.7
     -
   * - ``b_x3_rise_ps``
     - 1251.7
     - 1937.2
     -
   * - ``b_x3_fall_ps``
     - 904.0
     - 1433.1
     -
   * - ``delay_max_ps`` (y)
     - 1417.7
     - 2223.8
     -
   * - ``b_delay_max_ps`` (y)
     - 1365.0
     - 2134.5
     -

.. list-table:: Where the worst figures were (run T1)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``low_max_pct``
     - x2 in 0110 -> 1011
     - y in 0000 -> 1000
   * - ``high_min_pct``
     - x3 in 0001 -> 1000
     - x3 in 0000 -> 1000
   * - ``b_low_max_pct``
     - x2 in 1010 -> 0111
     - x3 in 0100 -> 1111
   * - ``b_high_min_pct``
     - x2 in 1101 -> 0100
     - x3 in 0001 -> 0100
   * - ``x3_rise_ps``
     - 0000 -> 1000
     - 0000 -> 1000
   * - ``x3_fall_ps``
     - 0001 -> 1001
     - 0001 -> 1001
   * - ``b_x3_rise_ps``
     - 1100 -> 0100
     - 1100 -> 0100
   * - ``b_x3_fall_ps``
     - 1101 -> 0101
     - 1101 -> 0101
   * - ``delay_max_ps``
     - 0000 -> 1000
     - 0000 -> 1000
   * - ``b_delay_max_ps``
     - 0000 -> 0100
     - 0000 -> 0100

Every 0 settled within 0.003 % of VDD, so the transitions where the highest
0 fell tell us little. The depth shows in the 1s and the delays. The slowest
transition of the A path, 0000 -> 1000, also gives its lowest 1 at slow.
There i0 rises with the other inputs at 0, so every stage is in XX2's own
worst case (X rises through XMPB while XMNL holds it until XN has fallen),
and x3 is joined to i0's INV_1 through three XMPB in series. Each stage
adds more delay than the one before. On that transition at typ x1 crosses
50 % after 265.6 ps and x2 after 729.4 ps, so the second stage adds 464 ps
and the third 584 ps. The B path behaves alike, with the pass PMOS XMPA of
stages 2 and 3 in place of XMPB, and its rising x3 is a little faster.

XX2's Liberty comment (``cells/xx2_hv.notes``) states an unrestored depth of
three, because X held the swing limits with three XX2 in series between
restoring cells, through either pin, at typ and slow in this bench. A fourth
stage was not benched, so a longer series must be restored by a library
cell. The comment also says that the delay of such a series was not
compared with the sum of XX2's table delays, and that a path in which a
library cell drives A or B is slower than OpenSTA gives from the tables. For FA18's carry chain that sum
fell short of the simulated delay (section "Carry chains").

Characterisation
----------------

``udgrid char --corner NAME CELL...`` characterises cells on the netlists
that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the
kit's model section of the corner (``mos_tt`` at typ, ``mos_ss`` at slow) and
the corner's supply and temperature from the specification. It reads each
cell's function from its Verilog model in ``cells/``, its area from its LEF,
and writes one whole Liberty library per cell and corner, ``lib/typ/CELL.lib``
and ``lib/slow/CELL.lib``. With ``--verilog`` it also writes
``verilog/CELL.v``, the model with ``specify`` delays read from the typical
tables at the entry of 0.15 ns slew and 0.01 pF load. ``make lib`` runs the two
corners as two processes, and ``make views`` copies the results over the
committed files.

.. list-table:: What the tables hold
   :header-rows: 1

   * - Item
     - Choice
   * - Input slews
     - 0.05, 0.07, 0.1, 0.15, 0.2, 0.25, 0.35, 0.5, 0.7, 0.95, 1.3, 1.65,
       2.0 and 2.5 ns, 20 % to 80 % of a straight ramp
   * - Loads
     - 0.002, 0.003, 0.0045, 0.0067, 0.01, 0.014, 0.02, 0.028 and 0.04 pF,
       extended to each output's max_capacitance (below), on every output
       at once
   * - Delay
     - 50 % of the input to the last 50 % crossing of the output
   * - Slew
     - 20 % to 80 % of the output
   * - Arcs
     - every input to every output it can change, one ``when`` for each
       state of the other inputs, positive or negative unate in it
   * - Pin capacitance
     - charge taken from the input's source over VDD, at the lightest load
       and the shortest slew, in the worst side state
   * - Energy
     - charge from VDD times VDD over the edge's window, less the state's
       leakage, and less the CV2 of the loads where the supply charges them
   * - Leakage
     - VDD times the supply current in a DC operating point, in every input
       state
   * - max_capacitance
     - the load at which the output's worst arc, driven by a 0.05 ns slew,
       gives a 2.5 ns slew at the slow corner (below)

Each corner runs in one ngspice session. For each cell and input slew, one
transient holds an instance for every arc and load, each with its own supply
and its own source for the side inputs held high. The input rises and falls
once in each instance, with 7 ns of settling after each ramp, and the
measure stops with an error if an output has not come within 5 % of its rail
by the end of its window. The session integrates with Gear and a tight
truncation tolerance, because the trapezoidal rule rang in the supply current
across the wiring capacitance between VDD and VSS, and because the step limit
of 50 ps alone left too few points on a fast edge to read its slew. An
ngspice error, a missing waveform, a crossing that is not found or a line
that does not parse stops ``udgrid char`` with a message, and no Liberty is
written.

Pass inputs shape two of the definitions. A and B of XX2, and A, B and CI of
FA18, reach an output through a pass device in some states, so the charge
at an input includes the output's load in those states. The lightest table
load keeps that part small, as design review R4 asks. The supply also does
not charge an output that a pass device takes from an input, so its CV2 is
subtracted only where the supply gives at least half the load's charge and
no held input does. Where it is subtracted, we subtract the CV2 of every
output's load of the cell, not only the switching one. That is how signoff's
arcs check counted XX2's XN from A at B = 0: its figure was the supply energy
less twice the load's CV2 at both corners (in a first run that took it once,
our figure was 42 % higher at typ). We have not seen the check's rule written
down, only this case. On a pass arc the supply gives little of the output's
charge, so some rise and fall energies are near zero or negative.

Each output's ``internal_power`` group holds the whole cell's energy of an
edge, because signoff's arcs check compares it output by output. When one
input edge switches both outputs (X and XN, or S and CO in some states), a
power tool that adds the groups of both outputs counts that energy twice.
We have not split it, and the power figures of a block built from these
cells will be high by up to that share until we do.

Load axes and max_capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every output's ``max_capacitance`` follows one rule. At the slow corner, the
output's worst arc, driven by the smallest input slew of the tables
(0.05 ns), may load the output until its own 20 % to 80 % slew reaches the
largest input slew of the tables (2.5 ns). Up to that load, a sharp input
gives an output that the next cell's tables still hold, so a timer never
extrapolates past the slew axis on an edge that the driver itself made slow.
The sharp input is chosen because the output slew then measures the cell's
own drive. With a slow input, a pass arc's output follows the input, and
an arc that passes its input reaches 2.5 ns at no load at all.

``benches/max_cap.py --study`` finds each load with ngspice on the extracted
cell at the slow corner (run M1, and M4 for HA_1 as now drawn). It simulates every arc into the output at
10 and 40 fF, steps the load by the secant of the worst slew until it is
within 1 % of 2.5 ns, rounds the load down to 0.5 fF, and steps down by
0.5 fF until no arc is over 2.5 ns. The study writes ``cells/max_capacitance.toml``, which says in its
first line that it is generated. TIE has no arc, so the rule has nothing to
measure, and HI and LO keep the base axis's largest load, 0.04 pF.

.. list-table:: max_capacitance at the slow corner (runs M1 and M4)
   :header-rows: 1

   * - Output
     - max_capacitance (fF)
     - Worst arc at that load
     - Slew (ns)
     - Loads in the tables
   * - INV_1 Y
     - 268.5
     - A to Y, Y rising
     - 2.4999
     - 15
   * - INV_4 Y
     - 1069.0
     - A to Y, Y rising
     - 2.4838
     - 18
   * - BUF_4 X
     - 1071.5
     - A to X, X rising
     - 2.4979
     - 18
   * - XX2 X
     - 48.0
     - A to X under !B, X falling
     - 2.4798
     - 10
   * - XX2 XN
     - 49.0
     - B to XN under A, XN rising
     - 2.4839
     - 10
   * - HA_1 S
     - 136.0
     - B to S under !A, S rising
     - 2.4993
     - 13
   * - HA_1 CO
     - 267.5
     - A to CO under B, CO rising
     - 2.4966
     - 15
   * - FA18 S
     - 48.5
     - CI to S under !A & B, S rising
     - 2.4890
     - 10
   * - FA18 CO
     - 114.0
     - A to CO under B & !CI, CO falling
     - 2.4862
     - 12

``udgrid char`` reads the file and builds each output's load axis from the
nine base loads of 2 to 40 fF. The axis ends at the output's
max_capacitance, a base load within a ratio of 1.15 below it gives way to
it, and a step wider than 1.5 is split into equal ratios of at most 1.45, on
a 0.1 fF grid. Every arc's tables take the axis of its own output, and
0.01 pF, the Verilog's table entry, stays on every axis in the same column.
The other outputs of an instance carry the same load as the timed one, as
before. A first run with one axis for the whole cell, ending at its largest
max_capacitance, stopped at both corners, because outputs at another
output's larger load, FA18's at CO's 114 fF among them, had not come within
5 % of the rail by the end of their windows. The heaviest loads need a longer
window, because a 2.5 ns slew comes within 5 % of its rail only about
5.4 ns after it starts, so every ramp is now followed by 7 ns of settling
(5 ns before).

The ``max_cap`` bench checks the rule on the committed Liberty at each
corner. It reads every output's ``max_capacitance`` and simulates every arc
into it at the smallest table slew and that load, with the characteriser's
deck. The rows ``max_cap_within`` (the highest slew at most 2.5 ns) and
``max_cap_reached`` (the lowest at least 95 % of it) hold at the slow corner,
where the rule is stated. The bench also prints how far the Liberty's own
transition at that point is from its ngspice figure, which is a second
simulation of those table entries. In run M5 the highest share was INV_1's Y at 0.99994 and the lowest XX2's X at
0.99193, as in run M3, with HA_1's S at 0.99970 and CO at 0.99864, and the
Liberty's transitions at those points were within 0.0015 % of the bench's
ngspice figures. ``tests/benches/test_max_cap.py`` holds
the cases just past both bounds, the highest and lowest picked in both
orders, the worst arc of an output picked in both orders, the search on a
straight line whose crossing is known, and a missing, zero or garbled
``max_capacitance``, tables on two slew axes, a load that is no column, a
failed or garbled ngspice run and missing signoff variables, each of which
must fail.

The longer axes and window cost time. Both corners of all seven cells took
about 1650 s on two cores (run M2), against 933.5 s for the five cells on
the 14 by 9 tables (run L6). FA18 alone takes about 70 s a slew at each
corner, with 192 instances in every transient. On the new axes the centre
check (section "Between grid points") gave a worst share of 0.58 for
INV_1's A to Y and 0.63 for XX2's B to XN under A, and INV_4 and BUF_4, whose
named groups are A to Y and A to X, came to 0.53 and 0.32 (run M3). FA18's
row stayed missed, at 5.95, and HA_1's row is met on the present cell
(run I4).

Carry chains
~~~~~~~~~~~~

CI reaches CO through module 3's transmission gate with no restoring stage,
so a rippling chain slows with the square of its length, while OpenSTA adds
the stages' table delays (second review, S1). With a ramp at each input, FA18's
tables hold for at most two carries in a row. A chain of up to four stages is timed with

.. code-block:: tcl

   set_timing_derate -late -rise -cell_delay 2.3 [get_cells {chain instances}]
   set_timing_derate -late -fall -cell_delay 1.6 [get_cells {chain instances}]

on its FA18 instances. The same words stand in a comment of FA18's Liberty
files (``cells/fa18_hv.notes``). OpenSTA warns of a derate above 2.0 and applies it all the same.
The derates bound the carry chain from CI to CO, not an A or B arc driven
by a library cell (section "Driving XX2 and FA18").

A longer chain must be broken by a restoring cell, two INV_1 in series for
now, after at most four FA18. Eight unrestored stages take about 3.3 times
as long as four and miss the swing limits at both corners, so no derate
bounds them (section "The long carry chain bench", run N2). The Liberty
comment states this rule with the figures.

The derates come from the extracted chain of ``rca4_carry``, whose
simulated ripple took 2.09 (typ) and 1.93 (slow) times OpenSTA's plain sum
for a rising carry and 1.45 and 1.42 times for a falling one (runs O3 and O4).
We set each derate about 10 % above the larger of its two corners. The 1.6
stated before came from the schematic runs of the second review, which gave
1.35 to 1.55 at four stages. It held for the falling carry and fell short for
the rising one, where the derated delay was 0.64 (typ) and 0.70 (slow) of the
simulated one with module 3's PMOS at 0.6 um (run O1) and 0.77 and 0.83 at
1.2 um (run O2).

The ``rca4_sta`` bench (``benches/rca4_sta.py``, run by signoff at each
corner as a command with the extracted INV_1, XX2 and FA18) checks the
derates. It simulates the two full ripples of ``rca4_carry`` on the same
chain (``benches/rca4_sta.toml``) and reads ``carry_rise_ps`` and
``carry_fall_ps`` as ``benches/swing.py`` takes them. It then runs OpenSTA on
the routed netlist ``build/block/rca4/6_final.v`` with the corner's Liberty,
INV_1 as the driving cell of every input (a 60 ps input transition, 0.6 of
the deck's 100 ps edge), 10 fF on every output and the derates read from
FA18's Liberty comment. It reports the path from SUB through the four CI pins
to add3/CO for each edge of add3/CO and takes the time from add0/CI to
add3/CO. No parasitics are read, because the simulated chain has no wiring
between the cells either. The unconnected ``tap_hv`` instances of the routed
netlist are left out of a copy, since the tap has no Liberty.

.. list-table:: ``rca4_sta`` (run O3)
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - ``sim_rise_ps``, ``sim_fall_ps``
     - 959.1, 678.2
     - 1524.8, 1107.5
   * - ``sta_rise_ps``, ``sta_fall_ps`` (derated)
     - 1055.4, 748.4
     - 1821.6, 1247.7
   * - ``rise_ratio``, ``fall_ratio``
     - 1.100, 1.104
     - 1.195, 1.127
   * - ``derated_over_sim``
     - 1.100
     - 1.127

On the tables of 14 slews and 9 loads (run L5) the
derated delays rose to 1066.3 ps rising and 753.4 ps falling at typ and to
1850.8 and 1275.7 ps at slow, and the smaller ratio to 1.111 (typ) and 1.152
(slow). The simulated ripples did not change.

The project's row ``carry_sta_bound`` in ``signoff/hvadders.toml`` requires
``derated_over_sim``, the smaller of the two ratios, to be at least 1 at every
corner. The bench fails on a missing or garbled derate, a derate stated for
another depth than the chain's four, an OpenSTA error or warning (other than
the one for a stated derate above 2.0), a black box, a missing report, a path
line that cannot be read or a path that leaves the chain, and on an ngspice
error or a missing waveform file. ``tests/benches/test_rca4_sta.py`` holds
those cases and the ratios just under and just over the row's bound, with
unequal edges in both orders.

The derates were chosen from the same simulated ripples that the bench
repeats, so the row guards the Liberty and the cells against a change that makes
OpenSTA faster than the chain. It is no independent proof of the numbers.
The plain sums of run O4 equal the derated delays divided by their derates
to 0.1 ps, which shows that OpenSTA applied both derates.

Results of the characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff's logic, liberty and arcs checks pass on INV_1, XX2 and FA18 at typ
and slow (run W3, and run W4 with module 3's PMOS at 1.2 um, where arcs
judged 432 items). The arcs check simulates each table again at one grid
point and at its sharp bends, within 5 % or 2 ps, and the pin capacitance,
three leakage states and each pin's rise plus fall energy within a factor of
1.35.

Between grid points
~~~~~~~~~~~~~~~~~~~

Signoff's arcs check simulates each table at one grid point, but a timer
reads most delays between points, by linear interpolation in slew and load.
``benches/lib_centres.py`` checks that reading. For each table cell of a
timing group it simulates the centre of the cell, halfway between two slews
and two loads, on the extracted netlist with the characteriser's deck (the
same ramp, side inputs, loads on every output, window, step limit and
integration options) and reads delay and slew as ``udgrid char`` reads them.
It then asks OpenSTA for the same point with ``report_dcalc``, after
``set_input_transition`` and ``set_load`` on a netlist of one instance.
``report_dcalc`` prints every timing group between two pins, neither in the
Liberty's order nor with its ``when``, so the bench picks the group by its
sense and by the four table values that OpenSTA shows it interpolating from,
which must be the Liberty's own. A centre agrees when it is within 5 % or
within 2 ps of ngspice, as signoff's arcs check takes a grid point. The
bench prints the worst share of that tolerance for each cell, where 1 is
the limit.

Signoff runs the bench at typ and slow (``signoff/hvadders.toml``, rows
``liberty_centres_inv_1``, ``liberty_centres_xx2`` and
``liberty_centres_fa18``) on one timing group of each cell, named in
``benches/lib_centres.toml``: INV_1 A to Y, XX2 B to XN under A, and FA18 A
to CO under B & !CI. These were the groups of each cell with the worst
centres on the first tables. HA_1's row came with HA_1, and INV_4 and BUF_4
have ``liberty_centres_inv_4`` and ``liberty_centres_buf_4`` on their one
group each. With ``--all`` the bench judges every group of
every cell, which takes about 25 times as long. With ``--grid`` it simulates
the grid points instead and compares the tables as they stand, which tests
the bench against the characteriser. ``tests/benches/test_lib_centres.py``
holds the tolerance just inside and just past 5 % and 2 ps, the worst of
unequal records in both orders, garbled and missing Liberty tables,
conditions, waveforms and ``report_dcalc`` lines, groups printed in either
order, and one run of OpenSTA on a made-up cell whose tables are bilinear,
where the centre read equals the hand calculation of the surface.

On the first tables (five slews from 0.05 to 2.5 ns and five loads from 2 to
40 fF), every group judged gave 89 of 1728 figures past the tolerance at typ
and 52 at slow (run L1). The worst was 6.07 times the tolerance (FA18 A to CO
under B & !CI, a falling delay at 0.1 ns and 3.5 fF, 30 ps or 30 % high at
slow). 603 of 864 centre delays at typ were read too small, because delay is
concave in the input slew and the slew steps were 2.5 to 3 times wide. At the
grid points the bench agreed with the tables within 0.39 ps or 0.36 % (run
L2), so the errors were those of the interpolation.

``benches/grid_study.py`` chose the new grid. It simulates every timing
group of the three cells on a fine grid of 13 slews and 9 loads in geometric
steps (run L3). It then grows a grid from the four corner points, each time
by the one slew or load that lowers the worst share most, and judges each
step by linear interpolation at every fine point between the grid's points.
Without the one group discussed below, the study came within the tolerance
at 12 slews and 8 loads, and needed all 13 slews for a margin of 0.8 of it.
We took 13 slews and 9 loads in rounded steps of 1.4 to 1.5 (run L4). On
those tables two slew figures of FA18 (A to CO under !B & CI, at 2.15 ns)
and one delay (B to S under A & !CI, 2.03 ps) were just past the tolerance
at typ, all in the last slew step from 1.8 to 2.5 ns, so the grid took a
14th slew and now steps by 1.2 to 1.3 above 1.3 ns.

.. list-table:: The centres of every timing group (runs L1 and L5)
   :header-rows: 1

   * - Figure
     - 5 x 5, typ
     - 5 x 5, slow
     - 14 x 9, typ
     - 14 x 9, slow
   * - Figures past 5 % and 2 ps
     - 89 of 1728
     - 52 of 1728
     - 14 of 11232
     - 16 of 11232
   * - Worst share, FA18 A to CO under B & !CI
     - 3.82
     - 6.07
     - 6.02
     - 4.97
   * - Worst share, every other group
     - 5.17
     - 2.31
     - 0.71
     - 0.69
   * - Centre delays read too small
     - 603 of 864
     - 588 of 864
     - 4137 of 5616
     - 4151 of 5616

The one group that no grid serves is FA18's A to CO under B & !CI, when A
falls. CO first follows A down through module 3's transmission gate. As A
passes the switching point of module 1, H and HN turn that gate off before
the gate from CI has turned on, and CO rests within about 10 mV of 1.65 V,
half of VDD, for about 0.2 ns. The 50 % crossing then falls before or after
the rest, depending on a few millivolts. At typ, with a 1.3 ns input slew,
the delay runs smoothly from 116 ps at 4 fF to 294 ps at 8.5 fF and jumps to
425 ps at 9 fF, while the 20 % to 80 % slew of about 1.27 ns changes by less
than 1 % (run L7). A table cell that holds the jump is read up to 136 ps (20 %)
wrong at typ and 113 ps (25 %) at slow (run L5), however narrow it is, so
``liberty_centres_fa18`` stands on ``signoff/pending`` as a listed miss with
these figures. Every other group of the three cells meets the tolerance at every centre,
at both corners, with at most 0.71 of it.
Only the mid-rail delay of this one edge is ill-conditioned, and its plateau
is a property of module 3's hand-over, which a change of the circuit would
have to remove.

HA_1 came after the grid was chosen, and CI judges its group A to CO under
B. On the cell as now drawn, whose CO comes from a NAND and an inverter, that
group meets the tolerance at every centre, with at most 0.43 of it at typ and
0.22 at slow (run I4). Its other groups were not judged on the present
cell.

``udgrid char`` of both corners took 933.5 s on the 14 by 9 tables against
157.4 s on the first tables, each held to two cores at the same time (run
L6, ``doc/results.rst``).

Hand checks of the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/char_hand.py`` holds one entry of each kind of figure in the
typical Liberty against a hand calculation from the model's parameters or
against a second ngspice run. Delay, pin capacitance and energy are compared
with hand calculations, and leakage with a separate operating point. Each comparison is tight
enough to catch a factor of two, and the delay check also catches swapped
rise and fall tables. ``tests/benches/test_char_hand.py`` reads the Liberty
in ``lib/typ`` when it runs and fails past the limits below. It also fails
when a Liberty file or an extracted netlist is missing or cannot be read,
when the units or the corner are not the ones assumed here, and when ngspice
does not print a figure.

.. list-table:: Results at typ, slew 0.05 ns and load 0.02 pF (runs K1 and K2, FA18 rows K3 and K4)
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
     - 0.1583 pJ
     - 0.1517 pJ
     - 0.959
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
^^^^^^^^^^^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^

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
     - HN, 14.53 fF

The inner node nx holds its level and px stays at VDD, and CO stays at 0, so
its load never switches. S is charged by A's driver, so the engine
subtracts no load. HN carries 5.99 fF of device terms (the gates of XMNL,
XMNT, XMNJ and XMPK, and the drains and sources of XMNC, XMND, XMPC, XMPL
and XMNS) and 8.54 fF of wiring. Of the wiring, H to HN (1.73 fF), A to HN
(0.68 fF) and S to HN (0.20 fF) count twice, because those nodes fall as HN
rises. The hand value is 14.53 fF x (3.3 V)\ :sup:`2` = 0.1583 pJ against
0.1517 pJ in the Liberty (run K4). With XMPK at 0.6 um (runs K1 and K2) HN
took 13.37 fF, and the figures were 0.1456 and 0.1491 pJ, a ratio of 1.024.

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
^^^^^^^

The second run is an operating point of the extracted cell alone at
``mos_tt`` and 25 C, with the cell on its own supply, the inputs high on a
separate source or tied to ground, and the outputs open. The leakage is VDD
times the supply current. Both runs use the same simulator and model, so
this check catches a state that is swapped or misread, a slip of unit or
sign, and a current taken from the wrong source, not an error of the model.
Both states of INV_1 are compared because they differ by a factor of 1.7,
and the test with INV_1's states swapped fails. The Liberty prints leakage
with nine decimals in nW.

Runs
----

All runs were made on 2026-12-19 and 2026-12-20 on this machine. Runs S1 to
W1 were made with XX2 as the newest cell, S2 to W2 after FA18 was added, W3,
K1, K2 and G1 with the characterisation, and Q1 to Q3 and O1 with the carry
chain bench and module 3's PMOS at 0.6 um. S3, Q4 to Q5, C3, K3, K4, O2 to
O4, W4, N1 and N2 were made with XMPK and XMPJ at 1.2 um, and T1 on 2026-12-20 with
the XX2 path bench and the same cells. Each was made on the
sources of the commit that added its figures, or for O1 and O2 on the
commit before FA18's derates were raised. V1 to V5 were
made on 2026-12-20 with signoff sim on this machine, and L1 to L7 on
2026-12-20 with the same cells. P2 to P7 were made on 2026-12-20 with TIE
added, H2 to H7 with HA_1 added and I1 with the increment lane, each on the
sources of the commit that added its figures. D1 to D6 were made on
2026-12-20 with INV_4 and BUF_4 as the newest cells, on the sources of the
commit that added them, and K5 on the same day with the same cells, on the
sources of the commit that added its figures. M1 to M3 were made on
2026-12-20 with INV_4 and BUF_4 added, on the sources of the commit that
added their figures. R1 to R3 were made on 2026-12-21 with the first HA_1
and the benches of the lane in the block, and H8 to H12, I3, I4, M4, M5,
R4 and R5 on the same day with HA_1 as now drawn, on the sources of the
commit that added their figures, on this 8-core machine with other runs
beside them. R6, R7 and F1 were made on 2026-12-21 with the sums' INV_1 pairs
in the block and the block routed with them, on the sources of the commit
that added their figures, each run in its own folder, with the others of
them beside it on the 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - S1
     - ``python3 benches/xx2_sizing.py --jobs 4``
     - schematics, plain ngspice, typ and slow
   * - E1
     - ``signoff sim signoff/hvadders.toml xx2_swing --corner typ`` and ``--corner slow``
     - extracted
   * - X1
     - ``signoff sim signoff/hvadders.toml xor3t --corner typ`` and ``--corner slow``
     - extracted INV_1, the 3T XOR as drawn in the deck
   * - H1
     - ``python3 benches/xor3t_hand.py`` and ``--corner slow``
     - the kit's model cards
   * - C1
     - ``python3 benches/xx2_energy_check.py``
     - schematics, plain ngspice, typ
   * - W1
     - ``signoff run signoff/hvadders.toml``, whole, ending SIGNOFF OPEN
     - extracted
   * - S2
     - ``python3 benches/fa18_sizing.py --jobs 6``, with size names in three rounds
     - schematics, plain ngspice, typ and slow
   * - P1
     - a scratch script that wrote 256 variants of ``fa18_hv.sym`` and ran
       ``udgrid cell`` on each, and ``signoff extract`` on six of them; the
       script is not committed
     - none, and extracted for the wiring
   * - C2
     - ``python3 benches/fa18_energy_check.py``
     - schematics, plain ngspice, typ
   * - W2
     - ``signoff run signoff/hvadders.toml``, whole, ending SIGNOFF OPEN
     - extracted
   * - W3
     - ``signoff run signoff/hvadders.toml --only logic,liberty,arcs,rebuilt``
       after ``make lib views``
     - extracted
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
   * - S3
     - ``python3 benches/fa18_sizing.py --jobs 2 carry_p_up
       carry_p_up_a_little pass_small``
     - schematics, plain ngspice, typ and slow
   * - Q4
     - ``signoff sim signoff/hvadders.toml rca4_carry --corner typ``, and
       ``--corner slow --out build/signoff/carry_slow``
     - extracted
   * - Q4s
     - scratch copies of Q1's slow deck whose extracted FA18 had XMPK and
       XMPJ (and in one copy XMNK and XMNJ) scaled in W, AD, AS, PD and PS by
       1.5 or 2, read with ``benches/swing.py``; the copies are not committed
     - extracted and scaled, plain ngspice, slow
   * - Q5
     - ``python3 benches/carry_elmore.py --keep /tmp/runs/elmore``
     - extracted, plain ngspice, typ
   * - C3
     - ``python3 benches/fa18_energy_check.py``
     - schematics, plain ngspice, typ
   * - K3
     - ``make views`` (``udgrid char`` of both corners)
     - extracted
   * - K4
     - ``python3 benches/char_hand.py``
     - as K2
   * - O1
     - ``signoff sim signoff/hvadders.toml rca4_sta --corner typ`` and
       ``--corner slow``, on the bench's first commit with a derate of 1.6
       for both edges
     - extracted
   * - O2
     - the same after module 3's PMOS was doubled, derate still 1.6
     - extracted
   * - O3
     - the same with the derates 2.3 (rise) and 1.6 (fall),
       ``--out build/signoff/sta_typ`` and ``sta_slow``
     - extracted
   * - O4
     - O3's OpenSTA script and netlist copy, with both derates set to 1, run
       with ``sta -no_init -no_splash -exit`` in a scratch folder
     - none
   * - W4
     - ``signoff run signoff/hvadders.toml``, whole, ending SIGNOFF OPEN
     - extracted
   * - N1
     - ``signoff sim signoff/hvadders.toml carry8 --corner typ`` and
       ``--corner slow``, deck without node sets
     - extracted
   * - N2
     - the same with the node sets
     - extracted
   * - T1
     - ``signoff sim signoff/hvadders.toml xx2_path --corner typ --out
       build/sim_xx2path_typ`` and ``--corner slow --out
       build/sim_xx2path_slow``, after ``make all``
     - extracted
   * - V1
     - the same commands on the unchanged cells, with the deck before and
       after the node sets
     - extracted
   * - V2, V3
     - ``signoff sim signoff/hvadders.toml rca4_carry --corner typ`` and
       ``--corner slow``, each in a scratch copy of the project under
       ``build/`` with XMPC at 1.8 um (V2) or XMPB at 0.55 um (V3) in
       both sources of XX2, GDS drawn by ``udgrid cell``, deck without node
       sets
     - extracted
   * - V4, V5
     - as V2 and V3, with the node sets
     - extracted
   * - L1
     - ``signoff sim signoff/hvadders.toml lib_centres --corner typ`` and
       ``--corner slow`` on the tables of five slews and five loads, with the
       bench's first description, which judged every timing group
     - extracted
   * - L2
     - ``python3 benches/lib_centres.py --grid`` at typ on the same tables,
       with the ``SIGNOFF_`` variables pointing at L1's header and
       netlist
     - extracted
   * - L3
     - ``python3 benches/grid_study.py --sweep --workers 3`` at typ and at
       slow, set up as L2, then ``--choose`` on both sweeps
     - extracted
   * - L4
     - ``udgrid char`` of both corners on 13 slews and 9 loads, then
       ``python3 benches/lib_centres.py --all`` at typ and slow, set up as L2
     - extracted
   * - L5
     - the same on the committed tables of 14 slews and 9 loads, and
       ``signoff sim signoff/hvadders.toml lib_centres`` and ``rca4_sta``
       at typ and slow
     - extracted
   * - L6
     - ``udgrid char`` of both corners as ``make lib`` runs it, held to two
       cores with ``taskset``, with the binaries before and after the new
       grid
     - extracted
   * - L7
     - a scratch script that called ``lib_centres.simulate`` on FA18 A to CO
       under B & !CI at a 1.3 ns slew and loads from 4 to 12 fF in steps of
       0.5 fF, and printed CO's waveform at 8, 8.5 and 9 fF; the script is
       not committed
     - extracted, typ
   * - P2
     - ``make all``, then ``signoff run signoff/hvadders.toml --only
       drc,abutment,lvs,lef,original -v``
     - drawn and extracted
   * - P3
     - ``signoff extract signoff/hvadders.toml tie_hv inv_1_hv``, ``udgrid
       char --corner typ tie_hv -o build/lib/typ --verilog build/verilog``
       and ``--corner slow tie_hv -o build/lib/slow``, ``udgrid char`` of
       ``inv_1_hv`` at typ and slow into a scratch folder compared byte for
       byte with ``lib/``, then ``signoff run signoff/hvadders.toml -j 3
       --only logic,liberty,arcs,rebuilt -v`` with the other cells' committed
       views copied into ``build/``
     - extracted
   * - P4
     - ``signoff sim signoff/hvadders.toml tie_powerup --corner typ --out
       build/sim_tie_typ`` and ``--corner slow --out build/sim_tie_slow``
     - extracted
   * - P5
     - P4's decks run again in plain ngspice in scratch folders, with XMPS
       and XMNS deleted from the extracted TIE; the copies are not committed
     - extracted less two devices, typ and slow
   * - P6
     - a scratch copy of the project's tracked files under ``build/`` with
       ``tests/faults/tie_no_diodes.patch`` applied, ``make all`` there, then
       ``signoff sim signoff/hvadders.toml tie_powerup --corner typ``
     - extracted
   * - P7
     - P4's typ deck run again in plain ngspice with ``tran 0.01n 2u 0
       0.05n``; the copy is not committed
     - extracted, typ
   * - H2
     - ``python3 benches/ha1_sizing.py --jobs 3``
     - schematics, plain ngspice, typ and slow
   * - H3
     - ``make all``, then ``signoff run signoff/hvadders.toml --only
       drc,abutment,lvs,lef,original`` and ``--only pex``
     - extracted
   * - H4
     - ``signoff sim signoff/hvadders.toml ha1_swing --corner typ --out
       build/sim_ha1_typ`` and ``--corner slow --out build/sim_ha1_slow``
     - extracted
   * - H5
     - ``signoff extract signoff/hvadders.toml ha_1_hv``, then
       ``target/release/udgrid char --corner typ ha_1_hv -o build/lib/typ
       --verilog build/verilog`` and ``--corner slow ha_1_hv -o
       build/lib/slow`` as two processes
     - extracted
   * - H6
     - ``python3 benches/ha1_energy_check.py --keep build/h6``
     - schematics, plain ngspice, typ
   * - H7
     - ``signoff run signoff/hvadders.toml --only
       logic,liberty,arcs,rebuilt``, with the committed views of the other
       cells copied into ``build/lib`` and ``build/verilog``
     - extracted
   * - I1
     - ``signoff sim signoff/hvadders.toml inc_carry --corner typ`` and
       ``--corner slow``, with TIE and HA_1 drawn, in the branch that added
       the lane
     - extracted
   * - I2
     - ``python3 benches/lib_centres.py --all`` at typ and slow on HA_1
       alone, with a copy of ``benches/lib_centres.toml`` that names only
       HA_1 and the ``SIGNOFF_`` variables pointing at the header and
       netlist of a ``signoff sim`` run of ``lib_centres``
     - extracted
   * - D1
     - ``python3 benches/buf_4_sizing.py --jobs 2``
     - schematics, plain ngspice, typ and slow
   * - D2
     - ``python3 benches/buf_4_sizing.py --check``
     - schematics, plain ngspice, typ
   * - D3
     - a scratch script that ran D1's deck with ``sizing.run`` on
       ``build/extracted/buf_4_hv.spice`` from ``signoff extract
       signoff/hvadders.toml buf_4_hv inv_4_hv``; the script is not
       committed
     - extracted BUF_4, INV_1 as schematic, plain ngspice, typ and slow
   * - D4
     - ``signoff run signoff/hvadders.toml --only
       drc,abutment,lvs,lef,original,pex`` after ``make all``
     - extracted
   * - D5
     - a scratch script that wrote 200 variants of ``buf_4_hv.sym`` and ran
       ``udgrid cell`` on each; the script is not committed
     - none
   * - D6
     - ``signoff run signoff/hvadders.toml --only logic,liberty``
     - extracted
   * - K5
     - ``make all``, ``signoff extract signoff/hvadders.toml inv_1_hv
       inv_4_hv buf_4_hv sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_4``, then
       ``python3 benches/kit_drivers.py``
     - extracted, ours and the kit's, plain ngspice, the kit's typical
       corner
   * - M1
     - ``signoff sim signoff/hvadders.toml max_cap --corner slow`` for the
       header and netlists, then ``python3 benches/max_cap.py --study`` with
       the ``SIGNOFF_`` variables pointing at them and ``--liberty`` naming
       the first Liberty of INV_4 and BUF_4 for their timing groups
     - extracted, slow
   * - M2
     - ``taskset -c 0,1 make lib`` from an empty ``build/char`` and
       ``build/lib``, after ``make all``
     - extracted, typ and slow
   * - M3
     - ``signoff run signoff/hvadders.toml -j 4`` on the views of M2
       (run B19 of ``doc/block.rst``)
     - extracted, typ and slow
   * - R1
     - ``signoff sim signoff/hvadders.toml inc_block --corner typ`` and
       ``--corner slow``, with the first HA_1
     - extracted, the routed block's wire
   * - R2
     - the same for ``inc_block_max``, with the first HA_1
     - extracted, the routed block's wire
   * - R3
     - a scratch deck of the whole routed block from ``6_final.v`` and its
       SPEF, every port behind INV_1, 10 fF on every output, one step from
       A = 1110, B = 1110, SUB = 1 to A = 0111, B = 0000, SUB = 0 (written
       most significant bit first), with and without the wire, and with
       other levels of B and SUB; the script is not committed. Also
       ``signoff sim`` of a first ``inc_block`` deck with steps of at most
       50 ps and a 10 ns period, and plain ngspice on that deck with 200 and
       500 ps steps, and at a 6 ns period with 50 and 100 ps steps
     - extracted, plain ngspice, typ and slow
   * - H8
     - ``python3 benches/ha1_sizing.py --jobs 5``, then ``--jobs 7`` with
       the seven carry sizes named
     - each size drawn and extracted in a copy of the project, plain
       ngspice, typ and slow
   * - H9
     - a scratch script that drew sizes with ``ha1_sizing.drawn``, found
       each one's max_capacitance with ``python3 benches/max_cap.py --study
       --cell ha_1_hv --output FILE`` on a netlist file holding that HA_1,
       and ran the committed ``inc_block_max`` deck at slow with every sum
       at that load; it also drew the first arrangement of the devices, and
       timed S at 136 fF after a sharp edge on B; the script is not
       committed
     - extracted, plain ngspice, slow (and typ for the arrangement)
   * - H10
     - ``signoff sim signoff/hvadders.toml ha1_swing --corner typ`` and
       ``--corner slow``
     - extracted
   * - H11
     - ``./target/release/udgrid char --corner typ ha_1_hv`` and ``--corner
       slow``, side by side, and the first HA_1 at typ in a scratch copy
     - extracted, typ and slow
   * - H12
     - ``python3 benches/ha1_energy_check.py``
     - schematics, plain ngspice, typ
   * - M4
     - as M1, for every cell, with ``--liberty`` naming a first Liberty of
       the present HA_1 for its timing groups
     - extracted, slow
   * - M5
     - ``signoff sim signoff/hvadders.toml max_cap --corner slow``
     - extracted, slow
   * - I3
     - ``signoff sim signoff/hvadders.toml inc_carry --corner typ`` and
       ``--corner slow``
     - extracted
   * - I4
     - ``signoff sim signoff/hvadders.toml lib_centres --corner typ`` and
       ``--corner slow``
     - extracted
   * - R4
     - as R1, with HA_1 as now drawn and the block routed with it
     - extracted, the routed block's wire
   * - R5
     - as R2, with HA_1 as now drawn and the block routed with it
     - extracted, the routed block's wire
   * - W5
     - ``signoff run signoff/hvadders.toml`` in the closing ``.ci/run``
     - extracted, typ and slow
   * - R6
     - ``signoff sim signoff/hvadders.toml inc_block --corner typ`` and
       ``--corner slow``
     - extracted, the routed block's wire
   * - R7
     - ``signoff sim signoff/hvadders.toml inc_block_max --corner typ`` and
       ``--corner slow``
     - extracted, the routed block's wire
   * - F1
     - ``signoff sim signoff/hvadders.toml add_block --corner typ`` and
       ``--corner slow``
     - extracted, the routed block's wire
