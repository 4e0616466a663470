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
from the protocol walk, and those of the TDPL XOR2 from its driven walk
(section 3.3). Every output of both styles rises on data or on the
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
which it decides. The SABL AND2's walk has a fourteenth, B_N and then A_N
after CLK, which moves no output. The TDPL XOR2's walk starts with its
cycle without data, because a walk starts from a DC operating point, where
the XOR2's XS and ZS stand higher than any cycle leaves them. The same
walk, with a first vector that holds pre-charge, is the cell's ``vectors``
in signoff/hedgerail.toml.

The characteriser first simulates the walk, 1 ns a step. At the end of each
step it checks every output against its function and saves the voltage of
every inner node and output. An output that moves on a single-input step
must match exactly one arc of the description, and the saved state before
that step becomes one side state of the arc. Every arc has to occur in the
walk. The walk also gives the input capacitances, as the charge that each
input source delivers over its edges divided by the swing.

Each arc then runs in one ngspice process. Every grid point starts from a
saved side state, set with ``.ic`` on the inner nodes, and lasts 3 ns
with a time step of at most 4 ps. Where
an arc has several side states, a first process runs every state at the
grid's fastest corner (20 ps, 2 fF) and its slowest (200 ps, 40 fF). Only
the states with the longest delay at either corner then run the grid, and
each point keeps the one with the longest delay, with its slew and energy.
The DISCHARGE rise of the TDPL inverter has two side states, with A high
and with neither rail high, and that of the AND2 to Y has ten.

The description of the TDPL XOR2 also has the key ``driven``. In a
datapath its inputs come from TDPL gates on the same phases, whose outputs
fall with the XOR2's own once DISCHARGE falls. Its arcs therefore start from
the phase protocol in two ways.

The DISCHARGE fall arcs are driven arcs. Each starts from an operating
point in the discharge phase with every input high and ends that phase as
the protocol does. EVAL falls 80 ps and CHARGE_N 40 ps before DISCHARGE,
50% to 50%, each in a 50 ps ramp as on the energy bench, and DISCHARGE
falls with the grid's input slew. An extracted hr_tdpl_inv_1 on the same
phases and its own supply drives each input pair, so the inputs fall while
the outputs do. Such an arc has one start state, and its energy window
opens at the start of the DISCHARGE ramp.

Every other arc of the XOR2 takes its side states from a second walk, the
driven walk. It has the steps of the first walk, but each cycle ends as
the protocol ends it. EVAL and CHARGE_N fall 80 ps and 40 ps before
DISCHARGE, and each data input then falls as a driver's output did in a
first run, a driven DISCHARGE fall with the walk's 50 ps ramp and the XOR2
as the load. That run gives the delay from DISCHARGE's 50% point to each
input's and the input's 90 to 10% slew, and the driven walk lowers the
input in a straight ramp of that delay and slew. The first walk still gives
the capacitances, the pin energies and the leakage states.

The descriptions of the SABL AND2 and XOR2 have the key ``history``
instead. A SABL gate has no discharge phase, so its network's inner nodes
keep the charge that earlier cycles left, and an arc's delay depends on
the words before it. The entry names the clock, the input pairs, their
driver, hr_sabl_inv_1, and a hold of 16 cycles. The characteriser takes
the walk's cycles that carry a word, one rail of each pair as CLK falls,
and groups them by the order in which they move CLK and the pairs. Each
walk has three such orders, B before A, A before B and both before CLK,
each with one cycle for every word.

For each order a history walk strings its cycles in a de Bruijn sequence of
the four words, 17 cycles in which each word follows every word once. The
inputs of each cycle fall after CLK as a driver's outputs did in a first
run, in which an extracted hr_sabl_inv_1 on each pair evaluates and
pre-charges on the same CLK with the gate as its load. For the XOR2 that
run gives the delay from CLK's 50% point to each input's and the input's
90 to 10% slew, 121 to 126 ps and 39 to 45 ps at typ, and 185 to 194 ps
and 62 to 71 ps at slow.
The first cycle of a history walk starts from the operating point and adds
no side state, and every later occurrence of an arc adds one.

While a word stays, the floating inner node on its high side gains charge
in every pre-charge, and the arc that follows starts from a state that one
previous word does not reach. Two more walks of each order therefore hold
every word of the same sequence for half the hold and for the whole hold, 8
and 16 cycles, and only the first cycle after each held word adds side
states. Each data arc of the XOR2 thus has twelve side states, four after
each of one, 8 and 16 cycles of the word before, and the screening above
keeps the slowest. At both screening points the characteriser compares the
slowest delay after 16 cycles with that after 8 cycles, and it fails if the
delay grows by more than 0.5% a cycle on average. The delay grows ever more
slowly as a word stays, so the growth in the last cycle of the hold is
smaller still. The history walks save only side states and run with a
largest time step of 20 ps, where the first walk takes 5 ps. The first walk
still gives the capacitances, the pin energies and the leakage states.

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

``make characterise`` of commit 7f0577d characterised the six cells at
both corners in 250 ngspice runs, 874.1 s on 8 workers of this machine,
with other runs beside it. The 3-minute stage budget is not met, and .ci/run prints the
stage's time on 2 workers. The figures below come from the committed
libraries of commit edcbd28, at the specify reference point. Those of
hr_tdpl_xor2_1 come from the committed libraries of commit 7f0577d, which
characterises it with P10 and P11, and those of hr_sabl_and2_1 and
hr_sabl_xor2_1 from the committed libraries of commit 501bd33, which
characterises them from their history walks with held words.

The following table gives the delay and output slew of each arc of Y of
the inverters. The Y_N arcs lie within 2% of them.

=============  ==========  ====  ===========  ==========  ===========  ==========
cell           related     edge  delay, typ   slew, typ   delay, slow  slew, slow
=============  ==========  ====  ===========  ==========  ===========  ==========
hr_tdpl_inv_1  A_N         rise  143 ps       72 ps       225 ps       113 ps
hr_tdpl_inv_1  EVAL        rise  147 ps       72 ps       234 ps       114 ps
hr_tdpl_inv_1  DISCHARGE   rise  92 ps        54 ps       138 ps       84 ps
hr_tdpl_inv_1  DISCHARGE   fall  87 ps        86 ps       149 ps       139 ps
hr_sabl_inv_1  A_N         rise  138 ps       69 ps       216 ps       109 ps
hr_sabl_inv_1  CLK         rise  142 ps       70 ps       223 ps       110 ps
hr_sabl_inv_1  CLK         fall  162 ps       87 ps       248 ps       141 ps
=============  ==========  ====  ===========  ==========  ===========  ==========

The following table gives the same for the arcs of the AND2 cells. Y_N
rises on B_N alone 17 to 19% sooner than on B, as B_N discharges the NAND
side through one device.

==============  ==========  ======  ====  ===========  ==========  ===========  ==========
cell            related     output  edge  delay, typ   slew, typ   delay, slow  slew, slow
==============  ==========  ======  ====  ===========  ==========  ===========  ==========
hr_tdpl_and2_1  A           Y       rise  174 ps       84 ps       281 ps       134 ps
hr_tdpl_and2_1  B           Y       rise  213 ps       86 ps       344 ps       136 ps
hr_tdpl_and2_1  EVAL        Y       rise  218 ps       85 ps       355 ps       136 ps
hr_tdpl_and2_1  DISCHARGE   Y       rise  92 ps        54 ps       139 ps       84 ps
hr_tdpl_and2_1  DISCHARGE   Y       fall  83 ps        82 ps       141 ps       132 ps
hr_tdpl_and2_1  A_N         Y_N     rise  175 ps       85 ps       280 ps       135 ps
hr_tdpl_and2_1  B           Y_N     rise  209 ps       84 ps       337 ps       134 ps
hr_tdpl_and2_1  B_N         Y_N     rise  173 ps       76 ps       276 ps       120 ps
hr_tdpl_and2_1  EVAL        Y_N     rise  216 ps       84 ps       351 ps       134 ps
hr_tdpl_and2_1  DISCHARGE   Y_N     rise  92 ps        54 ps       139 ps       84 ps
hr_tdpl_and2_1  DISCHARGE   Y_N     fall  82 ps        81 ps       140 ps       131 ps
hr_sabl_and2_1  A           Y       rise  174 ps       81 ps       278 ps       129 ps
hr_sabl_and2_1  B           Y       rise  195 ps       82 ps       313 ps       129 ps
hr_sabl_and2_1  CLK         Y       rise  190 ps       81 ps       307 ps       129 ps
hr_sabl_and2_1  CLK         Y       fall  174 ps       90 ps       266 ps       145 ps
hr_sabl_and2_1  A_N         Y_N     rise  177 ps       81 ps       283 ps       128 ps
hr_sabl_and2_1  B           Y_N     rise  192 ps       81 ps       307 ps       128 ps
hr_sabl_and2_1  B_N         Y_N     rise  159 ps       75 ps       250 ps       117 ps
hr_sabl_and2_1  CLK         Y_N     rise  192 ps       82 ps       309 ps       129 ps
hr_sabl_and2_1  CLK         Y_N     fall  178 ps       90 ps       273 ps       146 ps
==============  ==========  ======  ====  ===========  ==========  ===========  ==========

The following table gives the arcs of the XOR2 cells at the same point.
Each rail of A carries two gates, so A and A_N load their drivers with
1.9 to 2.4 fF. The TDPL XOR2's A arcs are its fastest, and its A_N, B and
B_N arcs take 23 to 38% longer at typ. The SABL XOR2's B and B_N arcs take
up to 34% longer than its A and A_N arcs, and section 3.6 gives how much
the words before move them.

==============  ==========  ======  ====  ===========  ==========  ===========  ==========
cell            related     output  edge  delay, typ   slew, typ   delay, slow  slew, slow
==============  ==========  ======  ====  ===========  ==========  ===========  ==========
hr_tdpl_xor2_1  A           Y       rise  163 ps       85 ps       261 ps       134 ps
hr_tdpl_xor2_1  A_N         Y       rise  204 ps       93 ps       327 ps       148 ps
hr_tdpl_xor2_1  B           Y       rise  225 ps       87 ps       365 ps       138 ps
hr_tdpl_xor2_1  B_N         Y       rise  207 ps       85 ps       333 ps       134 ps
hr_tdpl_xor2_1  EVAL        Y       rise  228 ps       87 ps       371 ps       138 ps
hr_tdpl_xor2_1  DISCHARGE   Y       rise  91 ps        55 ps       137 ps       86 ps
hr_tdpl_xor2_1  DISCHARGE   Y       fall  81 ps        81 ps       140 ps       132 ps
hr_tdpl_xor2_1  A           Y_N     rise  163 ps       86 ps       261 ps       136 ps
hr_tdpl_xor2_1  A_N         Y_N     rise  201 ps       92 ps       323 ps       146 ps
hr_tdpl_xor2_1  B           Y_N     rise  213 ps       85 ps       344 ps       135 ps
hr_tdpl_xor2_1  B_N         Y_N     rise  219 ps       86 ps       353 ps       136 ps
hr_tdpl_xor2_1  EVAL        Y_N     rise  220 ps       86 ps       358 ps       136 ps
hr_tdpl_xor2_1  DISCHARGE   Y_N     rise  92 ps        56 ps       138 ps       86 ps
hr_tdpl_xor2_1  DISCHARGE   Y_N     fall  81 ps        81 ps       140 ps       132 ps
hr_sabl_xor2_1  A           Y       rise  175 ps       83 ps       280 ps       131 ps
hr_sabl_xor2_1  A_N         Y       rise  199 ps       91 ps       327 ps       146 ps
hr_sabl_xor2_1  B           Y       rise  234 ps       93 ps       385 ps       150 ps
hr_sabl_xor2_1  B_N         Y       rise  200 ps       87 ps       321 ps       136 ps
hr_sabl_xor2_1  CLK         Y       rise  213 ps       88 ps       352 ps       140 ps
hr_sabl_xor2_1  CLK         Y       fall  174 ps       93 ps       265 ps       149 ps
hr_sabl_xor2_1  A           Y_N     rise  175 ps       83 ps       281 ps       132 ps
hr_sabl_xor2_1  A_N         Y_N     rise  195 ps       90 ps       319 ps       144 ps
hr_sabl_xor2_1  B           Y_N     rise  204 ps       87 ps       328 ps       138 ps
hr_sabl_xor2_1  B_N         Y_N     rise  232 ps       93 ps       379 ps       149 ps
hr_sabl_xor2_1  CLK         Y_N     rise  208 ps       86 ps       341 ps       138 ps
hr_sabl_xor2_1  CLK         Y_N     fall  171 ps       92 ps       262 ps       148 ps
==============  ==========  ======  ====  ===========  ==========  ===========  ==========

The following table gives the input capacitances at the typical corner.

==============  =======  =======  =======  =======  ========  =======  =========  =======
cell            A        A_N      B        B_N      CHARGE_N  EVAL     DISCHARGE  CLK
==============  =======  =======  =======  =======  ========  =======  =========  =======
hr_tdpl_inv_1   1.31 fF  1.32 fF                    3.13 fF   3.61 fF  6.67 fF
hr_sabl_inv_1   1.30 fF  1.30 fF                                                  6.90 fF
hr_tdpl_and2_1  1.31 fF  1.32 fF  1.22 fF  1.18 fF  3.74 fF   3.68 fF  6.66 fF
hr_sabl_and2_1  1.20 fF  1.27 fF  1.15 fF  1.19 fF                                7.07 fF
hr_tdpl_xor2_1  2.42 fF  2.29 fF  1.31 fF  1.16 fF  5.53 fF   3.58 fF  7.57 fF
hr_sabl_xor2_1  1.96 fF  1.92 fF  1.24 fF  1.05 fF                                6.09 fF
==============  =======  =======  =======  =======  ========  =======  =========  =======

3.5 Sign-off
------------

In the full ``signoff run`` of the libraries of commit 7f0577d, signoff's
logic, liberty and rebuilt checks pass on the six cells at both corners,
and 403 of the 431 items of its arcs check pass. Ten of the others are
energies of the three TDPL cells and stand in signoff/pending with two rows
that start with 'tool:'.

Eighteen are delays and slews of the SABL XOR2. Its tables hold the slowest
state of its history walks, after a word held 16 cycles (section 3.3), and
signoff starts each arc from one state of its own with straight input
ramps. At its points the tables lie 5.3 to 16.6% above signoff's delays and
slews at typ and 5.4 to 19.1% at slow. At 20 ps and 10 fF it reads B to Y
with A_N high 189.7 ps against the table's 221.1 ps at typ and 312.5 ps
against 370.6 ps at slow. These are misses of the cell's tables for data
that change, as section 3.6 gives, and stand in signoff/pending in four
rows. Every item of the SABL AND2 passes.

Every delay and slew item of the TDPL XOR2 passes. signoff starts each arc
from its vectors, which hold every input for a whole vector and so far into
pre-charge, where the XOR2's tables come from its driven walk and driven
arcs (section 3.3). With M and N pre-charged (section 3.6) that difference
no longer moves the arcs past the allowance.

signoff measures an edge's energy over a window that opens before the edge
and subtracts the static power of the state after it. A TDPL cell draws a
large static current in the overlap of CHARGE_N and DISCHARGE, 237 uA at the
typical corner and 135 uA at the slow one in an operating point of each
extracted cell. For the CHARGE_N fall, which starts the overlap, signoff
therefore subtracts that current over a part of the window in which it did
not flow. It reads -28.21 fJ for the inverter at typ against the table's
-12.39 fJ, -16.37 fJ for the AND2 against -2.19 fJ, and -18.4 fJ for the
XOR2 against 3.952 fJ, and at slow -21.21, -10.64 and -6.089 fJ against
-6.871, 1.277 and 6.337 fJ. For the DISCHARGE fall, which ends the
overlap, its window counts a share of that current that follows ngspice's
time steps. At typ it reads 57.51 to 65.3 fJ for the rise and fall of the
inverter's outputs against the table's 29.25 and 29.29 fJ, and 50.62 to
58.48 fJ for the AND2's against 25.72 and 25.76 fJ. Those items of the XOR2
and all of them at slow pass. The energy cases of
tests/test_characterise.py stand in for those items. They check the
characteriser's energy against a hand calculation on a switched cell whose
static current flows in every state.

3.6 Protocol history
--------------------

A TDPL gate in a datapath takes its inputs from TDPL gates on the same
phases. Their outputs rise after EVAL and fall at the start of pre-charge,
shortly after DISCHARGE. The bench history_tdpl_xor2, hedgerail/history.py,
checks the XOR2's tables in that operation. Two extracted hr_tdpl_inv_1
drive A, A_N and B, B_N, and ideal sources drive their inputs and the
phases with the timing of the energy bench (energy datasheet, section 4.1).
Each output of the XOR2 carries 10 fF to VSS, one of the tables' index loads.

After one cycle that is not counted, the bench runs each of the four input
values twice with one input 1 ns late, first A and then B, and once more
with both inputs before EVAL. In those last four cycles the XOR2's own EVAL
rises 1.5 ns after the drivers' EVAL. Each counted cycle gives one data or
EVAL arc, the DISCHARGE rise of the other output and the DISCHARGE fall of
both, 48 edges in all. For each edge the bench measures the delay from 50%
to 50%, the output slew from 10% to 90% and the input slew at the XOR2's
pin. It reads the table by bilinear interpolation at that input slew and
10 fF. An arc whose condition allows several side states, such as an EVAL
rise, appears in several cycles, and its table holds the slowest of them.
The bench therefore judges each arc by its edge with the longest delay
against the table and, apart, by its edge with the longest slew, and
prints each one's distance from the table as a share of the table. Every
delay and slew here is longer than 40 ps, so 5% is the larger of the two
allowances that signoff's arcs check takes.

The bench loaded_tdpl_xor2 runs the same cycles with the energy bench's
Table 1 loads on the XOR2, 8 fF to VDD and 4 fF to VSS on Y and 1 fF and
3 fF on Y_N. It runs three times at each corner. In the first the drivers
drive the XOR2 alone. In the second and third each driver's outputs carry
Table 1 loads as well, the 12 fF on the rail that carries a one and then on
the other, so that the inputs rise and fall later and more slowly. The
bench reads each table at the output's 12 fF or 4 fF and judges each data
arc by its slowest edge over the three runs. Every data arc's delay and
slew here is over 60 ps, so 5% is again the larger allowance.

A SABL gate in a datapath takes its inputs from SABL gates on the same
CLK, whose outputs fall shortly after CLK does. Its network has no
discharge phase, so its inner nodes keep the charge of the cycles before.
The benches history_sabl_and2 and history_sabl_xor2 check the SABL gates'
tables in that operation. Each is the energy bench of its gate (energy
datasheet, section 4.1), with two extracted hr_sabl_inv_1 drivers, its
de Bruijn sequence of 17 words and its loads, 12 fF on Y and 4 fF on Y_N.
It runs the orders a_late and b_late, in which the rising rail of one input
arrives 1 ns after the other's, and in every cycle after the first it
times the arc of the input that decides the gate, 32 edges in all. That is
the late input, except where the early input decides the AND2 alone, as
B_N does with A late. Each of the XOR2's eight late arcs thus follows each
of the four words once. The benches judge each arc as history_tdpl_xor2
does, at the edge's input slew and the output's load.

The benches held_sabl_and2 and held_sabl_xor2 run the same energy benches
with held words. Each run plays one word for eight cycles and then another
word, and in each order every word changes to every other word, 24 runs
and 192 edges in all. Each change runs on its own, because one run of all
twelve changes of an order stopped in ngspice on a time step too small.

The benches' rows are the project's own, in signoff/hedgerail.toml. Each
bounds the largest distance of one kind of arc from its tables, as the
table below gives.

==================================  =====================================  =====
row                                 edges                                  limit
==================================  =====================================  =====
tdpl_xor2_history_b_n_y_n           B_N to Y_N delay with A_N high         5%
tdpl_xor2_history_data_delay        every data arc's delay                 5%
tdpl_xor2_history_data_slew         every data arc's output slew           5%
tdpl_xor2_history_eval_delay        every EVAL arc's delay                 5%
tdpl_xor2_history_eval_slew         every EVAL arc's output slew           5%
tdpl_xor2_history_discharge_delay   every DISCHARGE arc's delay            5%
tdpl_xor2_history_discharge_slew    every DISCHARGE arc's output slew      5%
tdpl_xor2_loaded_data_delay         every data arc's delay, any driver     5%
tdpl_xor2_loaded_data_slew          every data arc's slew, any driver      5%
sabl_xor2_history_data_delay        every late data arc's delay            5%
sabl_xor2_history_data_slew         every late data arc's output slew      5%
sabl_xor2_held_data_delay           every late data arc's delay, held      5%
sabl_xor2_held_data_slew            every late data arc's slew, held       5%
sabl_and2_history_data_delay        every deciding arc's delay             5%
sabl_and2_history_data_slew         every deciding arc's output slew       5%
sabl_and2_held_data_delay           every deciding arc's delay, held       5%
sabl_and2_held_data_slew            every deciding arc's slew, held        5%
==================================  =====================================  =====

The table below gives the largest distance of each kind of arc from the
committed tables, in the runs of ``make history`` on commit 7f0577d for the
TDPL XOR2 and on commit 501bd33 for the SABL gates, whose cells and tables
have not changed since. Every row but the two history rows of the SABL XOR2
holds at both corners.

==================================  ========  ========
row                                 typ       slow
==================================  ========  ========
tdpl_xor2_history_b_n_y_n           1.07%     1.02%
tdpl_xor2_history_data_delay        2.23%     2.92%
tdpl_xor2_history_data_slew         1.45%     2.24%
tdpl_xor2_history_eval_delay        1.40%     1.41%
tdpl_xor2_history_eval_slew         0.09%     0.42%
tdpl_xor2_history_discharge_delay   1.11%     0.72%
tdpl_xor2_history_discharge_slew    0.95%     1.27%
tdpl_xor2_loaded_data_delay         3.31%     3.94%
tdpl_xor2_loaded_data_slew          3.10%     4.29%
sabl_xor2_history_data_delay        9.98%     12.04%
sabl_xor2_history_data_slew         7.05%     8.73%
sabl_xor2_held_data_delay           1.54%     1.66%
sabl_xor2_held_data_slew            1.98%     2.56%
sabl_and2_history_data_delay        1.23%     1.82%
sabl_and2_history_data_slew         1.17%     1.57%
sabl_and2_held_data_delay           3.44%     3.26%
sabl_and2_held_data_slew            1.44%     1.64%
==================================  ========  ========

The XOR2's inner nodes M and N each have a pre-charge device, P10 and P11
(0.58 um, gate CHARGE_N). Without them M and N float through pre-charge,
and the charge they hold when evaluation starts follows how long the inputs
stay high after DISCHARGE falls, so no one table holds for every driver.
With them both stand at VDD at every evaluation, and each run's delays
follow its own input slews. B to Y with A low takes 226.7, 241.9 and
231.9 ps at typ in loaded_tdpl_xor2, with the drivers alone, with 12 fF on
the true rails and with 12 fF on the false rails, against the tables'
223.4, 237.5 and 228.5 ps at those input slews. B_N to Y_N with A_N high
takes 214.4 ps in history_tdpl_xor2 against the table's 212.1 ps at typ,
and 357.9 ps against 354.3 ps at slow.

The A_N arcs lie furthest over their tables. In loaded_tdpl_xor2 their
slowest delays read up to 3.3% (typ) and 3.9% (slow) over the tables, and
A_N to Y_N's slowest slew 4.3% at slow. The tables hold within the
allowance there but are not an upper bound.

The planted fault tdpl_xor2_precharge_deleted deletes P10 and P11 from the
XOR2's schematic and layout and keeps the committed tables. signoff's
faults check counts it as caught by the delay row of loaded_tdpl_xor2, in
the full ``signoff run`` of the libraries of commit 7f0577d. A run of the
bench on the patched cell's extraction outside signoff read that row at
14.99% at typ and 15.33% at slow, where B to Y runs 15% faster and A to
Y_N 10% slower than the tables.

The ``driven`` entry (section 3.3) now moves no row past its limit. A
scratch run characterised the extracted XOR2 of commit 7f0577d without it
and ran both benches against those tables. Its DISCHARGE fall delays read
up to 3.4% over the tables in history_tdpl_xor2 and 4.8% in
loaded_tdpl_xor2, whose rows judge only data arcs. Every row of both
benches read at most 3.4%. No planted fault covers the entry.

The TDPL XOR2's tables hold for drivers alone and for drivers that carry
Table 1 loads. The driven arcs hold for the energy bench's overlap of 40 ps
between CHARGE_N and DISCHARGE. A shorter overlap leaves X and Z lower when
DISCHARGE falls, and no run here has measured the tables at the least
overlap that the phase rows allow, 30 ps.

The tables of the SABL AND2 and XOR2 hold for every word before an arc,
whether it changed the cycle before or stayed for up to 16 cycles, and for
inputs that fall as an hr_sabl_inv_1's outputs do when it drives the gate
alone. A word that stays longer still slows an arc by less than 0.5% a
cycle, as the characteriser checks. While A_N and B stay, N floats beside
XS in every evaluation and gains charge in every pre-charge. When A_N then
joins N to XS and M to ZS, N holds XS up while M pulls ZS down, so the
sense node that must fall starts higher than its twin. After eight cycles
of A_N and B, B_N to Y_N with A_N high takes 204.6 ps in held_sabl_xor2
against the table's 202.2 ps at typ, and 344.3 ps against 342.4 ps at
slow. Each arc's slowest delay in the held benches lies between 1.7% under
and 3.4% over its table.

For data that change every cycle the XOR2's tables are therefore slower
than the cell. Each arc's slowest edge lies up to 12% under its table, and
its faster edges and a held word's own arcs lie further under it. The two
history rows of the SABL XOR2 fail. In history_sabl_xor2 B_N to Y_N with
A_N high takes at most 181.9 ps against the table's 202.1 ps at typ, and
301.0 ps against 342.2 ps at slow. The slowest edges of the A_N arcs and
B to Y lie 6.1 to 9.4% under their tables, and those of the other arcs
within 3.5%. The rows stand in signoff/pending. A static timing analysis
with these tables therefore errs on the slow side for data that change
every cycle. The AND2's inner nodes gain less from a held word, and its
slowest edges lie within 1.9% of its tables for data that change.

The planted fault sabl_xor2_history_deleted deletes the ``history`` entry
from the SABL XOR2's description and characterises it again, so its arcs
start from the plain walk. The planted fault sabl_held_walks_deleted keeps
only the history walks in which each word lasts one cycle. signoff's faults
check counts each as caught by the held delay row of held_sabl_xor2, in
the full ``signoff run`` of the libraries of commit 501bd33. That row reads
24.9% at typ and 26.1% at slow on the first copy, and 16.4% and 18.3% on
the second. The planted fault sabl_and2_history_deleted deletes the AND2's
entry. A run of the characteriser and the bench on the patched description
outside signoff read the delay row of history_sabl_and2 at 8.71% at typ and
8.99% at slow.

3.7 Tests
---------

tests/test_characterise.py runs the characteriser on four small cells in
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

A third small cell checks the driven arcs. Its output follows DISCHARGE
through 100 kohm, and the driven fall gives 0.69 RC and 2.2 RC within 2%.
At the grid's fastest and slowest input slews the deck puts the 50% points
of CHARGE_N and EVAL 40 ps and 80 ps before that of DISCHARGE, places one
driver on each input pair and includes the driver's netlist once, also
when the cell is its own driver. An arc that is not driven keeps its side
state. A ``driven`` entry that is not a mapping, lacks its driver, names
another edge than the DISCHARGE fall, names a pair that is not two inputs,
repeats an input or leaves a data input out, or that no arc matches, fails,
and so do a missing driver netlist and a driver with a port that the deck
does not wire.

The same cell checks the driven walk. A stand-in driver that lowers each
input through 1 Mohm into the cell's 1 fF gives a fall delay of 0.69 RC
and a slew of 2.2 RC within 2%. In the walk of the cell the timing moves
EVAL and CHARGE_N to 80 ps and 40 ps before DISCHARGE and each input to
its given delay and slew after it, and the walk deck draws those edges. A
walk that lowers DISCHARGE without CHARGE_N falling just before fails.

A fourth small cell, an ideal SABL inverter of behavioural sources, checks
the history walks. Driving itself, it lowers each input 0.69 RC after
CLK's 50% point with a 90 to 10% slew of 2.2 RC within 3%. With a hold of
four cycles its walk gives six history walks, for the late and the early
order, each of the de Bruijn order 0, 0, 1, 1, 0 with each word lasting
one, two or four cycles. The first cycle is not counted, a held walk counts
only the cycle after each held word, and each walk lowers every input at
its given delay and slew after every CLK fall. A history walk keeps every
counted side state, two for each arc that its order shows, and a held walk
at the largest time step of 20 ps saves every state within 1 mV of one at
5 ps. Of two histories whose output starts at 0 V and at 0.1 V, the slower
sets the table in either order, within 2% of ln 2 RC, also where one is
held and the other changed. The settling check passes a growth of 0.499%
a cycle and fails one of 0.501%, compares the slowest state of each hold
from unequal states in both orders, and fails on states of one hold or of
three. A whole run writes Liberty through all six history walks. A
``history`` entry that is not a mapping, lacks its driver, names a clock
that is not an input, repeats an input or puts the clock in a pair, names
a pair that is not two inputs, leaves an input out, or lacks a hold of
four cycles or more fails, and so do a walk with a
cycle that ends with an input high, an order that lacks a word, a cell
with both a ``driven`` and a ``history`` entry, and an arc that no history
walk shows.

tests/test_history.py checks the history benches without a transistor. Two
straight ramps give the delay, output slew and input slew of a hand
calculation within 1 ps, and an output read on the wrong edge or a window
with two crossings fails. The waves of an ideal inverter drawn to the
bench's own schedule give the delay and slew of every arc in every cycle,
and an output that rises against the function fails with the cycle's
number. A table read between its index points matches a bilinear hand
calculation, and a point just outside the index fails. The largest distance
of each kind of arc is found from unequal values in both orders, above and
below the table, and an arc seen in two cycles is judged by the slower
edge in either order. Each arc's slowest delay and slowest slew are picked
apart from two edges in both orders. A missing or garbled Liberty, a
missing or doubled timing group and a missing arc each fail.

The waves of an ideal SABL inverter drawn to the energy bench's schedule
give the late rail's delay and slews in every cycle after the first, and
an output that rises against the function fails with the cycle's number.
The SABL benches run only the orders with a late input and read the tables
at the energy bench's loads of 12 fF and 4 fF. A held bench changes every
held word to every other word, each change in a run and folder of its own.
Of the AND2's rails, the late one decides the gate in each word except
where B_N arrives early, and of the XOR2's the late one always does. A
SABL bench given an EVAL edge, a raw file without the bench's vectors and
a missing or garbled Liberty each fail, and every bench fails when
signoff's environment is missing.

The loaded TDPL bench's deck carries the Table 1 loads on the XOR2's
outputs with every driver load, and on every driver's outputs with the
12 fF on the true rails or on the false rails, each capacitor once and
under a name of its own. Each driver load runs in its own folder, builds
its own deck and tags its edges, the bench reads the tables at its own
loads, and an unknown driver load or a SABL bench given loaded drivers
fails.
