* ============================================================================
* hr_tdpl_and2_1.spice    TDPL dual-rail AND2/NAND2, drive 1
* ============================================================================

.subckt hr_tdpl_and2_1 A A_N B B_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS

* sense amplifier
XP1  VP DISCHARGE VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=2 m=1
XP2  X  Z         VP  VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP4  Z  X         VP  VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP3  X  CHARGE_N  VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP5  Z  CHARGE_N  VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XN2  X  Z         XS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN3  Z  X         ZS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* discharge
XN1  X  DISCHARGE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN4  Z  DISCHARGE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* Fully connected pull-down network with no always-on device. ZS is the AND
* side and XS the NAND side. M is pre-charged by P10 so that it holds the
* same charge at every evaluation, whatever input arrives first. P10 is
* narrow because it only fills M, and M's charge follows the width of N5,
* N6 and N10, which are kept at the inverter's 0.60 um.
XN5  ZS A         M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN6  XS A_N       M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN10 M  B         F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN11 XS B_N       F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP10 M  CHARGE_N  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* footer
XN7  F  EVAL      VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1

* output inverters
XP8  Y_N X        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN8  Y_N X        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP9  Y   Z        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN9  Y   Z        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

.ends hr_tdpl_and2_1
