.. ===========================================================================
.. slice_template.rst    geometry shared by every hedgerail cell
.. ===========================================================================

1. Slice template
=================

Every hedgerail cell is drawn on the kit's row site, CoreSite, so that it
abuts the kit's cells and is placed by OpenROAD like them. The numbers of
this section live once, in layout/slice_template.yaml. The Ruby layout
library, the slice rule deck, the Python LEF writer, the balance check and
the output rise check all read that file.

1.1 Row and bit pitch
---------------------

A slice cell is one row high and one bit pitch wide. The phase generator
and the slice end cell are whole multiples of the site width.

=====================  ==================  ===========================
item                   value               note
=====================  ==================  ===========================
site                   0.48 x 3.78 um      CoreSite, the kit's
slice height           3.78 um             one row
bit pitch              21 sites, 10.08 um  width of every slice cell
register slice height  7.56 um             two rows, for flip-flops
edge strip             0.24 um             at each side
=====================  ==================  ===========================

The bit pitch is set by hr_tdpl_xor2_1, the widest gate of the first
release. Its NMOS row holds 14 fingers, which are the two output inverters,
N1 to N4, the six devices of the fully connected XOR network and the footer
in two fingers. Six nodes of that row have an odd number of devices (Y,
Y_N, XS, ZS and the network's inner nodes M and N), so the row breaks into
at least three diffusion runs. At the contacted gate pitch of section 1.3
the drawn row (layout/lib/xor2.rb) takes 8.97 um of Activ in four runs.
With the two edge strips that needs 9.45 um, or 20 sites. The pitch is the
next odd count, 21 sites, so that pin track 10 lies on the mirror axis of
every cell. The inverter and the AND2 are drawn in the same 21 sites. The
first floorplan, with one gate per 0.96 um, needed 35 sites.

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

Devices are drawn from the kit's layers, Activ, GatPoly, Cont and Metal1,
as the kit's own standard cells are. A PCell device carries its own contact
columns at a fixed place, so two PCells of unequal width cannot share one
diffusion node. Each cell's floorplan gives its NMOS and PMOS rows as lines
of nodes and devices, such as the inverter's NMOS row
``Y_N N8 VSS N7 F N5 XS N2 X N1 VSS N4 Z N3 ZS N6 F N7 VSS N9 Y``. The
layout library reads each device's nets, width and fingers from the cell's
schematic. Neighbouring devices share the node between them, and ``|``
breaks the row. The build stops, names the cell and the node, and writes no
GDS when a device stands between nets that are not its own, when a device
has another number of fingers than its schematic, when a node without
contact ends a row, or when a contacted node joins devices of unequal
width.

================  ===============  ==========================================
item              value            reason
================  ===============  ==========================================
NMOS Activ        y 0.48 to 1.08   0.30 um of pSD to NFET gate (pSD.j)
PMOS Activ        y 2.72 to 3.30   inside the PMOS pSD, which ends at 3.60
NMOS width        0.60 um          narrower devices stand on the lower edge
PMOS width        0.58 um
gate pitch        0.51 um          Cont 0.16 plus Cont to GatPoly 0.11 twice
bare node         0.31 um pitch    GatPoly 0.13 plus GatPoly space 0.18
row break         0.51 um          Activ past Cont 0.07 twice plus Activ
                                   space 0.21
output PMOS       3 x 0.58 um      P8 and P9, so that Y rises within 250 ps
                                   at 40 fF at the typical corner
channel track T1  y 1.365          NMOS gate contacts
channel track T4  y 2.435          PMOS gate contacts
================  ===============  ==========================================

At the 0.51 um gate pitch no Metal1 fits between two neighbouring contact
straps, and a gate contact's Metal1 pad beside a strap that passes the same
height breaks the kit's Metal1 space. The inverter and the AND2 therefore
bring X and Z up from the NMOS row in Metal2 and cross them between T1 and
T4 in Metal1. The XOR2 runs X and Z each in one Metal1 column through both
rows and crosses them between the two columns. The joins of the network's
inner nodes run in Metal2 over the NMOS row, over the VSS rail and in the
channel. Where an NMOS and a PMOS gate of one net line up, as N2 and P2 do,
one poly line serves both.

The floorplans are mirror images about the cell's middle track wherever the
circuit allows, so that every sense-node coupling meets its mirror image
(section 1.7). The following table gives each floorplan's rows.

==============  =====================================================================
cell            rows
==============  =====================================================================
inverter        NMOS ``Y_N N8 VSS N7 F N5 XS N2 X N1 VSS N4 Z N3 ZS N6 F N7 VSS N9 Y``

                PMOS ``Y_N P8 VDD P8 Y_N P8 VDD P3 X P2 VP P1 VDD P1 VP P4 Z P5 VDD
                P9 Y P9 VDD P9 Y``
AND2            NMOS ``Y_N N8 VSS N7 F N11 XS | VSS | M N6 XS N2 X N1 VSS N4 Z N3 ZS
                N5 M | VSS | M N10 F N7 VSS N9 Y``

                PMOS ``Y_N P8 VDD P8 Y_N P8 VDD | VDD | VDD | VDD P3 X P2 VP P1 VDD
                P1 VP P4 Z P5 VDD | M P10 VDD | VDD P9 Y P9 VDD P9 Y``
XOR2            NMOS ``M N6 XS N13 N N12 ZS N5 M | Y_N N8 VSS N1 X N2 XS | ZS N3 Z N4
                VSS N9 Y | M N10 F N7 VSS N7 F N11 N``

                PMOS ``M P10 VDD P1 VP | Y_N P8 VDD P8 Y_N P8 VDD P3 X P2 VP | VP P4
                Z P5 VDD P9 Y P9 VDD P9 Y | VP P1 VDD P11 N``
==============  =====================================================================

The SABL twins draw the same rows without P1, N1, N4, P10 and P11, with
VP renamed VDD. A node between two breaks, such as the AND2's ``| VSS |``,
draws nothing and keeps a column free for a wire. The AND2 places its
network as mirror pairs, N6 and N5 on A_N and A, N11 and N10 on B_N and B,
and one footer finger on each side. P10 stands between breaks of its own,
because beside the wider P5 its poly would end 0.04 um from P5's Activ.
The XOR2's P10 and P11 share P1's VDD nodes at the row's ends, at P1's
finger width of 0.58 um, and M and N climb to them in Metal1 legs just inside the edge
strips. The TDPL XOR2's A pin takes track 2, where the SABL twin's takes
track 1, because P10's gate contact stands over track 1.

1.4 Pins and phase lines
------------------------

Dual-rail pins are Metal2, 0.20 um wide, centred on vertical tracks at
x = 0.24 + 0.48 k um. The first and the last track stay empty. A pin stays
0.11 um inside the row's top and bottom edges, so a pin of the row above or
below is never nearer than the kit's Metal2 spacing. Inner wiring uses gate
poly, Metal1 and Metal2, which keeps the same 0.11 um from the row's edges,
and Metal3 and above stay free for routing except for the phase lines.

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

1.7 Sense-node balance
----------------------

A coupling capacitance between two nodes that both switch in every cycle
draws the same energy in every cycle only if its mirror image on the other
rail is as large. The mirror pairs are X and Z, XS and ZS, and Y_N and Y,
and the input rails A and A_N and B and B_N are mirror images too. Every
other net, such as VP, F, M or a phase line, is its own image. For every net
and every pair, the coupling from the net to one member and the coupling
from the net's image to the other member may differ by at most 0.1 fF. The
XOR2 keeps its function when A's rails change places with the sense nodes,
but not when B's do, so its B and B_N are each their own image.

``make balance`` reads each extracted TDPL cell with hedgerail/balance.py and
prints its largest difference with the two couplings that give it. The
pairs, images and the 0.1 fF limit live in layout/slice_template.yaml. The
table gives the largest difference of the first floorplan, read from the
extracted netlists of commit 2c08e88, and of the dense floorplan, read from
``make extract`` of commit edcbd28.

==============  ===============  ===============  ===================================
cell            first floorplan  dense floorplan  couplings of the dense worst
==============  ===============  ===============  ===================================
hr_tdpl_inv_1   0.53 fF          0.030 fF         VDD to Z 0.552 fF, to X 0.522 fF
hr_tdpl_and2_1  1.43 fF          0.104 fF         F to XS 0.109 fF, to ZS 0.006 fF
hr_tdpl_xor2_1  1.52 fF          0.852 fF         M to XS 0.966 fF, to ZS 0.114 fF
==============  ===============  ===============  ===================================

The worst couplings of the first floorplan were DISCHARGE to Z and to X (0.86 and
0.33 fF) in the inverter, X to XS against Z to ZS (1.52 and 0.08 fF) in the
AND2, and VP to ZS and to XS (1.64 and 0.12 fF) in the XOR2.

The inverter meets the limit. The AND2 misses it by 0.004 fF, and its
network has no mirror image of its own, so its N11 puts XS beside F where
its mirror N10 puts M. The XOR2 misses it, because its floorplan puts the
whole A network at one end, where the XS and ZS joins run one above the
other, with M's join beside XS and N's beside ZS. Both misses stand in
signoff/pending.

1.8 Free Metal2 tracks
----------------------

A datapath routes bits through its slices, so a signal may pass over a
cell on a Metal2 track that the cell leaves empty. The table lists, for
each cell, the pin tracks k with no Metal2 of the cell within a wire's half
width and the Metal2 space. hedgerail/compare.py reads them from the GDS.

==============  ================
cell            free tracks k
==============  ================
hr_tdpl_inv_1   1 to 4, 16 to 19
hr_sabl_inv_1   1 to 4, 16 to 19
hr_tdpl_and2_1  1, 19
hr_sabl_and2_1  1, 19
hr_tdpl_xor2_1  none
hr_sabl_xor2_1  none
==============  ================

The XOR2 and the AND2 cross their network's joins over the whole NMOS row,
so a bit that passes over them takes Metal4 or above, or the free tracks
of an inverter beside them.

1.9 Against the first floorplan and the kit's cells
---------------------------------------------------

The table gives each cell of the first floorplan (commit 2c08e88) and of the
dense one (commit edcbd28), and the kit's nearest static cells. The
delay is A or A_N to Y at 20 ps and 10 fF, the rise is the largest output
rise at 40 fF, both at the typical corner. The energy is the mean cycle
energy of the cell's bench at typ, and NED is given for the orders
together, A late and B late. hedgerail/compare.py writes the figures into
reports/compare_2c08e88.csv and reports/compare_edcbd28.csv, from each
commit's Liberty, GDS and energy runs and from the kit's typical Liberty
and GDS. The kit measures slews from 20 to 80% and hedgerail from 10 to
90%, so the kit's 20 ps input edge is the steeper one. The kit's cells have
no pre-charge phase and no energy bench.

================  =======  ======  ======  ======  ======  ======  =====================  =====================
cell              floor    sites   area    delay   rise    energy  NED typ               NED slow
                                   um2     ps      ps      fJ      %                      %
================  =======  ======  ======  ======  ======  ======  =====================  =====================
hr_tdpl_inv_1     first    35      63.5    183     473     61.3    0.39                   0.41
hr_tdpl_inv_1     dense    21      38.1    131     176     64.3    0.05                   0.07
hr_sabl_inv_1     first    35      63.5    171     471     30.5    33.47                  33.33
hr_sabl_inv_1     dense    21      38.1    125     174     32.7    30.83                  30.86
hr_tdpl_and2_1    first    35      63.5    266     490     74.8    1.00 / 1.12 / 1.09     1.06 / 1.21 / 1.19
hr_tdpl_and2_1    dense    21      38.1    163     190     72.8    0.68 / 1.00 / 0.71     0.68 / 0.99 / 0.70
hr_sabl_and2_1    first    35      63.5    249     484     32.0    30.53 / 30.88 / 31.10  30.53 / 30.95 / 31.10
hr_sabl_and2_1    dense    21      38.1    161     186     31.5    31.83 / 32.08 / 31.87  31.86 / 32.11 / 31.87
hr_tdpl_xor2_1    first    35      63.5    284     501     72.7    0.86 / 0.85 / 1.03     0.89 / 0.85 / 1.00
hr_tdpl_xor2_1    dense    21      38.1    171     192     71.7    0.69 / 0.61 / 1.98     0.68 / 0.57 / 1.68
hr_sabl_xor2_1    first    35      63.5    258     496     37.2    27.48 / 27.44 / 27.83  27.60 / 27.61 / 27.78
hr_sabl_xor2_1    dense    21      38.1    171     190     35.1    31.06 / 31.75 / 31.15  31.19 / 31.86 / 31.16
sg13g2_inv_1      kit      3       5.4     47      168
sg13g2_and2_1     kit      5       9.1     95      172
sg13g2_nand2_1    kit      4       7.3     68      170
sg13g2_xor2_1     kit      8       14.5    126     353
sg13g2_xnor2_1    kit      8       14.5    111     353
================  =======  ======  ======  ======  ======  ======  =====================  =====================

The dense cells take 60% of the first floorplan's area. The diffusion of
the TDPL cells covers 18.3 to 24.3% of the cell against 15.7 to 19.0%
before and 27.7 to 38.1% in the kit's cells, by the diffusion_pct column of
the same files. Y rises 2.6 to 2.7 times faster, and the data delay falls
by 27 to 40%. A slice
cell is 2.6 to 7 times the area of the kit's nearest cell, which computes
one rail and has no pre-charge, sense amplifier or third phase. The TDPL
inverter's NED falls from 0.39% to 0.05%, the AND2's from at most 1.21% to
at most 1.00%. The XOR2's B-late NED rises from 1.03% to 1.98%, for the
reason that the design review, section 2.9, gives.
