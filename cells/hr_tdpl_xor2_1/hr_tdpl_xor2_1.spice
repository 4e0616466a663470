* ============================================================================
* hr_tdpl_xor2_1.spice    TDPL dual-rail XOR2/XNOR2, drive 1
* ============================================================================

.subckt hr_tdpl_xor2_1 A A_N B B_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS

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

* Fully connected pull-down network, B and B_N at the foot and A and A_N
* crossing above. ZS is the XOR side and XS the XNOR side.
XN5  ZS A_N       M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN6  XS A         M   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN12 ZS A         N   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN13 XS A_N       N   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN10 M  B         F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN11 N  B_N       F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* M and N pre-charge, so that every evaluation starts from the same charge
* however late the inputs fell in pre-charge
XP10 M  CHARGE_N  VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP11 N  CHARGE_N  VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1

* footer
XN7  F  EVAL      VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1

* output inverters
XP8  Y_N X        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN8  Y_N X        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP9  Y   Z        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN9  Y   Z        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

.ends hr_tdpl_xor2_1
