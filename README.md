# hedgerail

hedgerail is a dual-rail pre-charge cell library for the IHP SG13G2 kit. Its
gates use three-phase dual-rail pre-charge logic (TDPL), a sense-amplifier
based logic (SABL) gate with a third phase that discharges the output left
high by evaluation, so that each cell is designed to draw the same supply
energy in every cycle, whatever its data and its output loads. Every cell is
drawn on the kit's own row site, so it abuts kit cells and is placed and
routed by OpenROAD.

## 1. Cells

The library holds the dual-rail inverter, AND2/NAND2 and XOR2/XNOR2 in both
circuit styles. Every cell has the supply pins VDD and VSS as well as the signal pins
below. Y_N is the complement of Y whenever the inputs are complete.

| cell           | style | function of Y | signal pins                                 |
|----------------|-------|---------------|---------------------------------------------|
| hr_tdpl_inv_1  | TDPL  | !A            | A A_N CHARGE_N EVAL DISCHARGE Y Y_N         |
| hr_sabl_inv_1  | SABL  | !A            | A A_N CLK Y Y_N                             |
| hr_tdpl_and2_1 | TDPL  | A & B         | A A_N B B_N CHARGE_N EVAL DISCHARGE Y Y_N   |
| hr_sabl_and2_1 | SABL  | A & B         | A A_N B B_N CLK Y Y_N                       |
| hr_tdpl_xor2_1 | TDPL  | A ^ B         | A A_N B B_N CHARGE_N EVAL DISCHARGE Y Y_N   |
| hr_sabl_xor2_1 | SABL  | A ^ B         | A A_N B B_N CLK Y Y_N                       |

The SABL twin is SABL as published, with one clock CLK on its pre-charge
devices and its footer. Its CLK line lies on the EVAL track, so a row of
twins runs from a phase generator's EVAL output. The AND2 cells use a fully
connected pull-down network, whose NAND side fires on A_N only once B has
arrived, and the TDPL AND2 pre-charges the network's inner node in every
cycle. The XOR2 cells use the six-device network with B and B_N at the foot
and A and A_N crossing above, and the TDPL XOR2 pre-charges its inner
nodes M and N.

The devices are the kit's thin-oxide sg13_lv_nmos and sg13_lv_pmos at
L = 0.13 um and VDD = 1.2 V. Neighbouring devices share diffusion at the
kit's contacted gate pitch of 0.51 um, and every gate cell is one bit pitch
of 21 sites (10.08 um) wide, so that a datapath stacks its bits as slices.

## 2. Build and test

A fresh machine needs two commands, run from the repository root.

| command     | action |
|-------------|--------|
| `make`      | installs what is missing and builds the library into build/ |
| `make test` | runs pytest, then `signoff run signoff/hedgerail.toml` whole |

`make` installs the Debian package make through apt-get when it is absent,
and the project venv build/venv with pytest, pyyaml, klayout, numpy and
matplotlib from PyPI. It then draws the layout, runs the slice rule deck,
extracts each cell with `signoff extract` and writes the LEF. It
checks the coupling balance of the sense nodes of each extracted TDPL cell
(`make balance`). It characterises each extracted cell with ngspice at both
corners into build/lib/, checks that every output rises within 250 ps into
40 fF at the typical corner (`make outputs`), and writes each cell's
Verilog specify block from the typical Liberty into build/verilog/. Last,
it runs the energy benches of every gate at both corners and in every
arrival order into build/energy/, with a CSV of every cycle's energy and a
picture of the supply current.

`make history` runs the history benches of the two XOR2s and the SABL
AND2 alone. They compare the TDPL XOR2's arcs after a driven pre-charge,
with drivers alone and with loaded drivers, and the SABL gates' deciding
arcs after every previous word and after every held word, with their
Liberty tables (timing views, section 3.6).
signoff runs the same benches.

`make test` fails when signoff fails. Only SIGNOFF PASS on the last line of
signoff's output is signed off. Every item not met yet stands as a row in
signoff/pending, which .ci/run prints at the end of each CI run.

A test case that fails and stays in as a listed miss carries an xfail mark
with the reason seen, and pytest lists every such case in its summary. The
mark is strict, so a listed miss that starts to pass fails the run until
its mark is removed.

.ci/run builds the library stage by stage and then calls `make test`. It
prints each stage's wall time beside the stage's release 1 budget, and a
table of all stages before the pending list. Nothing gates on these times.
The characteriser and the energy benches print their ngspice run counts
and times in their stages.

## 3. Tools

The project needs the following tools on the machine.

| tool                | use |
|---------------------|-----|
| KLayout             | layout macros, slice rule deck, the kit's DRC deck, LEF writer |
| ngspice             | benches and characterisation |
| Magic               | extraction for LVS and for the simulated netlist |
| Netgen              | LVS |
| OpenROAD            | placement and routing of the routed block, in a later landing |
| IHP SG13G2 kit      | ihp-sg13g2 under $PDK_ROOT |
| `signoff`           | the sign-off command |

## 4. Repository

The repository is laid out as follows. Build output goes to build/, which is
not committed.

| path                         | content |
|------------------------------|---------|
| layout/slice_template.yaml   | every number of the slice template, read by the layout, the rule deck and the LEF writer |
| layout/lib                   | KLayout Ruby drawing library |
| layout/cells                 | one KLayout Ruby macro per cell |
| cells/CELL                   | schematic, Verilog model with its generated specify block, and characterisation description of each cell |
| rules                        | slice rule deck |
| hedgerail                    | Python package of the build steps |
| tests                        | pytest files |
| tests/cases                  | test inputs written here: rule deck drawings, small cells and decks |
| tests/faults                 | planted faults, one patch each, which signoff applies to a copy |
| signoff                      | sign-off configuration, locked limits and the pending list |
| lef                          | committed LEF of the library |
| lib                          | committed Liberty of the library, one file a corner |
| benches                      | ngspice benches on extracted cells |
| reports                      | the cells beside the kit's nearest cells, one CSV per commit, written by hedgerail/compare.py |
| doc                          | datasheet sections and the design review table |

## 5. Committed views

Generated views are always written under build/ first. `make views` copies
them over the committed ones, build/lef/hedgerail.lef over
lef/hedgerail.lef, build/lib/*.lib over lib/ and
build/verilog/CELL_specify.vh over cells/CELL/. CI never runs it. The [[rebuilt]] entries of
signoff/hedgerail.toml compare each committed view with the one just built,
so a layout change committed without fresh views fails sign-off.

Each cell's Verilog model includes its specify block by file name, so a
simulator reads the model with the cell's folder on its include path, as
with `iverilog -I cells/hr_tdpl_inv_1`.

The picture of the slice template, doc/figures/hr_tdpl_inv_1.png, is
generated by `make figures` with layout/figure.rb from the built GDS, and is
committed with its generator. The same target copies the supply current
overlay of the energy benches, which hedgerail/energy.py draws, to
doc/figures/energy_inv.png.

## 6. Documents

The datasheet sections are in doc/. doc/slice_template.rst gives the slice
template, doc/timing_views.rst the Liberty and Verilog delays and how they
are made, doc/energy.rst the energy bench and its figures, and
doc/design_review.rst the findings of the design reviews with the test or
run that covers each.
