Row template
============

Every POLSH cell sits on one site, ``polsh_site``, so that any two cells can
share a row. The numbers below are held in ``src/polsh/template.py``, which the
layout modules and the LEF writer read, and ``lef/polsh_site.lef`` is written
from them.

Site and rails
--------------

The site is 0.48 um wide and 16 Metal1 tracks of 0.42 um high, which makes
6.72 um. A cell must be a whole number of sites wide, and the template module
refuses any other width.

VSS runs along the bottom edge and VDD along the top edge, each as Metal1
0.44 um wide and centred on the edge, across the full width of every cell.
Rows are flipped in a block, so a rail is shared with the row above or below.
A cell that does not use VDD still carries its rail, and the rail is a port of
the schematic with nothing attached.

TAP, LSUP_X1 and ISOLO_X1 all fit the 16-track height, so the height was not
grown. LSUP_X1 fits with little to spare. Its two pull-downs of three 2.25 um
fingers stand one above the other, 0.27 um apart for the poly bar that joins
their gates, and their thick oxide ends 0.30 um short of the inset. The right
column holds, from 0.77 um up, XOUT_N, XKEEP on its gate with their channels
Gat.b1 (0.25 um) apart, NW.d1 (0.62 um) to the VDDH well, and in the well
XOUT_P and the loads with NW.c1 (0.62 um) below and above them. The well ends
0.14 um below its inset. This holds only because the cell draws the thick oxide
itself, TGO.c (0.34 um) below the NMOS, where the kit's PCells draw it 0.52 um
below them.

ISOLO_X1 fits with room to spare. Its four PMOS share diffusion in one row of
2.34 um, which sits under the well tie and the VDD rail, and with NW.c
(0.31 um) and the NWell inset on both sides the row needs 4.76 um. That sets
the width at 10 sites (4.80 um). The NMOS row lies 1.32 um above the VSS edge,
over the pin bars of X, A and ISO, and is placed so that the X strips and the
gates of A, ISO_N and ISO line up with the PMOS ones. The NAND and ISO_N wiring
between the rows needs 1.06 um of the 1.77 um gap. No Metal2 is drawn, so each
pin can leave upwards or downwards.

ISOLO_X1 takes 32.3 um2, three times the 10.9 um2 of the kit's
sg13g2_and2_1, which computes the same kind of function on 3.78 um rows. Most
of the difference is the 16-track height and the NWell inset on both sides.
Two rows of PMOS might save two sites, which we have not tried.

Reserved Metal3 tracks
----------------------

Five Metal3 tracks carry the supplies and biases that are not on the rails.
They lie at one pitch of 0.96 um, which is two pitches of the 0.48 um Metal3
grid that the ihp-sg13g2 platform's track script sets, and the order is the one
of an unflipped row.

.. list-table::
   :header-rows: 1

   * - y (um)
     - net
   * - 0.96
     - VDDH
   * - 1.92
     - VDDF
   * - 2.88
     - V13
   * - 3.84
     - V12
   * - 4.80
     - V23

A cell that uses one of these nets draws its pin as a full-width Metal3 strip
0.32 um wide, centred on the net's track, and no cell draws other Metal3 on a
reserved track. The strips stay under 0.39 um, the width from which Metal3
takes 0.24 um of spacing, so a router's wire or via landing on the next track
keeps the usual 0.21 um. Each strip then blocks only its own routing track, and
the track between two strips stays free, which leaves 9 of the row's 14 Metal3
tracks to the router. In a flipped row the positions mirror to 5.76 down to
1.92 um, which are on the same grid. The block's power script follows both
orders. Protection biases are never put on the VDD or VSS rails.

Pin access
----------

The ihp-sg13g2 platform puts its Metal2 tracks every 0.42 um in x, against our
0.48 um site, so a placed cell meets its Metal2 grid at 7 different offsets. A
signal pin is therefore drawn as a horizontal Metal1 bar at least 0.71 um long,
because a bar of that length holds an on-track Via1 at every offset, and 0.26 um
tall, so that a Via1 with its endcaps fits on it. No cell Metal2 runs over the
bar or between it and the top or bottom edge of the cell on at least one side,
so a router can leave the pin on Metal2. In LSUP_X1, A lies between the NMOS
and the PMOS of the input inverter, and X lies over the VSS rail. Both leave
downwards. X keeps M1.e (0.22 um) from the rail because it runs parallel to it
for more than 1 um.

``make pin-access`` (``python -m polsh pin-access``) holds every signal pin of
every row cell in ``signoff/polsh.toml`` to this. It places each cell at the 7
offsets in all four row orientations, with the platform's own tech LEF and
make_tracks.tcl, and runs OpenROAD's pin_access. An offset counts as reached
when every signal pin of the cell has an access point with a Via1 upwards on a
Metal2 track, and a straight Metal2 wire of the least width runs from it to the
cell's top or bottom edge. The wire must keep the spacing that the tech LEF's
table asks from the cell's Metal2 of other nets and from its obstructions, so
Metal2 wider than 0.39 um beside a long wire needs 0.24 um. A shape's whole
height is taken as its parallel run with the wire, which can only ask for more
spacing than the router would. The pins are judged
together, because two pins that can only leave on one track cannot both be
routed, and no two pins' via landings and wires may come closer than the least
spacing. A pin that misses an offset fails the check, which names the cell,
pin, orientation and offset. The check writes its table to
``build/pin_access/pin_access.rst``, and ``signoff run`` compares it with the
committed ``doc/pin_access.rst``.

A cell that the check cannot judge stops it with an error. That is the case for
a cell without a known site, a cell that two LEF files define, a pin without
shapes, and a pin for which OpenROAD finds no access point at all. OpenROAD's
router also crashes on a VIA statement among a macro's obstructions, so such a
cell is refused before pin_access runs.

Note that the wire is followed only along the access point's own track, so a
pin that a router could leave with a jog still fails, and that the cells beside
it are not looked at. OpenROAD also stops looking for access points once it has
found a few good ones, and the check judges only those. A pin of two bars, one
fenced and one free, therefore reached only 2 of the 7 offsets in
``tests/test_pin_access.py``, where a router would have used the free bar. That
test is kept as a known miss. In LSUP_X1, X is one bar with XOUT_N's drain strip
rising from it, and its access points lie on the bar and at the foot of the
strip.

Rows of devices
---------------

The layout modules place MOSFETs with ``polsh.row.place_row``, which puts the
kit's PCells left to right at one height. Two neighbours share a source or
drain strip when their end strips have the same contacts and Activ and carry
the same net, which holds for equal finger widths. Elsewhere the row leaves
Act.b between the two Activs and joins facing strips of one net in Metal1.
A device starts with its source strip where sharing leaves the choice open,
unless the layout names it to start with its drain. Each strip keeps its net,
so the wiring is written by net name, and every rule value comes by its name
from the table that the kit's KLayout deck checks against. TAP takes its ptap1
from the same module.

In LSUP_X1 both the top and the bottom of the cell are full. Across the wells,
each well holds a row of PMOS that share diffusion and the well's tie beside
them, and the pull-downs between the wells keep NW.d1 from both. The table
gives where the 13.92 um of its 29 sites go there, read from the layout that
``.venv/bin/python -m polsh build`` writes.

.. list-table::
   :header-rows: 1

   * - from (um)
     - to (um)
     - what
   * - 0
     - 0.90
     - NWell inset
   * - 0.90
     - 4.30
     - VDD well, with NW.c (0.31 um), the four thin PMOS (2.34 um), 0.21 um to
       the tie, the tie (0.30 um) and NW.e (0.24 um)
   * - 4.30
     - 4.92
     - NW.d1
   * - 4.92
     - 8.16
     - the pull-downs, one above the other
   * - 8.16
     - 8.78
     - NW.d1
   * - 8.78
     - 12.89
     - VDDH well, with NW.c1 (0.62 um), the loads (2.36 um), 0.21 um to the tie,
       the tie (0.30 um) and NW.e1 (0.62 um)
   * - 12.89
     - 13.92
     - NWell inset and 0.13 um of the last site

Along the bottom, XOUT_N, XKEEP_N and XGATE_ON stand beside the pull-downs
under the VDDH well, and the thick oxide over XGATE_ON ends 0.09 um short of
its inset. The ties take 0.10 um of the VDD well beyond the pocket of the
inverter's PMOS and 0.30 um of the VDDH well beyond XGATE_OFF. A tie above the
thin PMOS would need 0.87 um up to the well's inset, where 0.31 um is left, and
a tie between XGATE_OFF and the loads would need 1.16 um, because the PCells
carry pSD 0.40 um past their Activ, where 0.85 um is left.

Edges
-----

Cells abut in every flip, so each layer keeps half of its spacing rule from
every cell edge. The layout code checks these insets on every cell before it
is written.

.. list-table::
   :header-rows: 1

   * - layer
     - least distance from the edge (um)
     - edges
     - rule
   * - NWell
     - 0.90
     - all four
     - half of NW.b1 (1.80)
   * - pSD
     - 0.16
     - all four
     - half of pSD.b (0.31), rounded up
   * - ThickGateOx
     - 0.43
     - all four
     - half of TGO.e (0.86)
   * - Activ
     - 0.12
     - left and right
     - half of Act.b (0.21), with 15 nm to spare
   * - GatPoly
     - 0.09
     - left and right
     - half of Gat.b (0.18)
   * - Metal1 other than the rails
     - 0.11
     - left and right
     - half of M1.e (0.22)

At the top and bottom edges the rails take Metal1, and the NWell and pSD
insets already keep Activ and GatPoly clear of a neighbouring row of our own.

Beside a row of the kit's cells
-------------------------------

A block may stack a region of the kit's standard-cell rows on a region of ours,
and the two then share a VSS rail. The kit's cells reach past their own VSS
edge by 0.15 um of tap Activ, 0.08 um of Cont and 0.18 um of pSD, which
``python -m polsh kit`` measured from the kit's GDS and which
``KIT_VSS_REACH`` in ``src/polsh/template.py`` holds. Our cells therefore keep
the limits below from their VSS edge, which is the bottom edge of an unflipped
cell and the only edge that a kit row can share in any flip. The layout code
derives them from these figures and the rule table, and checks them on every
cell before it is written.

.. list-table::
   :header-rows: 1

   * - layer
     - distance from the VSS edge (um)
     - rule
   * - Activ
     - at least 0.36
     - Act.b (0.21) from the kit's Activ
   * - GatPoly
     - at least 0.22
     - Gat.d (0.07) from the kit's Activ, which asks more than Cnt.f (0.11)
       from its Cont
   * - thin-oxide NMOS gate
     - at least 0.48
     - pSD.j (0.30) from the kit's pSD
   * - pSD
     - at most 0.18 or at least 0.49
     - merged with the kit's pSD, or pSD.b (0.31) from it

The gate limit holds for GatPoly on Activ outside ThickGateOx, pSD and NWell,
because pSD.j is the rule for thin-oxide NMOS gates. Thick-oxide NMOS gates
need pSD.j1 (0.40 um) instead, and the ThickGateOx inset with TGO.c (0.34 um)
already keeps them further away than that. A pSD polygon is judged by its
lowest point, and with the pSD inset a bottom that merges with the kit's lies
between 0.16 and 0.18 um.

TAP keeps its pSD bottom on the inset so that it merges with the kit's pSD.
Its ptap1 sits with its Activ on the Activ limit, and a pSD box as wide as the
PCell's own pSD carries the implant down to the inset.

Wells and ties
--------------

Every NWell island of a cell lies at least 0.90 um inside each edge, so two
cells that meet in any abutment or flip leave the 1.80 um of PWell that NW.b1
asks between wells of different nets. Each island carries its own tie inside
the cell, drawn as the kit's standard cells draw theirs, with Activ, Cont and
Metal1 only and no nBuLay. A tie's Activ is at least 0.30 um wide and lies at
least 0.24 um inside its well (NW.e), or 0.62 um where the tie is under
ThickGateOx (NW.e1). We do not use the ntap1 PCell, because it draws
nBuLay 0.24 um past its Activ, which broke NBL.c and NBL.d between two
other-net wells in the design review.

No nBuLay is drawn. The kit's deck derives nBuLay 1.0 um inside the edge of
an NWell of 3.0 um or more, and the 0.90 um inset keeps that legal against
NBL.c (3.2 um) and NBL.d (2.2 um) across any abutment.

Substrate ties
--------------

Substrate ties are drawn only in TAP, which holds one ptap1 strapped to VSS.
Its Activ spans 0.36 to 1.14 um above the VSS edge, its pSD 0.16 to 1.17 um,
and its Metal1 runs from 1.05 um down onto the rail. A block places a TAP at
least every 28 um of row, so that no N+ Activ is further than 14 um from a tie
and LU.b's 20 um holds with room for the tie's own width. A cell wider than
28 um must carry its own substrate ties.
