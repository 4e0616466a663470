.. ===========================================================================
.. slice_template.rst    geometry shared by every hedgerail cell
.. ===========================================================================

1. Slice template
=================

Every hedgerail cell is drawn on the kit's row site, CoreSite, so that it
abuts the kit's cells and is placed by OpenROAD like them. The numbers of
this section live once, in layout/slice_template.yaml. The Ruby layout
library, the slice rule deck and the Python LEF writer all read that file.

1.1 Row and bit pitch
---------------------

A slice cell is one row high and one bit pitch wide. The phase generator
and the slice end cell are whole multiples of the site width.

=====================  ==================  ===========================
item                   value               note
=====================  ==================  ===========================
site                   0.48 x 3.78 um      CoreSite, the kit's
slice height           3.78 um             one row
bit pitch              35 sites, 16.80 um  width of every slice cell
register slice height  7.56 um             two rows, for flip-flops
edge strip             0.24 um             at each side
=====================  ==================  ===========================

The bit pitch is set by hr_tdpl_xor2_1, the widest gate of the first
release. In the floorplan of section 1.3 every gate and every diffusion
node takes one 0.48 um pin track. The NMOS row of the XOR2 holds 14 gates.
These are the two output inverters, N1 to N4, the six devices of the fully
connected XOR network and the footer in two fingers. Six nodes of that row
have an odd number of devices (Y, Y_N, XS, ZS and the two inner nodes M and
N of the network), so the row breaks into at least three diffusion runs.
The drawn XOR2 (layout/lib/xor2.rb) breaks it into runs of 5, 4 and 5 gates
on either side of one empty track each, and takes 33 tracks. Its PMOS row
has 8 gates. The first and the last track of a cell stay empty, so the bit
pitch stays at 35 sites. ``make layout`` of the commit that adds the XOR2
cells built it, and signoff's drawn checks pass on it.

The inverter takes 21 tracks, the AND2 31 and the XOR2 33, and each is
centred in the pitch. The AND2's NMOS row breaks into four runs, so that the inner node M
of its network has its two diffusion nodes four tracks apart and joins in
Metal2 below the channel (section 1.3).

1.2 Rails, ties, wells and implants
-----------------------------------

The rails and ties follow the kit's own cells, so the two abut without a
gap. Every cell carries its ties, and is legal wherever the placer puts it.

=================  ======================  ===============================
shape              layer                   extent
=================  ======================  ===============================
VSS rail           Metal1, 0.44 um wide    centred on y = 0, full width
VDD rail           Metal1, 0.44 um wide    centred on y = 3.78, full width
VSS tie            Activ                   y -0.15 to 0.15, full width
VDD tie            Activ                   y 3.63 to 3.93, full width
tie contacts       Cont                    x = 0.24 + 0.48 k
VSS tie implant    pSD                     y -0.18 to 0.18, 0.07 past each side
NWell              NWell                   y 1.75 to 4.17, 0.24 past each side
PMOS implant       pSD                     y 1.76 to 3.60, 0.07 past each side
boundary           prBoundary              0, 0 to width, 3.78
=================  ======================  ===============================

1.3 Devices
-----------

Devices are the kit's SG13_dev nmos and pmos PCells, one finger each, at
L = 0.13 um. Gates stand on every second pin track, 0.96 um apart. Two
neighbours share the diffusion node between them, which keeps both of their
contact columns and is wide enough for a Via1 at its centre. The layout is
flattened after drawing.

================  ===============  ===================================
item              value            reason
================  ===============  ===================================
NMOS Activ        y 0.48 to 1.08   0.30 um of pSD to NFET gate (pSD.j)
PMOS Activ        y 2.72 to 3.30   pSD of the PCell stays under 3.60
NMOS width        0.60 um
PMOS width        0.58 um
channel track T1  y 1.365          NMOS gate contacts
channel track T2  y 1.73           cross-coupling, sense node X
channel track T3  y 2.07           cross-coupling, sense node Z
channel track T4  y 2.435          PMOS gate contacts
================  ===============  ===================================

The channel tracks are 0.365, 0.34 and 0.365 um apart. That is the kit's
Metal1 spacing between a 0.21 um via landing and a 0.16 um wire.

A wire that falls during evaluation beside a sense node that its PMOS holds
high makes that PMOS refill the coupled charge, and where that happens for
some input values only, the energy follows the data. The AND2 therefore
joins M in Metal2 on the low NMOS via track, y = 0.55 um, and runs its long
XS join on T4 beside X, whose charge XS follows. X and Z change places
there, X on T3 and Z on T2. The AND2's P1 fingers and M's pre-charge device
stand alone above breaks of the NMOS row and take their gates down to T1.

The XOR2 joins the two gates of A, of A_N and of P1 each with one poly line
across the channel, at y = 1.76, 2.07 and 2.465 um, nested so that no two
cross. T1 then keeps the gate contacts of the middle of the row, and T4
carries the long XS join. ZS crosses above the channel in Metal2, and VP
above ZS. P1's fingers stand on tracks 7 and 25 beside P2 and P4, with whom
they share VP.

1.4 Pins and phase lines
------------------------

Dual-rail pins are Metal2, 0.20 um wide, centred on vertical tracks at
x = 0.24 + 0.48 k um. The XOR2's input pins run from 0.86 to 1.58 um, below
T1, as its crossing wires take the channel above. The first and the last track stay empty. A pin stays
0.11 um inside the row's top and bottom edges, so a pin of the row above or
below is never nearer than the kit's Metal2 spacing. Inner wiring uses
gate poly, Metal1 and Metal2 off the pin tracks, and Metal3 and above stay
free for routing.

The phase lines are Metal3, 0.20 um wide, on horizontal tracks at
y = 0.21 + 0.42 k um.

==========  =====  ==========
line        track  y (um)
==========  =====  ==========
EVAL        2      1.05
DISCHARGE   4      1.89
CHARGE_N    6      2.73
==========  =====  ==========

A SABL twin has one clock, CLK, which drives its pre-charge devices and its
footer. Its CLK line takes the EVAL track, and the DISCHARGE and CHARGE_N
tracks of a SABL cell stay empty. A row of twins therefore runs from a phase
generator's EVAL output.

Each phase line stops 0.12 um short of each cell side. Two abutting cells
therefore leave 0.24 um of Metal3 between their lines, more than the kit's
Metal3 spacing of 0.21 um. Cells on different phase nets may then sit side
by side without a short, and the router joins the cells of one phase net.
A flipped row mirrors the tracks, so EVAL and CHARGE_N exchange places
there.

1.5 Edge strip
--------------

The 0.24 um strip at each side holds only the rails, the ties, NWell, pSD
and the phase lines. Every junction between two hedgerail cells then looks
the same, whatever the cells. The slice rule deck checks the strip on every
cell, so a junction that signoff's abutment sample leaves out is still
covered.

1.6 Picture
-----------

The figure shows hr_tdpl_inv_1 as built. It is made by ``make figures``
with layout/figure.rb from build/gds/hr_tdpl_inv_1.gds.

.. image:: figures/hr_tdpl_inv_1.png
   :width: 100%
