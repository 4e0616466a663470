* ============================================================================
* hr_sabl_inv_1.spice    SABL dual-rail inverter, drive 1
* ============================================================================

.subckt hr_sabl_inv_1 A A_N CLK Y Y_N VDD VSS

* sense amplifier
XP2 X  Z         VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP4 Z  X         VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP3 X  CLK       VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XP5 Z  CLK       VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
XN2 X  Z         XS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN3 Z  X         ZS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

* pull-down network and footer
XN5 XS A         F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN6 ZS A_N       F   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XN7 F  CLK       VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1

* output inverters
XP8 Y_N X        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN8 Y_N X        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XP9 Y   Z        VDD VDD sg13_lv_pmos w=1.74u l=0.13u ng=3 m=1
XN9 Y   Z        VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1

.ends hr_sabl_inv_1
