.. ===========================================================================
.. design_review.rst    review findings and the tests that cover them
.. ===========================================================================

================
2. Design review
================

Two reviews of the plan of hedgerail found the failing cases below. This
section gives each case, the fix the design carries, and the test or run that
covers it. Where the covering part is not built yet, the row names the part
that will carry it.

This landing builds three of the covering parts. They are the slice rule deck
rules/slice.drc, which tests/test_slicecheck.py runs on every built cell and
on the cases drawn by the scripts in tests/cases, the [[rebuilt]] entry for
the LEF in signoff/hedgerail.toml, and .ci/run, which prints the wall time of
every stage.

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
     - An arrival-order deck on the extracted AND2 (B before A, A before
       B_N) and signoff's logic check on both AND2 cells. The AND2 cells
       and their deck, not built yet.
   * - R2
     - DISCHARGE falling while CHARGE_N stays high leaves X = Z = 0 with
       only P2 and P4 pulling up. They race as a latch and one output stays
       high where the model says 0.
     - high
     - Each cycle ends with EVAL falling, then CHARGE_N, then DISCHARGE,
       with a short overlap that N1 and N4 win. The configuration sets
       precharge = "!CHARGE_N", and a phase row bounds the overlap.
     - A protocol deck in which the old order must fail and the new order
       must pass, and ``signoff run --only logic,arcs`` on every TDPL cell.
       The protocol deck and the characteriser, not built yet.
   * - R3
     - Characterisation on the kit's 7 x 7 grid needs about 12,000
       transients, 30 minutes on 2 cores, and puts CI near 75 minutes.
     - high
     - 3 x 3 tables over the datapath's range, transients started from a
       saved operating point, one ngspice process per arc, printed run
       counts, and faults that rebuild only the patched cell.
     - The stage times that .ci/run prints on a 2-core machine, built in
       this landing. The characteriser's run count, not built yet.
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
       release 3. Case 4 of 2.2 adds the rule that all 20 draws of the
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
     - Both [[fault]] entries. The two faults and the inverter's energy
       bench, not built yet.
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
     - That pytest case of the energy meter. The energy meter, not built
       yet.
   * - R10
     - A gap measured from the rising edge of EVAL instead of its falling
       edge reads about 2,500 ps and passes min 30 with the order wrong.
     - medium
     - PWL decks with distinct known gaps and widths, a 1.2 Mohm current
       case and a 60 mV level case, each within a tight tolerance, and a
       swapped-edge copy that must read another value.
     - Those pytest cases. The phase measurements and the energy meter,
       not built yet.
   * - R11
     - Views regenerated at their committed paths let a layout change
       committed without new views pass CI.
     - medium
     - Views are built under build/ and [[rebuilt]] compares them with the
       committed copies, which only ``make views`` refreshes.
     - The [[rebuilt]] entry for the LEF in signoff/hedgerail.toml, built
       in this landing. The entries for Liberty and the specify blocks come
       with the characteriser, not built yet.
   * - R12
     - Past about 13 row cells, signoff's sample of 500 abutment junctions
       leaves some pairs of an ordinary run unchecked.
     - medium
     - A 0.24 um edge strip at each side that holds only rails, ties,
       wells, implants and phase lines, checked on every cell by the slice
       rule deck.
     - The slice rule deck, built in this landing. Its case with Metal1
       0.1 um from the side in tests/cases must fail.

2.2 Cases of the second review
==============================

The second review of the plan worked five cases by reading the plan and the
specification, without simulation. The table below gives each case, where in
the architecture it lies, and its status in this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 14 33 12 36

   * - case
     - where
     - failing case
     - status
     - covering test or run
   * - 1
     - phase generator
     - When CLK rises at the start of evaluation, Q follows only after the
       flip-flop's clock-to-Q delay. DISCHARGE = !Q & CLK pulses high
       meanwhile, and its fall while CHARGE_N is high sets the sense
       amplifiers racing. The phase rows measure the proper edges and pass.
     - not built yet
     - hr_phase_1 and its phases bench, not built yet. The generator
       decodes DISCHARGE from a settled latch state and makes no extra
       phase edge. The phases bench fails on any extra edge.
   * - 2
     - phase generator, release 3
     - Two generators without reset on one CLK can power up with opposite
       Q and stay half a cycle apart, so one row discharges while the row
       feeding it evaluates. A bench with one generator and a named start
       state passes.
     - not built yet
     - hr_phase_1 and its phases bench, not built yet. The generator has
       an alignment input shared by all generators of a block, and a bench
       starts two generators in opposite states.
   * - 3
     - slice template
     - Full-width Metal3 phase pins join abutting cells. A placer that puts
       a cell on one generator's EVAL beside a cell on another's shorts the
       two generators' outputs.
     - fixed in this landing
     - The slice rule deck's phase-line extent rule, with a case in
       tests/cases whose phase line runs to the cell side. signoff's
       abutment check shows that the inset lines keep the kit's spacing.
       Section 2.3 gives the change.
   * - 4
     - budgets, release 3
     - By the plan's own cost one full-adder draw takes about 141 s, so 20
       draws need about 24 minutes on 2 cores and the release 3 budget
       exceeds 60 minutes. The fallback leaves a pending row, which blocks
       release 3.
     - not built yet
     - The Monte Carlo bench of release 3, not built yet. One full-adder
       draw is timed as soon as the bench exists, and all stages are
       budgeted within 60 minutes with all 20 draws.
   * - 5
     - energy bench, energy balance
     - The energy benches apply all inputs at once. In a domino chain A
       may reach an AND2 1 ns before B. The AND-side sense node then shares
       charge with the inner node M and is refilled only when B_N follows,
       so the energy depends on the data. Simultaneous arrival hides this.
     - not built yet
     - The energy benches of the multi-input gates, not built yet. Each
       bench is repeated with each input delayed in turn, and the existing
       rows report the worst NED and level error over all arrival orders.

2.3 Design change: phase pins inside the cell side
==================================================

Architecture section 4 drew the Metal3 phase lines over the full cell width,
so that abutting cells joined their phase nets along a row. Case 3 of 2.2
shows that free placement then shorts the phase nets of two generators.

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
