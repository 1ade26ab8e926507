Symbolic cells
==============

Each cell's source is a short text file, ``cells/NAME.sym``, and
``udgrid cell`` turns it into GDS on the row template of ``doc/template.rst``.
The file says which transistor sits in which column, which net each diffusion
node and gate carries, and where the signal pins are. udgrid draws the
diffusion, poly, contacts, implants, wells and pins from ``rules/hv.toml`` and
routes the nets in Metal1 and Metal2.

INV_1 is the simplest example:

.. code-block:: text

   # INV_1: Y = !A
   cell inv_1_hv
   sites 2
   ports A Y VDD VSS

   nmos l=9  : VSS A/20 Y
   pmos l=10 : VDD A/44 Y

   pin A 0.96 1.89 input
   pin Y 1.44 2.31 output

The cell is two sites wide, so each row has three slots. In the NMOS row the
source VSS is in slot 1, a gate on A of W 20 units (1.00 um) in slot 2 and the
drain Y in slot 3. The gate length is 9 units (0.45 um). The PMOS row is the
same with W 44 units (2.20 um) at L 10 units (0.50 um). Both gates carry A, so
column 2 gets one poly contact, and pin A sits on it. Pin Y sits on the drain
column, one track above pin A.

It is built with:

.. code-block:: sh

   udgrid cell cells/inv_1_hv.sym --rules rules/hv.toml -o build/gds/inv_1_hv.gds

Statements
----------

There is one statement a line. Text after ``#`` is a comment, and blank lines
are ignored. Lengths in rows are whole symbolic units of 0.05 um, and pin
coordinates are in um.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Statement
     - Meaning
   * - ``cell NAME``
     - The cell's name, also that of its GDS structure and LEF macro. Like
       every port and net name it must be an identifier, a letter or
       underscore followed by letters, digits or underscores (``n_1``),
       because LEF, Verilog and SPICE all accept these. The prefix
       ``sg13g2_`` belongs to the kit and is refused. At most once.
   * - ``class core`` or ``class welltap``
     - The LEF class, ``core`` unless stated. TAP is ``welltap``. At most
       once.
   * - ``sites N``
     - The width in sites. A row then holds at most 2N - 1 slots. At most
       once.
   * - ``ports NAME ...``
     - The ports, in the order the LEF lists its pins, each named once. VDD
       and VSS must be among them, and a device must use every other port.
       At most once.
   * - ``nets NAME ...``
     - Internal nets. A net is declared once and is not also a port, and a
       device must use it. Every net named in a row or tie must be a port or
       be declared here. This statement may be repeated.
   * - ``route NAME ...``
     - Nets to route first, in this order, each named once. The others
       follow in the order their terminals are met. At most once.
   * - ``nmos l=L : SLOTS``
     - The NMOS row, gate length L in units, then its slots. At most one.
   * - ``pmos l=L : SLOTS``
     - The PMOS row, in the same form. At most one.
   * - ``ptap VSS M``
     - A substrate tie in the NMOS zone at contact column M. A tie's column
       must hold no diffusion of its zone.
   * - ``ntap VDD M``
     - An NWell tie in the PMOS zone at contact column M, under the same
       rule.
   * - ``pin NET X Y DIRECTION``
     - A pin of a signal port at (X, Y) in um, with DIRECTION ``input`` or
       ``output``. Every signal port needs one, and a second pin line for
       the same net is refused. VDD and VSS take their pins from the rails.

TAP shows the two tie statements:

.. code-block:: text

   cell tap_hv
   class welltap
   sites 1
   ports VDD VSS

   ptap VSS 1
   ntap VDD 1

Slots
-----

Slot m lies at x = 0.48 m um, so the slots of an n-site cell run from 1 to
2n - 1 on the Metal2 tracks. Odd slots are contact columns and hold a node
name, or ``.`` for no diffusion. Even slots are gate columns and hold
``NET/W``, a gate on NET whose width W is in units of 0.05 um, or ``.``. A row
may stop before its last slot.

W must be a whole number of units, fit its zone (1.00 um for NMOS and
2.20 um for PMOS) and be at least 0.26 um so that it takes a contact. L must
be at least Gat.a3 (0.45 um) for NMOS and Gat.a4 (0.40 um) for PMOS, and at
most 0.58 um, the longest gate that fits between two contact columns.

Diffusion runs and breaks
-------------------------

Neighbouring filled slots form one run of diffusion. A ``.`` breaks it. Every
run must begin and end on a contact column and hold at least one gate, and
its ends must stay 0.27 um (TGO.a) from the cell sides. Under each gate the
Activ is as wide as that gate's W, so a run can step in width from one
transistor to the next. Two transistors in series share the contact column
between them.

The Activ of each segment normally stops at the centre of the shared contact
column. At a gate longer than 0.50 um that leaves the wider of two
neighbouring devices less than Act.c (0.23 um) of its own width past its
poly, so there the wider segment reaches on past the column (by 0.025 um at
L 0.55 um).

Each contact column gets a stack of contacts at the contact pitch, as many as
the narrower neighbouring gate allows, under a Metal1 strap 0.21 um wide. The
strap is stretched to the nearest Metal1 track when it covers none. A VSS node
in the NMOS row and a VDD node in the PMOS row are strapped straight to their
rail.

Every other strap keeps M1.e (0.22 um) from the rail of its zone. Activ is
aligned to the outer edge of each zone, so on a small device the contacts are
pulled in, away from the rail. For example a PMOS of W 0.60 um has its Activ
from 4.04 to 4.64 um, and its drain strap must end at 4.58 um, below the VDD
rail's edge at 4.80 um. Where the 0.05 um endcap (M1.c1) above and below the
contacts then leaves no room for one, as on a 0.30 um device, the strap is
drawn 0.26 um wide instead, so that the endcap lies along x, and it needs no
enclosure along y (M1.c is 0).

A node that is used exactly once in the cell, is not a port and lies inside a
run is an uncontacted series node. The diffusion runs through it with no
contact and no metal. This is how a series stack is written, for example the
NMOS row of a two-input NAND (``n1`` must be declared with ``nets n1``):

.. code-block:: text

   nmos l=9  : Y A/20 n1 B/20 VSS

A node used more than once, or one that is a port, is always contacted and
routed.

Device terminals
----------------

Each gate slot is one transistor. Its gate is the slot's net, and its source
and drain are the nodes in the contact columns on either side. A declared net
and a signal port must each sit on at least one of these terminals, or the
cell is refused. One terminal is enough, so the rule catches a name that was
declared and forgotten (``nets nx px input`` in XX2) but not a net that
connects too little.

A ``route`` or ``pin`` line alone does not count, because neither draws a
device, and a pin on a port that reaches no transistor would put a floating
pin in the LEF. A node in a run without a gate does not count either (the
placer refuses such a run anyway). A tie is not a device terminal, but ties
only carry VDD and VSS, and the supplies are exempt. Their rails are drawn in
every cell, and TAP uses them through its ties alone.

Gate columns
------------

In each zone the poly of a gate column is as wide as that row's L, and it
runs 0.18 um (Gat.c) past the zone. When both zones of a column carry the same
net, or only one zone has a gate, the column gets one poly contact at
y = 1.89 um, on Metal1 track 4. When the two zones carry different nets, the
column is split. The NMOS net gets a contact at y = 1.68 um with a Metal1 stub
down to track 3, and the PMOS net one at y = 2.16 um with a stub up to track 5.
The two poly pads are then 0.18 um apart, which is Gat.b.

Pins
----

A pin must sit on a track crossing, with X a multiple of 0.48 um inside the
cell and Y on one of the ten Metal1 tracks, y = 0.63 + 0.42 (j - 1) um. udgrid
draws a Metal1 landing of 0.29 x 0.21 um there on Metal1 and Metal1.pin, and a
label on Metal1.text that carries the direction as a GDS property. The rails
get labels with the directions ``power`` and ``ground``. ``udgrid lef`` reads
these labels back, so the LEF's pins come from the GDS and not from the
``.sym``.

The landing must keep M1.b (0.18 um) from the straps and poly contacts of
other nets. A pin on track 4 of a split column, for example, would come
0.06 um from the PMOS net's poly contact, and the pin line is refused.

Routing
-------

The router works on the grid of track crossings, column m and Metal1 track j,
on Metal1 and Metal2. Its terminals are the points that the straps, poly
contacts and pins already hold. Each net is joined as a tree, growing from
its first terminal by the cheapest path (Dijkstra) to the next. When two nets
want the same point, or their Metal2 comes closer than M2.b (0.21 um,
measured between the drawn wires with their line ends), every net is ripped
up and routed again with a cost on the shared points that rises from pass to
pass (negotiated congestion). The number of passes is a setting,
``udgrid cell --passes N``, 40 unless stated.

Metal1 is the cheapest layer. A step of Metal2 along a vertical track costs a
little more, and a step across costs four times a Metal1 step, because a
horizontal Metal2 wire in a cell blocks every block-level Metal2 track that it
crosses. The kit's own cells use Metal1 alone. Wires are 0.21 um wide on both
metals, so any point can take a Via1. A point is refused to a net when its
landing would come closer than M1.b (0.18 um) to a fixed shape of another net,
or closer than M1.e (0.22 um) next to the rails.

Every pin must stay reachable from Metal2 by the block's router. The router
keeps Metal2 off each pin's crossing and off the crossings above and below it,
which leaves room for a Via1 and a Metal2 pad of M2.d area (0.144 um2, 0.69 um
long at 0.21 um) along the pin's vertical track, M2.b from the cell's own
Metal2.

After routing, every merged piece of Metal1 below M1.d (0.09 um2) is grown by
a free track step at a time. The deck measures each piece, so a Via1 landing
on a poly contact that joins the rest of its net only through Metal2 needs
growing even when the net as a whole has area to spare. Two shapes of one net
that face each other closer than the layer's spacing, such as a Metal2 line
end one track below the net's own horizontal wire, get the gap between them
filled, because the deck sees it as a notch.

Finally udgrid measures the drawn shapes and refuses the cell when any of
these fails:

* no piece of metal holds two nets, and each net is one piece;
* every merged piece of Metal1 and Metal2 holds M1.d and M2.d;
* Metal1 keeps M1.b and Metal2 keeps M2.b, between nets and within one;
* Metal1 that is not joined to a rail keeps M1.e from it;
* every signal pin has a track crossing where a Via1, with its V1.c and
  V1.c1 enclosure inside the pin's Metal1, and a Metal2 pad of M2.d area along
  the vertical track fit, M2.b from every Metal2 shape of the cell and V1.b
  from its Via1.

These are the generator's own guards against its own mistakes. signoff's drc,
lvs and lef checks remain the judges of every cell.

Router cases
------------

``make cases`` draws the cells of ``tests/cases`` below and judges them with
signoff's drc, lvs and lef checks in CI. The cargo tests build them too and
measure the property each one is about.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - What it shows
   * - ``split_column``
     - A gate column whose two zones carry different nets.
   * - ``metal2_jumper``
     - A net that joins the NMOS half of one split column to the PMOS half of
       the next, over a strap, on Metal2.
   * - ``split_cross``
     - Two split columns whose nets cross, so that one takes Metal2. It routes
       in one pass.
   * - ``via_on_landing``
     - Net A on two full gate columns, joined over Metal2 with a Via1 on A's
       poly contact. The landing is grown to M1.d, and the pins keep a
       crossing free of Metal2.
   * - ``zone_edge``
     - Two inverters of W 0.60 and 0.30 um whose output straps lie at the
       outer edge of each zone, M1.e from the rails.
   * - ``negotiation``
     - The nets routed first leave B and Z no path of their own in the first
       pass, so the cell fails with ``--passes 1`` and routes in the second.
   * - ``stepped_wide_narrow``, ``stepped_narrow_wide``
     - A diffusion run that steps in width at its shared drain, in both
       orders. The contacts follow the narrower gate and stay inside Activ.
   * - ``step_long_gate``
     - The same step at L 0.55 um in both zones. The wider segment keeps
       Act.c past its poly.

Metal2 in the cells
-------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Metal2
   * - ``inv_1_hv``
     - None. Y is joined on Metal1 along the drain column.
   * - ``tap_hv``
     - None.
   * - ``xx2_hv``
     - Three pieces with six Via1. X and XN each hold a drain on the left
       of one row and on the right of the other, so one of them crosses the
       other between the zones.
   * - ``fa18_hv``
     - 4.5 um2 with 20 Via1. H and HN gate four split columns and reach
       both runs of both rows.
   * - ``ha_1_hv``
     - 2.26 um2 in four pieces with 9 Via1, two at each of the breaks
       between the cell's three runs.
   * - ``inv_4_hv``
     - One piece of 0.65 um2 with four Via1. It carries Y across A's
       Metal1 line on track 4 and the supply straps of column 5.
   * - ``buf_4_hv``
     - Three pieces, 1.22 um2 with seven Via1. One carries the inner net
       ``an`` over A's poly contact, and two carry X across ``an``'s line on
       track 4 and join its two output columns.

Errors
------

udgrid stops at the first error, prints it after ``udgrid:`` and exits with
a failure, writing nothing. An error in a ``.sym`` names the file and line,
and an error in ``rules/hv.toml`` names the file and the key.

Every length in ``rules/hv.toml`` must be a whole number of nanometres and a
multiple of ``grid.manufacturing``. The areas and ``tracks.m1_count`` are not
lengths and are exempt.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Message
   * - Unknown net
     - ``CELL.sym:6: unknown net 'Yb'``
   * - W off the grid
     - ``CELL.sym:5: W 20.5 units is off the 0.05 um grid``
   * - L above 0.58 um
     - ``CELL.sym:5: L 0.60 um is longer than the 0.58 um that a contacted
       gate fits at the column pitch``
   * - Pin off the track crossings
     - ``CELL.sym:8: pin 'Y' at (1.44, 2.20) is off the track crossings``
   * - Statement repeated
     - ``CELL.sym:3: a second 'cell' statement (the first is on line 2)``
   * - Second pin line for a net
     - ``CELL.sym:11: a second pin line for 'A' (the first is on line 9)``
   * - Name that is not an identifier
     - ``CELL.sym:5: net '.' is not an identifier ([A-Za-z_][A-Za-z0-9_]*)``
   * - Net that is also a port
     - ``CELL.sym:5: net 'VDD' is already a port``
   * - Declared net on no device
     - ``CELL.sym:5: no device uses net 'n1' as gate, source or drain``
   * - Missing key in the rules
     - ``rules/hv.toml: missing key 'zone.p_top'``
   * - Key without its rule
     - ``rules/hv.toml: key 'metal1.space' does not name the rule it was read
       from``
   * - Length off the manufacturing grid
     - ``rules/hv.toml: key 'poly_contact.lower_y' (1.677 um) is off the
       0.005 um manufacturing grid``
   * - Length finer than a nanometre
     - ``rules/hv.toml: key 'metal2.enclosure' (0.0004 um) is not a whole
       number of nanometres``
   * - Pin too close to another net
     - ``CELL.sym:9: pin 'A' at (0.96, 1.89) comes closer than M1.b to the
       Metal1 of net 'B'``
   * - Pin that the block cannot reach
     - ``CELL.sym:9: pin 'A' has no track crossing that takes a Via1 and a
       Metal2 pad clear of the cell's Metal2``
   * - Tie on a column with diffusion
     - ``CELL.sym:8: tie column 1 already holds diffusion of its zone``
   * - Kit other than ``ihp-sg13g2``
     - ``rules/hv.toml: kit 'KIT' is not ihp-sg13g2, the only kit udgrid
       draws for``

The other errors of the reader work the same way, for example a slot of the
wrong kind, too many slots for the sites, a second row for one zone, a tie on
the wrong net or an even column, a pin on a supply, a port listed twice, a net
declared twice or a net named twice in the route. So do the placer's (a run
that starts on a gate column, diffusion too close to the cell side). A port
without a pin line, or one that no device uses, is reported on the line of
the ``ports`` statement, and an unknown net in the route on the line of the
``route`` statement. A declared net that no device uses is reported on its
own ``nets`` line. The router's errors (a net with no free path, two nets on
one track crossing, a piece with no room to grow) and the failures of the
final measurement name the file only. A pin with no reachable crossing is reported on its own ``pin`` line.
