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

TAP and LSUP_X1 both fit the 16-track height, so the height was not grown.
LSUP_X1 fits with little to spare. A thick-oxide NMOS finger under the
thick-oxide PMOS well and a PMOS finger can add up to about 3.0 um, because
the NWell rules NW.c1 and NW.d1 each take 0.62 um between the rows. The
pull-down fingers of 2.5 um and the PMOS fingers of 0.5 um take all of it.
The lower gate pads then sit just above the pull-downs, where only the
thin-oxide PMOS must clear them, because the upper pads and wires run over
the thick-oxide devices alone.

Reserved Metal3 tracks
----------------------

Five Metal3 tracks carry the supplies and biases that are not on the rails.
They are one reserved pitch (0.84 um) apart, and the order is the one of an
unflipped row.

.. list-table::
   :header-rows: 1

   * - track
     - y (um)
     - net
   * - 4
     - 1.68
     - VDDH
   * - 6
     - 2.52
     - VDDF
   * - 8
     - 3.36
     - V13
   * - 10
     - 4.20
     - V12
   * - 12
     - 5.04
     - V23

A cell that uses one of these nets draws its pin as a full-width Metal3 strip
0.40 um wide, centred on the net's track, and no cell draws other Metal3 on a
reserved track. In a flipped row the order is mirrored, so that track 4 then
carries V23. The block's power script follows both orders. Protection biases
are never put on the VDD or VSS rails.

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
insets already keep Activ and GatPoly clear of the neighbouring row.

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
A block places a TAP at least every 28 um of row, so that no N+ Activ is
further than 14 um from a tie and LU.b's 20 um holds with room for the tie's
own width. A cell wider than 28 um must carry its own substrate ties.
