.. ===========================================================================
.. energy.rst    supply energy per cycle of the hedgerail gates
.. ===========================================================================

4. Supply energy
================

A TDPL gate charges and discharges every one of its nodes once in each cycle,
so it draws the same energy from its supply whatever its data and its output
loads. The energy bench measures that energy for every input transition,
after extraction and at both corners, and does the same for the gate's SABL
twin, whose energy follows the data. The meter hedgerail/energy.py builds
the bench, runs ngspice and prints the figures. signoff runs it as six
[[bench]] entries on the netlists that it extracts, energy_tdpl_inv,
energy_sabl_inv, energy_tdpl_and2, energy_sabl_and2, energy_tdpl_xor2 and
energy_sabl_xor2, and its specification rows judge the figures.

4.1 Bench
---------

The bench follows Figure 4 of the reference paper, Three-Phase Dual-Rail
Pre-charge Logic, section 2. Each dual-rail input of the gate under test is
driven by an extracted gate of the same style, hr_tdpl_inv_1 for TDPL and
hr_sabl_inv_1 for SABL. Ideal sources drive the drivers' inputs and the
phase lines. The gate under test has its own supply source, vgate. The
drivers and the loads to VDD share a second source, vbench, so that only
the gate's own current is integrated.

The outputs carry the unbalanced loads of Table 1 of the paper, given below.

======  ======  ======
node    to VDD  to VSS
======  ======  ======
Y       8 fF    4 fF
Y_N     1 fF    3 fF
======  ======  ======

The phases follow the shares and the order that hr_phase_1 is planned to
give at a 200 MHz cycle. Every edge is a 50 ps ramp. The table below gives
the start of each edge, counted from the start of the cycle's pre-charge.
The SABL twin takes the EVAL waveform on its one clock CLK.

=============  ==========  ==========
pin            rises at    falls at
=============  ==========  ==========
CHARGE_N       1250 ps     5000 ps
EVAL           1290 ps     4960 ps
DISCHARGE      3790 ps     5040 ps
=============  ==========  ==========

CHARGE_N is therefore low for 1.25 ns, EVAL rises 40 ps after CHARGE_N and
falls 40 ps before it, and DISCHARGE is high for 1.25 ns and falls 40 ps
after CHARGE_N. Each driver input rail rises 100 ps after EVAL rises when it
carries the cycle's value. A TDPL driver's other rail rises 100 ps after
DISCHARGE, so that the pair reads 11 in discharge, and both fall 100 ps into
the next pre-charge. A SABL driver's rail falls 100 ps after CLK falls,
and the other rail stays low.

One transient walks a de Bruijn sequence of the input values, in which every
ordered pair of consecutive values occurs once. For the inverter the values
of A are 0, 0, 1, 1, 0. The first cycle is a warm-up and is not counted, so
the four counted cycles are the transitions 0 to 0, 0 to 1, 1 to 1 and 1 to
0. A final pre-charge closes the last window. A two-input gate takes the
value 2A + B through the sequence 0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2,
3, 3, 0, which holds its 16 transitions. The transient runs with a maximum
step of 10 ps and the KLU solver, one thread a run.

A gate with two inputs runs in three arrival orders, each in a transient of
its own. In the order ``together`` both inputs arrive as above. In
``a_late`` and ``b_late`` the driver rail of A or of B that carries the
cycle's value rises 1.0 ns later, 1.1 ns after EVAL, while the other rail
still rises in discharge. A late input thus reaches the gate while the other
input has already joined its network's nodes. An inverter runs only the
order ``together``. signoff extracts only the cell that a [[bench]] names,
so under signoff the AND2 benches read their driving inverters from
build/extracted, which ``make extract`` writes from the same layout.

4.2 Figures
-----------

A current-controlled current source copies the gate's supply current into a
1 pF capacitor, which is shorted for 20 ps in the quiet middle of every
pre-charge. A cycle's window runs from the start of one pre-charge to the
start of the next, where the pre-charge pin leaves its rail by 2% of VDD.
That pin is CHARGE_N for TDPL and CLK for SABL. The charge of a window is
the rise of the capacitor's voltage within it, with the resets taken out,
and its energy is that charge times VDD.

The end of a phase is sampled 50 ps before the first edge that ends it, so
the short overlap at the end of discharge is never read as a static
current. TDPL has three phase ends, at CHARGE_N rising, DISCHARGE rising
and EVAL falling. SABL has two, at CLK rising and CLK falling.

The meter prints the figures below, one ``name = value`` a line. NED and NSD
use the population standard deviation.

===================  ==============================================================
figure               meaning
===================  ==============================================================
e_max_fj             largest energy of a counted cycle
e_min_fj             least energy of a counted cycle
e_mean_fj            mean energy of the counted cycles
e_sigma_fj           standard deviation of the counted cycles' energy
ned_pct              (e_max - e_min) / e_max
nsd_pct              e_sigma / e_mean
idd_quiet_ua         largest supply current at the end of any phase in any cycle
level_error_pct      largest distance of Y, Y_N, X or Z from its expected rail at
                     the end of any phase, as a share of VDD
transitions          counted cycles
device_cycles        devices of the gate and its drivers times simulated cycles
===================  ==============================================================

The expected rail of Y and Y_N comes from the output functions of the cell's
description, cells/CELL/CELL.yaml, in the state of the pins at the end of the
phase. X is the complement of Y_N, and Z the complement of Y.

Each figure of a gate with several orders is the worst over its orders. That
is the largest value, except that e_min_fj is the least and e_mean_fj the
mean of the orders' means. A SABL bench is a control, whose row asks for a
least NED, so its e_sigma_fj, ned_pct and nsd_pct take the least value over
the orders. The bench then prints every figure of each order under its own
name, such as ``ned_pct_b_late``. A run whose count of measured cycles
differs from the transitions of its sequence fails with a message that
names the cell, the corner and the order.

Each run also writes energy.csv, with each counted cycle's transition and
energy, beside its deck in its run folder, BENCH/CORNER/ORDER.

4.3 Results of the inverters
----------------------------

The figures of this section, section 4.4 and the SABL columns of section
4.5 come from ``signoff run signoff/hedgerail.toml`` on commit edcbd28, which draws the dense
floorplan. signoff ran every bench on its own extraction of the cells at
both corners. Its report.json and
spec/values.csv record NED, idd_quiet_ua and level_error_pct, the figures
that a specification row judges. The other figures are taken from the bench
logs of the same run, build/signoff/hedgerail/spec/BENCH/CORNER/command.log,
since report.json records no figure without a row. The last two columns give
Table 2 of the reference paper for its inverter, as context only. The paper's
gates are of another process, sizing and supply.

====================  ========  ========  ========  ========  ========  ========
figure                TDPL typ  TDPL ss   SABL typ  SABL ss   paper     paper
                                                              TDPL      SABL
====================  ========  ========  ========  ========  ========  ========
E max (fJ)            64.32     50.87     38.62     31.29     65.6      52.3
E min (fJ)            64.28     50.84     26.71     21.63     65.3      31.1
E mean (fJ)           64.30     50.86     32.73     26.51     65.5      41.7
sigma (fJ)            0.015     0.015     5.89      4.77      0.1       10.9
NED (%)               0.050     0.065     30.83     30.87     0.4       40.4
NSD (%)               0.024     0.030     17.99     17.99     0.2       26.1
idd_quiet_ua (uA)     0.041     0.057     0.020     0.028
level_error_pct (%)   0.006     0.012     0.007     0.015
====================  ========  ========  ========  ========  ========  ========

Here typ is typ_1p20V_25C and ss is slow_1p08V_125C. The specification
rows hold at both corners with a wide margin. TDPL NED is at most 5%,
idd_quiet_ua at most 1 uA and level_error_pct at most 10%, and the SABL
control row asks for a NED of at least 10%.

TDPL draws 2.0 times the mean energy of its SABL twin at the typical corner,
against 1.6 in the paper. The first floorplan drew 61.27 fJ with a NED of
0.385% at typ. The dense inverter, whose output PMOS is three times as
wide, draws 4.9% more, and its mirrored floorplan reads a NED of 0.050%. Part of the difference is the current that P3 and
P5 draw against N1 and N4 while pre-charge and discharge overlap, 40 ps in
these runs.

The energy of each counted cycle at the typical corner is given below, from
the energy.csv files of the same run.

==============  ==========  ==========
transition      TDPL (fJ)   SABL (fJ)
==============  ==========  ==========
0 to 0          64.32       38.61
0 to 1          64.29       26.97
1 to 1          64.28       26.71
1 to 0          64.31       38.62
==============  ==========  ==========

A SABL cycle that evaluates A = 0 draws about 12 fJ more than one that
evaluates A = 1, since Y then rises and carries 12 fF of load, 8 fF to VDD
and 4 fF to VSS, where Y_N carries 4 fF. In TDPL both outputs rise in every
cycle. Its cycles differ by at most 0.03 fJ, and the two that evaluate
A = 0 draw the more.

The picture below overlays the supply current of the gate under test in the
four counted cycles at the typical corner, TDPL above SABL, as in Figure 5
of the paper. The meter draws it from the same runs, and ``make figures``
copies it to doc/figures/energy_inv.png.

.. image:: figures/energy_inv.png
   :width: 100%

4.4 Results of the AND2
-----------------------

The table below gives the AND2 figures beside the NAND/AND columns of the
paper's Table 2, as context only. Each figure is the worst over the three
arrival orders, as section 4.2 defines it, so the SABL NED is the least of
its orders.

====================  ========  ========  ========  ========  ========  ========
figure                TDPL typ  TDPL ss   SABL typ  SABL ss   paper     paper
                                                              TDPL      SABL
====================  ========  ========  ========  ========  ========  ========
E max (fJ)            73.18     57.99     41.28     33.39     68.3      56.3
E min (fJ)            72.44     57.41     28.01     22.66     66.4      35.2
E mean (fJ)           72.84     57.73     31.55     25.49     67.3      50.5
sigma (fJ)            0.290     0.232     5.10      4.15      0.6       8.0
NED (%)               1.00      0.99      31.83     31.86     2.7       37.5
NSD (%)               0.398     0.402     16.14     16.24     0.9       15.9
idd_quiet_ua (uA)     0.066     0.086     0.079     0.105
level_error_pct (%)   0.015     0.032     0.016     0.033
====================  ========  ========  ========  ========  ========  ========

Every specification row of the AND2 holds at both corners. The table below
gives the NED of each arrival order.

==========  ========  ========  ========  ========
order       TDPL typ  TDPL ss   SABL typ  SABL ss
==========  ========  ========  ========  ========
together    0.68%     0.68%     31.83%    31.86%
a_late      1.00%     0.99%     32.08%    32.11%
b_late      0.71%     0.70%     31.87%    31.87%
==========  ========  ========  ========  ========

The schematic of the TDPL AND2 read 0.20 to 0.27% on the same bench. The
extracted dense cell spreads by about 0.7 fJ through wiring coupling, and
misses the NED of 0.5% that the dense floorplan aims at with 1.00% when A
arrives late. Its balance check reads 0.104 fF from F, which couples 0.109 fF
to XS against 0.006 fF to ZS (slice template, section 1.7). The first
floorplan read 1.00 to 1.21%, and a first layout of it, whose M join ran
beside Z, read 2.50 to 2.58%. Without M's pre-charge
device, the schematic reads 1.76% with B late against 0.35% with both
inputs together at the typical corner, in the run of tests/test_energy.py on
commit 930e8b8. Only the order with B late shows the charge that M shares,
and section 4.6 gives the extracted cell without P10.

The picture below overlays the supply current of the 16 counted cycles of
the order ``together`` at the typical corner, TDPL above SABL.

.. image:: figures/energy_and2.png
   :width: 100%

4.5 Results of the XOR2
-----------------------

The table below gives the XOR2 figures beside the XOR/XNOR columns of the
paper's Table 2, as context only. The TDPL columns come from ``make energy``
on commit 7f0577d, which adds P10 and P11, and the SABL columns from the
signoff run of section 4.3.

====================  ========  ========  ========  ========  ========  ========
figure                TDPL typ  TDPL ss   SABL typ  SABL ss   paper     paper
                                                              TDPL      SABL
====================  ========  ========  ========  ========  ========  ========
E max (fJ)            84.87     67.38     41.75     33.61     69.5      58.4
E min (fJ)            83.34     66.18     28.49     22.90     68.0      39.4
E mean (fJ)           83.79     66.55     35.12     28.27     68.7      48.9
sigma (fJ)            0.670     0.513     5.91      4.79      0.4       8.5
NED (%)               1.71      1.65      31.06     31.16     2.1       32.6
NSD (%)               0.796     0.767     16.79     16.92     0.6       17.4
idd_quiet_ua (uA)     0.080     0.102     0.124     0.167
level_error_pct (%)   0.020     0.042     0.020     0.044
====================  ========  ========  ========  ========  ========  ========

Every specification row of the XOR2 holds at both corners. The table below
gives the NED of each arrival order, from the same runs.

==========  ========  ========  ========  ========
order       TDPL typ  TDPL ss   SABL typ  SABL ss
==========  ========  ========  ========  ========
together    0.51%     0.54%     31.06%    31.19%
a_late      1.71%     1.65%     31.75%    31.86%
b_late      0.49%     0.52%     31.15%    31.16%
==========  ========  ========  ========  ========

The TDPL XOR2 pre-charges its inner nodes M and N through P10 and P11
(0.58 um, gate CHARGE_N), so that every evaluation starts from the same
charge whatever its drivers did in pre-charge (timing views, section 3.6).
Its energy needs no such device. The schematic without them read 0.02 to
0.14% on the same bench, and the extracted dense cell without them read a
mean of 71.65 fJ at typ. P10 and P11 add 12.14 fJ a cycle, and the own row
tdpl_xor2_energy of signoff/hedgerail.toml holds that cost.

With P10 and P11, B late reads 0.49% (typ) and 0.52% (slow) and A late is
the worst order, at 1.71% and 1.65%, against 0.61% and 0.57% without them.
The cause of the rise with A late was not found. The pre-charged cell
spreads by about 1.5 fJ, and its M join still couples 0.966 fF to XS
against 0.114 fF to ZS.

The picture below overlays the supply current of the order ``together`` at
the typical corner, TDPL above SABL.

.. image:: figures/energy_xor2.png
   :width: 100%

4.6 Planted faults
------------------

Two planted faults show that the specification rows catch a gate that keeps
its balance but loses its third phase. Each patch under tests/faults changes
the schematic and the layout of hr_tdpl_inv_1 together, so LVS passes on
the patched copy, and its build remakes only the inverter's layout. signoff
applies each patch to a copy of the project and runs the row that it names.
The table gives the figures of the signoff run of 4.3.

===================  ========================================  ===================  ========  ========
fault                change                                    caught by            typ       ss
===================  ========================================  ===================  ========  ========
tdpl_inv_p1_as_sabl  P1 removed, P2 and P4 sources on VDD      tdpl_inv_idd_quiet   177 uA    98.7 uA
tdpl_inv_p1_deleted  P1 removed, VP joins only P2 and P4       tdpl_inv_level       21.2%     20.5%
===================  ========================================  ===================  ========  ========

With P2 and P4 on VDD, the cross-coupled pull-ups fight N1 and N4 through
the whole discharge phase. With P1 deleted no static current flows, but
the sense node that should stay high at the end of evaluation is left
floating and sags, which level_error_pct reads on X or Z.

A third fault, tdpl_and2_a_swapped, swaps both rails of input A of
hr_tdpl_and2_1 in schematic and layout. Its [[fault]] names signoff's logic
check, which found Y at 0 V where the model gives 1 in 6 of the walk's 182
steps.

A fourth fault, tdpl_and2_p10_deleted, deletes M's pre-charge device P10
from the schematic and the layout of hr_tdpl_and2_1. The cell keeps its
logic and stays within the specification's 5% row, because only the order
with B late shows the charge that M then shares. The project's own row
tdpl_and2_ned_b_late in signoff/hedgerail.toml bounds the NED of that order
at 1.6%, between the built cell and the cell without P10. The table gives
the figures of the signoff run of 4.3. The dense AND2 without P10 shows a
stronger signature than the first floorplan's (2.08% and 2.04%), and the
bound lies 0.8 points from either figure.

==========================  ========  ========
NED with B late             typ       ss
==========================  ========  ========
built hr_tdpl_and2_1        0.71%     0.70%
tdpl_and2_p10_deleted       2.49%     2.37%
==========================  ========  ========

4.7 Tests of the meter
----------------------

tests/test_energy.py compares each kind of figure with a hand calculation on
ideal decks. Each deck is a netlist of hr_tdpl_inv_1 under tests/cases/
built from ideal sources and switches, whose outputs follow the gate's
logic and which draws current from VDD only through the element under test.
The table gives each case, the value the meter must read and its tolerance.

=========================  =========================================  ==================================
case                       deck                                       expected
=========================  =========================================  ==================================
energy per cycle           C1 = 10 fF charged 50 ps into each even    C2 VDD\ :sup:`2` and C1 VDD\ :sup:`2`
                           cycle, C2 = 20 fF 100 ps before the end    in turn, within 2%
                           of each odd one
shifted window             the same run, windows one phase late       (C1 + C2) VDD\ :sup:`2` in alternate
                                                                      windows, and the check above fails
ned_pct, nsd_pct           the energies above                         50% and 33.3%, within 0.05 point
idd_quiet_ua               1.2 Mohm from VDD to VSS                   1.0 uA within 1%, and 6.0 fJ a
                                                                      cycle within 0.1%
level_error_pct            X high at VDD - 60 mV                      5.0% within 0.1 point
=========================  =========================================  ==================================

Where the meter takes a largest or least value, a test puts the larger
value first and then last, on synthetic waveforms and on the summary of a
list of energies. The tests of the worst over the arrival orders give every
figure a different value in each order, once rising and once falling, for
energy_tdpl_and2 and for its control energy_sabl_and2.

A missing or garbled raw file, a missing netlist, a netlist without the
cell, a pre-charge pin that never falls and a phase end whose edge is
missing each stop the meter with a message that names them. A missing edge
is never read as zero energy. A run must hold as many pre-charge starts as
the input sequence has values, one edge of each phase end in each cycle
window, and each input transition once. Synthetic runs with one
extra CHARGE_N fall, one extra CLK fall and one extra DISCHARGE pulse inside
an evaluation must each stop the meter.

Every ngspice run of the project, in the meter, the characteriser and the
bench runner, is killed once it has run for 600 s and fails naming its
deck and folder. The longest normal run, one arrival order of an XOR2 bench,
took 75 s in the 8-core build of commit 930e8b8. A test puts a fake ngspice
that sleeps on PATH with the guard set to 2 s.

The setting of the bench is compared with a second simulation on the
extracted TDPL AND2 at the typical corner, in the order ``together``. At a
maximum step of 2 ps every cycle's energy lies within 0.14% of the bench's
10 ps run, and NED reads 0.986% against 0.999%, a ratio of 1.01. The test
bounds are 0.5% and a NED ratio of 0.8 to 1.25. A second case runs the AND2
schematic without M's pre-charge device at the typical corner, together and
with B late, and asks for a NED above 1% with B late and above twice the
NED with both inputs together.

The same comparison runs on the extracted inverter, where every cycle lies
within 0.2% and NED reads 0.382% at 2 ps against 0.385%. In its 10 ps run,
the integrator reads each cycle 0.13% above the trapezoid integral of the
supply current over the same window, against a bound of 1%.
