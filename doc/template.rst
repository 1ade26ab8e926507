Row template
============

Every cell of the library is built from the kit's thick-oxide transistors,
``sg13_hv_nmos`` and ``sg13_hv_pmos``, on a row of our own. The kit's standard
cells are thin oxide at 1.2 V and will not abut ours. A cell is a whole number
of ``HvSite`` sites, 0.96 um wide and 5.04 um high, with VSS along the bottom
edge and VDD along the top. ThickGateOx, DigiBnd and prBoundary cover the whole
outline. DigiBnd switches on the digital rules of the SG13G2 layout rules,
section 8.1, which relax NW.c1, NW.d1, NW.e1, NW.f1 and Cnt.c for thick
oxide, and the kit's deck applies them.

``rules/hv.toml`` holds every value of the template together with the rule it
was read from, and udgrid takes its geometry from nowhere else. A value that
names no rule is refused when the file is read. Rule names below are those of
the SG13G2 layout rules. The grid and the pitches come from the kit's
technology LEF.

Template
--------

The table runs from the bottom of the cell to the top. Lengths are in um and
y is measured from the cell's bottom edge.

.. list-table:: The row template as built
   :header-rows: 1
   :widths: 22 26 52

   * - Item
     - Value
     - Reason
   * - Manufacturing grid
     - 0.005
     - Technology LEF.
   * - Symbolic unit
     - 0.05
     - Every W and L is a whole number of units (0.45 um is 9 units).
   * - Site ``HvSite``
     - 0.96 x 5.04
     - Two Metal2 pitches (0.48) by twelve Metal1 pitches (0.42) of the
       technology LEF.
   * - Columns
     - Gate columns at x = 0.96 c, contact columns halfway between
     - Every column lies on a Metal2 track, x = 0.48 k for k = 1 to 2n - 1 in
       an n-site cell.
   * - ThickGateOx and DigiBnd
     - The whole outline
     - TGO.e and TGO.f (0.86, section 5.7) leave no room for a gap or a narrow
       piece between neighbours.
   * - Rails
     - Metal1, 0.48 wide, centred on the bottom (VSS) and top (VDD) edges,
       full width
     - The wire on the first track stays 0.285 um from the rail, more than
       M1.e (0.22, section 5.16).
   * - Diffusion to cell side
     - At least 0.27
     - TGO.a (section 5.7) where ThickGateOx ends at a row end.
   * - NMOS zone
     - y = 0.40 to 1.40, Activ aligned to the bottom, Wn at most 1.00 a finger
     - TGO.a in the outer rows and room for a drain's Metal1 above the rail.
       The top keeps pSD.j1 (0.40, section 5.10) to the pSD edge.
   * - NWell and pSD edge
     - y = 1.80, full width, up to the top edge
     - NW.d1 in DigiBnd (0.31, section 8.1) and pSD.j1 (0.40) from the NMOS.
   * - Poly contact of a column with one gate net
     - y = 1.89 (Metal1 track 4)
     - Cnt.e (0.14, section 5.14) to both zones.
   * - Poly contacts of a split column
     - y = 1.68 (NMOS net) and 2.16 (PMOS net)
     - Cnt.e to each zone. The two 0.30 um pads are 0.18 um apart, which is
       Gat.b (section 5.8).
   * - PMOS zone
     - y = 2.44 to 4.64, Activ aligned to the top, Wp at most 2.20 a finger
     - The 1.04 um gap above the NMOS zone holds the two poly contacts of a
       split column. pSD.i1 (0.40) to the top edge.
   * - Metal1 tracks
     - y = 0.63 + 0.42 (j - 1), j = 1 to 10
     - Technology LEF pitch with the row's half-pitch offset. Horizontal.
   * - Metal1 wire
     - 0.21
     - V1.a (0.19) plus twice V1.c (0.01, section 5.19), so any point of a
       wire takes a Via1. The landing is 0.29 x 0.21 with the V1.c1 endcap
       (0.05) along x.
   * - Metal2 wire
     - 0.21
     - M2.d (0.144 um2, section 5.17). A one-pitch jumper is 0.71 um long and
       meets M2.d only at 0.21 um width.
   * - Contact enclosure in Activ
     - 0.05
     - Cnt.c in DigiBnd (section 8.1).
   * - Contacted gate length
     - At most 0.58
     - 0.96 - 2 x 0.11 (Cnt.f) - 0.16 (Cnt.a) fits between two contact
       columns.
   * - Gate length
     - NMOS 0.45, PMOS 0.50
     - See the gate-length exception below.
   * - Pins
     - Metal1, 0.29 x 0.21 on a track crossing
     - Clear for a Via1 landing. Pin shapes are drawn on Metal1.pin (8/2) and
       labels on Metal1.text (8/25).

The layer numbers come from the kit's KLayout layer properties. Each label
carries its direction (input, output, power or ground) as a GDS property, which
``udgrid lef`` reads back when it writes the abstract.

Cell width
----------

One site holds no contacted transistor. The diffusion of the shortest one is a
0.26 um contact landing (Cnt.a with Cnt.c on both sides), 0.11 um (Cnt.f), the
gate, 0.11 um and a second landing, which is 1.19 um at L 0.45 um. TGO.a then
keeps it 0.27 um from each cell side, so it needs 1.73 um. INV_1 is therefore
two sites wide and TAP one site. Every cell with a transistor is at least two
sites wide.

INV_1 uses Wn 1.00 um at L 0.45 um and Wp 2.20 um at L 0.50 um, a single finger
filling each zone. TAP has no transistor.

.. list-table:: Cells as built (signoff run, lvs and pex, on this machine)
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
     - Devices
     - Wiring C (fF)
   * - ``inv_1_hv``
     - 2
     - 1.92 x 5.04
     - 9.6768
     - 2
     - 1.491
   * - ``tap_hv``
     - 1
     - 0.96 x 5.04
     - 4.8384
     - 0
     - 0.2994

The wiring capacitance is extracted without resistance. The same run
(``signoff run signoff/hvadders.toml --only
drc,abutment,lvs,pex,lef,original,rebuilt,lock`` on an 8-core machine) found
no violation in either cell with the kit's KLayout deck, none on the 10
side-by-side junctions of its 6-row abutment array, and a match of devices and
ports in lvs. Note that lvs does not judge a tap's ties to the wells in its own
cell. That is left to the routed check, which compares each transistor's body.

Gate-length exception
---------------------

The SG13G2 process specification, sections 2.4 and 2.5, rates the thick-oxide
gate for 3.3 V at lengths of 0.6 um and up for NMOS and 0.5 um and up for PMOS.
The layout rules allow shorter gates (Gat.a3 0.45 um and Gat.a4 0.40 um,
section 5.8).

PMOS uses the rated 0.50 um, which fits the column pitch. NMOS uses 0.45 um,
below its rating. This is a deliberate exception. The kit's own 3.3 V level
shifter (``sg13g2_LevelUp``) uses ``sg13_hv_nmos`` at 0.45 um as well. A
contacted 0.6 um gate needs 0.98 um between contact columns, so it would move
the library to the next pitch of 1.44 um and cost half again the area. A rated
NMOS variant on that pitch is a later variant, not a change to this one.

udgrid refuses a row whose L is longer than 0.58 um, or shorter than Gat.a3 or
Gat.a4, with the file and line of the row.

Ties
----

Row cells carry no ties. ``tap_hv`` holds both, in its one contact column at
x = 0.48 um. Each tie is an Activ of 0.26 x 0.70 um with two contacts, strapped
to its rail in Metal1. The substrate tie sits at the bottom of the NMOS zone
and the NWell tie at the top of the PMOS zone.

Activ outside pSD is N+ (SG13G2 layout rules, section 4.2), so the two ties
are told apart by pSD alone:

* The substrate tie has its own pSD island, grown 0.04 um around the Activ
  (Cnt.g2 less Cnt.c, which is more than pSD.c1).
* The NWell tie sits in a hole of the upper pSD, grown 0.04 um around the Activ
  (Cnt.g1 less Cnt.c, more than pSD.d1).

Island and hole are both 0.34 x 0.78 um. The hole leaves 0.31 um of pSD (pSD.a)
at each cell side, and the area of 0.265 um2 is above pSD.k and pSD.l
(0.25 um2). The upper pSD otherwise reaches every cell side across the full
width, so no abutment, in any flip, leaves a pSD notch.

Tap policy
----------

``tap_hv`` is one site wide, which DigiBnd allows. It is the end cap at both
ends of every row and, until FILL_1 and FILL_4 exist, it also fills every gap.
A gap or a row end without a cell would leave a PMOS beside an NWell edge
outside DigiBnd, where NW.c1 asks 0.62 um rather than 0.31 um, and an NWell
island with no tie.

The kit's deck checks latch-up with LU.b in its main rules and LU.a in its
extra rules (SG13G2 layout rules, section 7.2.2). Both allow at most 20 um from
any diffusion to a tie of its well. OpenROAD's ``tapcell -distance D`` places a
tap every D in the first and last rows and every 2D in inner rows, staggered
by D from row to row. The block uses ``tapcell -distance 15`` with ``tap_hv``
as the end cap.

signoff's drc and abutment checks place cells beside taps, so they cannot show
a missing tie or an uncapped row end. The block ``rca4`` shows them instead.
It passed signoff's routed check, latch-up rules included, and a copy of it
without filler failed (``doc/block.rst``). While ``tap_hv`` is the filler,
every empty site is a tie and no tap distance can fail, so the planted case
with a tap distance that fails latch-up waits for FILL_1 and FILL_4 and stands
on ``signoff/pending``.
