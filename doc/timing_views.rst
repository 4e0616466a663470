.. ===========================================================================
.. timing_views.rst    Liberty and Verilog delays of the hedgerail cells
.. ===========================================================================

3. Timing and power views
=========================

Each cell has a Liberty view at both corners and a Verilog specify block.
The characteriser hedgerail/characterise.py runs ngspice on the netlist that
``signoff extract`` writes, build/extracted/CELL.spice, and writes
build/lib/hedgerail_CORNER.lib. The generator hedgerail/specify.py then reads
the typical Liberty and writes build/verilog/CELL_specify.vh, which the
hand-written Verilog model includes. ``make views`` copies both to lib/ and
cells/CELL/, and signoff's rebuilt check compares the committed copies with
the ones just built.

3.1 Conditions
--------------

The libraries use the kit's units, so that a block reads both libraries on
one scale. The table below gives the conditions that every figure of a
library shares.

=====================  ==========================================
item                   value
=====================  ==========================================
corners                typ_1p20V_25C (tt, 1.2 V, 25 C),
                       slow_1p08V_125C (ss, 1.08 V, 125 C)
units                  ns, pF, V, uA, pW, kohm, energy in pJ
delay threshold        50% of the swing, input and output
slew thresholds        10% and 90% of the swing
input waveform         straight ramp
input slew index       20, 60, 200 ps
load index             2, 10, 40 fF, to VSS
output not measured    unloaded
specify reference      60 ps input slew, 10 fF load, typical
=====================  ==========================================

Where the linear interpolation of a table at a midpoint of two slews or two
loads misses its simulated value by more than 3% or 1.5 ps, that midpoint
joins the table's index. No table of the two inverters bends that much, so
all their tables are 3 x 3.

3.2 Arcs
--------

Each arc follows the function of the cell's output. Its condition is the
whole state of the other pins in which the edge moves the output. The
protocol lets DISCHARGE rise only during evaluation, but the condition of its
rise arc also holds the other legal states, so that signoff's liberty check
finds the arc complete. The characteriser takes the side states of every arc
from the protocol walk. Every output of both styles rises on data or on the
phase that starts evaluation, and falls only when the cell returns to
pre-charge.

The following table gives the arcs of hr_tdpl_inv_1. Y_N has the same arcs
with A in place of A_N.

==========  ====  ======  ============================
related     edge  output  condition
==========  ====  ======  ============================
A_N         rise  Y       CHARGE_N & EVAL & !DISCHARGE
EVAL        rise  Y       CHARGE_N & A_N & !DISCHARGE
DISCHARGE   rise  Y       !(CHARGE_N & EVAL & A_N)
DISCHARGE   fall  Y       !CHARGE_N
==========  ====  ======  ============================

The following table gives the arcs of hr_sabl_inv_1. Y_N has the same arcs
with A in place of A_N.

==========  ====  ======  =========
related     edge  output  condition
==========  ====  ======  =========
A_N         rise  Y       CLK
CLK         rise  Y       A_N
CLK         fall  Y       A_N
==========  ====  ======  =========

The following table gives the arcs of hr_tdpl_and2_1. Y_N rises on A_N only
once B has arrived, as its network does.

==========  ====  ======  ==============================================
related     edge  output  condition
==========  ====  ======  ==============================================
A           rise  Y       CHARGE_N & EVAL & !DISCHARGE & B
B           rise  Y       CHARGE_N & EVAL & !DISCHARGE & A
EVAL        rise  Y       CHARGE_N & !DISCHARGE & A & B
DISCHARGE   rise  Y       !(CHARGE_N & EVAL & A & B)
DISCHARGE   fall  Y       !CHARGE_N
A_N         rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & B & !B_N
B           rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & A_N & !B_N
B_N         rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & !(A_N & B)
EVAL        rise  Y_N     CHARGE_N & !DISCHARGE & (B_N | (A_N & B))
DISCHARGE   rise  Y_N     !(CHARGE_N & EVAL & (B_N | (A_N & B)))
DISCHARGE   fall  Y_N     !CHARGE_N
==========  ====  ======  ==============================================

hr_sabl_and2_1 has the same data arcs with CLK in place of CHARGE_N & EVAL
and without DISCHARGE. CLK rises and falls to Y when A & B, and to Y_N when
B_N | (A_N & B).

The following table gives the arcs of hr_tdpl_xor2_1. Each rail of each
input decides the gate once the other input has arrived.

==========  ====  ======  ================================================
related     edge  output  condition
==========  ====  ======  ================================================
A           rise  Y       CHARGE_N & EVAL & !DISCHARGE & B_N
A_N         rise  Y       CHARGE_N & EVAL & !DISCHARGE & B
B           rise  Y       CHARGE_N & EVAL & !DISCHARGE & A_N
B_N         rise  Y       CHARGE_N & EVAL & !DISCHARGE & A
EVAL        rise  Y       CHARGE_N & !DISCHARGE & ((A & B_N) | (A_N & B))
DISCHARGE   rise  Y       !(CHARGE_N & EVAL & ((A & B_N) | (A_N & B)))
DISCHARGE   fall  Y       !CHARGE_N
A           rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & B
A_N         rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & B_N
B           rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & A
B_N         rise  Y_N     CHARGE_N & EVAL & !DISCHARGE & A_N
EVAL        rise  Y_N     CHARGE_N & !DISCHARGE & ((A & B) | (A_N & B_N))
DISCHARGE   rise  Y_N     !(CHARGE_N & EVAL & ((A & B) | (A_N & B_N)))
DISCHARGE   fall  Y_N     !CHARGE_N
==========  ====  ======  ================================================

hr_sabl_xor2_1 has the same data arcs with CLK in place of CHARGE_N & EVAL
and without DISCHARGE. CLK rises and falls to Y when (A & B_N) | (A_N & B),
and to Y_N when (A & B) | (A_N & B_N).

3.3 Method
----------

Each cell has a description, cells/CELL/CELL.yaml, with its functions, its
arcs, its leakage states and a walk of input steps in the order of the
phase protocol. The TDPL inverter's walk has five cycles, with data after
EVAL, data before EVAL and no data before the discharge phase. Each AND2
and XOR2 walk has 13 cycles, which put every input that can decide the
gate, after the clock or before it, in every state of the other input in
which it decides. The same walk, with a
first vector that holds pre-charge, is the cell's ``vectors`` in
signoff/hedgerail.toml.

The characteriser first simulates the walk, 1 ns a step. At the end of each
step it checks every output against its function and saves the voltage of
every inner node and output. An output that moves on a single-input step
must match exactly one arc of the description, and the saved state before
that step becomes one side state of the arc. Every arc has to occur in the
walk. The walk also gives the input capacitances, as the charge that each
input source delivers over its edges divided by the swing.

Each arc then runs in one ngspice process. Every grid point starts from a
saved side state, set with ``.ic`` on the inner nodes, and lasts 3 ns. Where
an arc has several side states, a first process runs every state at the
grid's fastest corner (20 ps, 2 fF) and its slowest (200 ps, 40 fF). Only
the states with the longest delay at either corner then run the grid, and
each point keeps the one with the longest delay, with its slew and energy.
The DISCHARGE rise of the TDPL inverter has two side states, with A high
and with neither rail high, and that of the AND2 to Y has ten.

The internal energy of an arc is the energy drawn from VDD from the start of
the input ramp to the end of the run, less the static power of the final
state over that time, less the load's CV\ :sup:`2` when the output rises.
The scalar energies of an input pin come from its edges in the walk that move
no output, measured the same way over the step. Leakage is the power of all
sources in a DC operating point of each listed state, started from the
saved walk state of the same inputs.

Each ngspice run has one thread. ngspice evaluates the kit's OSDI devices
on two OpenMP threads unless ``num_threads`` is set, and eight such runs side
by side took 72 s instead of 10 s on this machine, so every deck sets it to 1.

3.4 Results
-----------

``make views`` of commit a87353c, which adds the XOR2 cells, characterised
the six cells at both corners in 178 ngspice runs, 116.6 s on 8 workers of
this machine. .ci/run on a clean clone of that commit took 388.7 s on 2
(``taskset -c 0,1``), over the stage budget of 3 minutes. The four cells
before it had taken 102 runs and 237.3 s on 2 workers, and the inverters
alone 36 runs and 63.2 s. The figures below come from the committed
libraries of commit a87353c, at the specify reference point. The inverter
and AND2 figures are the same as those of the commit that added the AND2.

The following table gives the delay and output slew of each arc of Y. The
Y_N arcs lie within 10% of them.

=============  ==========  ====  ===========  ==========  ===========  ==========
cell           related     edge  delay, typ   slew, typ   delay, slow  slew, slow
=============  ==========  ====  ===========  ==========  ===========  ==========
hr_tdpl_inv_1  A_N         rise  196 ps       148 ps      313 ps       232 ps
hr_tdpl_inv_1  EVAL        rise  201 ps       149 ps      323 ps       233 ps
hr_tdpl_inv_1  DISCHARGE   rise  139 ps       133 ps      214 ps       206 ps
hr_tdpl_inv_1  DISCHARGE   fall  84 ps        83 ps       146 ps       134 ps
hr_sabl_inv_1  A_N         rise  184 ps       144 ps      290 ps       225 ps
hr_sabl_inv_1  CLK         rise  191 ps       146 ps      303 ps       227 ps
hr_sabl_inv_1  CLK         fall  154 ps       82 ps       238 ps       133 ps
=============  ==========  ====  ===========  ==========  ===========  ==========

The following table gives the same for the arcs of the AND2 cells. Y_N
rises on B_N alone 10 to 15% sooner than on the other data arcs, as B_N
discharges the NAND side through one device.

==============  ==========  ======  ====  ===========  ==========  ===========  ==========
cell            related     output  edge  delay, typ   slew, typ   delay, slow  slew, slow
==============  ==========  ======  ====  ===========  ==========  ===========  ==========
hr_tdpl_and2_1  A           Y       rise  278 ps       175 ps      456 ps       278 ps
hr_tdpl_and2_1  B           Y       rise  309 ps       175 ps      509 ps       278 ps
hr_tdpl_and2_1  EVAL        Y       rise  315 ps       175 ps      521 ps       278 ps
hr_tdpl_and2_1  DISCHARGE   Y       rise  148 ps       134 ps      230 ps       208 ps
hr_tdpl_and2_1  DISCHARGE   Y       fall  78 ps        77 ps       135 ps       124 ps
hr_tdpl_and2_1  A_N         Y_N     rise  269 ps       171 ps      437 ps       269 ps
hr_tdpl_and2_1  B           Y_N     rise  304 ps       170 ps      496 ps       269 ps
hr_tdpl_and2_1  B_N         Y_N     rise  257 ps       159 ps      417 ps       250 ps
hr_tdpl_and2_1  EVAL        Y_N     rise  311 ps       170 ps      510 ps       269 ps
hr_sabl_and2_1  A           Y       rise  260 ps       169 ps      424 ps       267 ps
hr_sabl_and2_1  B           Y       rise  266 ps       169 ps      431 ps       266 ps
hr_sabl_and2_1  CLK         Y       rise  270 ps       170 ps      438 ps       268 ps
hr_sabl_and2_1  CLK         Y       fall  182 ps       90 ps       281 ps       145 ps
hr_sabl_and2_1  A_N         Y_N     rise  267 ps       168 ps      435 ps       265 ps
hr_sabl_and2_1  B           Y_N     rise  264 ps       166 ps      427 ps       262 ps
hr_sabl_and2_1  B_N         Y_N     rise  228 ps       155 ps      365 ps       244 ps
hr_sabl_and2_1  CLK         Y_N     rise  279 ps       169 ps      452 ps       267 ps
==============  ==========  ======  ====  ===========  ==========  ===========  ==========

The following table gives the arcs of the XOR2 cells at the same point.
Each rail of A carries two gates, so A and A_N load their drivers with
about 3 fF.

==============  ==========  ======  ====  ===========  ==========  ===========  ==========
cell            related     output  edge  delay, typ   slew, typ   delay, slow  slew, slow
==============  ==========  ======  ====  ===========  ==========  ===========  ==========
hr_tdpl_xor2_1  A           Y       rise  295 ps       178 ps      485 ps       283 ps
hr_tdpl_xor2_1  A_N         Y       rise  291 ps       178 ps      477 ps       283 ps
hr_tdpl_xor2_1  B           Y       rise  302 ps       178 ps      495 ps       283 ps
hr_tdpl_xor2_1  B_N         Y       rise  305 ps       179 ps      501 ps       284 ps
hr_tdpl_xor2_1  EVAL        Y       rise  308 ps       179 ps      507 ps       284 ps
hr_tdpl_xor2_1  DISCHARGE   Y       rise  151 ps       135 ps      235 ps       210 ps
hr_tdpl_xor2_1  DISCHARGE   Y       fall  83 ps        84 ps       143 ps       139 ps
hr_tdpl_xor2_1  A           Y_N     rise  344 ps       192 ps      574 ps       308 ps
hr_tdpl_xor2_1  A_N         Y_N     rise  324 ps       189 ps      536 ps       302 ps
hr_tdpl_xor2_1  B           Y_N     rise  328 ps       187 ps      541 ps       299 ps
hr_tdpl_xor2_1  B_N         Y_N     rise  334 ps       189 ps      553 ps       302 ps
hr_tdpl_xor2_1  EVAL        Y_N     rise  336 ps       188 ps      558 ps       302 ps
hr_sabl_xor2_1  A           Y       rise  266 ps       172 ps      431 ps       271 ps
hr_sabl_xor2_1  A_N         Y       rise  270 ps       174 ps      442 ps       275 ps
hr_sabl_xor2_1  B           Y       rise  281 ps       172 ps      456 ps       272 ps
hr_sabl_xor2_1  B_N         Y       rise  289 ps       173 ps      473 ps       275 ps
hr_sabl_xor2_1  CLK         Y       rise  294 ps       175 ps      480 ps       277 ps
hr_sabl_xor2_1  CLK         Y       fall  191 ps       92 ps       296 ps       149 ps
hr_sabl_xor2_1  A           Y_N     rise  332 ps       189 ps      553 ps       302 ps
hr_sabl_xor2_1  B           Y_N     rise  311 ps       181 ps      508 ps       287 ps
hr_sabl_xor2_1  CLK         Y_N     rise  327 ps       187 ps      539 ps       297 ps
==============  ==========  ======  ====  ===========  ==========  ===========  ==========

The following table gives the input capacitances at the typical corner.

==============  =======  =======  =======  =======  ========  =======  =========  =======
cell            A        A_N      B        B_N      CHARGE_N  EVAL     DISCHARGE  CLK
==============  =======  =======  =======  =======  ========  =======  =========  =======
hr_tdpl_inv_1   1.44 fF  1.41 fF                    3.80 fF   4.36 fF  8.77 fF
hr_sabl_inv_1   1.33 fF  1.31 fF                                                 6.55 fF
hr_tdpl_and2_1  1.35 fF  1.54 fF  1.33 fF  1.43 fF  5.45 fF   4.58 fF  8.27 fF
hr_sabl_and2_1  1.10 fF  1.40 fF  1.23 fF  1.43 fF                               6.76 fF
hr_tdpl_xor2_1  3.43 fF  3.07 fF  1.08 fF  1.07 fF  3.96 fF   4.49 fF  9.10 fF
hr_sabl_xor2_1  3.18 fF  2.94 fF  1.07 fF  1.08 fF                               6.81 fF
==============  =======  =======  =======  =======  ========  =======  =========  =======

3.5 Sign-off
------------

In the full ``signoff run`` of commit a87353c, signoff's logic, liberty and
rebuilt checks pass on the six cells at both corners, and 414 of the 431
items of its arcs check pass. Fourteen of the others are energies of the
three TDPL cells and stand in signoff/pending with two rows that start with
'tool:'. The last three are the SABL XOR2's B to Y_N rise with A high,
which ngspice reads 6.2% slower than the table at typ and 10.3% at slow.
They stand in signoff/pending as a miss whose cause is not found (design
review, section 2.8).

signoff measures an edge's energy over a window that opens before the edge
and subtracts the static power of the state after it. A TDPL cell draws a
large static current in the overlap of CHARGE_N and DISCHARGE, 237 uA at the
typical corner and 135 uA at the slow one. For the CHARGE_N fall, which
starts the overlap, signoff therefore subtracts that current over a part of
the window in which it did not flow, and reads -28.79 fJ at typ against the
table's -12.08 fJ. For the DISCHARGE fall, which ends the overlap, its
window counted 74 ps of that current at the slow corner and 21 ps at the
typical one, so it reads 31.66 to 36.55 fJ at slow against the table's
22.13 fJ for the rise and fall of Y. The AND2 draws the same overlap current,
and signoff reads -21.32 fJ for its CHARGE_N fall at typ against the
table's 1.57 fJ, and 33.53 to 41.38 fJ for its DISCHARGE edges against
19.38 to 24.93 fJ at both corners. The XOR2 draws it too, and signoff
reads -49.3 fJ for its CHARGE_N fall at typ against -12.3 fJ, and 42.95 to
48.23 fJ for its DISCHARGE edges at slow against 26.89 to 27.07 fJ. The
energy cases of
tests/test_characterise.py stand in for those items. They check the
characteriser's energy against a hand calculation on a switched cell whose
static current flows in every state.

3.6 Tests
---------

tests/test_characterise.py runs the characteriser on two small cells in
tests/cases. A 100 kohm resistor into the 2 fF load gives a delay of
0.69 RC and a 10 to 90% slew of 2.2 RC within 2%. A switched cell gives an
internal rise energy of its inner 1 fF times VDD\ :sup:`2` within 5% while a
1 Mohm resistor draws static current, and an input capacitance of its 3 fF
within 2%. The slowest side state is picked from unequal delays in both
orders. A missing, empty or garbled netlist, a failing ngspice run and a
missing measurement each fail with a message that names the cell, and the
arc where there is one. The leakage deck of a cell without inner nodes holds
no empty .param or .nodeset line, which ngspice 45 now and then reads as a
broken .func.
