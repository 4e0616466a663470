.. ===========================================================================
.. design_review.rst    review findings and the tests that cover them
.. ===========================================================================

================
2. Design review
================

Three reviews of the plan of hedgerail found the failing cases below. This
section gives each case, the fix the design carries, and the test or run that
covers it. Where the covering part is not built yet, the row names the part
that will carry it.

The slice rule deck rules/slice.drc runs through tests/test_slicecheck.py on
every built cell and on the cases drawn by the scripts in tests/cases. The
[[rebuilt]] entries in signoff/hedgerail.toml compare the built LEF, Liberty
and specify blocks with the committed ones. The script .ci/run prints the
wall time of every stage beside its release 1 budget row of architecture
section 12. signoff's logic, liberty and arcs checks run on the six built
cells, the TDPL and SABL inverters, AND2 and XOR2. The characteriser prints
its ngspice run count, and the R2 decks run through tests/test_r2.py. The
energy meter hedgerail/energy.py runs through tests/test_energy.py, and
signoff runs its benches on the six cells with eight planted faults. Two
take P1 from the TDPL inverter, one swaps the AND2's rails, one deletes
the AND2's P10, one deletes the TDPL XOR2's P10 and P11, one
characterises the SABL XOR2 without its history entry and one without its
held words, and one the SABL AND2 without its history entry.
The R1 deck runs through tests/test_r1.py. The balance check
hedgerail/balance.py and the output rise check hedgerail/outputs.py
run in .ci/run on the extracted cells and the typical Liberty, through
tests/test_balance.py and tests/test_outputs.py.

2.1 Findings of the design review
=================================

The hedgerail design review, section 1, lists twelve findings, and its
section 2 gives the failing case and the fix of each. The table below names
the test or run that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1
     - An AND2 network with an always-on tie discharges its NAND side
       through the tie when B arrives 200 ps before A, and latches Y_N high
       for A = B = 1.
     - high
     - The fully connected network of architecture 2.1 with no tie, and
       Y_N modelled as B_N | (A_N & B).
     - benches/r1_arrival.sp through tests/test_r1.py on the extracted
       hr_tdpl_and2_1 at both corners, with B 200 ps before A and A 200 ps
       before B_N. In the run of the commit that adds it, Y and Y_N read
       within 0.0001% of their rails. The same deck on a netlist with the
       tie, tests/cases/r1_tie, reads Y_N high for A = B = 1, and must.
       signoff's logic check passes on both AND2 cells.
   * - R2
     - DISCHARGE falling while CHARGE_N stays high leaves X = Z = 0 with
       only P2 and P4 pulling up. They race as a latch and one output stays
       high where the model says 0.
     - high
     - Each cycle ends with EVAL falling, then CHARGE_N, then DISCHARGE,
       with a short overlap that N1 and N4 win. The configuration sets
       precharge = "!CHARGE_N", and a phase row bounds the overlap.
     - tests/test_r2.py runs benches/r2_discharge_off.sp and
       benches/r2_protocol.sp on the extracted hr_tdpl_inv_1 at both
       corners. In the run of the commit that adds them, the old order left
       Y at 1.199 V (typ) and 1.079 V (slow) where the model says 0, a level
       error of 99.9%, and the protocol with a 50 ps overlap kept both
       outputs within 0.30% (typ) and 0.80% (slow) of their rails.
       signoff's logic and arcs checks walk the protocol through the
       cell's vectors and pass at both corners.
   * - R3
     - Characterisation on the kit's 7 x 7 grid needs about 12,000
       transients, 30 minutes on 2 cores, and puts CI near 75 minutes.
     - high
     - 3 x 3 tables over the datapath's range, transients started from a
       saved operating point, one ngspice process per arc, printed run
       counts, and faults that rebuild only the patched cell.
     - The stage times that .ci/run prints on a 2-core machine, and the
       characteriser's run count and time, which it prints in the
       characterisation stage. The two inverters took 36 runs, 63.2 s on 2
       cores (timing views, section 3.4).
   * - R4
     - A TDPL scan flip-flop with reset needs about 34 sites in one row,
       more than the provisional 28-site bit pitch. The pitch is now 35
       sites, set by the XOR2 (slice template, section 1.1).
     - high
     - Register slices two rows high on a 0.48 x 7.56 um site, confirmed
       by release 2's own review before any flip-flop is drawn.
     - The slice rule deck's pitch rule on the first flip-flop, and the
       routed block placing it. The flip-flop and the routed block, not
       built yet.
   * - R5
     - Twenty Monte Carlo draws of the full adder take about 143 s each,
       24 minutes on 2 cores.
     - high
     - Draws at the typical corner only, started from a saved operating
       point and run in parallel, with a budget row measured before
       release 3. S4 of 2.2 adds the rule that all 20 draws of the
       full adder fit the CI budget.
     - The Monte Carlo stage time that .ci/run prints. The Monte Carlo
       bench of release 3, not built yet.
   * - R6
     - A delay-line phase generator shares the high half of a 50% clock
       between evaluation and discharge. Only a delay of 1.0 to 1.19 ns
       meets its rows at tt, and no delay meets them at ff.
     - medium
     - A toggle flip-flop on a clock at twice the cycle rate, with the
       phases decoded from Q and CLK so that their widths follow the
       clock.
     - The phases bench at both corners, and later at the fast corner.
       hr_phase_1 and its phases bench, not built yet.
   * - R7
     - P1 deleted with VP left open draws only 39 nA at the end of
       discharge and leaves NED unchanged, while a sense node sags to
       0.7 to 0.9 V.
     - medium
     - One planted fault ties P2 and P4 to VDD as in SABL, which
       idd_quiet_ua catches. A second fault deletes P1, and
       level_error_pct includes X and Z.
     - Both [[fault]] entries, tdpl_inv_p1_as_sabl and
       tdpl_inv_p1_deleted. In the signoff run of the commit that adds
       them, the first read 177 uA at typ and 98.7 uA at slow against the
       1 uA row, and the second a level error of 32.1% at typ and 31.1% at
       slow against 10% (energy, section 4.6).
   * - R8
     - With DISCHARGE tied low the phase bench finds no edge, and a failed
       measurement voids the run instead of failing it.
     - medium
     - The bench prints 0 for a missing edge, and the discharge fault
       names the logic check as well.
     - A pytest case with DISCHARGE stuck low, and the fault entry. The
       phase measurements and the discharge fault, not built yet.
   * - R9
     - An energy meter whose window runs one phase late still sees one
       charge of a single capacitor per window and passes.
     - medium
     - C1 charged in even cycles and C2 = 2 C1 in odd cycles, near the
       window edges. A shifted window reads (C1 + C2) VDD\ :sup:`2`.
     - tests/test_energy.py. The meter read 28.8 and 14.4 fJ in turn at
       1.2 V with C1 = 10 fF, and windows one phase late read 43.2 and
       0 fJ, which the same check rejects (energy, section 4.7).
   * - R10
     - A gap measured from the rising edge of EVAL instead of its falling
       edge reads about 2,500 ps and passes min 30 with the order wrong.
     - medium
     - PWL decks with distinct known gaps and widths, a 1.2 Mohm current
       case and a 60 mV level case, each within a tight tolerance, and a
       swapped-edge copy that must read another value.
     - tests/test_energy.py holds the current and level cases, which read
       1.0 uA and 5.0%. The phase measurements and their PWL decks, not
       built yet.
   * - R11
     - Views regenerated at their committed paths let a layout change
       committed without new views pass CI.
     - medium
     - Views are built under build/ and [[rebuilt]] compares them with the
       committed copies, which only ``make views`` refreshes.
     - The [[rebuilt]] entries for the LEF, the Liberty files and the
       specify blocks in signoff/hedgerail.toml.
   * - R12
     - Past about 13 row cells, signoff's sample of 500 abutment junctions
       leaves some pairs of an ordinary run unchecked.
     - medium
     - A 0.24 um edge strip at each side that holds only rails, ties,
       wells, implants and phase lines, checked on every cell by the slice
       rule deck.
     - The slice rule deck. Its case with Metal1 0.1 um from the side in
       tests/cases must fail.

2.2 Findings of the second review
=================================

The hedgerail design review, section 4, gives ten findings of a second round,
made after the first cells were drawn. S1 to S5 come from a reading of the
plan and the specification, and S6 to S8 from a reviewer who had no part in
the plan. S9 comes from the first sign-off run of the drawn inverters, and S10
from a probe of the AND2 network in every arrival order. The table below gives
the failing case and the fix of each finding and names the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - S1
     - When CLK rises from Q = 0, Q follows only after the flip-flop's
       clock-to-Q delay. DISCHARGE = !Q & CLK pulses high meanwhile, while
       CHARGE_N is high, and gates latch before their inputs arrive.
     - high
     - DISCHARGE = !M & CLK, decoded from the settled master latch, with
       the delays acting only on the result of the decode. Each phase width
       is the least over every pulse (architecture section 7).
     - The phases bench, on which an extra pulse reads as a short width, and
       a pytest deck with a 20 ps glitch. hr_phase_1 and its phases bench,
       not built yet.
   * - S2
     - Two generators without reset on one CLK can power up with opposite Q
       and toggle half a cycle apart for ever, so one row evaluates while
       the row feeding it discharges. A bench with one generator and a named
       start state passes.
     - high
     - A synchronous ALIGN input, shared by every generator of a block,
       forces Q to 0 while it is high at a rising edge of CLK.
     - The phases_pair bench, which starts two generators in opposite
       states, and its row of at most 50 ps on align_skew_ps. hr_phase_1
       and its phases_pair bench, not built yet.
   * - S3
     - Full-width Metal3 phase pins join abutting cells. A placer that puts
       a cell on one generator's EVAL beside a cell on another's shorts the
       two generators' outputs.
     - high
     - Phase pins stop 0.12 um inside each cell side, and the router joins
       the cells of one phase net. Section 2.3 gives the change.
     - The slice rule deck's phase-line extent rule SL.o, with its case in
       tests/cases whose phase line runs to the cell side, and signoff's
       abutment check for the Metal3 spacing.
   * - S4
     - At a 5 ps step one full-adder draw of about 145 devices over 65
       cycles takes about 140 s. Twenty draws need about 24 minutes on 2
       cores, and the release 3 column exceeds 60 minutes.
     - high
     - The benches read each cycle's charge from an integrator at a 10 ps
       step with the KLU solver, about 69 s a draw with the NED of a 2 ps
       run (architecture sections 6.3 and 10). The draws run one arrival
       order, and there is no fallback.
     - The Monte Carlo bench's printed device-cycle count and its stage time
       in .ci/run. The Monte Carlo bench of release 3, not built yet.
   * - S5
     - The energy benches apply all inputs at once. With A 1 ns before B an
       AND2 leaves its inner node M half charged, and B_N then refills the
       node while B does not, so the energy depends on the data.
       Simultaneous arrival hides this.
     - high
     - Every multi-input bench is repeated with each input delayed in turn,
       and each figure is the worst over all arrival orders (architecture
       section 6.1).
     - energy_tdpl_and2 and energy_sabl_and2 run in the orders together,
       a_late and b_late at both corners. In the signoff run of commit
       4da57e0 the TDPL AND2 read a NED of 1.00 to 1.21% over the orders
       and corners (energy, section 4.4). tests/test_energy.py runs the
       AND2 schematic without M's pre-charge device at the typical corner
       together and with B late. In its run on commit 930e8b8 it printed
       0.35% and 1.76%.
   * - S6
     - The full adder's bench with four arrival orders at two corners takes
       18 minutes of one core, and MUX2 and AO21 add 20. The release 3
       column then reaches 66 to 76 minutes.
     - high
     - The adder runs two orders, all inputs together and the carry late.
       The benches run at the setting of S4, and the budget rows come from
       device-cycle counts (architecture section 12). Release 3 is checked
       against its rows before the adder is drawn.
     - The benches' printed device-cycle counts and the stage times that
       .ci/run prints beside the release 1 budget rows of architecture
       section 12. The release 3 benches and their rows, not built yet.
   * - S7
     - A coarse step read a NED of 0.56% against 0.28% at 5 ps. The
       difference of 0.28 points passed a 0.5-point bound although the
       figure was twice the reference.
     - medium
     - The bench setting is compared with a 2 ps run of the TDPL AND2 bench.
       The NED must lie within a ratio of 0.8 to 1.25 of the reference and
       every cycle's energy within 0.5%.
     - tests/test_energy.py runs the TDPL AND2 bench at 2 ps and at the
       bench setting, order together, at the typical corner. In the run of
       the commit that adds it, the NED read 0.986% and 0.999%, a ratio of
       1.01, and every cycle lay within 0.14%.
   * - S8
     - DISCHARGE of 8 cells carries 2.4 to 4.8 fF a cell and their Metal3,
       and a placed block adds about 100 um of routed wire, 35 to 85 fF in
       all. The generator's Liberty tables ended at 40 fF.
     - medium
     - The generator's tables span 10 to 150 fF and its max_capacitance
       comes from that range. The phases bench carries 200 um of Metal3 on
       each phase.
     - The arcs check at the generator's table points, and the phases
       bench. hr_phase_1, its tables and its phases bench, not built yet.
   * - S9
     - hr_sabl_inv_1 with separate CHARGE_N and EVAL pins held its evaluated
       outputs on floating nodes between EVAL falling and CHARGE_N falling.
       signoff 1.6c's logic check on the cell as drawn before this change
       found 37 of 192 steps differing on Y and 33 on Y_N, at both corners.
     - high
     - The twin is SABL as published, with one clock pin CLK on the gates
       of P3, P5 and the footer N7, drawn as the Metal3 line on the EVAL
       track. Its configuration sets legal = "!(A & A_N)" and
       precharge = "!CLK". Section 2.4 gives the change.
     - signoff's logic check on hr_sabl_inv_1 at both corners, and later on
       every SABL twin.
   * - S10
     - In a schematic probe with the extracted inverters as drivers, B
       arriving 1.0 ns after A gave a NED of 1.97% at tt and 2.16% at ss.
       A = 1 joins the discharged M to the AND side, and only B = 0 leaves
       that side high, so only then do its pull-ups refill it.
     - high
     - M is pre-charged by its own 0.30 um PMOS with its gate on CHARGE_N.
       The probe then read 0.26 to 0.36% over every order at both corners,
       for 4.2 fJ more per cycle.
     - The AND2 energy benches in every arrival order. The extracted TDPL
       AND2 reads 1.00 to 1.21% with M pre-charged, where the schematic
       reads 0.20 to 0.27%. The rest is wiring coupling (section 2.7).
       The [[fault]] tdpl_and2_p10_deleted deletes P10 from schematic and
       layout. With B late it read 2.08% at typ and 2.04% at slow in the
       signoff run of commit 930e8b8, within the specification's
       5% row. The project's own row tdpl_and2_ned_b_late, at most 1.6%
       with B late, catches it, and the built cell reads 1.09% and 1.19%
       there (energy, section 4.6).

2.3 Design change: phase pins inside the cell side
==================================================

Architecture section 4 drew the Metal3 phase lines over the full cell width,
so that abutting cells joined their phase nets along a row. Finding S3 of
2.2 shows that free placement then shorts the phase nets of two generators.

The phase pins now stay on their tracks and widths but stop 0.12 um short of
each cell side. This is the template's phase end_inset in
layout/slice_template.yaml. Two abutting cells therefore leave 0.24 um of
Metal3 between their lines, which is more than the kit's Metal3 spacing of
0.21 um. Cells on one phase net are joined by the router, so a row no longer
connects its phase lines by abutment.

The change has its own review row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix
     - covering test or run
   * - A cell on one phase net placed beside a cell on another joins their
       full-width Metal3 phase pins and shorts the outputs of two phase
       generators.
     - high, as it shorts two phase nets in a user's block
     - Phase pins end 0.12 um inside each cell side, leaving 0.24 um of
       Metal3 between abutting cells against a spacing of 0.21 um. The
       router joins cells of one phase net.
     - The slice rule deck's phase-line extent rule and its case in
       tests/cases, and signoff's abutment check for the spacing.

2.4 Design change: SABL twin with one clock
===========================================

The SABL twin was first drawn with two clock pins. CHARGE_N drove the
pre-charge devices P3 and P5, and EVAL drove the footer N7. Finding S9 of 2.2
shows that such a twin holds its evaluated outputs on floating nodes between
EVAL falling and CHARGE_N falling, which the combinational model of
architecture section 2.3 cannot describe.

The twin is now SABL as published. One clock pin CLK drives P3, P5 and N7, and
the layout draws it as the Metal3 line on the EVAL track, so a row of twins
runs from a phase generator's EVAL output. The twin has no CHARGE_N pin. Its
outputs are Y = CLK & f and Y_N = CLK & !f, with no state, and its sign-off
configuration reads as follows for the inverter.

::

    legal     = "!(A & A_N)"
    precharge = "!CLK"

The slice rule deck now expects a SABL cell to carry one Metal3 line, labelled
CLK, on the EVAL track, and no line on the DISCHARGE or CHARGE_N tracks.

The change has its own review row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix
     - covering test or run
   * - A twin with CHARGE_N on P3 and P5 and EVAL on the footer holds its
       evaluated outputs between EVAL falling and CHARGE_N falling. The
       logic check found 37 of 192 steps differing on Y and 33 on Y_N at
       both corners.
     - high, as no combinational model describes the twin
     - One clock pin CLK on P3, P5 and N7, drawn on the EVAL track, with
       legal = "!(A & A_N)" and precharge = "!CLK".
     - signoff's logic check on hr_sabl_inv_1 at both corners, and later on
       every SABL twin.

2.5 Review of the characterisation
==================================

Building the characteriser and running signoff's models checks on the two
inverters found the cases below. None changes the architecture. Each row
gives the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - signoff starts each run from a DC operating point in the state of
       the first vector. With CHARGE_N=1 first, X and Z of hr_tdpl_inv_1
       float and settled at 0.17 V at the slow corner, and the slew of
       A_N to Y read 112.6 ps against 104.3 ps from the walk.
     - medium
     - The TDPL vectors start with an unjudged vector that holds
       pre-charge, so every run starts with X and Z at VDD.
     - tests/test_description.py checks that the vectors start with it and
       then equal the cell's walk, and signoff's arcs check passes the slew.
   * - ngspice evaluates the kit's OSDI devices on two OpenMP threads.
       Eight arc decks side by side took 72 s of wall time and 564 s of
       processor time, against about 3 s each alone.
     - high, as it would overrun the characterisation budget
     - Every characterisation deck and bench sets num_threads=1.
     - The characterisation stage time that .ci/run prints. The two
       inverters took 63.2 s on 2 cores.
   * - The arc conditions of the protocol alone, such as DISCHARGE rising
       with CHARGE_N & EVAL & !A_N, left signoff's liberty check reporting
       the DISCHARGE rise to Y as missing, as DISCHARGE may also rise in
       other legal states.
     - medium
     - Each condition is the whole state set in which the edge moves the
       output. The characteriser still takes its side states from the
       protocol walk.
     - signoff's liberty check, complete on both cells at both corners.
   * - The leakage deck of a cell without inner nodes held an empty .param
       and an empty .nodeset line. ngspice 45 read one of them as a broken
       .func and exited in 1 of 30 runs of the switched test cell, which
       failed one pytest run.
     - medium
     - The deck writes those lines only for a cell with inner nodes. 60
       runs of the same cell then passed.
     - tests/test_characterise.py checks the deck of the switched cell for
       empty lines.
   * - signoff's energy window for an edge opens before the edge and
       subtracts the static power of the state after it. The overlap of
       CHARGE_N and DISCHARGE draws 237 uA at typ and 135 uA at slow, so
       its energies of CHARGE_N, and of Y and Y_N at slow, differ from the
       tables by more than a factor of 1.35.
     - low, as the tables follow a stated definition
     - None in the design. The four items stand in signoff/pending with
       'tool:' rows (timing views, section 3.5).
     - The switched-cell energy case of tests/test_characterise.py.

2.6 Review of the energy bench
==============================

Building the energy meter and its tests found the cases below. None changes
the architecture. Each row gives the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - The integrator is shorted for 20 ps in every pre-charge, and the
       charge drawn while it was shorted was lost. A steady 1 uA read
       5.975 fJ a cycle against 6.000 fJ, 0.42% low.
     - low, as the pre-charge middle draws nA on the inverters
     - While the integrator is shorted, the meter integrates the supply
       current by the trapezoid rule instead.
     - The 1.2 Mohm case of tests/test_energy.py, which asks for 6.0 fJ a
       cycle within 0.1%.
   * - pytest.approx keeps an absolute tolerance of 1e-12 beside the
       relative one. Energies in joules and capacitances in farads lie far
       below it, so two characteriser tests passed for any value,
       including 0.
     - medium, as a broken energy or pin capacitance would have passed
     - The energy tests compare in fJ and fF, and the characteriser's
       delay, slew, energy and capacitance cases set abs=0.
     - tests/test_characterise.py and tests/test_energy.py.
   * - A window that starts where the pre-charge pin has fallen by 10% of
       VDD opens after the edge has begun, while the edge's displacement
       current of 30 to 40 uA already flows.
     - low, as the window edge moves by 4 ps and the energy by less than
       0.01 fJ
     - The window starts where the pin has left its rail by 2% of VDD.
     - The capacitor case of tests/test_energy.py, whose charges lie 50 ps
       and 100 ps from the window edges.

2.7 Review of the AND2 cells
============================

Drawing the AND2 cells and bringing them through sign-off found the cases
below. None changes the architecture, but the first changes the floorplan
that the slice template describes, and the third the method of the
characteriser.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - The first AND2 layout joined M's two diffusion nodes in Metal1 on
       T4, beside Z's run on T3, with 0.99 fF between them. M falls during
       evaluation beside a high Z only when A = 0, and P4 refills the
       coupled charge, so the extracted cell drew 75.7 fJ for A = 0 and
       73.8 fJ for A = 1, a NED of 2.50 to 2.58%.
     - medium, as the row holds but the cell loses most of what M's
       pre-charge gains
     - M joins in Metal2 at y = 0.55 um, four tracks apart, and XS takes
       the long join beside X, whose charge it follows. M's coupling to Z
       fell to 0.06 fF and NED to 1.00 to 1.21%. The coupling of EVAL
       into Z (0.24 fF against 0.03 fF into X) and of input A into M and Z
       makes the rest. Balancing them would need X and Z to cross in the
       channel, which put Z beside XS and read 2.3% when tried.
     - The energy benches of the AND2 in every order, and the probe that
       removes groups of coupling capacitors from the extracted netlist,
       run while drawing and not kept.
   * - The kit's PCell library writes its preprocessed modules to fixed
       file names in the temporary folder and deletes them after loading.
       signoff builds the three faults side by side, and one build failed
       with a missing module, so the P1 fault went uncaught.
     - high, as a fault whose build fails is no catch
     - Each KLayout run of the Makefile gets a temporary folder of its own.
     - signoff's faults check, three of three caught.
   * - The walk covered only some of the states in which an AND2 input
       decides the gate. signoff found a slower state, A_N with B before
       CLK, and read the SABL AND2's CLK to Y_N delay 13.2% above the
       table.
     - medium
     - The walk puts every deciding input in every state of the other
       input in which it decides, 13 cycles for the TDPL AND2 and 14 for
       the SABL AND2. An arc with several side states runs them all at the
       grid's fastest and slowest corners, and only the states slowest at
       either run the whole grid.
     - signoff's arcs check, whose delay items all pass on the four cells.
       tests/test_characterise.py checks the screening with unequal
       delays in every order.
   * - With every side state at every point, the four cells took 11.6
       minutes of processor time to characterise. Spread over 2 cores that
       is about 6 minutes, twice the stage budget of 3 minutes.
     - medium
     - The screening above, which brought the processor time to 7.1
       minutes. .ci/run on a clean clone of commit 4da57e0 then took
       237.3 s for the stage on 2 cores, still over the budget. The 3 ns
       transient of each grid point was not shortened.
     - The characterisation stage time that .ci/run prints.
   * - signoff's energy window for the DISCHARGE fall and the CHARGE_N fall
       counts the overlap current, which the AND2 draws as the inverter
       does, 237 uA at typ and 135 uA at slow.
     - low, as the tables follow a stated definition
     - None in the design. The two 'tool:' rows of signoff/pending now
       cover every TDPL cell, with the AND2's values.
     - The switched-cell energy case of tests/test_characterise.py.

2.8 Review of the XOR2 cells
============================

Drawing the XOR2 cells found the cases below. The bit pitch of the slice
template, 35 sites, holds the drawn XOR2 of 33 tracks, so the architecture
does not change.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - In 33 tracks five nodes of the XOR2 (XS, ZS, M, N and F) each have
       two diffusion nodes, and A and A_N two gates each. Kept in Metal1
       and Metal2 away from the sense tracks, these joins found no routing
       in any of 132 orders of the NMOS row that a search listed.
     - medium, as it blocked the cell
     - A, A_N and P1's gate each join in one poly line across the channel,
       nested so that none cross, and XS runs on T4 beside Z. The cell
       passes every drawn check. Its largest coupling from a network node
       to the opposite sense node, 1.5 fF from XS to Z, is left, and the
       extracted NED reads 0.85 to 1.03% against 0.02 to 0.14% for the
       schematic.
     - The XOR2 energy benches in every order, and signoff's drawn checks.
   * - signoff's energy window counts the overlap current for the XOR2 as
       for the other TDPL cells, 237 uA at typ and 135 uA at slow, and
       reads its CHARGE_N fall at -49.3 fJ against the table's -12.3 fJ.
     - low, as the tables follow a stated definition
     - None in the design. The two 'tool:' rows of signoff/pending carry the
       XOR2's values.
     - The switched-cell energy case of tests/test_characterise.py.
   * - SABL inner nodes keep earlier cycles' charge, so arcs ran 13.5% over
       their tables, 18% after held words.
     - high
     - Tables from history walks, words held 16 cycles.
     - Benches history_sabl_* and held_sabl_*, faults
       sabl_*_history_deleted and sabl_held_walks_deleted.
   * - Floating M and N made the XOR2's delays follow its drivers, 21 to
       23% over plain-walk tables, 6.7% over driven-walk ones.
     - high
     - P10 and P11 pre-charge M and N. Its energy row is restated.
     - Benches history_tdpl_xor2 and loaded_tdpl_xor2, fault
       tdpl_xor2_precharge_deleted.

2.9 Third review and the dense floorplan
========================================

The third review of the plan, in section 5 of the hedgerail design review,
found five cases. T1 to T3 concern the cycle energy in Liberty and are not
covered yet. T4 and T5 concern the dense floorplan, and the table names
the runs that cover them. The cells are drawn to the architecture's rows
for the device rows, the sense nodes, the output stage and the bit pitch,
at 21 sites. The AND2 and the XOR2 miss the sense-node row, as the first
table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - T4
     - N3's gate X lies between Z and ZS in every cell, so a rule that no
       node of one side lies beside the other cannot hold, and the shared
       node VP escapes it. The first XOR2 coupled ZS 1.64 fF to VP against
       0.12 fF for XS.
     - medium
     - A balance rule. For every net and each mirror pair, a coupling and
       its mirror image may differ by at most 0.1 fF, and a shared net is
       its own image. hedgerail/balance.py reads it from the extracted
       netlists, with the pairs and the limit in the slice template.
     - ``make balance`` in the extraction stage of .ci/run, and
       tests/test_balance.py. The dense inverter reads 0.030 fF. The AND2
       (0.104 fF) and XOR2 (0.852 fF) stand in signoff/pending with the
       couplings that give them (slice template, section 1.7).
   * - T5
     - The dense floorplan adds four output fingers to every cell. The
       extracted inverters took 354 s of processor time to characterise
       against 305 s for the first floorplan, 16% more, where the stage
       was already over its 3-minute row.
     - medium
     - The arc runs take a largest time step of 4 ps instead of 2 ps. A
       characterisation of the six extracted dense cells at both
       corners with each step, compared table by table, found every delay
       and slew within 1% or 1 ps (largest 1.26% and 0.57 ps) and every
       energy within 0.8%, with the same indices. The inverters then took
       215 s, and the six cells 599.3 s on 2 workers.
     - The characterisation stage time that .ci/run prints, against the
       837 s that the first floorplan took there on 2 cores. The 3-minute
       row is still not met.

Drawing the dense cells found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - A PCell device carries its own contact columns, so two PCells of
       unequal width cannot share a diffusion node, and a shared node of
       PCells keeps two contact columns.
     - high, as it blocked the contacted gate pitch
     - Devices are drawn from the kit's layers in rows that a floorplan
       line gives, checked against the cell's schematic. A row that
       claims a node its device cannot share stops the build and names
       the cell and the node.
     - The bad-floorplan cases of tests/test_layout.py, with a wrong node,
       a missing finger, a node without contact at a row's end and a node
       of unequal widths, and signoff's LVS on the six cells.
   * - P10 (0.30 um) beside P5 (0.58 um) on a shared node ends its poly
       0.04 um from P5's Activ, against the kit's 0.07 um.
     - medium
     - The row refuses a contacted node between devices of unequal width,
       and P10 stands between breaks of its own.
     - The unequal-widths case of tests/test_layout.py.
   * - The row was centred on a 0.01 um step, so a row whose true offset
       was an odd multiple of 0.005 um stood 5 nm off the axis and broke
       the mirror.
     - low
     - Rows are centred on the 0.005 um grid.
     - The mirror cases of tests/test_layout.py, which flip the inverters'
       Activ and gates about the axis.
   * - The output stage of the first floorplan, 0.58 um of PMOS, let Y
       rise in 473 to 501 ps at 40 fF.
     - medium
     - P8 and P9 take three fingers of 0.58 um. Y rises in 176 to 192 ps,
       and the TDPL inverter draws 4.9% more energy a cycle, the AND2 2.6%
       less and the XOR2 1.4% less.
     - ``make outputs`` in the characterisation stage, with
       tests/test_outputs.py, and the spec rows tdpl_inv_energy,
       tdpl_and2_energy and tdpl_xor2_energy of signoff/hedgerail.toml.
   * - The dense XOR2 reads a NED of 1.98% (typ) and 1.68% (slow) with B
       late. Averaging its extracted couplings showed that the balance
       rule does not see the cause. Couplings made equal under the X and Z
       mirror alone left 1.75% with B late, while couplings made equal
       under M and N, B and B_N and A and A_N gave 0.52%. The wiring of M
       and N must look alike.
     - medium, as the row of 5% holds with a wide margin
     - None yet. Rows exist for a floorplan that is its own mirror image
       with M and N as images, but two attempts to route their joins, in
       21 and in 23 sites, ended unfinished. The first dense XOR2 stays.
     - The XOR2 energy benches in every order. The averaging probe was run
       while drawing and not kept.
   * - Every cell and every driving inverter of the benches carries four
       more output fingers. In .ci/run on a clean clone of commit ea999da
       the energy benches took 376 s on 2 cores, against 309 to 329 s for
       the first floorplan on the same machine. pytest took 244 s against
       183 to 189 s. Its new bad-floorplan cases start KLayout four times,
       which took 14 to 18 s in the 8-core runs of this change.
     - low, as only the stage times grow
     - None. The benches keep their 10 ps step, which their tests compare
       with 2 ps runs.
     - The stage times that .ci/run prints.
   * - Without P10 the dense AND2 reads a NED of 2.49% (typ) and 2.37%
       (slow) with B late, against 0.71% and 0.70% for the built cell.
     - low, as the bound catches it
     - The own spec row tdpl_and2_ned_b_late keeps its bound of 1.6%,
       0.8 points from either figure.
     - signoff's faults check, tdpl_and2_p10_deleted.
