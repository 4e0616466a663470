# hedgerail

hedgerail is a dual-rail pre-charge cell library for the IHP SG13G2 kit. Its
gates use three-phase dual-rail pre-charge logic (TDPL), a sense-amplifier
based logic (SABL) gate with a third phase that discharges the output left
high by evaluation, so that each cell is designed to draw the same supply
energy in every cycle, whatever its data and its output loads. Every cell is
drawn on the kit's own row site, so it abuts kit cells and is placed and
routed by OpenROAD.

## 1. Cells

This landing holds the dual-rail inverter in both circuit styles. Both cells
have the supply pins VDD and VSS as well as the signal pins below.

| cell          | style | function of Y | signal pins                         |
|---------------|-------|---------------|-------------------------------------|
| hr_tdpl_inv_1 | TDPL  | !A            | A A_N CHARGE_N EVAL DISCHARGE Y Y_N |
| hr_sabl_inv_1 | SABL  | !A            | A A_N CHARGE_N EVAL Y Y_N           |

The devices are the kit's thin-oxide sg13_lv_nmos and sg13_lv_pmos at
L = 0.13 um and VDD = 1.2 V.

## 2. Build and test

A fresh machine needs two commands, run from the repository root.

| command     | action |
|-------------|--------|
| `make`      | installs what is missing and builds the library into build/ |
| `make test` | runs pytest, then `signoff run signoff/hedgerail.toml` whole |

`make` installs the Debian package make through apt-get when it is absent,
and the project venv build/venv with pytest, pyyaml and klayout from PyPI.
It then draws the layout, runs the slice rule deck, extracts each cell with
`signoff extract` and writes the LEF.

`make test` fails when signoff fails. Only SIGNOFF PASS on the last line of
signoff's output is signed off. Every item not met yet stands as a row in
signoff/pending, which .ci/run prints at the end of each CI run.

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
| cells/CELL                   | schematic and Verilog model of each cell |
| rules                        | slice rule deck |
| hedgerail                    | Python package of the build steps |
| tests                        | pytest files |
| tests/cases                  | scripts that draw the rule deck's test cases |
| tests/fixtures               | small inputs of the tests |
| signoff                      | sign-off configuration, locked limits and the pending list |
| lef                          | committed LEF of the library |
| doc                          | datasheet sections and the design review table |

## 5. Committed views

Generated views are always written under build/ first. `make views` copies
them over the committed ones, such as build/lef/hedgerail.lef over
lef/hedgerail.lef. CI never runs it. The [[rebuilt]] entries of
signoff/hedgerail.toml compare each committed view with the one just built,
so a layout change committed without fresh views fails sign-off.
