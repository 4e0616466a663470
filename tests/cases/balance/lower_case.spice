* ============================================================================
* lower_case.spice    internal nets in both cases, as Magic mixes them
* ============================================================================

.subckt lower_case A A_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 z x zs VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X4 y_n x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 vp x 0.3f
Cw1 VP Z 0.3f
Cw2 a x 0.14f
Cw3 A_N z 0.14f
.ends lower_case
